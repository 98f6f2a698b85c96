// Unit tests of the loop model and the agreement metric: test_model CASES
#include "agreement.hpp"
#include "scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>

using namespace bietap;

namespace {

int passed = 0, failed = 0;
std::string cases;

void check(const std::string& name, bool good, const std::string& detail = "") {
    if (good) {
        ++passed;
        std::cout << "pass  " << name << "\n";
    } else {
        ++failed;
        std::cout << "FAIL  " << name << (detail.empty() ? "" : ": " + detail) << "\n";
    }
}

std::string show(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

void check_near(const std::string& name, double value, double expected, double tolerance) {
    check(name, std::fabs(value - expected) <= tolerance,
          "got " + show(value) + ", expected " + show(expected) + " +- " + show(tolerance));
}

// The error message when body throws, or "" when it does not
std::string error_of(const std::function<void()>& body) {
    try {
        body();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

void check_throws(const std::string& name, const std::function<void()>& body, const std::string& reason) {
    std::string message = error_of(body);
    check(name, !message.empty() && message.find(reason) != std::string::npos,
          message.empty() ? "did not throw" : "message: " + message);
}

Parameters first_order() { return read_parameters(cases + "/first_order.txt"); }

StepSetup lock_step(const Parameters& p) {
    StepSetup setup;
    setup.band = 1;
    setup.rate_mhz = 400;
    setup.vctrl = lock_vctrl(p, 1, 400);
    setup.pd_en_at = 1e-9 + 4.3 * 2.5e-9;
    setup.step_cycle = 40;
    setup.step = 2.5e-9 / 8;
    setup.cycles_after = 70;
    return setup;
}

void parameter_tests() {
    Parameters p = first_order();
    check("first_order.txt reads", p.corner == "test" && p.line.size() == 12);
    check_near("line delay interpolates in vctrl", p.delay(1, 400, 0.85) * 1e12, 2700, 1e-6);
    check_near("line delay between measured rates", p.delay(2, 450, 0.8) * 1e12, 3100, 1e-6);
    check_near("Kdl of the linear line", p.kdl(1, 400, 0.8) * 1e9, 4, 1e-9);
    check_near("lock vctrl of band 1 at 400 MHz", lock_vctrl(p, 1, 400), 0.8, 1e-9);
    check_near("lock vctrl of band 2 at 400 MHz", lock_vctrl(p, 2, 400), 0.65, 1e-9);
    check("band 3 holds 400 MHz only below the inner range", std::isnan(lock_vctrl(p, 3, 400)));
    check_near("preset time constant from below", p.preset_tau(true) * 1e9, 30 / std::log(80.0), 1e-9);

    std::ostringstream written;
    write_parameters(written, p);
    std::istringstream again(written.str());
    Parameters copy = parse_parameters(again, "copy");
    check_near("written file reads back", copy.delay(3, 300, 0.61) * 1e12, p.delay(3, 300, 0.61) * 1e12, 1e-3);

    check_throws("missing file fails", [] { read_parameters(cases + "/no_such_file.txt"); }, "cannot open");
    check_throws("garbled number fails", [] { read_parameters(cases + "/garbled_number.txt"); },
                 "filter_pf: field 1 '0.5e' is not a number");
    check_throws("unknown parameter fails", [] { read_parameters(cases + "/unknown_keyword.txt"); },
                 "unknown parameter 'filter_nf'");
    check_throws("missing parameter fails", [] { read_parameters(cases + "/missing_line.txt"); },
                 "no 'filter_pf' line");
    check_throws("wrong field count fails", [] { read_parameters(cases + "/field_count.txt"); },
                 "pump takes 3 fields, not 2");
    check_throws("bad tap map fails", [] { read_parameters(cases + "/bad_taps.txt"); }, "taps 'TTTTXTTTT'");
    check_throws("missing tuning curve fails", [] { read_parameters(cases + "/missing_band.txt"); },
                 "band 3 at 500 MHz has no line rows");
    check_throws("truncated file fails", [] { read_parameters(cases + "/truncated.txt"); }, "no '");
}

// A step of reference phase reaches c8 a period later, so the PFD sees it
// for one cycle. The correction it made, Kdl*Icp/C = 4 ns/V * 20 uA / 0.5 pF
// = 0.16 of the step, is then the error, and it shrinks by 0.84 each cycle.
void first_order_tests() {
    Parameters p = first_order();
    StepResponse response = step_response(p, lock_step(p));
    const auto& e = response.errors;
    check_near("first error is the T/8 step", e[0] * 1e12, -312.5, 0.5);
    check_near("the correction overshoots by Kdl*Icp/C of the step", e[1] / e[0], -0.16, 0.002);
    for (std::size_t k = 2; k <= 8; ++k)
        check_near("decay from cycle " + std::to_string(k - 1), e[k] / e[k - 1], 0.84, 0.002);
    check_near("settled error", e.back() * 1e12, 0, 0.01);
    check("the first-order loop converges", !response.diverged);
    check_near("bandwidth is -ln(0.84)*400 MHz/2pi", bandwidth_mhz(p, 1, 400), -std::log(0.84) * 400 / (2 * M_PI),
               0.05);

    // A pump mismatch leaves an offset of mismatch times overlap
    Parameters uneven = p;
    for (auto& point : uneven.pump) point.up *= 1.02;
    StepResponse offset = step_response(uneven, lock_step(uneven));
    check_near("2% UP excess over a 50 ps overlap settles at +0.98 ps", offset.errors.back() * 1e12, 50 * 0.02 / 1.02,
               0.02);

    // Half the UP current settles tens of picoseconds from D = T. After the
    // step the loop comes back to that error, which is no divergence, although
    // the late errors are larger than the early ones in absolute value.
    Parameters weak = p;
    for (auto& point : weak.pump) point.up *= 0.5;
    StepResponse away = step_response(weak, lock_step(weak));
    const auto& late = away.errors;
    check("half the UP current settles over 10 ps from D = T", late.back() * 1e12 < -10,
          "settled at " + show(late.back()));
    check("and comes back to it after the step", std::fabs(late.back() - late[late.size() - 10]) < 0.5e-12,
          "last ten from " + show(late[late.size() - 10]) + " to " + show(late.back()));
    check("a loop settled away from D = T is not taken as diverging", !away.diverged);
}

// The line follows vctrl through the bias block's poles, so the correction
// reaches the line later and the first cycles after the step see less of it
void bias_lag_tests() {
    Parameters p = first_order();
    StepResponse plain = step_response(p, lock_step(p));
    Parameters lagging = p;
    lagging.line_bias_delay = 1e-9;
    lagging.line_bias = 10e-9;
    lagging.line_bias2 = 3e-9;
    StepResponse slow = step_response(lagging, lock_step(lagging));
    check("a bias lag shrinks the first correction", slow.errors[1] > 0 && slow.errors[1] < 0.5 * plain.errors[1],
          "with the lag " + show(slow.errors[1]) + ", without " + show(plain.errors[1]));
    check("the lagging loop still converges", !slow.diverged && std::fabs(slow.errors.back()) < 1e-12);
}

// Pulses that deliver 75% of I*lead at T/8 and 90% at T/32 and below: the
// step's correction is 0.75*0.16 of it, and the small errors after it shrink
// by 1 - 0.9*0.16 a cycle
void pulse_charge_tests() {
    Parameters p = first_order();
    p.pulse.clear();
    for (double sign : {1.0, -1.0}) {
        p.pulse.push_back({0.8, sign * 312.5e-12, sign * 0.75 * 20e-6 * 312.5e-12});
        p.pulse.push_back({0.8, sign * 78.125e-12, sign * 0.9 * 20e-6 * 78.125e-12});
    }
    check_near("efficiency halfway between the rows", p.pulse_efficiency(-195.3125e-12), 0.825, 1e-9);
    check_near("efficiency below the shortest row", p.pulse_efficiency(1e-12), 0.9, 1e-9);
    check_near("efficiency beyond the longest row", p.pulse_efficiency(600e-12), 0.75, 1e-9);
    StepResponse response = step_response(p, lock_step(p));
    const auto& e = response.errors;
    check_near("a 75% pulse makes 0.75 of the correction", e[1] / e[0], -0.75 * 0.16, 0.002);
    for (std::size_t k = 3; k <= 6; ++k)
        check_near("small errors decay by 1 - 0.9*0.16 from cycle " + std::to_string(k - 1), e[k] / e[k - 1],
                   1 - 0.9 * 0.16, 0.002);
    check_near("bandwidth takes the short pulses' charge", bandwidth_mhz(p, 1, 400),
               -std::log(1 - 0.9 * 0.16) * 400 / (2 * M_PI), 0.05);

    std::ifstream file(cases + "/first_order.txt");
    std::stringstream text;
    text << file.rdbuf();
    std::string edited = text.str();
    edited.replace(edited.find("pulse 0.8 78.125 1.5625"), 23, "pulse 0.8 78.125 -1.5625");
    std::istringstream wrong_sign(edited);
    check_throws("a pulse charge against its lead fails", [&] { parse_parameters(wrong_sign, "wrong_sign"); },
                 "charge of its sign");

    std::string slow_reset = text.str();
    slow_reset.replace(slow_reset.find("pulse_limit_ns 2.5 0.35"), 23, "pulse_limit_ns 2.5 3.00");
    std::istringstream slow(slow_reset);
    check_throws("a limiter reset longer than its limit fails", [&] { parse_parameters(slow, "slow_reset"); },
                 "reset outlasts the limit");
}

void agreement_model_tests() {
    Parameters p = first_order();
    StepResponse base = step_response(p, lock_step(p));
    check_near("a model against itself scores 0%", agreement_pct(base.errors, base.errors), 0, 1e-12);

    Parameters twice = p;
    twice.capacitance /= 2;
    StepResponse fast = step_response(twice, lock_step(twice));
    double score = agreement_pct(fast.errors, base.errors);
    check("twice the bandwidth scores over 20%", score > 20, "scored " + show(score) + "%");

    // the bench compares four loop time constants after the step
    std::size_t cycles = cycles_after_step(bandwidth_mhz(p, 1, 400), 400);
    double short_score = agreement_pct(fast.errors, base.errors, 2, cycles - 1);
    check("twice the bandwidth scores over 20% over four time constants", short_score > 20,
          "scored " + show(short_score) + "% over cycles 2 to " + std::to_string(cycles - 1));

    Parameters swapped = p;
    swapped.pump_polarity = -1;
    StepResponse wrong = step_response(swapped, lock_step(swapped));
    check("a swapped pump sign diverges", wrong.diverged);
    check("the swapped loop's error grows", std::fabs(wrong.errors[20]) > std::fabs(wrong.errors[2]),
          "cycle 2 " + show(wrong.errors[2]) + ", cycle 20 " + show(wrong.errors[20]));
}

// With zero offsets the guard decodes the window between D = 0.8 T and 4/3 T
// The agreement bench measures only what a phase step reads, and the model
// settles at its own lock before the step
void step_scope_tests() {
    std::string path = cases + "/step_only.txt";
    check_throws("a step-only file is not a whole model", [&] { read_parameters(path); }, "no 'refc_ps' line");
    check_throws("a step-only file still needs the filter", [] { read_parameters(cases + "/missing_line.txt", Scope::step); },
                 "no 'filter_pf' line");
    Parameters step_only = read_parameters(path, Scope::step);
    Parameters whole = first_order();
    StepResponse a = step_response(step_only, lock_step(whole));
    StepResponse b = step_response(whole, lock_step(whole));
    double largest = 0;
    for (std::size_t k = 0; k < a.errors.size() && k < b.errors.size(); ++k)
        largest = std::max(largest, std::fabs(a.errors[k] - b.errors[k]));
    check("the step reads nothing that a step-only file leaves out",
          a.errors.size() == b.errors.size() && largest < 1e-15, "differs by " + show(largest * 1e12) + " ps");

    StepSetup off = lock_step(whole);
    off.vctrl += 0.005;
    StepResponse unsettled = step_response(whole, off);
    off.settle = true;
    StepResponse settled = step_response(whole, off);
    check_near("a start 5 mV off lock settles back to it", settled.start_vctrl, 0.8, 1e-4);
    check("a start 5 mV off lock is still off before the step", std::fabs(unsettled.before.front()) > 0.1e-12,
          "error " + show(unsettled.before.front() * 1e12) + " ps");
    check("a settled start is settled before the step", std::fabs(settled.before.front()) < 0.01e-12,
          "error " + show(settled.before.front() * 1e12) + " ps");
    off.start_offset = 20e-12;
    StepResponse offset = step_response(whole, off);
    check_near("a start offset of 20 ps is 5 mV on a 4 ns/V line", offset.start_vctrl, 0.805, 1e-4);
}

void guard_tests() {
    Parameters p = first_order();
    auto code_at = [&](double ratio) {
        Pins pins;
        pins.band = 1;
        pins.preset = false;
        HeldLogic logic(pins);
        double v = 0.8 + (ratio - 1) * 2.5 / 4;
        Model model(p, logic, v);
        Reference reference(1e-9);
        reference.run(400, 30);
        model.set_reference(reference.edges());
        model.run(60e-9);
        const Sense& s = model.sense();
        bool above = s.q1 || s.q2 || s.q3;
        return above ? 'a' : (s.q5 && s.q6 ? 'w' : 'b');
    };
    check("D = 0.79 T reads below", code_at(0.79) == 'b');
    check("D = 0.81 T reads the window", code_at(0.81) == 'w');
    check("D = T reads the window", code_at(1.0) == 'w');
    check("D = 1.32 T reads the window", code_at(1.32) == 'w');
    check("D = 1.34 T reads above", code_at(1.34) == 'a');
}

// Output gates around a stop of the reference, at lock with the PFD off so
// that D = T exactly. Tap k rises 800 ps + kT/8 after the reference and its
// output 150 ps later; refc follows the reference by 100 ps, the detector
// decides after 10.5 ns, raises backstop 21 ns after the last refc edge, and
// backstop reaches out 250 ps later.
struct GateRun {
    std::vector<OutputEdge> edges;
    std::vector<LosFlag> flags;
    double last_rise = 0, back = 0, shortest = 0;
    bool backstop_late = false;
};

constexpr double gate_period = 2.5e-9;

GateRun gate_run(const Parameters& p, bool high, double gap) {
    Pins pins;
    pins.band = 1;
    pins.preset = false;
    pins.en_tap = true;
    HeldLogic logic(pins);
    Model model(p, logic, 0.8);
    model.record_outputs = true;
    Reference reference(1e-9);
    reference.run(400, 40);
    GateRun run;
    run.last_rise = reference.next_rise() - gate_period;
    reference.stop(high, gap);
    run.back = reference.next_rise();
    reference.run(400, 30);
    model.set_reference(reference.edges());
    model.at(run.back - 2e-9, [&] { run.backstop_late = model.backstop(); });
    model.run(reference.edges().back().time + 5e-9);
    run.edges = model.output_edges;
    run.flags = model.los_flags;
    run.shortest = model.shortest().fraction;
    return run;
}

double tap_rise(int output, double reference) { return reference + 800e-12 + output * gate_period / 8; }

// Pulses of one output as (rise, fall)
std::vector<std::pair<double, double>> pulses_of(const GateRun& run, int output) {
    std::vector<std::pair<double, double>> pulses;
    double rise = -1;
    for (const auto& edge : run.edges) {
        if (edge.output != output) continue;
        if (edge.level) rise = edge.time;
        else if (rise >= 0) pulses.push_back({rise, edge.time}), rise = -1;
    }
    return pulses;
}

// Whole pulses of one output that start after the return, before the first missing one
int passed_after(const GateRun& run, int output) {
    int count = 0;
    for (const auto& [rise, fall] : pulses_of(run, output)) {
        if (rise < run.back) continue;
        if (std::fabs(rise - (tap_rise(output, run.back + count * gate_period) + 150e-12)) > 1e-12) break;
        if (std::fabs(fall - rise - gate_period / 2) > 1e-12) return -1;
        ++count;
    }
    return count;
}

void gate_tests() {
    Parameters p = first_order();

    // A reference that stops low leaves every output low, and on its return
    // each gate passes gate_edges whole pulses before the retimed los closes it
    GateRun low = gate_run(p, false, 60e-9);
    check("a stop low is flagged once", low.flags.size() == 1);
    check("a stop low raises no backstop", !low.backstop_late);
    bool quiet = true, whole = true;
    for (const auto& edge : low.edges)
        if (edge.time > tap_rise(8, low.last_rise) + gate_period && edge.time < low.back) quiet = false;
    for (int k = 1; k <= 8; ++k) {
        int count = passed_after(low, k);
        if (count != 2) whole = false, check("out" + std::to_string(k) + " passes 2 pulses after a stop low", false,
                                             "passed " + std::to_string(count));
    }
    check("outputs stay low while the reference is stopped low", quiet);
    check("each output passes 2 whole pulses after a stop low, then closes", whole);
    check("no pulse under 40% around a stop low", low.shortest >= 0.4, show(low.shortest * 100) + "%");

    // One that stops high keeps its outputs high through los, until backstop
    // clears each path at 21.25 ns after the last refc edge
    GateRun high = gate_run(p, true, 60e-9);
    bool cleared = true;
    std::string detail;
    for (int k = 1; k <= 8; ++k) {
        auto pulses = pulses_of(high, k);
        auto last = std::find_if(pulses.begin(), pulses.end(), [&](const auto& pulse) {
            return std::fabs(pulse.first - (tap_rise(k, high.last_rise) + 150e-12)) < 1e-12;
        });
        double expected = high.last_rise + 100e-12 + 21e-9 + 250e-12;
        if (last == pulses.end() || std::fabs(last->second - expected) > 1e-12) {
            cleared = false;
            detail = "out" + std::to_string(k) + (last == pulses.end() ? " has no last pulse"
                                                    : " falls at " + show((last->second - high.last_rise) * 1e9) + " ns");
        }
    }
    check("backstop closes outputs stopped high 21.35 ns after the last edge", cleared, detail);
    check("a stop high raises backstop", high.backstop_late);
    check("a stop high is flagged before backstop", high.flags.size() == 1 &&
          high.flags[0].flag - high.last_rise < 12e-9);
    bool shut = true;
    for (int k = 1; k <= 8; ++k)
        for (const auto& [rise, fall] : pulses_of(high, k))
            if (rise > high.back - gate_period && rise < high.back + 2 * gate_period) shut = false;
    check("a gate cleared by backstop stays closed on the return", shut);
    check("no pulse under 40% around a stop high", high.shortest >= 0.4, show(high.shortest * 100) + "%");

    // A stop high between the timeout and backstop: los does not cut the
    // running pulse, which ends on the returning falling edge, and one more
    // whole pulse passes before the gate closes
    GateRun brief = gate_run(p, true, 15e-9);
    bool kept = true, one = true;
    for (int k = 1; k <= 8; ++k) {
        auto pulses = pulses_of(brief, k);
        double fall = tap_rise(k, brief.back) - gate_period / 2 + 150e-12;
        if (std::none_of(pulses.begin(), pulses.end(), [&](const auto& pulse) {
                return std::fabs(pulse.first - (tap_rise(k, brief.last_rise) + 150e-12)) < 1e-12 &&
                       std::fabs(pulse.second - fall) < 1e-12;
            }))
            kept = false;
        if (passed_after(brief, k) != 1) one = false;
    }
    check("los leaves a pulse running until the returning falling edge", kept);
    check("one whole pulse passes after that return, then the gate closes", one);
    check("no pulse under 40% around a stop shorter than backstop", brief.shortest >= 0.4,
          show(brief.shortest * 100) + "%");

    // A returning falling edge that races backstop: each output falls at the
    // earlier of its tap's fall and backstop's clear
    bool earlier = true;
    double shortest = 1e9;
    for (double gap = 20.5e-9; gap <= 24e-9; gap += 37e-12) {
        GateRun race = gate_run(p, true, gap);
        shortest = std::min(shortest, race.shortest);
        for (int k = 1; k <= 8; ++k) {
            auto pulses = pulses_of(race, k);
            auto last = std::find_if(pulses.begin(), pulses.end(), [&](const auto& pulse) {
                return std::fabs(pulse.first - (tap_rise(k, race.last_rise) + 150e-12)) < 1e-12;
            });
            double tap_fall = tap_rise(k, race.back) - gate_period / 2 + 150e-12;
            // backstop rises only if the returning falling edge comes after it
            double clear = gap - gate_period / 2 > 21e-9 ? race.last_rise + 100e-12 + 21e-9 + 250e-12 : tap_fall;
            if (last == pulses.end() || std::fabs(last->second - std::min(tap_fall, clear)) > 1e-12) {
                earlier = false;
                detail = "gap " + show(gap * 1e9) + " ns, out" + std::to_string(k);
            }
        }
    }
    check("a return racing backstop ends each pulse at the earlier of the two", earlier, detail);
    check("no pulse under 40% where a return races backstop", shortest >= 0.4, show(shortest * 100) + "%");

    // backstop must come after los
    std::ifstream file(cases + "/first_order.txt");
    std::stringstream text;
    text << file.rdbuf();
    std::string edited = text.str();
    edited.replace(edited.find("backstop 400 21"), 15, "backstop 400 10.8");
    std::istringstream early(edited);
    check_throws("a backstop before los fails", [&] { parse_parameters(early, "early"); },
                 "backstop at 400 MHz comes before los");
}

// pulse_limit at lock with the PFD on (2.5 ns limit, 20 uA into 0.5 pF, so the
// charge of t_lim moves vctrl by 0.1 V). One reference edge comes late by
// extra, so UP runs alone for extra before c0 answers it. A stop leaves UP
// alone until los freezes the pump 10.9 ns after the last edge.
struct LimitRun {
    double before = 0, after = 0;
    bool limited = false;
};

LimitRun limit_run(const Parameters& p, double extra, bool stop) {
    Pins pins;
    pins.band = 1;
    pins.preset = false;
    pins.pd_en = true;
    HeldLogic logic(pins);
    Model model(p, logic, 0.8);
    Reference reference(1e-9);
    reference.run(400, 20);
    double last = reference.next_rise() - gate_period;
    reference.stop(false, stop ? 60e-9 : gate_period + extra);
    double back = reference.next_rise();
    reference.run(400, 10);
    model.set_reference(reference.edges());
    LimitRun run;
    model.at(last - 0.5e-9, [&] { run.before = model.vctrl(); });
    if (stop) {
        model.at(last + 30e-9, [&] { run.after = model.vctrl(), run.limited = model.limited(); });
    } else {
        model.at(back + 2e-9, [&] { run.after = model.vctrl(), run.limited = model.limited(); });
    }
    model.run(back + 3e-9);
    return run;
}

void limit_tests() {
    Parameters p = first_order();
    Parameters open = p;
    open.limit_time = 1;
    const double charge_v = 20e-6 * 2.5e-9 / 0.5e-12;

    LimitRun late = limit_run(p, 3.5e-9, false);
    LimitRun late_open = limit_run(open, 3.5e-9, false);
    check_near("a 3.5 ns pulse delivers the charge of t_lim", late.after - late.before, charge_v, 1e-3);
    check("without the limit the same pulse delivers 3.5 ns of charge", late_open.after - late_open.before > 0.138,
          show(late_open.after - late_open.before) + " V");
    check("long falls once the late pulse has ended", !late.limited);

    LimitRun brief = limit_run(p, 2e-9, false);
    LimitRun brief_open = limit_run(open, 2e-9, false);
    check_near("a 2 ns pulse delivers its own charge", brief.after - brief.before, 20e-6 * 2e-9 / 0.5e-12, 1e-3);
    check_near("a pulse shorter than t_lim is untouched", brief.after - brief.before,
               brief_open.after - brief_open.before, 1e-9);

    LimitRun stop = limit_run(p, 0, true);
    LimitRun stop_open = limit_run(open, 0, true);
    check("a stop leaves vctrl within the charge of t_lim",
          stop.after - stop.before <= charge_v + 1e-3 && stop.after - stop.before >= charge_v - 1e-3,
          "moved " + show(stop.after - stop.before) + " V");
    check("long holds through the stop", stop.limited);
    check("without the limit a stop moves vctrl until los", stop_open.after - stop_open.before > 2 * charge_v,
          "moved " + show(stop_open.after - stop_open.before) + " V");
}

// Pulses at a return at another rate, PFD off, D = 2.5 ns. Every output is a
// delayed copy of the reference, so each pulse is half of its own reference cycle.
double rate_return_shortest(const Parameters& p, double first, double second, bool high) {
    Pins pins;
    pins.band = 1;
    pins.preset = false;
    pins.en_tap = true;
    HeldLogic logic(pins);
    Model model(p, logic, 0.8);
    Reference reference(1e-9);
    reference.run(first, 40);
    reference.stop(high, 60e-9);
    reference.run(second, 40);
    model.set_reference(reference.edges());
    model.run(reference.edges().back().time + 5e-9);
    return model.shortest().fraction;
}

// The logic's rule for pd_en: rst_n and los drop it at once, and with no clock
// here it stays low
class DroppingLogic : public Logic {
public:
    explicit DroppingLogic(const Pins& pins) : held(pins) {}
    void asynchronous(bool rst_n, bool los) override {
        if (!rst_n || los) held.pd_en = false;
    }
    void clock(const Sense&, const RegisterWrite*) override {}
    Pins pins() const override { return held; }

    Pins held;
};

// Locked at 400 MHz with D = T, a stop low of 60 ns, and a return at 250 MHz,
// where each cycle would give 1.5 ns of UP (60 mV) once los has fallen
struct ReturnRun {
    double at_los = 0, at_end = 0;
    bool los_fell = false;
};

ReturnRun pfd_return_run(const Parameters& p, Logic& logic) {
    Model model(p, logic, 0.8);
    Reference reference(1e-9);
    reference.run(400, 40);
    double last = reference.next_rise() - gate_period;
    reference.stop(false, 60e-9);
    double back = reference.next_rise();
    reference.run(250, 20);
    model.set_reference(reference.edges());
    ReturnRun run;
    model.at(last + 20e-9, [&] { run.at_los = model.vctrl(); });
    model.at(back + 19 * 4e-9, [&] { run.at_end = model.vctrl(), run.los_fell = !model.los(); });
    model.run(back + 20 * 4e-9);
    return run;
}

void rate_return_tests() {
    Parameters p = first_order();
    for (auto [first, second] : {std::pair{250.0, 500.0}, std::pair{500.0, 250.0}})
        for (bool high : {false, true}) {
            std::string name = (high ? "a stop high" : "a stop low") + std::string(" at ") + show(first) +
                               " MHz and a return at " + show(second) + " MHz";
            check_near(name + " gives 50% pulses", rate_return_shortest(p, first, second, high), 0.5, 1e-6);
        }

    Pins pins;
    pins.band = 1;
    pins.preset = false;
    pins.pd_en = true;
    pins.en_tap = true;
    DroppingLogic dropping(pins);
    HeldLogic held(pins);
    ReturnRun reset = pfd_return_run(p, dropping);
    ReturnRun running = pfd_return_run(p, held);
    check("los has fallen by the end of the return", reset.los_fell && running.los_fell);
    check("pd_en dropped by los", !dropping.held.pd_en);
    check_near("with pd_en dropped by los, vctrl holds through the return", reset.at_end - reset.at_los, 0, 1e-9);
    check("with pd_en kept, the return at 250 MHz pumps vctrl up", running.at_end - running.at_los > 0.1,
          "moved " + show(running.at_end - running.at_los) + " V");
}

void metric_tests() {
    std::vector<double> transistor(61), model(61);
    for (std::size_t k = 0; k < 61; ++k) transistor[k] = model[k] = -300 * std::pow(0.8, static_cast<double>(k));

    // known answer: the largest transistor error in cycles 2 to 60 is cycle 2's
    auto worse = model;
    worse[10] += 0.1 * std::fabs(transistor[2]);
    check_near("one cycle off by 10% of cycle 2", agreement_pct(worse, transistor), 10, 1e-9);
    check_near("cycles 0 and 1 are left out", agreement_pct(
        [&] { auto m = model; m[0] += 1000; m[1] -= 1000; return m; }(), transistor), 0, 1e-12);

    // both orders: the worse difference early or late, model above or below
    auto early = model, late = model;
    early[3] += 0.05 * std::fabs(transistor[2]);
    early[50] -= 0.02 * std::fabs(transistor[2]);
    late[3] -= 0.02 * std::fabs(transistor[2]);
    late[50] += 0.05 * std::fabs(transistor[2]);
    check_near("worst difference early", agreement_pct(early, transistor), 5, 1e-9);
    check_near("worst difference late", agreement_pct(late, transistor), 5, 1e-9);

    // both orders of the largest transistor error
    std::vector<double> rising(61, 0), falling(61, 0), zero(61, 0);
    for (std::size_t k = 2; k <= 60; ++k) {
        rising[k] = static_cast<double>(k);
        falling[k] = static_cast<double>(62 - k);
    }
    check_near("largest transistor error last", agreement_pct(zero, rising), 100, 1e-9);
    check_near("largest transistor error first", agreement_pct(zero, falling), 100, 1e-9);

    // a static offset is no difference in the response, and the raw figure sees it
    auto offset = model;
    for (double& e : offset) e += 0.2 * std::fabs(transistor[2]);
    check_near("a static offset alone scores 0% on the response",
               response_agreement_pct(offset, 0.2 * std::fabs(transistor[2]), transistor, 0), 0, 1e-9);
    check_near("the raw figure counts the offset", agreement_pct(offset, transistor), 20, 1e-9);

    // four time constants of a loop whose error shrinks by 1/e in 10 cycles end at cycle 40
    check("four time constants of 10 cycles end at cycle 40", cycles_after_step(400 / (2 * M_PI * 10), 400) == 41);
    check("a slower loop runs longer", cycles_after_step(400 / (2 * M_PI * 12.5), 400) == 51);
    check_throws("no bandwidth fails", [] { cycles_after_step(0, 400); }, "positive bandwidth");
    check_throws("a bandwidth that is not a number fails", [] { cycles_after_step(NAN, 400); }, "positive bandwidth");
    check_throws("a window that starts after it ends fails", [&] { agreement_pct(model, transistor, 2, 1); },
                 "first compared cycle");

    check_throws("too few cycles fails", [&] { agreement_pct(std::vector<double>(60), transistor); }, "need 61");
    check_throws("zero transistor error fails", [&] { agreement_pct(zero, zero); }, "zero in every compared cycle");
    check_throws("non-finite error fails", [&] {
        auto m = model;
        m[30] = NAN;
        agreement_pct(m, transistor);
    }, "cycle 30 has no finite error");

    // error files
    auto good = read_errors(cases + "/errors_good.txt");
    check("error file reads", good.size() == 70);
    check_near("error file in ps", good[1] * 1e12, -252, 1e-9);
    check_throws("garbled error file fails", [] { read_errors(cases + "/errors_garbled.txt"); },
                 "'-2.1.5' is not a number");
    check_throws("error file with a missing cycle fails", [] { read_errors(cases + "/errors_gap.txt"); },
                 "cycle '13' where 12 comes next");
    check_throws("missing error file fails", [] { read_errors(cases + "/no_such_errors.txt"); }, "cannot open");
    check_throws("short error file fails the metric",
                 [] { agreement_pct(read_errors(cases + "/errors_short.txt"), read_errors(cases + "/errors_good.txt")); },
                 "need 61");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_model CASES\n";
        return 2;
    }
    cases = argv[1];
    try {
        parameter_tests();
        first_order_tests();
        bias_lag_tests();
        pulse_charge_tests();
        agreement_model_tests();
        guard_tests();
        step_scope_tests();
        gate_tests();
        limit_tests();
        rate_return_tests();
        metric_tests();
    } catch (const std::exception& error) {
        check("tests ran to the end", false, error.what());
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
