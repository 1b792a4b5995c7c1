// Step response tests
#include "agreement.h"

#include <gtest/gtest.h>

#include <sstream>

#include "synthetic.h"
#include "waveform.h"

using namespace gcmeasure;
using namespace gcmeasure::testing;

namespace {

// A ramp from start toward the threshold at slope a cycle, then a limit cycle about it
std::vector<double> ramp(double start, double slope, int cycles, double threshold) {
  std::vector<double> phases;
  double phase = start;
  for (int cycle = 0; cycle < cycles; ++cycle) {
    phases.push_back(phase);
    const bool above = phase > threshold;
    const bool started_above = start > threshold;
    phase += (above == started_above) ? slope : -slope;
  }
  return phases;
}

}  // namespace

TEST(Agreement, RampSlopeAndCrossing) {
  std::cout << "checks a -20 ps a cycle ramp from +150 ps crossing 0 at cycle 7.5" << std::endl;
  const StepResponse response = step_response(ramp(150e-12, -20e-12, 20, 0.0), 0.0);
  report("slope in ps", response.slope * 1e12, -20.0);
  report("crossing cycle", response.crossing, 7.5);
  EXPECT_NEAR(response.slope, -20e-12, 1e-16);
  EXPECT_NEAR(response.crossing, 7.5, 1e-9);
  EXPECT_EQ(response.ramp_cycles, 8);
}

TEST(Agreement, ThresholdShiftsTheCrossing) {
  std::cout << "checks a rising ramp from -300 ps toward a +100 ps threshold" << std::endl;
  const StepResponse response = step_response(ramp(-300e-12, 25e-12, 30, 100e-12), 100e-12);
  report("crossing cycle", response.crossing, 16.0);
  EXPECT_NEAR(response.slope, 25e-12, 1e-16);
  EXPECT_NEAR(response.crossing, 16.0, 1e-9);
}

TEST(Agreement, ErrorIsAgainstTheReferenceInBothOrders) {
  std::cout << "checks slope and crossing errors with model and reference swapped" << std::endl;
  const auto slow = ramp(150e-12, -20e-12, 20, 0.0);  // crossing 7.5
  const auto fast = ramp(150e-12, -25e-12, 20, 0.0);  // crossing 6
  const Agreement first = compare_steps(slow, fast, 0.0);
  report("slope error, slow against fast", first.slope_error_percent, 20.0);
  report("crossing error, slow against fast", first.crossing_error_percent, 25.0);
  EXPECT_NEAR(first.slope_error_percent, 20.0, 1e-6);
  EXPECT_NEAR(first.crossing_error_percent, 25.0, 1e-6);
  EXPECT_NEAR(first.percent, 25.0, 1e-6);
  const Agreement second = compare_steps(fast, slow, 0.0);
  report("slope error, fast against slow", second.slope_error_percent, 25.0);
  report("crossing error, fast against slow", second.crossing_error_percent, 20.0);
  EXPECT_NEAR(second.slope_error_percent, 25.0, 1e-6);
  EXPECT_NEAR(second.crossing_error_percent, 20.0, 1e-6);
  EXPECT_NEAR(second.percent, 25.0, 1e-6);
}

TEST(Agreement, OppositeSignRampsDisagree) {
  std::cout << "checks that a ramp of the wrong sign reads as a large error" << std::endl;
  const auto down = ramp(150e-12, -20e-12, 20, 0.0);
  const auto wrong = ramp(-150e-12, 20e-12, 20, 0.0);
  EXPECT_NEAR(compare_steps(wrong, down, 0.0).slope_error_percent, 200.0, 1e-6);
}

