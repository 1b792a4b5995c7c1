// Event-driven loop
#include "loop.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <stdexcept>

namespace gcmodel {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr int kNoiseStepsPerCycle = 4;
constexpr std::size_t kFbHistory = 16;
constexpr std::size_t kFbRises = 8;
constexpr int kBusGuardCycles = 16;

// Give each noise its own generator, all from one seed
std::uint64_t stream_seed(std::uint64_t seed, std::uint32_t stream) {
  std::seed_seq sequence{static_cast<std::uint32_t>(seed), static_cast<std::uint32_t>(seed >> 32), stream};
  std::array<std::uint32_t, 2> words;
  sequence.generate(words.begin(), words.end());
  return static_cast<std::uint64_t>(words[0]) << 32 | words[1];
}

}  // namespace

Loop::Loop(const Parameters& parameters, std::unique_ptr<Logic> logic, std::uint64_t seed)
    : parameters_(parameters),
      table_(parameters.dco_points),
      dco_(table_, parameters_),
      logic_(std::move(logic)),
      ring_noise_(parameters.ring_cycle_jitter_s, parameters.ring_flicker_pn_100k_dbc,
                  parameters.reference_period() / kNoiseStepsPerCycle, stream_seed(seed, 1),
                  {parameters.bias_fm_white_hz2, parameters.bias_fm_decade_hz2}),
      reference_jitter_(parameters.ref_jitter_s, stream_seed(seed, 2)),
      aperture_random_(stream_seed(seed, 3)),
      period_(parameters.reference_period()),
      start_(parameters.reference_period()) {
  if (!logic_) throw std::invalid_argument("the loop needs a logic");

  // Start the oscillator at the logic's codes in reset
  drive();
  const Codes codes = codes_from(outputs_);
  dco_.settle(0, codes);
  ratio_ = pending_ratio_ = codes.divide_ratio();
  count_start_ = -0.5 * ratio_;
  schedule(start_, Kind::output);
}

Codes Loop::codes_from(const LogicOutputs& outputs) const {
  Codes codes;
  codes.band = outputs.band;
  codes.fine = outputs.fine;
  codes.prop_up = outputs.prop_up;
  codes.prop_w = outputs.prop_w;
  codes.msel = outputs.msel;
  codes.swallow = outputs.swallow;
  return codes;
}

void Loop::drive() {
  logic_->drive(inputs_);
  outputs_ = logic_->outputs();
}

void Loop::schedule(double time, Kind kind, const Codes& codes, long generation) {
  queue_.push(Event{time, kind, sequence_++, generation, codes});
}

// Reference edges

double Loop::reference_modulation(long cycle) const {
  double delay = 0;
  for (const auto& [hertz, amplitude] : tones_) delay += amplitude * std::sin(2 * kPi * hertz * period_ * cycle);
  return delay;
}

double Loop::reference_edge(long cycle) {
  if (jitter_cycle_ != cycle) {
    jitter_ = noise_ ? reference_jitter_.next() : 0.0;
    jitter_cycle_ = cycle;
  }
  return start_ + period_ * cycle + step_s_ + reference_modulation(cycle) + jitter_;
}

// Event loop

bool Loop::step() {
  const double rise = reference_edge(next_cycle_);
  if (rise < dco_.now()) throw std::logic_error("a reference edge fell before the present time");
  const bool from_queue = !queue_.empty() && queue_.top().time <= rise;
  const double next = from_queue ? queue_.top().time : rise;

  // Let the oscillator cross a divider threshold first
  if (const auto crossing = dco_.reach(divider_target(), next)) {
    dco_.advance(*crossing);
    on_divider(*crossing);
    return false;
  }
  dco_.advance(next);

  if (!from_queue) {
    on_rise(next_cycle_++, next);
    return false;
  }
  const Event event = queue_.top();
  queue_.pop();
  switch (event.kind) {
    case Kind::fb_rise:
    case Kind::fb_fall:
      on_fb(event);
      break;
    case Kind::code:
      dco_.apply(event.time, event.codes);
      pending_ratio_ = event.codes.divide_ratio();
      break;
    case Kind::noise:
      on_noise(event);
      break;
    case Kind::output:
      output_s_ = event.time - dco_.phase() / (ratio_ * parameters_.reference_hz);
      schedule(start_ + period_ * ++output_cycle_, Kind::output);
      break;
    case Kind::decision:
      on_decision();
      break;
    case Kind::fall:
      on_fall();
      return true;
  }
  return false;
}

long Loop::run(long cycles, const std::function<bool(const Cycle&)>& until) {
  long done = 0;
  while (done < cycles) {
    while (!step()) {
    }
    ++done;
    if (until && until(record_)) break;
  }
  return done;
}

