// Jitter integral tests
#include <gtest/gtest.h>

#include <cmath>

#include "estimator.h"
#include "synthetic.h"

using namespace pnoise;
using pnoise::testing::announce;

namespace {

constexpr double f0 = 1.1875e9;
constexpr double low = 1e4;
constexpr double high = 3e7;

// -100 dBc/Hz at 1 MHz, falling 20 dB a decade, two-sided
double level = 1e-10 * 1e12;
double two_sided(double f) { return level / (f * f); }
double one_sided(double f) { return 2 * level / (f * f); }

}  // namespace

TEST(Jitter, FreeRunningClosedForm) {
  announce("1/f^2 noise, both sidebands, 10 kHz to 30 MHz, against 2a(1/f1 - 1/f2) within 1e-5");
  double variance = 2 * level * (1 / low - 1 / high);
  double expected = std::sqrt(variance) / (2 * pi * f0);
  double found = integrated_jitter(two_sided, Sides::two, low, high, f0, 0);
  EXPECT_NEAR(found / expected, 1.0, 1e-5);
}

TEST(Jitter, FirstOrderLoopClosedForm) {
  announce("1/f^2 noise behind a 2 MHz first-order loop against (2a/fb)(atan(f2/fb) - atan(f1/fb)) within 1e-5");
  double bandwidth = 2e6;
  double variance = 2 * level / bandwidth * (std::atan(high / bandwidth) - std::atan(low / bandwidth));
  double expected = std::sqrt(variance) / (2 * pi * f0);
  double found = integrated_jitter(two_sided, Sides::two, low, high, f0, bandwidth);
  EXPECT_NEAR(found / expected, 1.0, 1e-5);

  // Check the size: about 1.64 ps for this level
  EXPECT_NEAR(found * 1e12, 1.641, 0.001);
}

TEST(Jitter, OneSidedAgainstTwoSided) {
  announce("the same noise as a one-sided or two-sided density gives one jitter, and a two-sided density read as one-sided reads sqrt(2) low");
  double bandwidth = 2e6;
  double right = integrated_jitter(two_sided, Sides::two, low, high, f0, bandwidth);
  double also_right = integrated_jitter(one_sided, Sides::one, low, high, f0, bandwidth);
  double wrong = integrated_jitter(two_sided, Sides::one, low, high, f0, bandwidth);
  EXPECT_NEAR(also_right / right, 1.0, 1e-12);
  EXPECT_NEAR(right / wrong, std::sqrt(2.0), 1e-9);
}

TEST(Jitter, RejectsBadRange) {
  announce("an empty or negative integration range fails");
  EXPECT_THROW(integrated_jitter(two_sided, Sides::two, high, low, f0, 0), InputError);
  EXPECT_THROW(integrated_jitter(two_sided, Sides::two, 0, high, f0, 0), InputError);
}
