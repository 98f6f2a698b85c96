// bietap_control, Verilated, behind the model's logic interface
#include "Vbietap_control.h"
#include "control_logic.hpp"
#include "verilated.h"

namespace bietap {

ControlLogic::ControlLogic()
    : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vbietap_control>(context_.get())) {
    top_->clk = 0;
    top_->rst_n = 0;
    top_->los = 0;
    top_->reg_write = 0;
    top_->eval();
}

ControlLogic::~ControlLogic() = default;

void ControlLogic::asynchronous(bool rst_n, bool los) {
    top_->rst_n = rst_n;
    top_->los = los;
    top_->eval();
    if (watch) watch(false);
}

void ControlLogic::clock(const Sense& sense, const RegisterWrite* write) {
    top_->q1 = sense.q1;
    top_->q2 = sense.q2;
    top_->q3 = sense.q3;
    top_->q5 = sense.q5;
    top_->q6 = sense.q6;
    top_->vc_low = sense.vc_low;
    top_->vc_high = sense.vc_high;
    top_->reg_write = write != nullptr;
    top_->reg_addr = write ? static_cast<uint8_t>(write->address) : 0;
    top_->reg_wdata = write ? static_cast<uint8_t>(write->data) : 0;
    top_->eval();
    top_->clk = 1;
    top_->eval();
    top_->clk = 0;
    top_->reg_write = 0;
    top_->eval();
    ++clocks;
    if (watch) watch(true);
}

Pins ControlLogic::pins() const {
    Pins pins;
    pins.band = top_->band;
    pins.preset = top_->preset;
    pins.pd_en = top_->pd_en;
    pins.hold = top_->hold;
    pins.inner = top_->inner;
    pins.en_tap = top_->en_tap;
    pins.en_ref = top_->en_ref;
    pins.locked = top_->locked;
    pins.cal_fail = top_->cal_fail;
    return pins;
}

int ControlLogic::read(int address) {
    top_->reg_addr = static_cast<uint8_t>(address);
    top_->eval();
    int value = top_->reg_rdata;
    top_->reg_addr = 0;
    top_->eval();
    return value;
}

std::unique_ptr<Logic> make_control_logic() { return std::make_unique<ControlLogic>(); }

}  // namespace bietap
