// Known-answer tests of the loop model, in process and through the built program
#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "held_controller.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "ring.hpp"
#include "session.hpp"
#include "standin_controller.hpp"

namespace fs = std::filesystem;
using namespace octaphase;

namespace {

const double pi = 3.14159265358979323846;

std::string model_binary;
fs::path cases;
fs::path scratch;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void expect(bool condition, const std::string& what)
{
    if (!condition)
        throw Failure(what);
}

void expect_near(double value, double expected, double tolerance, const std::string& what)
{
    if (!(std::fabs(value - expected) <= tolerance)) {
        char text[160];
        std::snprintf(text, sizeof text, "%s: %.9g, expected %.9g within %.3g", what.c_str(), value, expected,
                      tolerance);
        throw Failure(text);
    }
}

// Running the program

struct Run {
    int status = -1;
    std::string out, err;

    double figure(const std::string& name) const
    {
        std::istringstream lines(out);
        std::string line;
        while (std::getline(lines, line)) {
            std::size_t equals = line.find(" = ");
            if (equals != std::string::npos && line.substr(0, equals) == name)
                return std::stod(line.substr(equals + 3));
        }
        throw Failure("no figure " + name + " in the output");
    }
};

std::string read_text(const fs::path& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

Run run(const std::string& arguments)
{
    fs::path out = scratch / "out.txt", err = scratch / "err.txt";
    std::string command = model_binary + " " + arguments + " >" + out.string() + " 2>" + err.string();
    int status = std::system(command.c_str());
    Run result;
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.out = read_text(out);
    result.err = read_text(err);
    return result;
}

void expect_input_failure(const std::string& arguments)
{
    Run result = run(arguments);
    expect(result.status == 1, "exit status " + std::to_string(result.status) + ", expected 1");
    expect(result.out.empty(), "figures printed despite the fault: " + result.out);
    expect(!result.err.empty(), "no message on stderr");
}

Params typical() { return read_params((cases / "logic_parameters.txt").string()); }

// Filter and converter

void test_filter_step()
{
    // 10 uA into 10 kOhm + 12 pF with 0.25 pF: ramp I*t/Ct plus I*R*(C1/Ct)^2*(1 - exp(-t/tau2))
    Params params = typical();
    const double current = 10e-6, r = 10e3, c1 = 12e-12, c2 = 0.25e-12, ct = c1 + c2;
    const double tau2 = r * c1 * c2 / ct;
    AnalogState start{0.35, 0.35, 0.35};
    Drive drive;
    drive.current = current;
    drive.follow_vctrl = false;
    drive.vmux = 0.45;

    for (double t : {0.1e-9, 1e-9, 10e-9, 100e-9}) {
        AnalogState end = evolve(params, start, drive, t);
        double vctrl = 0.35 + current * t / ct + current * r * (c1 / ct) * (c1 / ct) * (1 - std::exp(-t / tau2));
        double vmid = 0.35 + current * t / ct - current * r * (c1 / ct) * (c2 / ct) * (1 - std::exp(-t / tau2));
        double vring = 0.45 - 0.10 * std::exp(-2 * pi * 300e6 * t);
        expect_near(end.vctrl, vctrl, 1e-12, "vctrl at " + std::to_string(t));
        expect_near(end.vmid, vmid, 1e-12, "vmid at " + std::to_string(t));
        expect_near(end.vring, vring, 1e-12, "vring at " + std::to_string(t));
    }

    // 1 ns: 0.816 mV of ramp and 32.2 mV across R, typed in from a hand calculation
    expect_near(evolve(params, start, drive, 1e-9).vctrl - 0.35, 0.0330, 0.0002, "vctrl rise after 1 ns");
}

AnalogState integrate_numerically(const Params& params, AnalogState x, const Drive& drive, double t)
{
    double wp = 2 * pi * params.converter_pole_hz, taup = params.preset_tau;
    auto rate = [&](const AnalogState& s) {
        double through_r = (s.vctrl - s.vmid) / params.r;
        AnalogState d;
        d.vctrl = (drive.current - through_r - (drive.preset ? params.c2 * (s.vctrl - params.vpreset) / taup : 0)) /
                  params.c2;
        d.vmid = (through_r - (drive.preset ? params.c1 * (s.vmid - params.vpreset) / taup : 0)) / params.c1;
        d.vring = wp * ((drive.follow_vctrl ? s.vctrl : drive.vmux) - s.vring);
        return d;
    };
    auto add = [](AnalogState a, const AnalogState& d, double h) {
        a.vctrl += d.vctrl * h;
        a.vmid += d.vmid * h;
        a.vring += d.vring * h;
        return a;
    };
    const int steps = 20000;
    double h = t / steps;
    for (int k = 0; k < steps; ++k) {
        AnalogState k1 = rate(x), k2 = rate(add(x, k1, h / 2)), k3 = rate(add(x, k2, h / 2)), k4 = rate(add(x, k3, h));
        x.vctrl += h / 6 * (k1.vctrl + 2 * k2.vctrl + 2 * k3.vctrl + k4.vctrl);
        x.vmid += h / 6 * (k1.vmid + 2 * k2.vmid + 2 * k3.vmid + k4.vmid);
        x.vring += h / 6 * (k1.vring + 2 * k2.vring + 2 * k3.vring + k4.vring);
    }
    return x;
}

void test_converter_and_preset()
{
    // The converter following vctrl, and the preset, against Runge-Kutta with fine steps
    Params params = typical();
    AnalogState start{0.30, 0.42, 0.20};
    for (bool preset : {false, true}) {
        Drive drive;
        drive.current = preset ? 1e-9 : -25e-6;
        drive.preset = preset;
        drive.follow_vctrl = true;
        for (double t : {0.3e-9, 3e-9, 30e-9}) {
            AnalogState exact = evolve(params, start, drive, t);
            AnalogState numeric = integrate_numerically(params, start, drive, t);
            std::string where = std::string(preset ? "preset" : "pump") + " at " + std::to_string(t);
            expect_near(exact.vctrl, numeric.vctrl, 1e-9, "vctrl, " + where);
            expect_near(exact.vmid, numeric.vmid, 1e-9, "vmid, " + where);
            expect_near(exact.vring, numeric.vring, 1e-9, "vring, " + where);
        }
    }
}

// Open loop

void test_open_loop_ideal()
{
    // No converter pole, no delay and almost no C2: |L| = 1 solves in closed form, and the margin is atan(w*R*C1).
    // 30 uA, 3 GHz/V, N = 16, 10 kOhm, 12 pF give 9.048 MHz and 81.66 degrees by hand.
    LoopPoint point;
    point.icp = 30e-6;
    point.kv = 3e9;
    point.n = 16;
    point.r = 10e3;
    point.c1 = 12e-12;
    point.c2 = 1e-20;
    point.pole_hz = 1e18;
    point.delay = 0;
    LoopFigures figures = loop_figures(point);
    expect_near(figures.bandwidth_hz, 9.048e6, 0.005e6, "bandwidth");
    expect_near(figures.phase_margin_deg, 81.66, 0.02, "phase margin");
    expect_near(figures.damping, 10e3 * 12e-12 / 2 * std::sqrt(30e-6 * 3e9 / (16 * 12e-12)), 1e-4, "damping");
    expect_near(std::abs(open_loop(point, figures.bandwidth_hz)), 1, 1e-9, "|L| at the crossover");
}

void test_open_loop_plan()
{
    // The plan's typical loop with the 300 MHz pole and 2 ns of delay: 8.785 MHz, 65.71 degrees, damping 1.29
    Params params = typical();
    LoopFigures figures = loop_figures(loop_point(params, 30e-6, 3e9, 16));
    expect_near(figures.bandwidth_hz, 8.785e6, 0.005e6, "bandwidth");
    expect_near(figures.phase_margin_deg, 65.71, 0.02, "phase margin");
    expect_near(figures.damping, 1.285, 0.005, "damping");

    // Twice the gain must move the crossover up and cost margin
    LoopFigures doubled = loop_figures(loop_point(params, 60e-6, 3e9, 16));
    expect(doubled.bandwidth_hz > 1.6 * figures.bandwidth_hz, "doubled gain did not raise the bandwidth");
}

// Ring and loop around the stand-in controller

void test_ring_open_loop()
{
    // Pump off, vmid on the mux: band 4 runs at exactly 4 GHz at range 0, so 1 us holds 4000 edges and 250
    // feedback edges; range 2 runs 1.08^2 = 1.1664 times as fast
    Params params = typical();
    ControlOutputs held;
    held.band = 4;
    held.range = 0;
    held.ratio = 1;
    held.sel = 2;
    held.cp_en = false;
    held.preset = true;
    HeldController controller(held);
    Loop loop(params, controller);
    loop.run_until(1e-6 + 1e-12);
    expect(std::labs(loop.ring_edges - 4000) <= 1, "ring edges " + std::to_string(loop.ring_edges));
    expect(std::labs(long(loop.feedback_edges.size()) - 250) <= 1,
           "feedback edges " + std::to_string(loop.feedback_edges.size()));

    held.range = 2;
    HeldController faster(held);
    Loop range_loop(params, faster);
    range_loop.run_until(1e-6 + 1e-12);
    expect(std::labs(range_loop.ring_edges - 4666) <= 1, "ring edges at range 2 " + std::to_string(range_loop.ring_edges));
}

void test_ring_range()
{
    // The tables hold at ring_range and scale by band 8's ratios elsewhere: the low-supply file is measured at
    // range 1, so range 0 runs at 1/1.08, range 3 at 1.08^2 and range 7 at 1.08^6 of the table, Kv included
    Params params = read_params((cases / "logic_parameters_low_supply.txt").string());
    expect(params.ring_range == 1, "ring_range " + std::to_string(params.ring_range));
    Ring ring(params);
    double table = params.ring_f[9][5];
    expect_near(ring.frequency(9, 1, 0.35), table, 1e-6 * table, "range 1, the measured one");
    expect_near(ring.frequency(9, 0, 0.35), table / 1.08, 1e-5 * table, "range 0");
    expect_near(ring.frequency(9, 3, 0.35), table * 1.1664, 1e-5 * table, "range 3");
    expect_near(ring.frequency(9, 7, 0.35), table * 1.586874, 1e-5 * table, "range 7");
    expect_near(ring.kv(9, 3, 0.35) / ring.kv(9, 1, 0.35), 1.1664, 1e-5, "Kv at range 3");
    expect_near(ring.frequency(8, 2, 0.35), 4.644e9, 1e3, "band 8 at vmid, range 2");
}

void test_lock_with_stand_in()
{
    // Calibration and lock at N = 16: band 4 is nearest to 4 GHz, D about 38, trim + 1 = round(36*16/D)
    Params params = typical();
    StandInController controller(params.ring_range);
    LockedPoint point = calibrate(params, controller, 1);
    expect(point.band == 4 && point.range == 0, "band " + std::to_string(point.band) + ", range " +
                                                    std::to_string(point.range));
    expect(point.gain >= 36 && point.gain <= 40, "gain count " + std::to_string(point.gain));
    expect(point.trim + 1 == int(std::lround(36.0 * 16 / point.gain)), "trim " + std::to_string(point.trim));
    expect_near(point.vtune, 0.35, 0.01, "locked vtune");
}

void test_pump_sign()
{
    // Band 4 at vmid runs at 4 GHz, so fb comes 250 ps after ref. Up (30 uA) is on from 30 ps to 335 ps and
    // down (29.49 uA) for the last 55 ps: 7.53 fC into the filter.
    Params params = typical();
    ControlOutputs held;
    held.band = 4;
    held.range = 0;
    held.trim = 14;
    held.ratio = 1;
    held.sel = 0;
    held.cp_en = true;
    held.preset = false;
    HeldController controller(held);
    Loop loop(params, controller);
    loop.start(0.35, 0.35, 0, 0);
    loop.set_divider(8 - 1);
    loop.run_until(1.0e-9);
    double charge = params.c1 * loop.analog().vmid + params.c2 * loop.analog().vctrl - 0.35 * (params.c1 + params.c2);
    expect_near(loop.feedback_edges.at(0), 250e-12, 2e-12, "first fb edge");
    expect_near(charge, 7.53e-15, 0.1e-15, "charge after one comparison");
}

// Pairing and lock time

void test_pairing()
{
    // The second reference edge's feedback edge may still come at 4 ns, and a period on it cannot
    std::vector<double> reference = {0, 4e-9}, late = {1e-12}, early = {-1e-12, 3.999e-9};
    auto pending = pair_edges(reference, late, 4e-9);
    expect(pending.size() == 1, std::to_string(pending.size()) + " comparisons with one pending");
    expect_near(pending[0].error, 1e-12, 1e-18, "late error");
    auto missed = pair_edges(reference, late, 8e-9);
    expect(missed.size() == 2, std::to_string(missed.size()) + " comparisons a period on");
    expect_near(missed[1].error, 1e-12 - 4e-9, 1e-18, "missed edge");
    auto done = pair_edges(reference, early, 4.5e-9);
    expect(done.size() == 2, std::to_string(done.size()) + " comparisons with fb early, half a period on");
    expect_near(done[1].error, -1e-12, 1e-18, "early error");
}

// Matched pump currents without leakage leave fb a little late, so the run stops before its last edge
void ideal_pump(Params& params)
{
    params.down_code = params.up_code;
    params.leak_up = params.leak_down = 0;
}

void test_lock_ideal_pump()
{
    Params params = typical();
    ideal_pump(params);
    StandInController controller(params.ring_range);
    Loop loop(params, controller);
    StartOptions options;
    options.phase = 0.3;
    start_from_reset(loop, params, options);
    expect(run_to_lock(loop, 1e-6, lock_limit), "lock flag not held");
    LockTime time = lock_time(loop, 0);
    expect(time.locked, "phase error not settled");
    expect(time.time() > 0.3e-6 && time.time() < 4e-6, "lock time " + std::to_string(time.time() * 1e6) + " us");
    expect(std::fabs(time.final_error) < 1e-12, "final error " + std::to_string(time.final_error * 1e12) + " ps");
}

void test_never_locks()
{
    // At half speed band 15 tops out below 4 GHz, so calibration at N = 16 fails and lock is never declared
    Params params = typical();
    for (auto& band : params.ring_f)
        for (double& f : band)
            f *= 0.5;
    StandInController controller(params.ring_range);
    Loop loop(params, controller);
    start_from_reset(loop, params, StartOptions());
    expect(!run_to_lock(loop, 1e-6, lock_limit), "lock flag held");
    expect(!lock_time(loop, 0).locked, "lock time given");
}

// Copy of the typical file with some keys replaced
fs::path variant(const std::string& name, const std::vector<std::pair<std::string, std::string>>& values)
{
    std::istringstream lines(read_text(cases / "logic_parameters.txt"));
    fs::path path = scratch / name;
    std::ofstream file(path);
    std::string line;
    while (std::getline(lines, line)) {
        std::string key = line.substr(0, line.find(" = "));
        for (const auto& [name, value] : values)
            if (key == name)
                line = key + " = " + value;
        file << line << "\n";
    }
    return path;
}

void test_lock_command_ideal_pump()
{
    Params params = typical();
    std::vector<std::pair<std::string, std::string>> values = {{"pump_leak_up_a", "0"}, {"pump_leak_dn_a", "0"}};
    const char* codes[] = {"0", "1", "2", "4", "8", "16"};
    for (std::size_t k = 0; k < params.up_code.size(); ++k) {
        char text[32];
        std::snprintf(text, sizeof text, "%.9g", params.up_code[k]);
        values.push_back({std::string("pump_dn_a_code") + codes[k], text});
    }

    Run result = run("lock " + variant("ideal_pump.txt", values).string());
    expect(result.status == 0, "lock failed: " + result.err.substr(0, 200));
    expect(result.figure("lock_cases") == 1170, "lock cases");
    double time = result.figure("lock_time_us");
    expect(time > 0.5 && time < 4, "lock time " + std::to_string(time) + " us");
}

// Agreement

void test_agreement()
{
    std::vector<double> reference = {100e-12, 60e-12, 20e-12, -10e-12, -5e-12};
    expect_near(agreement_pct(reference, reference), 0, 1e-12, "identical");

    // A constant 10 ps offset over an rms of 53.15 ps is 18.81%; a flipped sign is 200%
    std::vector<double> offset, flipped;
    for (double value : reference) {
        offset.push_back(value + 10e-12);
        flipped.push_back(-value);
    }
    double rms = std::sqrt((1e4 + 3600 + 400 + 100 + 25) / 5.0) * 1e-12;
    expect_near(agreement_pct(offset, reference), 100 * 10e-12 / rms, 1e-9, "offset");
    expect_near(agreement_pct(offset, reference), 18.81, 0.01, "offset, typed in");
    expect_near(agreement_pct(flipped, reference), 200, 1e-9, "flipped");
}

std::vector<double> second_column(const fs::path& path)
{
    std::vector<double> values;
    std::ifstream file(path);
    double t, value;
    while (file >> t >> value)
        values.push_back(value);
    return values;
}

void test_step_command()
{
    // The model against its own sequence agrees to 0%, and against a copy 5 ps later to 5 ps over its rms
    fs::path table = scratch / "table.txt", own = scratch / "own.txt";
    {
        std::ofstream file(table);
        for (int k = 0; k < 50; ++k)
            file << k * 4e-9 << " " << 1e-12 << "\n";
    }
    std::string common = (cases / "logic_parameters.txt").string() +
                         " --band 4 --range 0 --trim 14 --ratio 8 --vctrl 0.35 --mid 0.35 --error 100";
    Run first = run("step " + common + " --table " + table.string() + " --out " + own.string());
    expect(first.status == 0, "step failed: " + first.err);

    std::vector<double> errors;
    {
        std::ifstream file(own);
        double t, error;
        while (file >> t >> error)
            errors.push_back(error);
    }
    expect(errors.size() == 50, "model sequence has " + std::to_string(errors.size()) + " rows");
    expect_near(errors[0], 100e-12, 0.05e-12, "first comparison");
    expect(errors[1] < errors[0] && errors[1] > 0, "the error must shrink from a late fb");

    Run same = run("step " + common + " --table " + own.string() + " --out " + (scratch / "again.txt").string());
    expect(same.status == 0, "step failed: " + same.err);
    expect_near(same.figure("agreement_pct"), 0, 1e-6, "own sequence");

    fs::path shifted = scratch / "shifted.txt";
    double power = 0;
    {
        std::ofstream file(shifted);
        for (std::size_t k = 0; k < errors.size(); ++k) {
            file << k * 4e-9 << " " << errors[k] + 5e-12 << "\n";
            power += (errors[k] + 5e-12) * (errors[k] + 5e-12);
        }
    }
    Run moved = run("step " + common + " --table " + shifted.string() + " --out " + (scratch / "moved.txt").string());
    expect(moved.status == 0, "step failed: " + moved.err);
    expect_near(moved.figure("agreement_pct"), 100 * 5e-12 / std::sqrt(power / errors.size()), 1e-3, "5 ps offset");

    // The range is required, and a faster range makes fb early on the next comparisons
    std::string unranged = (cases / "logic_parameters.txt").string() +
                           " --band 4 --trim 14 --ratio 8 --vctrl 0.35 --mid 0.35 --error 100 --table " + own.string();
    expect(run("step " + unranged).status == 2, "a missing --range must fail");
    expect(run("step " + unranged + " --range 8").status == 2, "range 8 must fail");
    expect(run("step " + unranged + " --range 1.5").status == 2, "range 1.5 must fail");
    fs::path faster = scratch / "faster.txt";
    Run ranged = run("step " + unranged + " --range 1 --out " + faster.string());
    expect(ranged.status == 0, "step at range 1 failed: " + ranged.err);
    auto fast = second_column(faster);
    expect(fast.size() == 50 && fast[1] < errors[1] - 100e-12, "range 1 did not speed the ring up");
}

void test_step_baseline()
{
    // A baseline equal to the error leaves no response; a 25 ps difference starts the response at 25 ps, which
    // then shrinks with its sign kept, and a baseline above the error turns it over
    fs::path table = scratch / "baseline_table.txt";
    {
        std::ofstream file(table);
        for (int k = 0; k < 50; ++k)
            file << k * 4e-9 << " " << 1e-12 << "\n";
    }
    std::string common = (cases / "logic_parameters.txt").string() +
                         " --band 4 --range 0 --trim 14 --ratio 8 --vctrl 0.35 --mid 0.35 --table " + table.string();

    Run none = run("step " + common + " --error 100 --baseline 100 --out " + (scratch / "none.txt").string());
    expect(none.status == 0, "step failed: " + none.err);
    for (double value : second_column(scratch / "none.txt"))
        expect_near(value, 0, 1e-18, "equal baseline");

    Run later = run("step " + common + " --error 100 --baseline 75 --out " + (scratch / "later.txt").string());
    expect(later.status == 0, "step failed: " + later.err);
    auto response = second_column(scratch / "later.txt");
    expect(response.size() == 50, "response has " + std::to_string(response.size()) + " rows");
    expect_near(response[0], 25e-12, 0.05e-12, "first response");
    expect(response[1] > 0 && response[1] < response[0], "the response must shrink from a late fb");

    Run earlier = run("step " + common + " --error 75 --baseline 100 --out " + (scratch / "earlier.txt").string());
    expect(earlier.status == 0, "step failed: " + earlier.err);
    expect_near(second_column(scratch / "earlier.txt")[0], -25e-12, 0.05e-12, "first response, turned over");

    Run garbled = run("step " + common + " --error 100 --baseline late --out " + (scratch / "garbled.txt").string());
    expect(garbled.status != 0, "a baseline that is not a number must fail");
}

void test_margin_command()
{
    // The plan's typical loop through the command: 8.785 MHz and 65.71 degrees; the ripple capacitor typed ten
    // times too large moves the filter's pole under the crossover and takes the margin to 34.2 degrees
    std::string loop = "margin --icp 30e-6 --kv 3e9 --n 16 --r 10e3 --c1 12e-12 --pole 300e6 --tref 4e-9";
    Run typical_loop = run(loop + " --c2 0.25e-12");
    expect(typical_loop.status == 0, "margin failed: " + typical_loop.err);
    expect_near(typical_loop.figure("bw_mhz"), 8.785, 0.005, "bandwidth");
    expect_near(typical_loop.figure("pm_deg"), 65.71, 0.02, "phase margin");
    Run large_ripple = run(loop + " --c2 2.5e-12");
    expect(large_ripple.status == 0, "margin failed: " + large_ripple.err);
    expect_near(large_ripple.figure("pm_deg"), 34.16, 0.02, "phase margin with C2 ten times larger");

    expect(run(loop).status == 2, "a missing --c2 must fail");
    expect(run(loop + " --c2 0").status == 2, "a zero C2 must fail");
    expect(run(loop + " --c2 small").status == 2, "a C2 that is not a number must fail");
    expect(run(loop + " --c2 0.25e-12 --c3 1e-12").status == 2, "an unknown option must fail");
}

// Jitter

void test_jitter_integral()
{
    // Flat output phase noise bypasses the loop: 1e-14 rad^2/Hz over 125 MHz is 1.118e-3 rad, 44.49 fs at 4 GHz
    Params params = typical();
    NoiseSpectrum spectrum = read_noise((cases / "noise_flat.txt").string());
    double variance = integrated_phase(loop_point(params, 30e-6, 3e9, 16), spectrum, 10e3, 125e6);
    expect_near(variance, 1e-14 * (125e6 - 10e3), 1e-12 * variance, "variance");

    // Reference phase far inside the loop reaches the output times N
    LoopPoint point = loop_point(params, 30e-6, 3e9, 16);
    expect_near(noise_gain(point, Injection::reference_phase, 10e3), 256, 0.5, "reference gain at 10 kHz");
    expect(noise_gain(point, Injection::ring_phase, 10e3) < 1e-4, "ring noise not high-passed");
    expect_near(noise_gain(point, Injection::ring_phase, 1e9), 1, 0.01, "ring noise far outside the loop");
}

// Broken input

void test_parameter_faults()
{
    for (const char* name : {"params_garbled.txt", "params_missing_key.txt", "params_no_equals.txt",
                             "params_short_band.txt", "no_such_file.txt"}) {
        try {
            expect_input_failure("analyse " + (cases / name).string());
        } catch (const Failure& failure) {
            throw Failure(std::string(name) + ": " + failure.what());
        }
    }
    bool thrown = false;
    try {
        read_params((cases / "params_missing_key.txt").string());
    } catch (const std::runtime_error& error) {
        thrown = std::string(error.what()).find("ring_f_hz_band7") != std::string::npos;
    }
    expect(thrown, "the missing key is not named");

    // Range keys: each file must fail with the key named in its message
    const std::pair<const char*, const char*> range_faults[] = {
        {"params_range_missing.txt", "ring_range is missing"},
        {"params_range_fraction.txt", "ring_range must be an integer"},
        {"params_range_high.txt", "ring_range must be an integer"},
        {"params_range_list_missing.txt", "ring_range_f_hz is missing"},
        {"params_range_list_short.txt", "ring_range_f_hz needs 8 values"},
        {"params_range_descending.txt", "ring_range_f_hz must ascend"},
        {"params_range_zero.txt", "ring_range_f_hz must be positive"},
    };
    for (const auto& [name, message] : range_faults) {
        Run result = run("analyse " + (cases / name).string());
        expect(result.status == 1 && result.out.empty(), std::string(name) + ": exit status " +
                                                             std::to_string(result.status) + ", expected 1");
        expect(result.err.find(message) != std::string::npos,
               std::string(name) + ": message '" + result.err + "' does not say '" + message + "'");
    }
}

void test_noise_faults()
{
    std::string params = (cases / "logic_parameters.txt").string();
    expect_input_failure("jitter " + params + " " + (cases / "noise_no_header.txt").string());
    expect_input_failure("jitter " + params + " " + (cases / "noise_narrow.txt").string());

    Run result = run("jitter " + params + " " + (cases / "noise_flat.txt").string());
    expect(result.status == 0, "jitter failed: " + result.err);
    expect_near(result.figure("jitter_ps_flat"), 0.04449, 0.0001, "flat output noise");
    expect_near(result.figure("jitter_ps"), 0.04449, 0.0001, "total of one source");

    // one source: the total column equals it on every row of the grid
    Run noise = run("phase-noise " + params + " " + (cases / "noise_flat.txt").string());
    expect(noise.status == 0, "phase-noise failed: " + noise.err);
    std::istringstream lines(noise.out);
    std::string line;
    std::getline(lines, line);
    expect(line == "# f_hz total flat", "phase-noise header is '" + line + "'");
    int rows = 0;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        double f, total, flat;
        fields >> f >> total >> flat;
        expect_near(total, flat, 0.001, "phase-noise total of one source");
        ++rows;
    }
    expect(rows == 81, "phase-noise gave " + std::to_string(rows) + " rows, not 81");
    expect_input_failure("phase-noise " + params + " " + (cases / "noise_narrow.txt").string());
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_model MODEL_BINARY CASES_DIR\n");
        return 2;
    }
    model_binary = argv[1];
    cases = argv[2];
    scratch = fs::temp_directory_path() / ("octaphase_model_test_" + std::to_string(::getpid()));
    fs::create_directories(scratch);

