// Synthetic cases for the tests
#pragma once

#include <cmath>
#include <iostream>
#include <string>

#include "case_file.h"

namespace pnoise::testing {

inline void announce(const std::string& what) { std::cout << "[ checks   ] " << what << std::endl; }

// A stage at 1 GHz with a flat sensitivity and one device of flat thermal noise at every point
inline StageCase flat_case(double sensitivity, double thermal_density, int points = 40) {
  StageCase found;
  found.oscillation_hz = 1e9;
  found.stages = 3;
  found.supply_v = 1.8;
  found.temperature_k = 300;
  for (int decade = 3; decade <= 8; ++decade) found.frequencies.push_back(std::pow(10.0, decade));
  double period = found.period();
  for (int i = 0; i < points; ++i) {
    double time = period * i / points;
    found.kicks.push_back({time, sensitivity});
    found.points.push_back(time);
    NoiseSource noise;
    noise.point = i;
    noise.device = "xdut.xn";
    noise.group = "inverter_n";
    noise.kind = NoiseKind::thermal;
    noise.density.assign(found.frequencies.size(), thermal_density);
    found.sources.push_back(noise);
  }
  found.crossings.push_back({true, 0, 100e-6});
  found.crossings.push_back({false, points / 2, 100e-6});
  return found;
}

}  // namespace pnoise::testing
