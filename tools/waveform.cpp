#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

[[noreturn]] void fail(const std::string& path, int line, const std::string& what)
{
    throw std::runtime_error(path + ":" + std::to_string(line) + ": " + what);
}

} // namespace

bool parse_number(const std::string& text, double& value)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && std::isfinite(value);
}

const std::vector<double>& Waveform::signal(const std::string& name) const
{
    for (size_t i = 1; i < names.size(); ++i)
        if (lower(names[i]) == lower(name))
            return columns[i];

    std::string known;
    for (size_t i = 1; i < names.size(); ++i)
        known += " " + names[i];
    throw std::runtime_error(path + ": no signal '" + name + "' (the file has" + known + ")");
}

Waveform read_waveform(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    Waveform wave;
    wave.path = path;
    std::string line;
    int number = 0;

    // Lines starting with # are notes that a committed test file may carry; ngspice writes none.
    while (std::getline(file, line)) {
        ++number;
        std::vector<std::string> fields = split(line);
        if (fields.empty() || fields.front()[0] == '#')
            continue;

        // header
        if (wave.names.empty()) {
            for (const std::string& field : fields) {
                double value;
                if (parse_number(field, value))
                    fail(path, number, "expected a header of vector names, found the number " + field);
            }
            if (fields.size() < 2)
                fail(path, number, "the header names no vector after the time scale");
            for (size_t i = 0; i < fields.size(); ++i)
                for (size_t j = 0; j < i; ++j)
                    if (lower(fields[i]) == lower(fields[j]))
                        fail(path, number, "vector " + fields[i] + " appears twice");
            wave.names = fields;
            wave.columns.resize(fields.size());
            continue;
        }

        // samples
        if (fields.size() != wave.names.size())
            fail(path, number, "expected " + std::to_string(wave.names.size()) + " fields, found "
                                   + std::to_string(fields.size()));
        for (size_t i = 0; i < fields.size(); ++i) {
            double value;
            if (!parse_number(fields[i], value))
                fail(path, number, "'" + fields[i] + "' is not a number");
            wave.columns[i].push_back(value);
        }
        const std::vector<double>& time = wave.columns.front();
        if (time.size() > 1 && time.back() <= time[time.size() - 2])
            fail(path, number, "time does not increase");
    }

    if (wave.names.empty())
        throw std::runtime_error(path + ": empty file");
    if (wave.time().size() < 2)
        throw std::runtime_error(path + ": fewer than two samples");
    return wave;
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge)
{
    std::vector<double> found;
    for (size_t i = 1; i < time.size(); ++i) {
        bool was_high = value[i - 1] >= level;
        bool is_high = value[i] >= level;
        if (was_high == is_high)
            continue;
        if ((edge == Edge::rise && was_high) || (edge == Edge::fall && is_high))
            continue;

        double fraction = (level - value[i - 1]) / (value[i] - value[i - 1]);
        found.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return found;
}

std::vector<double> inside(const std::vector<double>& times, const Window& window)
{
    std::vector<double> kept;
    std::copy_if(times.begin(), times.end(), std::back_inserter(kept),
                 [&](double t) { return window.contains(t); });
    return kept;
}

Edges find_edges(const Waveform& wave, const std::string& signal, double level, const Window& window)
{
    const std::vector<double>& value = wave.signal(signal);
    return {inside(crossings(wave.time(), value, level, Edge::rise), window),
            inside(crossings(wave.time(), value, level, Edge::fall), window)};
}