TEST(Agreement, BadSeriesFail) {
  std::cout << "checks that short, flat and garbled series fail" << std::endl;
  EXPECT_THROW(step_response({1e-12, 2e-12}, 0.0), MeasureError);
  EXPECT_THROW(step_response(std::vector<double>(10, 50e-12), 0.0), MeasureError);
  EXPECT_THROW(step_response({40e-12, 20e-12, -1e-12, -20e-12}, 0.0), MeasureError);
  std::istringstream garbled("1e-12\n2e-12 3e-12\n");
  EXPECT_THROW(parse_series(garbled, "garbled"), MeasureError);
  std::istringstream word("1e-12\nlate\n");
  EXPECT_THROW(parse_series(word, "word"), MeasureError);
  std::istringstream empty("# nothing\n\n");
  EXPECT_THROW(parse_series(empty, "empty"), MeasureError);
  EXPECT_THROW(read_series("/nonexistent/series.txt"), MeasureError);
  std::istringstream good("# phase\n1e-12\n\n-2e-12  # late\n");
  EXPECT_EQ(parse_series(good, "good").size(), 2u);
}

namespace {

// Rising edges of an oscillator whose frequency moves from f0 to f1 through a first-order lag
// tau from the step time, with an optional phase advance of kick seconds at the step.
std::vector<double> lagged_edges(double f0, double f1, double tau, double step, double kick,
                                 double stop) {
  std::vector<double> edges;
  const auto cycles = [&](double time) {
    if (time <= step) return f0 * time;
    const double elapsed = time - step;
    return f0 * time + (f1 - f0) * (elapsed - tau * (1.0 - std::exp(-elapsed / tau))) + kick * f1;
  };
  double time = 0.0;
  for (int edge = 1;; ++edge) {
    // Solve cycles(time) = edge by bisection on a bracket of one period
    double low = time, high = time + 2.0 / std::min(f0, f1);
    if (high > stop) break;
    for (int iteration = 0; iteration < 200; ++iteration) {
      const double middle = 0.5 * (low + high);
      (cycles(middle) < edge ? low : high) = middle;
    }
    time = 0.5 * (low + high);
    edges.push_back(time);
  }
  return edges;
}

}  // namespace

TEST(CodeStep, FirstOrderLag) {
  std::cout << "checks a 1 GHz to 1.01 GHz step through a 5 ns lag" << std::endl;
  const auto edges = lagged_edges(1e9, 1.01e9, 5e-9, 30e-9, 0.0, 110e-9);
  const CodeStep step = fit_code_step(edges, 30e-9);
  report("frequency before in GHz", step.before_hertz * 1e-9, 1.0);
  report("frequency after in GHz", step.after_hertz * 1e-9, 1.01);
  report("lag in ns", step.lag_seconds * 1e9, 5.0);
  EXPECT_NEAR(step.before_hertz, 1e9, 1e3);
  EXPECT_NEAR(step.after_hertz, 1.01e9, 1e4);
  EXPECT_NEAR(step.lag_seconds, 5e-9, 0.05e-9);
}

TEST(CodeStep, DownwardStepAndKick) {
  std::cout << "checks a downward step, and a 10 ps advance at the step" << std::endl;
  const auto plain = lagged_edges(1.2e9, 1.1995e9, 3e-9, 25e-9, 0.0, 90e-9);
  const auto kicked = lagged_edges(1.2e9, 1.1995e9, 3e-9, 25e-9, 10e-12, 90e-9);
  const CodeStep first = fit_code_step(plain, 25e-9);
  const CodeStep second = fit_code_step(kicked, 25e-9);
  report("lag in ns", first.lag_seconds * 1e9, 3.0);
  report("advance in ps", (first.lag_cycles - second.lag_cycles) / second.after_hertz * 1e12, 10.0);
  EXPECT_NEAR(first.lag_seconds, 3e-9, 0.05e-9);
  EXPECT_NEAR((first.lag_cycles - second.lag_cycles) / second.after_hertz, 10e-12, 0.2e-12);
}

TEST(CodeStep, TooFewEdgesFail) {
  std::cout << "checks that a step with too few edges either side fails" << std::endl;
  const auto edges = lagged_edges(1e9, 1.01e9, 5e-9, 30e-9, 0.0, 110e-9);
  EXPECT_THROW(fit_code_step(edges, 10e-9), MeasureError);
  EXPECT_THROW(fit_code_step(edges, 105e-9), MeasureError);
  const auto flat = lagged_edges(1e9, 1e9, 5e-9, 30e-9, 0.0, 110e-9);
  EXPECT_THROW(fit_code_step(flat, 30e-9), MeasureError);
}
