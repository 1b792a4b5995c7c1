// Frequency-noise fit tests
#include <gtest/gtest.h>

#include <algorithm>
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

std::function<double(double)> white_and_flicker(double white, double flicker_100k) {
  return [=](double f) { return white + flicker_100k * 1e5 / f; };
}

}  // namespace

TEST(FmFit, KnownAnswer) {
  announce("W = 2e3 and F = 5e4 Hz^2/Hz on 1 kHz to 100 MHz come back within 1e-6, with no fit error");
  FmFit fit = fit_fm(spectrum(white_and_flicker(2e3, 5e4)), 1e3, 1e8);
  std::cout << "  W = " << fit.white << ", F = " << fit.flicker_100k << ", worst " << fit.worst_db << " dB" << std::endl;
  EXPECT_NEAR(fit.white / 2e3, 1, 1e-6);
  EXPECT_NEAR(fit.flicker_100k / 5e4, 1, 1e-6);
  EXPECT_LT(fit.worst_db, 1e-6);
  EXPECT_EQ(fit.points, 51);
}

TEST(FmFit, UnequalPartsInBothOrders) {
  announce("white 100 times the 1/f part at 100 kHz and the reverse, on rising and falling grids, come back within 1e-6");
  struct Case {
    double white;
    double flicker;
  };
  for (const Case& parts : {Case{1e4, 1e2}, Case{1e2, 1e4}}) {
    for (bool descending : {false, true}) {
      FmFit fit = fit_fm(spectrum(white_and_flicker(parts.white, parts.flicker), descending), 1e3, 1e8);
      std::cout << "  W = " << fit.white << " (expect " << parts.white << "), F = " << fit.flicker_100k
                << " (expect " << parts.flicker << ")" << (descending ? ", falling grid" : ", rising grid") << std::endl;
      EXPECT_NEAR(fit.white / parts.white, 1, 1e-6);
      EXPECT_NEAR(fit.flicker_100k / parts.flicker, 1, 1e-6);
      EXPECT_EQ(fit.points, 51);
    }
  }
}

TEST(FmFit, WindowSelectsItsPoints) {
  announce("only the 35 points from 10 kHz to 30 MHz are fitted, so wild values outside the window change nothing");
  auto exact = white_and_flicker(2e3, 5e4);
  FmFit fit = fit_fm(spectrum([&](double f) { return f < 1e4 || f > 3e7 ? 1e12 : exact(f); }), 1e4, 3e7);
  EXPECT_EQ(fit.points, 35);
  EXPECT_NEAR(fit.white / 2e3, 1, 1e-6);
  EXPECT_NEAR(fit.flicker_100k / 5e4, 1, 1e-6);
}

TEST(FmFit, PureWhiteGivesNoFlicker) {
  announce("a flat 3e3 Hz^2/Hz gives W = 3e3 and F = 0, and a density rising slowly with f gives F = 0 exactly");
  FmFit flat = fit_fm(spectrum([](double) { return 3e3; }), 1e4, 3e7);
  std::cout << "  flat: W = " << flat.white << ", F = " << flat.flicker_100k << std::endl;
  EXPECT_NEAR(flat.white / 3e3, 1, 1e-9);
  EXPECT_GE(flat.flicker_100k, 0);
  EXPECT_LT(flat.flicker_100k, 1e-9 * 3e3);

  // Rising density, where the free fit would take a negative 1/f part
  FmFit rising = fit_fm(spectrum([](double f) { return 3e3 * std::pow(f / 1e5, 0.1); }), 1e4, 3e7);
  std::cout << "  rising: W = " << rising.white << ", F = " << rising.flicker_100k << std::endl;
  EXPECT_EQ(rising.flicker_100k, 0);
  EXPECT_GT(rising.white, 3e3 * std::pow(0.1, 0.1));
  EXPECT_LT(rising.white, 3e3 * std::pow(300.0, 0.1));
}

TEST(FmFit, PureFlickerGivesNoWhite) {
  announce("a pure 1/f density of 4e4 Hz^2/Hz at 100 kHz gives W = 0, and one falling faster gives W = 0 exactly");
  FmFit pure = fit_fm(spectrum(white_and_flicker(0, 4e4)), 1e4, 3e7);
  std::cout << "  1/f: W = " << pure.white << ", F = " << pure.flicker_100k << std::endl;
  EXPECT_NEAR(pure.flicker_100k / 4e4, 1, 1e-9);
  EXPECT_GE(pure.white, 0);
  EXPECT_LT(pure.white, 1e-9 * 4e4 * 1e5 / 3e7);

  // Falling as 1/f^1.2, where the free fit would take a negative white part
  FmFit steep = fit_fm(spectrum([](double f) { return 4e4 * std::pow(1e5 / f, 1.2); }), 1e4, 3e7);
  std::cout << "  1/f^1.2: W = " << steep.white << ", F = " << steep.flicker_100k << std::endl;
  EXPECT_EQ(steep.white, 0);
  EXPECT_GT(steep.flicker_100k, 0);
}

