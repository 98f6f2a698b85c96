// bietap_model: the loop model's figures, the band search and lock point at one rate, and the phase-step comparison
#include "agreement.hpp"
#include "measure.hpp"
#include "scenarios.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <iostream>
#include <map>
#include <string>

using namespace bietap;

namespace {

const char* usage =
    "usage: bietap_model figures PARAMS --fref-mhz F\n"
    "       bietap_model search PARAMS --rate-mhz F\n"
    "       bietap_model lock PARAMS --band B --rate-mhz F\n"
    "       bietap_model step-length PARAMS --rate-mhz F --low-v V --high-v V\n"
    "       bietap_model agreement PARAMS WAVES --band B --vctrl-v V --rate-mhz F --first-ns T\n"
    "                    --pd-en-ns T --step-cycle N --step-ps S --cycles N --vdd V --c0 COL --c8 COL\n"
    "                    [--start-offset-ps E] [--errors FILE]";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::vector<std::string> files;
    std::map<std::string, std::string> options;

    const std::string& text(const std::string& name) const {
        auto found = options.find(name);
        if (found == options.end()) throw UsageError("missing " + name);
        return found->second;
    }

    double number(const std::string& name) const {
        const std::string& value = text(name);
        char* stop = nullptr;
        double parsed = std::strtod(value.c_str(), &stop);
        if (stop == value.c_str() || *stop != '\0' || !std::isfinite(parsed))
            throw UsageError(name + " takes a number, not '" + value + "'");
        return parsed;
    }

    long whole(const std::string& name) const {
        double value = number(name);
        if (value != std::floor(value)) throw UsageError(name + " takes a whole number");
        return static_cast<long>(value);
    }
};

Arguments parse(int argc, char** argv, int from) {
    Arguments arguments;
    for (int k = from; k < argc; ++k) {
        std::string word = argv[k];
        if (word.rfind("--", 0) == 0) {
            if (k + 1 >= argc) throw UsageError(word + " needs a value");
            arguments.options[word] = argv[++k];
        } else {
            arguments.files.push_back(word);
        }
    }
    return arguments;
}

double seconds_since(std::clock_t start) { return static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC; }

