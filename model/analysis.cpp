#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace octaphase {

namespace {

const double pi = 3.14159265358979323846;
using complex = std::complex<double>;

}

LoopPoint loop_point(const Params& params, double icp, double kv, double n)
{
    LoopPoint point;
    point.icp = icp;
    point.kv = kv;
    point.n = n;
    point.r = params.r;
    point.c1 = params.c1;
    point.c2 = params.c2;
    point.pole_hz = params.converter_pole_hz;
    point.delay = params.tref / 2;
    return point;
}

complex filter_impedance(const LoopPoint& point, double f)
{
    complex s(0, 2 * pi * f);
    double series = point.r * point.c1 * point.c2 / (point.c1 + point.c2);
    return (1.0 + s * point.r * point.c1) / (s * (point.c1 + point.c2) * (1.0 + s * series));
}

static complex converter(const LoopPoint& point, double f) { return 1.0 / complex(1, f / point.pole_hz); }

complex open_loop(const LoopPoint& point, double f)
{
    complex s(0, 2 * pi * f);
    complex vco = 2 * pi * point.kv / s;
    return point.icp / (2 * pi) * filter_impedance(point, f) * vco / point.n * converter(point, f) *
           std::exp(-s * point.delay);
}

LoopFigures loop_figures(const LoopPoint& point)
{
    double low = 1e3, high = 1e11;
    if (!(std::abs(open_loop(point, low)) > 1 && std::abs(open_loop(point, high)) < 1))
        throw std::runtime_error("open loop does not cross unity between 1 kHz and 100 GHz");
    for (int k = 0; k < 200; ++k) {
        double middle = std::sqrt(low * high);
        (std::abs(open_loop(point, middle)) > 1 ? low : high) = middle;
    }
    double fc = std::sqrt(low * high);
    double w = 2 * pi * fc;

    // Phase summed term by term, so nothing wraps
    double series = point.r * point.c1 * point.c2 / (point.c1 + point.c2);
    double phase = -pi + std::atan(w * point.r * point.c1) - std::atan(w * series) - std::atan(fc / point.pole_hz) -
                   w * point.delay;

    LoopFigures figures;
    figures.bandwidth_hz = fc;
    figures.phase_margin_deg = 180 + phase * 180 / pi;
    double wn = std::sqrt(point.icp * point.kv / (point.n * (point.c1 + point.c2)));
    figures.damping = point.r * point.c1 / 2 * wn;
    return figures;
}

Injection injection_of(const std::string& kind)
{
    if (kind == "vctrl_current") return Injection::vctrl_current;
    if (kind == "vtune_voltage") return Injection::vtune_voltage;
    if (kind == "ring_phase") return Injection::ring_phase;
    if (kind == "output_phase") return Injection::output_phase;
    if (kind == "reference_phase") return Injection::reference_phase;
    throw std::runtime_error("unknown injection '" + kind + "'");
}

double noise_gain(const LoopPoint& point, Injection injection, double f)
{
    complex s(0, 2 * pi * f);
    complex loop = open_loop(point, f);
    complex closed = 1.0 / (1.0 + loop);
    complex vco = 2 * pi * point.kv / s * converter(point, f);

    complex gain;
    switch (injection) {
    case Injection::vctrl_current: gain = filter_impedance(point, f) * vco * closed; break;
    case Injection::vtune_voltage: gain = vco * closed; break;
    case Injection::ring_phase: gain = closed; break;
    case Injection::output_phase: gain = 1.0; break;
    case Injection::reference_phase: gain = point.n * loop * closed; break;
    }
    return std::norm(gain);
}

NoiseSpectrum read_noise(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    std::string line;
    if (!std::getline(file, line))
        throw std::runtime_error(path + ": empty");
    std::string header = line;
    header.erase(std::remove_if(header.begin(), header.end(), ::isspace), header.end());
    const std::string prefix = "#injection=";
    if (header.compare(0, prefix.size(), prefix) != 0)
        throw std::runtime_error(path + ": first line must be '# injection = KIND'");

    NoiseSpectrum spectrum;
    spectrum.injection = injection_of(header.substr(prefix.size()));

    int number = 1;
    while (std::getline(file, line)) {
        ++number;
        std::string text = line.substr(0, line.find('#'));
        if (text.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream row(text);
        double f, psd;
        std::string extra;
        if (!(row >> f >> psd) || (row >> extra))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": row must be 'f_hz psd'");
        if (!(f > 0) || !(psd >= 0) || !std::isfinite(f) || !std::isfinite(psd))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": frequency must be positive, psd not negative");
        if (!spectrum.f.empty() && !(f > spectrum.f.back()))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": frequency must ascend");
        spectrum.f.push_back(f);
        spectrum.psd.push_back(psd);
    }
    if (spectrum.f.size() < 2)
        throw std::runtime_error(path + ": fewer than two rows");
    return spectrum;
}

double interpolate_psd(const NoiseSpectrum& spectrum, double f)
{
    const auto& x = spectrum.f;
    const auto& y = spectrum.psd;
    if (f < x.front() * (1 - 1e-9) || f > x.back() * (1 + 1e-9))
        throw std::runtime_error("noise spectrum does not reach " + std::to_string(f) + " Hz");
    std::size_t k = std::upper_bound(x.begin(), x.end(), f) - x.begin();
    k = std::clamp<std::size_t>(k, 1, x.size() - 1);
    double s = std::log(f / x[k - 1]) / std::log(x[k] / x[k - 1]);

    // Log-log, or linear where a point is zero
    if (y[k - 1] > 0 && y[k] > 0)
        return y[k - 1] * std::pow(y[k] / y[k - 1], s);
    return y[k - 1] + (y[k] - y[k - 1]) * s;
}

double integrated_phase(const LoopPoint& point, const NoiseSpectrum& spectrum, double f_low, double f_high)
{
    const int points = 4000;
    double ratio = std::pow(f_high / f_low, 1.0 / (points - 1));
    double sum = 0, f_last = f_low;
    double last = interpolate_psd(spectrum, f_low) * noise_gain(point, spectrum.injection, f_low);
    for (int k = 1; k < points; ++k) {
        double f = k == points - 1 ? f_high : f_last * ratio;
        double value = interpolate_psd(spectrum, f) * noise_gain(point, spectrum.injection, f);
        sum += 0.5 * (value + last) * (f - f_last);
        last = value;
        f_last = f;
    }
    return sum;
}

double agreement_pct(const std::vector<double>& model, const std::vector<double>& reference)
{
    std::size_t n = std::min(model.size(), reference.size());
    if (n == 0)
        throw std::runtime_error("no cycles to compare");
    double difference = 0, power = 0;
    for (std::size_t k = 0; k < n; ++k) {
        difference += (model[k] - reference[k]) * (model[k] - reference[k]);
        power += reference[k] * reference[k];
    }
    if (!(power > 0))
        throw std::runtime_error("reference sequence is zero");
    return 100 * std::sqrt(difference / power);
}

}
