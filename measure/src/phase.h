// Reference to feedback phase
#pragma once

#include <vector>

#include "waveform.h"

namespace gcmeasure {

struct Phase {
  double mean;
  double peak_to_peak;
  double drift;
  int cycles;
};

// Feedback edge nearest each reference edge, later feedback reads positive
std::vector<double> phase_series(const Signal& reference, double reference_threshold,
                                 const Signal& feedback, double feedback_threshold,
                                 const Window& window);

Phase measure_phase(const Signal& reference, double reference_threshold, const Signal& feedback,
                    double feedback_threshold, const Window& window);

}  // namespace gcmeasure
