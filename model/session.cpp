#include "session.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "ring.hpp"

namespace octaphase {

std::string rate_name(int rate) { return "N" + std::to_string(2 * ratio_of_rate(rate)); }

void start_from_reset(Loop& loop, const Params& params, const StartOptions& options)
{
    loop.hold_reset(4);
    double first = options.phase - std::floor(options.phase);
    loop.start(params.vmid, params.vmid, 0, first * params.tref);

    // The register port comes out of reset two cycles after rst_n, behind the synchronizer. A calibration
    // has started by then, so a recalibrate makes it take the preset band and range.
    loop.queue_pause(2);
    loop.queue_write(band_preset, band_word(options.preset_band, options.preset_range));
    loop.queue_write(control, control_word(true, false, options.auto_relock, options.rate));
    loop.queue_write(command, 1);
}

bool run_to_lock(Loop& loop, double hold, double limit)
{
    double rise = never;
    auto previous = loop.on_reference;
    loop.on_reference = [&](Loop& running) {
        if (previous)
            previous(running);
        bool lock = running.control().lock;
        if (!lock)
            rise = never;
        else if (rise == never)
            rise = running.time();
        if (lock && running.time() - rise >= hold)
            running.stop();
    };
    loop.run_until(limit);
    loop.on_reference = previous;
    return rise != never && loop.time() - rise >= hold;
}

LockTime lock_time(const Loop& loop, double since)
{
    LockTime result;
    const ControlOutputs& now = loop.control();
    if (!now.lock)
        return result;

    for (const StatusEvent& event : loop.status_events)
        if (event.time >= since && event.lock)
            result.lock_rise = event.time - since;

    // Reference edges after `since` only, with the final value from the last 20 comparisons
    std::vector<double> reference;
    for (double t : loop.reference_edges)
        if (t >= since)
            reference.push_back(t);
    auto errors = pair_edges(reference, loop.feedback_edges, loop.time());
    if (errors.size() < 40)
        return result;
    double sum = 0;
    for (std::size_t k = errors.size() - 20; k < errors.size(); ++k)
        sum += errors[k].error;
    result.final_error = sum / 20;

    std::size_t k = errors.size();
    while (k > 0 && std::fabs(errors[k - 1].error - result.final_error) <= lock_window)
        --k;
    if (k == errors.size())
        return result;
    result.settled = errors[k].reference - since;
    result.locked = true;
    return result;
}

int calibrations(const Loop& loop, double since)
{
    int count = 0;
    bool preset = true;
    for (const StatusEvent& event : loop.status_events) {
        if (event.time >= since && event.preset && !preset)
            ++count;
        preset = event.preset;
    }
    return count;
}

LockedPoint calibrate(const Params& params, Controller& controller, int rate)
{
    Loop loop(params, controller);
    StartOptions options;
    options.rate = rate;
    start_from_reset(loop, params, options);

    // Average the converter output over the last 64 cycles of the hold
    const double hold = 1e-6;
    std::vector<double> vtune;
    loop.on_reference = [&](Loop& running) { vtune.push_back(running.analog().vring); };
    if (!run_to_lock(loop, hold, lock_limit))
        throw std::runtime_error("calibration at " + rate_name(rate) + " did not lock within 20 us" +
                                 (loop.control().cal_fail ? " (cal_fail)" : ""));

    LockedPoint point;
    const ControlOutputs& outputs = loop.control();
    point.band = outputs.band;
    point.range = outputs.range;
    point.trim = outputs.trim;
    point.gain = controller.read(gain_count);
    std::size_t count = std::min<std::size_t>(64, vtune.size());
    for (std::size_t k = vtune.size() - count; k < vtune.size(); ++k)
        point.vtune += vtune[k] / count;
    point.kv = Ring(params).kv(point.band, point.range, point.vtune);
    point.icp = params.pump_mean(point.trim);
    point.n = 2 * ratio_of_rate(rate);
    return point;
}

}
