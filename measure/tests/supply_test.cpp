// Supply power tests
#include "supply.h"

#include <gtest/gtest.h>

#include "synthetic.h"

using namespace gcmeasure;
using namespace gcmeasure::testing;

namespace {

// Current ramping from -1 mA to -2 mA over 4 ns, sampled densely at the start
Signal ramp_current(int points) {
  Signal current;
  for (int index = 0; index <= points; ++index) {
    const double fraction = static_cast<double>(index) / points;
    current.time.push_back(4e-9 * fraction * fraction);
    current.value.push_back(-1e-3 * (1 + fraction * fraction));
  }
  return current;
}

}  // namespace

TEST(Supply, TimeWeightedMeanOnUnevenSteps) {
  std::cout << "checks a -1 to -2 mA ramp on uneven steps at 1.8 V reads 2.7 mW" << std::endl;
  const double power = mean_power(ramp_current(40), 1.8, Window{});
  report("power in mW", power * 1e3, 2.7);
  EXPECT_NEAR(power, 2.7e-3, 1e-9);
}

TEST(Supply, DeliveredPowerIsPositive) {
  std::cout << "checks the ngspice sign: a positive source current is power absorbed" << std::endl;
  Signal current = ramp_current(10);
  for (double& value : current.value) value = -value;
  const double power = mean_power(current, 1.8, Window{});
  report("power in mW", power * 1e3, -2.7);
  EXPECT_NEAR(power, -2.7e-3, 1e-9);
}

TEST(Supply, WindowInterpolatesItsEnds) {
  std::cout << "checks the mean over 0.5 to 2 ns of the ramp at 1.8 V reads 2.3625 mW" << std::endl;
  Window window;
  window.from = 0.5e-9;
  window.to = 2e-9;
  const double power = mean_power(ramp_current(40), 1.8, window);
  report("power in mW", power * 1e3, 2.3625);
  EXPECT_NEAR(power, 2.3625e-3, 1e-9);
}

TEST(Supply, EmptyWindowFails) {
  std::cout << "checks that a window past the data fails" << std::endl;
  Window window;
  window.from = 5e-9;
  EXPECT_THROW(mean_power(ramp_current(10), 1.8, window), MeasureError);
}
