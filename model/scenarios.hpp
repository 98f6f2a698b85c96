// Runs of the loop model that the benches and tests ask for
#pragma once

#include "loop_model.hpp"

#include <functional>
#include <memory>
#include <string>
#include <vector>

namespace bietap {

// A phase step with the logic's pins held as in lock (bench agreement)
struct StepSetup {
    int band = 1;
    double rate_mhz = 400;
    double vctrl = 0;
    double first_edge = 1e-9;
    double pd_en_at = 0;
    long step_cycle = 40;
    double step = 0;
    long cycles_after = 70;
    // Start from the vctrl at which the model itself settles near vctrl, not from vctrl,
    // and start_offset of line delay away from it
    bool settle = false;
    double start_offset = 0;
};

struct StepResponse {
    std::vector<double> errors;
    std::vector<double> before;   // the 10 cycles before the step
    double cycle0 = 0;            // c0 of the first cycle after the step
    double threshold = 0;         // c0 edges from here on count from cycle 0
    double start_vctrl = 0;
    bool diverged = false;
    double cpu_s = 0;
};

Reference step_reference(const StepSetup& setup);
StepResponse step_response(const Parameters& parameters, const StepSetup& setup);

// vctrl at the end of 400 cycles with the step's pins and pd_en and no step
double settled_vctrl(const Parameters& parameters, const StepSetup& setup);

// vctrl at which a band holds the rate with vctrl inside the inner thresholds, or NaN
double lock_vctrl(const Parameters& parameters, int band, double rate_mhz);

// -3 dB bandwidth of the first-order loop at the lock point, whose error
// shrinks by Kdl*Icp/C a cycle: f_bw = -ln(1 - Kdl*Icp/C) * fref / (2 pi),
// which is Kdl*Icp*fref/(2 pi C) while Kdl*Icp/C is small. Icp carries the
// pulse efficiency of the shortest measured lead. NaN where the band
// cannot lock inside its inner thresholds.
double bandwidth_mhz(const Parameters& parameters, int band, double rate_mhz);

// The same at a given vctrl, for a step-only file that has no inner thresholds
double bandwidth_at_mhz(const Parameters& parameters, int band, double rate_mhz, double vctrl);

using LogicFactory = std::function<std::unique_ptr<Logic>()>;

struct ColdStart {
    double rate_mhz = 0;
    int start_band = 0;
    bool locked = false;
    bool cal_fail = false;
    bool harmonic = false;
    double time = 0;       // from the release of rst_n, NaN if it never settled
    int band = 0;
    double vctrl = 0;
    double delay_over_period = 0;
};

ColdStart cold_start(const Parameters& parameters, const LogicFactory& make_logic, double rate_mhz, int start_band,
                     double limit = 10e-6);

// 250 and 500 MHz, and each band's inner-range ends and guard-window ends
// between them, a step either side
std::vector<double> cold_start_rates(const Parameters& parameters);

// Lock at a rate, then the line's delay drifts by a factor over a few
// microseconds with the outputs on; the result counts the times locked fell
// after the drift began, or -1 when the loop never locked
int drift_unlocks(const Parameters& parameters, const LogicFactory& make_logic, double rate_mhz, double factor);

// Lock, bypass, hold, reference stops high and low, stops just longer than
// the timeout, stops high around backstop, and a reset while locked, at one rate
struct LossAndModes {
    double rate_mhz = 0;
    double worst_flag = 0;         // last reference edge to los
    Pulse shortest;
    int stops = 0;
    int relocks = 0;               // times the loop was locked when a case began
    int cases = 0;
    int reset_band = -1;           // band locked in when rst_n was asserted
};

LossAndModes loss_and_modes(const Parameters& parameters, const LogicFactory& make_logic, double rate_mhz);

// Locked at first, stops low and high, and each return at second, then back at first
LossAndModes rate_returns(const Parameters& parameters, const LogicFactory& make_logic, double first, double second);

}  // namespace bietap
