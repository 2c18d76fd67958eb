// ----------------------------------------------------------------------------
// control.cpp          Verilated pll_ctrl behind the Logic interface
// ----------------------------------------------------------------------------
#include "control.hpp"

#include "Vpll_ctrl.h"
#include "verilated.h"

namespace pll {

namespace {

class ControlLogic : public Logic {
public:
    ControlLogic() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vpll_ctrl>(context_.get())) {
        // Verilator starts every flop at zero with no reset edge, so the
        // reset synchroniser is clocked out of reset once and rst_n then
        // falls, which gives every flop its reset value.
        top_->rst_n = 1;
        for (int edge = 0; edge < 8; ++edge) {
            top_->clk_ref = edge % 2 == 0;
            top_->eval();
        }
        top_->clk_ref = 0;
        top_->rst_n = 0;
        top_->eval();
    }

    ~ControlLogic() override { top_->final(); }

    LogicOutputs eval(const LogicInputs& in) override {
        top_->clk_ref = in.clk_ref;
        top_->rst_n = in.rst_n;
        top_->reg_we = in.reg_we;
        top_->reg_addr = in.reg_addr & 0x7;
        top_->reg_wdata = in.reg_wdata & 0xff;
        top_->fbi = in.fbi;
        top_->fbq = in.fbq;
        top_->late = in.late;
        top_->early = in.early;
        top_->eval();

        LogicOutputs out;
        out.en = top_->en;
        out.rst_div = top_->rst_div;
        out.band = top_->band;
        out.mode = top_->mode;
        out.kp = top_->kp;
        out.ki = top_->ki;
        out.preset_p = top_->preset_p;
        out.preset_i = top_->preset_i;
        out.lock = top_->lock;
        out.loss_of_lock = top_->loss_of_lock;
        out.cal_fail = top_->cal_fail;
        out.reg_rdata = top_->reg_rdata;
        return out;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_ctrl> top_;
};

}  // namespace

std::unique_ptr<Logic> make_control_logic() { return std::make_unique<ControlLogic>(); }

}  // namespace pll
