#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace octaphase {

namespace {

const double pi = 3.14159265358979323846;

// Largest phase integration step; the ring's frequency moves little over it
const double step_limit = 100e-12;

// First-order low-pass response at t to the input c*exp(-a*t), from zero
double lowpass_of_exponential(double wp, double a, double c, double t)
{
    if (std::fabs(wp - a) < 1e-9 * wp)
        return c * wp * t * std::exp(-wp * t);
    return c * wp / (wp - a) * (std::exp(-a * t) - std::exp(-wp * t));
}

}

AnalogState evolve(const Params& params, const AnalogState& start, const Drive& drive, double t)
{
    double c1 = params.c1, c2 = params.c2, ct = c1 + c2;
    double tau2 = params.r * c1 * c2 / ct;
    double current = drive.current;

    // Total charge q = C1*vmid + C2*vctrl and difference u = vctrl - vmid decouple:
    //   dq/dt = I - (q - Ct*vpreset)/tau_p        (preset term only while preset is closed)
    //   du/dt = I/C2 - u/tau2 - u/tau_p
    double q0 = c1 * start.vmid + c2 * start.vctrl;
    double u0 = start.vctrl - start.vmid;

    double q_const, q_ramp = 0, q_exp = 0, q_rate = 0;
    double u_rate = 1 / tau2;
    if (drive.preset) {
        q_rate = 1 / params.preset_tau;
        u_rate += q_rate;
        q_const = ct * params.vpreset + current * params.preset_tau;
        q_exp = q0 - q_const;
    } else {
        q_const = q0;
        q_ramp = current;
    }
    double u_final = current / (c2 * u_rate);
    double u_exp = u0 - u_final;

    double q = q_const + q_ramp * t + q_exp * std::exp(-q_rate * t);
    double u = u_final + u_exp * std::exp(-u_rate * t);

    AnalogState end;
    end.vctrl = (q + c1 * u) / ct;
    end.vmid = (q - c2 * u) / ct;

    // Converter pole: dvring/dt = wp*(vmux - vring)
    double wp = 2 * pi * params.converter_pole_hz;
    double decay = std::exp(-wp * t);
    if (!drive.follow_vctrl) {
        end.vring = drive.vmux + (start.vring - drive.vmux) * decay;
        return end;
    }

    // vctrl(t) = a + b*t + cq*exp(-q_rate*t) + cu*exp(-u_rate*t)
    double a = (q_const + c1 * u_final) / ct;
    double b = q_ramp / ct;
    end.vring = start.vring * decay + a * (1 - decay) + b * (t - (1 - decay) / wp);
    if (q_exp != 0)
        end.vring += lowpass_of_exponential(wp, q_rate, q_exp / ct, t);
    end.vring += lowpass_of_exponential(wp, u_rate, c1 * u_exp / ct, t);
    return end;
}

std::vector<PhaseError> pair_edges(const std::vector<double>& reference, const std::vector<double>& feedback,
                                   double end)
{
    std::vector<PhaseError> errors;
    if (feedback.empty())
        return errors;
    std::size_t k = 0;
    for (double t : reference) {
        while (k + 1 < feedback.size() && std::fabs(feedback[k + 1] - t) <= std::fabs(feedback[k] - t))
            ++k;

        // Stop where the nearest feedback edge may still come after `end`. Pairing with the edge a period
        // earlier would give a whole-period error whenever the loop settles with fb at or just after ref.
        bool pending = feedback[k] < t && k + 1 == feedback.size() && end - t < t - feedback[k];
        if (pending)
            break;
        errors.push_back({t, feedback[k] - t});
    }
    return errors;
}

Loop::Loop(const Params& params, Controller& controller) : params_(params), controller_(controller), ring_(params)
{
    start(params.vmid, params.vmid, 0, 0);
}

void Loop::start(double vctrl, double vmid, double ring_phase, double first_reference)
{
    state_ = {vctrl, vmid, vctrl};
    ring_phase_ = ring_phase - std::floor(ring_phase);
    next_reference_ = first_reference;
    outputs_ = controller_.outputs();
    active_ratio_ = ratio_of_rate(outputs_.ratio);
    if (outputs_.sel != 0)
        state_.vring = drive().vmux;
}

void Loop::hold_reset(int cycles)
{
    controller_.reset(true);
    for (int k = 0; k < cycles; ++k) {
        controller_.clock_fall();
        controller_.clock_rise();
    }
    controller_.reset(false);
    outputs_ = controller_.outputs();
    active_ratio_ = ratio_of_rate(outputs_.ratio);
}

void Loop::drift(double from, double to, double factor)
{
    drift_from_ = from;
    drift_to_ = to;
    drift_factor_ = factor;
}

void Loop::settle(double from, double offset, double tau)
{
    settle_from_ = from;
    settle_offset_ = offset;
    settle_tau_ = tau;
}

Drive Loop::drive() const
{
    // Pump: each half sources its own leakage while off
    Drive drive;
    double up = params_.pump_up(outputs_.trim), down = params_.pump_down(outputs_.trim);
    bool up_on = outputs_.cp_en && up_ && !pump_broken;
    bool down_on = outputs_.cp_en && down_ && !pump_broken;
    drive.current = (up_on ? up : params_.leak_up) + (down_on ? -down : params_.leak_down);

    drive.preset = outputs_.preset;
    drive.follow_vctrl = outputs_.sel == 0 && !vctrl_open;
    drive.vmux = outputs_.sel == 1 ? params_.vlo : outputs_.sel == 3 ? params_.vhi : params_.vmid;
    return drive;
}

