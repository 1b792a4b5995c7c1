// Frequency-noise fit
#pragma once

#include "wrdata.h"

namespace pnoise {

// One-sided frequency-noise density S(f) = white + flicker_100k * (100 kHz / f), in Hz^2/Hz
struct FmFit {
  double white = 0;
  double flicker_100k = 0;
  double worst_db = 0;  // largest |10 log10(fit / S)| over the window
  int points = 0;

  double at(double hertz) const { return white + flicker_100k * 1e5 / hertz; }
};

// Fit over the points from low_hz to high_hz, weighting each by 1 / S^2, with neither part
// negative. The signal's time holds the frequency.
FmFit fit_fm(const Signal& density, double low_hz, double high_hz);

}  // namespace pnoise
