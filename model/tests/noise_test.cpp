// Noise source tests
#include "noise.h"

#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <utility>
#include <vector>

#include "jitter.h"
#include "support.h"

using namespace gcmodel;
using namespace gcmodel::testing;

namespace {

constexpr double kStep = 4e-9;
constexpr double kRing = 1.2e9;
constexpr double kNoFlicker = -300;

// Bias-path decade sets in Hz^2/Hz: one source at 100 kHz, and a spread fitted to a .noise run at tt
constexpr std::array<double, kFlickerCorners> kSingleDecade{0, 0, 1e4, 0, 0, 0};
constexpr std::array<double, kFlickerCorners> kSpreadDecades{3.3349e7, 2.2397e6, 48949, 11229, 3256.8, 175.91};

// Rms of the frequency noise a step over many steps
double step_rms(RingNoise& noise, int steps) {
  double sum = 0;
  for (int index = 0; index < steps; ++index) {
    const double value = noise.next(kRing);
    sum += value * value;
  }
  return std::sqrt(sum / steps);
}

// Rms from 50 to 200 kHz of a run of samples, and of the synthesised density over the same bins
std::pair<double, double> flicker_rms(RingNoise& noise, std::size_t length) {
  std::vector<double> samples(length);
  for (auto& sample : samples) sample = noise.next(kRing);
  const double measured = integrated_jitter(samples, 1 / kStep, 50e3, 200e3);
  double expected = 0;
  const double resolution = 1 / kStep / length;
  for (double offset = resolution * std::ceil(50e3 / resolution); offset <= 200e3; offset += resolution)
    expected += noise.flicker_density(offset) * resolution;
  return {measured, std::sqrt(expected)};
}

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
  const auto [measured, expected] = flicker_rms(noise, 1 << 18);
  report("flicker rms 50 to 200 kHz in Hz", measured, expected);
  EXPECT_NEAR(measured / expected, 1, 0.10);
}

TEST(RingNoise, BiasWhiteGivesItsStepRms) {
  announce("with the ring's parts off, bias white FM of 1e4 Hz^2/Hz gives sqrt(W / 2h) a 4 ns step");
  RingNoise noise(0, kNoFlicker, kStep, 11, {1e4, {}});
  const double rms = step_rms(noise, 200000);
  const double expected = std::sqrt(1e4 / (2 * kStep));
  report("step rms in Hz", rms, expected);
  EXPECT_NEAR(rms / expected, 1, 0.02);
}

TEST(RingNoise, BiasWhiteAddsInPower) {
  announce("bias white FM equal to the ring's white part gives sqrt(2) times either alone, not 2 times");
  const double white = 1e4;
  const double cycle_jitter = std::sqrt(white / (2 * kRing * kRing * kRing));
  const double alone = std::sqrt(white / (2 * kStep));

  RingNoise ring(cycle_jitter, kNoFlicker, kStep, 13);
  RingNoise bias(0, kNoFlicker, kStep, 17, {white, {}});
  RingNoise both(cycle_jitter, kNoFlicker, kStep, 19, {white, {}});
  const double ring_rms = step_rms(ring, 200000);
  const double bias_rms = step_rms(bias, 200000);
  const double both_rms = step_rms(both, 200000);
  report("ring alone, step rms in Hz", ring_rms, alone);
  report("bias alone, step rms in Hz", bias_rms, alone);
  report("both, step rms in Hz", both_rms, std::sqrt(2) * alone);
  EXPECT_NEAR(ring_rms / alone, 1, 0.02);
  EXPECT_NEAR(bias_rms / alone, 1, 0.02);
  EXPECT_NEAR(both_rms / (std::sqrt(2) * alone), 1, 0.02);
}

TEST(RingNoise, BiasDecadesFollowTheirTarget) {
  announce("with the ring's parts off, a single 100 kHz decade source and a spread of six each read their "
           "summed densities at low offsets, and lie within 1 dB of their Lorentzians from 3 kHz to 30 MHz");
  for (const auto& [name, decade] : {std::pair{"single", kSingleDecade}, std::pair{"spread", kSpreadDecades}}) {
    std::cout << "  " << name << " set" << std::endl;
    const RingNoise noise(0, kNoFlicker, kStep, 1, {0, decade});
    double sum = 0;
    for (double density : decade) sum += density;

    // The 1 kHz source's hold lies 2.5e-5 below 1, so its density at zero offset carries a
    // rounding error near 1e-7
    EXPECT_NEAR(noise.flicker_density(0) / sum, 1, 1e-6);
    for (double offset : {3e3, 10e3, 30e3, 100e3, 300e3, 1e6, 3e6, 10e6, 30e6}) {
      double target = 0;
      for (int index = 0; index < kFlickerCorners; ++index) {
        const double ratio = offset / (1e3 * std::pow(10.0, index));
        target += decade[index] / (1 + ratio * ratio);
      }
      EXPECT_NEAR(noise.total_flicker_target(offset) / target, 1, 1e-6);
      const double error_db = 10 * std::log10(noise.flicker_density(offset) / target);
      report("error in dB at " + std::to_string(offset) + " Hz", error_db, 0);
      EXPECT_LT(std::fabs(error_db), 1.0);
    }
  }
}

TEST(RingNoise, BiasDecadesAddToTheRing) {
  announce("the spread set beside the ring's -80 dBc/Hz flicker reads the sum of the two apart, in its "
           "density and its target, and leaves the ring's own target alone");
  const RingNoise ring(0, -80, kStep, 1);
  const RingNoise bias(0, kNoFlicker, kStep, 1, {0, kSpreadDecades});
  const RingNoise both(0, -80, kStep, 1, {0, kSpreadDecades});
  for (double offset : {3e3, 30e3, 300e3, 3e6, 30e6}) {
    const double apart = ring.flicker_density(offset) + bias.flicker_density(offset);
    report("density at " + std::to_string(offset) + " Hz", both.flicker_density(offset), apart);
    EXPECT_NEAR(both.flicker_density(offset) / apart, 1, 1e-9);
    EXPECT_NEAR(both.total_flicker_target(offset) / (ring.total_flicker_target(offset) +
                                                     bias.total_flicker_target(offset)), 1, 1e-9);
  }
  EXPECT_NEAR(ring.total_flicker_target(100e3), 200, 1e-9);
  EXPECT_NEAR(RingNoise::flicker_target(-80, 100e3), 200, 1e-9);
}

TEST(RingNoise, BiasDecadeAlone) {
  announce("with the ring's flicker at -300 dBc/Hz, a 100 kHz decade source of 300 Hz^2/Hz has its "
           "synthesised density in its samples from 50 to 200 kHz");
  RingNoise noise(0, kNoFlicker, kStep, 23, {0, {0, 0, 300, 0, 0, 0}});

  // Check the samples against the synthesised density. Take 2^20 steps, four times the
  // ring's own check, because with 2^18 the spread between seeds nears the 10 % limit.
  const auto [measured, expected] = flicker_rms(noise, 1 << 20);
  report("rms 50 to 200 kHz in Hz", measured, expected);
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
