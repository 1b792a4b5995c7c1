// Jitter integration tests
#include "jitter.h"

#include <gtest/gtest.h>

#include <cmath>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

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

namespace {

constexpr double kCarrier = 19 * kReference;

// Triangle of 10 ps peak to peak over 6 cycles, as a bang-bang limit cycle
std::vector<double> triangle(std::size_t length = kLength) {
  const double period[6] = {-5e-12, -5e-12 / 3, 5e-12 / 3, 5e-12, 5e-12 / 3, -5e-12 / 3};
  std::vector<double> samples(length);
  for (std::size_t index = 0; index < length; ++index) samples[index] = period[index % 6];
  return samples;
}

std::vector<double> plus_white(std::vector<double> samples, double rms, unsigned seed) {
  std::mt19937_64 random(seed);
  std::normal_distribution<double> gauss;
  for (auto& sample : samples) sample += rms * gauss(random);
  return samples;
}

}  // namespace

TEST(Split, LimitCyclePlusWhiteNoise) {
  announce("a 10 ps pk-pk triangle over 6 cycles plus 2 ps rms white noise splits into both parts within 5 %");

  // The triangle puts part of its power at half the sample rate, outside the band
  const double period[6] = {-5, -5.0 / 3, 5.0 / 3, 5, 5.0 / 3, -5.0 / 3};
  double power = 0, alternating = 0;
  for (int index = 0; index < 6; ++index) {
    power += period[index] * period[index] / 6;
    alternating += (index % 2 ? -1 : 1) * period[index] / 6;
  }
  const double deterministic = 1e-12 * std::sqrt(power - alternating * alternating);
  const double random = 2e-12 * std::sqrt((30e6 - 10e3) / (0.5 * kReference));

  const std::vector<double> noiseless = triangle();
  const JitterSplit split = split_jitter(plus_white(noiseless, 2e-12, 5), noiseless, kReference, 10e3, 30e6);
  report("dj rms in ps", split.deterministic_s * 1e12, deterministic * 1e12);
  report("rj in ps", split.random_s * 1e12, random * 1e12);
  show("tj in ps", split.total_s * 1e12);
  EXPECT_NEAR(split.deterministic_s / deterministic, 1, 0.05);
  EXPECT_NEAR(split.random_s / random, 1, 0.05);
  EXPECT_NEAR(split.total_s * split.total_s,
              split.random_s * split.random_s + split.deterministic_s * split.deterministic_s, 1e-30);
}

TEST(Split, IdenticalRecordsHaveNoRandomPart) {
  announce("two identical noisy records give rj = 0 within rounding");
  const std::vector<double> record = plus_white(triangle(), 2e-12, 6);
  const JitterSplit split = split_jitter(record, record, kReference, 10e3, 30e6);
  show("rj in ps", split.random_s * 1e12);
  EXPECT_GT(split.total_s, 1e-12);
  EXPECT_LT(split.random_s, 1e-6 * split.total_s);
}

TEST(Split, QuieterNoisyRecordReadsZero) {
  announce("records given the wrong way round, the noisy one below its twin, read rj = 0");
  const std::vector<double> noiseless = triangle();
  const JitterSplit split = split_jitter(noiseless, plus_white(noiseless, 2e-12, 5), kReference, 10e3, 30e6);
  EXPECT_LT(split.total_s, split.deterministic_s);
  EXPECT_EQ(split.random_s, 0);
}

TEST(Split, GarbledInputFails) {
  announce("records of unequal length, a NaN and too short a record are refused");
  const std::vector<double> noiseless = triangle();
  EXPECT_THROW(split_jitter(triangle(kLength - 1), noiseless, kReference, 10e3, 30e6), std::invalid_argument);
  std::vector<double> garbled = noiseless;
  garbled[500] = NAN;
  EXPECT_THROW(split_jitter(garbled, noiseless, kReference, 10e3, 30e6), std::invalid_argument);
  EXPECT_THROW(split_jitter(noiseless, garbled, kReference, 10e3, 30e6), std::invalid_argument);
  EXPECT_THROW(split_jitter(triangle(8), triangle(8), kReference, 10e3, 30e6), std::invalid_argument);
}

TEST(PeakToPeak, StepInsideTheRecord) {
  announce("a single 7 ps step in 300 samples reads exactly 7 ps over 16 cycles");
  std::vector<double> samples(300, 1e-12);
  for (std::size_t index = 140; index < samples.size(); ++index) samples[index] += 7e-12;
  const double measured = worst_peak_to_peak(samples, 16);
  report("peak to peak in ps", measured * 1e12, 7);
  EXPECT_DOUBLE_EQ(measured, 7e-12);
}

TEST(PeakToPeak, WorstOfUnequalPeaksInBothOrders) {
  announce("spikes of 3 ps and 9 ps read 9 ps with either first");
  for (const bool larger_first : {false, true}) {
    std::vector<double> samples(400, 0.0);
    samples[60] = larger_first ? 9e-12 : 3e-12;
    samples[250] = larger_first ? 3e-12 : 9e-12;
    const double measured = worst_peak_to_peak(samples, 16);
    report(larger_first ? "9 ps first, in ps" : "3 ps first, in ps", measured * 1e12, 9);
    EXPECT_DOUBLE_EQ(measured, 9e-12);
  }
}

