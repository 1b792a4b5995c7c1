// Ring shaping tests
#include <gtest/gtest.h>

#include <cmath>

#include "estimator.h"
#include "synthetic.h"

using namespace pnoise;
using pnoise::testing::announce;

TEST(Shaping, MatchesSmallOffsetForm) {
  announce("(1/4)cot^2(pi f/2f_osc) against (f_osc/(pi f))^2 within 1e-5 below 1e-3 of f_osc");
  double f0 = 1.1875e9;
  for (double ratio : {1e-6, 1e-5, 1e-4, 1e-3}) {
    double exact = ring_shaping(ratio * f0, f0);
    double approximate = ring_shaping_small_offset(ratio * f0, f0);
    EXPECT_NEAR(exact / approximate, 1.0, 1e-5) << "at f/f_osc = " << ratio;
  }
}

TEST(Shaping, KnownValues) {
  announce("shaping is 1/4 at f_osc/2 and 3/4 at f_osc/3, and 47.1 dB at 1 MHz from 1187.5 MHz");
  double f0 = 1.1875e9;
  EXPECT_NEAR(ring_shaping(f0 / 2, f0), 0.25, 1e-12);
  EXPECT_NEAR(ring_shaping(f0 / 3, f0), 0.75, 1e-12);

  // Compare with (1187.5/pi)^2 = 1.4288e5, 51.55 dB
  EXPECT_NEAR(decibels(ring_shaping(1e6, f0)), 20 * std::log10(1187.5 / pi), 1e-4);
  EXPECT_NEAR(decibels(ring_shaping(1e6, f0)), 51.550, 1e-3);
}

TEST(Shaping, DelayLineIsThreeStages) {
  announce("a flat stage spectrum gives the ring x3 (4.77 dB) above the plain shaping, within 0.1 dB (R8)");
  Spectrum stage{{1e3, 1e5, 1e8}, {1e-16, 1e-16, 1e-16}};
  double f0 = 1.1875e9;
  for (double f : {1e4, 1e6, 3e7}) {
    double plain = stage.at(f) * ring_shaping(f, f0);
    double ring = ring_density(stage, 3, f0, f);
    EXPECT_NEAR(decibels(ring / plain), 10 * std::log10(3.0), 0.1) << "at " << f << " Hz";
    EXPECT_GT(decibels(ring / plain), 4.7);
  }
}

TEST(Shaping, DelayLineIsThreeStagesThroughEstimator) {
  announce("the estimator on a flat stage case gives stage = pi^2 G^2 S/2 and ring = 3 x stage x shaping within 0.1 dB");
  double gamma = 2e3;      // s/C
  double density = 4e-24;  // A^2/Hz one-sided
  auto input = pnoise::testing::flat_case(gamma, density);
  auto found = estimate(input);
  double stage = pi * pi * gamma * gamma * density / 2;
  for (double f : {1e4, 1e6, 1e7}) {
    EXPECT_NEAR(decibels(found.stage.at(f) / stage), 0.0, 0.01);
    double plain = stage * ring_shaping(f, input.oscillation_hz);
    EXPECT_NEAR(decibels(found.ring(f) / plain), 10 * std::log10(3.0), 0.1) << "at " << f << " Hz";
  }
}
