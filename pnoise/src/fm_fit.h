// Frequency-noise fit
#pragma once

#include <array>

#include "wrdata.h"

namespace pnoise {

// Sources a decade apart from 1 kHz to 100 MHz, the loop model's own flicker corners
constexpr int kDecades = 6;
constexpr double kLowestCorner = 1e3;
constexpr int kFitIterations = 50;

// One-sided frequency-noise density in Hz^2/Hz, S(f) = white + sum of decade[k] / (1 + (f / f_k)^2)
// with f_k = 1 kHz * 10^k, so decade[k] is the low-frequency density of source k
struct FmFit {
  double white = 0;
  std::array<double, kDecades> decade{};
  double worst_db = 0;  // largest |10 log10(fit / S)| over the window
  int points = 0;
  int iterations = 0;

  static double corner(int index);
  double at(double hertz) const;
};

// Fit by non-negative least squares over the points from low_hz to high_hz, weighting each by
// 1 / S^2 so that the misfit is relative. The signal's time holds the frequency. A fit that has
// not settled after the given number of active-set steps fails.
FmFit fit_fm(const Signal& density, double low_hz, double high_hz, int iteration_limit = kFitIterations);

}  // namespace pnoise
