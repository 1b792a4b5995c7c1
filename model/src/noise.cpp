// Ring and reference noise
#include "noise.h"

#include <cmath>

namespace gcmodel {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr double kLowestCorner = 1e3;
constexpr double kFlickerPoint = 1e5;

double corner(int index) { return kLowestCorner * std::pow(10.0, index); }

}  // namespace

RingNoise::RingNoise(double cycle_jitter_s, double flicker_pn_100k_dbc, double step_s, std::uint64_t seed,
                     BiasNoise bias)
    : random_(seed), cycle_jitter_s_(cycle_jitter_s), step_(step_s), bias_(bias) {
  // White FM of one-sided density W, averaged over a step h, has variance W / (2 h)
  bias_white_rms_hz_ = std::sqrt(bias.fm_white_hz2 / (2 * step_s));
  flicker_100k_ = flicker_target(flicker_pn_100k_dbc, kFlickerPoint);

  // Give every source the same variance, which makes the sum fall as 1/f between the corners
  for (int index = 0; index < kFlickerCorners; ++index)
    sources_.push_back({std::exp(-2 * kPi * corner(index) * step_s), 1.0, 0.0});
  double density = 0;
  for (const auto& source : sources_) density += source_density(source, kFlickerPoint);
  const double ring_variance = flicker_100k_ / density;

  // Add the bias path's decade sources. A source of variance s^2 and hold r has a low-frequency
  // density of 2 h s^2 (1 + r) / (1 - r).
  for (int index = 0; index < kFlickerCorners; ++index) {
    Source& source = sources_[index];
    const double gap = -std::expm1(-2 * kPi * corner(index) * step_s);
    source.variance = ring_variance + bias.fm_decade_hz2[index] * gap / (2 * step_s * (1 + source.hold));
  }

  // Start each source in its steady state
  for (auto& source : sources_) source.value = std::sqrt(source.variance) * gauss_(random_);
}

double RingNoise::flicker_target(double pn_100k_dbc, double offset_hz) {
  // L(f) = S_phi(f) / 2 and S_f = f^2 S_phi, so S_f(100 kHz) = 2 L 1e10, falling as 1/f
  const double at_point = 2 * std::pow(10.0, pn_100k_dbc / 10) * kFlickerPoint * kFlickerPoint;
  return at_point * kFlickerPoint / offset_hz;
}

double RingNoise::total_flicker_target(double offset_hz) const {
  double density = flicker_100k_ * kFlickerPoint / offset_hz;
  for (int index = 0; index < kFlickerCorners; ++index) {
    const double ratio = offset_hz / corner(index);
    density += bias_.fm_decade_hz2[index] / (1 + ratio * ratio);
  }
  return density;
}

double RingNoise::source_density(const Source& source, double offset_hz) const {
  // A first-order recursion sampled at the step, as the phase integrates it
  const double hold = source.hold;
  const double angle = 2 * kPi * offset_hz * step_;
  return 2 * step_ * source.variance * (1 - hold * hold) / (1 - 2 * hold * std::cos(angle) + hold * hold);
}

double RingNoise::flicker_density(double offset_hz) const {
  double density = 0;
  for (const auto& source : sources_) density += source_density(source, offset_hz);
  return density;
}

double RingNoise::next(double hertz) {
  // White period jitter: the step holds hertz * step cycles, each adding its own error
  const double cycles = hertz * step_;
  const double phase = std::sqrt(cycles) * cycle_jitter_s_ * hertz * gauss_(random_);
  double noise = phase / step_;

  // Add the bias path's white part. Draw it only when it is set, so that runs without it
  // keep their earlier random sequences exactly.
  if (bias_white_rms_hz_ > 0) noise += bias_white_rms_hz_ * gauss_(random_);

  // Step each flicker source
  for (auto& source : sources_) {
    source.value = source.hold * source.value +
                   std::sqrt(source.variance * (1 - source.hold * source.hold)) * gauss_(random_);
    noise += source.value;
  }
  return noise;
}

ReferenceJitter::ReferenceJitter(double rms_s, std::uint64_t seed) : random_(seed), rms_s_(rms_s) {}

double ReferenceJitter::next() { return rms_s_ * gauss_(random_); }

}  // namespace gcmodel
