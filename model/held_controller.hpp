// Fixed codes in closed loop, for runs that bypass calibration
#pragma once

#include "controller.hpp"

namespace octaphase {

class HeldController : public Controller {
public:
    explicit HeldController(const ControlOutputs& outputs) : outputs_(outputs) {}

    void reset(bool) override {}
    void clock_rise() override {}
    void clock_fall() override {}
    void set_div2(bool) override {}
    void write(int, int) override {}
    int read(int) override { return 0; }
    ControlOutputs outputs() const override { return outputs_; }

private:
    ControlOutputs outputs_;
};

}
