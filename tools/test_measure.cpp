// Known-answer tests of the measure tool, run as a subprocess
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace fs = std::filesystem;

namespace {

const double pi = 3.14159265358979323846;
const double ps = 1e-12;
const double ns = 1e-9;
const double vdd = 0.7;
const std::string level = "0.35";

std::string measure_binary;
fs::path cases;
fs::path scratch;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string format(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

// Running the tool

struct Run {
    int status = -1;
    std::string out;
    std::string err;
    std::vector<std::pair<std::string, double>> lines;

    double figure(const std::string& name) const
    {
        for (const auto& line : lines)
            if (line.first == name)
                return line.second;
        throw Failure("no figure " + name + " in the output");
    }

    std::vector<double> all(const std::string& name) const
    {
        std::vector<double> values;
        for (const auto& line : lines)
            if (line.first == name)
                values.push_back(line.second);
        return values;
    }
};

std::string quote(const std::string& word)
{
    std::string quoted = "'";
    for (char c : word)
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

std::string read_text(const fs::path& path)
{
    std::ifstream file(path);
    return {std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
}

Run run(const std::vector<std::string>& args)
{
    fs::path err = scratch / "stderr.txt";
    std::string command = quote(measure_binary);
    for (const std::string& arg : args)
        command += " " + quote(arg);
    command += " 2>" + quote(err.string());

    Run result;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw Failure("cannot start " + measure_binary);
    char buffer[4096];
    for (std::size_t got; (got = std::fread(buffer, 1, sizeof buffer, pipe)) > 0;)
        result.out.append(buffer, got);
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.err = read_text(err);

    std::istringstream lines(result.out);
    for (std::string line; std::getline(lines, line);) {
        std::size_t equals = line.find(" = ");
        if (equals == std::string::npos)
            continue;
        result.lines.push_back({line.substr(0, equals), std::strtod(line.c_str() + equals + 3, nullptr)});
    }
    return result;
}

Run succeed(const std::vector<std::string>& args)
{
    Run result = run(args);
    if (result.status != 0)
        throw Failure("exit status " + std::to_string(result.status) + ": " + result.err);
    return result;
}

void near(const Run& result, const std::string& name, double expected, double tolerance)
{
    double value = result.figure(name);
    if (!(std::abs(value - expected) <= tolerance))
        throw Failure(name + " = " + format(value) + ", expected " + format(expected) + " within "
                      + format(tolerance));
}

void below(const Run& result, const std::string& name, double limit)
{
    double value = result.figure(name);
    if (!(value < limit))
        throw Failure(name + " = " + format(value) + ", expected below " + format(limit));
}

// A bad input must fail with a message that names the fault, and print no figure.
void fails(const std::vector<std::string>& args, const std::string& reason)
{
    Run result = run(args);
    if (result.status == 0)
        throw Failure("exit status 0, output: " + result.out);
    if (!result.out.empty())
        throw Failure("printed on stdout: " + result.out);
    if (result.err.find(reason) == std::string::npos)
        throw Failure("message does not mention '" + reason + "': " + result.err);
}

// Generated waveforms

// Piecewise-linear clock whose mid-level crossings are exactly the given times
struct Clock {
    std::vector<std::pair<double, bool>> edges;
    double ramp = 20 * ps;

    Clock(const std::vector<double>& rises, const std::vector<double>& falls)
    {
        for (double t : rises)
            edges.push_back({t, true});
        for (double t : falls)
            edges.push_back({t, false});
        std::sort(edges.begin(), edges.end());
    }

    double operator()(double t) const
    {
        auto after = std::upper_bound(edges.begin(), edges.end(), t,
                                      [&](double time, const auto& edge) { return time < edge.first - ramp / 2; });
        if (after == edges.begin())
            return 0;
        const auto& edge = *(after - 1);
        double progress = std::min(1.0, (t - edge.first + ramp / 2) / ramp);
        return vdd * (edge.second ? progress : 1 - progress);
    }
};

// One rise a period, held high for highs[n] in cycle n, and a last rise to close the last cycle
Clock clock_with_highs(double first, double period, const std::vector<double>& highs)
{
    std::vector<double> rises, falls;
    for (std::size_t n = 0; n <= highs.size(); ++n) {
        rises.push_back(first + n * period);
        falls.push_back(rises.back() + (n < highs.size() ? highs[n] : period / 2));
    }
    return Clock(rises, falls);
}

Clock square(double first, double period, double high, int cycles)
{
    return clock_with_highs(first, period, std::vector<double>(cycles, high));
}

struct Trace {
    std::string name;
    std::function<double(double)> value;
};

// Time steps are drawn between min_step and max_step, always below half the 20 ps ramp.
void write_waveform(const std::string& name, const std::vector<Trace>& traces, double stop, double min_step,
                    double max_step)
{
    std::ofstream file(scratch / name);
    file << " time";
    for (const Trace& trace : traces)
        file << "  " << trace.name;
    file << "\n";

    std::mt19937 random(1);
    char buffer[32];
    for (double t = 0; t <= stop; t += min_step + (max_step - min_step) * (random() / 4294967296.0)) {
        std::snprintf(buffer, sizeof buffer, " %.10e", t);
        file << buffer;
        for (const Trace& trace : traces) {
            std::snprintf(buffer, sizeof buffer, " %.10e", trace.value(t));
            file << buffer;
        }
        file << "\n";
    }
}

std::string input(const std::string& name)
{
    return (scratch / name).string();
}

std::string committed(const std::string& name)
{
    return (cases / name).string();
}

Run correction(const std::string& stepped, const std::string& flat, const std::string& control,
               const std::string& threshold)
{
    return succeed({"correction", input(stepped), "--flat", input(flat), "--ref", "v(ref)", "--fb", "v(fb)",
                    "--control", control, "--level", level, "--threshold", threshold});
}

// Eight phases 31.25 ps apart at 4 GHz, each with its own shift and high time
struct Phases {
    double shift[8] = {};
    double high[8] = {125 * ps, 125 * ps, 125 * ps, 125 * ps, 125 * ps, 125 * ps, 125 * ps, 125 * ps};
    int late_phase = -1;
    int late_cycle = 0;
    double late = 0;
};

void write_phases(const std::string& name, const Phases& phases)
{
    const int cycles = 30;
    std::vector<Trace> traces;
    for (int k = 0; k < 8; ++k) {
        std::vector<double> rises, falls;
        for (int n = 0; n <= cycles; ++n) {
            double rise = 100 * ps + k * 31.25 * ps + n * 250 * ps + phases.shift[k];
            if (k == phases.late_phase && n == phases.late_cycle)
                rise += phases.late;
            rises.push_back(rise);
            falls.push_back(rise + phases.high[k]);
        }
        traces.push_back({"v(ph" + std::to_string(k) + ")", Clock(rises, falls)});
    }
    write_waveform(name, traces, 8 * ns, 0.3 * ps, 2.7 * ps);
}

const std::string all_phases = "v(ph0),v(ph1),v(ph2),v(ph3),v(ph4),v(ph5),v(ph6),v(ph7)";

// Reference at 250 MHz and feedback clocks with a given error on each edge
Clock feedback(const std::function<double(int)>& error)
{
    std::vector<double> rises, falls;
    for (int n = 0; n < 40; ++n) {
        rises.push_back(2 * ns + n * 4 * ns + error(n));
        falls.push_back(rises.back() + 2 * ns);
    }
    return Clock(rises, falls);
}

// 4 GHz clock, offset in frequency, whose phase carries beta*sin(2*pi*f*t) for each tone
struct Tone {
    double beta;
    double frequency;
};

Clock modulated(const std::vector<Tone>& tones, double offset)
{
    double period = 1 / (4e9 + offset);
    std::vector<double> rises, falls;
    for (int n = 0; n < 400; ++n) {
        double nominal = 50 * ps + n * period;
        double phase = 0;
        for (const Tone& tone : tones)
            phase += tone.beta * std::sin(2 * pi * tone.frequency * nominal + 0.7);
        rises.push_back(nominal + phase * period / (2 * pi));
        falls.push_back(rises.back() + period / 2);
    }
    return Clock(rises, falls);
}


// 4 GHz clock and a divided clock that rises 30 ps after every 16th clock edge, with one period of 15
void write_counts()
{
    std::vector<double> rises, falls;
    for (int n = 0; n < 120; ++n) {
        rises.push_back(100 * ps + n * 250 * ps);
        falls.push_back(rises.back() + 125 * ps);
    }
    auto divided = [&](int short_period) {
        std::vector<double> up, down;
        int edge = 2;
        for (int period = 0; edge < 118; ++period) {
            up.push_back(rises[edge] + 30 * ps);
            down.push_back(up.back() + 1 * ns);
            edge += period == short_period ? 15 : 16;
        }
        return Clock(up, down);
    };
    write_waveform("count.txt",
                   {{"v(clk)", Clock(rises, falls)}, {"v(short_first)", divided(0)}, {"v(short_last)", divided(5)},
                    {"v(even)", divided(-1)}},
                   30.2 * ns, 1 * ps, 8 * ps);
}

// fb errors of +-20 ps with 1 ps ones between, and control voltages stepping at each reference edge
double staircase(double t, const std::function<double(int)>& step)
{
    double value = 0.35;
    for (int n = 0; n < 40 && 2 * ns + n * 4 * ns <= t; ++n)
        value += step(n);
    return value;
}

double cycle_error(int n)
{
    if (n % 3 == 2)
        return 1 * ps;
    return n % 2 ? 20 * ps : -20 * ps;
}

void write_corrections()
{
    auto sign = [](double x) { return x > 0 ? 1.0 : -1.0; };
    write_waveform("correction.txt",
                   {{"v(ref)", feedback([](int) { return 0.0; })},
                    {"v(fb)", feedback(cycle_error)},
                    {"v(right)", [&](double t) { return staircase(t, [&](int n) { return 1e-3 * sign(cycle_error(n)); }); }},
                    {"v(flipped)", [&](double t) { return staircase(t, [&](int n) { return -1e-3 * sign(cycle_error(n)); }); }},
                    {"v(wrong_first)", [&](double t) {
                         return staircase(t, [&](int n) { return (n == 1 ? -1e-3 : 1e-3) * sign(cycle_error(n)); });
                     }},
                    {"v(wrong_last)", [&](double t) {
                         return staircase(t, [&](int n) { return (n == 37 ? -1e-3 : 1e-3) * sign(cycle_error(n)); });
                     }}},
                   164 * ns, 1 * ps, 8 * ps);

    // the unstepped run for the cases above: no error and no control move
    auto still = [](double) { return 0.35; };
    write_waveform("correction_flat.txt",
                   {{"v(ref)", feedback([](int) { return 0.0; })}, {"v(fb)", feedback([](int) { return 0.0; })},
                    {"v(right)", still}, {"v(flipped)", still}, {"v(wrong_first)", still}, {"v(wrong_last)", still}},
                   164 * ns, 1 * ps, 8 * ps);
}

// A phase step on a loop with a static offset of -12 ps and a still filter charge. The reference steps 25 ps late
// at cycle 3, and the recovery overshoots the offset by up to 6 ps.
const int step_cycle = 3;
const std::vector<double> step_response = {-25, -17, -9, -3, 2, 6, 5, 3, 1};

double flat_error(int)
{
    return -12 * ps;
}

double flat_move(int)
{
    return 0.0;
}

double response(int n)
{
    std::size_t k = std::size_t(n - step_cycle);
    return n >= step_cycle && k < step_response.size() ? step_response[k] * ps : 0.0;
}

// the charge follows the step response at 50 uV a picosecond
double response_move(int n)
{
    return 0.05e-3 * response(n) / ps;
}

double stepped_reference(int n)
{
    return n >= step_cycle ? 25 * ps : 0.0;
}

void write_step()
{
    auto charge = [](const std::function<double(int)>& move) {
        return [move](double t) { return staircase(t, move); };
    };
    write_waveform("step_flat.txt",
                   {{"v(ref)", feedback([](int) { return 0.0; })}, {"v(fb)", feedback(flat_error)},
                    {"v(charge)", charge(flat_move)}, {"v(wrong_way)", charge(flat_move)}},
                   164 * ns, 1 * ps, 8 * ps);
    // wrong_way raises the charge in the second cycle after the step, while fb still leads by 17 ps more
    write_waveform("step.txt",
                   {{"v(ref)", feedback(stepped_reference)},
                    {"v(fb)", feedback([](int n) { return stepped_reference(n) + flat_error(n) + response(n); })},
                    {"v(charge)", charge([](int n) { return flat_move(n) + response_move(n); })},
                    {"v(wrong_way)", charge([](int n) {
                         return flat_move(n) + (n == step_cycle + 1 ? -1 : 1) * response_move(n);
                     })}},
                   164 * ns, 1 * ps, 8 * ps);
}

// The cycles of the step response that the former rule, each error's sign against zero, counted wrong in the
// stepped run
int wrong_against_zero()
{
    int wrong = 0;
    for (int n = step_cycle; n < step_cycle + int(step_response.size()); ++n) {
        double error = flat_error(n) + response(n);
        if (std::abs(error) >= 5 * ps && (flat_move(n) + response_move(n)) * error <= 0)
            ++wrong;
    }
    return wrong;
}

void write_inputs()
{
    write_counts();
    write_corrections();
    write_step();

    write_waveform("square.txt",
                   {{"v(clk)", square(40 * ps, 250 * ps, 125 * ps, 40)},
                    {"v(duty40)", square(40 * ps, 250 * ps, 100 * ps, 40)}},
                   10.2 * ns, 0.3 * ps, 2.7 * ps);

    std::vector<double> rises, falls;
    for (double t = 100 * ps; t < 5 * ns; t += 250 * ps)
        rises.push_back(t);
    for (double t = rises.back() + 250 * ps; t < 12 * ns; t += 1 / 3.5e9)
        rises.push_back(t);
    for (double t : rises)
        falls.push_back(t + 100 * ps);
    write_waveform("two_rates.txt", {{"v(clk)", Clock(rises, falls)}}, 12.2 * ns, 0.3 * ps, 2.7 * ps);

    std::vector<double> mostly_high(30, 145 * ps), mostly_low(10, 105 * ps);
    std::vector<double> low_first = mostly_low, high_first = mostly_high;
    low_first.insert(low_first.end(), mostly_high.begin(), mostly_high.end());
    high_first.insert(high_first.end(), mostly_low.begin(), mostly_low.end());
    write_waveform("duty_order.txt",
                   {{"v(low_first)", clock_with_highs(40 * ps, 250 * ps, low_first)},
                    {"v(high_first)", clock_with_highs(40 * ps, 250 * ps, high_first)}},
                   10.5 * ns, 0.3 * ps, 2.7 * ps);

    Phases even;
    write_phases("phases_even.txt", even);
    Phases plus3;
    plus3.shift[3] = 3 * ps;
    write_phases("phases_plus3_ph3.txt", plus3);
    Phases minus3;
    minus3.shift[6] = -3 * ps;
    write_phases("phases_minus3_ph6.txt", minus3);
    Phases wrap;
    wrap.shift[0] = 3 * ps;
    write_phases("phases_plus3_ph0.txt", wrap);
    Phases worst_first;
    worst_first.shift[1] = 3 * ps;
    worst_first.shift[6] = -1.5 * ps;
    worst_first.high[1] = 115 * ps;
    worst_first.high[6] = 132.5 * ps;
    write_phases("phases_worst_first.txt", worst_first);
    Phases worst_last;
    worst_last.shift[1] = 1.5 * ps;
    worst_last.shift[6] = -3 * ps;
    worst_last.high[1] = 132.5 * ps;
    worst_last.high[6] = 115 * ps;
    write_phases("phases_worst_last.txt", worst_last);
    Phases one_cycle;
    one_cycle.late_phase = 4;
    one_cycle.late_cycle = 12;
    one_cycle.late = 2 * ps;
    write_phases("phases_one_cycle.txt", one_cycle);

    write_waveform("lock.txt",
                   {{"v(ref)", feedback([](int) { return 0.0; })},
                    {"v(fb_steps)", feedback([](int n) { return n < 20 ? 7 * ps : -7 * ps; })},
                    {"v(fb_outlier_first)", feedback([](int n) { return n == 20 ? 4 * ps : 0.0; })},
                    {"v(fb_outlier_last)", feedback([](int n) { return n == 39 ? 4 * ps : 0.0; })}},
                   164 * ns, 1 * ps, 8 * ps);

    write_waveform("spur.txt",
                   {{"v(pm)", modulated({{0.01, 250e6}}, 0)},
                    {"v(pm_2fref)", modulated({{0.01, 500e6}}, 0)},
                    {"v(pm_harmonic)", modulated({{0.01, 250e6}, {0.1, 500e6}}, 0)},
                    {"v(clean)", modulated({}, 0)},
                    {"v(pm_offset)", modulated({{0.01, 250e6}}, 2e6)}},
                   100.2 * ns, 1 * ps, 5 * ps);

    // dense steps for 5 ns, then 1 ns steps, so a plain sample average leans on the first half
    std::ofstream current(scratch / "current.txt");
    current.precision(12);
    current << "time i(vdd) i(ramp)\n";
    for (int step = 0; step <= 505; ++step) {
        double t = step <= 500 ? step * 0.01 * ns : (step - 495) * ns;
        current << t << " " << -1e-3 << " " << -1e-3 - 2e-3 * t / (10 * ns) << "\n";
    }

    // a ring node's single-ended levels: the low level first in one column and last in the other
    std::ofstream ring(scratch / "levels.txt");
    ring.precision(12);
    ring << "time v(low_first) v(low_last)\n";
    for (int step = 0; step <= 400; ++step) {
        double t = step * 0.01 * ns;
        double wave = std::sin(2 * pi * 4e9 * t);
        double growing = t / (4 * ns);
        ring << t << " " << 0.55 + 0.15 * wave * (1 - growing) << " " << 0.55 + 0.15 * wave * growing << "\n";
    }

    std::ofstream(scratch / "empty.txt");
}

// Cases

using Case = std::pair<std::string, std::function<void()>>;

const std::vector<Case> all_cases = {
    // frequency and crossings
    {"frequency_4ghz_uneven_steps", [] {
         Run result = succeed({"frequency", input("square.txt"), "--signal", "v(clk)", "--level", level});
         near(result, "period_s", 250 * ps, 0.01 * ps);
         near(result, "frequency_hz", 4e9, 2e5);
         near(result, "cycles", 40, 0);
     }},
    {"crossings_rise_and_fall", [] {
         Run rises = succeed({"crossings", input("square.txt"), "--signal", "v(clk)", "--level", level, "--edge", "rise"});
         Run falls = succeed({"crossings", input("square.txt"), "--signal", "v(clk)", "--level", level, "--edge", "fall"});
         near(rises, "count", 41, 0);
         near(falls, "count", 41, 0);
         if (std::abs(rises.all("crossing").at(0) - 40 * ps) > 0.01 * ps)
             throw Failure("first rise at " + format(rises.all("crossing").at(0)) + ", expected 40 ps");
         if (std::abs(falls.all("crossing").at(0) - 165 * ps) > 0.01 * ps)
             throw Failure("first fall at " + format(falls.all("crossing").at(0)) + ", expected 165 ps");
     }},
    {"crossings_window", [] {
         Run result = succeed({"crossings", input("square.txt"), "--signal", "v(clk)", "--level", level,
                               "--from", "1e-9", "--to", "2e-9"});
         near(result, "count", 8, 0);
         if (std::abs(result.all("crossing").at(0) - 1040 * ps) > 0.01 * ps)
             throw Failure("first crossing at " + format(result.all("crossing").at(0)) + ", expected 1040 ps");
     }},
    {"frequency_window", [] {
         Run result = succeed({"frequency", input("two_rates.txt"), "--signal", "v(clk)", "--level", level,
                               "--from", "6e-9", "--to", "12e-9"});
         near(result, "frequency_hz", 3.5e9, 2e5);
     }},

    // duty
    {"duty_40pct", [] {
         Run result = succeed({"duty", input("square.txt"), "--signal", "v(duty40)", "--level", level});
         near(result, "duty_pct", 40, 0.1);
         near(result, "duty_min_pct", 40, 0.1);
         near(result, "duty_max_pct", 40, 0.1);
     }},
    {"duty_low_cycles_first", [] {
         Run result = succeed({"duty", input("duty_order.txt"), "--signal", "v(low_first)", "--level", level});
         near(result, "duty_min_pct", 42, 0.1);
         near(result, "duty_max_pct", 58, 0.1);
         near(result, "duty_pct", 54, 0.1);
     }},
    {"duty_low_cycles_last", [] {
         Run result = succeed({"duty", input("duty_order.txt"), "--signal", "v(high_first)", "--level", level});
         near(result, "duty_min_pct", 42, 0.1);
         near(result, "duty_max_pct", 58, 0.1);
         near(result, "duty_pct", 54, 0.1);
     }},

    // phase spacing
    {"spacing_even", [] {
         Run result = succeed({"spacing", input("phases_even.txt"), "--signals", all_phases, "--level", level});
         for (int k = 0; k < 8; ++k)
             near(result, "spacing_" + std::to_string(k) + "_ps", 31.25, 0.01);
         near(result, "spacing_error_ps", 0, 0.01);
         near(result, "period_s", 250 * ps, 0.01 * ps);
         near(result, "duty_min_pct", 50, 0.1);
         near(result, "duty_max_pct", 50, 0.1);
     }},
    {"spacing_phase3_late_3ps", [] {
         Run result = succeed({"spacing", input("phases_plus3_ph3.txt"), "--signals", all_phases, "--level", level});
         near(result, "spacing_2_ps", 34.25, 0.05);
         near(result, "spacing_3_ps", 28.25, 0.05);
         near(result, "spacing_4_ps", 31.25, 0.05);
         near(result, "spacing_error_ps", 3, 0.05);
     }},
    {"spacing_phase6_early_3ps", [] {
         Run result = succeed({"spacing", input("phases_minus3_ph6.txt"), "--signals", all_phases, "--level", level});
         near(result, "spacing_5_ps", 28.25, 0.05);
         near(result, "spacing_6_ps", 34.25, 0.05);
         near(result, "spacing_error_ps", 3, 0.05);
     }},
    {"spacing_wraps_to_phase0", [] {
         Run result = succeed({"spacing", input("phases_plus3_ph0.txt"), "--signals", all_phases, "--level", level});
         near(result, "spacing_7_ps", 34.25, 0.05);
         near(result, "spacing_0_ps", 28.25, 0.05);
         near(result, "spacing_error_ps", 3, 0.05);
     }},
    {"spacing_worst_first", [] {
         Run result = succeed({"spacing", input("phases_worst_first.txt"), "--signals", all_phases, "--level", level});
         near(result, "spacing_error_ps", 3, 0.05);
         near(result, "duty_min_pct", 46, 0.1);
         near(result, "duty_max_pct", 53, 0.1);
     }},
    {"spacing_worst_last", [] {
         Run result = succeed({"spacing", input("phases_worst_last.txt"), "--signals", all_phases, "--level", level});
         near(result, "spacing_error_ps", 3, 0.05);
         near(result, "duty_min_pct", 46, 0.1);
         near(result, "duty_max_pct", 53, 0.1);
     }},
    {"spacing_error_of_one_cycle", [] {
         Run result = succeed({"spacing", input("phases_one_cycle.txt"), "--signals", all_phases, "--level", level});
         near(result, "spacing_error_ps", 2, 0.05);
         near(result, "spacing_3_ps", 31.25 + 2.0 / 31, 0.01);
     }},
    {"spacing_given_ideal", [] {
         Run result = succeed({"spacing", input("phases_even.txt"), "--signals", all_phases, "--level", level,
                               "--ideal", "31e-12"});
         near(result, "spacing_error_ps", 0.25, 0.01);
     }},

    // phase error
    {"phase_error_late_then_early", [] {
         Run late = succeed({"phase-error", input("lock.txt"), "--ref", "v(ref)", "--fb", "v(fb_steps)", "--level", level,
                             "--to", "80e-9"});
         Run early = succeed({"phase-error", input("lock.txt"), "--ref", "v(ref)", "--fb", "v(fb_steps)", "--level",
                              level});
         near(late, "edges", 20, 0);
         near(late, "mean_error_ps", 7, 0.01);
         near(late, "lock_error_ps", 0, 0.01);
         near(early, "edges", 40, 0);
         near(early, "mean_error_ps", -7, 0.01);
         near(early, "lock_error_ps", 0, 0.01);
     }},
    {"phase_error_at_time", [] {
         Run late = succeed({"phase-error", input("lock.txt"), "--ref", "v(ref)", "--fb", "v(fb_steps)", "--level", level,
                             "--at", "30.5e-9"});
         Run early = succeed({"phase-error", input("lock.txt"), "--ref", "v(ref)", "--fb", "v(fb_steps)", "--level",
                              level, "--at", "129.5e-9"});
         near(late, "error_at_ps", 7, 0.01);
         near(early, "error_at_ps", -7, 0.01);
     }},
    {"phase_error_whole_run", [] {
         Run result = succeed({"phase-error", input("lock.txt"), "--ref", "v(ref)", "--fb", "v(fb_steps)", "--level",
                               level, "--last", "40"});
         near(result, "mean_error_ps", 0, 0.01);
         near(result, "lock_error_ps", 7, 0.01);
     }},
    {"phase_error_outlier_first", [] {
         Run result = succeed({"phase-error", input("lock.txt"), "--ref", "v(ref)", "--fb", "v(fb_outlier_first)",
                               "--level", level});
         near(result, "mean_error_ps", 0.2, 0.01);
         near(result, "lock_error_ps", 3.8, 0.01);
     }},
    {"phase_error_outlier_last", [] {
         Run result = succeed({"phase-error", input("lock.txt"), "--ref", "v(ref)", "--fb", "v(fb_outlier_last)",
                               "--level", level});
         near(result, "mean_error_ps", 0.2, 0.01);
         near(result, "lock_error_ps", 3.8, 0.01);
     }},
    {"phase_error_table", [] {
         Run result = succeed({"phase-error", input("lock.txt"), "--ref", "v(ref)", "--fb", "v(fb_steps)", "--level",
                               level, "--table"});
         std::istringstream rows(result.out);
         std::vector<std::pair<double, double>> table;
         for (double t, error; rows >> t >> error;)
             table.push_back({t, error});
         if (table.size() != 40)
             throw Failure(std::to_string(table.size()) + " rows, expected 40");
         if (std::abs(table[0].first - 2 * ns) > 0.01 * ps || std::abs(table[0].second - 7 * ps) > 0.01 * ps)
             throw Failure("first row " + format(table[0].first) + " " + format(table[0].second));
         if (std::abs(table[39].second + 7 * ps) > 0.01 * ps)
             throw Failure("last error " + format(table[39].second) + ", expected -7 ps");
     }},

    // reference spur
    {"spur_beta_0p01", [] {
         Run result = succeed({"spur", input("spur.txt"), "--signal", "v(pm)", "--level", level, "--fref", "250e6"});
         near(result, "spur_dbc", 20 * std::log10(0.005), 0.2);
         near(result, "ref_periods", 24, 0);
     }},
    {"spur_beta_0p01_offset_frequency", [] {
         Run result = succeed({"spur", input("spur.txt"), "--signal", "v(pm_offset)", "--level", level, "--fref",
                               "250e6"});
         near(result, "spur_dbc", 20 * std::log10(0.005), 0.2);
     }},
    {"spur_window", [] {
         Run result = succeed({"spur", input("spur.txt"), "--signal", "v(pm)", "--level", level, "--fref", "250e6",
                               "--from", "20e-9", "--to", "60e-9"});
         near(result, "spur_dbc", 20 * std::log10(0.005), 0.2);
         near(result, "ref_periods", 9, 0);
     }},
    // The edges span 22.2 reference periods, and the harmonic leaks about 1 dB into the spur unless the
    // DFT is cut to 22.
    {"spur_beside_a_larger_harmonic", [] {
         Run result = succeed({"spur", input("spur.txt"), "--signal", "v(pm_harmonic)", "--level", level, "--fref",
                               "250e6", "--from", "10e-9", "--to", "99e-9"});
         near(result, "spur_dbc", 20 * std::log10(0.005), 0.2);
         near(result, "ref_periods", 22, 0);
     }},
    {"spur_tone_at_twice_fref", [] {
         Run result = succeed({"spur", input("spur.txt"), "--signal", "v(pm_2fref)", "--level", level, "--fref",
                               "250e6"});
         below(result, "spur_dbc", -80);
     }},
    {"spur_clean_clock", [] {
         Run result = succeed({"spur", input("spur.txt"), "--signal", "v(clean)", "--level", level, "--fref", "250e6"});
         below(result, "spur_dbc", -100);
     }},

    // supply power
    {"power_constant_1ma", [] {
         Run result = succeed({"power", input("current.txt"), "--signal", "i(vdd)", "--vdd", "0.7"});
         near(result, "current_a", -1e-3, 1e-12);
         near(result, "power_w", 0.7e-3, 1e-12);
         near(result, "power_mw", 0.7, 1e-9);
     }},
    {"power_uneven_steps", [] {
         Run result = succeed({"power", input("current.txt"), "--signal", "i(ramp)", "--vdd", "0.7"});
         near(result, "current_a", -2e-3, 1e-12);
         near(result, "power_mw", 1.4, 1e-9);
     }},
    {"power_window", [] {
         Run result = succeed({"power", input("current.txt"), "--signal", "i(ramp)", "--vdd", "0.7", "--from", "4e-9",
                               "--to", "8.5e-9"});
         near(result, "power_mw", 1.575, 1e-9);
     }},

    // single-ended levels
    {"levels_low_first", [] {
         Run result = succeed({"levels", input("levels.txt"), "--signal", "v(low_first)"});
         near(result, "low_v", 0.55 - 0.15 * (1 - 0.1875 / 4), 1e-3);
         near(result, "high_v", 0.55 + 0.15 * (1 - 0.0625 / 4), 1e-3);
     }},
    {"levels_low_last", [] {
         Run result = succeed({"levels", input("levels.txt"), "--signal", "v(low_last)"});
         near(result, "low_v", 0.55 - 0.15 * (3.9375 / 4), 1e-3);
         near(result, "high_v", 0.55 + 0.15 * (3.8125 / 4), 1e-3);
     }},
    {"levels_window", [] {
         Run result = succeed({"levels", input("levels.txt"), "--signal", "v(low_last)", "--from", "1e-9", "--to",
                               "2e-9"});
         near(result, "low_v", 0.55 - 0.15 * (1.9375 / 4), 1e-3);
         near(result, "high_v", 0.55 + 0.15 * (1.8125 / 4), 1e-3);
     }},
    {"fail_levels_unknown_signal", [] {
         fails({"levels", input("levels.txt"), "--signal", "v(r0)"}, "v(r0)");
     }},

    // oscillator bands
    {"bands_worst_first", [] {
         Run result = succeed({"bands", committed("bands_worst_first.txt")});
         near(result, "fmin_ghz", 3.34, 1e-9);
         near(result, "fmax_ghz", 4.54, 1e-9);
         near(result, "overlap_pct", 100.0 * 20 / 120, 1e-6);
         near(result, "step_pct", 100.0 * 100 / 3400, 1e-6);
         near(result, "span_pct", 100.0 * 80 / 3570, 1e-6);
         near(result, "band0_vmid_ghz", 3.4, 1e-9);
         near(result, "band15_vmid_ghz", 4.48, 1e-9);
     }},
    {"bands_worst_last", [] {
         Run result = succeed({"bands", committed("bands_worst_last.txt")});
         near(result, "fmin_ghz", 3.34, 1e-9);
         near(result, "fmax_ghz", 4.54, 1e-9);
         near(result, "overlap_pct", 100.0 * 20 / 120, 1e-6);
         near(result, "step_pct", 100.0 * 100 / 4380, 1e-6);
         near(result, "span_pct", 100.0 * 80 / 4310, 1e-6);
         near(result, "band0_vmid_ghz", 3.4, 1e-9);
         near(result, "band15_vmid_ghz", 4.48, 1e-9);
     }},
    {"bands_not_monotonic", [] {
         Run result = succeed({"bands", committed("bands_not_monotonic.txt")});
         near(result, "overlap_pct", 0, 1e-9);
         near(result, "step_pct", 100.0 * 70 / 3400, 1e-6);
     }},
    {"bands_from_band_seven", [] {
         Run result = succeed({"bands", committed("bands_seven_eight.txt")});
         near(result, "bands", 2, 1e-9);
         near(result, "overlap_pct", 100.0 * 30 / 120, 1e-6);
         near(result, "band7_vmid_ghz", 3.92, 1e-9);
         near(result, "band8_vmid_ghz", 3.98, 1e-9);
     }},
    {"bands_seven_eight_swapped", [] {
         Run result = succeed({"bands", committed("bands_seven_eight_swapped.txt")});
         near(result, "overlap_pct", 0, 1e-9);
     }},
    {"bands_reversed", [] {
         Run result = succeed({"bands", committed("bands_reversed.txt")});
         near(result, "fmin_ghz", 3.34, 1e-9);
         near(result, "fmax_ghz", 4.51, 1e-9);
         near(result, "overlap_pct", 0, 1e-9);
         near(result, "step_pct", 100 * (4380.0 / 4450 - 1), 1e-6);
     }},

    // a real ngspice wrdata file
    {"ngspice_file", [] {
         std::string file = committed("ngspice_pulses.txt");
         Run frequency = succeed({"frequency", file, "--signal", "v(a)", "--level", level});
         Run crossings = succeed({"crossings", file, "--signal", "v(b)", "--level", level, "--edge", "rise"});
         Run error = succeed({"phase-error", file, "--ref", "v(a)", "--fb", "v(b)", "--level", level, "--last", "5"});
         Run power = succeed({"power", file, "--signal", "i(va)", "--vdd", "0.7", "--to", "2e-9"});
         near(frequency, "period_s", 250 * ps, 0.01 * ps);
         if (std::abs(crossings.all("crossing").at(0) - 41.25 * ps) > 0.01 * ps)
             throw Failure("first rise of v(b) at " + format(crossings.all("crossing").at(0)) + ", expected 41.25 ps");
         near(error, "mean_error_ps", 31.25, 0.01);
         near(power, "power_mw", 0.245, 1e-6);
     }},

    // divide count
    {"count_short_first", [] {
         Run result = succeed({"count", input("count.txt"), "--clock", "v(clk)", "--divided", "v(short_first)",
                               "--level", level});
         near(result, "count_min", 15, 0);
         near(result, "count_max", 16, 0);
         near(result, "periods", 7, 0);
     }},
    {"count_short_last", [] {
         Run result = succeed({"count", input("count.txt"), "--clock", "v(clk)", "--divided", "v(short_last)",
                               "--level", level});
         near(result, "count_min", 15, 0);
         near(result, "count_max", 16, 0);
     }},
    {"count_even", [] {
         Run result = succeed({"count", input("count.txt"), "--clock", "v(clk)", "--divided", "v(even)", "--level",
                               level});
         near(result, "count_min", 16, 0);
         near(result, "count_max", 16, 0);
     }},
    {"count_wrong_periods", [] {
         Run result = succeed({"count", input("count.txt"), "--clock", "v(clk)", "--divided", "v(short_last)",
                               "--level", level, "--expect", "16"});
         near(result, "periods", 7, 0);
         near(result, "wrong", 1, 0);
         Run even = succeed({"count", input("count.txt"), "--clock", "v(clk)", "--divided", "v(even)", "--level",
                             level, "--expect", "16"});
         near(even, "wrong", 0, 0);
     }},

    // correction sign
    {"correction_right", [] {
         Run result = correction("correction.txt", "correction_flat.txt", "v(right)", "5e-12");
         near(result, "judged", 25, 0);
         near(result, "wrong", 0, 0);
     }},
    {"correction_flipped", [] {
         Run result = correction("correction.txt", "correction_flat.txt", "v(flipped)", "5e-12");
         near(result, "wrong", 25, 0);
     }},
    {"correction_wrong_first", [] {
         Run result = correction("correction.txt", "correction_flat.txt", "v(wrong_first)", "5e-12");
         near(result, "wrong", 1, 0);
     }},
    {"correction_wrong_last", [] {
         Run result = correction("correction.txt", "correction_flat.txt", "v(wrong_last)", "5e-12");
         near(result, "wrong", 1, 0);
     }},
    {"correction_overshoot_past_offset", [] {
         if (wrong_against_zero() != 5)
             throw Failure("the signs against zero find " + std::to_string(wrong_against_zero()) +
                           " wrong cycles in the overshoot, not 5");
         Run result = correction("step.txt", "step_flat.txt", "v(charge)", "5e-12");
         near(result, "judged", 5, 0);
         near(result, "wrong", 0, 0);
     }},
    {"correction_wrong_way_after_step", [] {
         Run result = correction("step.txt", "step_flat.txt", "v(wrong_way)", "5e-12");
         near(result, "judged", 5, 0);
         near(result, "wrong", 1, 0);
     }},
    {"fail_correction_no_control", [] {
         fails({"correction", input("correction.txt"), "--flat", input("correction_flat.txt"), "--ref", "v(ref)",
                "--fb", "v(fb)", "--control", "v(vctrl)", "--level", level, "--threshold", "5e-12"},
               "v(vctrl)");
     }},
    {"fail_correction_no_flat_run", [] {
         fails({"correction", input("correction.txt"), "--ref", "v(ref)", "--fb", "v(fb)", "--control", "v(right)",
                "--level", level, "--threshold", "5e-12"},
               "--flat");
     }},
    {"fail_correction_runs_unpaired", [] {
         fails({"correction", input("step.txt"), "--flat", input("step_flat.txt"), "--ref", "v(ref)", "--fb", "v(fb)",
                "--control", "v(charge)", "--level", level, "--threshold", "5e-12", "--to", "82.01e-9"},
               "reference edges in the window");
     }},
    {"fail_correction_nothing_judged", [] {
         fails({"correction", input("correction.txt"), "--flat", input("correction_flat.txt"), "--ref", "v(ref)",
                "--fb", "v(fb)", "--control", "v(right)", "--level", level, "--threshold", "30e-12"},
               "no reference cycle");
     }},
    {"fail_count_fractional_expect", [] {
         fails({"count", input("count.txt"), "--clock", "v(clk)", "--divided", "v(even)", "--level", level,
                "--expect", "15.5"},
               "whole number");
     }},
    {"fail_count_one_divided_edge", [] {
         fails({"count", input("count.txt"), "--clock", "v(clk)", "--divided", "v(even)", "--level", level, "--to",
                "3e-9"},
               "edges");
     }},

    // inputs that must fail
    {"fail_missing_file", [] {
         fails({"frequency", input("no_such_file.txt"), "--signal", "v(clk)", "--level", level}, "cannot open");
     }},
    {"fail_empty_file", [] {
         fails({"frequency", input("empty.txt"), "--signal", "v(clk)", "--level", level}, "empty");
     }},
    {"fail_no_header", [] {
         fails({"frequency", committed("no_header.txt"), "--signal", "v(clk)", "--level", level}, "header");
     }},
    {"fail_wrong_column_count", [] {
         fails({"frequency", committed("wrong_columns.txt"), "--signal", "v(clk)", "--level", level}, "fields");
     }},
    {"fail_not_a_number", [] {
         fails({"frequency", committed("not_a_number.txt"), "--signal", "v(clk)", "--level", level}, "not a number");
     }},
    {"fail_time_decreasing", [] {
         fails({"frequency", committed("time_decreasing.txt"), "--signal", "v(clk)", "--level", level}, "time");
     }},
    {"fail_time_repeated", [] {
         fails({"frequency", committed("time_repeated.txt"), "--signal", "v(clk)", "--level", level}, "time");
     }},
    {"fail_unknown_signal", [] {
         fails({"frequency", input("square.txt"), "--signal", "v(ph9)", "--level", level}, "v(ph9)");
     }},
    {"fail_one_edge", [] {
         fails({"frequency", committed("one_edge.txt"), "--signal", "v(clk)", "--level", level}, "edges");
     }},
    {"fail_fewer_edges_than_last", [] {
         fails({"phase-error", input("lock.txt"), "--ref", "v(ref)", "--fb", "v(fb_steps)", "--level", level, "--last",
                "41"},
               "edges");
     }},
    {"fail_spur_short_window", [] {
         fails({"spur", input("square.txt"), "--signal", "v(clk)", "--level", level, "--fref", "50e6"}, "period");
     }},
    {"fail_spacing_seven_phases", [] {
         fails({"spacing", input("phases_even.txt"), "--signals", "v(ph0),v(ph1),v(ph2),v(ph3),v(ph4),v(ph5),v(ph6)",
                "--level", level},
               "eight");
     }},
    {"fail_window_past_samples", [] {
         fails({"frequency", input("square.txt"), "--signal", "v(clk)", "--level", level, "--to", "20e-9"}, "window");
     }},
    {"fail_unknown_option", [] {
         fails({"frequency", input("square.txt"), "--sginal", "v(clk)", "--level", level}, "--sginal");
     }},
    {"fail_unknown_command", [] { fails({"jitter", input("square.txt")}, "jitter"); }},
    {"fail_missing_level", [] { fails({"frequency", input("square.txt"), "--signal", "v(clk)"}, "--level"); }},
    {"fail_level_not_a_number", [] {
         fails({"frequency", input("square.txt"), "--signal", "v(clk)", "--level", "half"}, "half");
     }},
    {"fail_bands_out_of_order", [] { fails({"bands", committed("bands_out_of_order.txt")}, "band"); }},
    {"fail_bands_negative_start", [] { fails({"bands", committed("bands_negative_start.txt")}, "band"); }},
    {"fail_bands_one_row", [] { fails({"bands", committed("bands_one_row.txt")}, "two bands"); }},
};

} // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_measure MEASURE_BINARY CASES_FOLDER\n");
        return 2;
    }
    measure_binary = fs::absolute(argv[1]).string();
    cases = fs::absolute(argv[2]);

    std::string pattern = (fs::temp_directory_path() / "test_measure.XXXXXX").string();
    if (!mkdtemp(pattern.data())) {
        std::perror("test_measure: mkdtemp");
        return 2;
    }
    scratch = pattern;

    int passed = 0, failed = 0;
    try {
        write_inputs();
    } catch (const std::exception& error) {
        std::printf("FAIL write_inputs: %s\n", error.what());
        ++failed;
    }

    for (const Case& test : all_cases) {
        try {
            test.second();
            std::printf("pass %s\n", test.first.c_str());
            ++passed;
        } catch (const std::exception& error) {
            std::string why = error.what();
            std::replace(why.begin(), why.end(), '\n', ' ');
            std::printf("FAIL %s: %s\n", test.first.c_str(), why.c_str());
            ++failed;
        }
    }

    fs::remove_all(scratch);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed > 0 ? 1 : 0;
}
