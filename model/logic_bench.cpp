// Self-checking bench of octaphase_ctrl, closed around the loop model
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <utility>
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
    std::string note;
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
                result.failed.empty() ? result.note.c_str() : reasons.c_str());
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

// div2 edges in a 16-cycle trial
double trial_count(const Params& params, double f) { return f / 2 * 16 * params.tref; }

// Band 8 on vmid must count the band target and N/8 more for the range search to keep its range
int range_target(int rate)
{
    int n = 2 * ratio_of_rate(rate);
    return 8 * n + n / 8;
}

double range_target_hz(const Params& params, int rate) { return range_target(rate) / (8 * params.tref); }

// The controller's range search on reached(code): successive approximation for the largest code that falls
// short, then the code above it. Code 0 is tried last, and only when every other trial reached the target.
// Each code tried is appended to `trials`.
int pick_range(const std::function<bool(int)>& reached, std::vector<int>* trials = nullptr)
{
    auto trial = [&](int code) {
        if (trials)
            trials->push_back(code);
        return reached(code);
    };
    int code = 0;
    for (int bit : {4, 2, 1})
        if (!trial(code | bit))
            code |= bit;
    if (code == range_count - 1)
        return code;
    if (code > 0)
        return code + 1;
    return trial(0) ? 0 : 1;
}

// Band 8's count on vmid in one trial at `range`
double band8_count(const Params& params, int range)
{
    return trial_count(params, Ring(params).frequency(8, range, params.vmid));
}

// The range the search must keep. A count within one edge of the target may go either way, so that gives a
// span of ranges.
std::pair<int, int> expected_ranges(const Params& params, int rate)
{
    double target = range_target(rate);
    int low = pick_range([&](int range) { return band8_count(params, range) >= target - 1; });
    int high = pick_range([&](int range) { return band8_count(params, range) >= target + 1; });
    return {low, high};
}

// The range output from reset through the search's trials to the range kept, each change once
std::vector<int> search_ranges(const Params& params, int rate)
{
    std::vector<int> trials;
    int kept = pick_range([&](int range) { return band8_count(params, range) >= range_target(rate); }, &trials);
    std::vector<int> ranges = {reset_range};
    trials.push_back(kept);
    for (int range : trials)
        if (ranges.back() != range)
            ranges.push_back(range);
    return ranges;
}

// Ring tables bent for the cases that must fail or sit at an edge

Params scaled(Params params, double factor)
{
    for (auto& band : params.ring_f)
        for (double& f : band)
            f *= factor;
    return params;
}

// Scaled so that band 8 on vmid at `range` runs at `frequency`
Params placed(const Params& params, int range, double frequency)
{
    return scaled(params, frequency / Ring(params).frequency(8, range, params.vmid));
}

Params slope_scaled(Params params, double factor)
{
    Ring ring(params);
    for (int band = 0; band < band_count; ++band) {
        double centre = ring.frequency(band, params.ring_range, params.vmid);
        for (double& f : params.ring_f[band])
            f = centre + factor * (f - centre);
    }
    return params;
}

// Band steps and tuning slope both shrunk, about band 8 and vmid
Params compressed(Params params, double spread, double slope)
{
    Ring ring(params);
    double middle = ring.frequency(8, params.ring_range, params.vmid);
    for (int band = 0; band < band_count; ++band) {
        double centre = ring.frequency(band, params.ring_range, params.vmid);
        double moved = middle * std::pow(centre / middle, spread);
        for (double& f : params.ring_f[band])
            f = moved * (1 + slope * (f / centre - 1));
    }
    return params;
}

// Per-run status seen at every reference edge

struct Watch {
    int lock_falls = 0, lol_rises = 0, cal_fail_rises = 0;
    bool lock = false, lol = false, cal_fail = false, cp_en = false;
    double since = 0;
    std::vector<double> cp_en_rises, cp_en_falls, cal_fail_times;
    std::vector<int> ranges;
    double vtune_low = 1e9, vtune_high = -1e9;