void Loop::on_rise(long cycle, double time) {
  edge_ = time;
  edge_modulation_ = reference_modulation(cycle);

  // Clock the logic, sampling a bus access that ends on this edge
  const bool completing = bus_phase_ == BusPhase::access && outputs_.pready;
  if (completing && !active_.write) active_.data = outputs_.prdata;
  if (completing) active_.error = outputs_.pslverr;
  inputs_.clk_ref = true;
  drive();

  // Move the bus on, as a master clocked by the same edge
  if (bus_phase_ == BusPhase::setup) {
    bus_phase_ = BusPhase::access;
  } else if (completing) {
    if (active_.poll) {
      status_ = active_.data;
      state_ = registers::status_state(status_);
    } else {
      finished_ = active_;
    }
    bus_phase_ = BusPhase::idle;
  }
  if (bus_phase_ == BusPhase::idle) bus_start_next();
  bus_drive();
  drive();

  // Send the codes on and sample fb
  schedule(time + parameters_.code_delay_s, Kind::code, codes_from(outputs_));
  const double sample = time + parameters_.bbpd_offset_s;
  schedule(std::max(time, sample + 0.5 * parameters_.bbpd_aperture_s), Kind::decision);
  schedule(time + 0.5 * period_, Kind::fall);
}

void Loop::on_decision() {
  if (!forced_.empty()) {
    early_ = forced_.front();
    forced_.pop_front();
    return;
  }
  const double sample = edge_ + parameters_.bbpd_offset_s;
  early_ = fb_level_at(sample);
  const double half = 0.5 * parameters_.bbpd_aperture_s;
  if (noise_ && half > 0 && fb_edge_near(sample, half))
    early_ = std::bernoulli_distribution(0.5)(aperture_random_);
}

void Loop::on_fall() {
  inputs_.clk_ref = false;
  inputs_.early = early_;
  drive();

  // Record the cycle
  record_.index = next_cycle_ - 1;
  record_.reference_s = edge_;
  record_.early = early_;
  record_.band = outputs_.band;
  record_.fine = outputs_.fine;
  record_.prop_up = outputs_.prop_up;
  record_.prop_w = outputs_.prop_w;
  record_.locked = outputs_.locked;
  record_.cal_fail = outputs_.cal_fail;
  record_.range_limit = outputs_.range_limit;
  record_.state = state_;
  record_.output_s = output_s_;
  record_.reference_modulation_s = edge_modulation_;
  record_.frequency_hz = dco_.frequency_at(dco_.now());
  double nearest = NAN;
  for (const double rise : fb_rises_)
    if (std::isnan(nearest) || std::fabs(rise - edge_) < std::fabs(nearest - edge_)) nearest = rise;
  record_.phase_s = std::isnan(nearest) ? NAN : nearest - edge_;
  if (observer_) observer_(record_);
}

// Divider and fb

double Loop::duty() const { return duty_override_ ? *duty_override_ : parameters_.fb_high_fraction; }

double Loop::divider_target() const {
  return waiting_rise_ ? count_start_ + ratio_ : count_start_ + duty() * ratio_;
}

void Loop::on_divider(double time) {
  // A finished count raises fb; the new ratio takes effect at the next count
  const double delay = parameters_.divider_delay_s;
  if (waiting_rise_ && dropped_pulses_ > 0) {
    // Swallow this pulse and count on
    --dropped_pulses_;
    count_start_ += ratio_;
    ratio_ = pending_ratio_;
    return;
  }
  if (waiting_rise_) {
    count_start_ += ratio_;
    ratio_ = pending_ratio_;
    schedule(time + delay, Kind::fb_rise, {}, fb_generation_);
  } else {
    schedule(time + delay, Kind::fb_fall, {}, fb_generation_);
  }
  waiting_rise_ = !waiting_rise_;
}

void Loop::on_fb(const Event& event) {
  if (event.generation != fb_generation_) return;
  fb_ = event.kind == Kind::fb_rise;
  fb_history_.emplace_back(event.time, fb_);
  if (fb_history_.size() > kFbHistory) {
    fb_before_history_ = fb_history_.front().second;
    fb_history_.pop_front();
  }
  if (fb_) {
    fb_rises_.push_back(event.time);
    if (fb_rises_.size() > kFbRises) fb_rises_.pop_front();
  }
  inputs_.fb = fb_;
  drive();
}

bool Loop::fb_level_at(double time) const {
  for (auto entry = fb_history_.rbegin(); entry != fb_history_.rend(); ++entry)
    if (entry->first <= time) return entry->second;
  return fb_before_history_;
}

bool Loop::fb_edge_near(double time, double half_width) const {
  for (const auto& entry : fb_history_)
    if (std::fabs(entry.first - time) < half_width) return true;
  return false;
}

// Noise

void Loop::set_noise(bool on) {
  if (on == noise_) return;
  noise_ = on;
  ++noise_generation_;
  if (on) {
    const double step = ring_noise_.step();
    const double steps = std::floor((dco_.now() - start_) / step) + 1;
    schedule(start_ + steps * step, Kind::noise, {}, noise_generation_);
  } else {
    dco_.set_noise(dco_.now(), 0);
  }
}

void Loop::on_noise(const Event& event) {
  if (event.generation != noise_generation_) return;
  dco_.set_noise(event.time, ring_noise_.next(dco_.target()));
  schedule(event.time + ring_noise_.step(), Kind::noise, {}, noise_generation_);
}

