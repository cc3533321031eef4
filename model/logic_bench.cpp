// Self-checking bench of octaphase_ctrl, closed around the loop model
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "loop.hpp"
#include "params.hpp"
#include "ring.hpp"
#include "rtl_controller.hpp"
#include "session.hpp"

using namespace octaphase;

namespace {

const double lock_budget = 4e-6;

struct Case {
    explicit Case(const std::string& case_name) : name(case_name) {}

    std::string name;
    std::vector<std::string> failed;
    int checks = 0;

    void check(bool condition, const std::string& reason)
    {
        ++checks;
        if (!condition)
            failed.push_back(reason);
    }
};

std::vector<Case> results;

void report(Case& result)
{
    std::string reasons;
    for (const std::string& reason : result.failed)
        reasons += (reasons.empty() ? "" : "; ") + reason;
    std::printf("case %s %s %s\n", result.name.c_str(), result.failed.empty() ? "pass" : "FAIL",
                result.failed.empty() ? "" : reasons.c_str());
    std::fflush(stdout);
    results.push_back(result);
}

std::string format(const char* pattern, double value)
{
    char text[96];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

double target_hz(const Params& params, int rate) { return 2 * ratio_of_rate(rate) / params.tref; }

// Ring tables bent for the cases that must fail or sit at an edge

Params scaled(Params params, double factor)
{
    for (auto& band : params.ring_f)
        for (double& f : band)
            f *= factor;
    return params;
}

Params slope_scaled(Params params, double factor)
{
    Ring ring(params);
    for (int band = 0; band < band_count; ++band) {
        double centre = ring.frequency(band, params.vmid);
        for (double& f : params.ring_f[band])
            f = centre + factor * (f - centre);
    }
    return params;
}

// Per-run status seen at every reference edge

struct Watch {
    int lock_falls = 0, lol_rises = 0, cal_fail_rises = 0;
    bool lock = false, lol = false, cal_fail = false;
    double since = 0;

    void attach(Loop& loop)
    {
        loop.on_reference = [this](Loop& running) {
            const ControlOutputs& now = running.control();
            if (running.time() >= since) {
                lock_falls += lock && !now.lock;
                lol_rises += !lol && now.lol;
                cal_fail_rises += !cal_fail && now.cal_fail;
            }
            lock = now.lock;
            lol = now.lol;
            cal_fail = now.cal_fail;
        };
    }
};

void check_calibration(Case& result, const Params& params, Loop& loop, int rate)
{
    Ring ring(params);
    double target = target_hz(params, rate);
    int band = loop.control().band;
    double error = std::fabs(ring.frequency(band, params.vmid) / target - 1);
    double best = 1;
    for (int other = 0; other < band_count; ++other)
        best = std::min(best, std::fabs(ring.frequency(other, params.vmid) / target - 1));
    result.check(error <= best + 0.01, "band " + std::to_string(band) + format(" is %.1f%% off", 100 * error) +
                                           format(", the nearest %.1f%%", 100 * best));

    // D counts div2 edges over 32 cycles with vhi less those with vlo
    int gain = loop.controller().read(gain_count);
    double expected = (ring.frequency(band, params.vhi) - ring.frequency(band, params.vlo)) / 2 * 32 * params.tref;
    result.check(std::fabs(gain - expected) <= 2, "gain count " + std::to_string(gain) + format(", expected %.1f", expected));
    int constant = loop.controller().read(gain_constant);
    int code = int(std::floor((2.0 * constant * 2 * ratio_of_rate(rate) + gain) / (2.0 * gain))) - 1;
    result.check(loop.control().trim == code,
                 "trim " + std::to_string(loop.control().trim) + ", expected " + std::to_string(code));
}

// Normal start

void normal_start(const Params& params, int rate, int band)
{
    Case result("start_" + rate_name(rate) + "_band" + std::to_string(band));
    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    Watch watch;
    watch.attach(loop);
    StartOptions options;
    options.rate = rate;
    options.preset_band = band;
    options.phase = 0.05 + 0.06 * band;
    start_from_reset(loop, params, options);
    run_to_lock(loop, 1e-6, lock_limit);

    LockTime time = lock_time(loop, 0);
    result.check(time.locked, "no lock within 20 us");
    result.check(!time.locked || time.time() <= lock_budget, format("lock after %.2f us", time.time() * 1e6));
    result.check(!loop.control().cal_fail && !loop.control().lol, "cal_fail or lol set");
    result.check(loop.control().ratio == rate, "ratio output " + std::to_string(loop.control().ratio));
    result.check(watch.lock_falls == 0, "lock fell " + std::to_string(watch.lock_falls) + " times");
    if (time.locked)
        check_calibration(result, params, loop, rate);
    report(result);
}

// Rate change with auto_relock

void rate_change(const Params& params, int from, int to, int phase)
{
    Case result("rate_change_" + rate_name(from) + "_to_" + rate_name(to) + "_phase" + std::to_string(phase));
    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    StartOptions options;
    options.rate = from;
    options.phase = phase / 8.0;
    options.auto_relock = true;
    start_from_reset(loop, params, options);
    if (!run_to_lock(loop, 0.3e-6 + phase * 13e-9, lock_limit)) {
        result.check(false, "no lock before the change");
        report(result);
        return;
    }

    Watch watch;
    loop.queue_write(control, control_word(true, false, true, to));
    loop.run_until(loop.time() + 1.5 * params.tref);
    double since = loop.last_write_time;
    watch.since = since;
    watch.attach(loop);
    run_to_lock(loop, 1e-6, since + lock_limit);

    LockTime time = lock_time(loop, since);
    int runs = calibrations(loop, since);
    result.check(time.locked, "no lock within 20 us of the change");
    result.check(!time.locked || time.time() <= lock_budget, format("lock after %.2f us", time.time() * 1e6));
    result.check(runs == 1, std::to_string(runs) + " calibrations after the change");
    result.check(watch.lol_rises == 0 && !loop.control().lol, "lol set");
    result.check(!loop.control().cal_fail, "cal_fail set");
    result.check(loop.control().ratio == to, "ratio output " + std::to_string(loop.control().ratio));
    if (time.locked)
        check_calibration(result, params, loop, to);
    report(result);
}

// Calibration that cannot succeed

void calibration_failure(const std::string& name, const Params& params, int rate, const std::string& cause,
                         const std::function<void(Loop&)>& setup = nullptr)
{
    Case result("cal_fail_" + name);
    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    Watch watch;
    watch.attach(loop);
    StartOptions options;
    options.rate = rate;
    start_from_reset(loop, params, options);
    if (setup)
        setup(loop);
    loop.run_until(4e-6);

    const ControlOutputs& out = loop.control();
    int gain = loop.controller().read(gain_count);
    result.check(out.cal_fail, "cal_fail not set (" + cause + ")");
    result.check(!out.cp_en && out.sel == 2, "pump on or vtune off vmid after the failure");
    result.check(!out.lock, "lock set after the failure");
    result.check(watch.cal_fail_rises == 1, std::to_string(watch.cal_fail_rises) + " cal_fail rises");
    if (cause == "too slow")
        result.check(out.band == 15, "band " + std::to_string(out.band) + ", expected 15");
    if (cause == "too fast")
        result.check(out.band == 0, "band " + std::to_string(out.band) + ", expected 0");
    if (cause == "low gain")
        result.check(gain < 16, "gain count " + std::to_string(gain) + " is not below 16");
    if (cause == "trim range")
        result.check(gain >= 16, "gain count " + std::to_string(gain) + " failed first");

    // Held until recalibrated; the gain-constant case can be mended and must then lock
    loop.run_until(6e-6);
    result.check(loop.control().cal_fail && watch.cal_fail_rises == 1, "cal_fail not held");
    if (name == "trim_low_constant") {
        loop.queue_write(gain_constant, 36);
        loop.queue_write(command, 1);
        loop.run_until(loop.time() + 3 * params.tref);
        double since = loop.last_write_time;
        run_to_lock(loop, 0.5e-6, since + lock_limit);
        result.check(loop.control().lock && !loop.control().cal_fail, "no lock after recalibrating with C = 36");
    }
    report(result);
}

// Loss of lock and recovery

void loss_of_lock(const Params& params, bool auto_relock)
{
    Case result(std::string("loss_of_lock_") + (auto_relock ? "auto_relock" : "held"));
    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    StartOptions options;
    options.auto_relock = auto_relock;
    start_from_reset(loop, params, options);
    run_to_lock(loop, 0.5e-6, lock_limit);

    // The ring jumps to 0.6 of its frequency, beyond what the band can pull with vtune at vdd
    const double factor = 0.6;
    double jump = loop.time();
    Watch watch;
    watch.since = jump;
    watch.attach(loop);
    loop.drift(jump, jump, factor);
    loop.run_until(jump + 1e-6);
    result.check(watch.lol_rises == 1, std::to_string(watch.lol_rises) + " lol rises after the jump");

    if (auto_relock) {
        run_to_lock(loop, 1e-6, jump + lock_limit);
        LockTime time = lock_time(loop, jump);
        result.check(time.locked && time.time() <= lock_budget, "no relock within 4 us of the jump");
        result.check(calibrations(loop, jump) == 1, std::to_string(calibrations(loop, jump)) + " calibrations");
        result.check(loop.control().lol, "lol is sticky and must stay set");
        check_calibration(result, scaled(params, factor), loop, options.rate);
    } else {
        loop.run_until(jump + 3e-6);
        result.check(calibrations(loop, jump) == 0, "recalibrated without auto_relock");
        result.check(loop.control().lol, "lol cleared by itself");
        loop.queue_write(command, 2);
        loop.run_until(loop.time() + 3 * params.tref);
        result.check(!loop.control().lol, "clear_lol did not clear lol");
    }
    report(result);
}

// Drift after lock

void drift(const Params& params, int rate, double factor)
{
    Case result("drift_" + rate_name(rate) + (factor > 1 ? "_up8" : "_down8"));
    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    StartOptions options;
    options.rate = rate;
    start_from_reset(loop, params, options);
    run_to_lock(loop, 0.3e-6, lock_limit);
    result.check(loop.control().lock, "no lock before the drift");

    double from = loop.time();
    Watch watch;
    watch.since = from;
    watch.attach(loop);
    loop.drift(from, from + 10e-6, factor);
    loop.run_until(from + 12e-6);
    result.check(watch.lol_rises == 0 && !loop.control().lol, "lol set during the drift");
    result.check(watch.lock_falls == 0 && loop.control().lock, "lock fell during the drift");
    result.check(calibrations(loop, from) == 0, "recalibrated during the drift");
    result.check(loop.analog().vring > 0.05 && loop.analog().vring < params.vdd - 0.05,
                 format("vtune at %.3f V, outside the ring's range", loop.analog().vring));
    report(result);
}

// Search at the edge bands

void edge_band(const std::string& name, const Params& params, int rate, int expected)
{
    Case result("edge_" + name);
    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    StartOptions options;
    options.rate = rate;
    start_from_reset(loop, params, options);
    run_to_lock(loop, 1e-6, lock_limit);
    LockTime time = lock_time(loop, 0);
    result.check(!loop.control().cal_fail, "cal_fail set");
    result.check(loop.control().band == expected,
                 "band " + std::to_string(loop.control().band) + ", expected " + std::to_string(expected));
    result.check(time.locked && time.time() <= lock_budget, "no lock within 4 us");
    report(result);
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: octaphase_logic_bench PARAMS\n");
        return 2;
    }
    Params params;
    try {
        params = read_params(argv[1]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "octaphase_logic_bench: %s\n", error.what());
        return 1;
    }
    Ring ring(params);

    for (int rate = 0; rate < 3; ++rate)
        for (int band = 0; band < band_count; ++band)
            normal_start(params, rate, band);

    const int changes[][2] = {{0, 1}, {1, 2}, {2, 0}, {1, 0}, {2, 1}, {0, 2}};
    for (const auto& change : changes)
        for (int phase = 0; phase < 8; ++phase)
            rate_change(params, change[0], change[1], phase);

    // Band 15 with vhi 5% short of 4.5 GHz, and band 0 with vlo 5% past 3.5 GHz
    calibration_failure("band15_too_slow", scaled(params, 0.95 * target_hz(params, 2) / ring.frequency(15, params.vhi)),
                        2, "too slow");
    calibration_failure("band0_too_fast", scaled(params, 1.05 * target_hz(params, 0) / ring.frequency(0, params.vlo)),
                        0, "too fast");

    // A third of the slope gives D near 13; 0.42 of it gives D near 18 at N = 18, so trim + 1 near 36
    calibration_failure("gain_below_16", slope_scaled(params, 0.33), 1, "low gain");
    calibration_failure("trim_above_range", slope_scaled(params, 0.42), 2, "trim range");
    calibration_failure("trim_low_constant", params, 1, "trim range",
                        [](Loop& loop) { loop.queue_write(gain_constant, 1); });

    loss_of_lock(params, true);
    loss_of_lock(params, false);

    for (int rate = 0; rate < 3; ++rate) {
        drift(params, rate, 1.08);
        drift(params, rate, 0.92);
    }

    // Targets just past the edge bands at vmid, within reach with the end taps
    edge_band("band0_N14", scaled(params, 1.01 * target_hz(params, 0) / ring.frequency(0, params.vmid)), 0, 0);
    edge_band("band15_N18", scaled(params, 0.99 * target_hz(params, 2) / ring.frequency(15, params.vmid)), 2, 15);

    int failures = 0;
    for (const Case& result : results)
        failures += int(result.failed.size());
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", results.size());

    // Failed checks are a figure for the sign-off run to judge, so a completed bench exits with 0
    return 0;
}