    void attach(Loop& loop)
    {
        loop.on_reference = [this](Loop& running) {
            const ControlOutputs& now = running.control();
            if (running.time() >= since) {
                lock_falls += lock && !now.lock;
                lol_rises += !lol && now.lol;
                cal_fail_rises += !cal_fail && now.cal_fail;
                if (!cal_fail && now.cal_fail)
                    cal_fail_times.push_back(running.time());
                if (!cp_en && now.cp_en)
                    cp_en_rises.push_back(running.time());
                if (cp_en && !now.cp_en)
                    cp_en_falls.push_back(running.time());
                if (ranges.empty() || ranges.back() != now.range)
                    ranges.push_back(now.range);
                vtune_low = std::min(vtune_low, running.analog().vring);
                vtune_high = std::max(vtune_high, running.analog().vring);
            }
            lock = now.lock;
            lol = now.lol;
            cal_fail = now.cal_fail;
            cp_en = now.cp_en;
        };
    }
};

std::string sequence(const std::vector<int>& values)
{
    std::string text;
    for (int value : values)
        text += (text.empty() ? "" : " ") + std::to_string(value);
    return text;
}

void check_calibration(Case& result, const Params& params, Loop& loop, int rate, bool range_search = true)
{
    Ring ring(params);
    double target = target_hz(params, rate);
    int band = loop.control().band, range = loop.control().range;
    if (range_search) {
        auto [low, high] = expected_ranges(params, rate);
        result.check(range >= low && range <= high,
                     "range " + std::to_string(range) + ", expected " + std::to_string(low) +
                         (high != low ? " to " + std::to_string(high) : ""));
    }
    double error = std::fabs(ring.frequency(band, range, params.vmid) / target - 1);
    double best = 1;
    for (int other = 0; other < band_count; ++other)
        best = std::min(best, std::fabs(ring.frequency(other, range, params.vmid) / target - 1));
    result.check(error <= best + 0.01, "band " + std::to_string(band) + format(" is %.1f%% off", 100 * error) +
                                           format(", the nearest %.1f%%", 100 * best));

    // D counts div2 edges over 32 cycles with vhi less those with vlo
    int gain = loop.controller().read(gain_count);
    double expected = (ring.frequency(band, range, params.vhi) - ring.frequency(band, range, params.vlo)) / 2 * 32 *
                      params.tref;
    result.check(std::fabs(gain - expected) <= 2, "gain count " + std::to_string(gain) + format(", expected %.1f", expected));
    int constant = loop.controller().read(gain_constant);
    int code = int(std::floor((2.0 * constant * 2 * ratio_of_rate(rate) + gain) / (2.0 * gain))) - 1;
    result.check(loop.control().trim == code,
                 "trim " + std::to_string(loop.control().trim) + ", expected " + std::to_string(code));

    int word = loop.controller().read(band_read);
    result.check(word == band_word(band, range), "band register " + std::to_string(word));
}

// Normal start

void normal_start(const Params& params, int rate, int band, int range)
{
    Case result("start_" + rate_name(rate) + "_band" + std::to_string(band) + "_range" + std::to_string(range));
    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    Watch watch;
    watch.attach(loop);
    StartOptions options;
    options.rate = rate;
    options.preset_band = band;
    options.preset_range = range;
    options.phase = 0.05 + 0.06 * band + 0.013 * range;
    start_from_reset(loop, params, options);
    run_to_lock(loop, 1e-6, lock_limit);

    LockTime time = lock_time(loop, 0);
    result.check(time.locked, "no lock within 20 us");
    result.check(!time.locked || time.time() <= lock_budget, format("lock after %.2f us", time.time() * 1e6));
    result.check(!loop.control().cal_fail && !loop.control().lol, "cal_fail or lol set");
    result.check(loop.control().ratio == rate, "ratio output " + std::to_string(loop.control().ratio));
    result.check(watch.lock_falls == 0, "lock fell " + std::to_string(watch.lock_falls) + " times");
    result.check(watch.cp_en_rises.size() == 1, std::to_string(watch.cp_en_rises.size()) + " pump starts");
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
        result.check(out.band == 15 && out.range == 7,
                     "band " + std::to_string(out.band) + ", range " + std::to_string(out.range) + ", expected 15 and 7");
    if (cause == "too fast")
        result.check(out.band == 0 && out.range == 0,
                     "band " + std::to_string(out.band) + ", range " + std::to_string(out.range) + ", expected 0 and 0");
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

void edge_band(const std::string& name, const Params& params, int rate, int expected, int expected_range)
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
    result.check(loop.control().range == expected_range,
                 "range " + std::to_string(loop.control().range) + ", expected " + std::to_string(expected_range));
    result.check(time.locked && time.time() <= lock_budget, "no lock within 4 us");
    report(result);
}

