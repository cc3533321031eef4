// Tuning curves of the ring, one per band
#pragma once

#include <array>
#include <vector>

#include "params.hpp"

namespace octaphase {

// Monotone piecewise cubic (Fritsch and Carlson) through the measured points, linear beyond them
class TuningCurve {
public:
    TuningCurve() = default;
    TuningCurve(const std::vector<double>& v, const std::vector<double>& f);

    double frequency(double vtune) const;
    double slope(double vtune) const;

private:
    std::vector<double> v_, f_, d_;
};

// The band tables were measured at one range; the others scale them by the ratio of band 8's frequencies
class Ring {
public:
    explicit Ring(const Params& params);

    double frequency(int band, int range, double vtune) const
    {
        return curves_[band].frequency(vtune) * range_scale_[range];
    }
    double kv(int band, int range, double vtune) const { return curves_[band].slope(vtune) * range_scale_[range]; }

private:
    std::vector<TuningCurve> curves_;
    std::array<double, range_count> range_scale_{};
};

}
