// Oscillator phase
#pragma once

#include <array>
#include <optional>

#include "dco_table.h"
#include "parameters.h"

namespace gcmodel {

// Codes from the logic to the oscillator and the divider
struct Codes {
  int band = 32;
  int fine = 128;
  bool prop_up = false;
  int prop_w = 8;
  int msel = 1;
  int swallow = 3;

  int divide_ratio() const { return 4 * (3 + msel) + swallow; }
};

// Phase in cycles of the ring, integrated exactly between changes. The frequency is the
// target of the codes plus a lag error that decays with lag_s, plus noise and drift.
// A band change is immediate, since it switches capacitance on the ring's nodes; a change
// of fine or prop_up goes through the lag.
// The oscillator has no frequency until it is first settled.
class Dco {
 public:
  Dco(const DcoTable& table, const Parameters& parameters);

  void settle(double time, const Codes& codes);
  void apply(double time, const Codes& codes);
  void set_offset(double time, double relative);
  void set_drift(double time, double hertz_per_second);
  void set_noise(double time, double hertz);
  void shift(double time, double seconds);  // positive moves edges earlier

  void advance(double time);
  double phase_at(double time) const;
  double frequency_at(double time) const;

  // First time up to limit at which the phase reaches a value, if no change comes first
  std::optional<double> reach(double phase, double limit) const;

  double now() const { return time_; }
  double phase() const { return phase_; }
  double frequency() const { return frequency_at(time_); }
  double target() const { return target_; }
  const Codes& codes() const { return codes_; }
  double code_frequency(const Codes& codes) const;

 private:
  const DcoTable& table_;
  std::array<double, 4> prop_cell_hz_;
  double lag_s_;
  double carry_kick_s_;

  Codes codes_;
  bool settled_ = false;
  double time_ = 0;
  double phase_ = 0;
  double target_ = 0;
  double lag_error_ = 0;
  double offset_ = 0;
  double drift_rate_ = 0;
  double drift_ = 0;
  double noise_ = 0;
};

}  // namespace gcmodel
