// The control logic as the loop model sees it: pins in, pins out, clocked on clk_div8
#pragma once

#include <memory>

namespace bietap {

// Guard and monitor outputs at the logic's inputs
struct Sense {
    bool q1 = false, q2 = false, q3 = false, q5 = false, q6 = false;
    bool vc_low = false, vc_high = false;
};

struct RegisterWrite {
    int address;
    int data;
};

// The logic's outputs, at their reset values
struct Pins {
    int band = 1;
    bool preset = true, pd_en = false, hold = false, inner = true;
    bool en_tap = false, en_ref = false;
    bool locked = false, cal_fail = false;
};

class Logic {
public:
    virtual ~Logic() = default;

    // rst_n and los act at once, without a clock
    virtual void asynchronous(bool rst_n, bool los) = 0;

    // One rising clk_div8 edge, with a register write on the port if write is set
    virtual void clock(const Sense& sense, const RegisterWrite* write) = 0;

    virtual Pins pins() const = 0;
};

// Pins held as a bench holds them, changed only by the caller
class HeldLogic : public Logic {
public:
    explicit HeldLogic(const Pins& pins) : held(pins) {}
    void asynchronous(bool, bool) override {}
    void clock(const Sense&, const RegisterWrite*) override {}
    Pins pins() const override { return held; }

    Pins held;
};

// The Verilated bietap_control; throws when the model was built without it
std::unique_ptr<Logic> make_control_logic();

// Register map of bietap_control
namespace ctrl {
constexpr int address = 0;
constexpr int enable = 1 << 0;
constexpr int mode_locked = 0 << 1, mode_bypass = 1 << 1, mode_hold = 2 << 1;
constexpr int band_force = 1 << 3;
constexpr int band(int value) { return (value & 3) << 4; }
constexpr int relock = 1 << 6;
}  // namespace ctrl

}  // namespace bietap
