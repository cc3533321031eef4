// Loop parameters from the model bench's block measurements
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

namespace octaphase {

constexpr int band_count = 16;
constexpr int range_count = 8;

struct Params {
    double vdd = 0, temp_c = 0, rscale = 0, cscale = 0, tref = 0;
    double r = 0, c1 = 0, c2 = 0, preset_tau = 0, vpreset = 0;
    double vlo = 0, vmid = 0, vhi = 0;
    std::array<double, 6> up_code{};    // codes 0, 1, 2, 4, 8, 16
    std::array<double, 6> down_code{};
    double leak_up = 0, leak_down = 0;
    double pfd_min_pulse = 0, pfd_delay = 0;
    double converter_pole_hz = 0;
    std::vector<double> ring_vtune;
    std::array<std::vector<double>, band_count> ring_f;    // at range ring_range
    int ring_range = 0;
    std::array<double, range_count> ring_range_f{};       // band 8 at vmid, each range code

    double pump_up(int trim) const;
    double pump_down(int trim) const;
    double pump_mean(int trim) const { return 0.5 * (pump_up(trim) + pump_down(trim)); }
};

// Raw `name = value[, value...]` pairs; throws on a line it cannot read
std::map<std::string, std::vector<double>> read_pairs(const std::string& path);

// Every key is required and checked; throws std::runtime_error with the file and key
Params read_params(const std::string& path);

void check_params(const Params& params, const std::string& where);

}
