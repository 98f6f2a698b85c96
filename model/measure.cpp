// Lock figures from the waveforms of an ngspice transient run
#include "measure.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <sstream>

namespace bietap {

namespace {

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// wrdata names a column after the expression it was given, so v(x.c0) and
// x.c0 are the same node, and i(vsupply) and vsupply#branch the same current.
std::string canonical(const std::string& name) {
    std::string text = lower(name);
    auto wrapped = [&](char kind) {
        return text.size() > 3 && text[0] == kind && text[1] == '(' && text.back() == ')';
    };
    if (wrapped('v')) return text.substr(2, text.size() - 3);
    if (wrapped('i')) return text.substr(2, text.size() - 3) + "#branch";
    return text;
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> fields;
    for (std::string field; stream >> field;) fields.push_back(field);
    return fields;
}

bool parse_number(const std::string& text, double& value) {
    char* stop = nullptr;
    value = std::strtod(text.c_str(), &stop);
    return stop != text.c_str() && *stop == '\0';
}

double interpolate(double t0, double v0, double t1, double v1, double t) {
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

std::string ns(double seconds) {
    std::ostringstream text;
    text << seconds * 1e9 << " ns";
    return text.str();
}

}  // namespace

const std::vector<double>& Table::column(const std::string& name) const {
    for (std::size_t k = 0; k < names.size(); ++k)
        if (lower(names[k]) == lower(name)) return columns[k];
    for (std::size_t k = 0; k < names.size(); ++k)
        if (canonical(names[k]) == canonical(name)) return columns[k];

    std::string known;
    for (const auto& other : names) known += " " + other;
    throw MeasureError("no column '" + name + "' in the header (columns:" + known + ")");
}

Table read_wrdata(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw MeasureError(path + ": cannot open");

    Table table;
    std::string line;
    std::size_t number = 0;
    auto where = [&] { return path + ":" + std::to_string(number) + ": "; };

    // header, after any leading comment lines
    while (std::getline(file, line)) {
        ++number;
        auto fields = split(line);
        if (fields.empty() || fields[0][0] == '#') continue;
        table.names = fields;
        break;
    }
    if (table.names.empty()) throw MeasureError(path + ": empty file, no header");
    if (lower(table.names[0]) != "time")
        throw MeasureError(where() + "first column is '" + table.names[0] + "', not time");
    if (table.names.size() < 2) throw MeasureError(where() + "header names no signal");
    table.columns.resize(table.names.size());

    // rows
    while (std::getline(file, line)) {
        ++number;
        auto fields = split(line);
        if (fields.empty()) continue;
        // ngspice ends every row with a line end, so a row without one was cut short
        if (file.eof()) throw MeasureError(where() + "last row has no line end, file truncated");
        if (fields.size() != table.names.size())
            throw MeasureError(where() + std::to_string(fields.size()) + " fields, header has " +
                               std::to_string(table.names.size()));
        for (std::size_t k = 0; k < fields.size(); ++k) {
            double value;
            if (!parse_number(fields[k], value))
                throw MeasureError(where() + "'" + fields[k] + "' is not a number");
            if (!std::isfinite(value))
                throw MeasureError(where() + "'" + fields[k] + "' is not finite");
            table.columns[k].push_back(value);
        }
        // Where ngspice cuts its step below the printed precision, two rows
        // carry the same time stamp. That is sound output, so only a fall fails.
        const auto& time = table.columns[0];
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw MeasureError(where() + "time falls");
    }
    if (file.bad()) throw MeasureError(path + ": read error");
    if (table.columns[0].size() < 2) throw MeasureError(path + ": fewer than two rows");
    return table;
}

Edges crossings(const std::vector<double>& time, const std::vector<double>& value,
                double threshold, double hysteresis) {
    enum class Level { unknown, low, high };
    Level level = Level::unknown;
    double candidate = 0;
    Edges edges;

    for (std::size_t k = 0; k < time.size(); ++k) {
        double v = value[k];
        if (k > 0) {
            double t0 = time[k - 1], v0 = value[k - 1], t1 = time[k];
            bool up = v0 < threshold && v >= threshold;
            bool down = v0 >= threshold && v < threshold;
            if ((level == Level::low && up) || (level == Level::high && down))
                candidate = t0 + (threshold - v0) * (t1 - t0) / (v - v0);
        }

        if (v >= threshold + hysteresis) {
            if (level == Level::low) edges.rise.push_back(candidate);
            level = Level::high;
        } else if (v <= threshold - hysteresis) {
            if (level == Level::high) edges.fall.push_back(candidate);
            level = Level::low;
        }
    }
    return edges;
}

std::vector<double> inside(const std::vector<double>& edges, double start, double end) {
    std::vector<double> kept;
    for (double t : edges)
        if (t >= start && t <= end) kept.push_back(t);
    return kept;
}

double nearest(const std::vector<double>& edges, double t) {
    if (edges.empty()) throw MeasureError("no edge to pair with");
    auto after = std::lower_bound(edges.begin(), edges.end(), t);
    if (after == edges.begin()) return *after;
    auto before = std::prev(after);
    if (after == edges.end()) return *before;
    return (t - *before <= *after - t) ? *before : *after;
}

double mean(const std::vector<double>& values) {
    double sum = 0;
    for (double v : values) sum += v;
    return sum / static_cast<double>(values.size());
}

std::vector<double> cycle_errors(const std::vector<double>& ref_rise,
                                 const std::vector<double>& fb_rise, double period,
                                 double start, double end, std::size_t cycles) {
    auto fb = inside(fb_rise, start, end);
    if (fb.size() < cycles) throw MeasureError("too few fb edges for the cycle count");

    std::vector<double> errors;
    for (auto t_fb = fb.end() - static_cast<std::ptrdiff_t>(cycles); t_fb != fb.end(); ++t_fb)
        errors.push_back(*t_fb - nearest(ref_rise, *t_fb - period) - period);
    return errors;
}

double phase_error(const std::vector<double>& errors) { return std::fabs(mean(errors)); }

double drift(const std::vector<double>& errors) {
    auto half = static_cast<std::ptrdiff_t>(errors.size() / 2);
    std::vector<double> earlier(errors.begin(), errors.begin() + half);
    std::vector<double> later(errors.end() - half, errors.end());
    return std::fabs(mean(later) - mean(earlier));
}

Duty duty(const Edges& edges, double start, double end) {
    auto rise = inside(edges.rise, start, end);
    double sum = 0;
    std::size_t cycles = 0;
    for (std::size_t k = 0; k + 1 < rise.size(); ++k) {
        auto fall = std::upper_bound(edges.fall.begin(), edges.fall.end(), rise[k]);
        if (fall == edges.fall.end() || *fall >= rise[k + 1]) continue;
        sum += (*fall - rise[k]) / (rise[k + 1] - rise[k]);
        ++cycles;
    }
    return {cycles ? sum / static_cast<double>(cycles) : NAN, cycles};
}

double time_average(const std::vector<double>& time, const std::vector<double>& value,
                    double start, double end) {
    if (!(start >= time.front() && end <= time.back() && end > start))
        throw MeasureError("averaging window outside the run");

    double area = 0;
    for (std::size_t k = 0; k + 1 < time.size(); ++k) {
        double t0 = time[k], t1 = time[k + 1];
        double a = std::max(t0, start), b = std::min(t1, end);
        if (b <= a) continue;
        double va = interpolate(t0, value[k], t1, value[k + 1], a);
        double vb = interpolate(t0, value[k], t1, value[k + 1], b);
        area += (b - a) * (va + vb) / 2;
    }
    return area / (end - start);
}

double supply_power(const std::vector<double>& time, const std::vector<double>& current,
                    double vdd, double start, double end) {
    return -vdd * time_average(time, current, start, end);
}

LockFigures measure_lock(const Table& table, const LockSetup& setup) {
    if (!(setup.period > 0 && std::isfinite(setup.period))) throw MeasureError("bad period");
    if (!(setup.vdd > 0 && std::isfinite(setup.vdd))) throw MeasureError("bad vdd");
    if (!(setup.window > 0 && std::isfinite(setup.window))) throw MeasureError("bad window");
    if (setup.cycles < 2) throw MeasureError("cycles must be 2 or more");

    const auto& time = table.time();
    const auto& ref = table.column(setup.ref);
    const auto& fb = table.column(setup.fb);
    const auto& out = table.column(setup.out);
    const auto& supply = table.column(setup.supply);

    // window
    double end = time.back();
    double start = end - setup.window * setup.period;
    if (start < time.front())
        throw MeasureError("run of " + ns(end - time.front()) + " is shorter than the window of " +
                           ns(end - start));

    double threshold = setup.vdd / 2, hysteresis = 0.1 * setup.vdd;
    Edges ref_edges = crossings(time, ref, threshold, hysteresis);
    Edges fb_edges = crossings(time, fb, threshold, hysteresis);
    Edges out_edges = crossings(time, out, threshold, hysteresis);

    // edge counts
    auto count_in_window = [&](const Edges& edges) {
        return inside(edges.rise, start, end).size();
    };
    auto need = [&](const std::string& name, std::size_t found, std::size_t wanted,
                    const std::string& what) {
        if (found < wanted)
            throw MeasureError(name + " gives " + std::to_string(found) + " " + what +
                               " in the window, " + std::to_string(wanted) + " needed");
    };
    need(setup.ref, count_in_window(ref_edges), setup.cycles, "rising edges");
    need(setup.fb, count_in_window(fb_edges), setup.cycles, "rising edges");
    Duty out_duty = duty(out_edges, start, end);
    need(setup.out, out_duty.cycles, min_duty_cycles, "whole cycles");

    // figures
    auto errors = cycle_errors(ref_edges.rise, fb_edges.rise, setup.period, start, end, setup.cycles);
    LockFigures figures;
    figures.phase_error_ps = phase_error(errors) * 1e12;
    figures.drift_ps = drift(errors) * 1e12;
    figures.duty_pct = out_duty.fraction * 100;
    figures.power_mw = supply_power(time, supply, setup.vdd, start, end) * 1e3;
    figures.locked = figures.phase_error_ps < max_phase_error_ps && figures.drift_ps < max_drift_ps;

    for (double value : {figures.phase_error_ps, figures.drift_ps, figures.duty_pct, figures.power_mw})
        if (!std::isfinite(value)) throw MeasureError("a figure came out non-finite");
    if (figures.power_mw < 0)
        throw MeasureError(setup.supply + " absorbs " + std::to_string(-figures.power_mw) +
                           " mW on average, so it is not the supply or its sign is reversed");
    // -vdd times a zero current is -0, which would print as -0.000
    figures.power_mw = std::fabs(figures.power_mw);
    return figures;
}

}  // namespace bietap
