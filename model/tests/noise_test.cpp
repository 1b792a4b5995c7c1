// Noise source tests
#include "noise.h"

#include <gtest/gtest.h>

#include <cmath>
#include <vector>

#include "jitter.h"
#include "support.h"

using namespace gcmodel;
using namespace gcmodel::testing;

namespace {

constexpr double kStep = 4e-9;
constexpr double kRing = 1.2e9;
constexpr double kNoFlicker = -300;

}  // namespace

TEST(RingNoise, FlickerFollowsOneOverF) {
  announce("the synthesised flicker density lies within 1 dB of 1/f from 10 kHz to 10 MHz, exact at 100 kHz");
  const RingNoise noise(0, -80, kStep, 1);
  for (double offset : {10e3, 31.6e3, 100e3, 316e3, 1e6, 3.16e6, 10e6}) {
    const double error_db = 10 * std::log10(noise.flicker_density(offset) / RingNoise::flicker_target(-80, offset));
    report("flicker error in dB at " + std::to_string(offset) + " Hz", error_db, 0);
    EXPECT_LT(std::fabs(error_db), 1.0);
  }
  EXPECT_NEAR(noise.flicker_density(100e3) / RingNoise::flicker_target(-80, 100e3), 1, 1e-9);

  // -80 dBc/Hz at 100 kHz is 200 Hz^2/Hz of frequency noise there
  EXPECT_NEAR(RingNoise::flicker_target(-80, 100e3), 200, 1e-9);
  EXPECT_NEAR(RingNoise::flicker_target(-80, 1e6), 20, 1e-9);
}

TEST(RingNoise, WhitePartGivesItsCycleJitter) {
  announce("with flicker off, each 4 ns step holds 4.8 cycles of 0.2 ps rms period jitter");
  RingNoise noise(0.2e-12, kNoFlicker, kStep, 7);
  const int steps = 200000;
  double sum = 0;
  for (int index = 0; index < steps; ++index) {
    const double timing = noise.next(kRing) * kStep / kRing;
    sum += timing * timing;
  }
  const double rms = std::sqrt(sum / steps);
  const double expected = 0.2e-12 * std::sqrt(kRing * kStep);
  report("timing rms a step in fs", rms * 1e15, expected * 1e15);
  EXPECT_NEAR(rms / expected, 1, 0.02);
}

TEST(RingNoise, FlickerSamplesHaveTheirDensity) {
  announce("the flicker samples' rms from 50 to 200 kHz matches the synthesised density within 10 %");
  RingNoise noise(0, -80, kStep, 3);
  const std::size_t length = 1 << 18;
  std::vector<double> samples(length);
  for (auto& sample : samples) sample = noise.next(kRing);
  const double measured = integrated_jitter(samples, 1 / kStep, 50e3, 200e3);
  double expected = 0;
  const double resolution = 1 / kStep / length;
  for (double offset = resolution * std::ceil(50e3 / resolution); offset <= 200e3; offset += resolution)
    expected += noise.flicker_density(offset) * resolution;
  expected = std::sqrt(expected);
  report("flicker rms 50 to 200 kHz in Hz", measured, expected);
  EXPECT_NEAR(measured / expected, 1, 0.10);
}

TEST(ReferenceJitter, HasItsRms) {
  announce("reference jitter of 0.3 ps rms reads 0.3 ps over 100000 edges");
  ReferenceJitter jitter(0.3e-12, 5);
  double sum = 0;
  for (int index = 0; index < 100000; ++index) {
    const double value = jitter.next();
    sum += value * value;
  }
  EXPECT_NEAR(std::sqrt(sum / 100000) / 0.3e-12, 1, 0.02);
}
