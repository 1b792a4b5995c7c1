// Frequency-noise fit tests
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <functional>
#include <sstream>
#include <string>

#include "case_file.h"
#include "fm_fit.h"
#include "synthetic.h"
#include "wrdata.h"

using namespace pnoise;
using pnoise::testing::announce;

namespace {

using Decades = std::array<double, kDecades>;

// A density on a log grid, ten points a decade, from 1 kHz to 100 MHz
Signal spectrum(const std::function<double(double)>& density, bool descending = false) {
  Signal found;
  for (int step = 30; step <= 80; ++step) {
    double f = std::pow(10.0, step / 10.0);
    found.time.push_back(f);
    found.value.push_back(density(f));
  }
  if (descending) {
    std::reverse(found.time.begin(), found.time.end());
    std::reverse(found.value.begin(), found.value.end());
  }
  return found;
}

// White plus Lorentzians at 1 kHz, 10 kHz, ... 100 MHz, written out apart from the fit's own code
std::function<double(double)> decade_sum(double white, const Decades& decade) {
  return [=](double f) {
    double sum = white;
    double corner = 1e3;
    for (double density : decade) {
      sum += density / (1 + (f / corner) * (f / corner));
      corner *= 10;
    }
    return sum;
  };
}

void show(const FmFit& fit) {
  std::cout << "  W = " << fit.white << ", a =";
  for (double density : fit.decade) std::cout << ' ' << density;
  std::cout << ", worst " << fit.worst_db << " dB, " << fit.iterations << " steps" << std::endl;
}

void expect_parts(const FmFit& fit, double white, const Decades& decade, double tolerance) {
  double largest = white;
  for (double density : decade) largest = std::max(largest, density);
  const auto check = [&](double found, double expected, const std::string& name) {
    if (expected > 0) EXPECT_NEAR(found / expected, 1, tolerance) << name;
    else EXPECT_LT(found, 1e-6 * largest) << name;
    EXPECT_GE(found, 0) << name;
  };
  check(fit.white, white, "W");
  for (int index = 0; index < kDecades; ++index) check(fit.decade[index], decade[index], "a" + std::to_string(index));
}

const Decades kSpread{2e7, 1e6, 5e4, 1e4, 3e3, 200};

}  // namespace

TEST(FmFit, KnownAnswer) {
  announce("W = 300 and a = 2e7, 1e6, 5e4, 1e4, 3e3 and 200 Hz^2/Hz on 1 kHz to 100 MHz come back within 1 %, "
           "on rising and falling grids");
  for (bool descending : {false, true}) {
    FmFit fit = fit_fm(spectrum(decade_sum(300, kSpread), descending), 1e3, 1e8);
    show(fit);
    expect_parts(fit, 300, kSpread, 0.01);
    EXPECT_LT(fit.worst_db, 0.01);
    EXPECT_EQ(fit.points, 51);
  }
}

TEST(FmFit, SingleDecadeComesBackAtItsCorner) {
  announce("each decade source alone, 1e4 Hz^2/Hz, comes back at its own corner within 1 %, "
           "with W and the other five under 1e-6 of it");
  for (int index = 0; index < kDecades; ++index) {
    Decades decade{};
    decade[index] = 1e4;
    std::cout << "  source at " << FmFit::corner(index) << " Hz" << std::endl;
    FmFit fit = fit_fm(spectrum(decade_sum(0, decade)), 1e3, 1e8);
    show(fit);
    expect_parts(fit, 0, decade, 0.01);
    EXPECT_LT(fit.worst_db, 0.01);
  }
}

TEST(FmFit, WindowSelectsItsPoints) {
  announce("only the 35 points from 10 kHz to 30 MHz are fitted, so wild values outside the window change nothing");
  auto exact = decade_sum(300, kSpread);
  FmFit fit = fit_fm(spectrum([&](double f) { return f < 1e4 || f > 3e7 ? 1e12 : exact(f); }), 1e4, 3e7);
  show(fit);
  EXPECT_EQ(fit.points, 35);
  EXPECT_LT(fit.worst_db, 0.01);
}

TEST(FmFit, PureWhiteGivesNoDecades) {
  announce("a flat 3e3 Hz^2/Hz gives W = 3e3 and every decade source under 1e-6 of it");
  FmFit flat = fit_fm(spectrum([](double) { return 3e3; }), 1e3, 1e8);
  show(flat);
  expect_parts(flat, 3e3, {}, 0.01);
}

TEST(FmFit, PureFlickerWithinTwoDecibels) {
  announce("a pure 1/f density of 4e4 Hz^2/Hz at 100 kHz is fitted within 2 dB from 1 kHz to 100 MHz");
  FmFit fit = fit_fm(spectrum([](double f) { return 4e4 * 1e5 / f; }), 1e3, 1e8);
  show(fit);
  EXPECT_LT(fit.worst_db, 2.0);
  EXPECT_GE(fit.white, 0);
}

