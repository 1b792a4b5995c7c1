// Frequency-noise fit
#include "fm_fit.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

#include "case_file.h"

namespace pnoise {

namespace {

constexpr double kFlickerPoint = 1e5;
constexpr int kLeastPoints = 4;

std::string shown(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%g", value);
  return text;
}

// Sum of squared relative errors of a candidate
double misfit(const FmFit& fit, const std::vector<double>& hertz, const std::vector<double>& density) {
  double sum = 0;
  for (std::size_t i = 0; i < hertz.size(); ++i) {
    double error = fit.at(hertz[i]) / density[i] - 1;
    sum += error * error;
  }
  return sum;
}

}  // namespace

FmFit fit_fm(const Signal& density, double low_hz, double high_hz) {
  if (!(low_hz > 0) || !(high_hz > low_hz) || !std::isfinite(high_hz))
    throw InputError("the fit window must run upward from a positive frequency");
  if (density.time.size() != density.value.size()) throw InputError("the density has unequal columns");

  // Take the points inside the window
  std::vector<double> hertz, values;
  for (std::size_t i = 0; i < density.time.size(); ++i) {
    double f = density.time[i];
    if (!(f >= low_hz && f <= high_hz)) continue;
    double value = density.value[i];
    if (!std::isfinite(value) || !(value > 0))
      throw InputError("the density at " + shown(f) + " Hz is " + shown(value) +
                       ", not a finite positive number");
    hertz.push_back(f);
    values.push_back(value);
  }
  if (static_cast<int>(hertz.size()) < kLeastPoints)
    throw InputError(std::to_string(hertz.size()) + " points lie in the fit window, and the fit needs at least " +
                     std::to_string(kLeastPoints));

  // Solve the normal equations of W a_i + F b_i = 1, with a_i = 1/S_i and b_i = (1e5/f_i)/S_i
  double aa = 0, ab = 0, bb = 0, a1 = 0, b1 = 0;
  for (std::size_t i = 0; i < hertz.size(); ++i) {
    double a = 1 / values[i];
    double b = kFlickerPoint / hertz[i] / values[i];
    aa += a * a;
    ab += a * b;
    bb += b * b;
    a1 += a;
    b1 += b;
  }
  double determinant = aa * bb - ab * ab;
  if (!(determinant > 1e-12 * aa * bb))
    throw InputError("the fit window is too narrow to tell the white part from the 1/f part");

  FmFit fit;
  fit.white = (a1 * bb - b1 * ab) / determinant;
  fit.flicker_100k = (b1 * aa - a1 * ab) / determinant;

  // Hold both parts non-negative: the bounded optimum then lies on one edge, so fit each part alone
  if (fit.white < 0 || fit.flicker_100k < 0) {
    FmFit white_only, flicker_only;
    white_only.white = a1 / aa;
    flicker_only.flicker_100k = b1 / bb;
    fit = misfit(white_only, hertz, values) <= misfit(flicker_only, hertz, values) ? white_only : flicker_only;
  }

  // Report the worst point
  fit.points = static_cast<int>(hertz.size());
  for (std::size_t i = 0; i < hertz.size(); ++i)
    fit.worst_db = std::max(fit.worst_db, std::fabs(10 * std::log10(fit.at(hertz[i]) / values[i])));
  return fit;
}

}  // namespace pnoise
