// Ring and reference noise
#pragma once

#include <array>
#include <cstdint>
#include <random>
#include <vector>

namespace gcmodel {

// Corners of the flicker sources, a decade apart from 1 kHz to 100 MHz
constexpr int kFlickerCorners = 6;

// Frequency noise common to the three stages, from the bias generator, the DAC and the vbp
// generator: one-sided densities in Hz^2/Hz, white, and the low-frequency density of a
// first-order source at each flicker corner
struct BiasNoise {
  double fm_white_hz2 = 0;
  std::array<double, kFlickerCorners> fm_decade_hz2{};
};

// Frequency noise of the ring, held over fixed steps. The white part gives the set rms
// period jitter a cycle. The flicker part is a sum of first-order filtered white sources
// with corners a decade apart, scaled so that its phase noise at 100 kHz is the set figure.
// The bias path's white part is a further white draw, and each of its decade sources adds
// its variance to the ring's source at the same corner. All are estimates from block
// simulations, and so is every figure made from them.
class RingNoise {
 public:
  RingNoise(double cycle_jitter_s, double flicker_pn_100k_dbc, double step_s, std::uint64_t seed,
            BiasNoise bias = {});

  // Frequency noise in Hz for the next step, at a ring frequency
  double next(double hertz);

  // One-sided density of the filtered sources' frequency noise, Hz^2/Hz, as synthesised and as
  // aimed at: the ring's 1/f target plus the bias path's decade sources as Lorentzians
  double flicker_density(double offset_hz) const;
  double total_flicker_target(double offset_hz) const;
  static double flicker_target(double pn_100k_dbc, double offset_hz);

  double step() const { return step_; }

 private:
  struct Source {
    double hold;      // factor kept from one step to the next
    double variance;  // Hz^2, the ring's share and the bias path's
    double value;     // Hz
  };

  double source_density(const Source& source, double offset_hz) const;

  std::mt19937_64 random_;
  std::normal_distribution<double> gauss_;
  double cycle_jitter_s_;
  double step_;
  double bias_white_rms_hz_ = 0;
  double flicker_100k_ = 0;
  BiasNoise bias_;
  std::vector<Source> sources_;
};

// White timing noise of the reference edge at the detector
class ReferenceJitter {
 public:
  ReferenceJitter(double rms_s, std::uint64_t seed);
  double next();

 private:
  std::mt19937_64 random_;
  std::normal_distribution<double> gauss_;
  double rms_s_;
};

}  // namespace gcmodel
