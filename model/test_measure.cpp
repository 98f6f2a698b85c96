// Unit tests of the lock measurement: test_measure TOOL CASES SCRATCH
#include "measure.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>

using namespace bietap;

namespace {

int passed = 0, failed = 0;

void check(const std::string& name, bool good, const std::string& detail = "") {
    if (good) {
        ++passed;
        std::cout << "pass  " << name << "\n";
    } else {
        ++failed;
        std::cout << "FAIL  " << name << (detail.empty() ? "" : ": " + detail) << "\n";
    }
}

bool near(double value, double expected, double tolerance) {
    return std::fabs(value - expected) <= tolerance;
}

std::string show(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

void check_near(const std::string& name, double value, double expected, double tolerance) {
    check(name, near(value, expected, tolerance),
          "got " + show(value) + ", expected " + show(expected) + " +- " + show(tolerance));
}

// The library's error message when body throws, or "" when it does not
std::string error_of(const std::function<void()>& body) {
    try {
        body();
    } catch (const MeasureError& error) {
        return error.what();
    }
    return "";
}

struct Run {
    int status;
    std::string output;
    std::map<std::string, double> figures;
};

std::string tool, cases, scratch;
const std::string columns =
    " --period-ns 2.5 --vdd 1.8 --ref 'v(xcore.c0)' --fb 'v(xcore.c8)' --out 'v(out2)'"
    " --supply 'i(vsupply)'";

Run run(const std::string& arguments) {
    Run result{-1, "", {}};
    FILE* pipe = popen((tool + " " + arguments + " 2>&1").c_str(), "r");
    if (!pipe) return result;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe)) result.output += buffer;
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    std::istringstream lines(result.output);
    for (std::string line; std::getline(lines, line);) {
        std::string name, equals;
        double value;
        std::istringstream fields(line);
        if (fields >> name >> equals >> value && equals == "=") result.figures[name] = value;
    }
    return result;
}

Run run_case(const std::string& name, const std::string& extra = "") {
    return run(cases + "/" + name + ".txt" + columns + extra);
}

// The tool must fail, print no figure and say why
void check_fails(const std::string& name, const Run& result, const std::string& reason) {
    bool good = result.status != 0 && result.figures.empty() &&
                result.output.find(reason) != std::string::npos;
    check(name, good, "status " + std::to_string(result.status) + ", output: " + result.output);
}

void check_figures(const std::string& name, const Run& result, int locked, double phase,
                   double duty, double power) {
    auto figure = [&](const char* key) {
        auto found = result.figures.find(key);
        return found == result.figures.end() ? NAN : found->second;
    };
    check(name + " exits 0", result.status == 0, result.output);
    check_near(name + " locked", figure("locked"), locked, 0);
    if (!std::isnan(phase)) check_near(name + " phase_error_ps", figure("phase_error_ps"), phase, 0.1);
    if (!std::isnan(duty)) check_near(name + " duty2_pct", figure("duty2_pct"), duty, 0.01);
    if (!std::isnan(power)) check_near(name + " power_mw", figure("power_mw"), power, 0.001);
}

void library_tests() {
    // crossings with ringing inside the hysteresis band
    std::vector<double> t{0, 1, 2, 3, 4, 5, 6, 7, 8};
    std::vector<double> v{0, 1.0, 0.8, 1.8, 0.8, 1.8, 0.8, 0.0, 0.0};
    Edges edges = crossings(t, v, 0.9, 0.18);
    check("ringing gives one rise and one fall", edges.rise.size() == 1 && edges.fall.size() == 1);
    check_near("rise timed at the last pass through vdd/2", edges.rise.at(0), 2.1, 1e-12);
    check_near("fall timed at the last pass through vdd/2", edges.fall.at(0), 5.9, 1e-12);

    std::vector<double> v_mid{1.0, 1.8, 0.0, 1.8};
    Edges from_mid = crossings({0, 1, 2, 3}, v_mid, 0.9, 0.18);
    check("a run starting high makes no first rise", from_mid.rise.size() == 1 && from_mid.fall.size() == 1);

    // nearest edge with the nearer candidate first, then second
    check_near("nearest picks the earlier when it is nearer", nearest({0, 10, 20}, 13), 10, 0);
    check_near("nearest picks the later when it is nearer", nearest({0, 10, 20}, 17), 20, 0);
    check_near("nearest before the first edge", nearest({5, 10}, 1), 5, 0);
    check_near("nearest after the last edge", nearest({5, 10}, 30), 10, 0);

    // phase error and drift
    check_near("phase error of a negative mean", phase_error({-3, -5}), 4, 1e-12);
    check_near("drift with the earlier half larger", drift({6, 6, 1, 1}), 5, 1e-12);
    check_near("drift with the later half larger", drift({1, 1, 6, 6}), 5, 1e-12);
    check_near("drift of an odd count skips the middle", drift({1, 1, 100, 3, 3}), 2, 1e-12);

    std::vector<double> ref{0, 10, 20, 30, 40};
    std::vector<double> fb{12, 21, 29, 41};
    auto errors = cycle_errors(ref, fb, 10, 5, 45, 3);
    check("cycle errors use the last fb edges", errors.size() == 3 && near(errors[0], 1, 1e-12) &&
                                                    near(errors[1], -1, 1e-12) &&
                                                    near(errors[2], 1, 1e-12));

    // duty over whole cycles only
    Edges clock{{0, 10, 20, 30}, {4, 14, 24, 38}};
    Duty whole = duty(clock, 5, 40);
    check("duty counts whole cycles inside the window", whole.cycles == 2);
    check_near("duty is high time over the cycle", whole.fraction, 0.4, 1e-12);

    // trapezoidal average with the window starting inside a segment
    check_near("average of a ramp", time_average({0, 10}, {0, 10}, 2.5, 10), 6.25, 1e-12);
    check_near("average with uneven samples", time_average({0, 1, 4}, {2, 2, 8}, 0, 4), 4.25, 1e-12);
    check_near("power of a sourcing supply", supply_power({0, 1}, {-1e-3, -1e-3}, 1.8, 0, 1), 1.8e-3,
               1e-15);

    // column names in either ngspice form
    Table table{{"time", "v(xcore.c0)", "vsupply#branch"}, {{0, 1}, {0, 1}, {2, 3}}};
    check("v(node) found as node", table.column("xcore.c0")[1] == 1);
    check("node#branch found as i(node)", table.column("I(vsupply)")[0] == 2);
    check("unknown column throws", !error_of([&] { table.column("xcore.c9"); }).empty());
}