TEST(FmFit, WorstErrorGrowsWithNoiseAndCurvature) {
  announce("exact data fit to within 1e-6 dB; +-0.5 dB scatter and a 1/f^2 bump each read a larger worst error");
  auto exact = white_and_flicker(2e3, 5e4);
  FmFit clean = fit_fm(spectrum(exact), 1e4, 3e7);
  EXPECT_LT(clean.worst_db, 1e-6);

  // Scatter alternating +-0.5 dB
  int index = 0;
  FmFit noisy = fit_fm(spectrum([&](double f) { return exact(f) * std::pow(10.0, (index++ % 2 ? 0.05 : -0.05)); }),
                       1e4, 3e7);
  std::cout << "  scatter: worst " << noisy.worst_db << " dB" << std::endl;
  EXPECT_GT(noisy.worst_db, 0.3);
  EXPECT_LT(noisy.worst_db, 1.0);

  // Curvature from a 1/f^2 part equal to the rest at 10 kHz
  double bump = exact(1e4) * 1e8;
  FmFit curved = fit_fm(spectrum([&](double f) { return exact(f) + bump / (f * f); }), 1e4, 3e7);
  std::cout << "  curved: worst " << curved.worst_db << " dB" << std::endl;
  EXPECT_GT(curved.worst_db, 0.5);
}

TEST(FmFit, WorstErrorTakesTheLargerSpike) {
  announce("a 3 dB spike at 20 kHz and a 1 dB spike at 10 MHz, and the reverse, each read near 3 dB");
  auto exact = white_and_flicker(2e3, 5e4);
  auto spiked = [&](double large_at, double small_at) {
    return spectrum([=](double f) {
      if (std::fabs(f / large_at - 1) < 1e-9) return exact(f) * std::pow(10.0, 0.3);
      if (std::fabs(f / small_at - 1) < 1e-9) return exact(f) * std::pow(10.0, 0.1);
      return exact(f);
    });
  };
  for (const auto& [large_at, small_at] : {std::pair{1e4 * std::pow(10.0, 0.3), 1e7}, std::pair{1e7, 1e4 * std::pow(10.0, 0.3)}}) {
    FmFit fit = fit_fm(spiked(large_at, small_at), 1e4, 3e7);
    std::cout << "  3 dB at " << large_at << " Hz, 1 dB at " << small_at << " Hz: worst " << fit.worst_db << " dB"
              << std::endl;
    EXPECT_GT(fit.worst_db, 2.5);
    EXPECT_LT(fit.worst_db, 3.1);
  }
}

TEST(FmFit, BadDensitiesFail) {
  announce("a zero or negative density in the window, too few points and an empty window fail; a zero outside it does not");
  auto exact = white_and_flicker(2e3, 5e4);
  EXPECT_THROW(fit_fm(spectrum([&](double f) { return f > 1e6 && f < 1.3e6 ? 0.0 : exact(f); }), 1e4, 3e7),
               InputError);
  EXPECT_THROW(fit_fm(spectrum([&](double f) { return f > 1e6 && f < 1.3e6 ? -exact(f) : exact(f); }), 1e4, 3e7),
               InputError);
  EXPECT_THROW(fit_fm(spectrum([&](double f) { return f > 1e6 && f < 1.3e6 ? NAN : exact(f); }), 1e4, 3e7),
               InputError);
  EXPECT_NO_THROW(fit_fm(spectrum([&](double f) { return f < 5e3 ? 0.0 : exact(f); }), 1e4, 3e7));

  // Three points from 10 kHz to 16 kHz, four to 20 kHz
  EXPECT_THROW(fit_fm(spectrum(exact), 1e4, 1.6e4), InputError);
  EXPECT_EQ(fit_fm(spectrum(exact), 1e4, 2e4).points, 4);
  EXPECT_THROW(fit_fm(spectrum(exact), 2e8, 3e8), InputError);
  EXPECT_THROW(fit_fm(spectrum(exact), 3e7, 1e4), InputError);
  EXPECT_THROW(fit_fm(spectrum(exact), 0, 1e4), InputError);
}

TEST(FmFit, MissingOrGarbledFileFails) {
  announce("a missing noise file and a garbled line fail before any fit");
  EXPECT_THROW(read_wrdata("/nonexistent/noise.txt"), InputError);
  std::istringstream garbled("1e4 2e3\n1.2e4 high\n1.5e4 2e3\n");
  EXPECT_THROW(parse_wrdata(garbled, "garbled"), InputError);
}