// Pins and stimuli

void Loop::set_reset(bool asserted) {
  inputs_.rst_n = !asserted;
  if (asserted) {
    requests_.clear();
    bus_phase_ = BusPhase::idle;
    bus_drive();
  }
  drive();
}

void Loop::set_enable(bool high) {
  inputs_.en = high;
  drive();
}

void Loop::set_observer(std::function<void(const Cycle&)> observer) { observer_ = std::move(observer); }

void Loop::place(int band, int fine, double fb_rise_from_next_edge) {
  const double now = dco_.now();
  const double rise = reference_edge(next_cycle_) + fb_rise_from_next_edge;
  const double count_done = rise - parameters_.divider_delay_s;
  if (count_done <= now) throw std::invalid_argument("the placed fb edge would fall before the present time");

  // Settle the oscillator and restart the divider so that its count ends in time
  Codes codes = codes_from(outputs_);
  codes.band = band;
  codes.fine = fine;
  codes.prop_up = false;
  dco_.settle(now, codes);
  ratio_ = pending_ratio_ = codes.divide_ratio();
  count_start_ = dco_.phase_at(count_done) - ratio_;
  waiting_rise_ = true;

  // Drop fb edges still in flight and start from fb low
  ++fb_generation_;
  if (fb_) {
    fb_ = false;
    fb_history_.emplace_back(now, false);
    inputs_.fb = false;
    drive();
  }
}

void Loop::step_reference_phase(double seconds) {
  if (seconds <= -0.4 * period_) throw std::invalid_argument("a reference step must be later than -0.4 periods");
  step_s_ += seconds;
}

void Loop::add_reference_tone(double hertz, double amplitude_s) { tones_.emplace_back(hertz, amplitude_s); }

void Loop::set_frequency_offset(double relative) { dco_.set_offset(dco_.now(), relative); }

void Loop::set_frequency_drift(double hertz_per_second) { dco_.set_drift(dco_.now(), hertz_per_second); }

void Loop::set_fb_duty(double fraction) {
  if (!(fraction > 0 && fraction < 1)) throw std::invalid_argument("an fb duty must lie between 0 and 1");
  duty_override_ = fraction;
}

void Loop::clear_fb_duty() { duty_override_.reset(); }

void Loop::force_decisions(bool early, long cycles) {
  if (cycles < 0) throw std::invalid_argument("a forced run cannot be negative");
  forced_.insert(forced_.end(), static_cast<std::size_t>(cycles), early);
}

void Loop::slip_fb(int pulses) {
  if (pulses < 0) {
    dropped_pulses_ -= pulses;
    return;
  }
  if (pulses == 0) return;
  if (fb_rises_.empty()) throw std::logic_error("an fb pulse can only be added once fb runs");

  // Place each pulse from 0.65 to 0.8 of an fb cycle after a rise
  const double now = dco_.now();
  double rise = fb_rises_.back();
  while (rise + 0.65 * period_ <= now) rise += period_;
  for (int pulse = 0; pulse < pulses; ++pulse, rise += period_) {
    schedule(rise + 0.65 * period_, Kind::fb_rise, {}, fb_generation_);
    schedule(rise + 0.8 * period_, Kind::fb_fall, {}, fb_generation_);
  }
}

// Bus

void Loop::set_status_polling(bool on) { polling_ = on; }

void Loop::bus_start_next() {
  if (!requests_.empty()) {
    active_ = requests_.front();
    requests_.pop_front();
    bus_phase_ = BusPhase::setup;
  } else if (polling_ && inputs_.rst_n) {
    active_ = Transfer{};
    active_.poll = true;
    active_.address = registers::kStatus;
    bus_phase_ = BusPhase::setup;
  } else {
    bus_phase_ = BusPhase::idle;
  }
}

void Loop::bus_drive() {
  inputs_.psel = bus_phase_ != BusPhase::idle;
  inputs_.penable = bus_phase_ == BusPhase::access;
  inputs_.pwrite = inputs_.psel && active_.write;
  inputs_.paddr = inputs_.psel ? active_.address : 0;
  inputs_.pwdata = inputs_.psel && active_.write ? active_.data : 0;
}

std::optional<Loop::Transfer> Loop::transfer(const Transfer& request) {
  requests_.push_back(request);
  finished_.reset();

  // Start at once on a free bus, or in place of a status read still in its setup phase
  if (bus_phase_ == BusPhase::idle || (bus_phase_ == BusPhase::setup && active_.poll)) {
    bus_start_next();
    bus_drive();
    drive();
  }
  for (int cycle = 0; !finished_; ++cycle) {
    if (cycle == kBusGuardCycles) throw std::runtime_error("a bus transfer did not complete");
    run(1);
  }
  return finished_;
}

bool Loop::write(std::uint32_t address, std::uint32_t value) {
  Transfer request;
  request.write = true;
  request.address = address;
  request.data = value;
  return !transfer(request)->error;
}

std::uint32_t Loop::read(std::uint32_t address) {
  Transfer request;
  request.address = address;
  return transfer(request)->data;
}

}  // namespace gcmodel
