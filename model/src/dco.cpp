// Oscillator phase
#include "dco.h"

#include <cmath>
#include <stdexcept>

namespace gcmodel {

Dco::Dco(const DcoTable& table, const Parameters& parameters)
    : table_(table),
      prop_cell_hz_(parameters.prop_cells()),
      lag_s_(parameters.lag_s),
      carry_kick_s_(parameters.carry_kick_s) {}

double Dco::code_frequency(const Codes& codes) const {
  double prop = 0;
  if (codes.prop_up)
    for (int cell = 0; cell < 4; ++cell)
      if (codes.prop_w >> cell & 1) prop += prop_cell_hz_[cell];
  return table_.frequency(codes.band, codes.fine) + prop;
}

double Dco::phase_at(double time) const {
  const double span = time - time_;
  double phase = phase_ + (target_ + noise_ + drift_) * span + 0.5 * drift_rate_ * span * span;
  if (lag_s_ > 0) phase -= lag_error_ * lag_s_ * std::expm1(-span / lag_s_);
  return phase;
}

double Dco::frequency_at(double time) const {
  const double span = time - time_;
  double hertz = target_ + noise_ + drift_ + drift_rate_ * span;
  if (lag_s_ > 0) hertz += lag_error_ * std::exp(-span / lag_s_);
  return hertz;
}

void Dco::advance(double time) {
  if (time < time_) throw std::logic_error("the oscillator was asked to go back in time");
  const double span = time - time_;
  phase_ = phase_at(time);
  if (lag_s_ > 0) lag_error_ *= std::exp(-span / lag_s_);
  drift_ += drift_rate_ * span;
  time_ = time;
  if (settled_ && !(frequency() > 0)) throw std::domain_error("the oscillator's frequency fell to zero");
}

std::optional<double> Dco::reach(double phase, double limit) const {
  if (phase <= phase_) return time_;
  if (phase_at(limit) < phase) return std::nullopt;

  // Newton steps kept inside a shrinking bracket
  double low = time_, high = limit;
  double time = time_ + (phase - phase_) / frequency();
  for (int step = 0; step < 100 && high - low > 1e-18; ++step) {
    if (!(time > low && time < high)) time = 0.5 * (low + high);
    const double error = phase_at(time) - phase;
    if (error < 0)
      low = time;
    else
      high = time;
    if (error == 0) return time;
    time -= error / frequency_at(time);
  }
  return high;
}

void Dco::settle(double time, const Codes& codes) {
  advance(time);
  codes_ = codes;
  target_ = code_frequency(codes) * (1 + offset_);
  lag_error_ = 0;
  settled_ = true;
}

void Dco::apply(double time, const Codes& codes) {
  advance(time);

  // Kick the phase when the DAC's top bit changes
  if ((codes.fine ^ codes_.fine) & 0x80) phase_ += carry_kick_s_ * frequency();

  // Switch the band at once, scaling what is left of the lag
  Codes moved = codes_;
  moved.band = codes.band;
  const double switched = code_frequency(moved) * (1 + offset_);
  lag_error_ *= switched / target_;
  target_ = switched;

  // Start the lag toward the new fine and proportional codes
  const double settled = code_frequency(codes) * (1 + offset_);
  if (lag_s_ > 0) lag_error_ += target_ - settled;
  target_ = settled;
  codes_ = codes;
}

void Dco::set_offset(double time, double relative) {
  advance(time);
  const double scale = (1 + relative) / (1 + offset_);
  target_ *= scale;
  lag_error_ *= scale;
  offset_ = relative;
}

void Dco::set_drift(double time, double hertz_per_second) {
  advance(time);
  drift_rate_ = hertz_per_second;
}

void Dco::set_noise(double time, double hertz) {
  advance(time);
  noise_ = hertz;
}

void Dco::shift(double time, double seconds) {
  advance(time);
  phase_ += seconds * frequency();
}

}  // namespace gcmodel
