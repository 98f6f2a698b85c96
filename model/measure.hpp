// Lock figures from the waveforms of an ngspice transient run
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace bietap {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One wrdata file written with wr_singlescale and wr_vecnames
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;
};

Table read_wrdata(const std::string& path);

struct Edges {
    std::vector<double> rise;
    std::vector<double> fall;
};

// Crossings of threshold, each counted once the signal has gone hysteresis
// beyond it, and timed at its last pass through threshold before that.
Edges crossings(const std::vector<double>& time, const std::vector<double>& value,
                double threshold, double hysteresis);

std::vector<double> inside(const std::vector<double>& edges, double start, double end);
double nearest(const std::vector<double>& edges, double t);
double mean(const std::vector<double>& values);

// e = t_fb - t_ref - T for each of the last `cycles` fb edges in [start, end]
std::vector<double> cycle_errors(const std::vector<double>& ref_rise,
                                 const std::vector<double>& fb_rise, double period,
                                 double start, double end, std::size_t cycles);
double phase_error(const std::vector<double>& errors);
double drift(const std::vector<double>& errors);

// Duty of every whole cycle in [start, end], with its count
struct Duty {
    double fraction;
    std::size_t cycles;
};
Duty duty(const Edges& edges, double start, double end);

double time_average(const std::vector<double>& time, const std::vector<double>& value,
                    double start, double end);
double supply_power(const std::vector<double>& time, const std::vector<double>& current,
                    double vdd, double start, double end);

struct LockSetup {
    double period = 0;
    double vdd = 0;
    std::string ref, fb, out, supply;
    std::size_t cycles = 20;
    double window = 24;
};

struct LockFigures {
    bool locked;
    double phase_error_ps;
    double drift_ps;
    double duty_pct;
    double power_mw;
};

constexpr double max_phase_error_ps = 30;
constexpr double max_drift_ps = 2;
constexpr std::size_t min_duty_cycles = 20;

LockFigures measure_lock(const Table& table, const LockSetup& setup);

}  // namespace bietap
