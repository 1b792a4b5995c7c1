// Reference spur tests
#include "spectrum.h"

#include <gtest/gtest.h>

#include <random>

#include "synthetic.h"

using namespace gcmeasure;
using namespace gcmeasure::testing;

namespace {

constexpr double kReference = 62.5e6;
constexpr double kCarrier = 19 * kReference;
constexpr double kSpan = 64 / kReference;

// Clock-like wave from a phase function, sampled on uneven steps of 5 to 15 ps
Signal clock_from_phase(const std::function<double(double)>& phase, double stop) {
  std::mt19937 generator(20241);
  std::uniform_real_distribution<double> step(5e-12, 15e-12);
  Signal signal;
  for (double time = 0; time < stop; time += step(generator)) {
    signal.time.push_back(time);
    signal.value.push_back(0.5 * kHigh * (1 + std::tanh(3 * std::sin(phase(time))) / std::tanh(3.0)));
  }
  return signal;
}

// Carrier phase-modulated at the reference with index beta
Signal modulated_clock(double carrier, double beta, double stop) {
  return clock_from_phase(
      [carrier, beta](double time) {
        return 2 * kPi * carrier * time + beta * std::sin(2 * kPi * kReference * time + 0.3);
      },
      stop);
}

double expected_dbc(double beta) {
  return 20 * std::log10(std::cyl_bessel_j(1.0, beta) / std::cyl_bessel_j(0.0, beta));
}

// Sine carrier with a tone added at each sideband
Signal sine_with_sidebands(double lower_dbc, double upper_dbc) {
  const double lower = std::pow(10.0, lower_dbc / 20);
  const double upper = std::pow(10.0, upper_dbc / 20);
  const auto level = [lower, upper](double time) {
    return 0.9 + 0.9 * (std::sin(2 * kPi * kCarrier * time) +
                        lower * std::sin(2 * kPi * (kCarrier - kReference) * time + 1.0) +
                        upper * std::sin(2 * kPi * (kCarrier + kReference) * time + 2.0));
  };
  return sample(level, 0, kSpan, 10e-12);
}

}  // namespace

TEST(Spectrum, FortyDbcPhaseModulation) {
  std::cout << "checks a -40 dBc phase modulation at f_ref reads -40 +- 0.5 dBc" << std::endl;
  const Spur spur = measure_reference_spur(modulated_clock(kCarrier, 0.02, kSpan + 1e-9), kReference,
                                           Window{});
  report("ref_spur in dBc", spur.worst_dbc, expected_dbc(0.02));
  report("carrier in MHz", spur.carrier_hertz * 1e-6, 1187.5);
  EXPECT_NEAR(spur.worst_dbc, -40, 0.5);
  EXPECT_NEAR(spur.lower_dbc, expected_dbc(0.02), 0.05);
  EXPECT_NEAR(spur.upper_dbc, expected_dbc(0.02), 0.05);
  EXPECT_NEAR(spur.carrier_hertz, kCarrier, 1e3);
  EXPECT_EQ(spur.reference_periods, 64);
}

TEST(Spectrum, TwiceTheModulationReadsSixDbMore) {
  std::cout << "checks twice that modulation reads -34 dBc" << std::endl;
  const Spur spur = measure_reference_spur(modulated_clock(kCarrier, 0.04, kSpan + 1e-9), kReference,
                                           Window{});
  report("ref_spur in dBc", spur.worst_dbc, expected_dbc(0.04));
  EXPECT_NEAR(spur.worst_dbc, -34, 0.1);
}

TEST(Spectrum, WorseSidebandInBothOrders) {
  std::cout << "checks -38 dBc is reported with -45 dBc on the other side, either way" << std::endl;
  const Spur lower = measure_reference_spur(sine_with_sidebands(-38, -45), kReference, Window{});
  report("lower sideband bigger, ref_spur in dBc", lower.worst_dbc, -38);
  EXPECT_NEAR(lower.worst_dbc, -38, 0.05);
  EXPECT_NEAR(lower.lower_dbc, -38, 0.05);
  EXPECT_NEAR(lower.upper_dbc, -45, 0.05);

  const Spur upper = measure_reference_spur(sine_with_sidebands(-45, -38), kReference, Window{});
  report("upper sideband bigger, ref_spur in dBc", upper.worst_dbc, -38);
  EXPECT_NEAR(upper.worst_dbc, -38, 0.05);
  EXPECT_NEAR(upper.lower_dbc, -45, 0.05);
  EXPECT_NEAR(upper.upper_dbc, -38, 0.05);
}

TEST(Spectrum, CarrierOffBinAndPartWindow) {
  std::cout << "checks -40 dBc on a carrier 0.3 f_ref off a bin, window of 64.6 periods"
            << std::endl;
  const double carrier = 19.3 * kReference;
  const Signal signal = modulated_clock(carrier, 0.02, 70 / kReference);
  Window window;
  window.from = 2 / kReference;
  window.to = 66.6 / kReference;
  const Spur spur = measure_reference_spur(signal, kReference, window);
  report("ref_spur in dBc", spur.worst_dbc, expected_dbc(0.02));
  report("carrier in MHz", spur.carrier_hertz * 1e-6, carrier * 1e-6);
  EXPECT_NEAR(spur.worst_dbc, -40, 0.5);
  EXPECT_NEAR(spur.carrier_hertz, carrier, 0.1 * kReference / 64);
  EXPECT_EQ(spur.reference_periods, 64);
}

TEST(Spectrum, ShortOrFlatWindowFails) {
  std::cout << "checks that 15 reference periods or a flat signal fail" << std::endl;
  const Signal clock = modulated_clock(kCarrier, 0.02, kSpan);
  Window short_window;
  short_window.to = 15.5 / kReference;
  EXPECT_THROW(measure_reference_spur(clock, kReference, short_window), MeasureError);

  const Signal flat = sample([](double) { return 0.9; }, 0, kSpan, 10e-12);
  EXPECT_THROW(measure_reference_spur(flat, kReference, Window{}), MeasureError);
}