// Range search at its two ends, and the edge checks that step the range

void range_search(const std::string& name, const Params& params, int rate, int expected)
{
    Case result("range_search_" + name + "_" + rate_name(rate));
    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    Watch watch;
    watch.attach(loop);
    StartOptions options;
    options.rate = rate;
    start_from_reset(loop, params, options);
    run_to_lock(loop, 1e-6, lock_limit);
    LockTime time = lock_time(loop, 0);
    std::vector<int> trials = search_ranges(params, rate);
    result.check(!loop.control().cal_fail, "cal_fail set");
    result.check(loop.control().range == expected,
                 "range " + std::to_string(loop.control().range) + ", expected " + std::to_string(expected));
    result.check(watch.ranges == trials,
                 "ranges " + sequence(watch.ranges) + " after reset, expected " + sequence(trials));
    result.check(time.locked && time.time() <= lock_budget, format("lock after %.2f us", time.time() * 1e6));
    if (time.locked)
        check_calibration(result, params, loop, rate);
    result.note = "ranges " + sequence(watch.ranges) + ", band " + std::to_string(loop.control().band) +
                  format(", lock after %.2f us", time.time() * 1e6);
    report(result);
}

// With `slowdown` the ring drops to that share of its speed between the range search's last count and the band
// search's first. That is 109.5 cycles after the recalibrate command, which is followed by 50 cycles of wait and
// three range trials of 20, with every count two cycles behind the ring through the synchronizer.
void range_step(const std::string& name, const Params& params, int rate, const std::vector<int>& ranges,
                double slowdown = 1)
{
    Case result("edge_range_" + name + "_" + rate_name(rate));
    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    Watch watch;
    watch.attach(loop);
    StartOptions options;
    options.rate = rate;
    start_from_reset(loop, params, options);
    if (slowdown != 1) {
        loop.run_until(10 * params.tref);
        double drop = loop.last_write_time + 109.5 * params.tref;
        loop.drift(drop, drop, slowdown);
    }
    run_to_lock(loop, 1e-6, lock_limit);
    LockTime time = lock_time(loop, 0);
    result.check(!loop.control().cal_fail, "cal_fail set");
    result.check(watch.ranges == ranges,
                 "ranges " + sequence(watch.ranges) + " after reset, expected " + sequence(ranges));
    result.check(time.locked && time.time() <= lock_budget, format("lock after %.2f us", time.time() * 1e6));
    if (time.locked)
        check_calibration(result, scaled(params, slowdown), loop, rate, false);
    result.note = "ranges " + sequence(watch.ranges) + ", band " + std::to_string(loop.control().band) +
                  format(", lock after %.2f us", time.time() * 1e6);
    report(result);
}

// Manual mode: band, range and trim from the registers after the bias wait, with no search

