// Jitter integration tests
#include "jitter.h"

#include <gtest/gtest.h>

#include <cmath>
#include <random>
#include <stdexcept>

#include "support.h"

using namespace gcmodel;
using namespace gcmodel::testing;

namespace {

constexpr double kReference = 62.5e6;
constexpr double kFast = 250e6;
constexpr std::size_t kLength = 1 << 16;

std::vector<double> sinusoid(double amplitude, double hertz, double sample_hz, double phase = 0.3,
                             std::size_t length = kLength) {
  std::vector<double> samples(length);
  for (std::size_t index = 0; index < length; ++index)
    samples[index] = amplitude * std::sin(2 * kPi * hertz * index / sample_hz + phase);
  return samples;
}

}  // namespace

TEST(Jitter, WhitePhaseNoiseGivesItsShare) {
  announce("white time error of 1 ps rms at 62.5 MHz gives 1 ps times sqrt(29.99 / 31.25) from 10 kHz to 30 MHz");
  std::mt19937_64 random(11);
  std::normal_distribution<double> gauss;
  std::vector<double> samples(kLength);
  for (auto& sample : samples) sample = 1e-12 * gauss(random);
  const double expected = 1e-12 * std::sqrt((30e6 - 10e3) / (0.5 * kReference));
  const double measured = integrated_jitter(samples, kReference, 10e3, 30e6);
  report("rj in ps", measured * 1e12, expected * 1e12);
  EXPECT_NEAR(measured / expected, 1, 0.03);

  // Half the band holds half the power
  const double half = integrated_jitter(samples, kReference, 10e3, 15.005e6);
  EXPECT_NEAR(half / measured, std::sqrt(0.5), 0.02);
}

TEST(Jitter, ToneInsideTheBandCounts) {
  announce("a 2 ps sinusoid at 1 MHz reads 1.414 ps rms");
  const double measured = integrated_jitter(sinusoid(2e-12, 1e6, kFast), kFast, 10e3, 30e6);
  report("rj in ps", measured * 1e12, 2 / std::sqrt(2.0));
  EXPECT_NEAR(measured / (2e-12 / std::sqrt(2.0)), 1, 0.01);
}

TEST(Jitter, TonesOutsideTheBandDoNot) {
  announce("2 ps sinusoids at 40 MHz and 5 kHz read under 1 % of their rms over 1 ms records");
  const double rms = 2e-12 / std::sqrt(2.0);
  const double high = integrated_jitter(sinusoid(2e-12, 40e6, kFast, 0.3, 4 * kLength), kFast, 10e3, 30e6);
  const double low = integrated_jitter(sinusoid(2e-12, 5e3, kReference), kReference, 10e3, 30e6);
  report("40 MHz tone in ps", high * 1e12, 0);
  report("5 kHz tone in ps", low * 1e12, 0);
  EXPECT_LT(high, 0.01 * rms);
  EXPECT_LT(low, 0.01 * rms);
}

TEST(Jitter, GarbledInputFails) {
  announce("a NaN sample, too few samples and a band above half the sample rate are refused");
  std::vector<double> samples = sinusoid(1e-12, 1e6, kReference);
  samples[100] = NAN;
  EXPECT_THROW(integrated_jitter(samples, kReference, 10e3, 30e6), std::invalid_argument);
  EXPECT_THROW(integrated_jitter(std::vector<double>(8, 0.0), kReference, 10e3, 30e6), std::invalid_argument);
  EXPECT_THROW(integrated_jitter(sinusoid(1e-12, 1e6, kReference), kReference, 10e3, 40e6), std::invalid_argument);
  EXPECT_THROW(integrated_jitter(sinusoid(1e-12, 1e6, kReference), kReference, 30e6, 10e3), std::invalid_argument);
  EXPECT_THROW(tone_amplitude(sinusoid(1e-12, 1e6, kReference), kReference, 1.0001e6), std::invalid_argument);
}

TEST(Tones, AmplitudeAndRemoval) {
  announce("a 3 ps tone on a bin reads 3 ps with its phase, and removing it leaves nothing");
  const double hertz = 1024 * kReference / kLength;
  std::vector<double> samples = sinusoid(3e-12, hertz, kReference, 0.7);
  const auto amplitude = tone_amplitude(samples, kReference, hertz);
  report("amplitude in ps", std::abs(amplitude) * 1e12, 3);
  EXPECT_NEAR(std::abs(amplitude), 3e-12, 1e-18);
  EXPECT_NEAR(std::arg(amplitude), 0.7 - kPi / 2, 1e-9);
  remove_tone(samples, kReference, hertz);
  double largest = 0;
  for (const double sample : samples) largest = std::max(largest, std::fabs(sample));
  EXPECT_LT(largest, 1e-20);
}

TEST(Tones, GridIsOnDistinctBins) {
  announce("a grid of 16 tones from 100 kHz to 25 MHz falls on distinct rising bins");
  const auto grid = tone_grid(100e3, 25e6, 16, kReference, kLength);
  ASSERT_EQ(grid.size(), 16u);
  const double resolution = kReference / kLength;
  for (std::size_t index = 0; index < grid.size(); ++index) {
    EXPECT_NEAR(grid[index] / resolution, std::round(grid[index] / resolution), 1e-9);
    if (index > 0) {
      EXPECT_GT(grid[index], grid[index - 1]);
    }
  }
  EXPECT_NEAR(grid.front(), 100e3, resolution);
  EXPECT_NEAR(grid.back(), 25e6, resolution);
}

TEST(Tones, CornerOfATransfer) {
  announce("a transfer falling from 0.9 at 3 MHz to 0.5 at 4 MHz crosses -3 dB at 3.376 MHz, in either listing");
  const std::vector<double> hertz{1e6, 2e6, 3e6, 4e6, 5e6};
  const std::vector<double> gain{1.0, 1.2, 0.9, 0.5, 0.2};
  const double before = 20 * std::log10(0.9), after = 20 * std::log10(0.5), corner = -10 * std::log10(2.0);
  const double expected = 3e6 * std::pow(4.0 / 3.0, (before - corner) / (before - after));
  report("corner in MHz", corner_frequency(hertz, gain) * 1e-6, expected * 1e-6);
  EXPECT_NEAR(corner_frequency(hertz, gain), expected, 1);
  EXPECT_NEAR(expected, 3.376e6, 1e3);

  // A rising transfer, or one that starts below -3 dB, has no corner
  const std::vector<double> rising{0.8, 0.9, 1.0, 1.1, 1.2};
  EXPECT_TRUE(std::isnan(corner_frequency(hertz, rising)));
  const std::vector<double> low{0.6, 0.5, 0.4, 0.3, 0.2};
  EXPECT_TRUE(std::isnan(corner_frequency(hertz, low)));
  EXPECT_THROW(corner_frequency(hertz, std::vector<double>{1.0}), std::invalid_argument);
}
