// Loop model commands: analyse, lock, step, jitter and margin
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "held_controller.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "rtl_controller.hpp"
#include "session.hpp"

using namespace octaphase;

namespace {

const char* const usage =
    "usage: octaphase_model COMMAND PARAMS [options]\n"
    "  analyse PARAMS\n"
    "  lock    PARAMS\n"
    "  step    PARAMS --band B --range C --trim T --ratio R --vctrl V --mid V --error PS [--baseline PS]\n"
    "          --table FILE [--out FILE]\n"
    "  jitter  PARAMS NOISEFILE...\n"
    "  phase-noise PARAMS NOISEFILE...\n"
    "  margin  --icp A --kv HZ_PER_V --n N --r OHM --c1 F --c2 F --pole HZ --tref S\n"
    "--error is in picoseconds, fb minus ref. --ratio takes the port code (0, 1, 2) or the counter's ratio (7, 8, 9).\n"
    "With --baseline, the run from that error is subtracted from the run from --error, cycle by cycle, and the table\n"
    "holds the transistors' response made the same way.\n";

const double pi = 3.14159265358979323846;

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void print(const std::string& name, double value) { std::printf("%s = %.9g\n", name.c_str(), value); }

// Analyse

void analyse(const Params& params)
{
    const double nominal = 30e-6 * 3e9 / 16;
    double bw_min = 1e300, bw_max = 0, pm_min = 1e300, spread_min = 1e300, spread_max = 0;

    for (int rate = 0; rate < 3; ++rate) {
        LockedPoint locked = calibrate(params, *make_rtl_controller(), rate);
        LoopFigures figures = loop_figures(loop_point(params, locked.icp, locked.kv, locked.n));
        double spread = locked.icp * locked.kv / locked.n / nominal;
        std::string suffix = "_" + rate_name(rate);

        print("band" + suffix, locked.band);
        print("range" + suffix, locked.range);
        print("trim" + suffix, locked.trim);
        print("gain_count" + suffix, locked.gain);
        print("vtune_v" + suffix, locked.vtune);
        print("kv_ghz_per_v" + suffix, locked.kv * 1e-9);
        print("icp_ua" + suffix, locked.icp * 1e6);
        print("gain_spread" + suffix, spread);
        print("bw_mhz" + suffix, figures.bandwidth_hz * 1e-6);
        print("pm_deg" + suffix, figures.phase_margin_deg);
        print("damping" + suffix, figures.damping);

        bw_min = std::min(bw_min, figures.bandwidth_hz);
        bw_max = std::max(bw_max, figures.bandwidth_hz);
        pm_min = std::min(pm_min, figures.phase_margin_deg);
        spread_min = std::min(spread_min, spread);
        spread_max = std::max(spread_max, spread);
    }
    print("bw_min_mhz", bw_min * 1e-6);
    print("bw_max_mhz", bw_max * 1e-6);
    print("pm_min_deg", pm_min);
    print("gain_spread_min", spread_min);
    print("gain_spread_max", spread_max);
}

// Lock time

struct LockCase {
    int from = -1, to = 0, band = reset_band, range = reset_range;
    double phase = 0;
    std::string name() const
    {
        char text[112];
        if (from < 0)
            std::snprintf(text, sizeof text, "reset release at %s, preset band %d, range %d, phase %.2f",
                          rate_name(to).c_str(), band, range, phase);
        else
            std::snprintf(text, sizeof text, "rate change %s to %s, phase %.2f", rate_name(from).c_str(),
                          rate_name(to).c_str(), phase);
        return text;
    }
};

LockTime run_lock_case(const Params& params, const LockCase& lock_case)
{
    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    StartOptions options;
    options.rate = lock_case.from < 0 ? lock_case.to : lock_case.from;
    options.preset_band = lock_case.band;
    options.preset_range = lock_case.range;
    options.phase = lock_case.phase;
    options.auto_relock = true;
    start_from_reset(loop, params, options);

    double since = 0;
    if (lock_case.from >= 0) {
        if (!run_to_lock(loop, 0.5e-6, lock_limit))
            throw std::runtime_error(lock_case.name() + ": no lock before the rate change");
        loop.queue_write(control, control_word(true, false, true, lock_case.to));
        loop.run_until(loop.time() + 1.5 * params.tref);
        since = loop.last_write_time;
    }
    run_to_lock(loop, 1e-6, since + lock_limit);
    return lock_time(loop, since);
}

int lock(const Params& params)
{
    const double phases[] = {0.13, 0.46, 0.79};
    std::vector<LockCase> cases;
    for (int rate = 0; rate < 3; ++rate)
        for (int band = 0; band < band_count; ++band)
            for (int range = 0; range < range_count; ++range)
                for (double phase : phases)
                    cases.push_back({-1, rate, band, range, phase});
    const int changes[][2] = {{0, 1}, {1, 2}, {2, 0}, {1, 0}, {2, 1}, {0, 2}};
    for (const auto& change : changes)
        for (double phase : phases)
            cases.push_back({change[0], change[1], reset_band, reset_range, phase});

    double worst = -1, worst_reset = 0, worst_change = 0;
    LockCase worst_case;
    int failures = 0;
    for (const LockCase& lock_case : cases) {
        LockTime result = run_lock_case(params, lock_case);
        if (!result.locked) {
            std::fprintf(stderr, "octaphase_model: %s never locked within 20 us\n", lock_case.name().c_str());
            ++failures;
            continue;
        }
        double time = result.time();
        (lock_case.from < 0 ? worst_reset : worst_change) =
            std::max(lock_case.from < 0 ? worst_reset : worst_change, time);
        if (time > worst) {
            worst = time;
            worst_case = lock_case;
        }
    }
    if (failures) {
        std::fprintf(stderr, "octaphase_model: %d of %zu lock cases never locked\n", failures, cases.size());
        return 1;
    }

    std::fprintf(stderr, "worst lock: %s\n", worst_case.name().c_str());
    print("lock_time_us", worst * 1e6);
    print("lock_time_reset_us", worst_reset * 1e6);
    print("lock_time_rate_change_us", worst_change * 1e6);
    print("lock_worst_n", 2 * ratio_of_rate(worst_case.to));
    print("lock_worst_from_n", worst_case.from < 0 ? 0 : 2 * ratio_of_rate(worst_case.from));
    print("lock_worst_band", worst_case.band);
    print("lock_worst_range", worst_case.range);
    print("lock_worst_phase", worst_case.phase);
    print("lock_cases", cases.size());
    return 0;
}

// Step response against the transistor loop

std::vector<PhaseError> read_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");
    std::vector<PhaseError> rows;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::string text = line.substr(0, line.find('#'));
        if (text.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream row(text);
        PhaseError value;
        std::string extra;
        if (!(row >> value.reference >> value.error) || (row >> extra) || !std::isfinite(value.reference) ||
            !std::isfinite(value.error))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": row must be 't_ref error_s'");
        if (!rows.empty() && !(value.reference > rows.back().reference))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": t_ref must increase");
        rows.push_back(value);
    }
    if (rows.size() < 2)
        throw std::runtime_error(path + ": fewer than two rows");
    return rows;
}

