// Deterministic jitter
#pragma once

#include <vector>

#include "waveform.h"

namespace gcmeasure {

struct Jitter {
  double peak_to_peak;
  double rms;
  int edges;
};

// Least-squares line through values at indices 0, 1, 2 ..., as its mean and slope per index
struct Line {
  double mean;
  double slope;
};

Line fit_line(const std::vector<double>& values);

// Time-interval error of each edge against the least-squares line through them
std::vector<double> time_interval_error(const std::vector<double>& edges);

Jitter measure_jitter(const Signal& signal, double threshold, const Window& window);

}  // namespace gcmeasure