int figures(const Arguments& arguments) {
    if (arguments.files.size() != 1) throw UsageError("figures takes one parameter file");
    std::clock_t start = std::clock();
    Parameters p = read_parameters(arguments.files[0]);
    double fref = arguments.number("--fref-mhz");

    // bandwidth of every band that holds fref inside its inner thresholds
    for (int band = 0; band < 4; ++band) {
        double f = bandwidth_mhz(p, band, fref);
        if (std::isnan(f)) {
            std::fprintf(stderr, "band %d: cannot lock at %.0f MHz inside its inner thresholds\n", band, fref);
            continue;
        }
        double v = lock_vctrl(p, band, fref);
        std::fprintf(stderr, "band %d: lock vctrl %.3f V, Kdl %.0f ps/V, Icp %.2f uA (%.2f uA on short pulses), bandwidth %.2f MHz\n",
                     band, v, p.kdl(band, fref, v) * 1e12, (p.pump_up(v) + p.pump_dn(v)) / 2 * 1e6,
                     (p.pump_up(v) * p.pulse_efficiency(1e-15) + p.pump_dn(v) * p.pulse_efficiency(-1e-15)) / 2 * 1e6, f);
        std::printf("bandwidth_mhz = %.3f\n", f);
    }

    // cold starts from every start band
    double worst = 0;
    int unsettled = 0, harmonic = 0, runs = 0;
    ColdStart slowest;
    for (double rate : cold_start_rates(p))
        for (int band = 0; band < 4; ++band) {
            ColdStart run = cold_start(p, make_control_logic, rate, band);
            ++runs;
            if (run.harmonic) ++harmonic;
            std::fprintf(stderr, "cold start %.1f MHz from band %d: %s in band %d, D/T %.3f, %.3f us\n", rate, band,
                         run.locked ? "locked" : (run.cal_fail ? "cal_fail" : "not locked"), run.band,
                         run.delay_over_period, run.time * 1e6);
            if (std::isnan(run.time)) {
                ++unsettled;
            } else if (run.time > worst) {
                worst = run.time;
                slowest = run;
            }
        }
    std::fprintf(stderr, "%d cold starts, slowest %.3f us at %.1f MHz from band %d\n", runs, worst * 1e6,
                 slowest.rate_mhz, slowest.start_band);
    if (unsettled)
        std::fprintf(stderr, "%d cold starts did not lock and settle, so coldstart_us is not printed\n", unsettled);
    else
        std::printf("coldstart_us = %.3f\n", worst * 1e6);
    std::printf("coldstart_runs = %d\n", runs);
    std::printf("coldstart_unsettled = %d\n", unsettled);
    std::printf("harmonic_locks = %d\n", harmonic);

    // loss of reference and mode changes
    double flag = 0, shortest = 1e9;
    bool complete = true;
    for (double rate : {250.0, 400.0, 500.0}) {
        LossAndModes run = loss_and_modes(p, make_control_logic, rate);
        std::fprintf(stderr,
                     "%.0f MHz: %d cases (%d began locked), %d stops, flag %.2f ns, shortest pulse %.1f%% on out%d "
                     "at %.3f us, reset in band %d\n",
                     rate, run.cases, run.relocks, run.stops, run.worst_flag * 1e9, run.shortest.fraction * 100,
                     run.shortest.output, run.shortest.time * 1e6, run.reset_band);
        if (run.relocks != run.cases) complete = false;
        flag = std::max(flag, run.worst_flag);
        shortest = std::min(shortest, run.shortest.fraction);
    }
    for (auto [first, second] : {std::pair{250.0, 500.0}, std::pair{500.0, 250.0}}) {
        LossAndModes run = rate_returns(p, make_control_logic, first, second);
        std::fprintf(stderr,
                     "locked at %.0f MHz, back at %.0f MHz and again at %.0f MHz: %d cases (%d began locked), "
                     "flag %.2f ns, shortest pulse %.1f%% on out%d at %.3f us\n",
                     first, second, first, run.cases, run.relocks, run.worst_flag * 1e9, run.shortest.fraction * 100,
                     run.shortest.output, run.shortest.time * 1e6);
        if (run.relocks != run.cases) complete = false;
        flag = std::max(flag, run.worst_flag);
        shortest = std::min(shortest, run.shortest.fraction);
    }
    if (!complete) std::fprintf(stderr, "some cases began unlocked, so the pulse figure covers fewer cases\n");
    std::printf("los_flag_ns = %.3f\n", (flag + p.refc_delay) * 1e9);
    if (complete) std::printf("min_pulse_pct = %.2f\n", shortest * 100);

    // a warm-up drift of the line by 5% either way after lock, outputs on
    int unlocks = 0;
    bool drift_ran = true;
    for (double factor : {1.05, 0.95}) {
        int count = drift_unlocks(p, make_control_logic, fref, factor);
        std::fprintf(stderr, "line drift by %.2f after lock at %.0f MHz: %s\n", factor, fref,
                     count < 0 ? "never locked" : (std::to_string(count) + " times unlocked").c_str());
        if (count < 0) drift_ran = false;
        else unlocks += count;
    }
    if (drift_ran) std::printf("drift_unlocks = %d\n", unlocks);

    // pump mismatch where the search locks at fref
    ColdStart search = cold_start(p, make_control_logic, fref, 1);
    if (search.locked) {
        double up = p.pump_up(search.vctrl), dn = p.pump_dn(search.vctrl);
        std::printf("search_band = %d\n", search.band);
        std::printf("lock_vctrl_v = %.4f\n", search.vctrl);
        std::printf("pump_mismatch_pct = %.3f\n", 200 * (up - dn) / (up + dn));
    }
    std::printf("cpu_model_s = %.2f\n", seconds_since(start));
    return 0;
}

int search(const Arguments& arguments) {
    if (arguments.files.size() != 1) throw UsageError("search takes one parameter file");
    Parameters p = read_parameters(arguments.files[0]);
    ColdStart run = cold_start(p, make_control_logic, arguments.number("--rate-mhz"), 1);
    if (!run.locked || std::isnan(run.time)) {
        std::cerr << "bietap_model: the search at " << run.rate_mhz << " MHz did not lock (band " << run.band
                  << (run.cal_fail ? ", cal_fail" : "") << ")\n";
        return 1;
    }
    std::printf("band = %d\nvctrl_v = %.5f\ncoldstart_us = %.3f\ndelay_over_period = %.4f\n", run.band, run.vctrl,
                run.time * 1e6, run.delay_over_period);
    return 0;
}

int lock(const Arguments& arguments) {
    if (arguments.files.size() != 1) throw UsageError("lock takes one parameter file");
    Parameters p = read_parameters(arguments.files[0], Scope::step);
    int band = static_cast<int>(arguments.whole("--band"));
    double rate = arguments.number("--rate-mhz");
    double v = p.vctrl_for(band, rate, 1e-6 / rate);
    if (std::isnan(v)) {
        std::cerr << "bietap_model: band " << band << " has no vctrl at which D is one period at " << rate << " MHz\n";
        return 1;
    }
    std::printf("vctrl_v = %.5f\nkdl_ps_per_v = %.2f\n", v, p.kdl(band, rate, v) * 1e12);
    return 0;
}

