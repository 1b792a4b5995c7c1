// Loop runs behind the commands
#include "runs.h"

#include <algorithm>
#include <cmath>
#include <optional>

#include "dco_table.h"
#include "jitter.h"

namespace gcmodel {

namespace {

constexpr int kResetCycles = 2;
constexpr int kSynchroniserCycles = 3;
constexpr long kWaitEntryLimit = 8;
constexpr int kAcquireGearFirst = 0;
constexpr double kJitterLow = 10e3;
constexpr double kJitterHigh = 30e6;

void require_write(Loop& loop, std::uint32_t address, std::uint32_t value, const char* name) {
  if (!loop.write(address, value)) throw RunError(std::string("the logic refused the write of ") + name);
}

struct Record {
  long lock_cycles = 0;
  bool held = true;
  std::vector<double> output;
  std::vector<double> input;
};

}  // namespace

Preset preset_for(const Parameters& parameters, int ndiv) {
  const DcoTable table(parameters.dco_points);
  const double target = ndiv * parameters.reference_hz;
  Preset preset;
  preset.band = table.nearest_band(target, 128);
  preset.fine = std::clamp(static_cast<int>(std::lround(table.code_for(preset.band, target))), 0, 255);
  preset.integral = static_cast<std::uint32_t>(preset.fine) << 10;
  return preset;
}

std::unique_ptr<Loop> start_loop(const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed,
                                 bool noise, int ndiv, const Gains& gains, int bias_wait) {
  auto loop = std::make_unique<Loop>(parameters, factory(), seed);
  loop->set_noise(noise);
  loop->set_reset(true);
  loop->run(kResetCycles);
  loop->set_reset(false);
  loop->run(kSynchroniserCycles);
  require_write(*loop, registers::kControl,
                registers::control(ndiv, gains.prop_w, bias_wait, gains.ki_track), "CONTROL");
  return loop;
}

long load_preset(Loop& loop, const Preset& preset, int gear) {
  loop.set_enable(true);
  require_write(loop, registers::kPreset, registers::preset(preset.band, preset.fine, gear), "PRESET");
  require_write(loop, registers::kPresetIntegral, preset.integral, "PRESET_INTEGRAL");
  require_write(loop, registers::kCommand, registers::kLoad, "COMMAND");
  return loop.last_cycle().index;
}

long load_preset_after_wait(Loop& loop, const Preset& preset, int gear, long short_by) {
  const auto waiting = [&loop] {
    return registers::status_state(loop.peek(registers::kStatus)) == static_cast<int>(State::bias_wait);
  };

  // Raise en and run into BIAS_WAIT
  loop.set_enable(true);
  loop.run(kWaitEntryLimit, [&waiting](const Cycle&) { return waiting(); });
  if (!waiting()) throw RunError("the logic did not enter BIAS_WAIT after en rose");
  const long last = loop.last_cycle().index + registers::kBiasWaitReset * registers::kBiasWaitUnit - 1;

  // Load during the wait and run toward its last cycle
  load_preset(loop, preset, gear);
  loop.run(last - short_by - loop.last_cycle().index);
  if (!waiting()) throw RunError("BIAS_WAIT ended before its last cycle");
  return last;
}

BiasResidual::BiasResidual(double wait, double late) {
  // A late residual of exactly zero is taken as one that has gone at once after the wait
  const bool decays =
      wait != 0 && (late == 0 || (std::signbit(late) == std::signbit(wait) && std::fabs(late) < std::fabs(wait)));
  held_ = !decays;
  start_ = decays || std::fabs(wait) >= std::fabs(late) ? wait : late;
  ratio_ = decays ? late / wait : 1;
}

double BiasResidual::at(double since_wait_s) const {
  if (held_ || since_wait_s <= 0) return start_;
  return start_ * std::pow(ratio_, since_wait_s / kBiasLateS);
}

namespace {

// Lock from the presets with fb placed half a period off, add the tones, settle, and record
// the output's time error and the tones' share of the reference once a cycle
Record locked_record(const Parameters& parameters, const LogicFactory& factory, const NoiseSettings& settings,
                     std::uint64_t seed, bool noise, const std::vector<double>& tone_hz, const Gains& gains,
                     const std::string& name, const Progress& progress) {
  const Preset preset = preset_for(parameters, parameters.ndiv);

  // Preset and lock
  auto loop = start_loop(parameters, factory, seed, noise, parameters.ndiv, gains);
  const long loaded = load_preset_after_wait(*loop, preset, kAcquireGearFirst);
  loop->place(preset.band, preset.fine, 0.5 * parameters.reference_period());
  loop->run(settings.lock_limit, [](const Cycle& cycle) { return cycle.locked; });
  if (!loop->last_cycle().locked)
    throw LockError("the " + name + " did not lock within " + std::to_string(settings.lock_limit) +
                   " cycles of the preset");
  Record record;
  record.lock_cycles = loop->last_cycle().index - loaded;
  if (progress) progress(name + " locked " + std::to_string(record.lock_cycles) + " cycles after the preset");

  // Add the tones and settle
  for (const double hertz : tone_hz) loop->add_reference_tone(hertz, settings.tone_amplitude_s);
  loop->run(settings.settle_cycles);

  // Record each cycle
  record.output.reserve(settings.cycles);
  record.input.reserve(settings.cycles);
  loop->set_observer([&record](const Cycle& cycle) {
    record.output.push_back(cycle.output_s);
    record.input.push_back(cycle.reference_modulation_s);
    record.held = record.held && cycle.locked;
  });
  if (progress) progress("recording " + std::to_string(settings.cycles) + " cycles of the " + name);
  loop->run(settings.cycles);
  loop->set_observer(nullptr);
  return record;
}

}  // namespace

RelockResult relock(const Parameters& parameters, const LogicFactory& factory, int ndiv, int phases,
                    long limit_cycles, std::uint64_t seed, const Progress& progress, const Gains& gains) {
  RelockResult result;
  result.preset = preset_for(parameters, ndiv);
  result.residual = BiasResidual(parameters.bias_residual_wait, parameters.bias_residual_late);
  const double period = parameters.reference_period();

  for (int phase = 0; phase < phases; ++phase) {
    // Load the presets, then place fb's edge at this phase of the reference. The logic holds the
    // load through BIAS_WAIT, so the phase has moved on at the wait's codes when the load is taken.
    auto loop = start_loop(parameters, factory, seed + phase, true, ndiv, gains);
    const long loaded = load_preset(*loop, result.preset, kAcquireGearFirst);
    const auto waiting = [&loop] {
      return registers::status_state(loop->peek(registers::kStatus)) == static_cast<int>(State::bias_wait);
    };
    if (!waiting()) throw RunError("the logic was not in BIAS_WAIT when it took the preset load");

    // Scale the whole DCO by the bias residual from the load on
    loop->set_frequency_offset(result.residual.at(0));
    loop->place(result.preset.band, result.preset.fine, period * phase / phases);

    // Run to lock, moving the residual on once a cycle from the wait's end
    std::optional<double> wait_end;
    loop->run(limit_cycles, [&](const Cycle& cycle) {
      if (!wait_end && !waiting()) wait_end = cycle.reference_s;
      if (wait_end && !result.residual.held())
        loop->set_frequency_offset(result.residual.at(loop->time() - *wait_end));
      return cycle.locked;
    });
    if (loop->last_cycle().locked) {
      result.cycles.push_back(loop->last_cycle().index - loaded);
    } else {
      result.cycles.push_back(-1);
      ++result.unlocked;
    }
    if (progress && (phase + 1) % 16 == 0)
      progress("relock phase " + std::to_string(phase + 1) + " of " + std::to_string(phases) + " done");
  }

  // Take the worst and the best, an unlocked phase counting as the limit
  result.worst_cycles = 0;
  result.best_cycles = limit_cycles;
  for (const long cycles : result.cycles) {
    const long counted = cycles < 0 ? limit_cycles : cycles;
    result.worst_cycles = std::max(result.worst_cycles, counted);
    result.best_cycles = std::min(result.best_cycles, counted);
  }
  return result;
}

ColdResult cold_start(const Parameters& parameters, const LogicFactory& factory, int ndiv, double offset,
                      long limit_cycles, std::uint64_t seed, const Progress& progress, const Gains& gains) {
  auto loop = start_loop(parameters, factory, seed, true, ndiv, gains);
  loop->set_frequency_offset(offset);

  // Raise en and run to lock or to a failed calibration
  loop->set_enable(true);
  const long enabled = loop->next_cycle();
  if (progress) progress("en high at cycle " + std::to_string(enabled) + ", running to lock");
  loop->run(limit_cycles, [](const Cycle& cycle) { return cycle.locked || cycle.cal_fail; });

  // Let the status read catch up with a held state
  ColdResult result;
  result.cal_fail = loop->last_cycle().cal_fail;
  if (result.cal_fail) loop->run(4);
  const Cycle& last = loop->last_cycle();
  result.locked = last.locked;
  result.cycles = last.index - enabled;
  result.band = last.band;
  result.fine = last.fine;
  result.state = last.state;
  return result;
}

NoiseResult noise_run(const Parameters& parameters, const LogicFactory& factory, const NoiseSettings& settings,
                      std::uint64_t seed, const Progress& progress, const Gains& gains) {
  if (settings.cycles < kDjLeastCycles)
    throw RunError("a noise run records at least " + std::to_string(kDjLeastCycles) + " cycles");
  NoiseResult result;
  result.tone_hz = tone_grid(settings.tone_low_hz, settings.tone_high_hz, settings.tones, parameters.reference_hz,
                             static_cast<std::size_t>(settings.cycles));
  const double sample_hz = parameters.reference_hz;

  // Record the noisy run, its noiseless twin, and the twin again without the tones
  Record noisy =
      locked_record(parameters, factory, settings, seed, true, result.tone_hz, gains, "noisy run", progress);
  Record twin =
      locked_record(parameters, factory, settings, seed, false, result.tone_hz, gains, "noiseless twin", progress);
  const Record quiet =
      locked_record(parameters, factory, settings, seed, false, {}, gains, "noiseless run without tones", progress);
  result.lock_cycles = noisy.lock_cycles;
  result.cycles = static_cast<long>(noisy.output.size());
  result.held = noisy.held;
  result.twin_held = twin.held && quiet.held;

  // Jitter transfer at each tone, then take the tones out of both toned records alike
  for (const double hertz : result.tone_hz) {
    const auto ratio = tone_amplitude(noisy.output, sample_hz, hertz) / tone_amplitude(noisy.input, sample_hz, hertz);
    result.gain.push_back(std::abs(ratio));
    remove_tone(noisy.output, sample_hz, hertz);
    remove_tone(twin.output, sample_hz, hertz);
  }
  result.bandwidth_hz = corner_frequency(result.tone_hz, result.gain);
  result.jitter = split_jitter(noisy.output, twin.output, sample_hz, kJitterLow, kJitterHigh);

  // Deterministic jitter and the largest spur from the record without tones
  result.dj_pp_s = worst_peak_to_peak(quiet.output, kDjSpan);
  result.spur = largest_tone(quiet.output, sample_hz, {});
  result.spur_dbc = sideband_dbc(parameters.ndiv * parameters.reference_hz, result.spur.amplitude_s);
  return result;
}

HoldResult hold_run(const Parameters& parameters, const LogicFactory& factory, long cycles, double offset,
                    std::uint64_t seed, const Progress& progress, const Gains& gains) {
  constexpr long kLockLimit = 4000;
  HoldResult result;
  const Preset preset = preset_for(parameters, parameters.ndiv);

  // Preset and lock
  auto loop = start_loop(parameters, factory, seed, true, parameters.ndiv, gains);
  const long loaded = load_preset_after_wait(*loop, preset, kAcquireGearFirst);
  loop->place(preset.band, preset.fine, 0.5 * parameters.reference_period());
  loop->run(kLockLimit, [](const Cycle& cycle) { return cycle.locked; });
  if (!loop->last_cycle().locked)
    throw LockError("the loop did not lock within " + std::to_string(kLockLimit) + " cycles of the preset");
  result.lock_cycles = loop->last_cycle().index - loaded;
  if (progress) progress("locked " + std::to_string(result.lock_cycles) + " cycles after the preset");

  // Count the falls of locked
  if (offset != 0) loop->set_frequency_offset(offset);
  bool was_locked = true;
  loop->set_observer([&](const Cycle& cycle) {
    if (was_locked && !cycle.locked) {
      if (result.losses == 0) result.first_loss = result.cycles;
      ++result.losses;
    }
    was_locked = cycle.locked;
    ++result.cycles;
  });
  loop->run(cycles);
  loop->set_observer(nullptr);
  return result;
}

std::vector<Cycle> step_run(const Parameters& parameters, const LogicFactory& factory, const StepSettings& settings) {
  // Skip the start-up wait as the transistor loop decks do, whose bias starts at its operating point
  auto loop = start_loop(parameters, factory, 1, false, parameters.ndiv, settings.gains, 0);
  load_preset(*loop, settings.preset, settings.gear);

  // Let the codes come out on the edge after the load, so that cycle 0 is the first decision. The given
  // decisions start at the load's edge, whose decision sets the proportional cell through cycle 0.
  for (const bool early : settings.decisions) loop->force_decisions(early, 1);
  loop->run(1);
  loop->place(settings.preset.band, settings.preset.fine, -settings.start_s);

  std::vector<Cycle> cycles;
  loop->set_observer([&cycles](const Cycle& cycle) { cycles.push_back(cycle); });
  if (settings.step_cycle < 0 || settings.step_cycle >= settings.cycles) {
    loop->run(settings.cycles);
    return cycles;
  }

  // Run up to the step, then move every later reference edge
  if (settings.step_cycle > 0) loop->run(settings.step_cycle);
  loop->step_reference_phase(settings.step_s);
  loop->run(settings.cycles - settings.step_cycle);
  return cycles;
}

}  // namespace gcmodel