void file_tests() {
    // known answers
    check_figures("basic", run_case("basic"), 1, 7, 40, 3.744);
    check_figures("basic by other column names",
                  run(cases + "/basic.txt --period-ns 2.5 --vdd 1.8 --ref xcore.c0 --fb xcore.c8"
                      " --out out2 --supply vsupply#branch"),
                  1, 7, 40, 3.744);
    check_figures("offset -12 ps", run_case("offset_minus12"), 1, 12, 60, 3.6);
    check_figures("offset -31 ps", run_case("offset_minus31"), 0, 31, 50, 3.6);
    check_figures("drift, earlier half larger", run_case("drift_early"), 0, 15, NAN, NAN);
    check_figures("drift, later half larger", run_case("drift_late"), 0, 15, NAN, NAN);
    check_figures("repeated time stamps", run_case("repeated_time"), 1, 7, 40, 3.744);

    Run basic = run_case("basic");
    check("figure lines in order",
          basic.output == "locked = 1\nphase_error_ps = 7.00\nduty2_pct = 40.00\npower_mw = 3.744\n",
          basic.output);

    // runs the bench must not pass
    check_fails("out2 with 19 whole cycles", run_case("out2_19_cycles"), "v(out2) gives 19 whole cycles");
    check_fails("fb stops", run_case("fb_stops"), "v(xcore.c8) gives 18 rising edges");
    check_fails("ref stops", run_case("ref_stops"), "v(xcore.c0) gives 18 rising edges");
    check_fails("supply absorbing power", run_case("supply_reversed"), "absorbs");
    check_fails("run shorter than the window", run_case("short_run"), "shorter than the window");
    check_fails("too few fb edges for 30 cycles", run_case("basic", " --cycles 30"), "24 rising edges");

    // broken inputs
    check_fails("missing file", run(cases + "/no_such_run.txt" + columns), "cannot open");
    std::string empty = scratch + "/empty.txt";
    std::ofstream(empty).close();
    check_fails("empty file", run(empty + columns), "empty file");
    check_fails("header without rows", run_case("header_only"), "fewer than two rows");
    check_fails("truncated last row", run_case("truncated"), "file truncated");
    check_fails("garbled number", run_case("garbled_number"), "'1.8e+0.0' is not a number");
    check_fails("wrong field count", run_case("garbled_fields"), "4 fields, header has 5");
    check_fails("non-finite value", run_case("not_finite"), "is not finite");
    check_fails("time falling", run_case("time_backwards"), "time falls");
    check_fails("missing column", run(cases + "/basic.txt --period-ns 2.5 --vdd 1.8 --ref 'v(xcore.c0)'"
                                      " --fb 'v(xcore.c9)' --out 'v(out2)' --supply 'i(vsupply)'"),
                "no column 'v(xcore.c9)'");
    check_fails("missing option", run(cases + "/basic.txt --period-ns 2.5 --vdd 1.8"), "missing --ref");
    check_fails("bad period", run_case("basic", " --period-ns 2.5ns"), "takes a number");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: test_measure TOOL CASES SCRATCH\n";
        return 2;
    }
    tool = argv[1];
    cases = argv[2];
    scratch = argv[3];

    library_tests();
    file_tests();
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed ? 1 : 0;
}
