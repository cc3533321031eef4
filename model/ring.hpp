// Tuning curves of the ring, one per band
#pragma once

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

class Ring {
public:
    explicit Ring(const Params& params);

    double frequency(int band, double vtune) const { return curves_[band].frequency(vtune); }
    double kv(int band, double vtune) const { return curves_[band].slope(vtune); }

private:
    std::vector<TuningCurve> curves_;
};

}
