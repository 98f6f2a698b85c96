// Event-driven loop model of Bietap around its control logic
#include "loop_model.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace bietap {

namespace {

constexpr double unset = -std::numeric_limits<double>::infinity();

// Largest vctrl change in one step of the pump integration
constexpr double max_step_v = 0.005;

void remember(std::array<double, 4>& edges, double time) {
    std::rotate(edges.rbegin(), edges.rbegin() + 1, edges.rend());
    edges[0] = time;
}

// Latest of the remembered edges at or before time
double latest(const std::array<double, 4>& edges, double time) {
    for (double edge : edges)
        if (edge <= time) return edge;
    return unset;
}

}  // namespace

// Reference

Reference& Reference::run(double rate_mhz, long cycles) {
    double period = 1e-6 / rate_mhz;
    if (stopped_high_) {
        edges_.push_back({next_ - period / 2, false});
        stopped_high_ = false;
    }
    for (long cycle = 0; cycle < cycles; ++cycle) {
        edges_.push_back({next_, true});
        edges_.push_back({next_ + period / 2, false});
        next_ += period;
    }
    return *this;
}

Reference& Reference::stop(bool high, double gap) {
    if (edges_.size() < 2) throw std::logic_error("the reference stops before it has run");
    double last_rise = edges_[edges_.size() - 2].time;
    if (high) {
        edges_.pop_back();
        stopped_high_ = true;
    }
    next_ = last_rise + gap;
    return *this;
}

Reference& Reference::shift(double delay) {
    next_ += delay;
    return *this;
}

// Model

Model::Model(const Parameters& parameters, Logic& logic, double vctrl)
    : p_(parameters), logic_(logic), v_(vctrl), v_bias_(vctrl), v_line_(vctrl) {
    for (auto& edges : rises_) edges.fill(unset);
    for (auto& edges : falls_) edges.fill(unset);
    out_rise_.fill(unset);
    out_fall_.fill(unset);
    pins_ = logic_.pins();
    for (const auto& g : p_.guard) guard_wait_ = std::max({guard_wait_, g.rise, g.fall});
    guard_wait_ += 1e-15;
    history_.push_back({0, v_, v_line_});
}

// A pulse is measured against the period of the reference cycle that made it. A gap
// more than 1.5 times both its neighbours is a stop, and the cycle before it keeps
// the period it had.
void Model::set_reference(const std::vector<ReferenceEdge>& edges) {
    reference_ = edges;
    std::vector<std::size_t> rises;
    for (std::size_t k = 0; k < edges.size(); ++k)
        if (edges[k].level) rises.push_back(k);
    std::vector<double> gaps;
    for (std::size_t n = 0; n + 1 < rises.size(); ++n) gaps.push_back(edges[rises[n + 1]].time - edges[rises[n]].time);
    std::vector<double> periods(rises.size(), period_);
    std::vector<bool> stops(rises.size(), false);
    for (std::size_t n = 0; n < rises.size(); ++n) {
        bool has_next = n < gaps.size(), has_before = n > 0;
        stops[n] = has_next && has_before && gaps[n] > 1.5 * gaps[n - 1] &&
                   (n + 1 >= gaps.size() || gaps[n] > 1.5 * gaps[n + 1]);
        if (has_next && !stops[n]) periods[n] = gaps[n];
        else if (has_before) periods[n] = gaps[n - 1];
    }

    // Inside a stop an edge goes with the nearer rise, so the falling edge before
    // a return from a stop high belongs to the returning cycle
    cycles_.assign(edges.size(), period_);
    for (std::size_t n = 0; n < rises.size(); ++n) {
        std::size_t end = n + 1 < rises.size() ? rises[n + 1] : edges.size();
        for (std::size_t k = rises[n]; k < end; ++k) {
            bool later = stops[n] && edges[rises[n + 1]].time - edges[k].time < edges[k].time - edges[rises[n]].time;
            cycles_[k] = later ? periods[n + 1] : periods[n];
        }
    }
    if (!reference_.empty()) schedule(reference_[0].time, Kind::reference, 0, reference_[0].level);
}

