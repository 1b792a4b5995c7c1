// Edge timing measurements
#include "edges.h"

#include <algorithm>
#include <string>

namespace gcmeasure {

namespace {

std::vector<double> crossings(const Signal& signal, double threshold, const Window& window,
                              bool rising) {
  const Window clipped = clip(signal, window);
  std::vector<double> times;
  for (std::size_t index = 1; index < signal.time.size(); ++index) {
    const double before = signal.value[index - 1] - threshold;
    const double after = signal.value[index] - threshold;
    const bool crossed = rising ? (before < 0 && after >= 0) : (before >= 0 && after < 0);
    if (!crossed) continue;

    // Interpolate the crossing inside the step
    const double start = signal.time[index - 1];
    const double time = start + (signal.time[index] - start) * before / (before - after);
    if (time >= clipped.from && time <= clipped.to) times.push_back(time);
  }
  return times;
}

}  // namespace

std::vector<double> require_edges(std::vector<double> edges, std::size_t needed,
                                  const char* what) {
  if (edges.size() < needed)
    throw MeasureError(std::string("too few edges: ") + std::to_string(edges.size()) + " " + what +
                       " in the window, need " + std::to_string(needed));
  return edges;
}

std::vector<double> rising_edges(const Signal& signal, double threshold, const Window& window) {
  return crossings(signal, threshold, window, true);
}

std::vector<double> falling_edges(const Signal& signal, double threshold, const Window& window) {
  return crossings(signal, threshold, window, false);
}

Frequency measure_frequency(const Signal& signal, double threshold, const Window& window) {
  const auto edges = require_edges(rising_edges(signal, threshold, window), 2, "rising edges");
  const int cycles = static_cast<int>(edges.size()) - 1;
  const double period = (edges.back() - edges.front()) / cycles;
  return Frequency{1.0 / period, period, cycles};
}

Duty measure_duty(const Signal& signal, double threshold, const Window& window) {
  const auto rising = require_edges(rising_edges(signal, threshold, window), 2, "rising edges");
  const auto falling = falling_edges(signal, threshold, window);

  Duty duty{100.0, 0.0, 0.0};
  auto fall = falling.begin();
  for (std::size_t cycle = 0; cycle + 1 < rising.size(); ++cycle) {
    fall = std::upper_bound(fall, falling.end(), rising[cycle]);
    if (fall == falling.end() || *fall >= rising[cycle + 1])
      throw MeasureError("no falling edge between rising edges");

    // High time over the period of this cycle
    const double percent = 100.0 * (*fall - rising[cycle]) / (rising[cycle + 1] - rising[cycle]);
    duty.minimum_percent = std::min(duty.minimum_percent, percent);
    duty.maximum_percent = std::max(duty.maximum_percent, percent);
    duty.mean_percent += percent;
  }
  duty.mean_percent /= static_cast<double>(rising.size() - 1);
  return duty;
}

EdgeCount count_edges(const Signal& reference, double reference_threshold, const Signal& counted,
                      double counted_threshold, const Window& window) {
  const auto periods = require_edges(rising_edges(reference, reference_threshold, window), 2,
                                     "rising edges of the reference");
  const auto edges = rising_edges(counted, counted_threshold, window);

  EdgeCount count{0, 0, static_cast<int>(periods.size()) - 1, 0};
  for (std::size_t period = 0; period + 1 < periods.size(); ++period) {
    // Count over the half-open period
    const auto first = std::lower_bound(edges.begin(), edges.end(), periods[period]);
    const auto last = std::lower_bound(first, edges.end(), periods[period + 1]);
    const int inside = static_cast<int>(last - first);
    count.total += inside;
    count.minimum = period == 0 ? inside : std::min(count.minimum, inside);
    count.maximum = period == 0 ? inside : std::max(count.maximum, inside);
  }
  return count;
}

std::vector<bool> sample_bits(const Signal& clock, double clock_threshold, const Signal& data,
                              double data_threshold, const Window& window) {
  const auto edges = require_edges(rising_edges(clock, clock_threshold, window), 2,
                                   "rising edges of the clock");
  std::vector<bool> bits;
  bits.reserve(edges.size());
  for (const double edge : edges) bits.push_back(interpolate(data, edge) >= data_threshold);
  return bits;
}

Runs measure_runs(const Signal& clock, double clock_threshold, const Signal& data,
                  double data_threshold, const Window& window) {
  const auto bits = sample_bits(clock, clock_threshold, data, data_threshold, window);
  Runs runs{0, static_cast<int>(bits.size()), 0};
  int length = 0;
  for (std::size_t index = 0; index < bits.size(); ++index) {
    length = (index > 0 && bits[index] == bits[index - 1]) ? length + 1 : 1;
    runs.longest = std::max(runs.longest, length);
    runs.ones += bits[index] ? 1 : 0;
  }
  return runs;
}

}  // namespace gcmeasure
