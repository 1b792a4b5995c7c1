// Reference to feedback phase
#pragma once

#include "waveform.h"

namespace gcmeasure {

struct Phase {
  double mean;
  double peak_to_peak;
  double drift;
  int cycles;
};

// Feedback edge nearest each reference edge, later feedback reads positive
Phase measure_phase(const Signal& reference, double reference_threshold, const Signal& feedback,
                    double feedback_threshold, const Window& window);

}  // namespace gcmeasure
