// Loop model parameters, as the model bench measures them at one corner
#pragma once

#include <istream>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace bietap {

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One reference cycle of the line at a slow vctrl ramp. delay is c0 to c8,
// or 8/k times c0 to ck for the last tap k that toggles; c0_delay runs from
// the ref pin to c0 and receiver from tap 8's crossing to c8. taps holds one
// letter a tap, 0 to 8: T toggles, H and L stuck high and low.
struct TuningPoint {
    double vctrl;
    double delay;
    double c0_delay;
    double receiver;
    std::string taps;
};

struct TuningCurve {
    int band;
    double rate_mhz;
    std::vector<TuningPoint> points;
};

struct PumpPoint {
    double vctrl, up, dn;
};

// Net charge that one PFD cycle with this lead of c8 on c0 puts on vctrl,
// beyond the charge of a cycle at zero lead, measured at vctrl
struct PulseCharge {
    double vctrl, lead, charge;
};

// Data edge times against c0 at which the guard's flip-flops change their
// reading, for a rising and a falling tap. The five are one kit cell on one clock.
struct GuardOffsets {
    double rate_mhz;
    double rise, fall;
};

// Monitor trip points on rising and on falling vctrl
struct Trip {
    double up = 0, down = 0;
    double centre() const { return (up + down) / 2; }
};

// Last refc edge to the timeout's decision and to los, and the returning
// refc edge, counted from the first, after which los falls
struct DetectorTiming {
    double rate_mhz;
    double timeout, flag;
    int release_edges;
    double release_delay;
};

// Last refc edge to backstop, on a reference stopped high
struct BackstopTiming {
    double rate_mhz;
    double time;
};

struct PresetSettling {
    double start, settle;
};

struct Parameters {
    std::string corner;
    double vdd = 0, vmid = 0;
    double capacitance = 0;
    double line_bias_delay = 0, line_bias = 0, line_bias2 = 0;
    std::vector<PumpPoint> pump;
    std::vector<PulseCharge> pulse;
    std::vector<TuningCurve> line;
    double refc_delay = 0;
    double pfd_up_tcq = 0, pfd_dn_tcq = 0, pfd_up_clear = 0, pfd_dn_clear = 0, pfd_release = 0;
    double t_en = 0, pfd_disable = 0;
    // pulse_limit: how long up or dn may stay high before the pump freezes, and
    // how long the freeze lasts after both have fallen
    double limit_time = 0, limit_reset = 0;
    std::vector<GuardOffsets> guard;
    Trip vin_low, vin_high, vout_low, vout_high;
    double monitor_delay = 0;
    std::vector<PresetSettling> preset;
    std::vector<DetectorTiming> detector;
    std::vector<BackstopTiming> backstop;
    double divider_delay = 0;
    // Gate delays from tap, refc and backstop to out, and the falling edges of
    // a gate's own input that an enable or los takes to reach the gate
    double gate_tap = 0, gate_ref = 0, gate_backstop = 0;
    int gate_edges = 0;

    // Not in the file. Tests set -1 to swap the pump's sign, and the drift
    // case scales every line delay as a warm-up would.
    int pump_polarity = 1;
    double drift = 1;

    // Line lookups, linear in vctrl and in the period between measured rates
    double delay(int band, double rate_mhz, double vctrl) const;
    double c0_delay(int band, double rate_mhz, double vctrl) const;
    double receiver_delay(int band, double rate_mhz, double vctrl) const;
    char tap_state(int band, double rate_mhz, double vctrl, int tap) const;
    double kdl(int band, double rate_mhz, double vctrl) const;

    // vctrl at which the line delay is delay, or NaN outside the curve
    double vctrl_for(int band, double rate_mhz, double delay) const;

    double pump_up(double vctrl) const;
    double pump_dn(double vctrl) const;
    // Measured pulse charge over the pump current times the lead, for a lead
    // of this sign, linear in the lead between rows and flat beyond them
    double pulse_efficiency(double lead) const;
    double preset_tau(bool rising) const;
    GuardOffsets guard_at(double rate_mhz) const;
    DetectorTiming detector_at(double rate_mhz) const;
    double backstop_at(double rate_mhz) const;
    double rate_low() const;
    double rate_high() const;
};

// A file for the whole model holds every keyword. One for a phase step near
// lock may leave out the guard, monitor, preset, detector, divider, gates and
// refc, and the model then runs without them.
enum class Scope { model, step };

Parameters read_parameters(const std::string& path, Scope scope = Scope::model);
Parameters parse_parameters(std::istream& in, const std::string& name, Scope scope = Scope::model);
void write_parameters(std::ostream& out, const Parameters& parameters);

}  // namespace bietap
