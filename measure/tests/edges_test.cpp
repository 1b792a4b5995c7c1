// Edge timing tests
#include "edges.h"

#include <gtest/gtest.h>

#include "synthetic.h"

using namespace gcmeasure;
using namespace gcmeasure::testing;

namespace {

constexpr double kRamp = 40e-12;
constexpr double kStep = 5e-12;

Signal regular_clock(double first, double period, double duty, int cycles) {
  const std::vector<double> periods(cycles, period);
  const std::vector<double> duties(cycles, duty);
  return clock_from_edges(clock_edges(first, periods, duties), kRamp, 0,
                          first + (cycles + 0.5) * period, kStep);
}

}  // namespace

TEST(Edges, OffsetReadsWithItsSign) {
  std::cout << "checks that a clock delayed by 37 ps has its edges 37 ps later" << std::endl;
  const Signal early = regular_clock(200e-12, 1e-9, 0.5, 4);
  const Signal late = regular_clock(237e-12, 1e-9, 0.5, 4);
  const auto early_edges = rising_edges(early, 0.9, Window{});
  const auto late_edges = rising_edges(late, 0.9, Window{});
  ASSERT_EQ(early_edges.size(), late_edges.size());
  for (std::size_t index = 0; index < early_edges.size(); ++index) {
    report("offset of edge " + std::to_string(index) + " in ps",
           (late_edges[index] - early_edges[index]) * 1e12, 37);
    EXPECT_NEAR(late_edges[index] - early_edges[index], 37e-12, 1e-16);
  }
  EXPECT_NEAR(early_edges.front(), 200e-12, 1e-16);
}

TEST(Edges, RisingAndFallingAreNotSwapped) {
  std::cout << "checks rising and falling crossings of a 30 % clock" << std::endl;
  const Signal clock = regular_clock(100e-12, 1e-9, 0.3, 3);
  const auto rising = rising_edges(clock, 0.9, Window{});
  const auto falling = falling_edges(clock, 0.9, Window{});
  ASSERT_EQ(rising.size(), 4u);
  ASSERT_EQ(falling.size(), 3u);
  report("first falling edge in ps", falling[0] * 1e12, 400);
  EXPECT_NEAR(falling[0], 400e-12, 1e-16);
  EXPECT_NEAR(rising[1], 1100e-12, 1e-16);
}

TEST(Edges, FrequencyFromRisingEdges) {
  std::cout << "checks a 1187.5 MHz clock reads 1187.5 MHz over 19 cycles" << std::endl;
  const double period = 1 / 1187.5e6;
  const Signal clock = regular_clock(150e-12, period, 0.5, 19);
  const Frequency frequency = measure_frequency(clock, 0.9, Window{});
  report("frequency in MHz", frequency.hertz * 1e-6, 1187.5);
  EXPECT_NEAR(frequency.hertz, 1187.5e6, 1);
  EXPECT_NEAR(frequency.period, period, 1e-17);
  EXPECT_EQ(frequency.cycles, 19);
}

TEST(Edges, FrequencyHonoursTheWindow) {
  std::cout << "checks that --from and --to keep only the edges inside" << std::endl;
  const Signal clock = regular_clock(500e-12, 1e-9, 0.5, 10);
  Window window;
  window.from = 2.2e-9;
  window.to = 6.6e-9;
  const Frequency frequency = measure_frequency(clock, 0.9, window);
  report("cycles between 2.2 and 6.6 ns", frequency.cycles, 4);
  EXPECT_EQ(frequency.cycles, 4);
  EXPECT_NEAR(frequency.hertz, 1e9, 1e-3);
}

TEST(Edges, ThirtyPercentDutyIsNotSeventy) {
  std::cout << "checks a 30 % clock reads 30 % and not 70 %" << std::endl;
  const Signal clock = regular_clock(100e-12, 1e-9, 0.3, 8);
  const Duty duty = measure_duty(clock, 0.9, Window{});
  report("mean duty in %", duty.mean_percent, 30);
  EXPECT_NEAR(duty.mean_percent, 30, 1e-6);
  EXPECT_NEAR(duty.minimum_percent, 30, 1e-6);
  EXPECT_NEAR(duty.maximum_percent, 30, 1e-6);
}

TEST(Edges, DutyExtremesInBothOrders) {
  std::cout << "checks duty extremes of cycles 47 % then 52 % and 52 % then 47 %" << std::endl;
  const std::vector<std::vector<double>> orders{{0.47, 0.52}, {0.52, 0.47}};
  for (const auto& duties : orders) {
    const auto edges = clock_edges(100e-12, {1e-9, 1e-9}, duties);
    const Signal clock = clock_from_edges(edges, kRamp, 0, 2.5e-9, kStep);
    const Duty duty = measure_duty(clock, 0.9, Window{});
    report("minimum duty in %", duty.minimum_percent, 47);
    report("maximum duty in %", duty.maximum_percent, 52);
    EXPECT_NEAR(duty.minimum_percent, 47, 1e-6);
    EXPECT_NEAR(duty.maximum_percent, 52, 1e-6);
    EXPECT_NEAR(duty.mean_percent, 49.5, 1e-6);
  }
}

