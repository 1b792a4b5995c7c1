// Oscillator frequency table
#pragma once

#include <map>
#include <utility>
#include <vector>

#include "parameters.h"

namespace gcmodel {

// Frequency at a band and fine code, with prop_up = 0. Within a measured band it is linear in
// code between the measured codes; between bands the period is linear in band. Both rules
// extrapolate from the two nearest measured points.
class DcoTable {
 public:
  explicit DcoTable(const std::vector<DcoPoint>& points);

  double frequency(int band, double code) const;

  // Code at which a band reaches a frequency, not rounded, held to 0 .. 255
  double code_for(int band, double hertz) const;

  // Band whose frequency at the given code lies nearest a target
  int nearest_band(double hertz, double code) const;

 private:
  using Curve = std::vector<std::pair<double, double>>;  // (code, Hz) by code

  static double along(const Curve& curve, double code);

  std::map<int, Curve> bands_;
};

}  // namespace gcmodel
