// Edge timing measurements
#pragma once

#include <vector>

#include "waveform.h"

namespace gcmeasure {

// Threshold crossings by linear interpolation, kept when inside the window
std::vector<double> rising_edges(const Signal& signal, double threshold, const Window& window);
std::vector<double> falling_edges(const Signal& signal, double threshold, const Window& window);

struct Frequency {
  double hertz;
  double period;
  int cycles;
};

struct Duty {
  double minimum_percent;
  double maximum_percent;
  double mean_percent;
};

struct EdgeCount {
  int minimum;
  int maximum;
  int periods;
  int total;
};

struct Runs {
  int longest;
  int samples;
  int ones;
};

Frequency measure_frequency(const Signal& signal, double threshold, const Window& window);
Duty measure_duty(const Signal& signal, double threshold, const Window& window);

// Rising edges of counted in each rising-to-rising period of reference
EdgeCount count_edges(const Signal& reference, double reference_threshold, const Signal& counted,
                      double counted_threshold, const Window& window);

// Data sampled at each rising clock edge, in time order
std::vector<bool> sample_bits(const Signal& clock, double clock_threshold, const Signal& data,
                              double data_threshold, const Window& window);

// Data sampled at each rising clock edge, longest run of equal bits
Runs measure_runs(const Signal& clock, double clock_threshold, const Signal& data,
                  double data_threshold, const Window& window);

std::vector<double> require_edges(std::vector<double> edges, std::size_t needed,
                                  const char* what);

}  // namespace gcmeasure
