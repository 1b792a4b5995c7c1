// Deterministic jitter
#include "jitter.h"

#include <algorithm>
#include <cmath>

#include "edges.h"

namespace gcmeasure {

std::vector<double> time_interval_error(const std::vector<double>& edges) {
  const std::size_t count = edges.size();
  if (count < 3) throw MeasureError("too few edges: need 3 for a line fit");

  // Fit t = mean + slope * (k - centre)
  const double centre = 0.5 * static_cast<double>(count - 1);
  double mean = 0;
  for (double edge : edges) mean += edge;
  mean /= static_cast<double>(count);
  double covariance = 0;
  double spread = 0;
  for (std::size_t index = 0; index < count; ++index) {
    const double offset = static_cast<double>(index) - centre;
    covariance += offset * (edges[index] - mean);
    spread += offset * offset;
  }
  const double slope = covariance / spread;

  std::vector<double> error(count);
  for (std::size_t index = 0; index < count; ++index)
    error[index] = (edges[index] - mean) - slope * (static_cast<double>(index) - centre);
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
