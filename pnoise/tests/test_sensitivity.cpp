// Edge sensitivity tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <random>
#include <sstream>

#include "sensitivity.h"
#include "synthetic.h"

using namespace pnoise;
using pnoise::testing::announce;

namespace {

constexpr double period = 1e-9;
constexpr double ramp = 50e-12;

// Square wave with linear edges, rising at n*T and falling at n*T + T/2, with chosen edge shifts
Signal square(int cycles, const std::vector<std::pair<int, double>>& shifts, double step = 1e-12) {
  Signal found;
  auto shift_of = [&](int edge) {
    for (const auto& [index, amount] : shifts)
      if (index == edge) return amount;
    return 0.0;
  };
  // Take the level from the nearest edge
  for (int i = 0; i * step < cycles * period; ++i) {
    double t = i * step;
    int guess = static_cast<int>(std::floor(t / (period / 2)));
    int nearest = 0;
    double distance = INFINITY;
    for (int e = std::max(0, guess - 1); e <= guess + 1; ++e) {
      double centre = e * period / 2 + shift_of(e);
      if (std::abs(t - centre) < distance) distance = std::abs(t - centre), nearest = e;
    }
    double centre = nearest * period / 2 + shift_of(nearest);
    double level = std::clamp((t - centre) / ramp + 0.5, 0.0, 1.0);
    found.time.push_back(t);
    found.value.push_back(nearest % 2 == 0 ? 1.8 * level : 1.8 * (1 - level));
  }
  return found;
}

}  // namespace

TEST(Sensitivity, EdgesOnALinearRamp) {
  announce("crossings of a linear ramp are found exactly, rising and falling told apart");
  auto wave = square(3, {});
  auto found = edges(wave, 0.9);
  ASSERT_GE(found.size(), 4u);
  auto falling = std::find_if(found.begin(), found.end(), [](const Edge& e) { return std::abs(e.time - 0.5e-9) < 1e-12; });
  auto rising = std::find_if(found.begin(), found.end(), [](const Edge& e) { return std::abs(e.time - 1.0e-9) < 1e-12; });
  ASSERT_NE(falling, found.end());
  ASSERT_NE(rising, found.end());
  EXPECT_NEAR(falling->time, 0.5e-9, 1e-15);
  EXPECT_FALSE(falling->rising);
  EXPECT_NEAR(rising->time, 1.0e-9, 1e-15);
  EXPECT_TRUE(rising->rising);
}

TEST(Sensitivity, SignAndSizeFromPlusAndMinusKicks) {
  announce("+q moving the rising edge 2 ps early and -q moving it 2 ps late gives -2 ps/q, and the falling edge +3 ps/q");
  double q = 1e-16;
  // Kick +q before edge 4 (rising at 2 ns) and -q before edge 8 (rising at 4 ns)
  // Kick +q before edge 13 (falling at 6.5 ns) and -q before edge 17 (falling at 8.5 ns)
  auto reference = square(12, {});
  auto kicked = square(12, {{4, -2e-12}, {8, 2e-12}, {13, 3e-12}, {17, -3e-12}});
  std::vector<KickRun> kicks = {
      {1.9e-9, q, 0.9e-9}, {3.9e-9, -q, 0.9e-9}, {6.4e-9, q, 0.4e-9}, {8.4e-9, -q, 0.4e-9}};
  SensitivityOptions options{0.9, 1.0e-9, 50e-12};
  auto found = edge_sensitivity(reference, kicked, kicks, options);
  ASSERT_EQ(found.size(), 2u);
  EXPECT_NEAR(found[0].time, 0.4e-9, 1e-18);
  EXPECT_NEAR(found[0].sensitivity, 3e-12 / q, 1e-3 * 3e-12 / q);
  EXPECT_NEAR(found[1].time, 0.9e-9, 1e-18);
  EXPECT_NEAR(found[1].sensitivity, -2e-12 / q, 1e-3 * 2e-12 / q);
}

