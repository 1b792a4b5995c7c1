// Reference to feedback phase
#include "phase.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <vector>

#include "edges.h"
#include "jitter.h"

namespace gcmeasure {

namespace {

double nearest(const std::vector<double>& edges, double time) {
  if (edges.empty()) return std::nan("");
  const auto after = std::lower_bound(edges.begin(), edges.end(), time);
  if (after == edges.end()) return edges.back();
  if (after == edges.begin()) return *after;
  const double before = *(after - 1);
  return time - before <= *after - time ? before : *after;
}

}  // namespace

std::vector<double> phase_series(const Signal& reference, double reference_threshold,
                                 const Signal& feedback, double feedback_threshold,
                                 const Window& window) {
  const auto references = require_edges(rising_edges(reference, reference_threshold, window), 8,
                                        "rising edges of the reference");
  const std::size_t count = references.size();

  // Take feedback edges from the whole file, because a feedback edge that leads the first
  // reference edge can fall just before the window start.
  const auto feedbacks = rising_edges(feedback, feedback_threshold, Window{});

  // Pair each reference edge with its nearest feedback edge
  const double half_period =
      0.5 * (references.back() - references.front()) / static_cast<double>(count - 1);
  std::vector<double> phases(count);
  for (std::size_t cycle = 0; cycle < count; ++cycle) {
    phases[cycle] = nearest(feedbacks, references[cycle]) - references[cycle];
    if (!(std::abs(phases[cycle]) <= half_period)) {
      char message[120];
      std::snprintf(message, sizeof message,
                    "no feedback edge within half a reference period of %.9g s",
                    references[cycle]);
      throw MeasureError(message);
    }
  }

  return phases;
}

Phase measure_phase(const Signal& reference, double reference_threshold, const Signal& feedback,
                    double feedback_threshold, const Window& window) {
  const std::vector<double> phases =
      phase_series(reference, reference_threshold, feedback, feedback_threshold, window);
  const std::size_t count = phases.size();

  // Fit a line through the phases
  const Line line = fit_line(phases);

  const auto [low, high] = std::minmax_element(phases.begin(), phases.end());
  return Phase{line.mean, *high - *low, line.slope * static_cast<double>(count - 1),
               static_cast<int>(count)};
}

}  // namespace gcmeasure
