#include "figures.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <limits>
#include <numeric>
#include <sstream>
#include <stdexcept>

namespace {

const double pi = 3.14159265358979323846;
const double infinity = std::numeric_limits<double>::infinity();

std::string text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

void require_edges(std::size_t found, std::size_t needed, const std::string& what)
{
    if (found < needed)
        throw std::runtime_error(what + ": found " + std::to_string(found) + " rising edges in the window, need "
                                 + std::to_string(needed));
}

double mean(const std::vector<double>& values)
{
    return std::accumulate(values.begin(), values.end(), 0.0) / values.size();
}

// High time over period for each rise-to-rise cycle
std::vector<double> duty_cycles(const Edges& edges)
{
    std::vector<double> cycles;
    const std::vector<double>& rises = edges.rises;
    for (std::size_t i = 0; i + 1 < rises.size(); ++i) {
        auto fall = std::upper_bound(edges.falls.begin(), edges.falls.end(), rises[i]);
        if (fall == edges.falls.end() || *fall >= rises[i + 1])
            throw std::runtime_error("no falling edge between the rising edges at " + text(rises[i]) + " and "
                                     + text(rises[i + 1]) + " s");
        cycles.push_back((*fall - rises[i]) / (rises[i + 1] - rises[i]));
    }
    return cycles;
}

} // namespace

Figures frequency(const std::vector<double>& rises)
{
    require_edges(rises.size(), 2, "frequency");
    std::size_t cycles = rises.size() - 1;
    double period = (rises.back() - rises.front()) / cycles;
    return {{"period_s", period}, {"frequency_hz", 1 / period}, {"cycles", double(cycles)}};
}

Figures duty(const Edges& edges)
{
    require_edges(edges.rises.size(), 2, "duty");
    std::vector<double> cycles = duty_cycles(edges);
    auto [low, high] = std::minmax_element(cycles.begin(), cycles.end());
    return {{"duty_pct", 100 * mean(cycles)},
            {"duty_min_pct", 100 * *low},
            {"duty_max_pct", 100 * *high},
            {"cycles", double(cycles.size())}};
}

Figures spacing(const std::vector<Edges>& phases, std::optional<double> ideal)
{
    std::size_t count = phases.size();
    for (std::size_t k = 0; k < count; ++k)
        require_edges(phases[k].rises.size(), 2, "spacing, phase " + std::to_string(k));

    const std::vector<double>& first = phases.front().rises;
    double period = (first.back() - first.front()) / (first.size() - 1);
    double target = ideal.value_or(period / count);

    // delay from each rise of phase k to the next rise of phase k+1
    Figures figures;
    double worst = 0;
    for (std::size_t k = 0; k < count; ++k) {
        const std::vector<double>& next = phases[(k + 1) % count].rises;
        double sum = 0;
        std::size_t measured = 0;
        for (double rise : phases[k].rises) {
            auto following = std::lower_bound(next.begin(), next.end(), rise);
            if (following == next.end())
                continue;
            double delay = *following - rise;
            sum += delay;
            ++measured;
            worst = std::max(worst, std::abs(delay - target));
        }
        if (measured == 0)
            throw std::runtime_error("spacing: no rise of phase " + std::to_string((k + 1) % count)
                                     + " follows a rise of phase " + std::to_string(k) + " in the window");
        figures.push_back({"spacing_" + std::to_string(k) + "_ps", 1e12 * sum / measured});
    }
    figures.push_back({"spacing_error_ps", 1e12 * worst});
    figures.push_back({"period_s", period});

    // duty over every phase
    std::vector<double> cycles;
    for (const Edges& phase : phases) {
        std::vector<double> own = duty_cycles(phase);
        cycles.insert(cycles.end(), own.begin(), own.end());
    }
    auto [low, high] = std::minmax_element(cycles.begin(), cycles.end());
    figures.push_back({"duty_min_pct", 100 * *low});
    figures.push_back({"duty_max_pct", 100 * *high});
    return figures;
}

