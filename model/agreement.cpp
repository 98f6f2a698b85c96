// Model against transistors on a phase step
#include "agreement.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <sstream>

namespace bietap {

double agreement_pct(const std::vector<double>& model, const std::vector<double>& transistor, std::size_t first,
                     std::size_t last) {
    if (first > last) throw AgreementError("the first compared cycle comes after the last");
    if (model.size() <= last || transistor.size() <= last)
        throw AgreementError("cycles " + std::to_string(first) + " to " + std::to_string(last) +
                             " need " + std::to_string(last + 1) + " errors, the model has " +
                             std::to_string(model.size()) + " and the transistors " +
                             std::to_string(transistor.size()));

    double difference = 0, largest = 0;
    for (std::size_t k = first; k <= last; ++k) {
        if (!std::isfinite(model[k]) || !std::isfinite(transistor[k]))
            throw AgreementError("cycle " + std::to_string(k) + " has no finite error");
        difference = std::max(difference, std::fabs(model[k] - transistor[k]));
        largest = std::max(largest, std::fabs(transistor[k]));
    }
    if (largest == 0) throw AgreementError("the transistor error is zero in every compared cycle");
    return 100 * difference / largest;
}

double response_agreement_pct(const std::vector<double>& model, double model_settled,
                              const std::vector<double>& transistor, double transistor_settled, std::size_t first,
                              std::size_t last) {
    std::vector<double> model_response, transistor_response;
    for (double e : model) model_response.push_back(e - model_settled);
    for (double e : transistor) transistor_response.push_back(e - transistor_settled);
    return agreement_pct(model_response, transistor_response, first, last);
}

std::size_t cycles_after_step(double bandwidth_mhz, double rate_mhz, double time_constants) {
    if (!(bandwidth_mhz > 0) || !(rate_mhz > 0) || !std::isfinite(bandwidth_mhz) || !std::isfinite(rate_mhz))
        throw AgreementError("no loop time constant without a positive bandwidth and rate");
    double tau_cycles = rate_mhz / (2 * M_PI * bandwidth_mhz);
    // a whole number of cycles must not round up on the last bit
    return static_cast<std::size_t>(std::ceil(time_constants * tau_cycles - 1e-9)) + 1;
}

std::vector<double> read_errors(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw AgreementError(path + ": cannot open");
    std::vector<double> errors;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        std::string cycle_text, error_text, extra;
        if (!(fields >> cycle_text)) continue;
        if (cycle_text[0] == '#') continue;
        std::string where = path + ":" + std::to_string(number) + ": ";
        if (!(fields >> error_text) || (fields >> extra)) throw AgreementError(where + "expected 'cycle error_ps'");
        char* stop = nullptr;
        long cycle = std::strtol(cycle_text.c_str(), &stop, 10);
        if (*stop != '\0' || cycle != static_cast<long>(errors.size()))
            throw AgreementError(where + "cycle '" + cycle_text + "' where " + std::to_string(errors.size()) +
                                 " comes next");
        double error = std::strtod(error_text.c_str(), &stop);
        if (stop == error_text.c_str() || *stop != '\0' || !std::isfinite(error))
            throw AgreementError(where + "'" + error_text + "' is not a number");
        errors.push_back(error * 1e-12);
    }
    if (errors.empty()) throw AgreementError(path + ": no errors");
    return errors;
}

void write_errors(const std::string& path, const std::vector<double>& errors) {
    std::ofstream file(path);
    if (!file) throw AgreementError(path + ": cannot write");
    file << std::fixed << std::setprecision(3);
    for (std::size_t k = 0; k < errors.size(); ++k) file << k << " " << errors[k] * 1e12 << "\n";
}

}  // namespace bietap