void Model::at(double time, std::function<void()> action) {
    actions_.push_back(std::move(action));
    schedule(time, Kind::action, static_cast<int>(actions_.size() - 1));
}

void Model::write(int address, int data) { writes_.push_back({address, data}); }

void Model::reset(bool asserted) {
    rst_n_ = !asserted;
    logic_.asynchronous(rst_n_, los_);
    apply_pins();
}

void Model::pins_changed() { apply_pins(); }

void Model::schedule(double time, Kind kind, int index, bool level, std::uint64_t tag, double value, double cycle) {
    queue_.push({std::max(time, now_), order_++, kind, index, level, tag, value, cycle});
}

void Model::run(double until) {
    while (!queue_.empty() && queue_.top().time <= until) {
        Event event = queue_.top();
        queue_.pop();
        now_ = event.time;
        ++events;
        handle(event);
    }
    now_ = until;
    advance(until);
}

double Model::line_delay() const { return p_.delay(pins_.band, rate_mhz_, v_line_); }

void Model::handle(const Event& e) {
    switch (e.kind) {
        case Kind::reference:
            on_reference(e.level, static_cast<std::size_t>(e.index));
            break;
        case Kind::refc:
            on_refc(e.level, e.cycle);
            break;
        case Kind::ref_late:
            ref_late_ = e.level;
            ref_cycle_ = e.cycle;
            for (int k = 1; k <= 8; ++k) {
                if (!ref_late_) retime_gate(ref_stages_, ref_on_, k, pins_.en_ref && !los_);
                update_output(k, ref_cycle_);
            }
            break;
        case Kind::tap:
            on_tap(e.index, e.level, e.cycle);
            break;
        case Kind::stage:
            advance(now_);
            stage(e.index, e.level, e.value, v_line_, e.cycle);
            break;
        case Kind::guard:
            guard_sample(e.value);
            break;
        case Kind::up_on:
        case Kind::dn_on:
            if (e.tag == pfd_generation_) {
                advance(now_);
                if (e.kind == Kind::up_on) pump_inputs(true, dn_);
                else pump_inputs(up_, true);
            }
            break;
        case Kind::up_off:
        case Kind::dn_off:
            advance(now_);
            if (e.kind == Kind::up_off) pump_inputs(false, dn_);
            else pump_inputs(up_, false);
            correction_ = 0;
            break;
        case Kind::rearm:
            if (e.tag == pfd_generation_) {
                up_clocked_ = dn_clocked_ = false;
            }
            break;
        case Kind::enable:
            if (e.tag == pfd_generation_) {
                enable_q_ = true;
                up_clocked_ = dn_clocked_ = false;
                blind_until_ = now_;
            }
            break;
        case Kind::disable:
            advance(now_);
            pump_inputs(false, false);
            correction_ = 0;
            break;
        case Kind::limit:
            if (e.tag == limit_generation_) {
                advance(now_);
                long_ = e.level;
            }
            break;
        case Kind::clock:
            logic_clock();
            break;
        case Kind::timeout:
            if (e.tag == timer_generation_ && !los_decided_) {
                los_decided_ = true;
                returning_ = 0;
                schedule(last_refc_ + p_.detector_at(rate_mhz_).flag, Kind::los_rise);
            }
            break;
        case Kind::backstop:
            // The detector raises backstop only on a reference stopped high
            if (e.tag == backstop_generation_ && refc_) {
                backstop_ = true;
                schedule(now_ + std::max(0.0, p_.gate_backstop - p_.gate_tap), Kind::gate_clear);
            }
            break;
        case Kind::los_rise:
            advance(now_);
            los_ = true;
            los_flags.push_back({last_ref_rise_, now_});
            logic_.asynchronous(rst_n_, los_);
            apply_pins();
            break;
        case Kind::los_fall:
            advance(now_);
            los_ = false;
            los_decided_ = false;
            logic_.asynchronous(rst_n_, los_);
            apply_pins();
            last_refc_ = now_ - p_.detector_at(rate_mhz_).release_delay;
            schedule(last_refc_ + p_.detector_at(rate_mhz_).timeout, Kind::timeout, 0, false, ++timer_generation_);
            break;
        case Kind::gate_clear:
            // A backstop that has risen clears, first stage and all, each path whose
            // input is still high when the clear arrives, even if a returning edge
            // has already ended backstop
            for (int k = 1; k <= 8; ++k) {
                auto j = static_cast<std::size_t>(k);
                if (tap_[j]) tap_stages_[j] = 0, tap_on_[j] = false;
                if (ref_late_) ref_stages_[j] = 0, ref_on_[j] = false;
                update_output(k, tap_[j] ? tap_cycle_[j] : ref_cycle_);
            }
            break;
        case Kind::out:
            output_edge(e.index, e.level, e.cycle);
            break;
        case Kind::action:
            actions_[static_cast<std::size_t>(e.index)]();
            break;
    }
}