std::vector<PhaseError> phase_errors(const std::vector<double>& reference, const std::vector<double>& feedback)
{
    require_edges(feedback.size(), 1, "phase error, feedback");

    std::vector<PhaseError> errors;
    for (double edge : reference) {
        auto nearest = std::lower_bound(feedback.begin(), feedback.end(), edge);
        if (nearest == feedback.end() || (nearest != feedback.begin() && edge - *(nearest - 1) < *nearest - edge))
            --nearest;
        errors.push_back({edge, *nearest - edge});
    }
    return errors;
}

Figures lock_figures(const std::vector<PhaseError>& errors, std::size_t last, std::optional<double> at)
{
    require_edges(errors.size(), last, "phase error, reference");

    std::vector<double> tail;
    for (std::size_t i = errors.size() - last; i < errors.size(); ++i)
        tail.push_back(errors[i].error);
    double average = mean(tail);
    double spread = 0;
    for (double error : tail)
        spread = std::max(spread, std::abs(error - average));

    Figures figures = {{"edges", double(errors.size())},
                       {"mean_error_ps", 1e12 * average},
                       {"lock_error_ps", 1e12 * spread}};
    if (at) {
        auto nearest = std::min_element(errors.begin(), errors.end(), [&](const PhaseError& a, const PhaseError& b) {
            return std::abs(a.reference - *at) < std::abs(b.reference - *at);
        });
        figures.push_back({"error_at_ps", 1e12 * nearest->error});
    }
    return figures;
}

// Clock edges in each period of the divided clock, counted from one divided rise to the next
Figures divide_counts(const std::vector<double>& clock, const std::vector<double>& divided, std::optional<int> expect)
{
    require_edges(divided.size(), 2, "count, divided clock");

    double fewest = infinity, most = -infinity, wrong = 0;
    for (std::size_t i = 1; i < divided.size(); ++i) {
        auto first = std::lower_bound(clock.begin(), clock.end(), divided[i - 1]);
        auto last = std::lower_bound(clock.begin(), clock.end(), divided[i]);
        double count = double(last - first);
        fewest = std::min(fewest, count);
        most = std::max(most, count);
        if (expect && count != *expect)
            ++wrong;
    }
    Figures figures = {{"periods", double(divided.size() - 1)}, {"count_min", fewest}, {"count_max", most}};
    if (expect)
        figures.push_back({"wrong", wrong});
    return figures;
}

namespace {

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    auto after = std::upper_bound(time.begin(), time.end(), t);
    if (after == time.begin() || after == time.end())
        throw std::runtime_error("control voltage: " + text(t) + " s lies outside the samples");
    std::size_t i = std::size_t(after - time.begin());
    double share = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + share * (value[i] - value[i - 1]);
}

struct CycleMove {
    double reference;
    double error;
    double move;
};

// Each reference cycle's change of the control, taken between the midpoints around its edge so that the pump
// pulse lies wholly inside
std::vector<CycleMove> cycle_moves(const Response& run)
{
    std::vector<CycleMove> moves;
    const std::vector<PhaseError>& errors = run.errors;
    for (std::size_t k = 1; k + 1 < errors.size(); ++k) {
        double before = value_at(run.time, run.control, (errors[k - 1].reference + errors[k].reference) / 2);
        double after = value_at(run.time, run.control, (errors[k].reference + errors[k + 1].reference) / 2);
        moves.push_back({errors[k].reference, errors[k].error, after - before});
    }
    return moves;
}

} // namespace

