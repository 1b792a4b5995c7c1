// Delay-line phase-noise estimate
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "case_file.h"

namespace pnoise {

constexpr double boltzmann = 1.380649e-23;
constexpr double pi = 3.14159265358979323846;

enum class Sides { one, two };

// Ring shaping of the delay-line spectrum, exact and at small offsets
double ring_shaping(double offset_hz, double oscillation_hz);
double ring_shaping_small_offset(double offset_hz, double oscillation_hz);

// Phase-noise density on a rising grid, read between points on log-log lines
struct Spectrum {
  std::vector<double> frequency;  // Hz
  std::vector<double> density;    // rad^2/Hz, two-sided

  double at(double offset_hz) const;
};

// Ring spectrum of a delay line with the given number of stages, each with the stage spectrum
double ring_density(const Spectrum& stage, int stages, double oscillation_hz, double offset_hz);

// RMS jitter, s, of a phase-noise density integrated from 'from' to 'to'
// A two-sided density counts both sidebands. With loop_bandwidth_hz > 0 an ideal first-order loop high-passes it.
double integrated_jitter(const std::function<double(double)>& density, Sides sides, double from_hz, double to_hz,
                         double oscillation_hz, double loop_bandwidth_hz, int steps = 4000);

struct SourceSpectrum {
  std::string group;
  NoiseKind kind = NoiseKind::thermal;
  Spectrum stage;  // one stage's share
};

struct Estimate {
  double oscillation_hz = 0;
  int stages = 0;
  Spectrum stage;                       // one stage, every source
  std::vector<SourceSpectrum> sources;  // one stage, by group and kind
  std::vector<double> sensitivity;      // s/C at each bias point

  double ring(double offset_hz) const { return ring_density(stage, stages, oscillation_hz, offset_hz); }

  // Ring spectrum of the thermal or the flicker sources alone
  double ring_part(NoiseKind kind, double offset_hz) const;
};

// Stage spectrum from the kicks and the noise at the bias points
Estimate estimate(const StageCase& input);

// Timing jitter added per cycle by the white part, s rms
double cycle_jitter_thermal(const Estimate& found);

// Ring spectrum from the compact equations (3.16) and (3.17), at the crossing bias points
struct Compact {
  double oscillation_hz = 0;
  Spectrum white;    // ring, rad^2/Hz
  Spectrum flicker;  // ring, rad^2/Hz

  double ring(double offset_hz) const { return white.at(offset_hz) + flicker.at(offset_hz); }
};

Compact compact(const StageCase& input);

double decibels(double ratio);

}  // namespace pnoise
