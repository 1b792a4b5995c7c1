// Edge sensitivity from charge kicks
#include "sensitivity.h"

#include <cmath>
#include <map>
#include <sstream>

namespace pnoise {

namespace {

std::string seconds(double time) {
  std::ostringstream text;
  text << time;
  return text.str() + " s";
}

int count_between(const std::vector<Edge>& list, double from, double to) {
  int count = 0;
  for (const auto& edge : list) count += edge.time >= from && edge.time < to;
  return count;
}

}  // namespace

double summed_shift(const std::vector<Edge>& reference, const std::vector<Edge>& kicked, double from,
                    const SensitivityOptions& options) {
  double to = from + options.window;

  // Pair each reference edge with the nearest kicked edge of its direction
  double total = 0, largest = 0;
  int paired = 0;
  for (const auto& edge : reference) {
    if (edge.time < from || edge.time >= to) continue;
    double best = INFINITY;
    for (const auto& other : kicked) {
      if (other.rising == edge.rising && std::fabs(other.time - edge.time) < std::fabs(best)) best = other.time - edge.time;
    }
    if (std::fabs(best) > options.max_shift)
      throw InputError("an edge near " + seconds(edge.time) + " has no partner in the kicked run; reduce the kick");
    total += best;
    if (std::fabs(best) > std::fabs(largest)) largest = best;
    ++paired;
  }
  if (paired == 0) throw InputError("no edge follows the kick at " + seconds(from));

  // Check that the kick made no extra crossing
  double margin = options.max_shift;
  if (count_between(reference, from - margin, to + margin) != count_between(kicked, from - margin, to + margin))
    throw InputError("the kick at " + seconds(from) + " adds or removes a crossing; reduce the kick");
  return options.largest_only ? largest : total;
}

std::vector<Kick> edge_sensitivity(const Signal& reference, const Signal& kicked, const std::vector<KickRun>& kicks,
                                   const SensitivityOptions& options, std::vector<SensitivityFit>* fits) {
  if (options.window <= 0 || options.max_shift <= 0) throw InputError("window and max_shift must be positive");
  auto reference_edges = edges(reference, options.threshold);
  auto kicked_edges = edges(kicked, options.threshold);

  // Collect charge and shift at each phase
  std::map<double, std::vector<std::pair<double, double>>> by_phase;
  for (const auto& kick : kicks) {
    if (kick.charge == 0) throw InputError("a kick of zero charge");
    if (kick.time + options.window > reference.time.back() || kick.time + options.window > kicked.time.back())
      throw InputError("the run ends inside the window of the kick at " + seconds(kick.time));
    by_phase[kick.phase].push_back({kick.charge, summed_shift(reference_edges, kicked_edges, kick.time, options)});
  }

  // Fit the slope at each phase
  std::vector<Kick> found;
  for (const auto& [phase, samples] : by_phase) {
    double mean_charge = 0, mean_shift = 0;
    for (const auto& [charge, shift] : samples) {
      mean_charge += charge / samples.size();
      mean_shift += shift / samples.size();
    }
    double covariance = 0, variance = 0;
    for (const auto& [charge, shift] : samples) {
      double offset = samples.size() > 1 ? mean_charge : 0;
      covariance += (charge - offset) * (shift - (samples.size() > 1 ? mean_shift : 0));
      variance += (charge - offset) * (charge - offset);
    }
    if (variance <= 0) throw InputError("the kicks at one phase all have the same charge");
    double slope = covariance / variance;
    found.push_back({phase, slope});
    if (fits) {
      double square = 0;
      for (const auto& sample : samples) square += sample.first * sample.first / samples.size();
      double offset = samples.size() > 1 ? mean_shift - slope * mean_charge : 0.0;
      fits->push_back({phase, slope, offset, std::fabs(slope) * std::sqrt(square)});
    }
  }
  return found;
}


Accumulation accumulated_jitter(const std::vector<double>& rising_edges, int lag) {
  int count = static_cast<int>(rising_edges.size());
  if (lag < 1) throw InputError("the lag must be at least one cycle");
  if (count < 4 * lag + 10) throw InputError("too few edges for the lag: " + std::to_string(count));

  // Fit the mean period through the edges
  double mean_index = 0.5 * (count - 1), mean_time = 0;
  for (double time : rising_edges) mean_time += time / count;
  double covariance = 0, variance = 0;
  for (int n = 0; n < count; ++n) {
    covariance += (n - mean_index) * (rising_edges[n] - mean_time);
    variance += (n - mean_index) * (n - mean_index);
  }
  Accumulation found;
  found.period = covariance / variance;
  found.edges = count;

  // Spread of the lagged increments, per cycle
  std::vector<double> increments;
  for (int n = 0; n + lag < count; ++n) increments.push_back(rising_edges[n + lag] - rising_edges[n] - lag * found.period);
  double mean = 0;
  for (double value : increments) mean += value / increments.size();
  double spread = 0;
  for (double value : increments) spread += (value - mean) * (value - mean) / (increments.size() - 1);
  found.cycle_jitter = std::sqrt(spread / lag);
  return found;
}

}  // namespace pnoise
