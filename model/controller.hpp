// The loop's view of octaphase_ctrl
#pragma once

#include <cstdint>

namespace octaphase {

struct ControlOutputs {
    int band = 0, range = 0, trim = 0, ratio = 0, sel = 2;
    bool cp_en = false, preset = true, lock = false, lol = false, cal_fail = false;
};

class Controller {
public:
    virtual ~Controller() = default;

    virtual void reset(bool asserted) = 0;
    virtual void clock_rise() = 0;
    virtual void clock_fall() = 0;
    virtual void set_div2(bool level) = 0;

    // The write is taken at the next clock rise and dropped after it
    virtual void write(int address, int data) = 0;
    virtual int read(int address) = 0;

    virtual ControlOutputs outputs() const = 0;
};

enum Register { control = 0, band_preset = 1, trim_preset = 2, command = 3, status = 4, band_read = 5,
                gain_count = 6, gain_constant = 7 };

inline int control_word(bool enable, bool manual, bool auto_relock, int rate)
{
    return (enable ? 1 : 0) | (manual ? 2 : 0) | (auto_relock ? 4 : 0) | ((rate & 3) << 4);
}

inline int band_word(int band, int range) { return (band & 15) | ((range & 7) << 4); }

// band_preset after reset
constexpr int reset_band = 8;
constexpr int reset_range = 3;

inline int ratio_of_rate(int rate) { return rate == 0 ? 7 : rate == 1 ? 8 : 9; }

}
