// Phase tests
#include "phase.h"

#include <gtest/gtest.h>

#include "synthetic.h"

using namespace gcmeasure;
using namespace gcmeasure::testing;

namespace {

constexpr double kRamp = 40e-12;
constexpr double kStep = 5e-12;
constexpr double kFirst = 2e-9;
constexpr double kReference = 19e-9;
constexpr double kFast = kReference / 19;
constexpr double kTolerance = 1e-15;

double stop_time(int cycles) { return kFirst + (cycles - 0.5) * kReference; }

Signal reference_clock(int cycles) {
  const std::vector<double> periods(cycles - 1, kReference);
  const std::vector<double> duties(cycles - 1, 0.5);
  return clock_from_edges(clock_edges(kFirst, periods, duties), kRamp, 0, stop_time(cycles),
                          kStep);
}

// Divided feedback with one rising edge at each given offset from its reference edge
Signal divided_feedback(const std::vector<double>& phases, int cycles) {
  std::vector<double> edges;
  for (std::size_t cycle = 0; cycle < phases.size(); ++cycle) {
    const double rise = kFirst + static_cast<double>(cycle) * kReference + phases[cycle];
    edges.push_back(rise);
    edges.push_back(rise + 0.5 * kReference);
  }
  return clock_from_edges(edges, kRamp, 0, stop_time(cycles), kStep);
}

// Oscillator at 19 times the reference, one fast cycle early so that it leads the first edge
Signal fast_feedback(double offset, int cycles) {
  const int count = 19 * cycles + 1;
  const std::vector<double> periods(count, kFast);
  const std::vector<double> duties(count, 0.5);
  return clock_from_edges(clock_edges(kFirst + offset - kFast, periods, duties), kRamp, 0,
                          stop_time(cycles), kStep);
}

void report_phase(const Phase& phase, double mean, double peak_to_peak, double drift) {
  report("mean phase in ps", phase.mean * 1e12, mean);
  report("phase peak to peak in ps", phase.peak_to_peak * 1e12, peak_to_peak);
  report("phase drift in ps", phase.drift * 1e12, drift);
}

}  // namespace

TEST(Phase, FixedOffsetReadsWithItsSign) {
  std::cout << "checks a 19x feedback 37 ps after and 37 ps before the reference" << std::endl;
  const int cycles = 10;
  const Signal reference = reference_clock(cycles);
  for (double offset : {37e-12, -37e-12}) {
    const Phase phase =
        measure_phase(reference, 0.9, fast_feedback(offset, cycles), 0.9, Window{});
    report_phase(phase, offset * 1e12, 0, 0);
    EXPECT_NEAR(phase.mean, offset, kTolerance);
    EXPECT_NEAR(phase.peak_to_peak, 0, kTolerance);
    EXPECT_NEAR(phase.drift, 0, kTolerance);
    EXPECT_EQ(phase.cycles, cycles);
  }
}

TEST(Phase, LeadingFeedbackBeforeTheWindow) {
  std::cout << "checks -37 ps when the leading feedback edge is just before --from" << std::endl;
  const int cycles = 12;
  Window window;
  window.from = kFirst + 2 * kReference - 10e-12;
  const Phase phase = measure_phase(reference_clock(cycles), 0.9,
                                    fast_feedback(-37e-12, cycles), 0.9, window);
  report_phase(phase, -37, 0, 0);
  report("cycles", phase.cycles, cycles - 2);
  EXPECT_NEAR(phase.mean, -37e-12, kTolerance);
  EXPECT_NEAR(phase.peak_to_peak, 0, kTolerance);
  EXPECT_EQ(phase.cycles, cycles - 2);
}

TEST(Phase, LinearSlipInBothDirections) {
  std::cout << "checks a slip of +2 and -2 ps per cycle over 40 cycles reads +78 and -78 ps"
            << std::endl;
  const int cycles = 40;
  const Signal reference = reference_clock(cycles);
  for (double slip : {2e-12, -2e-12}) {
    std::vector<double> phases;
    for (int cycle = 0; cycle < cycles; ++cycle) phases.push_back(100e-12 + slip * cycle);
    const Phase phase =
        measure_phase(reference, 0.9, divided_feedback(phases, cycles), 0.9, Window{});
    const double drift = slip * (cycles - 1);
    report_phase(phase, (100e-12 + 0.5 * drift) * 1e12, 78, drift * 1e12);
    EXPECT_NEAR(phase.drift, drift, kTolerance);
    EXPECT_NEAR(phase.mean, 100e-12 + 0.5 * drift, kTolerance);
    EXPECT_NEAR(phase.peak_to_peak, 78e-12, kTolerance);
    EXPECT_EQ(phase.cycles, cycles);
  }
}

