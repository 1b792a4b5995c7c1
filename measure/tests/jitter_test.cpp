// Jitter tests
#include "jitter.h"

#include <gtest/gtest.h>

#include "synthetic.h"

using namespace gcmeasure;
using namespace gcmeasure::testing;

namespace {

constexpr double kPeriod = 1 / 1187.5e6;

// Rising edges of an ideal clock, then each moved by a given error
std::vector<double> edges_with_error(const std::vector<double>& error, double period) {
  std::vector<double> edges;
  for (std::size_t index = 0; index < error.size(); ++index)
    edges.push_back(1e-9 + period * static_cast<double>(index) + error[index]);
  return edges;
}

Signal clock_from_rising(const std::vector<double>& rising) {
  std::vector<double> edges;
  for (std::size_t index = 0; index < rising.size(); ++index) {
    edges.push_back(rising[index]);
    if (index + 1 < rising.size()) edges.push_back(0.5 * (rising[index] + rising[index + 1]));
  }
  return clock_from_edges(edges, 40e-12, 0, rising.back() + 0.3e-9, 2e-12);
}

}  // namespace

TEST(Jitter, LateEdgeHasPositiveError) {
  std::cout << "checks that one edge 4 ps late reads a positive error at that edge" << std::endl;
  std::vector<double> error(41, 0.0);
  error[20] = 4e-12;
  const auto tie = time_interval_error(edges_with_error(error, kPeriod));
  report("error of the late edge in ps", tie[20] * 1e12, 4 * (1 - 1.0 / 41));
  EXPECT_NEAR(tie[20], 4e-12 * (1 - 1.0 / 41), 1e-18);
  EXPECT_LT(tie[0], 0);
}

TEST(Jitter, LineFitRemovesFrequencyOffset) {
  std::cout << "checks that a clock 100 ppm off frequency has no jitter" << std::endl;
  const std::vector<double> error(64, 0.0);
  const Signal clock = clock_from_rising(edges_with_error(error, kPeriod * 1.0001));
  const Jitter jitter = measure_jitter(clock, 0.9, Window{});
  report("dj_pp in ps", jitter.peak_to_peak * 1e12, 0);
  EXPECT_LT(jitter.peak_to_peak, 1e-15);
  EXPECT_EQ(jitter.edges, 64);
}

TEST(Jitter, SinusoidalErrorPeakToPeak) {
  std::cout << "checks 5 ps sinusoidal error on a drifting clock reads 10 ps pk-pk" << std::endl;
  std::vector<double> error;
  for (int index = -64; index <= 64; ++index)
    error.push_back(5e-12 * std::cos(2 * kPi * index / 8.0));
  const Signal clock = clock_from_rising(edges_with_error(error, kPeriod * 0.9998));
  const Jitter jitter = measure_jitter(clock, 0.9, Window{});
  report("dj_pp in ps", jitter.peak_to_peak * 1e12, 10);
  report("tie_rms in ps", jitter.rms * 1e12, 5 / std::sqrt(2.0));
  EXPECT_NEAR(jitter.peak_to_peak, 10e-12, 0.1e-12);
  EXPECT_NEAR(jitter.rms, 5e-12 / std::sqrt(2.0), 0.05e-12);
}

TEST(Jitter, TooFewEdgesFail) {
  std::cout << "checks that two edges are too few for a line fit" << std::endl;
  const Signal clock = clock_from_rising(edges_with_error({0.0, 0.0}, kPeriod));
  EXPECT_THROW(measure_jitter(clock, 0.9, Window{}), MeasureError);
  EXPECT_THROW(time_interval_error({1e-9, 2e-9}), MeasureError);
}