void manual(const std::string& name, const Params& params, int band, int range, int trim, bool locks)
{
    Case result("manual_" + name);
    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    Watch watch;
    watch.attach(loop);
    loop.hold_reset(4);
    loop.start(params.vmid, params.vmid, 0, 0.3 * params.tref);
    loop.queue_pause(2);
    loop.queue_write(band_preset, band_word(band, range));
    loop.queue_write(trim_preset, trim);
    loop.queue_write(control, control_word(true, true, false, 1));
    loop.queue_write(command, 1);
    loop.run_until(10e-6);

    const ControlOutputs& out = loop.control();
    result.check(out.band == band && out.range == range && out.trim == trim,
                 "band " + std::to_string(out.band) + ", range " + std::to_string(out.range) + ", trim " +
                     std::to_string(out.trim));
    result.check(watch.ranges == std::vector<int>({reset_range, range}) ||
                     (range == reset_range && watch.ranges == std::vector<int>({reset_range})),
                 "ranges " + sequence(watch.ranges) + " after reset");
    result.check(loop.controller().read(band_preset) == band_word(band, range), "band_preset reads back wrong");
    result.check(loop.controller().read(band_read) == band_word(band, range), "band register reads back wrong");
    if (!watch.cp_en_rises.empty())
        result.check(std::fabs(watch.cp_en_rises[0] - loop.last_write_time - 50 * params.tref) < 1.5 * params.tref,
                     format("pump on %.0f ns after the recalibrate", (watch.cp_en_rises[0] - loop.last_write_time) * 1e9));
    if (locks) {
        result.check(out.lock && !out.cal_fail && watch.lock_falls == 0, "no lock with the manual codes");
        result.check(watch.cp_en_rises.size() == 1, std::to_string(watch.cp_en_rises.size()) + " pump starts");
    } else {
        // The watchdog covers manual mode too
        result.check(out.cal_fail && !out.lock && !out.cp_en, "cal_fail not set with codes that cannot lock");
        result.check(watch.cp_en_rises.size() == 2, std::to_string(watch.cp_en_rises.size()) + " pump starts");
    }
    report(result);
}

// A target in the gap between two ranges: the search steps down from the range found, would step back up, keeps
// the edge band instead, and the watchdog then sets cal_fail after its one retry

void range_gap(const Params& params, int rate)
{
    Case result("cal_fail_range_gap_" + rate_name(rate));
    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    Watch watch;
    watch.attach(loop);
    StartOptions options;
    options.rate = rate;
    start_from_reset(loop, params, options);
    loop.run_until(10e-6);

    const ControlOutputs& out = loop.control();
    result.check(watch.ranges == std::vector<int>({3, 4, 2, 3, 2, 3, 4, 2, 3, 2}),
                 "ranges " + sequence(watch.ranges) + " after reset, expected the preset, trials 4 2 3 and the step "
                 "down to 2, twice");
    result.check(watch.cp_en_rises.size() == 2, std::to_string(watch.cp_en_rises.size()) + " pump starts");
    result.check(out.cal_fail && watch.cal_fail_rises == 1, "cal_fail not set once");
    result.check(!out.cp_en && out.sel == 2 && out.preset && !out.lock, "not held with the pump off on vmid");
    result.check(out.band == 15 && out.range == 2, "band " + std::to_string(out.band) + ", range " +
                                                       std::to_string(out.range) + ", expected 15 and 2");
    if (!watch.cal_fail_times.empty())
        result.note = format("cal_fail at %.2f us", watch.cal_fail_times[0] * 1e6);
    report(result);
}

// A bias that settles after reset release: the search must find the settled ring's range and band

void slow_bias(const std::string& name, const Params& params, int rate, double offset)
{
    Case result("slow_bias_" + name + "_" + rate_name(rate));
    const double tau = 60e-9;

    auto settled_controller = make_rtl_controller();
    Loop settled(params, *settled_controller);
    StartOptions options;
    options.rate = rate;
    start_from_reset(settled, params, options);
    run_to_lock(settled, 0.5e-6, lock_limit);

    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    Watch watch;
    watch.attach(loop);
    start_from_reset(loop, params, options);
    loop.settle(0, offset, tau);
    run_to_lock(loop, 1e-6, lock_limit);

    LockTime time = lock_time(loop, 0);
    const ControlOutputs& out = loop.control();
    result.check(settled.control().lock, "the settled ring does not lock");
    result.check(out.range == settled.control().range && out.band == settled.control().band,
                 "range " + std::to_string(out.range) + " band " + std::to_string(out.band) + ", the settled ring's " +
                     std::to_string(settled.control().range) + " and " + std::to_string(settled.control().band));
    result.check(!out.cal_fail && !out.lol, "cal_fail or lol set");
    result.check(watch.cp_en_rises.size() == 1, std::to_string(watch.cp_en_rises.size()) + " pump starts");
    result.check(time.locked && time.time() <= lock_budget, format("lock after %.2f us", time.time() * 1e6));
    if (time.locked)
        check_calibration(result, params, loop, rate);
    result.note = "range " + std::to_string(out.range) + ", band " + std::to_string(out.band);
    report(result);
}