TEST(Phase, AlternatingPhaseIsNotDrift) {
  std::cout << "checks +10/-10 ps alternating over 41 and 40 cycles reads 20 ps peak to peak"
            << std::endl;

  // An even count tilts the least-squares line by -60/(n+1) ps, so each count is held to its
  // exact value rather than to zero.
  for (int cycles : {41, 40}) {
    std::vector<double> phases;
    for (int cycle = 0; cycle < cycles; ++cycle)
      phases.push_back(cycle % 2 == 0 ? 10e-12 : -10e-12);
    const bool odd = cycles % 2 == 1;
    const double mean = odd ? 10e-12 / cycles : 0;
    const double drift = odd ? 0 : -60e-12 / (cycles + 1);
    const Phase phase = measure_phase(reference_clock(cycles), 0.9,
                                      divided_feedback(phases, cycles), 0.9, Window{});
    report_phase(phase, mean * 1e12, 20, drift * 1e12);
    EXPECT_NEAR(phase.peak_to_peak, 20e-12, kTolerance);
    EXPECT_NEAR(phase.mean, mean, kTolerance);
    EXPECT_NEAR(phase.drift, drift, kTolerance);
  }
}

TEST(Phase, ExtremesInBothOrders) {
  std::cout << "checks -12 ps first and -12 ps last among -40 and -31 ps reads 28 ps peak to peak"
            << std::endl;
  const int cycles = 8;
  const Signal reference = reference_clock(cycles);
  std::vector<double> phases{-12e-12, -40e-12, -31e-12, -31e-12,
                             -31e-12, -31e-12, -31e-12, -31e-12};
  for (double direction : {1.0, -1.0}) {
    const Phase phase =
        measure_phase(reference, 0.9, divided_feedback(phases, cycles), 0.9, Window{});
    const double drift = direction * -22e-12 / 3;
    report_phase(phase, -29.75, 28, drift * 1e12);
    EXPECT_NEAR(phase.peak_to_peak, 28e-12, kTolerance);
    EXPECT_NEAR(phase.mean, -29.75e-12, kTolerance);
    EXPECT_NEAR(phase.drift, drift, kTolerance);
    EXPECT_EQ(phase.cycles, cycles);
    std::reverse(phases.begin(), phases.end());
  }
}

TEST(Phase, TooFewEdgesFail) {
  std::cout << "checks that 8 reference edges pass and 7 fail" << std::endl;
  const Signal feedback = divided_feedback(std::vector<double>(8, 50e-12), 8);
  const Phase phase = measure_phase(reference_clock(8), 0.9, feedback, 0.9, Window{});
  report("cycles", phase.cycles, 8);
  EXPECT_EQ(phase.cycles, 8);
  EXPECT_THROW(measure_phase(reference_clock(7), 0.9, feedback, 0.9, Window{}), MeasureError);
}

TEST(Phase, MissingFeedbackFails) {
  std::cout << "checks that a feedback stopping at cycle 12 of 20 or missing one edge fails"
            << std::endl;
  const int cycles = 20;
  const Signal reference = reference_clock(cycles);
  EXPECT_THROW(measure_phase(reference, 0.9,
                             divided_feedback(std::vector<double>(12, 50e-12), cycles), 0.9,
                             Window{}),
               MeasureError);

  // Hold the feedback low through cycle 9
  std::vector<double> edges;
  for (int cycle = 0; cycle < cycles; ++cycle) {
    if (cycle == 9) continue;
    const double rise = kFirst + cycle * kReference + 50e-12;
    edges.push_back(rise);
    edges.push_back(rise + 0.5 * kReference);
  }
  const Signal gapped = clock_from_edges(edges, kRamp, 0, stop_time(cycles), kStep);
  EXPECT_THROW(measure_phase(reference, 0.9, gapped, 0.9, Window{}), MeasureError);

  Window early;
  early.to = kFirst + 8.5 * kReference;
  const Phase phase = measure_phase(reference, 0.9, gapped, 0.9, early);
  report("cycles before the gap", phase.cycles, 9);
  EXPECT_EQ(phase.cycles, 9);
}
