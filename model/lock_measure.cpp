// lock_measure: lock, phase error, out2 duty and power from a lock run's wrdata file
#include "measure.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>

namespace {

const char* usage =
    "usage: lock_measure FILE --period-ns T --vdd V --ref COL --fb COL --out COL --supply COL"
    " [--cycles 20] [--window 24]";

double number(const std::string& option, const std::string& text) {
    char* stop = nullptr;
    double value = std::strtod(text.c_str(), &stop);
    if (stop == text.c_str() || *stop != '\0' || !std::isfinite(value))
        throw bietap::MeasureError(option + " takes a number, not '" + text + "'");
    return value;
}

}  // namespace

int main(int argc, char** argv) {
    std::string path;
    std::map<std::string, std::string> options;
    for (int k = 1; k < argc; ++k) {
        std::string word = argv[k];
        if (word.rfind("--", 0) != 0) {
            if (!path.empty()) {
                std::cerr << usage << "\n";
                return 2;
            }
            path = word;
        } else if (k + 1 < argc) {
            options[word] = argv[++k];
        } else {
            std::cerr << "lock_measure: " << word << " needs a value\n" << usage << "\n";
            return 2;
        }
    }

    try {
        bietap::LockSetup setup;
        for (const auto& [option, value] : options) {
            if (option == "--period-ns") setup.period = number(option, value) * 1e-9;
            else if (option == "--vdd") setup.vdd = number(option, value);
            else if (option == "--ref") setup.ref = value;
            else if (option == "--fb") setup.fb = value;
            else if (option == "--out") setup.out = value;
            else if (option == "--supply") setup.supply = value;
            else if (option == "--window") setup.window = number(option, value);
            else if (option == "--cycles") {
                double cycles = number(option, value);
                if (cycles != std::floor(cycles) || cycles < 2 || cycles > 1e6)
                    throw bietap::MeasureError("--cycles takes a whole number from 2");
                setup.cycles = static_cast<std::size_t>(cycles);
            } else {
                throw bietap::MeasureError("unknown option " + option);
            }
        }
        for (const char* required : {"--period-ns", "--vdd", "--ref", "--fb", "--out", "--supply"})
            if (!options.count(required)) throw bietap::MeasureError(std::string("missing ") + required);
        if (path.empty()) throw bietap::MeasureError("no input file");

        auto figures = bietap::measure_lock(bietap::read_wrdata(path), setup);
        std::printf("locked = %d\n", figures.locked ? 1 : 0);
        std::printf("phase_error_ps = %.2f\n", figures.phase_error_ps);
        std::printf("duty2_pct = %.2f\n", figures.duty_pct);
        std::printf("power_mw = %.3f\n", figures.power_mw);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "lock_measure: " << error.what() << "\n";
        return 1;
    }
}