TEST(Edges, CountInBothOrders) {
  std::cout << "checks counts of 5 then 4 and 4 then 5 edges per reference period" << std::endl;
  const std::vector<std::vector<int>> orders{{5, 4}, {4, 5}};
  for (const auto& counts : orders) {
    // Build a reference with two periods, each filled with a fast clock
    const double reference_period = 10e-9;
    const Signal reference = regular_clock(1e-9, reference_period, 0.5, 2);
    std::vector<double> periods;
    for (int count : counts)
      for (int edge = 0; edge < count; ++edge) periods.push_back(reference_period / count);
    const std::vector<double> duties(periods.size(), 0.5);
    auto edges = clock_edges(1.5e-9, periods, duties);
    edges.pop_back();
    const Signal counted = clock_from_edges(edges, kRamp, 0, 22e-9, kStep);

    const EdgeCount count = count_edges(reference, 0.9, counted, 0.9, Window{});
    report("minimum count", count.minimum, 4);
    report("maximum count", count.maximum, 5);
    EXPECT_EQ(count.minimum, 4);
    EXPECT_EQ(count.maximum, 5);
    report("total count", count.total, 9);
    EXPECT_EQ(count.total, 9);
    EXPECT_EQ(count.periods, 2);
  }
}

TEST(Edges, LongestRunInBothOrders) {
  std::cout << "checks runs of 3 ones then 5 zeros and 5 zeros then 3 ones" << std::endl;
  const std::vector<std::vector<int>> orders{{1, 1, 1, 0, 0, 0, 0, 0}, {0, 0, 0, 0, 0, 1, 1, 1}};
  for (const auto& bits : orders) {
    const Signal clock = regular_clock(1e-9, 2e-9, 0.5, 7);
    const auto level = [&bits](double time) {
      const int index = static_cast<int>(std::floor(time / 2e-9));
      return index >= 0 && index < static_cast<int>(bits.size()) && bits[index] ? kHigh : 0.0;
    };
    const Signal data = sample(level, 0, 17e-9, kStep);
    const Runs runs = measure_runs(clock, 0.9, data, 0.9, Window{});
    report("longest run", runs.longest, 5);
    EXPECT_EQ(runs.longest, 5);
    EXPECT_EQ(runs.samples, 8);
    EXPECT_EQ(runs.ones, 3);
  }
}

TEST(Edges, SamplesKeepTheirOrder) {
  std::cout << "checks that 1,1,0,1,0,0 and its reverse read back in order at each rising clock edge" << std::endl;
  const std::vector<std::vector<int>> orders{{1, 1, 0, 1, 0, 0}, {0, 0, 1, 0, 1, 1}};
  for (const auto& bits : orders) {
    // clock rises at 1, 3, 5 ... ns; each bit holds from 2k to 2k+2 ns
    const Signal clock = regular_clock(1e-9, 2e-9, 0.5, 5);
    const auto level = [&bits](double time) {
      const int index = static_cast<int>(std::floor(time / 2e-9));
      return index >= 0 && index < static_cast<int>(bits.size()) && bits[index] ? kHigh : 0.0;
    };
    const Signal data = sample(level, 0, 13e-9, kStep);
    const auto read = sample_bits(clock, 0.9, data, 0.9, Window{});
    ASSERT_EQ(read.size(), bits.size());
    for (std::size_t index = 0; index < bits.size(); ++index) EXPECT_EQ(read[index], bits[index] == 1);
  }
}

TEST(Edges, SamplesNeedTwoClockEdges) {
  std::cout << "checks that one clock edge is too few to sample" << std::endl;
  const Signal clock = regular_clock(1e-9, 2e-9, 0.5, 0);
  const Signal data = sample([](double) { return kHigh; }, 0, 4e-9, kStep);
  EXPECT_THROW(sample_bits(clock, 0.9, data, 0.9, Window{}), MeasureError);
}

TEST(Edges, TooFewEdgesFail) {
  std::cout << "checks that a single rising edge or an empty window fails" << std::endl;
  const Signal clock = regular_clock(100e-12, 1e-9, 0.5, 1);
  Window late;
  late.from = 0.5e-9;
  EXPECT_THROW(measure_frequency(clock, 0.9, late), MeasureError);
  EXPECT_THROW(measure_duty(clock, 0.9, late), MeasureError);
  EXPECT_THROW(count_edges(clock, 0.9, clock, 0.9, late), MeasureError);
  EXPECT_THROW(measure_runs(clock, 0.9, clock, 0.9, late), MeasureError);

  Window empty;
  empty.from = 5e-9;
  empty.to = 6e-9;
  EXPECT_THROW(measure_frequency(clock, 0.9, empty), MeasureError);
}
