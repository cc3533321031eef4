// octaphase_ctrl through Verilator
#include <memory>

#include "Voctaphase_ctrl.h"
#include "rtl_controller.hpp"
#include "verilated.h"

double sc_time_stamp() { return 0; }

namespace octaphase {

namespace {

class RtlController : public Controller {
public:
    RtlController() : context_(new VerilatedContext), rtl_(new Voctaphase_ctrl(context_.get()))
    {
        rtl_->clk = 0;
        rtl_->rst_n = 0;
        rtl_->div2 = 0;
        rtl_->reg_we = 0;
        rtl_->reg_addr = 0;
        rtl_->reg_wdata = 0;
        rtl_->eval();
    }

    ~RtlController() override { rtl_->final(); }

    void reset(bool asserted) override
    {
        rtl_->rst_n = !asserted;
        rtl_->eval();
    }

    void clock_fall() override
    {
        rtl_->clk = 0;
        rtl_->eval();
    }

    void clock_rise() override
    {
        if (pending_) {
            rtl_->reg_addr = address_;
            rtl_->reg_wdata = data_;
            rtl_->reg_we = 1;
            rtl_->eval();
        }
        rtl_->clk = 1;
        rtl_->eval();
        if (pending_) {
            pending_ = false;
            rtl_->reg_we = 0;
            rtl_->eval();
        }
    }

    void set_div2(bool level) override
    {
        rtl_->div2 = level;
        rtl_->eval();
    }

    void write(int address, int data) override
    {
        pending_ = true;
        address_ = address;
        data_ = data;
    }

    int read(int address) override
    {
        rtl_->reg_addr = address;
        rtl_->eval();
        return rtl_->reg_rdata;
    }

    ControlOutputs outputs() const override
    {
        ControlOutputs out;
        out.band = rtl_->band;
        out.range = rtl_->range;
        out.trim = rtl_->trim;
        out.ratio = rtl_->ratio;
        out.sel = rtl_->sel;
        out.cp_en = rtl_->cp_en;
        out.preset = rtl_->preset;
        out.lock = rtl_->lock;
        out.lol = rtl_->lol;
        out.cal_fail = rtl_->cal_fail;
        return out;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Voctaphase_ctrl> rtl_;
    bool pending_ = false;
    int address_ = 0, data_ = 0;
};

}

std::unique_ptr<Controller> make_rtl_controller() { return std::make_unique<RtlController>(); }

}
