// Step response comparison
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace gcmeasure {

// Ramp of a phase step toward the detector's threshold, and the cycle where it first crosses it
struct StepResponse {
  double slope;
  double crossing;
  int ramp_cycles;
};

StepResponse step_response(const std::vector<double>& phases, double threshold);

// Larger of the slope error and the crossing error of model against reference, in percent
struct Agreement {
  StepResponse model;
  StepResponse reference;
  double slope_error_percent;
  double crossing_error_percent;
  double percent;
};

Agreement compare_steps(const std::vector<double>& model, const std::vector<double>& reference,
                        double threshold);

// One number a line, in seconds; blank lines and lines from '#' are skipped
std::vector<double> read_series(const std::string& path);
std::vector<double> parse_series(std::istream& input, const std::string& source);

}  // namespace gcmeasure

namespace gcmeasure {

// Oscillator response to a code step at a known time. The late phase lag is the phase, in
// cycles, by which the settled oscillator trails an instant step, so a first-order lag of
// time constant tau gives (f_after - f_before) * tau, and an extra phase advance reduces it.
struct CodeStep {
  double before_hertz;
  double after_hertz;
  double lag_cycles;
  double lag_seconds;
};

CodeStep fit_code_step(const std::vector<double>& rising, double step_time);

}  // namespace gcmeasure
