#include "ring.hpp"

#include <algorithm>
#include <cmath>

namespace octaphase {

TuningCurve::TuningCurve(const std::vector<double>& v, const std::vector<double>& f) : v_(v), f_(f), d_(v.size())
{
    std::size_t n = v.size();
    std::vector<double> secant(n - 1);
    for (std::size_t k = 0; k + 1 < n; ++k)
        secant[k] = (f[k + 1] - f[k]) / (v[k + 1] - v[k]);

    d_[0] = secant[0];
    d_[n - 1] = secant[n - 2];
    for (std::size_t k = 1; k + 1 < n; ++k) {
        if (secant[k - 1] * secant[k] <= 0) {
            d_[k] = 0;
            continue;
        }
        double h0 = v[k] - v[k - 1], h1 = v[k + 1] - v[k];
        double w0 = 2 * h1 + h0, w1 = h1 + 2 * h0;
        d_[k] = (w0 + w1) / (w0 / secant[k - 1] + w1 / secant[k]);
    }
}

double TuningCurve::frequency(double vtune) const
{
    std::size_t n = v_.size();
    if (vtune <= v_[0])
        return f_[0] + d_[0] * (vtune - v_[0]);
    if (vtune >= v_[n - 1])
        return f_[n - 1] + d_[n - 1] * (vtune - v_[n - 1]);

    std::size_t k = std::upper_bound(v_.begin(), v_.end(), vtune) - v_.begin() - 1;
    double h = v_[k + 1] - v_[k];
    double s = (vtune - v_[k]) / h;
    double h00 = (1 + 2 * s) * (1 - s) * (1 - s), h10 = s * (1 - s) * (1 - s);
    double h01 = s * s * (3 - 2 * s), h11 = s * s * (s - 1);
    return h00 * f_[k] + h10 * h * d_[k] + h01 * f_[k + 1] + h11 * h * d_[k + 1];
}

double TuningCurve::slope(double vtune) const
{
    std::size_t n = v_.size();
    if (vtune <= v_[0])
        return d_[0];
    if (vtune >= v_[n - 1])
        return d_[n - 1];

    std::size_t k = std::upper_bound(v_.begin(), v_.end(), vtune) - v_.begin() - 1;
    double h = v_[k + 1] - v_[k];
    double s = (vtune - v_[k]) / h;
    double dh00 = 6 * s * s - 6 * s, dh10 = 3 * s * s - 4 * s + 1;
    double dh01 = 6 * s - 6 * s * s, dh11 = 3 * s * s - 2 * s;
    return (dh00 * f_[k] + dh01 * f_[k + 1]) / h + dh10 * d_[k] + dh11 * d_[k + 1];
}

Ring::Ring(const Params& params)
{
    for (int band = 0; band < band_count; ++band)
        curves_.emplace_back(params.ring_vtune, params.ring_f[band]);
    for (int range = 0; range < range_count; ++range)
        range_scale_[range] = params.ring_range_f[range] / params.ring_range_f[params.ring_range];
}

}