// A lock that never comes: the watchdog runs the calibration once more, 2 us after the pump starts, and sets
// cal_fail 2 us after the second start. With `mend_on_retry` the fault clears when the retry begins, so it locks.

void never_locks(const std::string& name, const Params& params, bool pump_broken, bool mend_on_retry)
{
    Case result((mend_on_retry ? "watchdog_retry_locks_" : "never_locks_") + name);
    const double watchdog = 500 * params.tref;
    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    Watch watch;
    watch.attach(loop);
    StartOptions options;
    start_from_reset(loop, params, options);
    (pump_broken ? loop.pump_broken : loop.vctrl_open) = true;

    auto watching = loop.on_reference;
    loop.on_reference = [&](Loop& running) {
        watching(running);
        if (mend_on_retry && watch.cp_en_falls.size() == 1)
            running.pump_broken = running.vctrl_open = false;
    };

    if (mend_on_retry) {
        run_to_lock(loop, 1e-6, lock_limit);
        LockTime time = lock_time(loop, 0);
        result.check(time.locked && !loop.control().cal_fail && !loop.control().lol, "no lock after the retry");
        result.check(watch.cp_en_rises.size() == 2, std::to_string(watch.cp_en_rises.size()) + " pump starts");
        if (watch.cp_en_falls.size() >= 1 && !watch.cp_en_rises.empty())
            result.check(std::fabs(watch.cp_en_falls[0] - watch.cp_en_rises[0] - watchdog) < 0.5 * params.tref,
                         format("retry %.3f us after the pump started", (watch.cp_en_falls[0] - watch.cp_en_rises[0]) * 1e6));
        result.check(watch.cal_fail_rises == 0 && watch.lol_rises == 0, "cal_fail or lol set");
        check_calibration(result, params, loop, options.rate);
        result.note = format("lock %.2f us after reset release", time.time() * 1e6);
        report(result);
        return;
    }

    loop.run_until(10e-6);
    const ControlOutputs& out = loop.control();
    result.check(watch.cp_en_rises.size() == 2, std::to_string(watch.cp_en_rises.size()) + " pump starts");
    result.check(watch.cal_fail_rises == 1, std::to_string(watch.cal_fail_rises) + " cal_fail rises");
    if (watch.cp_en_rises.size() == 2 && watch.cp_en_falls.size() == 2 && watch.cal_fail_rises == 1) {
        double retry = watch.cp_en_falls[0] - watch.cp_en_rises[0];
        double failure = watch.cal_fail_times[0] - watch.cp_en_rises[1];
        result.check(std::fabs(retry - watchdog) < 0.5 * params.tref, format("retry %.3f us after the pump started", retry * 1e6));
        result.check(std::fabs(failure - watchdog) < 0.5 * params.tref,
                     format("cal_fail %.3f us after the second pump start", failure * 1e6));
        result.check(std::fabs(watch.cal_fail_times[0] - watch.cp_en_falls[1]) < 0.5 * params.tref,
                     "the pump did not stop with cal_fail");
        result.note = format("retry at %.2f us, ", watch.cp_en_falls[0] * 1e6) +
                      format("cal_fail at %.2f us", watch.cal_fail_times[0] * 1e6);
    }
    result.check(out.cal_fail && !out.cp_en && out.sel == 2 && out.preset, "not held with the pump off on vmid");
    result.check(!out.lock && watch.lock_falls == 0 && watch.lol_rises == 0 && !out.lol, "lock or lol set");
    check_calibration(result, params, loop, options.rate);

    // Mended, then a recalibrate command clears cal_fail and locks
    loop.pump_broken = loop.vctrl_open = false;
    loop.queue_write(command, 1);
    loop.run_until(loop.time() + 3 * params.tref);
    double since = loop.last_write_time;
    result.check(!loop.control().cal_fail, "recalibrate did not clear cal_fail");
    run_to_lock(loop, 0.5e-6, since + lock_limit);
    LockTime time = lock_time(loop, since);
    result.check(time.locked && time.time() <= lock_budget && !loop.control().cal_fail,
                 "no lock within 4 us of the recalibrate command once mended");
    report(result);
}

