// Estimator tests
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>

#include "estimator.h"
#include "synthetic.h"

using namespace pnoise;
using pnoise::testing::announce;

namespace {

// Turn the single thermal device of a flat case into flicker K/f, present only in a window
StageCase flicker_window(double gamma_first, double gamma_second, double k) {
  auto input = pnoise::testing::flat_case(1.0, 0.0);
  std::size_t half = input.points.size() / 2;
  for (std::size_t i = 0; i < input.kicks.size(); ++i) input.kicks[i].sensitivity = i < half ? gamma_first : gamma_second;
  for (auto& noise : input.sources) {
    noise.kind = NoiseKind::flicker;
    for (std::size_t b = 0; b < input.frequencies.size(); ++b) noise.density[b] = k / input.frequencies[b];
  }
  return input;
}

}  // namespace

TEST(Estimator, FlickerAddsInAmplitude) {
  announce("flicker of one device over a flat sensitivity gives (pi/T)^2 (G T)^2 K/(2f), fully correlated over the cycle");
  double gamma = 1e3, k = 1e-12;
  auto input = flicker_window(gamma, gamma, k);
  auto found = estimate(input);
  double period = input.period();
  for (double f : {1e4, 1e6}) {
    double expected = std::pow(pi / period * gamma * period, 2) * k / (2 * f);
    EXPECT_NEAR(decibels(found.stage.at(f) / expected), 0.0, 0.01) << "at " << f << " Hz";
  }
}

TEST(Estimator, FlickerCancelsOnOppositeSensitivity) {
  announce("flicker seen with +G for half a cycle and -G for the other half nearly cancels, where white noise would not");
  auto balanced = estimate(flicker_window(1e3, -1e3, 1e-12));
  auto one_sign = estimate(flicker_window(1e3, 1e3, 1e-12));
  EXPECT_LT(balanced.stage.at(1e6), 0.01 * one_sign.stage.at(1e6));
}

TEST(Estimator, SensitivitySignMattersOnlyForFlicker) {
  announce("thermal noise depends on the square of the sensitivity, so flipping its sign leaves the stage spectrum alone");
  auto input = pnoise::testing::flat_case(1e3, 1e-24);
  auto flipped = input;
  for (auto& kick : flipped.kicks) kick.sensitivity = -kick.sensitivity;
  EXPECT_NEAR(estimate(input).stage.at(1e6) / estimate(flipped).stage.at(1e6), 1.0, 1e-12);
}

TEST(Estimator, CompactEquationsByHand) {
  announce("(3.16) and (3.17) with I_D = 100 uA, S_I = 1e-23 A^2/Hz and S_1/f = 1e-14/f one-sided, against hand values");
  // Put the NMOS noise at point 0 and the PMOS noise elsewhere
  auto input = pnoise::testing::flat_case(1e3, 1e-23);
  for (auto& noise : input.sources) noise.group = noise.point == 0 ? "inverter_n" : "inverter_p";
  auto flicker = input.sources;
  for (auto& noise : flicker) {
    noise.kind = NoiseKind::flicker;
    for (std::size_t b = 0; b < input.frequencies.size(); ++b) noise.density[b] = 1e-14 / input.frequencies[b];
  }
  input.sources.insert(input.sources.end(), flicker.begin(), flicker.end());
  input.crossings = {{true, 0, 100e-6}, {false, 1, 100e-6}};

  auto found = compact(input);
  double f = 1e6, f0 = input.oscillation_hz, id = 100e-6, s_white = 0.5e-23, s_flicker = 0.5e-14 / f;
  double white = f0 * f0 / (f * f) * (0.5 / (id * id) * 2 * s_white + 2 * boltzmann * 300 / (id * 1.8));
  double flicker_ring = f0 * f0 / (4 * 3 * id * id * f * f) * 2 * s_flicker;
  EXPECT_NEAR(found.white.at(f) / white, 1.0, 1e-9);
  EXPECT_NEAR(found.flicker.at(f) / flicker_ring, 1.0, 1e-9);
}

TEST(Estimator, BenchCaseAgreesWithCompactEquations) {
  announce("the tt case written by the ring_noise bench against (3.16) and (3.17): within 3 dB at 100 kHz, 1 MHz and 10 MHz");
  std::string path = std::string(PNOISE_CASES) + "/ring_tt.case";
  StageCase input = read_case(path);
  auto found = estimate(input);
  auto equations = compact(input);
  for (double f : {1e5, 1e6, 1e7}) {
    double difference = decibels(found.ring(f) / equations.ring(f));
    std::cout << "[ checks   ] at " << f << " Hz: estimate " << decibels(found.ring(f)) << " dBc/Hz, compact "
              << decibels(equations.ring(f)) << " dBc/Hz, difference " << difference << " dB" << std::endl;
    EXPECT_LE(std::fabs(difference), 3.0) << "at " << f << " Hz";
  }
}

TEST(Estimator, CycleJitterOfFlatCase) {
  announce("white jitter per cycle of a flat case equals sqrt(3 G^2 S/2 T)");
  double gamma = 2e3, density = 4e-24;
  auto input = pnoise::testing::flat_case(gamma, density);
  double expected = std::sqrt(3 * gamma * gamma * density / 2 * input.period());
  EXPECT_NEAR(cycle_jitter_thermal(estimate(input)) / expected, 1.0, 1e-6);
}

TEST(Estimator, InjectedNoiseCheckWithinTwentyPercent) {
  announce("a free-running ring with seeded white current noise on its nodes against the estimator fed the same noise, within 20 %");
  StageCase input = read_case(std::string(PNOISE_CASES) + "/ring_tt_check.case");
  ASSERT_GT(input.measured_cycle_jitter, 0) << "the check case records no measured jitter";
  double predicted = cycle_jitter_thermal(estimate(input));
  std::cout << "[ checks   ] predicted " << predicted * 1e15 << " fs, measured " << input.measured_cycle_jitter * 1e15
            << " fs per cycle" << std::endl;
  EXPECT_NEAR(predicted / input.measured_cycle_jitter, 1.0, 0.2);
}
