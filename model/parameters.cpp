// Parameter file of the loop model: reading, writing and lookups
#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <limits>
#include <map>
#include <set>
#include <sstream>

namespace bietap {

namespace {

constexpr double ps = 1e-12, ns = 1e-9, ua = 1e-6, pf = 1e-12, mv = 1e-3;

// A keyword, its field count, whether it appears once or as rows of a table,
// and whether a phase step near lock reads it
struct Keyword {
    const char* name;
    std::size_t fields;
    bool rows;
    bool step;
};

const Keyword keywords[] = {
    {"corner", 1, false, true},          {"vdd_v", 1, false, true},         {"vmid_v", 1, false, true},
    {"filter_pf", 1, false, true},       {"line_bias_ns", 3, false, true},  {"pump", 3, true, true},
    {"pulse", 3, true, true},            {"line", 7, true, true},           {"refc_ps", 1, false, false},
    {"pfd_ps", 5, false, true},          {"pfd_t_en_ps", 1, false, true},   {"pfd_disable_ps", 1, false, true},
    {"guard", 3, true, false},           {"monitor", 3, true, false},       {"monitor_delay_ns", 1, false, false},
    {"preset", 2, true, false},          {"detector", 5, true, false},      {"divider_ps", 1, false, false},
    {"gate_ps", 3, false, false},        {"gate_edges", 1, false, false},   {"backstop", 2, true, false},
    {"pulse_limit_ns", 2, false, true},
};

const Keyword* find_keyword(const std::string& name) {
    for (const auto& keyword : keywords)
        if (name == keyword.name) return &keyword;
    return nullptr;
}

struct Line {
    std::size_t number;
    std::vector<std::string> fields;
};

class Reader {
public:
    explicit Reader(std::string name) : name_(std::move(name)) {}

    std::string at(const Line& line) const { return name_ + ":" + std::to_string(line.number) + ": "; }

    double number(const Line& line, std::size_t field) const {
        const std::string& text = line.fields.at(field);
        char* stop = nullptr;
        double value = std::strtod(text.c_str(), &stop);
        if (stop == text.c_str() || *stop != '\0' || !std::isfinite(value))
            throw ParameterError(at(line) + line.fields[0] + ": field " + std::to_string(field) + " '" +
                                 text + "' is not a number");
        return value;
    }

    double positive(const Line& line, std::size_t field) const {
        double value = number(line, field);
        if (value <= 0)
            throw ParameterError(at(line) + line.fields[0] + ": field " + std::to_string(field) +
                                 " must be positive");
        return value;
    }

    int whole(const Line& line, std::size_t field, int low, int high) const {
        double value = number(line, field);
        if (value != std::floor(value) || value < low || value > high)
            throw ParameterError(at(line) + line.fields[0] + ": field " + std::to_string(field) + " '" +
                                 line.fields[field] + "' must be a whole number from " +
                                 std::to_string(low) + " to " + std::to_string(high));
        return static_cast<int>(value);
    }