// pulse_limit: long rises once up or dn has been high for limit_time and falls
// limit_reset after both are low. A pulse that starts again before long has
// fallen finds long still high.
void Model::pump_inputs(bool up, bool dn) {
    bool was_busy = up_ || dn_;
    up_ = up;
    dn_ = dn;
    bool busy = up_ || dn_;
    if (busy && !was_busy) schedule(now_ + p_.limit_time, Kind::limit, 0, true, ++limit_generation_);
    if (!busy && was_busy) {
        ++limit_generation_;
        if (long_) schedule(now_ + p_.limit_reset, Kind::limit, 0, false, limit_generation_);
    }
}

// vctrl: the pump integrates (I_up - I_dn)/C, preset pulls it to vmid

namespace {

// A first-order lag after one step whose input ran straight from start to end
double lag(double output, double start, double end, double step, double tau) {
    if (tau <= 0) return end;
    double ramp = (end - start) / step * tau;
    return end - ramp + (output - start + ramp) * std::exp(-step / tau);
}

}  // namespace

void Model::advance(double time) {
    double shortest = 1.0;
    for (double tau : {p_.line_bias, p_.line_bias2, p_.line_bias_delay})
        if (tau > 0) shortest = std::min(shortest, tau);
    while (t_v_ < time) {
        double step = std::min(time - t_v_, shortest / 10);
        if (pins_.preset) {
            double tau = p_.preset_tau(v_ < p_.vmid);
            step = std::min(step, tau / 20);
            v_ = p_.vmid + (v_ - p_.vmid) * std::exp(-step / tau);
        } else if (!frozen() && (up_ || dn_)) {
            double current = (up_ ? p_.pump_up(v_) : 0) - (dn_ ? p_.pump_dn(v_) : 0);
            if (up_ && dn_) current += correction_;
            double slope = p_.pump_polarity * current / p_.capacitance;
            if (std::fabs(slope) * step > max_step_v) step = max_step_v / std::fabs(slope);
            v_ = std::clamp(v_ + slope * step, 0.0, p_.vdd);
        }
        history_.push_back({t_v_ + step, v_, v_line_});

        // The line follows vctrl through the bias block's delay and two poles
        double start = vctrl_at(t_v_ - p_.line_bias_delay, false);
        double end = vctrl_at(t_v_ + step - p_.line_bias_delay, false);
        double bias_start = v_bias_;
        v_bias_ = lag(v_bias_, start, end, step, p_.line_bias);
        v_line_ = lag(v_line_, bias_start, v_bias_, step, p_.line_bias2);
        history_.back().line = v_line_;
        t_v_ += step;
    }
    t_v_ = std::max(t_v_, time);
    if (history_.back().time < t_v_) history_.push_back({t_v_, v_, v_line_});
    while (history_.size() > 2 && history_[1].time < time - p_.monitor_delay - p_.line_bias_delay - 20e-9)
        history_.pop_front();
}

double Model::vctrl_at(double time, bool line) const {
    auto value = [line](const Sample& s) { return line ? s.line : s.vctrl; };
    if (time >= history_.back().time) return value(history_.back());
    if (time <= history_.front().time) return value(history_.front());
    auto after = std::lower_bound(history_.begin(), history_.end(), time,
                                  [](const Sample& s, double t) { return s.time < t; });
    auto before = after - 1;
    double w = (time - before->time) / (after->time - before->time);
    return value(*before) + w * (value(*after) - value(*before));
}

