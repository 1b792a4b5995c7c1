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

// Time-interval error of each edge against the least-squares line through them
std::vector<double> time_interval_error(const std::vector<double>& edges);

Jitter measure_jitter(const Signal& signal, double threshold, const Window& window);

}  // namespace gcmeasure
