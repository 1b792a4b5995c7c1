// Event-driven loop
#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <optional>
#include <queue>
#include <random>
#include <vector>

#include "dco.h"
#include "dco_table.h"
#include "logic.h"
#include "noise.h"
#include "parameters.h"

namespace gcmodel {

// What the loop did in one reference cycle
struct Cycle {
  long index = 0;
  double reference_s = 0;  // the reference edge at the pin
  bool early = false;      // the decision sampled at this edge
  int band = 0;            // codes as registered at this edge
  int fine = 0;
  bool prop_up = false;
  int prop_w = 0;
  bool locked = false;
  bool cal_fail = false;
  bool range_limit = false;
  int state = -1;          // STATUS[7:4] as last read over the bus, -1 before the first read
  double phase_s = 0;      // the fb rising edge nearest the reference edge, minus the edge
  double output_s = 0;     // delay of the output against an ideal clock at N f_ref, at the ideal edge
  double reference_modulation_s = 0;  // the tones' share of the reference edge's delay
  double frequency_hz = 0; // oscillator frequency at the reference edge
};

// One loop: the oscillator, the divider, the detector and the logic, run edge by edge.
// Reference cycle k starts at its rising edge. The detector samples fb at the edge plus
// bbpd_offset_s, the retiming flop passes the decision on at the falling edge, and the
// logic registers it at the next rising edge, whose codes reach the oscillator
// code_delay_s later. The cycle's record is made at its falling edge.
class Loop {
 public:
  Loop(const Parameters& parameters, std::unique_ptr<Logic> logic, std::uint64_t seed = 1);

  // Noise covers the ring, the reference and the detector's aperture
  void set_noise(bool on);
  void set_reset(bool asserted);
  void set_enable(bool high);

  // Bus transfers, run over the reference cycles that they take (two when the bus is free)
  bool write(std::uint32_t address, std::uint32_t value);  // false when refused
  std::uint32_t read(std::uint32_t address);
  void set_status_polling(bool on);

  // Run whole cycles; stop early when until returns true. Returns the cycles run.
  void set_observer(std::function<void(const Cycle&)> observer);
  long run(long cycles, const std::function<bool(const Cycle&)>& until = nullptr);

  // Settle the oscillator at a band and code, with its next fb rising edge placed relative
  // to the next reference edge (negative is before it)
  void place(int band, int fine, double fb_rise_from_next_edge);

  // Stimuli, from the next reference edge
  void step_reference_phase(double seconds);  // positive delays the reference
  void add_reference_tone(double hertz, double amplitude_s);
  void set_frequency_offset(double relative);
  void set_frequency_drift(double hertz_per_second);
  void set_fb_duty(double fraction);
  void clear_fb_duty();

  // Give the logic these decisions in place of the detector's, after those already forced and
  // from the next reference edge on
  void force_decisions(bool early, long cycles);
  long forced_left() const { return static_cast<long>(forced_.size()); }

  // Drop (negative) or add (positive) fb pulses. The edges that remain keep their phase, and an
  // added pulse falls in the low part of an fb cycle, away from the detector's sample.
  void slip_fb(int pulses);

  std::uint32_t peek(std::uint32_t address) { return logic_->peek(address); }

  const Cycle& last_cycle() const { return record_; }
  const LogicOutputs& outputs() const { return outputs_; }
  double time() const { return dco_.now(); }
  long next_cycle() const { return next_cycle_; }
  int divide_ratio() const { return ratio_; }
  const Parameters& parameters() const { return parameters_; }
  const Dco& dco() const { return dco_; }

 private:
  enum class Kind { fb_rise, fb_fall, code, noise, output, decision, fall };

  struct Event {
    double time;
    Kind kind;
    long sequence;
    long generation;
    Codes codes;
    bool operator>(const Event& other) const {
      if (time != other.time) return time > other.time;
      if (kind != other.kind) return kind > other.kind;
      return sequence > other.sequence;
    }
  };

  struct Transfer {
    bool write = false;
    bool poll = false;
    std::uint32_t address = 0;
    std::uint32_t data = 0;
    bool error = false;
  };

  enum class BusPhase { idle, setup, access };

  void schedule(double time, Kind kind, const Codes& codes = {}, long generation = 0);
  bool step();
  double reference_edge(long cycle);
  double reference_modulation(long cycle) const;

  void on_rise(long cycle, double time);
  void on_decision();
  void on_fall();
  void on_divider(double time);
  void on_fb(const Event& event);
  void on_noise(const Event& event);

  bool fb_level_at(double time) const;
  bool fb_edge_near(double time, double half_width) const;
  double divider_target() const;
  double duty() const;

  void drive();
  void bus_start_next();
  void bus_drive();
  std::optional<Transfer> transfer(const Transfer& request);
  Codes codes_from(const LogicOutputs& outputs) const;

  Parameters parameters_;
  DcoTable table_;
  Dco dco_;
  std::unique_ptr<Logic> logic_;
  RingNoise ring_noise_;
  ReferenceJitter reference_jitter_;
  std::mt19937_64 aperture_random_;
  bool noise_ = false;
  long noise_generation_ = 0;

  LogicInputs inputs_;
  LogicOutputs outputs_;

  std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
  long sequence_ = 0;

  // Reference
  double period_;
  double start_;
  long next_cycle_ = 0;
  long jitter_cycle_ = -1;
  double jitter_ = 0;
  double step_s_ = 0;
  std::vector<std::pair<double, double>> tones_;
  double edge_ = 0;
  double edge_modulation_ = 0;
  bool early_ = false;
  bool retimed_ = false;

  // Divider and fb
  double count_start_ = 0;
  int ratio_ = 19;
  int pending_ratio_ = 19;
  bool waiting_rise_ = true;
  std::optional<double> duty_override_;
  bool fb_ = false;
  bool fb_before_history_ = false;
  long fb_generation_ = 0;
  std::deque<std::pair<double, bool>> fb_history_;
  std::deque<double> fb_rises_;
  int dropped_pulses_ = 0;

  // Forced decisions
  std::deque<bool> forced_;

  // Output phase against an ideal clock
  double output_s_ = 0;
  long output_cycle_ = 0;

  // Bus
  BusPhase bus_phase_ = BusPhase::idle;
  Transfer active_;
  std::deque<Transfer> requests_;
  std::optional<Transfer> finished_;
  bool polling_ = true;
  std::uint32_t status_ = 0;
  int state_ = -1;

  Cycle record_;
  bool recorded_ = false;
  std::function<void(const Cycle&)> observer_;
};

}  // namespace gcmodel
