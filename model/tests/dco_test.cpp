// Oscillator table and phase tests
#include <gtest/gtest.h>

#include <cmath>
#include <tuple>

#include "dco.h"
#include "dco_table.h"
#include "runs.h"
#include "support.h"

using namespace gcmodel;
using namespace gcmodel::testing;

namespace {

// Band 10 measured at three codes, band 20 at two inner codes only
std::vector<DcoPoint> hand_points() {
  return {{10, 0, 1000e6}, {10, 128, 1128e6}, {10, 255, 1200e6}, {20, 64, 1564e6}, {20, 192, 1692e6}};
}

Parameters hand_parameters() {
  Parameters parameters = ideal(typed_tt());
  parameters.dco_points = hand_points();
  parameters.prop_step_hz = 0.8e6;
  parameters.lag_s = 4e-9;
  parameters.carry_kick_s = 8e-12;
  return parameters;
}

Codes codes_at(int band, int fine, bool prop_up = false, int prop_w = 8) {
  Codes codes;
  codes.band = band;
  codes.fine = fine;
  codes.prop_up = prop_up;
  codes.prop_w = prop_w;
  return codes;
}

}  // namespace

TEST(DcoTable, LinearWithinBand) {
  announce("within a measured band the frequency is linear between its codes");
  const DcoTable table(hand_points());
  report("band 10 code 64, MHz", table.frequency(10, 64) * 1e-6, 1064);
  EXPECT_NEAR(table.frequency(10, 64), 1064e6, 1);
  EXPECT_NEAR(table.frequency(10, 200), 1128e6 + 72e6 * 72 / 127, 1);
  EXPECT_NEAR(table.frequency(10, 128), 1128e6, 1e-3);
}

TEST(DcoTable, ExtrapolatesAtBothEnds) {
  announce("band 20, measured at codes 64 and 192, extrapolates to 1500 and 1755 MHz");
  const DcoTable table(hand_points());
  report("band 20 code 0, MHz", table.frequency(20, 0) * 1e-6, 1500);
  report("band 20 code 255, MHz", table.frequency(20, 255) * 1e-6, 1755);
  EXPECT_NEAR(table.frequency(20, 0), 1500e6, 1);
  EXPECT_NEAR(table.frequency(20, 255), 1755e6, 1);
}

TEST(DcoTable, PeriodLinearBetweenBands) {
  announce("band 15 at code 0 lies midway in period between 1000 and 1500 MHz, 1200 MHz");
  const DcoTable table(hand_points());
  report("band 15 code 0, MHz", table.frequency(15, 0) * 1e-6, 1200);
  EXPECT_NEAR(table.frequency(15, 0), 1200e6, 1);
  EXPECT_NEAR(table.frequency(12, 0), 1.0 / (1e-9 + 0.2 * (1 / 1500e6 - 1e-9)), 1);
}

TEST(DcoTable, PeriodExtrapolatesBeyondBands) {
  announce("band 30 extrapolates in period to 3000 MHz at code 0, band 0 to 750 MHz");
  const DcoTable table(hand_points());
  report("band 30 code 0, MHz", table.frequency(30, 0) * 1e-6, 3000);
  report("band 0 code 0, MHz", table.frequency(0, 0) * 1e-6, 750);
  EXPECT_NEAR(table.frequency(30, 0), 3000e6, 10);
  EXPECT_NEAR(table.frequency(0, 0), 750e6, 1);
}

TEST(DcoTable, InvertsAndPicksTheNearestBand) {
  announce("1064 MHz is code 64 of band 10, and 1200 MHz at code 0 is band 15");
  const DcoTable table(hand_points());
  EXPECT_NEAR(table.code_for(10, 1064e6), 64, 1e-6);
  EXPECT_NEAR(table.code_for(20, 1600e6), 100, 1e-6);
  EXPECT_EQ(table.nearest_band(1200e6, 0), 15);
  EXPECT_EQ(table.nearest_band(1000e6, 0), 10);
}

TEST(Dco, LagReachesSixtyThreePercent) {
  announce("a code step of 100 MHz reaches 63.2 % of its change after lag_s and 95 % after three");
  const Parameters parameters = hand_parameters();
  const DcoTable table(parameters.dco_points);
  Dco dco(table, parameters);
  dco.settle(0, codes_at(10, 0));
  dco.apply(10e-9, codes_at(10, 100));
  const double one = dco.frequency_at(10e-9 + parameters.lag_s);
  const double three = dco.frequency_at(10e-9 + 3 * parameters.lag_s);
  report("share after lag_s", (one - 1000e6) / 100e6, 1 - std::exp(-1.0));
  EXPECT_NEAR((one - 1000e6) / 100e6, 1 - std::exp(-1.0), 1e-9);
  EXPECT_NEAR((three - 1000e6) / 100e6, 1 - std::exp(-3.0), 1e-9);

  // The same step downward lags the same way
  dco.settle(100e-9, codes_at(10, 100));
  dco.apply(110e-9, codes_at(10, 0));
  EXPECT_NEAR((1100e6 - dco.frequency_at(110e-9 + parameters.lag_s)) / 100e6, 1 - std::exp(-1.0), 1e-9);
}

