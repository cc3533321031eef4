// Runs of the loop from reset and after register writes, shared by the model and the logic bench
#pragma once

#include <string>

#include "controller.hpp"
#include "loop.hpp"
#include "params.hpp"

namespace octaphase {

constexpr double lock_window = 5e-12;
constexpr double lock_limit = 20e-6;

struct StartOptions {
    int rate = 1;
    int preset_band = reset_band;
    int preset_range = reset_range;
    double phase = 0;    // first reference edge, in reference periods
    bool auto_relock = false;
};

// Reset for a few cycles, release at t = 0, then write the band preset and the control word
void start_from_reset(Loop& loop, const Params& params, const StartOptions& options);

// Run until lock has been held for `hold`, or until `limit`; false when it never locked
bool run_to_lock(Loop& loop, double hold, double limit);

struct LockTime {
    bool locked = false;
    double lock_rise = 0;    // last rise of the lock flag
    double settled = 0;      // from here on the error stays within the window of its final value
    double final_error = 0;
    double time() const { return std::max(lock_rise, settled); }
};

// Lock time from `since`, judged on the run so far
LockTime lock_time(const Loop& loop, double since);

// Rising edges of the preset output after `since`, one per calibration
int calibrations(const Loop& loop, double since);

struct LockedPoint {
    int band = 0, range = 0, trim = 0, gain = 0;
    double vtune = 0, kv = 0, icp = 0, n = 0;
};

// Calibrate from reset at `rate` and read the loop at its locked point; throws when it does not lock
LockedPoint calibrate(const Params& params, Controller& controller, int rate);

std::string rate_name(int rate);

}
