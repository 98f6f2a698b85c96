// Runs of the loop model that the benches and tests ask for
#include "scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <limits>
#include <tuple>

namespace bietap {

namespace {

constexpr double nan = std::numeric_limits<double>::quiet_NaN();
constexpr double pi = 3.14159265358979323846;

// Phase error that a settled loop stays under
constexpr double settled_error = 30e-12;

double mean_abs(std::vector<double>::const_iterator first, std::vector<double>::const_iterator last,
                double about = 0) {
    double sum = 0;
    for (auto it = first; it != last; ++it) sum += std::fabs(*it - about);
    return sum / static_cast<double>(last - first);
}

double mean(const std::vector<double>& values) {
    double sum = 0;
    for (double value : values) sum += value;
    return values.empty() ? 0 : sum / static_cast<double>(values.size());
}

long cycles_in(double seconds, double rate_mhz) { return static_cast<long>(std::ceil(seconds * rate_mhz * 1e6)); }

// Rate whose period equals the line delay in a band at a fixed vctrl, times ratio
double rate_for(const Parameters& p, int band, double vctrl, double ratio) {
    double rate = 400;
    for (int step = 0; step < 40; ++step) rate = std::clamp(ratio * 1e-6 / p.delay(band, rate, vctrl), 50.0, 2000.0);
    return rate;
}

}  // namespace

// Phase step

Reference step_reference(const StepSetup& setup) {
    Reference reference(setup.first_edge);
    reference.run(setup.rate_mhz, setup.step_cycle);
    reference.shift(setup.step);
    reference.run(setup.rate_mhz, setup.cycles_after + 5);
    return reference;
}

namespace {

Pins step_pins(int band) {
    Pins pins;
    pins.band = band;
    pins.preset = false;
    pins.pd_en = false;
    pins.hold = false;
    pins.inner = true;
    pins.en_tap = true;
    pins.en_ref = false;
    return pins;
}

}  // namespace

double settled_vctrl(const Parameters& p, const StepSetup& setup) {
    const long cycles = 400;
    StepSetup quiet = setup;
    quiet.step = 0;
    quiet.step_cycle = cycles;
    quiet.cycles_after = 0;
    HeldLogic logic(step_pins(setup.band));
    Model model(p, logic, setup.vctrl);
    Reference reference = step_reference(quiet);
    model.set_reference(reference.edges());
    model.at(quiet.pd_en_at, [&] {
        logic.held.pd_en = true;
        model.pins_changed();
    });
    // Read just before a reference rise, when UP and DN have long cleared
    model.run(reference.edges()[2 * (cycles - 1)].time - 1e-12);
    return model.vctrl();
}

StepResponse step_response(const Parameters& p, const StepSetup& setup) {
    std::clock_t start = std::clock();
    HeldLogic logic(step_pins(setup.band));
    double start_vctrl = setup.vctrl;
    if (setup.settle) {
        double settled = settled_vctrl(p, setup);
        start_vctrl = settled + setup.start_offset / p.kdl(setup.band, setup.rate_mhz, settled);
    }
    Model model(p, logic, start_vctrl);
    Reference reference = step_reference(setup);
    model.set_reference(reference.edges());
    model.at(setup.pd_en_at, [&] {
        logic.held.pd_en = true;
        model.pins_changed();
    });
    model.run(reference.edges().back().time + 5e-9);

    StepResponse response;
    response.start_vctrl = start_vctrl;
    double period = 1e-6 / setup.rate_mhz;
    auto step = static_cast<std::size_t>(setup.step_cycle);
    if (step < 12 || model.c0_rises.size() <= step)
        throw std::runtime_error("the step comes before the loop has run 12 cycles");
    response.cycle0 = model.c0_rises[step];
    response.threshold = response.cycle0 - period / 2;
    response.errors = step_errors(model.c0_rises, model.c8_rises, response.threshold,
                                  static_cast<std::size_t>(setup.cycles_after));
    response.before = step_errors(model.c0_rises, model.c8_rises, model.c0_rises[step - 10] - period / 2, 10);
    // Judged about the error settled before the step, because a loop that
    // settles away from D = T still converges back to that error
    const auto& e = response.errors;
    double settled = mean(response.before);
    response.diverged = e.size() >= 22 &&
                        mean_abs(e.end() - 10, e.end(), settled) >= mean_abs(e.begin() + 2, e.begin() + 12, settled);
    response.cpu_s = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
    return response;
}

double lock_vctrl(const Parameters& p, int band, double rate_mhz) {
    double v = p.vctrl_for(band, rate_mhz, 1e-6 / rate_mhz);
    if (std::isnan(v) || v <= p.vin_low.centre() || v >= p.vin_high.centre()) return nan;
    return v;
}

double bandwidth_mhz(const Parameters& p, int band, double rate_mhz) {
    return bandwidth_at_mhz(p, band, rate_mhz, lock_vctrl(p, band, rate_mhz));
}

double bandwidth_at_mhz(const Parameters& p, int band, double rate_mhz, double v) {
    if (std::isnan(v)) return nan;
    // small-signal pump gain from the shortest measured pulses
    double icp = (p.pump_up(v) * p.pulse_efficiency(1e-15) + p.pump_dn(v) * p.pulse_efficiency(-1e-15)) / 2;
    double shrink = p.kdl(band, rate_mhz, v) * icp / p.capacitance;
    if (shrink <= 0 || shrink >= 1) return nan;
    return -std::log(1 - shrink) * rate_mhz / (2 * pi);
}

// Cold start from reset, the search starting in start_band

ColdStart cold_start(const Parameters& p, const LogicFactory& make_logic, double rate_mhz, int start_band,
                     double limit) {
    const double release = 40e-9;
    double period = 1e-6 / rate_mhz;
    auto logic = make_logic();
    Model model(p, *logic, 0.0);
    Reference reference(5e-9);
    reference.run(rate_mhz, cycles_in(release + limit, rate_mhz));
    model.set_reference(reference.edges());
    model.at(0, [&] { model.reset(true); });
    model.at(release, [&] { model.reset(false); });
    model.at(release + 2.5 * 8 * period,
             [&] { model.write(ctrl::address, ctrl::enable | ctrl::band(start_band) | ctrl::relock); });
    model.run(release + limit);

    ColdStart result;
    result.rate_mhz = rate_mhz;
    result.start_band = start_band;
    result.locked = model.pins().locked;
    result.cal_fail = model.pins().cal_fail;
    result.band = model.pins().band;
    result.vctrl = model.line_vctrl();
    result.delay_over_period = model.line_delay() / period;
    result.harmonic = result.locked && std::fabs(result.delay_over_period - 1) > 0.5;
    result.time = nan;
    if (!result.locked || model.locked_changes.empty()) return result;

    double locked_at = model.locked_changes.back().first;
    auto errors = step_errors(model.c0_rises, model.c8_rises, release,
                              static_cast<std::size_t>(std::lower_bound(model.c0_rises.begin(), model.c0_rises.end(),
                                                                        release + limit - period) -
                                                       std::lower_bound(model.c0_rises.begin(), model.c0_rises.end(),
                                                                        release)));
    auto first = std::lower_bound(model.c0_rises.begin(), model.c0_rises.end(), release);
    double settled_at = nan;
    for (std::size_t k = errors.size(); k-- > 0;) {
        if (std::fabs(errors[k]) >= settled_error) break;
        settled_at = *(first + static_cast<std::ptrdiff_t>(k));
    }
    if (std::isnan(settled_at)) return result;
    result.time = std::max(locked_at, settled_at) - release;
    return result;
}

std::vector<double> cold_start_rates(const Parameters& p) {
    std::vector<double> rates{250, 500};
    for (int band = 0; band < 4; ++band) {
        std::vector<double> edges{rate_for(p, band, p.vin_low.centre(), 1), rate_for(p, band, p.vin_high.centre(), 1),
                                  rate_for(p, band, p.vmid, 0.8), rate_for(p, band, p.vmid, 4.0 / 3.0)};
        for (double edge : edges)
            for (double side : {0.995, 1.005}) {
                double rate = edge * side;
                if (rate > 250 && rate < 500) rates.push_back(rate);
            }
    }
    std::sort(rates.begin(), rates.end());
    rates.erase(std::unique(rates.begin(), rates.end(), [](double a, double b) { return std::fabs(a - b) < 0.1; }),
                rates.end());
    return rates;
}

// Line drift after lock, finding 10 of the review

int drift_unlocks(const Parameters& parameters, const LogicFactory& make_logic, double rate_mhz, double factor) {
    const double release = 40e-9, lock = 6e-6, ramp = 4e-6, hold = 4e-6;
    const int steps = 100;
    Parameters p = parameters;
    auto logic = make_logic();
    Model model(p, *logic, 0.0);
    Reference reference(5e-9);
    reference.run(rate_mhz, cycles_in(release + lock + ramp + hold, rate_mhz));
    model.set_reference(reference.edges());
    model.at(0, [&] { model.reset(true); });
    model.at(release, [&] { model.reset(false); });
    bool locked_before = false;
    model.at(release + lock, [&] { locked_before = model.pins().locked && model.pins().en_tap; });
    for (int k = 1; k <= steps; ++k)
        model.at(release + lock + ramp * k / steps, [&, k] { p.drift = 1 + (factor - 1) * k / steps; });
    model.run(release + lock + ramp + hold);
    if (!locked_before) return -1;
    int unlocks = 0;
    for (const auto& [time, level] : model.locked_changes)
        if (time > release + lock && !level) ++unlocks;
    return unlocks;
}

// Loss of reference and mode changes at one rate

LossAndModes loss_and_modes(const Parameters& p, const LogicFactory& make_logic, double rate_mhz) {
    const double release = 40e-9, relock = 6.2e-6, stop = 30e-9;
    double period = 1e-6 / rate_mhz;
    double timeout = p.detector_at(rate_mhz).timeout;

    LossAndModes result;
    result.rate_mhz = rate_mhz;
    auto logic = make_logic();
    Model model(p, *logic, 0.0);
    Reference reference(5e-9);
    auto begin_case = [&] {
        ++result.cases;
        if (model.pins().locked) ++result.relocks;
    };

    // cold start from the reset band
    model.at(0, [&] { model.reset(true); });
    model.at(release, [&] { model.reset(false); });
    reference.run(rate_mhz, cycles_in(release + relock, rate_mhz));

    // bypass, hold, then back to locked, in the logic's order
    double modes = reference.next_rise();
    const int modes_data[] = {ctrl::mode_bypass, ctrl::mode_hold, ctrl::mode_locked};
    for (int k = 0; k < 3; ++k)
        model.at(modes + (0.1 + 0.8 * k) * 1e-6, [&, k] {
            begin_case();
            model.write(ctrl::address, ctrl::enable | modes_data[k] | ctrl::band(1));
        });
    reference.run(rate_mhz, cycles_in(2.5e-6, rate_mhz));

    // stops high and low, long and just longer than the timeout, and stops
    // high whose returning falling edge comes just before or after backstop
    std::vector<std::pair<bool, double>> stops{{true, stop}, {false, stop}};
    for (double extra : {5e-12, 50e-12, 200e-12, period / 2})
        for (bool high : {false, true}) stops.push_back({high, timeout + extra});
    double backstop = p.backstop_at(rate_mhz) + period / 2;
    for (double extra : {-50e-12, 50e-12}) stops.push_back({true, backstop + extra});
    stops.push_back({true, 2 * backstop});
    for (const auto& [high, gap] : stops) {
        model.at(reference.next_rise() - period, [&] { begin_case(); });
        reference.stop(high, gap);
        reference.run(rate_mhz, cycles_in(relock, rate_mhz));
        ++result.stops;
    }

    // rst_n while locked
    double reset_at = reference.next_rise() - 0.3 * period;
    model.at(reset_at, [&] {
        begin_case();
        result.reset_band = model.pins().locked ? model.pins().band : -1;
        model.reset(true);
    });
    model.at(reset_at + 3 * 8 * period, [&] { model.reset(false); });
    reference.run(rate_mhz, cycles_in(relock, rate_mhz));

    model.set_reference(reference.edges());
    model.run(reference.edges().back().time + 2 * timeout);
    // The final stop of the run is not a case
    for (const auto& flag : model.los_flags)
        if (flag.flag < reference.edges().back().time)
            result.worst_flag = std::max(result.worst_flag, flag.flag - flag.last_edge);
    result.shortest = model.shortest();
    return result;
}

// Loss of reference with a return at another rate, locked at first and back at
// second, then stopped again and back at first

LossAndModes rate_returns(const Parameters& p, const LogicFactory& make_logic, double first, double second) {
    const double release = 40e-9, relock = 6.2e-6, stop = 30e-9;

    LossAndModes result;
    result.rate_mhz = first;
    auto logic = make_logic();
    Model model(p, *logic, 0.0);
    Reference reference(5e-9);

    model.at(0, [&] { model.reset(true); });
    model.at(release, [&] { model.reset(false); });
    reference.run(first, cycles_in(release + relock, first));

    // stops low and high, long and just past the timeout of the rate that stops
    auto stops = [&](double rate) {
        double period = 1e-6 / rate, timeout = p.detector_at(rate).timeout;
        std::vector<std::pair<bool, double>> list;
        for (bool high : {false, true})
            for (double gap : {stop, timeout + 5e-12, timeout + 200e-12, timeout + period / 2}) list.push_back({high, gap});
        return list;
    };
    auto from_first = stops(first), from_second = stops(second);
    for (std::size_t k = 0; k < from_first.size(); ++k)
        for (auto [gone, back, gap] : {std::tuple{first, second, from_first[k]}, std::tuple{second, first, from_second[k]}}) {
            model.at(reference.next_rise() - 1e-6 / gone, [&] {
                ++result.cases;
                if (model.pins().locked) ++result.relocks;
            });
            reference.stop(gap.first, gap.second);
            reference.run(back, cycles_in(relock, back));
            ++result.stops;
        }

    model.set_reference(reference.edges());
    model.run(reference.edges().back().time + 2 * p.detector_at(first).timeout);
    for (const auto& flag : model.los_flags)
        if (flag.flag < reference.edges().back().time)
            result.worst_flag = std::max(result.worst_flag, flag.flag - flag.last_edge);
    result.shortest = model.shortest();
    return result;
}

}  // namespace bietap
