// Step response comparison
#include "agreement.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "jitter.h"
#include "waveform.h"

namespace gcmeasure {

StepResponse step_response(const std::vector<double>& phases, double threshold) {
  if (phases.size() < 4) throw MeasureError("a step response needs at least 4 cycles");
  const double start = phases.front() - threshold;
  if (start == 0.0) throw MeasureError("the step starts on the threshold");

  // Find the first cycle on the other side of the threshold
  std::size_t cross = 0;
  for (std::size_t cycle = 1; cycle < phases.size(); ++cycle) {
    if ((phases[cycle] - threshold) * start <= 0.0) {
      cross = cycle;
      break;
    }
  }
  if (cross == 0) throw MeasureError("the phase never crosses the threshold");
  if (cross < 3) throw MeasureError("the ramp is shorter than 3 cycles");

  // Interpolate the crossing between the cycles either side
  const double before = phases[cross - 1] - threshold;
  const double after = phases[cross] - threshold;
  const double crossing = static_cast<double>(cross - 1) + before / (before - after);

  // Fit the ramp through the cycles before the crossing
  const std::vector<double> ramp(phases.begin(), phases.begin() + static_cast<long>(cross));
  const Line line = fit_line(ramp);
  return StepResponse{line.slope, crossing, static_cast<int>(cross)};
}

Agreement compare_steps(const std::vector<double>& model, const std::vector<double>& reference,
                        double threshold) {
  Agreement result{};
  result.model = step_response(model, threshold);
  result.reference = step_response(reference, threshold);
  if (result.reference.slope == 0.0) throw MeasureError("the reference ramp is flat");
  result.slope_error_percent =
      100.0 * std::abs(result.model.slope - result.reference.slope) / std::abs(result.reference.slope);
  result.crossing_error_percent =
      100.0 * std::abs(result.model.crossing - result.reference.crossing) / result.reference.crossing;
  result.percent = std::max(result.slope_error_percent, result.crossing_error_percent);
  return result;
}

std::vector<double> parse_series(std::istream& input, const std::string& source) {
  std::vector<double> values;
  std::string line;
  int number = 0;
  while (std::getline(input, line)) {
    ++number;
    const std::size_t hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream fields(line);
    std::string field;
    if (!(fields >> field)) continue;
    char* end = nullptr;
    const double value = std::strtod(field.c_str(), &end);
    std::string rest;
    if (end == field.c_str() || *end != '\0' || !std::isfinite(value) || (fields >> rest))
      throw MeasureError(source + ":" + std::to_string(number) + ": not one number: " + line);
    values.push_back(value);
  }
  if (values.empty()) throw MeasureError(source + ": no values");
  return values;
}

std::vector<double> read_series(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw MeasureError("cannot open " + path);
  return parse_series(input, path);
}

}  // namespace gcmeasure

namespace gcmeasure {

CodeStep fit_code_step(const std::vector<double>& rising, double step_time) {
  constexpr std::size_t kBefore = 20;
  constexpr std::size_t kLate = 10;

  // Fit the steady clock before the step, by edge index
  std::size_t first_after = 0;
  while (first_after < rising.size() && rising[first_after] < step_time) ++first_after;
  if (first_after < kBefore) throw MeasureError("fewer than 20 edges before the step");
  const std::size_t start = first_after - kBefore;
  const std::vector<double> before(rising.begin() + static_cast<long>(start),
                                   rising.begin() + static_cast<long>(first_after));
  const Line early = fit_line(before);
  const double period_before = early.slope;
  const double origin = early.mean - period_before * 0.5 * static_cast<double>(kBefore - 1);
  const double phase_at_step = static_cast<double>(start) + (step_time - origin) / period_before;

  // Fit the settled clock over the second half of the time after the step
  const double late_from = step_time + 0.5 * (rising.back() - step_time);
  std::size_t late_start = first_after;
  while (late_start < rising.size() && rising[late_start] < late_from) ++late_start;
  if (rising.size() - late_start < kLate) throw MeasureError("fewer than 10 settled edges after the step");
  const std::vector<double> late(rising.begin() + static_cast<long>(late_start), rising.end());
  const double period_after = fit_line(late).slope;
  const double after_hertz = 1.0 / period_after;
  const double before_hertz = 1.0 / period_before;

  // Average how far each settled edge trails an instant step
  double lag = 0.0;
  for (std::size_t index = late_start; index < rising.size(); ++index) {
    const double cycles = static_cast<double>(index) - phase_at_step;
    lag += after_hertz * (rising[index] - step_time) - cycles;
  }
  lag /= static_cast<double>(rising.size() - late_start);

  if (after_hertz == before_hertz) throw MeasureError("the step did not move the frequency");
  return CodeStep{before_hertz, after_hertz, lag, lag / (after_hertz - before_hertz)};
}

}  // namespace gcmeasure
