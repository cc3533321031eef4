#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace octaphase {

namespace {

const int leg_codes[6] = {0, 1, 2, 4, 8, 16};

std::string trim_blanks(const std::string& text)
{
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool parse_number(const std::string& text, double& value)
{
    std::string word = trim_blanks(text);
    if (word.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end == word.c_str() + word.size() && std::isfinite(value);
}

double pump_current(const std::array<double, 6>& code, int trim)
{
    double current = code[0];
    for (int leg = 0; leg < 5; ++leg)
        if (trim & (1 << leg))
            current += code[leg + 1] - code[0];
    return current;
}

}

double Params::pump_up(int trim) const { return pump_current(up_code, trim); }
double Params::pump_down(int trim) const { return pump_current(down_code, trim); }

std::map<std::string, std::vector<double>> read_pairs(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    std::map<std::string, std::vector<double>> pairs;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        std::string text = trim_blanks(line.substr(0, line.find('#')));
        if (text.empty())
            continue;

        std::size_t equals = text.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(where + ": no '=' in '" + text + "'");
        std::string name = trim_blanks(text.substr(0, equals));
        if (name.empty() || name.find_first_of(" \t") != std::string::npos)
            throw std::runtime_error(where + ": bad name '" + name + "'");
        if (pairs.count(name))
            throw std::runtime_error(where + ": " + name + " given twice");

        std::vector<double> values;
        std::stringstream list(text.substr(equals + 1));
        std::string item;
        while (std::getline(list, item, ',')) {
            double value;
            if (!parse_number(item, value))
                throw std::runtime_error(where + ": " + name + ": '" + trim_blanks(item) + "' is not a number");
            values.push_back(value);
        }
        if (values.empty())
            throw std::runtime_error(where + ": " + name + " has no value");
        pairs[name] = values;
    }
    if (pairs.empty())
        throw std::runtime_error(path + ": no parameters");
    return pairs;
}

Params read_params(const std::string& path)
{
    auto pairs = read_pairs(path);
    std::map<std::string, bool> used;

    auto list = [&](const std::string& name) -> const std::vector<double>& {
        auto found = pairs.find(name);
        if (found == pairs.end())
            throw std::runtime_error(path + ": " + name + " is missing");
        used[name] = true;
        return found->second;
    };
    auto scalar = [&](const std::string& name) {
        const auto& values = list(name);
        if (values.size() != 1)
            throw std::runtime_error(path + ": " + name + " must be one number");
        return values[0];
    };

    Params params;
    params.vdd = scalar("vdd_v");
    params.temp_c = scalar("temp_c");
    params.rscale = scalar("rscale");
    params.cscale = scalar("cscale");
    params.tref = scalar("tref_s");
    params.r = scalar("filter_r_ohm");
    params.c1 = scalar("filter_c1_f");
    params.c2 = scalar("filter_c2_f");
    params.preset_tau = scalar("preset_tau_s");
    params.vpreset = scalar("vpreset_v");
    params.vlo = scalar("vlo_v");
    params.vmid = scalar("vmid_v");
    params.vhi = scalar("vhi_v");
    for (int k = 0; k < 6; ++k) {
        params.up_code[k] = scalar("pump_up_a_code" + std::to_string(leg_codes[k]));
        params.down_code[k] = scalar("pump_dn_a_code" + std::to_string(leg_codes[k]));
    }
    params.leak_up = scalar("pump_leak_up_a");
    params.leak_down = scalar("pump_leak_dn_a");
    params.pfd_min_pulse = scalar("pfd_min_pulse_s");
    params.pfd_delay = scalar("pfd_delay_s");
    params.converter_pole_hz = scalar("converter_pole_hz");
    params.ring_vtune = list("ring_vtune_v");
    for (int band = 0; band < band_count; ++band)
        params.ring_f[band] = list("ring_f_hz_band" + std::to_string(band));

    double range = scalar("ring_range");
    if (!(range == std::floor(range) && range >= 0 && range < range_count))
        throw std::runtime_error(path + ": ring_range must be an integer from 0 to " +
                                 std::to_string(range_count - 1));
    params.ring_range = int(range);
    const auto& range_f = list("ring_range_f_hz");
    if (range_f.size() != range_count)
        throw std::runtime_error(path + ": ring_range_f_hz needs " + std::to_string(range_count) + " values, not " +
                                 std::to_string(range_f.size()));
    std::copy(range_f.begin(), range_f.end(), params.ring_range_f.begin());

    for (const auto& pair : pairs)
        if (!used.count(pair.first))
            throw std::runtime_error(path + ": unknown key " + pair.first);

    check_params(params, path);
    return params;
}

void check_params(const Params& params, const std::string& where)
{
    auto positive = [&](double value, const char* name) {
        if (!(value > 0))
            throw std::runtime_error(where + ": " + name + " must be positive");
    };
    positive(params.vdd, "vdd_v");
    positive(params.tref, "tref_s");
    positive(params.r, "filter_r_ohm");
    positive(params.c1, "filter_c1_f");
    positive(params.c2, "filter_c2_f");
    positive(params.preset_tau, "preset_tau_s");
    positive(params.pfd_min_pulse, "pfd_min_pulse_s");
    positive(params.converter_pole_hz, "converter_pole_hz");
    if (params.pfd_delay < 0)
        throw std::runtime_error(where + ": pfd_delay_s must not be negative");
    if (!(params.vlo < params.vmid && params.vmid < params.vhi))
        throw std::runtime_error(where + ": taps must satisfy vlo < vmid < vhi");
    for (int k = 0; k < 6; ++k) {
        positive(params.up_code[k], "pump_up_a_code");
        positive(params.down_code[k], "pump_dn_a_code");
    }

    const auto& vtune = params.ring_vtune;
    if (vtune.size() < 3)
        throw std::runtime_error(where + ": ring_vtune_v needs at least three points");
    for (std::size_t k = 1; k < vtune.size(); ++k)
        if (!(vtune[k] > vtune[k - 1]))
            throw std::runtime_error(where + ": ring_vtune_v must ascend");
    for (int band = 0; band < band_count; ++band) {
        const auto& f = params.ring_f[band];
        if (f.size() != vtune.size())
            throw std::runtime_error(where + ": ring_f_hz_band" + std::to_string(band) + " has " +
                                     std::to_string(f.size()) + " points, ring_vtune_v has " +
                                     std::to_string(vtune.size()));
        for (double value : f)
            if (!(value > 0))
                throw std::runtime_error(where + ": ring_f_hz_band" + std::to_string(band) + " must be positive");
    }

    if (params.ring_range < 0 || params.ring_range >= range_count)
        throw std::runtime_error(where + ": ring_range must be an integer from 0 to " +
                                 std::to_string(range_count - 1));
    for (int range = 0; range < range_count; ++range) {
        positive(params.ring_range_f[range], "ring_range_f_hz");
        if (range > 0 && !(params.ring_range_f[range] > params.ring_range_f[range - 1]))
            throw std::runtime_error(where + ": ring_range_f_hz must ascend with the range code");
    }
}

}