// Drift after lock at 0.665 V and N = 18, from a landing 2.5% fast or slow at vmid

Params landing(const Params& params, int rate, double error, int& band, int& range)
{
    Ring ring(params);
    double target = target_hz(params, rate);
    range = expected_ranges(params, rate).first;
    band = 0;
    for (int other = 1; other < band_count; ++other)
        if (std::fabs(ring.frequency(other, range, params.vmid) - target) <
            std::fabs(ring.frequency(band, range, params.vmid) - target))
            band = other;

    // The next band on the other side of the target is moved a little further out, so that the search keeps
    // this one although it is 2.5% off: with 5% steps the neighbour would otherwise be nearer.
    Params bent = scaled(params, target * (1 + error) / ring.frequency(band, range, params.vmid));
    for (int other = 0; other < band_count; ++other)
        if ((error > 0 && other < band) || (error < 0 && other > band))
            for (double& f : bent.ring_f[other])
                f *= error > 0 ? 0.99 : 1.01;
    return bent;
}

void supply_drift(const Params& supply, double error, double factor)
{
    const int rate = 2;
    Case result(std::string("drift_") + rate_name(rate) + "_vdd0665_" + (error > 0 ? "fast" : "slow") + "_landing_" +
                (factor > 1 ? "up6" : "down6"));
    result.check(std::fabs(supply.vdd - 0.665) < 1e-3, format("the supply file has vdd %.3f V, not 0.665 V", supply.vdd));
    int band = 0, range = 0;
    Params params = landing(supply, rate, error, band, range);

    auto controller = make_rtl_controller();
    Loop loop(params, *controller);
    StartOptions options;
    options.rate = rate;
    start_from_reset(loop, params, options);
    run_to_lock(loop, 0.5e-6, lock_limit);
    const ControlOutputs& out = loop.control();
    double landed = Ring(params).frequency(out.band, out.range, params.vmid) / target_hz(params, rate) - 1;
    result.check(out.lock, "no lock before the drift");
    result.check(out.band == band && out.range == range && std::fabs(landed - error) < 0.001,
                 "landed on band " + std::to_string(out.band) + ", range " + std::to_string(out.range) +
                     format(", %.2f%% off at vmid", 100 * landed));

    double from = loop.time();
    Watch watch;
    watch.since = from;
    watch.attach(loop);
    loop.drift(from, from + 10e-6, factor);
    loop.run_until(from + 12e-6);
    const double low = 0.15, high = params.vdd - 0.15;
    result.check(watch.lol_rises == 0 && !loop.control().lol, "lol set during the drift");
    result.check(watch.lock_falls == 0 && loop.control().lock, "lock fell during the drift");
    result.check(calibrations(loop, from) == 0, "recalibrated during the drift");
    result.check(watch.vtune_low >= low && watch.vtune_high <= high,
                 format("vtune from %.3f V", watch.vtune_low) + format(" to %.3f V", watch.vtune_high) +
                     format(", outside %.3f V", low) + format(" to %.3f V", high));
    result.note = format("vtune %.3f V", watch.vtune_low) + format(" to %.3f V", watch.vtune_high);
    report(result);
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: octaphase_logic_bench PARAMS LOW_SUPPLY_PARAMS\n");
        return 2;
    }
    Params params, supply;
    try {
        params = read_params(argv[1]);
        supply = read_params(argv[2]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "octaphase_logic_bench: %s\n", error.what());
        return 1;
    }
    Ring ring(params);

    for (int rate = 0; rate < 3; ++rate)
        for (int band = 0; band < band_count; ++band)
            for (int range = 0; range < range_count; ++range)
                normal_start(params, rate, band, range);

    const int changes[][2] = {{0, 1}, {1, 2}, {2, 0}, {1, 0}, {2, 1}, {0, 2}};
    for (const auto& change : changes)
        for (int phase = 0; phase < 8; ++phase)
            rate_change(params, change[0], change[1], phase);

    // Band 15 at range 7 with vhi 5% short of 4.5 GHz, and band 0 at range 0 with vlo 5% past 3.5 GHz
    calibration_failure("band15_too_slow",
                        scaled(params, 0.95 * target_hz(params, 2) / ring.frequency(15, 7, params.vhi)), 2, "too slow");
    calibration_failure("band0_too_fast",
                        scaled(params, 1.05 * target_hz(params, 0) / ring.frequency(0, 0, params.vlo)), 0, "too fast");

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

    // Targets just past the last band of the last range at vmid, within reach with the end taps
    edge_band("band0_N14", scaled(params, 1.01 * target_hz(params, 0) / ring.frequency(0, 0, params.vmid)), 0, 0, 0);
    edge_band("band15_N18", scaled(params, 0.99 * target_hz(params, 2) / ring.frequency(15, 7, params.vmid)), 2, 15, 7);

    // The range search's four endings: band 8 on vmid at range 7 3% short of the range target, so every trial
    // falls short; at range 6 5% short, so range 7 reaches it on its own trial; at range 0 3% past it, so
    // code 0 is tried last and kept; and at range 0 3% short, so range 1 is kept after that trial
    for (int rate = 0; rate < 3; ++rate) {
        double threshold = range_target_hz(params, rate);
        range_search("range7_every_trial_short", placed(params, 7, 0.97 * threshold), rate, 7);
        range_search("range7", placed(params, 6, 0.95 * threshold), rate, 7);
        range_search("range0", placed(params, 0, 1.03 * threshold), rate, 0);
        range_search("range1", placed(params, 0, 0.97 * threshold), rate, 1);
    }

    // A steady ring cannot leave band 15 short with vhi at the range found, because band 8 on vmid reached the
    // target there. Here the ring drops to 0.85 of its speed once the search has kept range 3, with bands 1.0%
    // apart, half the tuning slope and band 8 1.5% past the range target, so the search runs again a range up.
    range_step("up", placed(compressed(params, 0.2, 0.5), 3, 1.015 * range_target_hz(params, 2)), 2,
               {3, 4, 2, 3, 4}, 0.85);

    // Band 0 with vlo past the target at the range found, so the search runs again a range down: range 4 twice
    // as fast as range 3 and band 8 there at 1.68 of the target
    Params doubled = params;
    doubled.ring_range_f = {1e9, 1.08e9, 1.1664e9, 1.2597e9, 2.5194e9, 2.7210e9, 2.9387e9, 3.1738e9};
    range_step("down", placed(doubled, 4, 1.68 * target_hz(params, 1)), 1, {3, 4, 2, 3, 4, 3});

    // Band 4 at range 0 is the search's own choice at N = 16; band 11 at range 4 runs at 1.9 times the target
    manual("codes_lock", params, 4, 0, 14, true);
    manual("codes_off_target", params, 11, 4, 9, false);

    // Compressed bands and each range 1.6 times the one below leave the target between band 15 at range 2,
    // even with vtune at vdd, and band 0 with vlo at range 3
    Params gapped = compressed(params, 0.2, 0.7);
    gapped.ring_range_f = {1e9, 1.6e9, 2.56e9, 4.096e9, 6.5536e9, 10.48576e9, 16.777216e9, 26.8435456e9};
    range_gap(placed(gapped, 2, 0.78 * target_hz(params, 1)), 1);

    // Band 8 on vmid at range 4, the first trial, 1.5% over the range target with a bias starting 20% low, and
    // 1.5% under it with one starting 20% high
    double threshold = range_target_hz(params, 1);
    slow_bias("low", placed(params, 4, 1.015 * threshold), 1, -0.2);
    slow_bias("high", placed(params, 4, 0.985 * threshold), 1, 0.2);

    // The nearest band 2% fast at vmid, so the loop cannot pass the lock windows without the pump
    Params off_target = scaled(params, 1.02);
    never_locks("pump_broken", off_target, true, false);
    never_locks("vctrl_open", off_target, false, false);
    never_locks("pump_broken", off_target, true, true);

    for (double error : {0.025, -0.025})
        for (double factor : {1.06, 0.94})
            supply_drift(supply, error, factor);

    int failures = 0;
    for (const Case& result : results)
        failures += int(result.failed.size());
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", results.size());

    // Failed checks are a figure for the sign-off run to judge, so a completed bench exits with 0
    return 0;
}
