// Reference spur
#pragma once

#include "waveform.h"

namespace gcmeasure {

struct Spur {
  double carrier_hertz;
  double lower_dbc;
  double upper_dbc;
  double worst_dbc;
  int reference_periods;
};

constexpr int kMinimumReferencePeriods = 16;

// Sidebands at carrier -+ reference against the carrier, from an FFT over the
// whole reference periods that start at the window's beginning
Spur measure_reference_spur(const Signal& signal, double reference_hertz, const Window& window);

}  // namespace gcmeasure