TEST(PeakToPeak, WindowIsExactlySixteenCycles) {
  announce("+4 ps and -5 ps spikes 15 cycles apart read 9 ps, and 16 cycles apart read 5 ps");
  for (const std::size_t apart : {15, 16}) {
    std::vector<double> samples(200, 0.0);
    samples[50] = 4e-12;
    samples[50 + apart] = -5e-12;
    const double expected = apart < 16 ? 9e-12 : 5e-12;
    const double measured = worst_peak_to_peak(samples, 16);
    report(std::to_string(apart) + " cycles apart, in ps", measured * 1e12, expected * 1e12);
    EXPECT_DOUBLE_EQ(measured, expected);
  }
}

TEST(PeakToPeak, GarbledInputFails) {
  announce("15 samples and a NaN are refused, and 16 samples make one window");
  EXPECT_THROW(worst_peak_to_peak(std::vector<double>(15, 0.0), 16), std::invalid_argument);
  std::vector<double> samples(100, 0.0);
  samples[30] = NAN;
  EXPECT_THROW(worst_peak_to_peak(samples, 16), std::invalid_argument);
  std::vector<double> exact(16, 0.0);
  exact[15] = 2e-12;
  EXPECT_DOUBLE_EQ(worst_peak_to_peak(exact, 16), 2e-12);
}

TEST(Spur, ToneBetweenBins) {
  announce("a 1 ps tone half a bin off reads 20 log10(pi f_out A) within 0.5 dB, and 2 ps reads 6 dB more");
  const double hertz = 4321.5 * kReference / kLength;
  const double expected = 20 * std::log10(kPi * kCarrier * 1e-12);
  const Tone one = largest_tone(sinusoid(1e-12, hertz, kReference), kReference, {});
  const Tone two = largest_tone(sinusoid(2e-12, hertz, kReference), kReference, {});
  const double one_dbc = sideband_dbc(kCarrier, one.amplitude_s);
  const double two_dbc = sideband_dbc(kCarrier, two.amplitude_s);
  report("1 ps tone in dBc", one_dbc, expected);
  report("2 ps tone over 1 ps in dB", two_dbc - one_dbc, 20 * std::log10(2.0));
  EXPECT_NEAR(one_dbc, expected, 0.5);
  EXPECT_NEAR(two_dbc - one_dbc, 20 * std::log10(2.0), 0.01);
  EXPECT_NEAR(one.hertz, hertz, kReference / kLength);
  EXPECT_NEAR(expected, -48.57, 0.01);
}

TEST(Spur, LargerOfTwoTonesInBothOrders) {
  announce("tones of 1 ps and 2 ps at 2 MHz and 7 MHz read the 2 ps one, whichever frequency it has");
  for (const bool larger_low : {false, true}) {
    std::vector<double> samples = sinusoid(larger_low ? 2e-12 : 1e-12, 2.0003e6, kReference);
    const std::vector<double> other = sinusoid(larger_low ? 1e-12 : 2e-12, 7.0007e6, kReference, 1.1);
    for (std::size_t index = 0; index < samples.size(); ++index) samples[index] += other[index];
    const Tone tone = largest_tone(samples, kReference, {});
    report(larger_low ? "2 ps at 2 MHz, in ps" : "2 ps at 7 MHz, in ps", tone.amplitude_s * 1e12, 2);
    EXPECT_NEAR(tone.amplitude_s, 2e-12, 0.02e-12);
    EXPECT_NEAR(tone.hertz, larger_low ? 2.0003e6 : 7.0007e6, kReference / kLength);
  }
}

TEST(Spur, ExcludedTonesAndHalfTheSampleRate) {
  announce("a 3 ps test tone left out leaves a 1 ps spur, and +-1 ps alternating reads 1 ps at 31.25 MHz");
  const double test_tone = 1024 * kReference / kLength;
  std::vector<double> samples = sinusoid(3e-12, test_tone, kReference);
  const std::vector<double> spur = sinusoid(1e-12, 5.55e6, kReference, 2.0);
  for (std::size_t index = 0; index < samples.size(); ++index) samples[index] += spur[index];
  EXPECT_NEAR(largest_tone(samples, kReference, {}).amplitude_s, 3e-12, 0.03e-12);
  const Tone left = largest_tone(samples, kReference, {test_tone});
  report("spur beside a left-out tone, in ps", left.amplitude_s * 1e12, 1);
  EXPECT_NEAR(left.amplitude_s, 1e-12, 0.01e-12);
  EXPECT_NEAR(left.hertz, 5.55e6, kReference / kLength);

  std::vector<double> alternating(kLength);
  for (std::size_t index = 0; index < kLength; ++index) alternating[index] = index % 2 ? -1e-12 : 1e-12;
  const Tone nyquist = largest_tone(alternating, kReference, {});
  report("alternating record in ps", nyquist.amplitude_s * 1e12, 1);
  EXPECT_NEAR(nyquist.amplitude_s, 1e-12, 1e-15);
  EXPECT_DOUBLE_EQ(nyquist.hertz, 0.5 * kReference);
}

TEST(Spur, GarbledInputFails) {
  announce("a NaN, 63 samples, an excluded NaN frequency and a negative amplitude are refused");
  std::vector<double> samples = sinusoid(1e-12, 3e6, kReference);
  samples[7] = NAN;
  EXPECT_THROW(largest_tone(samples, kReference, {}), std::invalid_argument);
  EXPECT_THROW(largest_tone(sinusoid(1e-12, 3e6, kReference, 0.3, 63), kReference, {}), std::invalid_argument);
  EXPECT_THROW(largest_tone(sinusoid(1e-12, 3e6, kReference), kReference, {NAN}), std::invalid_argument);
  EXPECT_THROW(sideband_dbc(kCarrier, -1e-12), std::invalid_argument);
}
