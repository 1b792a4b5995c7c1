// Synthetic test signals
#pragma once

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include "waveform.h"

namespace gcmeasure::testing {

constexpr double kPi = 3.14159265358979323846;
constexpr double kHigh = 1.8;

// Print the figure a test checks
inline void report(const std::string& what, double measured, double expected) {
  std::cout << "  " << what << ": " << measured << " (expect " << expected << ")" << std::endl;
}

inline Signal sample(const std::function<double(double)>& level, double start, double stop,
                     double step) {
  Signal signal;
  const auto count = static_cast<std::size_t>(std::llround((stop - start) / step));
  for (std::size_t index = 0; index <= count; ++index) {
    const double time = start + step * static_cast<double>(index);
    signal.time.push_back(time);
    signal.value.push_back(level(time));
  }
  return signal;
}

// Trapezoid clock whose mid-level crossings are the given edges, rising first.
// Sample at well under half the ramp so that every crossing is bracketed on a ramp.
inline Signal clock_from_edges(const std::vector<double>& edges, double ramp, double start,
                               double stop, double step) {
  const auto level = [&edges, ramp](double time) {
    double value = 0;
    for (std::size_t index = 0; index < edges.size(); ++index) {
      const double begin = edges[index] - 0.5 * ramp;
      if (time < begin) break;
      const double fraction = std::min(1.0, (time - begin) / ramp);
      value = index % 2 == 0 ? kHigh * fraction : kHigh * (1 - fraction);
    }
    return value;
  };
  return sample(level, start, stop, step);
}

// Edges of a clock with the given high fraction of each period
inline std::vector<double> clock_edges(double first, const std::vector<double>& periods,
                                       const std::vector<double>& duties) {
  std::vector<double> edges;
  double time = first;
  for (std::size_t cycle = 0; cycle < periods.size(); ++cycle) {
    edges.push_back(time);
    edges.push_back(time + duties[cycle] * periods[cycle]);
    time += periods[cycle];
  }
  edges.push_back(time);
  return edges;
}

}  // namespace gcmeasure::testing