TEST(Sensitivity, SumsEveryMovedEdge) {
  announce("a kick that moves the next edge +1 ps and the one after +0.5 ps reads 1.5 ps per kick");
  double q = 1e-16;
  auto reference = square(6, {});
  auto kicked = square(6, {{4, 1e-12}, {5, 0.5e-12}});
  SensitivityOptions options{0.9, 1.2e-9, 50e-12};
  std::vector<KickRun> kicks = {{1.9e-9, q, 0.9e-9}};
  auto found = edge_sensitivity(reference, kicked, kicks, options);
  ASSERT_EQ(found.size(), 1u);
  EXPECT_NEAR(found[0].sensitivity * q, 1.5e-12, 1e-15);
}

TEST(Sensitivity, KickThatAddsAnEdgeFails) {
  announce("a kicked run with an extra glitch crossing fails rather than giving a number");
  auto reference = square(6, {});
  auto kicked = reference;
  for (std::size_t i = 0; i < kicked.time.size(); ++i)
    if (kicked.time[i] > 2.2e-9 && kicked.time[i] < 2.25e-9) kicked.value[i] = 0.0;
  SensitivityOptions options{0.9, 1.0e-9, 50e-12};
  std::vector<KickRun> kicks = {{2.1e-9, 1e-16, 0.1e-9}};
  EXPECT_THROW(edge_sensitivity(reference, kicked, kicks, options), InputError);
}

TEST(Sensitivity, ReadsBothWrdataForms) {
  announce("wrdata with a time column per vector and with one time column give the same signals; a word in the data fails");
  std::istringstream paired("0 1 0 2\n1 3 1 4\n2 5 2 6\n");
  std::istringstream single("0 1 2\n1 3 4\n2 5 6\n");
  auto a = parse_wrdata(paired, "paired");
  auto b = parse_wrdata(single, "single");
  ASSERT_EQ(a.size(), 2u);
  ASSERT_EQ(b.size(), 2u);
  EXPECT_EQ(a[1].value, b[1].value);
  EXPECT_EQ(a[1].value[2], 6);
  std::istringstream garbled("0 1\n1 x\n");
  EXPECT_THROW(parse_wrdata(garbled, "garbled"), InputError);
}

TEST(Sensitivity, AccumulatedJitterOfARandomWalk) {
  announce("edges of a seeded random walk of 1 ps a cycle, with 0.3 ps of local jitter, read 1 ps a cycle within 10 % at a lag of 8");
  std::mt19937 generator(7);
  std::normal_distribution<double> step(0.0, 1e-12), local(0.0, 0.3e-12);
  std::vector<double> edges;
  double phase = 0;
  for (int n = 0; n < 6000; ++n) {
    phase += step(generator);
    edges.push_back(n * 1e-9 + phase + local(generator));
  }
  auto found = accumulated_jitter(edges, 8);
  EXPECT_NEAR(found.cycle_jitter / 1e-12, 1.0, 0.1);
  EXPECT_NEAR(found.period, 1e-9, 1e-13);
  EXPECT_THROW(accumulated_jitter(std::vector<double>(edges.begin(), edges.begin() + 20), 8), InputError);
}

TEST(Sensitivity, LargestEdgeLeavesTheEchoOut) {
  announce("a kick moving the next edge +1 ps and the one after -0.4 ps reads 1 ps with the most-moved edge, 0.6 ps summed");
  double q = 1e-16;
  auto reference = square(6, {});
  auto kicked = square(6, {{4, 1e-12}, {5, -0.4e-12}});
  std::vector<KickRun> kicks = {{1.9e-9, q, 0.9e-9}};
  SensitivityOptions options{0.9, 1.2e-9, 50e-12};
  EXPECT_NEAR(edge_sensitivity(reference, kicked, kicks, options)[0].sensitivity * q, 0.6e-12, 1e-15);
  options.largest_only = true;
  EXPECT_NEAR(edge_sensitivity(reference, kicked, kicks, options)[0].sensitivity * q, 1.0e-12, 1e-15);
}