    const std::vector<std::pair<const char*, std::function<void()>>> tests = {
        {"filter_step", test_filter_step},
        {"converter_and_preset", test_converter_and_preset},
        {"open_loop_ideal", test_open_loop_ideal},
        {"open_loop_plan", test_open_loop_plan},
        {"ring_open_loop", test_ring_open_loop},
        {"ring_range", test_ring_range},
        {"pump_sign", test_pump_sign},
        {"lock_with_stand_in", test_lock_with_stand_in},
        {"pairing", test_pairing},
        {"lock_ideal_pump", test_lock_ideal_pump},
        {"never_locks", test_never_locks},
        {"lock_command_ideal_pump", test_lock_command_ideal_pump},
        {"agreement", test_agreement},
        {"step_command", test_step_command},
        {"step_baseline", test_step_baseline},
        {"margin_command", test_margin_command},
        {"jitter_integral", test_jitter_integral},
        {"parameter_faults", test_parameter_faults},
        {"noise_faults", test_noise_faults},
    };

    int passed = 0, failed = 0;
    for (const auto& [name, test] : tests) {
        try {
            test();
            std::printf("pass %s\n", name);
            ++passed;
        } catch (const std::exception& error) {
            std::printf("FAIL %s: %s\n", name, error.what());
            ++failed;
        }
    }
    fs::remove_all(scratch);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