// Reference, receiver and line

void Model::on_reference(bool level, std::size_t index) {
    double t = now_;
    if (level) {
        // The line's tables are read at the median period of the last eight
        // cycles, so a phase step or a single stop does not read as a new rate.
        // A gap longer than 1.5 periods is a stop, unless the next cycle repeats it, and
        // a steady gap that differs by more than 1.5 times either way is a new rate.
        std::vector<double> next;
        for (std::size_t k = index + 1; k < reference_.size() && next.size() < 2; ++k)
            if (reference_[k].level) next.push_back(reference_[k].time);
        if (!next.empty()) {
            double gap = next[0] - t;
            bool steady = next.size() == 2 && std::fabs(next[1] - next[0] - gap) < 0.01 * gap;
            if (steady && (gap > 1.5 * period_ || 1.5 * gap < period_)) gaps_.clear();
            if (gap < 1.5 * period_ || steady || gaps_.empty()) {
                gaps_.push_back(gap);
                if (gaps_.size() > 8) gaps_.pop_front();
            }
            std::vector<double> sorted(gaps_.begin(), gaps_.end());
            std::nth_element(sorted.begin(), sorted.begin() + static_cast<std::ptrdiff_t>(sorted.size() / 2), sorted.end());
            period_ = sorted[sorted.size() / 2];
        }
        rate_mhz_ = 1e-6 / period_;
        last_ref_rise_ = t;
    }
    advance(t);
    double cycle = index < cycles_.size() ? cycles_[index] : period_;
    schedule(t + p_.refc_delay, Kind::refc, 0, level, 0, 0, cycle);
    schedule(t + p_.c0_delay(pins_.band, rate_mhz_, v_line_), Kind::tap, 0, level, 0, 0, cycle);
    if (index + 1 < reference_.size())
        schedule(reference_[index + 1].time, Kind::reference, static_cast<int>(index + 1), reference_[index + 1].level);
}

void Model::on_refc(bool level, double cycle) {
    refc_ = level;
    schedule(now_ + p_.gate_ref - p_.gate_tap, Kind::ref_late, 0, level, 0, 0, cycle);
    if (!level) {
        backstop_ = false;
        return;
    }

    if (++divider_ % 8 == 0) schedule(now_ + p_.divider_delay, Kind::clock);

    // missing-edge detector: each edge empties the timer and restarts the
    // backstop count, and restarts the timeout until one is decided
    if (p_.detector.empty()) return;
    backstop_ = false;
    schedule(now_ + p_.backstop_at(rate_mhz_), Kind::backstop, 0, false, ++backstop_generation_);
    if (!los_decided_) {
        last_refc_ = now_;
        schedule(now_ + p_.detector_at(rate_mhz_).timeout, Kind::timeout, 0, false, ++timer_generation_);
    } else if (++returning_ == p_.detector_at(rate_mhz_).release_edges) {
        schedule(now_ + p_.detector_at(rate_mhz_).release_delay, Kind::los_fall);
    }
}

void Model::on_tap(int tap, bool level, double cycle) {
    advance(now_);
    if (tap > 0 && p_.tap_state(pins_.band, rate_mhz_, v_line_, tap) != 'T') {
        // A swallowing line stops the edge here, and the far taps sit at their measured levels
        for (int k = tap; k <= 8; ++k) {
            char state = p_.tap_state(pins_.band, rate_mhz_, v_line_, k);
            if (state != 'T') set_tap(k, state == 'H', cycle);
        }
        return;
    }
    set_tap(tap, level, cycle);
    if (tap == 8) return;

    // The edge left the tap node a receiver delay before ck, and the next stage
    // takes the vctrl of its own midpoint, which may still lie ahead
    double node = now_ - p_.receiver_delay(pins_.band, rate_mhz_, v_line_);
    double middle = node + p_.delay(pins_.band, rate_mhz_, v_line_) / 16;
    if (middle <= now_)
        stage(tap, level, node, vctrl_at(middle, true), cycle);
    else
        schedule(middle, Kind::stage, tap, level, 0, node, cycle);
}