std::vector<PhaseError> step_response(const Params& params, const ControlOutputs& held, double vctrl, double vmid,
                                      double error, std::size_t cycles)
{
    HeldController controller(held);
    Loop loop(params, controller);

    // Place the ring so the divider's edge lands `error` after the reference edge at t = 0
    int ratio = ratio_of_rate(held.ratio);
    double start = std::min(0.0, error) - 20e-12;
    double f = Ring(params).frequency(held.band, held.range, vctrl);
    double cycles_to_edge = (error - start) * f;
    double whole = std::ceil(cycles_to_edge);
    loop.start(vctrl, vmid, whole - cycles_to_edge, -start);
    int edges_to_feedback = int(whole);
    int div2_rises = (edges_to_feedback + 1) / 2;
    if (div2_rises > ratio)
        throw std::runtime_error("initial error too large for the divider");
    if (edges_to_feedback % 2 == 0)
        loop.set_div2(true);
    loop.set_divider(ratio - div2_rises);

    loop.run_until(-start + (cycles - 0.5) * params.tref);
    std::vector<double> reference, feedback;
    for (double t : loop.reference_edges)
        reference.push_back(t + start);
    for (double t : loop.feedback_edges)
        feedback.push_back(t + start);
    auto errors = pair_edges(reference, feedback, loop.time() + start);
    if (errors.size() != cycles)
        throw std::runtime_error("step run gave " + std::to_string(errors.size()) + " comparisons, not " +
                                 std::to_string(cycles));
    return errors;
}