    const std::string& name() const { return name_; }

private:
    std::string name_;
};

void sort_by_rate(std::vector<GuardOffsets>& table) {
    std::sort(table.begin(), table.end(),
              [](const GuardOffsets& a, const GuardOffsets& b) { return a.rate_mhz < b.rate_mhz; });
}

// Two measured rates that bracket rate and the weight of the slower one, by period
struct Bracket {
    std::size_t slow, fast;
    double weight;
};

template <typename Rates>
Bracket bracket(const Rates& rates, double rate_mhz) {
    if (rate_mhz <= rates.front()) return {0, 0, 1};
    if (rate_mhz >= rates.back()) return {rates.size() - 1, rates.size() - 1, 1};
    std::size_t fast = 1;
    while (rates[fast] < rate_mhz) ++fast;
    double period = 1 / rate_mhz, slow_period = 1 / rates[fast - 1], fast_period = 1 / rates[fast];
    return {fast - 1, fast, (period - fast_period) / (slow_period - fast_period)};
}

}  // namespace

Parameters parse_parameters(std::istream& in, const std::string& name, Scope scope) {
    Reader reader(name);
    std::map<std::string, std::vector<Line>> found;
    std::string text;
    std::size_t number = 0;
    while (std::getline(in, text)) {
        ++number;
        std::istringstream stream(text);
        Line line{number, {}};
        for (std::string field; stream >> field;) line.fields.push_back(field);
        if (line.fields.empty() || line.fields[0][0] == '#') continue;

        const Keyword* keyword = find_keyword(line.fields[0]);
        if (!keyword) throw ParameterError(reader.at(line) + "unknown parameter '" + line.fields[0] + "'");
        if (line.fields.size() != keyword->fields + 1)
            throw ParameterError(reader.at(line) + line.fields[0] + " takes " + std::to_string(keyword->fields) +
                                 " fields, not " + std::to_string(line.fields.size() - 1));
        if (!keyword->rows && found.count(keyword->name))
            throw ParameterError(reader.at(line) + "second '" + line.fields[0] + "' line");
        found[keyword->name].push_back(line);
    }
    if (in.bad()) throw ParameterError(name + ": read error");
    for (const auto& keyword : keywords)
        if (!found.count(keyword.name) && (scope == Scope::model || keyword.step))
            throw ParameterError(name + ": no '" + keyword.name + "' line");
    std::set<std::string> present;
    for (const auto& entry : found) present.insert(entry.first);
    auto given = [&](const char* key) { return present.count(key) > 0; };

    auto single = [&](const char* key) -> const Line& { return found[key].front(); };
    Parameters p;
    p.corner = single("corner").fields[1];
    p.vdd = reader.positive(single("vdd_v"), 1);
    p.vmid = reader.positive(single("vmid_v"), 1);
    p.capacitance = reader.positive(single("filter_pf"), 1) * pf;
    p.line_bias_delay = reader.number(single("line_bias_ns"), 1) * ns;
    p.line_bias = reader.number(single("line_bias_ns"), 2) * ns;
    p.line_bias2 = reader.number(single("line_bias_ns"), 3) * ns;
    if (p.line_bias_delay < 0 || p.line_bias < 0 || p.line_bias2 < 0)
        throw ParameterError(reader.at(single("line_bias_ns")) + "line_bias_ns: negative delay or time constant");
    if (given("refc_ps")) p.refc_delay = reader.positive(single("refc_ps"), 1) * ps;

    const Line& pfd = single("pfd_ps");
    p.pfd_up_tcq = reader.positive(pfd, 1) * ps;
    p.pfd_dn_tcq = reader.positive(pfd, 2) * ps;
    p.pfd_up_clear = reader.positive(pfd, 3) * ps;
    p.pfd_dn_clear = reader.positive(pfd, 4) * ps;
    p.pfd_release = reader.positive(pfd, 5) * ps;
    if (p.pfd_up_clear <= p.pfd_up_tcq || p.pfd_dn_clear <= p.pfd_dn_tcq)
        throw ParameterError(reader.at(pfd) + "pfd_ps: UP or DN clears before it is set");
    if (p.pfd_release <= std::max(p.pfd_up_clear, p.pfd_dn_clear))
        throw ParameterError(reader.at(pfd) + "pfd_ps: the reset is released before UP and DN clear");
    p.t_en = reader.positive(single("pfd_t_en_ps"), 1) * ps;
    p.pfd_disable = reader.positive(single("pfd_disable_ps"), 1) * ps;
    const Line& limit = single("pulse_limit_ns");
    p.limit_time = reader.positive(limit, 1) * ns;
    p.limit_reset = reader.positive(limit, 2) * ns;
    if (p.limit_reset >= p.limit_time)
        throw ParameterError(reader.at(limit) + "pulse_limit_ns: the reset outlasts the limit");
    if (given("monitor_delay_ns")) {
        p.monitor_delay = reader.number(single("monitor_delay_ns"), 1) * ns;
        if (p.monitor_delay < 0) throw ParameterError(reader.at(single("monitor_delay_ns")) + "negative delay");
    }
    if (given("divider_ps")) p.divider_delay = reader.positive(single("divider_ps"), 1) * ps;
    if (given("gate_ps")) {
        const Line& gate = single("gate_ps");
        p.gate_tap = reader.positive(gate, 1) * ps;
        p.gate_ref = reader.positive(gate, 2) * ps;
        p.gate_backstop = reader.positive(gate, 3) * ps;
    }
    if (given("gate_edges")) p.gate_edges = reader.whole(single("gate_edges"), 1, 1, 4);

    // pump currents over vctrl
    for (const Line& line : found["pump"]) {
        PumpPoint point{reader.number(line, 1), reader.positive(line, 2) * ua, reader.positive(line, 3) * ua};
        if (!p.pump.empty() && point.vctrl <= p.pump.back().vctrl)
            throw ParameterError(reader.at(line) + "pump: vctrl must rise from row to row");
        p.pump.push_back(point);
    }
    if (p.pump.size() < 2) throw ParameterError(name + ": fewer than two pump rows");

    // pulse charge against lead, each sign in rising size of lead
    for (const Line& line : found["pulse"]) {
        PulseCharge row{reader.number(line, 1), reader.number(line, 2) * ps, reader.number(line, 3) * 1e-15};
        if (row.lead == 0 || row.charge * row.lead <= 0)
            throw ParameterError(reader.at(line) + "pulse: the lead must be nonzero and the charge of its sign");
        p.pulse.push_back(row);
    }
    std::sort(p.pulse.begin(), p.pulse.end(), [](const PulseCharge& a, const PulseCharge& b) { return a.lead < b.lead; });
    if (p.pulse.empty() || p.pulse.front().lead > 0 || p.pulse.back().lead < 0)
        throw ParameterError(name + ": pulse rows must hold a positive and a negative lead");

    // tuning curves, one for each band and rate
    for (const Line& line : found["line"]) {
        int band = reader.whole(line, 1, 0, 3);
        double rate = reader.positive(line, 2);
        TuningPoint point{reader.number(line, 3), reader.positive(line, 4) * ps, reader.positive(line, 5) * ps,
                          reader.number(line, 6) * ps, line.fields[7]};
        if (point.receiver < 0) throw ParameterError(reader.at(line) + "line: negative receiver delay");
        if (point.taps.size() != 9 || point.taps.find_first_not_of("THL") != std::string::npos)
            throw ParameterError(reader.at(line) + "line: taps '" + point.taps +
                                 "' must be nine letters of T, H and L");
        if (point.taps[0] != 'T') throw ParameterError(reader.at(line) + "line: tap 0 must toggle");
        auto curve = std::find_if(p.line.begin(), p.line.end(), [&](const TuningCurve& c) {
            return c.band == band && c.rate_mhz == rate;
        });
        if (curve == p.line.end()) {
            p.line.push_back({band, rate, {}});
            curve = p.line.end() - 1;
        }
        if (!curve->points.empty() && point.vctrl <= curve->points.back().vctrl)
            throw ParameterError(reader.at(line) + "line: vctrl must rise within a band and rate");
        curve->points.push_back(point);
    }
    std::set<double> rates;
    for (const auto& curve : p.line) rates.insert(curve.rate_mhz);
    for (int band = 0; band < 4; ++band)
        for (double rate : rates) {
            auto curve = std::find_if(p.line.begin(), p.line.end(), [&](const TuningCurve& c) {
                return c.band == band && c.rate_mhz == rate;
            });
            std::ostringstream where;
            where << name << ": band " << band << " at " << rate << " MHz";
            if (curve == p.line.end()) throw ParameterError(where.str() + " has no line rows");
            if (curve->points.size() < 2) throw ParameterError(where.str() + " has fewer than two line rows");
        }
    std::sort(p.line.begin(), p.line.end(), [](const TuningCurve& a, const TuningCurve& b) {
        return a.band != b.band ? a.band < b.band : a.rate_mhz < b.rate_mhz;
    });

    // guard boundaries at each rate
    for (const Line& line : found["guard"]) {
        GuardOffsets offsets{reader.positive(line, 1), reader.number(line, 2) * ps, reader.number(line, 3) * ps};
        for (const auto& other : p.guard)
            if (other.rate_mhz == offsets.rate_mhz)
                throw ParameterError(reader.at(line) + "guard: second row for this rate");
        p.guard.push_back(offsets);
    }
    sort_by_rate(p.guard);

    // monitor trip points
    std::map<std::string, Trip*> trips{
        {"vin_low", &p.vin_low}, {"vin_high", &p.vin_high}, {"vout_low", &p.vout_low}, {"vout_high", &p.vout_high}};
    std::set<std::string> trips_seen;
    for (const Line& line : found["monitor"]) {
        auto trip = trips.find(line.fields[1]);
        if (trip == trips.end())
            throw ParameterError(reader.at(line) + "monitor: unknown threshold '" + line.fields[1] + "'");
        if (!trips_seen.insert(line.fields[1]).second)
            throw ParameterError(reader.at(line) + "monitor: second row for " + line.fields[1]);
        trip->second->up = reader.positive(line, 2) * mv;
        trip->second->down = reader.positive(line, 3) * mv;
        if (trip->second->up < trip->second->down)
            throw ParameterError(reader.at(line) + "monitor: " + line.fields[1] + " trips lower on rising vctrl");
    }
    if (given("monitor") && trips_seen.size() != trips.size())
        throw ParameterError(name + ": monitor rows do not cover all four thresholds");

    // preset settling from below and from above vmid
    for (const Line& line : found["preset"])
        p.preset.push_back({reader.number(line, 1), reader.positive(line, 2) * ns});
    bool below = false, above = false;
    for (const auto& row : p.preset) {
        if (std::fabs(row.start - p.vmid) <= 0.02)
            throw ParameterError(name + ": a preset row starts within 20 mV of vmid");
        (row.start < p.vmid ? below : above) = true;
    }
    if (given("preset") && (!below || !above))
        throw ParameterError(name + ": preset rows must start below and above vmid");

    // detector timing at each rate
    for (const Line& line : found["detector"]) {
        DetectorTiming timing{reader.positive(line, 1), reader.positive(line, 2) * ns, reader.positive(line, 3) * ns,
                              reader.whole(line, 4, 1, 8), reader.number(line, 5) * ps};
        if (timing.flag < timing.timeout)
            throw ParameterError(reader.at(line) + "detector: the flag comes before the timeout");
        for (const auto& other : p.detector)
            if (other.rate_mhz == timing.rate_mhz)
                throw ParameterError(reader.at(line) + "detector: second row for this rate");
        p.detector.push_back(timing);
    }
    std::sort(p.detector.begin(), p.detector.end(),
              [](const DetectorTiming& a, const DetectorTiming& b) { return a.rate_mhz < b.rate_mhz; });

    // backstop at each rate, after the timeout there
    for (const Line& line : found["backstop"]) {
        BackstopTiming timing{reader.positive(line, 1), reader.positive(line, 2) * ns};
        for (const auto& other : p.backstop)
            if (other.rate_mhz == timing.rate_mhz)
                throw ParameterError(reader.at(line) + "backstop: second row for this rate");
        p.backstop.push_back(timing);
    }
    std::sort(p.backstop.begin(), p.backstop.end(),
              [](const BackstopTiming& a, const BackstopTiming& b) { return a.rate_mhz < b.rate_mhz; });
    for (const auto& timing : p.backstop)
        if (!p.detector.empty() && timing.time <= p.detector_at(timing.rate_mhz).flag) {
            std::ostringstream message;
            message << name << ": backstop at " << timing.rate_mhz << " MHz comes before los";
            throw ParameterError(message.str());
        }
    return p;
}

Parameters read_parameters(const std::string& path, Scope scope) {
    std::ifstream file(path);
    if (!file) throw ParameterError(path + ": cannot open");
    return parse_parameters(file, path, scope);
}

void write_parameters(std::ostream& out, const Parameters& p) {
    out << std::setprecision(7);
    out << "corner " << p.corner << "\n";
    out << "vdd_v " << p.vdd << "\nvmid_v " << p.vmid << "\n";
    out << "filter_pf " << p.capacitance / pf << "\nline_bias_ns " << p.line_bias_delay / ns << " " << p.line_bias / ns << " "
        << p.line_bias2 / ns << "\n";
    for (const auto& point : p.pump) out << "pump " << point.vctrl << " " << point.up / ua << " " << point.dn / ua << "\n";
    for (const auto& row : p.pulse) out << "pulse " << row.vctrl << " " << row.lead / ps << " " << row.charge / 1e-15 << "\n";
    for (const auto& curve : p.line)
        for (const auto& point : curve.points)
            out << "line " << curve.band << " " << curve.rate_mhz << " " << point.vctrl << " " << point.delay / ps << " "
                << point.c0_delay / ps << " " << point.receiver / ps << " " << point.taps << "\n";
    out << "refc_ps " << p.refc_delay / ps << "\n";
    out << "pfd_ps " << p.pfd_up_tcq / ps << " " << p.pfd_dn_tcq / ps << " " << p.pfd_up_clear / ps << " " << p.pfd_dn_clear / ps << " "
        << p.pfd_release / ps << "\n";
    out << "pfd_t_en_ps " << p.t_en / ps << "\npfd_disable_ps " << p.pfd_disable / ps << "\n";
    out << "pulse_limit_ns " << p.limit_time / ns << " " << p.limit_reset / ns << "\n";
    for (const auto& guard : p.guard)
        out << "guard " << guard.rate_mhz << " " << guard.rise / ps << " " << guard.fall / ps << "\n";
    const std::pair<const char*, const Trip*> trips[] = {
        {"vin_low", &p.vin_low}, {"vin_high", &p.vin_high}, {"vout_low", &p.vout_low}, {"vout_high", &p.vout_high}};
    for (const auto& [trip_name, trip] : trips)
        out << "monitor " << trip_name << " " << trip->up / mv << " " << trip->down / mv << "\n";
    out << "monitor_delay_ns " << p.monitor_delay / ns << "\n";
    for (const auto& row : p.preset) out << "preset " << row.start << " " << row.settle / ns << "\n";
    for (const auto& timing : p.detector)
        out << "detector " << timing.rate_mhz << " " << timing.timeout / ns << " " << timing.flag / ns << " "
            << timing.release_edges << " " << timing.release_delay / ps << "\n";
    for (const auto& timing : p.backstop) out << "backstop " << timing.rate_mhz << " " << timing.time / ns << "\n";
    out << "divider_ps " << p.divider_delay / ps << "\n";
    out << "gate_ps " << p.gate_tap / ps << " " << p.gate_ref / ps << " " << p.gate_backstop / ps << "\n";
    out << "gate_edges " << p.gate_edges << "\n";
}

// Line lookups

namespace {

struct CurvePair {
    const TuningCurve* slow;
    const TuningCurve* fast;
    double weight;
};

CurvePair curves(const Parameters& p, int band, double rate_mhz) {
    const TuningCurve* first = nullptr;
    const TuningCurve* last = nullptr;
    for (const auto& curve : p.line)
        if (curve.band == band) {
            if (!first) first = &curve;
            last = &curve;
        }
    if (!first) throw ParameterError("no tuning curve for band " + std::to_string(band));
    if (rate_mhz <= first->rate_mhz) return {first, first, 1};
    if (rate_mhz >= last->rate_mhz) return {last, last, 1};
    const TuningCurve* fast = first + 1;
    while (fast->rate_mhz < rate_mhz) ++fast;
    const TuningCurve* slow = fast - 1;
    double period = 1 / rate_mhz, slow_period = 1 / slow->rate_mhz, fast_period = 1 / fast->rate_mhz;
    return {slow, fast, (period - fast_period) / (slow_period - fast_period)};
}

// Monotone cubic (Fritsch-Carlson) through a tuning curve, so the line's gain
// has no step at a table point; flat outside the curve
template <typename Field>
double along(const TuningCurve& curve, double vctrl, Field field) {
    const auto& points = curve.points;
    if (vctrl <= points.front().vctrl) return field(points.front());
    if (vctrl >= points.back().vctrl) return field(points.back());
    std::size_t k = static_cast<std::size_t>(
        std::upper_bound(points.begin(), points.end(), vctrl,
                         [](double v, const TuningPoint& point) { return v < point.vctrl; }) -
        points.begin() - 1);
    std::size_t last = points.size() - 1;
    auto width = [&](std::size_t j) { return points[j + 1].vctrl - points[j].vctrl; };
    auto secant = [&](std::size_t j) { return (field(points[j + 1]) - field(points[j])) / width(j); };
    auto slope = [&](std::size_t j) {
        if (j == 0 || j == last) {
            // one-sided three-point end slope, kept to the secant's sign
            if (last < 2) return secant(j == 0 ? 0 : last - 1);
            std::size_t a = j == 0 ? 0 : last - 1, b = j == 0 ? 1 : last - 2;
            double end = ((2 * width(a) + width(b)) * secant(a) - width(a) * secant(b)) / (width(a) + width(b));
            if (end * secant(a) <= 0) return 0.0;
            if (secant(a) * secant(b) <= 0 && std::fabs(end) > 3 * std::fabs(secant(a))) return 3 * secant(a);
            return end;
        }
        double before = secant(j - 1), after = secant(j);
        if (before * after <= 0) return 0.0;
        double w1 = 2 * width(j) + width(j - 1), w2 = width(j) + 2 * width(j - 1);
        return (w1 + w2) / (w1 / before + w2 / after);
    };
    double h = width(k), t = (vctrl - points[k].vctrl) / h;
    double y0 = field(points[k]), y1 = field(points[k + 1]);
    return (2 * t * t * t - 3 * t * t + 1) * y0 + (t * t * t - 2 * t * t + t) * h * slope(k) +
           (-2 * t * t * t + 3 * t * t) * y1 + (t * t * t - t * t) * h * slope(k + 1);
}

template <typename Field>
double along_pump(const std::vector<PumpPoint>& points, double vctrl, Field field) {
    if (vctrl <= points.front().vctrl) return field(points.front());
    if (vctrl >= points.back().vctrl) return field(points.back());
    auto upper = std::upper_bound(points.begin(), points.end(), vctrl,
                                  [](double v, const PumpPoint& point) { return v < point.vctrl; });
    const PumpPoint& a = *(upper - 1);
    const PumpPoint& b = *upper;
    double w = (vctrl - a.vctrl) / (b.vctrl - a.vctrl);
    return field(a) + w * (field(b) - field(a));
}

}  // namespace

double Parameters::delay(int band, double rate_mhz, double vctrl) const {
    auto pair = curves(*this, band, rate_mhz);
    auto field = [](const TuningPoint& point) { return point.delay; };
    return drift * (pair.weight * along(*pair.slow, vctrl, field) + (1 - pair.weight) * along(*pair.fast, vctrl, field));
}

double Parameters::c0_delay(int band, double rate_mhz, double vctrl) const {
    auto pair = curves(*this, band, rate_mhz);
    auto field = [](const TuningPoint& point) { return point.c0_delay; };
    return drift * (pair.weight * along(*pair.slow, vctrl, field) + (1 - pair.weight) * along(*pair.fast, vctrl, field));
}

double Parameters::receiver_delay(int band, double rate_mhz, double vctrl) const {
    auto pair = curves(*this, band, rate_mhz);
    auto field = [](const TuningPoint& point) { return point.receiver; };
    return pair.weight * along(*pair.slow, vctrl, field) + (1 - pair.weight) * along(*pair.fast, vctrl, field);
}

char Parameters::tap_state(int band, double rate_mhz, double vctrl, int tap) const {
    auto pair = curves(*this, band, rate_mhz);
    const TuningCurve& curve = pair.weight >= 0.5 ? *pair.slow : *pair.fast;
    const TuningPoint* nearest = &curve.points.front();
    for (const auto& point : curve.points)
        if (std::fabs(point.vctrl - vctrl) < std::fabs(nearest->vctrl - vctrl)) nearest = &point;
    return nearest->taps.at(static_cast<std::size_t>(tap));
}

double Parameters::kdl(int band, double rate_mhz, double vctrl) const {
    const double step = 0.01;
    return (delay(band, rate_mhz, vctrl + step) - delay(band, rate_mhz, vctrl - step)) / (2 * step);
}

double Parameters::vctrl_for(int band, double rate_mhz, double target) const {
    auto pair = curves(*this, band, rate_mhz);
    const auto& points = pair.slow->points;
    double low = points.front().vctrl, high = points.back().vctrl;
    double at_low = delay(band, rate_mhz, low) - target, at_high = delay(band, rate_mhz, high) - target;
    if (at_low * at_high > 0) return std::numeric_limits<double>::quiet_NaN();
    for (int step = 0; step < 60; ++step) {
        double middle = (low + high) / 2;
        double at_middle = delay(band, rate_mhz, middle) - target;
        if ((at_middle > 0) == (at_high > 0)) {
            high = middle;
            at_high = at_middle;
        } else {
            low = middle;
        }
    }
    return (low + high) / 2;
}

double Parameters::pump_up(double vctrl) const {
    return along_pump(pump, vctrl, [](const PumpPoint& point) { return point.up; });
}

double Parameters::pump_dn(double vctrl) const {
    return along_pump(pump, vctrl, [](const PumpPoint& point) { return point.dn; });
}

double Parameters::pulse_efficiency(double lead) const {
    std::vector<std::pair<double, double>> rows;
    for (const auto& row : pulse)
        if ((row.lead > 0) == (lead > 0)) {
            double current = row.lead > 0 ? pump_up(row.vctrl) : pump_dn(row.vctrl);
            rows.push_back({std::fabs(row.lead), row.charge / (current * row.lead)});
        }
    if (rows.empty()) return 1;
    std::sort(rows.begin(), rows.end());
    double size = std::fabs(lead);
    if (size <= rows.front().first) return rows.front().second;
    if (size >= rows.back().first) return rows.back().second;
    auto upper = std::upper_bound(rows.begin(), rows.end(), std::make_pair(size, 0.0));
    auto lower = upper - 1;
    double w = (size - lower->first) / (upper->first - lower->first);
    return lower->second + w * (upper->second - lower->second);
}

// A single time constant that brings the measured start to within 10 mV of vmid in the measured time
double Parameters::preset_tau(bool rising) const {
    double tau = 0;
    for (const auto& row : preset)
        if ((row.start < vmid) == rising)
            tau = std::max(tau, row.settle / std::log(std::fabs(row.start - vmid) / 0.01));
    return tau;
}

GuardOffsets Parameters::guard_at(double rate_mhz) const {
    std::vector<double> rates;
    for (const auto& g : guard) rates.push_back(g.rate_mhz);
    Bracket b = bracket(rates, rate_mhz);
    return {rate_mhz, b.weight * guard[b.slow].rise + (1 - b.weight) * guard[b.fast].rise,
            b.weight * guard[b.slow].fall + (1 - b.weight) * guard[b.fast].fall};
}

// Times interpolate by period, and the edge count is the nearer rate's
DetectorTiming Parameters::detector_at(double rate_mhz) const {
    std::vector<double> rates;
    for (const auto& d : detector) rates.push_back(d.rate_mhz);
    Bracket b = bracket(rates, rate_mhz);
    const DetectorTiming& slow = detector[b.slow];
    const DetectorTiming& fast = detector[b.fast];
    return {rate_mhz, b.weight * slow.timeout + (1 - b.weight) * fast.timeout,
            b.weight * slow.flag + (1 - b.weight) * fast.flag,
            b.weight >= 0.5 ? slow.release_edges : fast.release_edges,
            b.weight * slow.release_delay + (1 - b.weight) * fast.release_delay};
}

double Parameters::backstop_at(double rate_mhz) const {
    std::vector<double> rates;
    for (const auto& b : backstop) rates.push_back(b.rate_mhz);
    Bracket b = bracket(rates, rate_mhz);
    return b.weight * backstop[b.slow].time + (1 - b.weight) * backstop[b.fast].time;
}

double Parameters::rate_low() const {
    double low = line.front().rate_mhz;
    for (const auto& curve : line) low = std::min(low, curve.rate_mhz);
    return low;
}

double Parameters::rate_high() const {
    double high = line.front().rate_mhz;
    for (const auto& curve : line) high = std::max(high, curve.rate_mhz);
    return high;
}

}  // namespace bietap