// The step response: each cycle's error in the stepped run less the unstepped run's, against the difference of
// the two runs' control moves in that cycle. A static offset and the unstepped run's own drift are in both runs,
// so they cancel. A late fb (positive difference) must raise the control against the unstepped run.
Figures corrections(const Response& stepped, const Response& flat, double threshold)
{
    require_edges(stepped.errors.size(), 3, "correction, stepped reference");
    require_edges(flat.errors.size(), 3, "correction, unstepped reference");

    std::vector<CycleMove> moves = cycle_moves(stepped);
    std::vector<CycleMove> flat_moves = cycle_moves(flat);
    if (moves.size() != flat_moves.size())
        throw std::runtime_error("correction: the stepped run has " + std::to_string(moves.size() + 2) +
                                 " reference edges in the window and the unstepped run " +
                                 std::to_string(flat_moves.size() + 2));

    // a phase step moves the reference edge far less than a quarter period, so each pair must be that close
    double quarter = (stepped.errors.back().reference - stepped.errors.front().reference) /
                     (stepped.errors.size() - 1) / 4;
    double judged = 0, wrong = 0;
    for (std::size_t k = 0; k < moves.size(); ++k) {
        if (std::abs(moves[k].reference - flat_moves[k].reference) > quarter)
            throw std::runtime_error("correction: the reference edges at " + text(moves[k].reference) + " and " +
                                     text(flat_moves[k].reference) + " s of the two runs do not pair up");
        double error = moves[k].error - flat_moves[k].error;
        if (std::abs(error) < threshold)
            continue;
        judged += 1;
        if ((moves[k].move - flat_moves[k].move) * error <= 0)
            wrong += 1;
    }
    if (judged == 0)
        throw std::runtime_error("correction: no reference cycle has a step response of " + text(threshold) +
                                 " s or more");
    return {{"judged", judged}, {"wrong", wrong}};
}

Figures spur(const std::vector<double>& rises, double fref)
{
    require_edges(rises.size(), 3, "spur");
    if (!(fref > 0))
        throw std::runtime_error("spur: the reference frequency must be positive");

    // whole reference periods from the first edge
    double average = (rises.back() - rises.front()) / (rises.size() - 1);
    double periods = std::floor((rises.back() - rises.front()) * fref);
    if (periods < 1)
        throw std::runtime_error("spur: the edges span less than one reference period");
    // Cut half an output period early, so the edge that closes the last reference period is never kept.
    double end = rises.front() + periods / fref - average / 2;
    std::vector<double> t(rises.begin(), std::lower_bound(rises.begin(), rises.end(), end));
    require_edges(t.size(), 3, "spur");

    // straight line t_n = t0 + n*T by least squares
    std::size_t count = t.size();
    double n_mean = (count - 1) / 2.0;
    double t_mean = mean(t);
    double covariance = 0, variance = 0;
    for (std::size_t n = 0; n < count; ++n) {
        covariance += (n - n_mean) * (t[n] - t_mean);
        variance += (n - n_mean) * (n - n_mean);
    }
    double period = covariance / variance;
    double t0 = t_mean - period * n_mean;

    // single-bin DFT of the phase deviation at fref
    std::complex<double> sum = 0;
    for (std::size_t n = 0; n < count; ++n) {
        double phi = 2 * pi * (t[n] - (t0 + n * period)) / period;
        sum += phi * std::polar(1.0, -2 * pi * fref * t[n]);
    }
    double beta = std::abs(2.0 / count * sum);

    // each sideband of narrow-band FM carries beta/2
    return {{"spur_dbc", 20 * std::log10(beta / 2)}, {"ref_periods", periods}};
}

Figures power(const std::vector<double>& time, const std::vector<double>& current, const Window& window,
              double vdd)
{
    auto at = [&](double t) {
        std::size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
        i = std::clamp<std::size_t>(i, 1, time.size() - 1);
        double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
        return current[i - 1] + fraction * (current[i] - current[i - 1]);
    };

    // trapezoids, with the window ends interpolated
    std::vector<std::pair<double, double>> points = {{window.from, at(window.from)}};
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] > window.from && time[i] < window.to)
            points.push_back({time[i], current[i]});
    points.push_back({window.to, at(window.to)});

    double charge = 0;
    for (std::size_t i = 1; i < points.size(); ++i)
        charge += (points[i].first - points[i - 1].first) * (points[i].second + points[i - 1].second) / 2;
    double average = charge / (window.to - window.from);

    // ngspice gives a supply's current as negative while it delivers power
    double watts = -vdd * average;
    return {{"current_a", average}, {"power_w", watts}, {"power_mw", 1e3 * watts}};
}