// --name value pairs, each name one of the allowed
struct Options {
    std::map<std::string, std::string> values;

    Options(const std::vector<std::string>& words, const char* allowed)
    {
        for (std::size_t k = 0; k < words.size(); k += 2) {
            if (words[k].compare(0, 2, "--") != 0 || k + 1 >= words.size())
                throw UsageError("bad option '" + words[k] + "'");
            values[words[k].substr(2)] = words[k + 1];
        }
        for (const auto& value : values)
            if (!std::strstr(allowed, (" " + value.first + " ").c_str()))
                throw UsageError("unknown option --" + value.first);
    }

    bool has(const char* name) const { return values.count(name) != 0; }

    std::string text(const char* name) const
    {
        if (!has(name))
            throw UsageError(std::string("--") + name + " is required");
        return values.at(name);
    }

    double number(const char* name) const
    {
        std::string word = text(name);
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (word.empty() || *end || !std::isfinite(value))
            throw UsageError(std::string("--") + name + " '" + word + "' is not a number");
        return value;
    }
};

int step(const Params& params, const std::vector<std::string>& words)
{
    Options options(words, " band range trim ratio vctrl mid error baseline table out ");
    auto number = [&](const char* name) { return options.number(name); };
    auto text = [&](const char* name) { return options.text(name); };

    ControlOutputs held;
    held.band = int(number("band"));
    held.range = int(number("range"));
    held.trim = int(number("trim"));
    int ratio = int(number("ratio"));
    held.ratio = ratio >= 7 ? ratio - 7 : ratio;
    if (held.band < 0 || held.band >= band_count || held.range < 0 || held.range >= range_count || held.trim < 0 ||
        held.trim > 31 || held.ratio < 0 || held.ratio > 2 || number("band") != held.band ||
        number("range") != held.range || number("trim") != held.trim)
        throw UsageError("--band 0..15, --range 0..7, --trim 0..31, --ratio 0..2 or 7..9");
    held.sel = 0;
    held.cp_en = true;
    held.preset = false;

    std::string table = text("table");
    auto transistors = read_table(table);
    auto model = step_response(params, held, number("vctrl"), number("mid"), number("error") * 1e-12,
                               transistors.size());

    // superposition: the same state without the step, taken away cycle by cycle
    if (options.has("baseline")) {
        auto unstepped = step_response(params, held, number("vctrl"), number("mid"), number("baseline") * 1e-12,
                                       transistors.size());
        for (std::size_t k = 0; k < model.size(); ++k)
            model[k].error -= unstepped[k].error;
    }

    std::string out = options.has("out") ? text("out") : table + ".model";
    std::FILE* file = std::fopen(out.c_str(), "w");
    if (!file)
        throw std::runtime_error(out + ": cannot write");
    std::vector<double> model_errors, transistor_errors;
    for (std::size_t k = 0; k < model.size(); ++k) {
        std::fprintf(file, "%.9g %.9g\n", transistors[k].reference, model[k].error);
        model_errors.push_back(model[k].error);
        transistor_errors.push_back(transistors[k].error);
    }
    std::fclose(file);

    print("agreement_pct", agreement_pct(model_errors, transistor_errors));
    print("cycles", model.size());
    return 0;
}

// Open-loop margin at one locked point, from figures measured on the blocks

int margin(const std::vector<std::string>& words)
{
    Options options(words, " icp kv n r c1 c2 pole tref ");
    LoopPoint point;
    point.icp = options.number("icp");
    point.kv = options.number("kv");
    point.n = options.number("n");
    point.r = options.number("r");
    point.c1 = options.number("c1");
    point.c2 = options.number("c2");
    point.pole_hz = options.number("pole");
    point.delay = options.number("tref") / 2;
    if (!(point.icp > 0 && point.kv > 0 && point.n > 0 && point.r > 0 && point.c1 > 0 && point.c2 > 0 &&
          point.pole_hz > 0 && point.delay > 0))
        throw UsageError("margin takes positive values only");

    LoopFigures figures = loop_figures(point);
    print("bw_mhz", figures.bandwidth_hz * 1e-6);
    print("pm_deg", figures.phase_margin_deg);
    print("damping", figures.damping);
    return 0;
}