void Model::stage(int tap, bool level, double node, double vctrl, double cycle) {
    double arrival = node + p_.delay(pins_.band, rate_mhz_, vctrl) / 8 + p_.receiver_delay(pins_.band, rate_mhz_, vctrl);
    schedule(arrival, Kind::tap, tap + 1, level, 0, 0, cycle);
}

void Model::set_tap(int tap, bool level, double cycle) {
    auto k = static_cast<std::size_t>(tap);
    if (tap_[k] == level) return;
    tap_[k] = level;
    tap_cycle_[k] = cycle;
    remember(level ? rises_[k] : falls_[k], now_);

    if (tap == 0 && level) {
        c0_rises.push_back(now_);
        pfd_clock(false, now_);
        if (!p_.guard.empty()) schedule(now_ + guard_wait_, Kind::guard, 0, false, 0, now_);
    }
    if (tap == 8 && level) {
        c8_rises.push_back(now_);
        pfd_clock(true, now_);
    }
    if (tap == 5 && !level) retime(now_);
    if (tap >= 1) gate_input(tap);
}

// PFD: UP set by c8, DN by c0, both cleared once both are set

void Model::pfd_clock(bool up, double time) {
    if (!enable_q_ || time < blind_until_) return;
    bool& clocked = up ? up_clocked_ : dn_clocked_;
    if (clocked) return;
    clocked = true;
    (up ? up_clock_ : dn_clock_) = time;
    schedule(time + (up ? p_.pfd_up_tcq : p_.pfd_dn_tcq), up ? Kind::up_on : Kind::dn_on, 0, false, pfd_generation_);
    if (up_clocked_ && dn_clocked_) {
        // The pump's current steering delivers less than I*lead on the lone
        // pulse (measured pulse charge), so the difference is taken back while
        // UP and DN overlap, where the PFD clears both pulses together.
        double lead = dn_clock_ - up_clock_;
        double current = lead > 0 ? p_.pump_up(v_) : p_.pump_dn(v_);
        double overlap = std::min(time + p_.pfd_up_clear, time + p_.pfd_dn_clear) -
                         std::max(up_clock_ + p_.pfd_up_tcq, dn_clock_ + p_.pfd_dn_tcq);
        correction_ = overlap > 0 ? (p_.pulse_efficiency(lead) - 1) * current * lead / overlap : 0;
        blind_until_ = time + p_.pfd_release;
        schedule(time + p_.pfd_up_clear, Kind::up_off);
        schedule(time + p_.pfd_dn_clear, Kind::dn_off);
        schedule(blind_until_, Kind::rearm, 0, false, pfd_generation_);
    }
}

// pd_en passes two flip-flops on falling c5 edges, then the reset releases t_en later
void Model::retime(double time) {
    if (!pins_.pd_en) return;
    bool first = retime1_;
    retime1_ = true;
    if (first && !retime2_) {
        retime2_ = true;
        schedule(time + p_.t_en, Kind::enable, 0, false, pfd_generation_);
    }
}

// Guard: a tap reads high if its last rise before the rise offset is later
// than its last fall before the fall offset

void Model::guard_sample(double c0) {
    auto offsets = p_.guard_at(rate_mhz_);
    auto read = [&](int tap) {
        auto k = static_cast<std::size_t>(tap);
        double rise = latest(rises_[k], c0 + offsets.rise);
        double fall = latest(falls_[k], c0 + offsets.fall);
        if (rise == unset && fall == unset) return tap_[k];
        return rise > fall;
    };
    sense_.q1 = read(1);
    sense_.q2 = read(2);
    sense_.q3 = read(3);
    sense_.q5 = read(5);
    sense_.q6 = read(6);
}

// Monitor comparators with hysteresis, read through their response delay

void Model::update_monitor() {
    double v = vctrl_at(now_ - p_.monitor_delay, false);
    const Trip& low = pins_.inner ? p_.vin_low : p_.vout_low;
    const Trip& high = pins_.inner ? p_.vin_high : p_.vout_high;
    if (!sense_.vc_high && v > high.up) sense_.vc_high = true;
    if (sense_.vc_high && v < high.down) sense_.vc_high = false;
    if (!sense_.vc_low && v < low.down) sense_.vc_low = true;
    if (sense_.vc_low && v > low.up) sense_.vc_low = false;
}

