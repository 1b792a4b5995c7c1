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

TEST(Estimator, FlickerPartOfTheRing) {
  announce("the flicker part alone of a case with flat thermal and K/f flicker noise is 3 (pi G)^2 K/(2f) cot^2/4, "
           "and the two parts add up to the whole ring");
  double gamma = 1e3, k = 1e-12;
  auto input = flicker_window(gamma, gamma, k);
  auto thermal = pnoise::testing::flat_case(gamma, 1e-24).sources;
  for (auto& noise : thermal) noise.device = "xdut.xp";
  input.sources.insert(input.sources.end(), thermal.begin(), thermal.end());
  auto found = estimate(input);
  for (double f : {1e4, 1e5, 1e6}) {
    double expected = 3 * std::pow(pi * gamma, 2) * k / (2 * f) * ring_shaping(f, input.oscillation_hz);
    EXPECT_NEAR(found.ring_part(NoiseKind::flicker, f) / expected, 1.0, 1e-9) << "at " << f << " Hz";
    double sum = found.ring_part(NoiseKind::flicker, f) + found.ring_part(NoiseKind::thermal, f);
    EXPECT_NEAR(sum / found.ring(f), 1.0, 1e-9) << "at " << f << " Hz";
  }
}

TEST(Estimator, WhiteLevelIsSingleSidebandOfCycleJitter) {
  announce("the two-sided white ring density equals L(f) = f0^3 sigma^2 / f^2 of the cycle jitter sigma, "
           "which is half the one-sided phase density");
  // A period jitter sigma a cycle makes the phase a random walk with one-sided S_phi = 2 f0^3 sigma^2 / f^2.
  // With sigma = 100 fs at 1 GHz, L(100 kHz) = 1e27 * 1e-26 / 1e10 = 1e-9, or -90 dBc/Hz.
  auto input = pnoise::testing::flat_case(1e3, 1e-24);
  auto found = estimate(input);
  double sigma = cycle_jitter_thermal(found);
  double f0 = input.oscillation_hz;
  for (double f : {1e4, 1e5, 1e6}) {
    double level = std::pow(f0, 3) * sigma * sigma / (f * f);
    EXPECT_NEAR(found.ring_part(NoiseKind::thermal, f) / level, 1.0, 1e-3) << "at " << f << " Hz";
  }
  EXPECT_NEAR(decibels(std::pow(1e9, 3) * 1e-13 * 1e-13 / 1e10), -90.0, 1e-9);
}

namespace {

// Hand case: NMOS noise at point 0, PMOS noise elsewhere, each side with its own current
StageCase unequal_sides(double current_n, double current_p, bool rising_first) {
  auto input = pnoise::testing::flat_case(1e3, 0.0);
  for (auto& noise : input.sources) {
    bool n_side = noise.point == 0;
    noise.group = n_side ? "inverter_n" : "inverter_p";
    noise.density.assign(input.frequencies.size(), n_side ? 4e-23 : 1e-23);
  }
  auto flicker = input.sources;
  for (auto& noise : flicker) {
    noise.kind = NoiseKind::flicker;
    double k = noise.point == 0 ? 4e-14 : 1e-14;
    for (std::size_t b = 0; b < input.frequencies.size(); ++b) noise.density[b] = k / input.frequencies[b];
  }
  input.sources.insert(input.sources.end(), flicker.begin(), flicker.end());
  input.crossings = {{true, 0, current_n}, {false, 1, current_p}};
  if (rising_first) std::swap(input.crossings[0], input.crossings[1]);
  return input;
}

// One NMOS and one PMOS, each noisy for exactly one stage delay around its own crossing at sensitivity 1/I_D
StageCase one_stage_delay(double current_n, double current_p) {
  StageCase input;
  input.oscillation_hz = 1e9;
  input.stages = 3;
  input.supply_v = 1.8;
  input.temperature_k = 300;
  for (int decade = 3; decade <= 8; ++decade) input.frequencies.push_back(std::pow(10.0, decade));

  // Place 60 points, so that 10 of them span T/6
  const int points = 60;
  double period = input.period();
  for (int i = 0; i < points; ++i) {
    double time = period * i / points;
    bool falling = i < 10, rising = i >= 30 && i < 40;
    input.points.push_back(time);
    input.kicks.push_back({time, falling ? 1 / current_n : rising ? -1 / current_p : 0.0});
    for (bool n_side : {true, false}) {
      bool active = n_side ? falling : rising;
      for (auto kind : {NoiseKind::thermal, NoiseKind::flicker}) {
        NoiseSource noise;
        noise.point = i;
        noise.device = n_side ? "xdut.xn" : "xdut.xp";
        noise.group = n_side ? "inverter_n" : "inverter_p";
        noise.kind = kind;
        for (double f : input.frequencies) {
          double level = kind == NoiseKind::thermal ? (n_side ? 4e-23 : 1e-23) : (n_side ? 4e-14 : 1e-14) / f;
          noise.density.push_back(active ? level : 0.0);
        }
        input.sources.push_back(noise);
      }
    }
  }
  input.crossings = {{true, 5, current_n}, {false, 35, current_p}};
  return input;
}

}  // namespace

