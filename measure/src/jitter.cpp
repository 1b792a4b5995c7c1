// Deterministic jitter
#include "jitter.h"

#include <algorithm>
#include <cmath>

#include "edges.h"

namespace gcmeasure {

Line fit_line(const std::vector<double>& values) {
  const std::size_t count = values.size();
  const double centre = 0.5 * static_cast<double>(count - 1);
  double mean = 0;
  for (double value : values) mean += value;
  mean /= static_cast<double>(count);
  double covariance = 0;
  double spread = 0;
  for (std::size_t index = 0; index < count; ++index) {
    const double offset = static_cast<double>(index) - centre;
    covariance += offset * (values[index] - mean);
    spread += offset * offset;
  }
  return Line{mean, covariance / spread};
}

std::vector<double> time_interval_error(const std::vector<double>& edges) {
  const std::size_t count = edges.size();
  if (count < 3) throw MeasureError("too few edges: need 3 for a line fit");

  // Take each edge's distance from the line through all of them
  const Line line = fit_line(edges);
  const double centre = 0.5 * static_cast<double>(count - 1);
  std::vector<double> error(count);
  for (std::size_t index = 0; index < count; ++index)
    error[index] = (edges[index] - line.mean) - line.slope * (static_cast<double>(index) - centre);
  return error;
}

Jitter measure_jitter(const Signal& signal, double threshold, const Window& window) {
  const auto edges = require_edges(rising_edges(signal, threshold, window), 3, "rising edges");
  const auto error = time_interval_error(edges);

  const auto [low, high] = std::minmax_element(error.begin(), error.end());
  double square = 0;
  for (double value : error) square += value * value;
  return Jitter{*high - *low, std::sqrt(square / static_cast<double>(error.size())),
                static_cast<int>(edges.size())};
}

}  // namespace gcmeasure