// The slowest loop of the bands that hold the rate between two vctrl levels,
// and the cycles after a step that cover four of its time constants
int step_length(const Arguments& arguments) {
    if (arguments.files.size() != 1) throw UsageError("step-length takes one parameter file");
    Parameters p = read_parameters(arguments.files[0], Scope::step);
    double rate = arguments.number("--rate-mhz");
    double low = arguments.number("--low-v"), high = arguments.number("--high-v");
    double slowest = std::nan("");
    for (int band = 0; band < 4; ++band) {
        double v = p.vctrl_for(band, rate, 1e-6 / rate);
        if (std::isnan(v) || v <= low || v >= high) continue;
        double f = bandwidth_at_mhz(p, band, rate, v);
        std::fprintf(stderr, "band %d: lock vctrl %.3f V, bandwidth %.3f MHz\n", band, v, f);
        if (std::isnan(f)) continue;
        if (std::isnan(slowest) || f < slowest) slowest = f;
    }
    if (std::isnan(slowest)) {
        std::cerr << "bietap_model: no band holds " << rate << " MHz between " << low << " and " << high << " V\n";
        return 1;
    }
    std::printf("slowest_bandwidth_mhz = %.3f\nstep_cycles = %zu\n", slowest, cycles_after_step(slowest, rate));
    return 0;
}

int agreement(const Arguments& arguments) {
    if (arguments.files.size() != 2) throw UsageError("agreement takes a parameter file and a waveform file");
    Parameters p = read_parameters(arguments.files[0], Scope::step);
    StepSetup setup;
    setup.band = static_cast<int>(arguments.whole("--band"));
    setup.vctrl = arguments.number("--vctrl-v");
    setup.rate_mhz = arguments.number("--rate-mhz");
    setup.first_edge = arguments.number("--first-ns") * 1e-9;
    setup.pd_en_at = arguments.number("--pd-en-ns") * 1e-9;
    setup.step_cycle = arguments.whole("--step-cycle");
    setup.step = arguments.number("--step-ps") * 1e-12;
    setup.cycles_after = arguments.whole("--cycles");
    // The model starts as far from its own lock as the transistors started from theirs
    setup.settle = true;
    if (arguments.options.count("--start-offset-ps")) setup.start_offset = arguments.number("--start-offset-ps") * 1e-12;
    double vdd = arguments.number("--vdd");
    double period = 1e-6 / setup.rate_mhz;

    StepResponse model = step_response(p, setup);
    if (model.diverged) {
        std::cerr << "bietap_model: the model's error grows after the step, the loop diverges\n";
        return 1;
    }

    Table waves = read_wrdata(arguments.files[1]);
    auto c0 = crossings(waves.time(), waves.column(arguments.text("--c0")), vdd / 2, 0.1 * vdd).rise;
    auto c8 = crossings(waves.time(), waves.column(arguments.text("--c8")), vdd / 2, 0.1 * vdd).rise;
    auto transistor = step_errors(c0, c8, model.threshold, static_cast<std::size_t>(setup.cycles_after));
    auto first = std::lower_bound(c0.begin(), c0.end(), model.threshold);
    if (std::fabs(*first - model.cycle0) > period / 4)
        throw AgreementError("the transistors' first c0 after the step is " +
                             std::to_string((*first - model.cycle0) * 1e12) + " ps from the model's");

    // Each side's response is taken from its own settled error over the ten
    // cycles before the step, so a static phase error does not count as a
    // difference in the response
    auto first_before = std::lower_bound(c0.begin(), c0.end(), model.threshold) - 10;
    if (first_before < c0.begin()) throw AgreementError("fewer than ten transistor cycles before the step");
    auto transistor_before = step_errors(c0, c8, *first_before - period / 2, 10);
    double model_settled = 0, transistor_settled = 0;
    for (std::size_t k = 0; k < 10; ++k) {
        model_settled += model.before[k] / 10;
        transistor_settled += transistor_before[k] / 10;
    }
    // cycles 2 to N - 1 after the step, N being the run's own length
    std::size_t last = static_cast<std::size_t>(setup.cycles_after) - 1;
    double pct = response_agreement_pct(model.errors, model_settled, transistor, transistor_settled, 2, last);
    double raw = agreement_pct(model.errors, transistor, 2, last);
    if (arguments.options.count("--errors")) {
        write_errors(arguments.text("--errors") + ".model", model.errors);
        write_errors(arguments.text("--errors") + ".transistor", transistor);
    }
    std::printf("step_error_pct = %.2f\n", pct);
    std::printf("step_error_raw_pct = %.2f\n", raw);
    std::printf("settled_error_model_ps = %.2f\n", model_settled * 1e12);
    std::printf("settled_error_transistor_ps = %.2f\n", transistor_settled * 1e12);
    std::printf("step_first_error_ps = %.2f\n", transistor[0] * 1e12);
    std::printf("model_start_vctrl_v = %.5f\n", model.start_vctrl);
    std::printf("cpu_model_s = %.4f\n", model.cpu_s);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::cerr << usage << "\n";
        return 2;
    }
    std::string command = argv[1];
    try {
        Arguments arguments = parse(argc, argv, 2);
        if (command == "figures") return figures(arguments);
        if (command == "search") return search(arguments);
        if (command == "lock") return lock(arguments);
        if (command == "step-length") return step_length(arguments);
        if (command == "agreement") return agreement(arguments);
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::cerr << "bietap_model: " << error.what() << "\n" << usage << "\n";
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "bietap_model: " << error.what() << "\n";
        return 1;
    }
}