void Model::logic_clock() {
    advance(now_);
    update_monitor();
    if (writes_.empty()) {
        logic_.clock(sense_, nullptr);
    } else {
        RegisterWrite write = writes_.front();
        writes_.erase(writes_.begin());
        logic_.clock(sense_, &write);
    }
    apply_pins();
}

void Model::apply_pins() {
    advance(now_);
    Pins next = logic_.pins();
    if (next.pd_en != pins_.pd_en && !next.pd_en) {
        retime1_ = retime2_ = false;
        enable_q_ = false;
        up_clocked_ = dn_clocked_ = false;
        ++pfd_generation_;
        schedule(now_ + p_.pfd_disable, Kind::disable);
    }
    if (next.locked != pins_.locked) locked_changes.push_back({now_, next.locked});
    pins_ = next;
}

// Output gates: out = tap*qt + ref*qr. Each enable, with los as a disable, is
// shifted through gate_edges stages on the falling edges of its own input, so
// a path opens and closes only while its input is low.

void Model::gate_input(int output) {
    auto k = static_cast<std::size_t>(output);
    if (!tap_[k]) retime_gate(tap_stages_, tap_on_, output, pins_.en_tap && !los_);
    update_output(output, tap_cycle_[k]);
}

void Model::retime_gate(std::array<unsigned, 9>& stages, std::array<bool, 9>& on, int output, bool enable) {
    auto k = static_cast<std::size_t>(output);
    int depth = std::max(p_.gate_edges, 1);
    stages[k] = ((stages[k] << 1) | (enable ? 1u : 0u)) & ((1u << depth) - 1);
    on[k] = (stages[k] >> (depth - 1)) & 1u;
}

void Model::update_output(int output, double cycle) {
    auto k = static_cast<std::size_t>(output);
    bool value = (tap_[k] && tap_on_[k]) || (ref_late_ && ref_on_[k]);
    if (value == gate_[k]) return;
    gate_[k] = value;
    schedule(now_ + p_.gate_tap, Kind::out, output, value, 0, 0, cycle);
}

void Model::output_edge(int output, bool level, double cycle) {
    auto k = static_cast<std::size_t>(output);
    if (out_[k] == level) return;
    out_[k] = level;
    if (record_outputs) output_edges.push_back({now_, output, level});
    double width = unset, period = period_;
    if (level) {
        if (out_fall_[k] != unset && out_rise_[k] != unset) width = now_ - out_fall_[k], period = out_fall_cycle_[k];
        out_rise_[k] = now_;
        out_rise_cycle_[k] = cycle > 0 ? cycle : period_;
    } else {
        if (out_rise_[k] != unset) width = now_ - out_rise_[k], period = out_rise_cycle_[k];
        out_fall_[k] = now_;
        out_fall_cycle_[k] = cycle > 0 ? cycle : period_;
    }
    if (width != unset && width / period < shortest_.fraction)
        shortest_ = {width / period, now_, output, !level};
}

// Phase error per cycle

std::vector<double> step_errors(const std::vector<double>& c0, const std::vector<double>& c8, double from,
                                std::size_t count) {
    auto first = std::lower_bound(c0.begin(), c0.end(), from);
    if (static_cast<std::size_t>(c0.end() - first) < count)
        throw std::runtime_error("too few c0 edges after the step: " + std::to_string(c0.end() - first) +
                                 " of " + std::to_string(count));
    if (c8.empty()) throw std::runtime_error("no c8 edge");
    std::vector<double> errors;
    for (auto edge = first; edge != first + static_cast<std::ptrdiff_t>(count); ++edge) {
        auto after = std::lower_bound(c8.begin(), c8.end(), *edge);
        double best = std::numeric_limits<double>::infinity();
        if (after != c8.end()) best = *after - *edge;
        if (after != c8.begin() && std::fabs(*(after - 1) - *edge) < std::fabs(best)) best = *(after - 1) - *edge;
        errors.push_back(best);
    }
    return errors;
}

}  // namespace bietap
