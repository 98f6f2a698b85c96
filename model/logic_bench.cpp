// logic_bench: bietap_control closed around the loop model at each corner, checked on every cycle
#include "control_logic.hpp"
#include "scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <iostream>
#include <limits>
#include <memory>
#include <string>
#include <vector>

using namespace bietap;

namespace {

constexpr double ns = 1e-9, us = 1e-6, ps = 1e-12;
constexpr double infinity = std::numeric_limits<double>::infinity();

constexpr double locked_error = 30e-12;
constexpr double cold_start_limit = 5e-6;
constexpr double reset_span = 0.3e-6;
constexpr double minimum_pulse = 0.4;

constexpr int reg_ctrl = 0, reg_status = 1, reg_settle = 2, reg_lockcnt = 3;
constexpr int ctrl_reset = 0x11, settle_reset = 12, lockcnt_reset = 16;
constexpr int los_seen_bit = 1 << 2;

enum State { idle = 0, preset_state = 1, read_state = 2, settle_state = 3, confirm_state = 4, locked_state = 5,
             fail_state = 6, disable_state = 7 };

bool searching(int state) { return state >= preset_state && state <= confirm_state; }

std::string format(const char* pattern, double a, double b = 0, double c = 0) {
    char text[160];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

int state_of(ControlLogic& logic) { return logic.read(reg_status) >> 5; }

// Results over every case of every corner
struct Tally {
    int cases = 0, failures = 0;
    std::vector<std::string> misses;
};

// One run of the logic around the model, with the checks that hold in every case
class Case {
public:
    Case(Tally& tally, std::string case_name, const Parameters& parameters, double rate_mhz, double vctrl = 0.0)
        : name(std::move(case_name)), tally_(tally), p(parameters), model(p, logic, vctrl), rate(rate_mhz),
          period(1e-6 / rate_mhz) {
        logic.watch = [this](bool clocked) { watch(clocked); };
        last_ = logic.pins();
    }

    Case(const Case&) = delete;
    Case& operator=(const Case&) = delete;

    ~Case() {
        if (!finished_) finish();
    }

    // rst_n from time zero until three clocks have passed, so the sequencer has seen its reset
    // and its outputs are no longer only the simulator's. A write two clocks after the release
    // reaches CTRL before the sequencer starts.
    void start() {
        model.set_reference(reference.edges());
        model.reset(true);
        wait_for([&] { return logic.clocks >= 3; }, 6 * clock_period());
        run_for(clock_period() / 2);
        model.reset(false);
        released = model.now();
        armed_ = true;
        last_ = logic.pins();
        run_clocks(2);
    }

    void run_to(double time) {
        if (time > model.now()) model.run(time);
    }

    void run_for(double span) { run_to(model.now() + span); }

    void run_clocks(long count) {
        long target = logic.clocks + count;
        wait_for([&] { return logic.clocks >= target; }, model.now() + (count + 2) * clock_period());
    }

    // Runs a clock period at a time until condition holds or the time limit passes
    bool wait_for(const std::function<bool()>& condition, double limit) {
        while (model.now() < limit) {
            run_to(std::min(model.now() + clock_period(), limit));
            if (condition()) return true;
        }
        return condition();
    }

    bool wait_locked(double limit) {
        return wait_for([&] { return model.pins().locked; }, limit);
    }

    void write(int address, int data) { model.write(address, data); }

    double clock_period() const { return 8 * period; }

    void check(const std::string& what, bool good, const std::string& detail = "") {
        if (good) return;
        for (const auto& failed : failed_)
            if (failed == what) return;
        failed_.push_back(what);
        std::string text = name + ": " + what + (detail.empty() ? "" : " (" + detail + ")");
        tally_.misses.push_back(text);
        ++tally_.failures;
    }

    // Whenever locked is high the phase error stays under 30 ps
    void finish() {
        finished_ = true;
        ++tally_.cases;
        const auto& changes = model.locked_changes;
        const auto& c8 = model.c8_rises;
        std::size_t next = 0;
        bool locked = false;
        for (double c0 : model.c0_rises) {
            while (next < changes.size() && changes[next].first <= c0) locked = changes[next++].second;
            if (!locked) continue;
            auto after = std::lower_bound(c8.begin(), c8.end(), c0);
            double error = infinity;
            if (after != c8.end()) error = *after - c0;
            if (after != c8.begin() && std::fabs(*(after - 1) - c0) < std::fabs(error)) error = *(after - 1) - c0;
            if (std::fabs(error) >= locked_error) {
                check("phase error under 30 ps while locked", false,
                      format("%.1f ps at %.3f us", error / ps, c0 / us));
                break;
            }
        }
        std::fprintf(stderr, "%-44s %s\n", name.c_str(), failed_.empty() ? "pass" : "MISS");
    }

    // Times locked rose and fell, and the bands each search step preset
    std::vector<double> lock_rises, lock_falls;
    std::vector<std::pair<double, int>> releases;
    std::vector<int> bands;
    bool ever_enabled = false;
    double last_clock = 0;
    double last_move = 0;
    double released = 0;

    const std::string name;

private:
    // Checks after every clock and every asynchronous event
    void watch(bool clocked) {
        if (!armed_) return;
        double now = model.now();
        Pins pins = logic.pins();
        int state = state_of(logic);
        bool enabled = pins.en_tap || pins.en_ref;
        bool was_enabled = last_.en_tap || last_.en_ref;
        double closed = closed_since_ == infinity ? 0 : now - closed_since_;
        double wait = 2 * clock_period() * (1 - 1e-6);

        check("en_tap and en_ref never high together", !(pins.en_tap && pins.en_ref));
        check("outputs enabled only while locked", !enabled || pins.locked,
              format("at %.3f us", now / us));
        check("preset and pd_en never high together", !(pins.preset && pins.pd_en));
        check("hold low during a search", !(pins.hold && searching(state)), format("at %.3f us", now / us));
        check("hold rises only when locked", !(pins.hold && !last_.hold && !pins.locked));
        check("cal_fail keeps the outputs off", !(pins.cal_fail && (enabled || pins.locked)));

        // Band, preset and a rising pd_en wait two clk_div8 cycles behind closed gates. pd_en
        // falls at once under rst_n or los and stays low until the sequencer has reset.
        bool halted = model.reset_asserted() || model.los();
        if (halted) reset_pending_ = true;
        else if (state == idle) reset_pending_ = false;
        check("pd_en low under rst_n and los", !(halted && pins.pd_en), format("at %.3f us", now / us));
        check("pd_en stays low until the sequencer has reset", !(pins.pd_en && !last_.pd_en && reset_pending_),
              format("at %.3f us", now / us));
        bool halt_drop = halted && last_.pd_en && !pins.pd_en && pins.band == last_.band && pins.preset == last_.preset;
        bool analog = pins.band != last_.band || pins.preset != last_.preset || pins.pd_en != last_.pd_en;
        if (analog) last_move = now;
        if (analog && !halt_drop)
            check("band, preset and pd_en change two cycles after the enables drop",
                  !enabled && !was_enabled && closed_since_ != infinity && closed >= wait,
                  format("%.1f ns after the enables dropped, at %.3f us", closed / ns, now / us));
        if (enabled && !was_enabled)
            check("an enable rises two cycles after both are low", closed_since_ != infinity && closed >= wait,
                  format("%.1f ns after both were low, at %.3f us", closed / ns, now / us));

        if (enabled) closed_since_ = infinity;
        else if (was_enabled || closed_since_ == infinity) closed_since_ = now;
        if (enabled) ever_enabled = true;

        if (pins.locked && !last_.locked) lock_rises.push_back(now);
        if (!pins.locked && last_.locked) lock_falls.push_back(now);
        if (pins.pd_en && !last_.pd_en) releases.push_back({now, pins.band});
        if (clocked) last_clock = now;
        if (clocked && state == preset_state && (bands.empty() || bands.back() != pins.band || last_state_ != preset_state))
            bands.push_back(pins.band);
        last_state_ = state;
        last_ = pins;
    }

    std::vector<std::string> failed_;
    Tally& tally_;
    Pins last_;
    double closed_since_ = 0;
    int last_state_ = idle;
    bool reset_pending_ = false;
    bool finished_ = false;
    bool armed_ = false;

public:
    Parameters p;
    ControlLogic logic;
    Model model;
    Reference reference{5e-9};
    const double rate, period;
};

long cycles_in(double seconds, double rate_mhz) { return static_cast<long>(std::ceil(seconds * rate_mhz * 1e6)); }

std::string band_list(const std::vector<int>& bands) {
    std::string text;
    for (int band : bands) text += std::to_string(band);
    return text;
}

std::string rate_name(double rate_mhz) { return format("%.1fMHz", rate_mhz); }

// Rate at which a band's delay at vctrl is ratio periods
double rate_for(const Parameters& p, int band, double vctrl, double ratio) {
    double rate = 400;
    for (int step = 0; step < 40; ++step) rate = std::clamp(ratio * 1e-6 / p.delay(band, rate, vctrl), 50.0, 2000.0);
    return rate;
}

// Guard reading at vmid for a line delay of ratio periods, as the model's guard
// samples it with its measured offsets; 0 below, 1 window, 2 above
int guard_reading(const Parameters& p, double rate_mhz, double ratio) {
    double period = 1e-6 / rate_mhz;
    GuardOffsets offsets = p.guard_at(rate_mhz);
    auto high = [&](int tap) {
        double rise = tap * ratio / 8 * period, fall = rise + period / 2;
        double last_rise = rise - std::ceil((rise - offsets.rise) / period) * period;
        double last_fall = fall - std::ceil((fall - offsets.fall) / period) * period;
        return last_rise > last_fall;
    };
    if (high(1) || high(2) || high(3)) return 2;
    return high(5) && high(6) ? 1 : 0;
}

// Cold start from a start band

void cold_start_case(Tally& tally, const Parameters& p, double rate, int band) {
    Case c(tally, p.corner + "/cold_start/" + rate_name(rate) + "/band" + std::to_string(band), p, rate);
    c.reference.run(rate, cycles_in(reset_span + cold_start_limit + 2 * us, rate));
    c.start();
    c.write(reg_ctrl, ctrl::enable | ctrl::band(band));
    bool locked = c.wait_locked(c.released + cold_start_limit);
    c.check("locked within 5 us of the release", locked, format("cal_fail %.0f, band %.0f", c.model.pins().cal_fail,
                                                                 c.model.pins().band));
    c.check("search starts in the start band", !c.bands.empty() && c.bands.front() == band);
    if (!locked) return;
    c.run_for(1 * us);
    c.check("stays locked", c.model.pins().locked && c.lock_falls.empty());
    double ratio = c.model.line_delay() / c.period;
    c.check("locks at one period, not a harmonic", std::fabs(ratio - 1) < 0.1, format("D/T %.3f", ratio));
}

// A rate outside every band, from the fast end and from the slow end

void unreachable_case(Tally& tally, const Parameters& p, double rate, int band) {
    Case c(tally, p.corner + "/unreachable/" + rate_name(rate) + "/band" + std::to_string(band), p, rate);
    c.reference.run(rate, cycles_in(reset_span + 10 * us, rate));
    c.start();
    c.write(reg_ctrl, ctrl::enable | ctrl::band(band));
    bool failed = c.wait_for([&] { return c.model.pins().cal_fail; }, c.released + 8 * us);
    c.check("cal_fail set", failed);
    c.run_for(1 * us);
    const Pins& pins = c.model.pins();
    c.check("cal_fail holds with preset high and pd_en low", pins.cal_fail && pins.preset && !pins.pd_en);
    c.check("STATUS reads the failed state", state_of(c.logic) == fail_state && (c.logic.read(reg_status) & 2));
    c.check("never locked", c.lock_rises.empty());
    c.check("outputs never enabled", !c.ever_enabled);
    c.check("no output pulse", c.model.shortest().fraction > 1e8);
}

// Loss of the reference while locked, and its return

void loss_case(Tally& tally, const Parameters& p, double rate, bool high) {
    const double gap = 200 * ns, stop_at = 6 * us;
    Case c(tally, p.corner + "/loss/" + rate_name(rate) + (high ? "/stop_high" : "/stop_low"), p, rate);
    c.reference.run(rate, cycles_in(stop_at, rate));
    double last_edge = c.reference.next_rise() - c.period;
    c.reference.stop(high, gap);
    c.reference.run(rate, cycles_in(8 * us, rate));
    c.start();
    c.check("locked before the stop", c.wait_locked(c.released + cold_start_limit));

    c.run_to(last_edge + gap / 2);
    const Pins& pins = c.model.pins();
    c.check("los flagged during the stop", c.model.los());
    c.check("locked and the enables drop with los", !pins.locked && !pins.en_tap && !pins.en_ref);
    bool flagged = !c.model.los_flags.empty() && c.model.los_flags.back().flag - last_edge < 20 * ns;
    c.check("los within 20 ns of the last edge", flagged);

    double back = last_edge + gap;
    c.run_to(back);
    c.check("relocked within 5 us of the return", c.wait_locked(back + cold_start_limit));
    c.check("STATUS shows los_seen", c.logic.read(reg_status) & los_seen_bit);
    c.run_for(1 * us);
}

// Hold in lock across a stop of the reference

void hold_stop_case(Tally& tally, const Parameters& p, double rate) {
    const double gap = 200 * ns, stop_at = 7 * us;
    Case c(tally, p.corner + "/hold_across_stop/" + rate_name(rate), p, rate);
    c.reference.run(rate, cycles_in(stop_at, rate));
    double last_edge = c.reference.next_rise() - c.period;
    c.reference.stop(true, gap);
    c.reference.run(rate, cycles_in(8 * us, rate));
    c.start();
    c.check("locked before hold", c.wait_locked(c.released + cold_start_limit));

    c.write(reg_ctrl, ctrl::enable | ctrl::mode_hold | ctrl::band(1));
    c.run_clocks(2);
    c.check("hold rises in lock", c.model.pins().hold && c.model.pins().en_tap);
    double before = c.model.vctrl();
    c.run_for(1 * us);
    c.check("hold freezes vctrl", std::fabs(c.model.vctrl() - before) < 1e-6,
            format("moved %.3f mV", (c.model.vctrl() - before) / 1e-3));

    c.run_to(last_edge + gap / 2);
    // los freezes the pump itself, so hold waits for the sequencer's reset after the return
    c.check("hold kept through los", c.model.los() && c.model.pins().hold);
    double back = last_edge + gap;
    c.run_to(back);
    c.check("relocked after the return", c.wait_locked(back + cold_start_limit));
    c.run_clocks(2);
    c.check("hold returns once locked", c.model.pins().hold);
    c.run_for(1 * us);
}

// Hold written before the search ends, then a relock while held

void hold_search_case(Tally& tally, const Parameters& p, double rate) {
    Case c(tally, p.corner + "/hold_during_search/" + rate_name(rate), p, rate);
    c.reference.run(rate, cycles_in(reset_span + 16 * us, rate));
    c.start();
    c.write(reg_ctrl, ctrl::enable | ctrl::mode_hold | ctrl::band(1));
    c.run_clocks(8);
    c.check("hold written during the search", searching(state_of(c.logic)) && !c.model.pins().hold);
    c.check("locked with hold set", c.wait_locked(c.released + cold_start_limit));
    c.run_clocks(2);
    c.check("hold rises once locked", c.model.pins().hold);
    c.run_for(1 * us);

    double relock_at = c.model.now();
    c.write(reg_ctrl, ctrl::enable | ctrl::mode_hold | ctrl::band(1) | ctrl::relock);
    c.run_clocks(4);
    c.check("relock drops lock and hold", !c.model.pins().locked && !c.model.pins().hold);
    c.check("relocked with hold set", c.wait_locked(relock_at + cold_start_limit));
    c.run_for(1 * us);
}

// rst_n while locked away from the reset band, in the middle of a clk_div8 cycle or just
// before its edge. The rate is one that band 3, 2 or 0 holds at vmid, the first of them
// between 250 and 500 MHz, and the search starts there.

void reset_case(Tally& tally, const Parameters& p, bool near_edge) {
    const int reset_band = 1;
    int band = 3;
    double rate = 0;
    for (int candidate : {3, 2, 0}) {
        band = candidate;
        rate = rate_for(p, candidate, p.vmid, 1.0);
        if (rate >= 250 && rate <= 500) break;
    }
    rate = std::clamp(rate, 250.0, 500.0);
    Case c(tally, p.corner + "/reset_while_locked/" + rate_name(rate) + (near_edge ? "/near_edge" : "/mid_cycle"),
           p, rate);
    c.reference.run(rate, cycles_in(reset_span + 16 * us, rate));
    c.start();
    c.write(reg_ctrl, ctrl::enable | ctrl::band(band));
    bool locked = c.wait_locked(c.released + cold_start_limit);
    c.check("locked before the reset", locked);
    if (!locked) return;
    c.check("locked away from the reset band", c.model.pins().band != reset_band);
    c.run_for(1 * us);

    double at = c.last_clock + (near_edge ? c.clock_period() - 0.1 * ns : c.clock_period() / 2);
    if (at <= c.model.now()) at += c.clock_period();
    c.run_to(at);
    Pins before = c.model.pins();
    c.model.reset(true);
    Pins now = c.model.pins();
    c.check("enables and locked drop at once", !now.en_tap && !now.en_ref && !now.locked);
    c.check("band and preset hold at the reset and pd_en drops",
            now.band == before.band && now.preset == before.preset && before.pd_en && !now.pd_en);
    c.check("registers take their reset values at once",
            c.logic.read(reg_ctrl) == ctrl_reset && c.logic.read(reg_settle) == settle_reset);

    c.run_clocks(4);
    now = c.model.pins();
    c.check("band, preset, pd_en and hold reach their reset values",
            now.band == reset_band && now.preset && !now.pd_en && !now.hold);
    std::fprintf(stderr, "%s: reset from band %d, the line moved %.1f ns after the enables dropped\n",
                 c.name.c_str(), before.band, (c.last_move - at) / ns);
    c.model.reset(false);
    double back = c.model.now();
    c.check("relocked after the reset", c.wait_locked(back + cold_start_limit));
    c.run_for(1 * us);
}

// Bypass in and out while locked

void bypass_case(Tally& tally, const Parameters& p, double rate) {
    Case c(tally, p.corner + "/bypass/" + rate_name(rate), p, rate);
    c.reference.run(rate, cycles_in(reset_span + 12 * us, rate));
    c.start();
    bool locked = c.wait_locked(c.released + cold_start_limit);
    c.check("locked before bypass", locked);
    if (!locked) return;
    c.run_for(0.5 * us);
    c.model.clear_pulses();

    c.write(reg_ctrl, ctrl::enable | ctrl::mode_bypass | ctrl::band(1));
    bool in = c.wait_for([&] { return c.model.pins().en_ref; }, c.model.now() + 8 * c.clock_period());
    c.check("en_ref rises in bypass", in && !c.model.pins().en_tap);
    c.run_for(1 * us);
    c.write(reg_ctrl, ctrl::enable | ctrl::mode_locked | ctrl::band(1));
    bool out = c.wait_for([&] { return c.model.pins().en_tap; }, c.model.now() + 8 * c.clock_period());
    c.check("en_tap rises again after bypass", out && !c.model.pins().en_ref);
    c.run_for(1 * us);
    c.check("locked throughout", c.lock_falls.empty() && c.model.pins().locked);
    c.check("no output pulse under 40% of a period", c.model.shortest().fraction >= minimum_pulse,
            format("%.1f%% on out%.0f", 100 * c.model.shortest().fraction, c.model.shortest().output));
}

// The line's tuning table drifts by a factor after lock, as a warm-up would

void drift_case(Tally& tally, const Parameters& p, double rate, double factor) {
    const int steps = 100;
    const double ramp = 4 * us;
    Case c(tally, p.corner + "/drift/" + rate_name(rate) + format("/x%.2f", factor), p, rate);
    c.reference.run(rate, cycles_in(reset_span + 16 * us, rate));
    c.start();
    bool locked = c.wait_locked(c.released + cold_start_limit);
    c.check("locked before the drift", locked);
    if (!locked) return;
    c.run_for(1 * us);
    double begin = c.model.now();
    for (int k = 1; k <= steps; ++k) {
        c.run_to(begin + ramp * k / steps);
        c.p.drift = 1 + (factor - 1) * k / steps;
    }
    c.run_for(4 * us);
    c.check("locked with the outputs on through the drift", c.lock_falls.empty() && c.model.pins().en_tap);
}

// The slowest band stretched to 5.45 periods at vmid, where a guard without c1 read below.
// The rates are ones that band 2 or a faster band holds, so the search must leave band 3
// for band 2 and lock there or further on.

void slow_band_case(Tally& tally, const Parameters& parameters, double rate) {
    const double target = 5.45;
    Parameters p = parameters;
    double scale = target * 1e-6 / rate / p.delay(3, rate, p.vmid);
    for (auto& curve : p.line)
        if (curve.band == 3)
            for (auto& point : curve.points) point.delay *= scale;

    Case c(tally, p.corner + "/band_at_5.45T/" + rate_name(rate), p, rate);
    c.reference.run(rate, cycles_in(reset_span + cold_start_limit + 2 * us, rate));
    c.start();
    c.write(reg_ctrl, ctrl::enable | ctrl::band(3));
    bool locked = c.wait_locked(c.released + cold_start_limit);
    const Pins& pins = c.model.pins();
    c.check("search leaves band 3 for band 2", c.bands.size() >= 2 && c.bands[0] == 3 && c.bands[1] == 2,
            "bands " + band_list(c.bands));
    c.check("locked in a faster band", locked && pins.band != 3, "bands " + band_list(c.bands));
    if (!locked) return;
    c.run_for(1 * us);
    double ratio = c.model.line_delay() / c.period;
    c.check("locks at one period, not a harmonic", std::fabs(ratio - 1) < 0.1, format("D/T %.3f", ratio));
}

// Release with the line at the guard window's bottom or top, found from the measured guard offsets

void release_case(Tally& tally, const Parameters& p, int band, bool top) {
    double rate = 400, ratio = 1;
    for (int pass = 0; pass < 4; ++pass) {
        double edge = 1;
        for (int step = 1; step < 400 && guard_reading(p, rate, top ? 1 + 0.001 * step : 1 - 0.001 * step) == 1; ++step)
            edge = top ? 1 + 0.001 * step : 1 - 0.001 * step;
        ratio = top ? edge - 0.005 : edge + 0.005;
        rate = rate_for(p, band, p.vmid, ratio);
    }
    if (rate < 250 || rate > 500) return;

    std::string name = p.corner + "/release/band" + std::to_string(band) + (top ? "/window_top" : "/window_bottom");
    Case c(tally, name + format("_%.3fT", ratio), p, rate, p.vmid);
    c.reference.run(rate, cycles_in(reset_span + cold_start_limit + 2 * us, rate));
    c.start();
    c.write(reg_ctrl, ctrl::enable | ctrl::band(band));
    bool released = c.wait_for([&] { return !c.releases.empty(); }, c.released + 2 * us);
    c.check("released in the start band", released && c.releases.front().second == band);
    if (!released) return;

    // vctrl must leave vmid the way that brings D to T, where the settle ends
    double settle = c.releases.front().first + settle_reset * c.clock_period() - c.period;
    c.run_to(settle);
    double moved = c.model.vctrl() - p.vmid;
    c.check("vctrl moves toward lock after the release", top ? moved < -0.01 : moved > 0.01,
            format("%.1f mV from vmid", moved / 1e-3));
    bool locked = c.wait_locked(c.released + cold_start_limit);
    c.check("locked within 5 us of the release", locked);
    if (!locked) return;
    c.run_for(1 * us);
    double final_ratio = c.model.line_delay() / c.period;
    c.check("locks at one period, not a harmonic", std::fabs(final_ratio - 1) < 0.1, format("D/T %.3f", final_ratio));
}

// Register reads and writes

void register_case(Tally& tally, const Parameters& p, double rate) {
    const double gap = 200 * ns, stop_at = 20 * us;
    Case c(tally, p.corner + "/registers/" + rate_name(rate), p, rate);
    c.reference.run(rate, cycles_in(stop_at, rate));
    double last_edge = c.reference.next_rise() - c.period;
    c.reference.stop(false, gap);
    c.reference.run(rate, cycles_in(4 * us, rate));
    c.start();
    auto& logic = c.logic;

    c.check("CTRL, SETTLE and LOCKCNT read their reset values",
            logic.read(reg_ctrl) == ctrl_reset && logic.read(reg_settle) == settle_reset &&
                logic.read(reg_lockcnt) == lockcnt_reset);
    c.check("STATUS reads unlocked after reset", (logic.read(reg_status) & 7) == 0);
    bool locked = c.wait_locked(c.released + cold_start_limit);
    c.check("locked", locked);
    if (!locked) return;
    int band = c.model.pins().band;
    int status = logic.read(reg_status);
    c.check("STATUS in lock", status == (locked_state << 5 | band << 3 | 1), "read " + std::to_string(status));

    // Longer SETTLE and LOCKCNT, then a relock
    c.write(reg_settle, 20);
    c.run_clocks(1);
    c.write(reg_lockcnt, 24);
    c.run_clocks(2);
    c.check("SETTLE and LOCKCNT read back", logic.read(reg_settle) == 20 && logic.read(reg_lockcnt) == 24);
    c.write(reg_ctrl, ctrl::enable | ctrl::band(1) | ctrl::relock);
    c.run_clocks(1);
    c.check("relock reads back while pending", logic.read(reg_ctrl) & ctrl::relock);
    c.run_clocks(1);
    c.check("relock clears itself", !(logic.read(reg_ctrl) & ctrl::relock));
    std::size_t releases = c.releases.size();
    locked = c.wait_locked(c.model.now() + cold_start_limit);
    c.check("relocked after a relock write", locked);
    if (locked && c.releases.size() > releases) {
        double confirm = (c.lock_rises.back() - c.releases.back().first) / c.clock_period();
        c.check("lock confirmed after SETTLE plus LOCKCNT cycles", confirm >= 44 - 0.5,
                format("%.1f cycles", confirm));
    }

    // Disable, enable, and a forced band
    c.write(reg_ctrl, ctrl::band(1));
    c.run_clocks(6);
    const Pins& pins = c.model.pins();
    c.check("disabled logic idles with the outputs off and vctrl preset",
            state_of(logic) == idle && pins.preset && !pins.pd_en && !pins.en_tap && !pins.locked);
    c.write(reg_ctrl, ctrl::enable | ctrl::band(1));
    c.check("locks again once enabled", c.wait_locked(c.model.now() + cold_start_limit));
    band = c.model.pins().band;
    c.write(reg_ctrl, ctrl::enable | ctrl::band_force | ctrl::band(band));
    c.run_clocks(4);
    c.check("a forced band restarts the search", !c.model.pins().locked);
    locked = c.wait_locked(c.model.now() + cold_start_limit);
    c.check("locks in the forced band", locked && c.model.pins().band == band && c.bands.back() == band);
    c.write(reg_ctrl, ctrl::enable | ctrl::band(1));
    c.run_clocks(2);

    // los_seen across a stop, sticky until a 1 is written
    c.check("the register steps end before the stop", c.model.now() < last_edge, format("%.3f us", c.model.now() / us));
    c.run_to(last_edge + gap + 8 * c.clock_period());
    c.check("los_seen set after the stop", logic.read(reg_status) & los_seen_bit);
    c.check("SETTLE and LOCKCNT kept through los", logic.read(reg_settle) == 20 && logic.read(reg_lockcnt) == 24);
    c.write(reg_status, 0);
    c.run_clocks(2);
    c.check("los_seen kept on a write of 0", logic.read(reg_status) & los_seen_bit);
    c.write(reg_status, los_seen_bit);
    c.run_clocks(2);
    c.check("los_seen cleared by a write of 1", !(logic.read(reg_status) & los_seen_bit));
    c.check("relocked after the stop", c.wait_locked(last_edge + gap + cold_start_limit));
}

void corner(Tally& tally, const Parameters& p) {
    std::vector<double> rates = cold_start_rates(p);
    rates.push_back(400);
    std::sort(rates.begin(), rates.end());
    for (double rate : rates)
        for (int band = 0; band < 4; ++band) cold_start_case(tally, p, rate, band);

    double fast = rate_for(p, 0, p.vmid, 1.6), slow = rate_for(p, 3, p.vmid, 0.7);
    for (double rate : {fast, slow})
        for (int band : {0, 3}) unreachable_case(tally, p, rate, band);

    for (double rate : {250.0, 400.0, 500.0})
        for (bool high : {true, false}) loss_case(tally, p, rate, high);
    hold_stop_case(tally, p, 400);
    hold_search_case(tally, p, 400);
    for (bool near_edge : {false, true}) reset_case(tally, p, near_edge);
    for (double rate : {250.0, 400.0, 500.0}) bypass_case(tally, p, rate);
    for (double rate : {250.0, 400.0, 500.0})
        for (double factor : {1.05, 0.95}) drift_case(tally, p, rate, factor);
    for (double rate : {std::clamp(rate_for(p, 2, p.vmid, 1.0), 250.0, 500.0), 500.0}) slow_band_case(tally, p, rate);
    for (int band = 0; band < 4; ++band)
        for (bool top : {false, true}) release_case(tally, p, band, top);
    register_case(tally, p, 400);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::cerr << "usage: logic_bench PARAMS...\n";
        return 2;
    }
    std::clock_t start = std::clock();
    Tally tally;
    try {
        for (int k = 1; k < argc; ++k) {
            Parameters p = read_parameters(argv[k]);
            int cases = tally.cases, failures = tally.failures;
            corner(tally, p);
            std::fprintf(stderr, "%s: %d cases, %d failed checks\n", p.corner.c_str(), tally.cases - cases,
                         tally.failures - failures);
        }
    } catch (const std::exception& error) {
        std::cerr << "logic_bench: " << error.what() << "\n";
        return 1;
    }
    for (const auto& miss : tally.misses) std::fprintf(stderr, "miss: %s\n", miss.c_str());
    std::fprintf(stderr, "%d cases, %d failed checks, %.1f CPU s\n", tally.cases, tally.failures,
                 static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC);
    std::printf("failures = %d\ncases = %d\n", tally.failures, tally.cases);
    return 0;
}
