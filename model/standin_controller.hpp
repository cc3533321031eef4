// Behavioural stand-in for octaphase_ctrl, for the model's own tests
#pragma once

#include <cmath>

#include "controller.hpp"

namespace octaphase {

// It does no range search and holds the range it is given, normally the one the band tables were measured at
class StandInController : public Controller {
public:
    explicit StandInController(int range = 0) : range_(range) { out_.range = range; }

    void reset(bool asserted) override
    {
        in_reset_ = asserted;
        if (asserted) {
            *this = StandInController(range_);
            in_reset_ = true;
        }
    }

    void set_div2(bool level) override
    {
        if (level && !div2_)
            ++edges_;
        div2_ = level;
    }

    void write(int address, int data) override
    {
        pending_ = true;
        address_ = address;
        data_ = data;
    }

    int read(int address) override
    {
        switch (address) {
        case control: return control_;
        case band_preset: return band_preset_;
        case trim_preset: return trim_preset_;
        case status: return out_.lock | out_.lol << 1 | out_.cal_fail << 2 | (state_ != run && state_ != failed) << 3;
        case band_read: return band_word(out_.band, out_.range);
        case gain_count: return std::min(gain_, 255);
        case gain_constant: return constant_;
        default: return 0;
        }
    }

    ControlOutputs outputs() const override { return out_; }
    void clock_fall() override {}

    void clock_rise() override
    {
        if (in_reset_)
            return;
        if (pending_) {
            pending_ = false;
            take_write();
        }
        if (!(control_ & 1))
            return;
        if (cycle_ == wait_)
            window_start_ = edges_;
        if (++cycle_ <= wait_ + length_)
            return;
        int count = edges_ - window_start_;
        step(count);
    }

private:
    enum State { search, neighbour, edge_check, gain_low, gain_high, run, failed };

    int range_ = 0;
    bool in_reset_ = false, div2_ = false, pending_ = false;
    int address_ = 0, data_ = 0;
    int control_ = 1, band_preset_ = band_word(reset_band, reset_range), trim_preset_ = 14, constant_ = 36;
    int edges_ = 0, window_start_ = 0, cycle_ = 0, wait_ = 4, length_ = 16;
    State state_ = search;
    int bit_ = 3, trial_ = 8, kept_ = 0, count_kept_ = 0, count_low_ = 0, gain_ = 0, good_windows_ = 0;
    bool locked_once_ = false;
    ControlOutputs out_ = start_outputs();

    int ratio() const { return ratio_of_rate((control_ >> 4) & 3); }

    ControlOutputs start_outputs() const
    {
        ControlOutputs out;
        out.band = reset_band;
        out.trim = 14;
        return out;
    }

    void take_write()
    {
        switch (address_) {
        case control: control_ = data_ & 0x37; calibrate(); break;
        case band_preset: band_preset_ = data_ & 0x7f; break;
        case trim_preset: trim_preset_ = data_ & 31; break;
        case command:
            if (data_ & 2)
                out_.lol = false;
            if (data_ & 1)
                calibrate();
            break;
        case gain_constant: constant_ = data_; break;
        default: break;
        }
    }

    void window(int wait, int length)
    {
        cycle_ = 0;
        wait_ = wait;
        length_ = length;
    }

    void calibrate()
    {
        out_.preset = true;
        out_.cp_en = false;
        out_.sel = 2;
        out_.lock = false;
        out_.cal_fail = false;
        out_.ratio = (control_ >> 4) & 3;
        locked_once_ = false;
        good_windows_ = 0;
        if (control_ & 2) {
            out_.band = band_preset_ & 15;
            out_.trim = trim_preset_;
            close_loop();
            return;
        }
        state_ = search;
        kept_ = 0;
        bit_ = 3;
        trial_ = 8;
        out_.band = trial_;
        window(4, 16);
    }

    void fail()
    {
        state_ = failed;
        out_.cal_fail = true;
        out_.sel = 2;
        out_.cp_en = false;
        window(1 << 30, 1);
    }

    void close_loop()
    {
        state_ = run;
        out_.preset = false;
        out_.sel = 0;
        out_.cp_en = true;
        window(0, 32);
    }

    void step(int count)
    {
        int target = 8 * 2 * ratio();
        switch (state_) {
        case search:
            if (count <= target) {
                kept_ = trial_;
                count_kept_ = count;
            }
            if (bit_ > 0) {
                --bit_;
                trial_ = kept_ | (1 << bit_);
                out_.band = trial_;
                window(4, 16);
                return;
            }
            if (kept_ == 15 || kept_ == 0) {
                state_ = edge_check;
                out_.band = kept_;
                out_.sel = kept_ == 15 ? 3 : 1;
                window(4, 16);
                return;
            }
            state_ = neighbour;
            out_.band = kept_ + 1;
            window(4, 16);
            return;
        case neighbour:
            if (std::abs(count - target) < std::abs(count_kept_ - target))
                ++kept_;
            out_.band = kept_;
            start_gain();
            return;
        case edge_check:
            if ((kept_ == 15 && count < target) || (kept_ == 0 && count > target)) {
                fail();
                return;
            }
            out_.band = kept_;
            start_gain();
            return;
        case gain_low:
            count_low_ = count;
            state_ = gain_high;
            out_.sel = 3;
            window(4, 32);
            return;
        case gain_high: {
            gain_ = count - count_low_;
            if (gain_ < 16) {
                fail();
                return;
            }
            int code = int(std::lround(double(constant_) * 2 * ratio() / gain_)) - 1;
            if (code < 0 || code > 31) {
                fail();
                return;
            }
            out_.trim = code;
            close_loop();
            return;
        }
        case run: {
            int error = std::abs(count - 16 * 2 * ratio());
            good_windows_ = error <= 1 ? good_windows_ + 1 : 0;
            if (good_windows_ >= 2 && !out_.lock) {
                out_.lock = true;
                locked_once_ = true;
            }
            if (locked_once_ && error >= 4) {
                out_.lock = false;
                out_.lol = true;
                locked_once_ = false;
                if (control_ & 4) {
                    calibrate();
                    return;
                }
            }
            window(0, 32);
            return;
        }
        case failed:
            return;
        }
    }

    void start_gain()
    {
        state_ = gain_low;
        out_.sel = 1;
        window(4, 32);
    }
};

}