double Loop::pump_current() const { return drive().current; }

double Loop::frequency_at(const AnalogState& state, double t) const
{
    double f = ring_.frequency(outputs_.band, outputs_.range, state.vring);
    if (t >= drift_from_) {
        double share = drift_to_ > drift_from_ ? std::min(1.0, (t - drift_from_) / (drift_to_ - drift_from_)) : 1.0;
        f *= 1 + (drift_factor_ - 1) * share;
    }
    if (t >= settle_from_)
        f *= 1 + settle_offset_ * std::exp(-(t - settle_from_) / settle_tau_);
    // The table is extrapolated linearly, so keep a floor far below any band
    return std::max(f, 0.05 * params_.ring_f[0][0]);
}

double Loop::ring_frequency() const { return frequency_at(state_, time_); }

void Loop::take_outputs()
{
    ControlOutputs now = controller_.outputs();
    const ControlOutputs& was = outputs_;
    if (now.lock != was.lock || now.lol != was.lol || now.cal_fail != was.cal_fail || now.preset != was.preset)
        status_events.push_back({time_, now.lock, now.lol, now.cal_fail, now.preset});
    outputs_ = now;
}

void Loop::reference_edge()
{
    reference_edges.push_back(time_);
    reference_input_ = time_ + params_.pfd_delay;
    next_reference_ = time_ + params_.tref;

    if (!writes_.empty()) {
        if (writes_.front().first >= 0) {
            controller_.write(writes_.front().first, writes_.front().second);
            last_write_time = time_;
        }
        writes_.pop_front();
    }
    controller_.clock_fall();
    controller_.clock_rise();
    take_outputs();
    if (on_reference)
        on_reference(*this);
}

void Loop::ring_edge()
{
    ++ring_edges;
    div2_ = !div2_;
    controller_.set_div2(div2_);
    if (!div2_)
        return;

    // Divider: the counter takes a new ratio when it wraps
    if (++divider_count_ >= active_ratio_) {
        divider_count_ = 0;
        active_ratio_ = ratio_of_rate(outputs_.ratio);
        feedback_edges.push_back(time_);
        feedback_input_ = time_ + params_.pfd_delay;
    }
}

void Loop::run_until(double t_end)
{
    stopped_ = false;
    while (time_ < t_end && !stopped_) {
        double target = std::min({t_end, next_reference_, reference_input_, feedback_input_, pfd_reset_,
                                  time_ + step_limit});
        double h = target - time_;
        Drive now = drive();
        if (h <= 0) {
            handle_events(false);
            continue;
        }

        // Ring phase: Simpson's rule over the step, the crossing from the same quadratic
        AnalogState middle = evolve(params_, state_, now, h / 2);
        AnalogState end = evolve(params_, state_, now, h);
        double f0 = frequency_at(state_, time_);
        double fm = frequency_at(middle, time_ + h / 2);
        double f1 = frequency_at(end, target);
        double b = (-3 * f0 + 4 * fm - f1) / h;
        double c = 2 * (f0 - 2 * fm + f1) / (h * h);
        auto phase = [&](double tau) { return tau * (f0 + tau * (b / 2 + tau * c / 3)); };
        auto rate = [&](double tau) { return f0 + tau * (b + tau * c); };

        bool crossed = ring_phase_ + phase(h) >= 1;
        if (crossed) {
            double needed = 1 - ring_phase_;
            double tau = std::min(h, needed / f0);
            for (int k = 0; k < 4; ++k)
                tau = std::clamp(tau - (phase(tau) - needed) / rate(tau), 0.0, h);
            h = tau;
            target = time_ + h;
            end = evolve(params_, state_, now, h);
            ring_phase_ = 0;
        } else {
            ring_phase_ += phase(h);
        }

        state_ = end;
        state_.vctrl = std::clamp(state_.vctrl, 0.0, params_.vdd);
        state_.vmid = std::clamp(state_.vmid, 0.0, params_.vdd);
        time_ = target;
        handle_events(crossed);
    }
}

void Loop::handle_events(bool ring_crossed)
{
    // Events due now, in the order the hardware sees them
    if (ring_crossed)
        ring_edge();
    if (time_ >= pfd_reset_) {
        up_ = down_ = false;
        pfd_reset_ = never;
    }

    // PFD: a rise ignored while both are reset, which follows the second rise by the minimum pulse
    if (time_ >= reference_input_) {
        reference_input_ = never;
        if (pfd_reset_ == never) {
            up_ = true;
            if (down_)
                pfd_reset_ = time_ + params_.pfd_min_pulse;
        }
    }
    if (time_ >= feedback_input_) {
        feedback_input_ = never;
        if (pfd_reset_ == never) {
            down_ = true;
            if (up_)
                pfd_reset_ = time_ + params_.pfd_min_pulse;
        }
    }
    if (time_ >= next_reference_)
        reference_edge();
}

}
