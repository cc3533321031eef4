// Timing, spur, power and band figures
#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "waveform.hpp"

struct Figure {
    std::string name;
    double value;
};

using Figures = std::vector<Figure>;

Figures frequency(const std::vector<double>& rises);
Figures duty(const Edges& edges);
Figures spacing(const std::vector<Edges>& phases, std::optional<double> ideal);

struct PhaseError {
    double reference;
    double error;
};

std::vector<PhaseError> phase_errors(const std::vector<double>& reference, const std::vector<double>& feedback);
Figures lock_figures(const std::vector<PhaseError>& errors, std::size_t last, std::optional<double> at);

Figures divide_counts(const std::vector<double>& clock, const std::vector<double>& divided,
                      std::optional<int> expect = std::nullopt);
struct Response {
    std::vector<PhaseError> errors;
    std::vector<double> time;
    std::vector<double> control;
};

Figures corrections(const Response& stepped, const Response& flat, double threshold);

Figures spur(const std::vector<double>& rises, double fref);
Figures power(const std::vector<double>& time, const std::vector<double>& current, const Window& window,
              double vdd);
Figures levels(const std::vector<double>& time, const std::vector<double>& signal, const Window& window);

struct Band {
    int number;
    double low;
    double middle;
    double high;
};

std::vector<Band> read_bands(const std::string& path);
Figures band_figures(const std::vector<Band>& bands);