TEST(Estimator, CompactEquationsUnequalCurrentsBothOrders) {
  announce("(3.16) and (3.17) with S_n = 4e-23, S_p = 1e-23 A^2/Hz, K_n = 4e-14, K_p = 1e-14 at 1 MHz: "
           "white -85.779 and flicker -63.695 dBc/Hz with I_n = 100 uA, I_p = 40 uA, "
           "and -81.817 and -59.652 with the currents the other way round");
  struct Order {
    double current_n, current_p, white_db, flicker_db;
  };
  double f = 1e6, kt = boltzmann * 300;
  for (const Order& order : {Order{100e-6, 40e-6, -85.779, -63.695}, Order{40e-6, 100e-6, -81.817, -59.652}}) {
    for (bool rising_first : {false, true}) {
      auto found = compact(unequal_sides(order.current_n, order.current_p, rising_first));
      double in = order.current_n, ip = order.current_p;
      double devices = 0.5 * (2e-23 / (in * in) + 0.5e-23 / (ip * ip));
      double switching = 0.5 * (2 * kt / (in * 1.8) + 2 * kt / (ip * 1.8));
      double white = 1e6 * (devices + switching);
      double flicker = 1e6 * (2e-14 / f / (in * in) + 0.5e-14 / f / (ip * ip)) / 12;
      std::cout << "[ checks   ] I_n " << in * 1e6 << " uA, I_p " << ip * 1e6 << " uA, crossings "
                << (rising_first ? "rising first" : "falling first") << ": white " << decibels(found.white.at(f))
                << ", flicker " << decibels(found.flicker.at(f)) << " dBc/Hz" << std::endl;
      EXPECT_NEAR(found.white.at(f) / white, 1.0, 1e-9);
      EXPECT_NEAR(found.flicker.at(f) / flicker, 1.0, 1e-9);
      EXPECT_NEAR(decibels(found.white.at(f)), order.white_db, 0.001);
      EXPECT_NEAR(decibels(found.flicker.at(f)), order.flicker_db, 0.001);
    }
  }
}

TEST(Estimator, WhitePartEqualsCompactOverOneStageDelay) {
  announce("noise acting for one stage delay T/6 at sensitivity 1/I_D: the white part of the estimate equals (3.16) "
           "without its switching term 2kT/(I_D V), within 0.1 %, with I_n = 100 uA, I_p = 40 uA and the other way round");
  double kt = boltzmann * 300;
  for (auto [in, ip] : {std::pair{100e-6, 40e-6}, std::pair{40e-6, 100e-6}}) {
    auto input = one_stage_delay(in, ip);
    auto found = estimate(input);
    auto equations = compact(input);
    for (double f : {1e4, 1e5, 1e6, 1e7}) {
      double switching = 1e18 / (f * f) * 0.5 * (2 * kt / (in * 1.8) + 2 * kt / (ip * 1.8));
      double expected = equations.white.at(f) - switching;
      EXPECT_NEAR(found.ring_part(NoiseKind::thermal, f) / expected, 1.0, 1e-3)
          << "I_n " << in << " A, I_p " << ip << " A, at " << f << " Hz";
    }
  }
}

TEST(Estimator, FlickerPartEqualsCompactOverOneStageDelay) {
  announce("noise acting for one stage delay T/6 at sensitivity 1/I_D: the flicker part of the estimate equals (3.17) "
           "within 0.1 %, with I_n = 100 uA, I_p = 40 uA and the other way round");
  for (auto [in, ip] : {std::pair{100e-6, 40e-6}, std::pair{40e-6, 100e-6}}) {
    auto input = one_stage_delay(in, ip);
    auto found = estimate(input);
    auto equations = compact(input);
    for (double f : {1e4, 1e5, 1e6, 1e7}) {
      EXPECT_NEAR(found.ring_part(NoiseKind::flicker, f) / equations.flicker.at(f), 1.0, 1e-3)
          << "I_n " << in << " A, I_p " << ip << " A, at " << f << " Hz";
    }
  }
}

TEST(Estimator, BenchCaseWhitePartAgreesWithCompactEquations) {
  announce("white part of the committed tt case against (3.16): within 1 dB at 100 kHz, 1 MHz and 10 MHz");
  auto input = read_case(std::string(PNOISE_CASES) + "/ring_tt.case");
  auto found = estimate(input);
  auto equations = compact(input);
  for (double f : {1e5, 1e6, 1e7}) {
    double difference = decibels(found.ring_part(NoiseKind::thermal, f) / equations.white.at(f));
    std::cout << "[ checks   ] white at " << f << " Hz: estimate " << decibels(found.ring_part(NoiseKind::thermal, f))
              << " dBc/Hz, compact " << decibels(equations.white.at(f)) << " dBc/Hz, difference " << difference
              << " dB" << std::endl;
    EXPECT_LE(std::fabs(difference), 1.0) << "at " << f << " Hz";
  }
}

TEST(Estimator, BenchCaseFlickerPartAboveCompactEquations) {
  announce("flicker part of the committed tt case against (3.17): 0 to 6 dB above at 100 kHz, 1 MHz and 10 MHz");
  auto input = read_case(std::string(PNOISE_CASES) + "/ring_tt.case");
  auto found = estimate(input);
  auto equations = compact(input);

  // Bound the gap by the edge ahead of the crossing
  // (3.17) holds each device's flicker at its crossing value for one stage delay. The inverter NMOS is noisier
  // while the footer is still in triode, over about one stage delay ahead of the crossing, and flicker adds in
  // amplitude there, so the estimate must lie above (3.17) and by at most twice its amplitude (6 dB).
  for (double f : {1e5, 1e6, 1e7}) {
    double difference = decibels(found.ring_part(NoiseKind::flicker, f) / equations.flicker.at(f));
    std::cout << "[ checks   ] flicker at " << f << " Hz: estimate " << decibels(found.ring_part(NoiseKind::flicker, f))
              << " dBc/Hz, compact " << decibels(equations.flicker.at(f)) << " dBc/Hz, difference " << difference
              << " dB" << std::endl;
    EXPECT_GE(difference, 0.0) << "at " << f << " Hz";
    EXPECT_LE(difference, 6.0) << "at " << f << " Hz";
  }
}
