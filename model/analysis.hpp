// Linear loop at a locked point: open loop, its figures and the noise transfers
#pragma once

#include <complex>
#include <string>
#include <vector>

#include "params.hpp"

namespace octaphase {

struct LoopPoint {
    double icp = 0;        // mean of up and down current, A
    double kv = 0;         // ring gain, Hz/V
    double n = 16;
    double r = 0, c1 = 0, c2 = 0;
    double pole_hz = 0;    // converter
    double delay = 0;      // PFD sampling, half a reference period
};

LoopPoint loop_point(const Params& params, double icp, double kv, double n);

// Filter impedance seen by the pump at vctrl
std::complex<double> filter_impedance(const LoopPoint& point, double f);

// L(s) = Icp/(2 pi) Z(s) 2 pi Kv/s (1/N) converter(s) exp(-s delay)
std::complex<double> open_loop(const LoopPoint& point, double f);

struct LoopFigures {
    double bandwidth_hz = 0, phase_margin_deg = 0, damping = 0;
};

// Unity-gain frequency and the margin read there; damping of the second-order core
LoopFigures loop_figures(const LoopPoint& point);

enum class Injection { vctrl_current, vtune_voltage, ring_phase, output_phase, reference_phase };

Injection injection_of(const std::string& kind);

// |output phase / injected quantity|^2 with the loop closed
double noise_gain(const LoopPoint& point, Injection injection, double f);

struct NoiseSpectrum {
    Injection injection;
    std::vector<double> f, psd;
};

// First line `# injection = KIND`, then rows `f_hz psd`; throws on anything else
NoiseSpectrum read_noise(const std::string& path);

double interpolate_psd(const NoiseSpectrum& spectrum, double f);

// Output phase variance in rad^2 over [f_low, f_high]
double integrated_phase(const LoopPoint& point, const NoiseSpectrum& spectrum, double f_low, double f_high);

// 100 rms(model - reference) / rms(reference), over the shorter of the two
double agreement_pct(const std::vector<double>& model, const std::vector<double>& reference);

}