// Lowest and highest value inside the window, its ends interpolated
Figures levels(const std::vector<double>& time, const std::vector<double>& signal, const Window& window)
{
    auto at = [&](double t) {
        std::size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
        i = std::clamp<std::size_t>(i, 1, time.size() - 1);
        double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
        return signal[i - 1] + fraction * (signal[i] - signal[i - 1]);
    };

    double low = std::min(at(window.from), at(window.to));
    double high = std::max(at(window.from), at(window.to));
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] > window.from && time[i] < window.to) {
            low = std::min(low, signal[i]);
            high = std::max(high, signal[i]);
        }
    }
    return {{"low_v", low}, {"high_v", high}};
}

std::vector<Band> read_bands(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    std::vector<Band> bands;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number) + ": ";
        std::istringstream stream(line.substr(0, line.find('#')));
        std::vector<std::string> fields;
        for (std::string field; stream >> field;)
            fields.push_back(field);
        if (fields.empty())
            continue;
        if (fields.size() != 4)
            throw std::runtime_error(where + "expected 'band f_low f_mid f_high', found "
                                     + std::to_string(fields.size()) + " fields");

        double values[4];
        for (int i = 0; i < 4; ++i)
            if (!parse_number(fields[i], values[i]))
                throw std::runtime_error(where + "'" + fields[i] + "' is not a number");
        // the first row may be any band, and the rows after it follow one by one
        int expected = bands.empty() ? int(values[0]) : bands.back().number + 1;
        if (values[0] != double(expected) || values[0] < 0)
            throw std::runtime_error(where + "expected band " + std::to_string(bands.empty() ? 0 : expected) +
                                     (bands.empty() ? " or above" : "") + ", found " + fields[0]);
        if (!(values[1] > 0 && values[2] > 0 && values[3] > values[1]))
            throw std::runtime_error(where + "frequencies must be positive, with f_high above f_low");
        bands.push_back({expected, values[1], values[2], values[3]});
    }

    if (bands.size() < 2)
        throw std::runtime_error(path + ": needs at least two bands, found " + std::to_string(bands.size()));
    return bands;
}

Figures band_figures(const std::vector<Band>& bands)
{
    double lowest = bands.front().low;
    double highest = bands.front().high;
    double span = infinity;
    for (const Band& band : bands) {
        lowest = std::min(lowest, band.low);
        highest = std::max(highest, band.high);
        span = std::min(span, 100 * (band.high - band.low) / band.middle);
    }

    // adjacent pairs; a band whose centre is not above the one below overlaps nothing
    double overlap = infinity;
    double step = -infinity;
    for (std::size_t b = 0; b + 1 < bands.size(); ++b) {
        const Band& below = bands[b];
        const Band& above = bands[b + 1];
        double share = 100 * (below.high - above.low) / (below.high - below.low);
        overlap = std::min(overlap, above.middle > below.middle ? share : 0.0);
        step = std::max(step, 100 * (above.middle / below.middle - 1));
    }

    return {{"bands", double(bands.size())},
            {"fmin_ghz", lowest / 1e9},
            {"fmax_ghz", highest / 1e9},
            {"overlap_pct", overlap},
            {"step_pct", step},
            {"span_pct", span},
            {"band" + std::to_string(bands.front().number) + "_vmid_ghz", bands.front().middle / 1e9},
            {"band" + std::to_string(bands.back().number) + "_vmid_ghz", bands.back().middle / 1e9}};
}