TEST(FmFit, FilteredBiasCase) {
  announce("the filtered tt bias-path spectrum is fitted within 2.6 dB (2.590 dB when the test was written), "
           "and its parts match an exhaustive search over the active sets within 1e-4");
  auto signals = read_wrdata(std::string(PNOISE_CASES) + "/bias_fm_tt_filtered.txt");
  ASSERT_EQ(signals.size(), 1u);
  FmFit fit = fit_fm(signals[0], 1e3, 1e8);
  show(fit);
  EXPECT_EQ(fit.points, 26);
  EXPECT_LT(fit.worst_db, 2.6);

  // Optimum found by solving every subset of the seven parts and keeping the best with all parts positive
  expect_parts(fit, 0, {27267095, 0, 214.74763, 514.91029, 1264.4345, 103.16909}, 1e-4);
}

TEST(FmFit, WorstErrorGrowsWithScatter) {
  announce("exact data fit to within 0.01 dB; +-0.5 dB scatter reads a worst error from 0.3 to 1 dB");
  auto exact = decade_sum(300, kSpread);
  int index = 0;
  FmFit noisy = fit_fm(spectrum([&](double f) { return exact(f) * std::pow(10.0, (index++ % 2 ? 0.05 : -0.05)); }),
                       1e3, 1e8);
  show(noisy);
  EXPECT_GT(noisy.worst_db, 0.3);
  EXPECT_LT(noisy.worst_db, 1.0);
}

TEST(FmFit, WorstErrorTakesTheLargerSpike) {
  announce("a 3 dB spike at 20 kHz and a 1 dB spike at 10 MHz, and the reverse, each read from 2.5 to 3.1 dB");
  auto exact = decade_sum(300, kSpread);
  auto spiked = [&](double large_at, double small_at) {
    return spectrum([=](double f) {
      if (std::fabs(f / large_at - 1) < 1e-9) return exact(f) * std::pow(10.0, 0.3);
      if (std::fabs(f / small_at - 1) < 1e-9) return exact(f) * std::pow(10.0, 0.1);
      return exact(f);
    });
  };
  for (const auto& [large_at, small_at] : {std::pair{1e4 * std::pow(10.0, 0.3), 1e7}, std::pair{1e7, 1e4 * std::pow(10.0, 0.3)}}) {
    FmFit fit = fit_fm(spiked(large_at, small_at), 1e3, 1e8);
    std::cout << "  3 dB at " << large_at << " Hz, 1 dB at " << small_at << " Hz: worst " << fit.worst_db << " dB"
              << std::endl;
    EXPECT_GT(fit.worst_db, 2.5);
    EXPECT_LT(fit.worst_db, 3.1);
  }
}

TEST(FmFit, BadDensitiesFail) {
  announce("a zero, negative or nan density in the window, fewer than seven points and an empty or reversed window "
           "fail; a zero outside the window does not");
  auto exact = decade_sum(300, kSpread);
  EXPECT_THROW(fit_fm(spectrum([&](double f) { return f > 1e6 && f < 1.3e6 ? 0.0 : exact(f); }), 1e3, 1e8),
               InputError);
  EXPECT_THROW(fit_fm(spectrum([&](double f) { return f > 1e6 && f < 1.3e6 ? -exact(f) : exact(f); }), 1e3, 1e8),
               InputError);
  EXPECT_THROW(fit_fm(spectrum([&](double f) { return f > 1e6 && f < 1.3e6 ? NAN : exact(f); }), 1e3, 1e8),
               InputError);
  EXPECT_NO_THROW(fit_fm(spectrum([&](double f) { return f < 5e3 ? 0.0 : exact(f); }), 1e4, 1e8));

  // Six points from 10 kHz to 35 kHz, seven to 40 kHz
  EXPECT_THROW(fit_fm(spectrum(exact), 1e4, 3.5e4), InputError);
  EXPECT_EQ(fit_fm(spectrum(exact), 1e4, 4e4).points, 7);
  EXPECT_THROW(fit_fm(spectrum(exact), 2e8, 3e8), InputError);
  EXPECT_THROW(fit_fm(spectrum(exact), 3e7, 1e4), InputError);
  EXPECT_THROW(fit_fm(spectrum(exact), 0, 1e4), InputError);
}

TEST(FmFit, UnsettledFitFails) {
  announce("the spread spectrum needs more than one active-set step, so a limit of one step fails and the "
           "default limit does not");
  FmFit fit = fit_fm(spectrum(decade_sum(300, kSpread)), 1e3, 1e8);
  std::cout << "  " << fit.iterations << " steps of " << kFitIterations << std::endl;
  EXPECT_GT(fit.iterations, 1);
  EXPECT_LT(fit.iterations, kFitIterations);
  EXPECT_THROW(fit_fm(spectrum(decade_sum(300, kSpread)), 1e3, 1e8, 1), InputError);
}

TEST(FmFit, MissingOrGarbledFileFails) {
  announce("a missing noise file and a garbled line fail before any fit; a comment line does not");
  EXPECT_THROW(read_wrdata("/nonexistent/noise.txt"), InputError);
  std::istringstream garbled("1e4 2e3\n1.2e4 high\n1.5e4 2e3\n");
  EXPECT_THROW(parse_wrdata(garbled, "garbled"), InputError);
  std::istringstream noted("# spectrum\n1e4 2e3\n1.2e4 2e3 # a note\n");
  auto signals = parse_wrdata(noted, "noted");
  ASSERT_EQ(signals.size(), 1u);
  EXPECT_EQ(signals[0].value.size(), 2u);
}
