// Event-driven loop: reference, PFD, pump, filter, mux, converter, ring and divider around a controller
#pragma once

#include <deque>
#include <functional>
#include <limits>
#include <vector>

#include "controller.hpp"
#include "params.hpp"
#include "ring.hpp"

namespace octaphase {

constexpr double never = std::numeric_limits<double>::infinity();

// Filter nodes and converter output
struct AnalogState {
    double vctrl = 0, vmid = 0, vring = 0;
};

// Constant inputs between two events
struct Drive {
    double current = 0;    // into vctrl
    bool preset = false;
    bool follow_vctrl = true;
    double vmux = 0;       // mux output when it does not follow vctrl
};

// Exact solution of the filter and converter pole under a constant drive
AnalogState evolve(const Params& params, const AnalogState& start, const Drive& drive, double t);

struct PhaseError {
    double reference;
    double error;
};

// Each reference edge with the nearest feedback edge, error = fb - ref (positive when fb is late), from edges
// recorded up to `end`; reference edges whose nearest feedback edge may still come after `end` are left out
std::vector<PhaseError> pair_edges(const std::vector<double>& reference, const std::vector<double>& feedback,
                                   double end);

struct StatusEvent {
    double time;
    bool lock, lol, cal_fail, preset;
};

class Loop {
public:
    Loop(const Params& params, Controller& controller);

    // Initial conditions, before the first run
    void start(double vctrl, double vmid, double ring_phase, double first_reference);
    void set_divider(int count) { divider_count_ = count; }
    void set_div2(bool level) { div2_ = level; }
    void hold_reset(int cycles);

    // Frequency factor ramping linearly from 1 at `from` to `factor` at `to` (a jump when to == from)
    void drift(double from, double to, double factor);

    // A bias settling from `from` on: the ring runs at 1 + offset*exp(-(t - from)/tau) of its frequency
    void settle(double from, double offset, double tau);

    // Faults that keep the loop from locking: no pump current, or the mux's vctrl input open so that
    // vtune holds vmid while vctrl is selected
    bool pump_broken = false;
    bool vctrl_open = false;

    // Called after the controller has taken each reference edge
    std::function<void(Loop&)> on_reference;

    // Register writes, one taken at each following reference edge; a pause takes a cycle with none
    void queue_write(int address, int data) { writes_.push_back({address, data}); }
    void queue_pause(int cycles) { writes_.insert(writes_.end(), cycles, {-1, 0}); }
    double last_write_time = -never;

    void run_until(double t_end);
    void stop() { stopped_ = true; }

    double time() const { return time_; }
    const AnalogState& analog() const { return state_; }
    const ControlOutputs& control() const { return outputs_; }
    Controller& controller() { return controller_; }
    double ring_frequency() const;
    double pump_current() const;

    std::vector<double> reference_edges, feedback_edges;
    std::vector<StatusEvent> status_events;
    long ring_edges = 0;

private:
    const Params& params_;
    Controller& controller_;
    Ring ring_;
    ControlOutputs outputs_;

    double time_ = 0;
    AnalogState state_;
    double ring_phase_ = 0;    // cycles since the last rising edge of phase 0
    bool div2_ = false;
    int divider_count_ = 0;
    int active_ratio_ = 8;

    double next_reference_ = 0;
    double reference_input_ = never, feedback_input_ = never, pfd_reset_ = never;
    bool up_ = false, down_ = false;

    double drift_from_ = never, drift_to_ = never, drift_factor_ = 1;
    double settle_from_ = never, settle_offset_ = 0, settle_tau_ = 1;
    bool stopped_ = false;
    std::deque<std::pair<int, int>> writes_;

    Drive drive() const;
    double frequency_at(const AnalogState& state, double t) const;
    void take_outputs();
    void reference_edge();
    void ring_edge();
    void handle_events(bool ring_crossed);
};

}
