// Model against transistors on a phase step
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace bietap {

struct AgreementError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Largest |model - transistor| over cycles first to last after the step, as a
// percentage of the largest |transistor| over the same cycles
double agreement_pct(const std::vector<double>& model, const std::vector<double>& transistor,
                     std::size_t first = 2, std::size_t last = 60);

// The same on the responses: each sequence less its own settled error before
// the step, so a static phase error on either side is no difference
double response_agreement_pct(const std::vector<double>& model, double model_settled,
                              const std::vector<double>& transistor, double transistor_settled,
                              std::size_t first = 2, std::size_t last = 60);

// Cycles to compare after a step (cycles 0 to N - 1) so that the last lies
// at least time_constants loop time constants after it, for a first-order
// loop of bandwidth_mhz at rate_mhz
std::size_t cycles_after_step(double bandwidth_mhz, double rate_mhz, double time_constants = 4);

// Error sequence files: one line a cycle, "cycle error_ps", cycles from 0
std::vector<double> read_errors(const std::string& path);
void write_errors(const std::string& path, const std::vector<double>& errors);

}  // namespace bietap