// Jitter

std::vector<std::pair<std::string, NoiseSpectrum>> read_sources(const std::vector<std::string>& files)
{
    if (files.empty())
        throw UsageError("jitter and phase-noise need at least one noise file");
    std::vector<std::pair<std::string, NoiseSpectrum>> spectra;
    for (const std::string& path : files) {
        std::string base = path.substr(path.find_last_of('/') + 1);
        if (base.size() <= 10 || base.compare(0, 6, "noise_") != 0 || base.compare(base.size() - 4, 4, ".txt") != 0)
            throw UsageError(path + ": noise file must be named noise_SOURCE.txt");
        spectra.push_back({base.substr(6, base.size() - 10), read_noise(path)});
    }
    return spectra;
}

int jitter(const Params& params, const std::vector<std::string>& files)
{
    const double f_low = 10e3, f_high = 125e6;
    auto spectra = read_sources(files);

    LockedPoint locked = calibrate(params, *make_rtl_controller(), 1);
    LoopPoint point = loop_point(params, locked.icp, locked.kv, locked.n);
    double carrier = locked.n / params.tref;

    double total = 0;
    std::vector<std::pair<std::string, double>> lines;
    for (const auto& [source, spectrum] : spectra) {
        double variance = integrated_phase(point, spectrum, f_low, f_high);
        total += variance;
        lines.push_back({"jitter_ps_" + source, std::sqrt(variance) / (2 * pi * carrier) * 1e12});
    }
    std::fprintf(stderr, "note: every jitter figure is an estimate from simulated sensitivities with BSIM-CMG's "
                         "default flicker coefficients\n");
    print("jitter_ps", std::sqrt(total) / (2 * pi * carrier) * 1e12);
    for (const auto& line : lines)
        print(line.first, line.second);
    return 0;
}

// Output phase noise by source, L(f) in dBc/Hz on a log grid, for the datasheet's plot
int phase_noise(const Params& params, const std::vector<std::string>& files)
{
    const double f_low = 10e3, f_high = 125e6;
    const int points = 81;
    auto spectra = read_sources(files);

    LockedPoint locked = calibrate(params, *make_rtl_controller(), 1);
    LoopPoint point = loop_point(params, locked.icp, locked.kv, locked.n);

    // the whole table first, so a spectrum that does not cover the band prints nothing
    std::ostringstream table;
    table << "# f_hz total";
    for (const auto& source : spectra)
        table << " " << source.first;
    table << "\n";
    char field[32];
    for (int k = 0; k < points; ++k) {
        double f = f_low * std::pow(f_high / f_low, double(k) / (points - 1));
        std::vector<double> shares;
        double total = 0;
        for (const auto& source : spectra) {
            double share = interpolate_psd(source.second, f) * noise_gain(point, source.second.injection, f);
            shares.push_back(share);
            total += share;
        }
        // one-sided S_phi is twice L(f)
        std::snprintf(field, sizeof field, "%.6e %.3f", f, 10 * std::log10(total / 2));
        table << field;
        for (double share : shares) {
            std::snprintf(field, sizeof field, " %.3f", 10 * std::log10(share / 2));
            table << field;
        }
        table << "\n";
    }
    std::fputs(table.str().c_str(), stdout);
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        if (argc >= 2 && std::string(argv[1]) == "margin")
            return margin(std::vector<std::string>(argv + 2, argv + argc));
        if (argc < 3)
            throw UsageError("a command and a parameter file are required");
        std::string command = argv[1];
        std::vector<std::string> rest(argv + 3, argv + argc);
        Params params = read_params(argv[2]);

        if (command == "analyse" && rest.empty()) {
            analyse(params);
            return 0;
        }
        if (command == "lock" && rest.empty())
            return lock(params);
        if (command == "step")
            return step(params, rest);
        if (command == "jitter")
            return jitter(params, rest);
        if (command == "phase-noise")
            return phase_noise(params, rest);
        throw UsageError("unknown command or extra arguments");
    } catch (const UsageError& error) {
        std::fprintf(stderr, "octaphase_model: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "octaphase_model: %s\n", error.what());
        return 1;
    }
}