TEST(Dco, PhaseIsTheIntegralOfFrequency) {
  announce("the phase after a code step and a band switch matches a fine numerical integral");
  const Parameters parameters = hand_parameters();
  const DcoTable table(parameters.dco_points);
  Dco dco(table, parameters);
  dco.settle(0, codes_at(10, 0));
  dco.apply(0, codes_at(10, 200));
  dco.apply(5e-9, codes_at(20, 200));
  const double start = dco.phase();
  double sum = 0;
  const int steps = 200000;
  const double span = 20e-9, step = span / steps;
  for (int index = 0; index < steps; ++index) sum += dco.frequency_at(5e-9 + (index + 0.5) * step) * step;
  report("cycles in 20 ns", dco.phase_at(25e-9) - start, sum);
  EXPECT_NEAR(dco.phase_at(25e-9) - start, sum, 1e-6);
}

TEST(Dco, BandSwitchIsImmediate) {
  announce("a band switch moves the frequency at once, a fine step only through the lag");
  const Parameters parameters = hand_parameters();
  const DcoTable table(parameters.dco_points);
  Dco dco(table, parameters);
  dco.settle(0, codes_at(10, 100));
  dco.apply(1e-9, codes_at(20, 100));
  report("frequency just after the switch, MHz", dco.frequency() * 1e-6, table.frequency(20, 100) * 1e-6);
  EXPECT_NEAR(dco.frequency(), table.frequency(20, 100), 1);
  dco.apply(2e-9, codes_at(20, 120));
  EXPECT_NEAR(dco.frequency(), table.frequency(20, 100), 1);
}

TEST(Dco, ProportionalStepFollowsItsWeight) {
  announce("prop_up adds prop_step_hz at prop_w 8, an eighth at 1, 3/8 at 3 and 15/8 at 15");
  const Parameters parameters = hand_parameters();
  const DcoTable table(parameters.dco_points);
  const Dco dco(table, parameters);
  const double base = table.frequency(10, 100);
  EXPECT_NEAR(dco.code_frequency(codes_at(10, 100, true, 8)) - base, 0.8e6, 1e-3);
  EXPECT_NEAR(dco.code_frequency(codes_at(10, 100, true, 1)) - base, 0.1e6, 1e-3);
  EXPECT_NEAR(dco.code_frequency(codes_at(10, 100, true, 3)) - base, 0.3e6, 1e-3);
  EXPECT_NEAR(dco.code_frequency(codes_at(10, 100, true, 15)) - base, 1.5e6, 1e-3);
  EXPECT_NEAR(dco.code_frequency(codes_at(10, 100, false, 15)) - base, 0, 1e-3);
}

TEST(Dco, ProportionalCellsTakeTheirOwnSteps) {
  announce("with prop_cell_hz given, each weight bit adds its own cell's measured step");
  Parameters parameters = hand_parameters();
  parameters.prop_cell_hz = {0.11e6, 0.19e6, 0.42e6, 0.8e6};
  parameters.prop_cells_given = true;
  const DcoTable table(parameters.dco_points);
  const Dco dco(table, parameters);
  const double base = table.frequency(10, 100);
  EXPECT_NEAR(dco.code_frequency(codes_at(10, 100, true, 1)) - base, 0.11e6, 1e-3);
  EXPECT_NEAR(dco.code_frequency(codes_at(10, 100, true, 2)) - base, 0.19e6, 1e-3);
  EXPECT_NEAR(dco.code_frequency(codes_at(10, 100, true, 5)) - base, 0.53e6, 1e-3);
  EXPECT_NEAR(dco.code_frequency(codes_at(10, 100, true, 12)) - base, 1.22e6, 1e-3);
}

