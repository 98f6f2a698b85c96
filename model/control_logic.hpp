// bietap_control, Verilated, behind the model's logic interface
#pragma once

#include "logic.hpp"

#include <functional>
#include <memory>

class VerilatedContext;
class Vbietap_control;

namespace bietap {

class ControlLogic : public Logic {
public:
    ControlLogic();
    ~ControlLogic() override;

    void asynchronous(bool rst_n, bool los) override;
    void clock(const Sense& sense, const RegisterWrite* write) override;
    Pins pins() const override;

    // A read on the register port between clocks
    int read(int address);

    // Called after every clock (clocked) and every asynchronous change
    std::function<void(bool clocked)> watch;
    long clocks = 0;

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vbietap_control> top_;
};

}  // namespace bietap
