// Waveform files written by ngspice wrdata, and their threshold crossings
#pragma once

#include <limits>
#include <string>
#include <vector>

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();

    bool contains(double t) const { return t >= from && t <= to; }
};

struct Waveform {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& signal(const std::string& name) const;
    Window span() const { return {time().front(), time().back()}; }
};

// Columns as ngspice writes them with wr_singlescale and wr_vecnames set
Waveform read_waveform(const std::string& path);

enum class Edge { rise, fall, both };

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge);

std::vector<double> inside(const std::vector<double>& times, const Window& window);

struct Edges {
    std::vector<double> rises;
    std::vector<double> falls;
};

Edges find_edges(const Waveform& wave, const std::string& signal, double level, const Window& window);

bool parse_number(const std::string& text, double& value);