TEST(Dco, CarryKickMovesEdgesEarlier) {
  announce("fine 127 to 128 and 130 to 100 advance the phase by carry_kick_s; 120 to 126 does not");
  const Parameters parameters = hand_parameters();
  const DcoTable table(parameters.dco_points);
  Dco dco(table, parameters);
  dco.settle(0, codes_at(10, 127));
  const double frequency = dco.frequency();
  const double before = dco.phase_at(1e-9);
  dco.apply(1e-9, codes_at(10, 128));
  report("kick in ps", (dco.phase() - before) / frequency * 1e12, 8);
  EXPECT_NEAR((dco.phase() - before) / frequency, 8e-12, 1e-16);

  dco.settle(2e-9, codes_at(10, 130));
  double held = dco.phase_at(3e-9);
  dco.apply(3e-9, codes_at(10, 100));
  EXPECT_NEAR((dco.phase() - held) / dco.frequency(), 8e-12, 1e-15);

  dco.settle(4e-9, codes_at(10, 120));
  held = dco.phase_at(5e-9);
  dco.apply(5e-9, codes_at(10, 126));
  EXPECT_NEAR(dco.phase() - held, 0, 1e-12);
}

TEST(Dco, OffsetAndDrift) {
  announce("a 1 % offset scales the frequency at once; a drift of 1e15 Hz/s adds 10 MHz in 10 ns");
  const Parameters parameters = hand_parameters();
  const DcoTable table(parameters.dco_points);
  Dco dco(table, parameters);
  dco.settle(0, codes_at(10, 0));
  dco.set_offset(1e-9, 0.01);
  EXPECT_NEAR(dco.frequency(), 1010e6, 1e-3);
  dco.set_offset(2e-9, -0.01);
  EXPECT_NEAR(dco.frequency(), 990e6, 1e-3);
  dco.set_drift(3e-9, 1e15);
  EXPECT_NEAR(dco.frequency_at(13e-9), 1000e6, 1e-3);
  EXPECT_NEAR(dco.phase_at(13e-9) - dco.phase(), 990e6 * 10e-9 + 0.5 * 1e15 * 1e-16, 1e-9);
}

TEST(Dco, ReachFindsTheCrossing) {
  announce("reach returns the time of a phase during a lag, and nothing beyond its limit");
  const Parameters parameters = hand_parameters();
  const DcoTable table(parameters.dco_points);
  Dco dco(table, parameters);
  dco.settle(0, codes_at(10, 0));
  dco.apply(0, codes_at(20, 255));
  const double target = dco.phase() + 7.25;
  const auto time = dco.reach(target, 10e-9);
  ASSERT_TRUE(time.has_value());
  EXPECT_NEAR(dco.phase_at(*time), target, 1e-9);
  EXPECT_FALSE(dco.reach(target, *time - 1e-12).has_value());
}

TEST(BiasResidual, DecaysFromTheWaitsEnd) {
  announce("a residual of +1 % that halves in 8 us holds through the wait and reads +0.5 % 8 us after its end");
  const BiasResidual residual(0.01, 0.005);
  report("at the wait's end, %", residual.at(0) * 100, 1);
  report("8 us later, %", residual.at(8e-6) * 100, 0.5);
  EXPECT_FALSE(residual.held());
  EXPECT_DOUBLE_EQ(residual.at(-2e-6), 0.01);
  EXPECT_DOUBLE_EQ(residual.at(0), 0.01);
  EXPECT_NEAR(residual.at(4e-6), 0.01 / std::sqrt(2.0), 1e-15);
  EXPECT_NEAR(residual.at(8e-6), 0.005, 1e-15);
  EXPECT_NEAR(residual.at(16e-6), 0.0025, 1e-15);
  EXPECT_NEAR(BiasResidual(-0.01, -0.005).at(8e-6), -0.005, 1e-15);
}

TEST(BiasResidual, MismatchedSignsHoldTheLarger) {
  announce("+1 % with -0.4 % holds +1 %, -0.4 % with +1 % holds +1 %, and +0.2 % rising to +0.6 % holds +0.6 %");
  for (const auto& [wait, late, held] : {std::tuple{0.01, -0.004, 0.01}, std::tuple{-0.004, 0.01, 0.01},
                                         std::tuple{0.002, 0.006, 0.006}}) {
    const BiasResidual residual(wait, late);
    report("held, %", residual.at(8e-6) * 100, held * 100);
    EXPECT_TRUE(residual.held());
    for (const double since : {-1e-6, 0.0, 8e-6, 100e-6}) EXPECT_DOUBLE_EQ(residual.at(since), held) << since;
  }
}

TEST(BiasResidual, SettledBiasReadsZero) {
  announce("no residual reads zero throughout, and a late residual of zero ends with the wait");
  EXPECT_DOUBLE_EQ(BiasResidual().at(0), 0);
  EXPECT_DOUBLE_EQ(BiasResidual(0, 0).at(8e-6), 0);
  const BiasResidual gone(0.003, 0);
  EXPECT_DOUBLE_EQ(gone.at(0), 0.003);
  EXPECT_DOUBLE_EQ(gone.at(1e-9), 0);
}
