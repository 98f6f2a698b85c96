// Event-driven loop model of Bietap around its control logic
#pragma once

#include "logic.hpp"
#include "parameters.hpp"

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <queue>
#include <vector>

namespace bietap {

struct ReferenceEdge {
    double time;
    bool level;
};

// Reference waveform at the ref pin, 50% duty, built cycle by cycle
class Reference {
public:
    explicit Reference(double first = 1e-9) : next_(first) {}

    Reference& run(double rate_mhz, long cycles);
    // The reference stops after its last rising edge, high or low, and its
    // next rising edge comes gap after that last one.
    Reference& stop(bool high, double gap);
    // Every later edge comes delay later (a phase step)
    Reference& shift(double delay);

    const std::vector<ReferenceEdge>& edges() const { return edges_; }
    double next_rise() const { return next_; }

private:
    std::vector<ReferenceEdge> edges_;
    double next_;
    bool stopped_high_ = false;
};

// An output pulse, high or low, as a share of the reference period
struct Pulse {
    double fraction = 1e9;
    double time = 0;
    int output = 0;
    bool high = true;
};

struct OutputEdge {
    double time;
    int output;
    bool level;
};

struct LosFlag {
    double last_edge, flag;
};

class Model {
public:
    Model(const Parameters& parameters, Logic& logic, double vctrl);

    void set_reference(const std::vector<ReferenceEdge>& edges);
    void at(double time, std::function<void()> action);

    // Takes effect on the next rising clk_div8 edge, one write a clock
    void write(int address, int data);
    // rst_n asserted or released at the current time
    void reset(bool asserted);
    // Reads the logic's pins again, after a HeldLogic was changed
    void pins_changed();

    void run(double until);

    double now() const { return now_; }
    double vctrl() const { return v_; }
    // vctrl as the line sees it, behind the bias block's two time constants
    double line_vctrl() const { return v_line_; }
    const Pins& pins() const { return pins_; }
    const Sense& sense() const { return sense_; }
    bool los() const { return los_; }
    bool reset_asserted() const { return !rst_n_; }
    bool backstop() const { return backstop_; }
    // pulse_limit's output, freezing the pump
    bool limited() const { return long_; }
    double period() const { return period_; }
    // Line delay at the present vctrl, band and rate
    double line_delay() const;

    void clear_pulses() { shortest_ = Pulse{}; }
    const Pulse& shortest() const { return shortest_; }

    std::vector<double> c0_rises, c8_rises;
    std::vector<std::pair<double, bool>> locked_changes;
    std::vector<LosFlag> los_flags;
    // Every edge of out1 to out8, kept only when asked for
    bool record_outputs = false;
    std::vector<OutputEdge> output_edges;
    long events = 0;

private:
    enum class Kind {
        reference, refc, ref_late, tap, stage, guard, up_on, dn_on, up_off, dn_off, rearm, enable,
        disable, clock, timeout, backstop, los_rise, los_fall, gate_clear, out, action, limit
    };
    struct Event {
        double time;
        std::uint64_t order;
        Kind kind;
        int index;
        bool level;
        std::uint64_t tag;
        double value;
        double cycle;
        bool operator>(const Event& other) const {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    void schedule(double time, Kind kind, int index = 0, bool level = false, std::uint64_t tag = 0,
                  double value = 0, double cycle = 0);
    void handle(const Event& event);

    void advance(double time);
    double vctrl_at(double time, bool line) const;

    void on_reference(bool level, std::size_t index);
    void on_refc(bool level, double cycle);
    void on_tap(int tap, bool level, double cycle);
    void stage(int tap, bool level, double node, double vctrl, double cycle);
    void set_tap(int tap, bool level, double cycle);
    void pfd_clock(bool up, double time);
    void retime(double time);
    void guard_sample(double c0);
    void logic_clock();
    void apply_pins();
    void update_monitor();
    void gate_input(int output);
    void retime_gate(std::array<unsigned, 9>& stages, std::array<bool, 9>& on, int output, bool enable);
    void update_output(int output, double cycle);
    void output_edge(int output, bool level, double cycle);
    void pump_inputs(bool up, bool dn);
    bool frozen() const { return pins_.hold || los_ || long_; }

    const Parameters& p_;
    Logic& logic_;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    std::uint64_t order_ = 0;
    double now_ = 0;

    // reference and rate
    std::vector<ReferenceEdge> reference_;
    // Period of the reference cycle each edge belongs to
    std::vector<double> cycles_;
    double period_ = 2.5e-9, rate_mhz_ = 400, last_ref_rise_ = -1;
    std::deque<double> gaps_;

    // vctrl, pump and preset
    double v_, v_bias_, v_line_, t_v_ = 0;
    bool up_ = false, dn_ = false;

    // pulse_limit
    bool long_ = false;
    std::uint64_t limit_generation_ = 0;
    struct Sample {
        double time, vctrl, line;
    };
    std::deque<Sample> history_;

    // taps, with their last few edges for the guard
    std::array<bool, 9> tap_{};
    std::array<double, 9> tap_cycle_{};
    std::array<std::array<double, 4>, 9> rises_{}, falls_{};

    // PFD
    bool up_clocked_ = false, dn_clocked_ = false, enable_q_ = false;
    double up_clock_ = 0, dn_clock_ = 0, correction_ = 0;
    bool retime1_ = false, retime2_ = false;
    double blind_until_ = 0;
    std::uint64_t pfd_generation_ = 0;
    double guard_wait_ = 0;

    // guard, monitor, logic
    Sense sense_;
    Pins pins_;
    bool rst_n_ = true;
    std::vector<RegisterWrite> writes_;
    int divider_ = 0;

    // detector
    bool los_ = false, los_decided_ = false;
    double last_refc_ = 0;
    std::uint64_t timer_generation_ = 0, backstop_generation_ = 0;
    int returning_ = 0;
    bool backstop_ = false;

    // output gates, outputs 1 to 8, each path's enable a shift register clocked
    // by its own input's falling edges (bit 0 the first stage)
    bool refc_ = false, ref_late_ = false;
    double ref_cycle_ = 0;
    std::array<unsigned, 9> tap_stages_{}, ref_stages_{};
    std::array<bool, 9> tap_on_{}, ref_on_{}, gate_{}, out_{};
    std::array<double, 9> out_rise_{}, out_fall_{};
    std::array<double, 9> out_rise_cycle_{}, out_fall_cycle_{};
    Pulse shortest_;

    std::vector<std::function<void()>> actions_;
};

// Phase error of each cycle from a first c0 edge: e = c8 - c0, pairing each
// c0 rise with its nearest c8 rise as the PFD pairs them
std::vector<double> step_errors(const std::vector<double>& c0, const std::vector<double>& c8, double from,
                                 std::size_t count);

}  // namespace bietap
