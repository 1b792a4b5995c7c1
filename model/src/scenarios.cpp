// Logic bench around the loop model
#include "scenarios.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <numeric>
#include <stdexcept>

#include "dco_table.h"

namespace gcmodel {

namespace {

// Rules of the logic
constexpr long kBiasWait = registers::kBiasWaitReset * registers::kBiasWaitUnit;
constexpr long kLockWindow = 64;
constexpr int kLockChanges = 4;
constexpr int kRunLimit = 6;
constexpr int kGearDwell = 16;
constexpr long kSettleWindow = 32;
constexpr int kSettleChanges = 3;
constexpr int kSlipLimit = 2;
constexpr long kTimeout = 512;
constexpr long kRailCycles = 256;
constexpr int kRailLow = 4;
constexpr int kRailHigh = 251;
constexpr int kBandTop = 63;
constexpr int kSearchTolerance = 12;

// en reaches the logic through a two-flop synchroniser
constexpr long kEnSyncCycles = 2;

// A decision made at one edge is registered at the next and acts at the one after
constexpr long kPipeline = 2;

// The slip watch reads the fb count through a two-flop synchroniser
constexpr long kSlipLatency = 3;
constexpr long kSlipFindCycles = 256;

// A tracking gear's window clears in the cycle after the gear starts, so a gear that dithers lasts its
// settle window and two cycles, and lock rises a lock window and two cycles into the last gear
constexpr long kTrackGearSpan = kSettleWindow + 2;
constexpr long kLockSpan = kLockWindow + 2;

// Limits of the runs
constexpr long kColdLimit = kBiasWait + 40000;
// Bias wait, band search, fine search, the adjacent band's fine search and ACQUIRE's timeout, with margin
constexpr long kCalFailLimit = kBiasWait + 8000;
constexpr long kRelockLimit = 2000;
constexpr long kHoldCycles = 256;
constexpr long kStepSettleCycles = 4096;
constexpr int kGearFirst = 0;
constexpr int kGearTrack = 4;

int code(State state) { return static_cast<int>(state); }

// BIAS_WAIT or either search
bool calibrating(const Step& step) {
  return step.state == code(State::band_search) || step.state == code(State::fine_search) ||
         step.state == code(State::bias_wait);
}

std::string format(const char* pattern, double first, double second = 0, double third = 0) {
  char line[256];
  std::snprintf(line, sizeof line, pattern, first, second, third);
  return line;
}

double target_hz(const Parameters& parameters, int ndiv) { return ndiv * parameters.reference_hz; }

// Mean oscillator frequency over a span of steps
double mean_frequency(const Harness& harness, long from, long cycles) {
  double sum = 0;
  for (long index = from; index < from + cycles; ++index) sum += harness.at(index).frequency_hz;
  return sum / cycles;
}

// Consecutive steps ending at index for which test holds
long run_back(const Harness& harness, long index, const std::function<bool(const Step&)>& test) {
  const long first = harness.trace().front().index;
  long count = 0;
  while (index - count >= first && test(harness.at(index - count))) ++count;
  return count;
}

// The ring scaled so that a band reaches the target at a code
Parameters ring_for_code(const Parameters& parameters, int ndiv, int band, int fine) {
  const DcoTable table(parameters.dco_points);
  return scaled_ring(parameters, target_hz(parameters, ndiv) / table.frequency(band, fine));
}

// Queue alternating runs of forced decisions, the first of value first. A decision of the other
// value goes first when the last one matched, so that the first run has exactly its length.
// Returns the cycle of the first run's first decision.
long force_runs(Harness& harness, bool first, const std::vector<long>& runs) {
  long start = harness.next();
  if (harness.last().early == first) {
    harness.loop().force_decisions(!first, 1);
    ++start;
  }
  bool early = first;
  for (const long length : runs) {
    harness.loop().force_decisions(early, length);
    early = !early;
  }
  return start;
}

std::vector<long> repeated(long length, long count) { return std::vector<long>(count, length); }

struct Locked {
  std::unique_ptr<Harness> harness;
  long start = 0;  // first step in TRACK
  long lock = -1;  // first locked step
};

// Presets in TRACK at the target's code, fb placed at the detector's sample point, noise off.
// Alternating decisions over the first count window make it exactly quiet, so lock rises at the
// window's end.
Locked preset_in_lock(const Parameters& typed, const LogicFactory& factory, int ndiv, bool wait_lock,
                      int gear = kGearTrack, const Gains& gains = {}) {
  // Scale the ring so that the target sits at code 96, where no carry kick moves the phase
  const int band = preset_for(typed, ndiv).band;
  const Parameters parameters = ring_for_code(typed, ndiv, band, 96);
  Locked result;
  result.harness = std::make_unique<Harness>(parameters, factory, 1, false, ndiv, gains);
  Harness& harness = *result.harness;
  const DcoTable table(parameters.dco_points);
  Preset preset{band, 96, 96 << 10};

  // Take off the mean of the tracking weight's cells, on for half the cycles
  const auto cells = parameters.prop_cells();
  double weight_hz = 0;
  for (std::size_t cell = 0; cell < cells.size(); ++cell)
    if (gains.prop_w >> cell & 1) weight_hz += cells[cell];
  const double wanted = table.code_for(band, target_hz(parameters, ndiv) - 0.5 * weight_hz);
  preset.integral = static_cast<std::uint32_t>(std::lround(wanted * 1024));
  // The lock count opens on the edge before the load, so give that cycle its fb rise as in lock
  const long loaded = load_preset_after_wait(harness.loop(), preset, gear, 1);
  harness.loop().place(preset.band, preset.fine, 0.25 * parameters.reference_period());
  harness.run(1);
  harness.loop().place(preset.band, preset.fine, parameters.bbpd_offset_s);
  const int entered = code(gear == kGearTrack ? State::track : State::acquire);
  harness.run_until([entered](const Step& step) { return step.state == entered; }, 8);
  result.start = harness.find(loaded, [entered](const Step& step) { return step.state == entered; });
  if (result.start < 0) throw RunError(format("a preset into gear %.0f did not start its state", gear));
  if (wait_lock) {
    force_runs(harness, !harness.last().early, repeated(1, kLockWindow + 8));
    if (!harness.run_until([](const Step& step) { return step.locked; }, kLockWindow + 8))
      throw RunError("the loop preset in lock did not raise locked");
    result.lock = harness.last().index;
    harness.run(harness.loop().forced_left());
  }
  return result;
}

// Cold start

void cold_start_case(int ndiv, const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed,
                     Checks& checks) {
  Harness harness(parameters, factory, seed, true, ndiv);
  const double target = target_hz(parameters, ndiv);
  const long enabled = harness.next();
  harness.loop().set_enable(true);
  harness.run_until([](const Step& step) { return step.locked || step.cal_fail; }, kColdLimit);
  const Step& end = harness.last();
  if (!checks.expect(end.locked && !end.cal_fail,
                     format("no lock within %.0f cycles of en (cal_fail %.0f)", kColdLimit, end.cal_fail)))
    return;
  checks.note(format("locked %.0f cycles (%.1f us) after en, band %.0f", end.index - enabled,
                     (end.index - enabled) * parameters.reference_period() * 1e6, end.band));

  // Check the bias wait, the band nearest the target and the fine search's start
  long waited = 0;
  for (const Step& step : harness.trace()) waited += step.state == code(State::bias_wait);
  checks.expect(waited == kBiasWait, format("BIAS_WAIT lasted %.0f cycles, not %.0f", waited, kBiasWait));
  const DcoTable table(parameters.dco_points);
  const int nearest = table.nearest_band(target, 128);
  const long acquire = harness.find(enabled, [](const Step& step) { return step.state == code(State::acquire); });
  checks.expect(acquire >= 0, "ACQUIRE never entered");
  if (acquire < 0) return;
  const Step& searched = harness.at(acquire);
  const double wanted = table.code_for(searched.band, target);
  checks.note(format("search left band %.0f code %.0f, the target at code %.1f", searched.band, searched.fine, wanted));
  checks.expect(std::abs(searched.band - nearest) <= 1,
                format("band %.0f is not the nearest band %.0f or its neighbour", searched.band, nearest));
  checks.expect(std::fabs(searched.fine - wanted) <= kSearchTolerance,
                format("the fine search left code %.0f, %.1f LSB from the target", searched.fine,
                       searched.fine - wanted));

  // Hold lock at the target's frequency
  const long locked = harness.last().index;
  harness.run(kHoldCycles);
  const long dropped = harness.find(locked, [](const Step& step) { return !step.locked; });
  checks.expect(dropped < 0, format("lock fell %.0f cycles after it rose", dropped - locked));
  const double error = mean_frequency(harness, locked + 1, kHoldCycles) / target - 1;
  checks.expect(std::fabs(error) < 1e-3, format("mean frequency in lock %+.3f %% from N f_ref", error * 100));
}

// A bias still settling

// The whole DCO current, so its gain and centre alike, starts low at the band search and recovers
// exponentially. The offset is held from en on, then stepped once a reference cycle.
void settling_bias_run(int ndiv, const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed,
                       Checks& checks) {
  constexpr double kStartOffset = -0.003;
  constexpr double kRecoveryS = 13e-6;
  const double target = target_hz(parameters, ndiv);
  const double period = parameters.reference_period();
  Harness harness(parameters, factory, seed, true, ndiv);
  Loop& loop = harness.loop();
  const long enabled = harness.next();
  loop.set_frequency_offset(kStartOffset);
  loop.set_enable(true);

  // Run cycle by cycle, recovering from the first cycle in BAND_SEARCH
  long search = -1;
  double offset = kStartOffset;
  const auto run_settling = [&](long limit, const std::function<bool(const Step&)>& done) {
    for (long cycle = 0; cycle < limit; ++cycle) {
      harness.run(1);
      const Step& step = harness.last();
      if (search < 0 && step.state == code(State::band_search)) search = step.index;
      if (search >= 0) {
        offset = kStartOffset * std::exp(-(harness.next() - search) * period / kRecoveryS);
        loop.set_frequency_offset(offset);
      }
      if (done && done(step)) return true;
    }
    return false;
  };
  run_settling(kColdLimit, [](const Step& step) { return step.locked || step.cal_fail; });
  const Step end = harness.last();
  const std::string where = format("N %.0f", ndiv);
  if (!checks.expect(search >= 0, where + ": BAND_SEARCH never started")) return;
  checks.note(where + format(": BAND_SEARCH %.0f cycles after en, the DCO %.2f %% slow", search - enabled,
                             -kStartOffset * 100));
  if (!checks.expect(end.locked && !end.cal_fail && end.state == code(State::track),
                     where + format(": no lock in TRACK within %.0f cycles of en (cal_fail %.0f, state %.0f)",
                                    kColdLimit, end.cal_fail, end.state)))
    return;
  const long acquire = harness.find(search, [](const Step& step) { return step.state == code(State::acquire); });
  const double wanted = DcoTable(parameters.dco_points).code_for(harness.at(acquire).band, target);
  checks.note(where + format(": search left band %.0f code %.0f %.0f cycles after en", harness.at(acquire).band,
                             harness.at(acquire).fine, acquire - enabled) +
              format(", the settled target at code %.1f", wanted));
  long searches = 0;
  for (long index = search; index <= end.index; ++index)
    searches += harness.at(index).state == code(State::band_search) &&
                harness.at(index - 1).state != code(State::band_search);
  checks.note(where + format(": locked %.0f cycles after en (%.1f us) after %.0f band search", end.index - enabled,
                             (end.index - enabled) * period * 1e6, searches) +
              (searches == 1 ? "" : "es") + format(", the DCO then %.4f %% slow", -offset * 100));

  // Hold lock while the rest of the offset recovers
  run_settling(kHoldCycles, nullptr);
  const Step& held = harness.last();
  checks.expect(harness.find(end.index, [](const Step& step) { return !step.locked; }) < 0,
                where + ": lock fell while the bias recovered");
  checks.expect(held.state == code(State::track) && !held.cal_fail,
                where + format(": state %.0f and cal_fail %.0f after the hold, not TRACK without cal_fail",
                               held.state, held.cal_fail));
  const double error = mean_frequency(harness, end.index + 1, kHoldCycles) / target - 1;
  checks.note(where + format(": final band %.0f code %.0f, mean frequency in lock %+.4f %% from N f_ref", held.band,
                             held.fine, error * 100));
  checks.expect(std::fabs(error) < 1e-3, where + format(": mean frequency in lock %+.3f %% from N f_ref", error * 100));
}

void settling_bias_case(const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed,
                        Checks& checks) {
  for (const int ndiv : {13, 19}) settling_bias_run(ndiv, parameters, factory, seed, checks);
}

// Relock from presets

void relock_case(const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed, Checks& checks) {
  constexpr int kPhases = 16;
  const long budget = std::lround(10e-6 * parameters.reference_hz);
  for (const int ndiv : {13, 19}) {
    const Preset preset = preset_for(parameters, ndiv);
    long worst = 0;
    for (int phase = 0; phase < kPhases; ++phase) {
      Harness harness(parameters, factory, seed + phase, true, ndiv);
      const long loaded = harness.preset(preset, kGearFirst);
      harness.loop().place(preset.band, preset.fine, parameters.reference_period() * phase / kPhases);
      const bool locked = harness.run_until([](const Step& step) { return step.locked; }, kRelockLimit);
      const std::string where = format("N %.0f, start phase %.0f/16", ndiv, phase);
      if (!checks.expect(locked, where + ": no lock within 2000 cycles of the preset")) continue;
      const long cycles = harness.last().index - loaded;
      worst = std::max(worst, cycles);
      checks.expect(cycles <= budget, where + format(": relock took %.0f cycles, over %.0f", cycles, budget));
      checks.expect(harness.find(loaded + 1, calibrating) < 0, where + ": a preset went through a search");
      const long rose = harness.last().index;
      harness.run(kHoldCycles);
      checks.expect(harness.find(rose, [](const Step& step) { return !step.locked; }) < 0,
                    where + ": lock fell within 256 cycles of rising");
    }
    checks.note(format("N %.0f: slowest relock of 16 start phases %.0f cycles (%.2f us)", ndiv, worst,
                       worst * parameters.reference_period() * 1e6));
  }

  // Preset straight into TRACK
  Harness harness(parameters, factory, seed, true, parameters.ndiv);
  const Preset preset = preset_for(parameters, parameters.ndiv);
  const long loaded = harness.preset(preset, kGearTrack);
  harness.loop().place(preset.band, preset.fine, parameters.bbpd_offset_s + 50e-12);
  const bool locked = harness.run_until([](const Step& step) { return step.locked; }, kRelockLimit);
  checks.expect(locked, "a preset into TRACK did not lock");
  checks.expect(harness.find(loaded, [](const Step& step) { return step.state == code(State::acquire); }) < 0,
                "a preset into TRACK passed through ACQUIRE");
  if (locked) checks.note(format("preset into TRACK locked after %.0f cycles", harness.last().index - loaded));
}

// Lock from the presets with noise on, then hold it a while
bool lock_from_presets(Harness& harness, const Parameters& parameters, Checks& checks) {
  const Preset preset = preset_for(parameters, parameters.ndiv);
  harness.preset(preset, kGearFirst);
  harness.loop().place(preset.band, preset.fine, 0.5 * parameters.reference_period());
  if (!checks.expect(harness.run_until([](const Step& step) { return step.locked; }, kRelockLimit),
                     "no lock from the presets"))
    return false;
  harness.run(kHoldCycles);
  return true;
}

// A small frequency step, tracked

void track_step_case(const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed, Checks& checks) {
  Harness harness(parameters, factory, seed, true, parameters.ndiv);
  if (!lock_from_presets(harness, parameters, checks)) return;
  const double before = harness.loop().read(registers::kIntegral) / 1024.0;

  // Step the ring 1 LSB fast, inside the pull-in of an eighth and Ki 1/256 LSB: the integral follows
  // without a slip. A step of e LSB takes about e^2 / (2 w Ki) cycles, where w is half the weight, so
  // 1 LSB takes about 2,000 cycles at the reset gains.
  constexpr double kStepLsb = 1;
  const int band = harness.last().band;
  const long stepped = harness.next();
  harness.loop().set_frequency_offset(kStepLsb * lsb_fraction(parameters, band));
  harness.run(kStepSettleCycles);
  checks.expect(harness.find(stepped, [](const Step& step) { return !step.locked; }) < 0,
                "a 4 LSB step dropped lock");
  const double after = harness.loop().read(registers::kIntegral) / 1024.0;
  checks.note(format("the integral moved %+.2f LSB for a %+.0f LSB step", after - before, -kStepLsb));
  checks.expect(std::fabs(after - before + kStepLsb) < 0.5,
                format("the integral moved %+.2f LSB for a %+.0f LSB step", after - before, -kStepLsb));
}

// A large frequency step: cycle slips drop lock

void slip_loss_case(const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed, Checks& checks) {
  constexpr double kOffset = 0.01;
  for (const double offset : {kOffset, -kOffset}) {
    Harness harness(parameters, factory, seed, true, parameters.ndiv);
    if (!lock_from_presets(harness, parameters, checks)) return;

    // Two slips at 1 % take 200 reference cycles, and up to a quarter more while the integral pulls
    // against the error, so the rule is stated as 256 cycles
    const long stepped = harness.next();
    harness.loop().set_frequency_offset(offset);
    const long bound = kSlipFindCycles;
    const bool fell = harness.run_until([](const Step& step) { return !step.locked; }, 2 * bound);
    const std::string what = format("a %+.0f %% step", offset * 100);
    if (!checks.expect(fell, what + format(" did not drop lock within %.0f cycles", 2 * bound))) continue;
    const long drop = harness.last().index;
    checks.note(what + format(": lock fell %.0f cycles after the step", drop - stepped));
    checks.expect(drop - stepped <= bound, what + format(" dropped lock after %.0f cycles, over %.0f", drop - stepped,
                                                          bound));
    checks.expect(harness.last().state == code(State::acquire), what + ": loss of lock did not return to ACQUIRE");

    // Relock, through the band search if the last gear cannot pull the step in
    harness.run_until([](const Step& step) { return step.locked; }, kColdLimit);
    if (!checks.expect(harness.last().locked, what + ": no relock")) continue;
    const long rose = harness.last().index;
    checks.note(what + format(": locked again %.0f cycles after the loss", rose - drop));
    harness.run(kHoldCycles);
    const double error = mean_frequency(harness, rose + 1, kHoldCycles) / target_hz(parameters, parameters.ndiv) - 1;
    checks.expect(std::fabs(error) < 1e-3, what + format(": mean frequency after relock %+.3f %% from N f_ref",
                                                         error * 100));
  }
}

// Slow drift to a rail

struct RailRun {
  bool tripped = false;
  long trip = -1;
  long run = 0;
  int band_before = 0;
};

// Lock from presets near a rail, drift toward it and run to the rail's trip
RailRun drift_to_rail(Harness& harness, const Parameters& parameters, const Preset& preset, bool high,
                      Checks& checks) {
  RailRun result;
  harness.preset(preset, kGearFirst);
  harness.loop().place(preset.band, preset.fine, 0.5 * parameters.reference_period());
  if (!checks.expect(harness.run_until([](const Step& step) { return step.locked; }, kRelockLimit),
                     "no lock from the presets"))
    return result;
  harness.run(kHoldCycles);
  result.band_before = harness.last().band;

  // Drift at a quarter of the last tracking gear's integral slew, 1/1024 LSB a cycle at the reset gains
  const DcoTable table(parameters.dco_points);
  const double lsb_hz = (table.frequency(preset.band, 255) - table.frequency(preset.band, 0)) / 255;
  const double slew_lsb = 1.0 / (32 << registers::kKiTrackReset);
  const double rate = 0.25 * slew_lsb * lsb_hz * parameters.reference_hz;
  const long start = harness.next();
  harness.loop().set_frequency_drift(high ? -rate : rate);
  result.tripped = harness.run_until(
      [](const Step& step) { return step.state != code(State::track) || step.range_limit; }, 20000);
  if (!checks.expect(result.tripped, "the rail did not trip within 20000 cycles of drift")) return result;
  result.trip = harness.last().index;
  result.run = run_back(harness, result.trip - 1, [high](const Step& step) {
    return step.locked && (high ? step.fine >= kRailHigh : step.fine <= kRailLow);
  });
  checks.note(format("tripped %.0f cycles into the drift, after %.0f cycles at the rail", result.trip - start,
                     result.run));
  checks.expect(result.run == kRailCycles,
                format("the rail tripped after %.0f locked cycles within 4 LSB of it, not 256", result.run));
  return result;
}

void rail_case(bool high, const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed,
               Checks& checks) {
  const int ndiv = parameters.ndiv;
  const int band = preset_for(parameters, ndiv).band;
  const int start_code = high ? 245 : 10;
  const Parameters ring = ring_for_code(parameters, ndiv, band, start_code);
  Harness harness(ring, factory, seed, true, ndiv);
  const Preset preset{band, start_code, static_cast<std::uint32_t>(start_code) << 10};
  const RailRun rail = drift_to_rail(harness, ring, preset, high, checks);
  if (!rail.tripped) return;

  // Step the band the rail's way and lock there
  checks.expect(harness.last().state == code(State::fine_search) && !harness.last().locked,
                "the rail did not start FINE_SEARCH");
  harness.run_until([](const Step& step) { return step.locked; }, 8000);
  const long moved = harness.find(rail.trip, [&](const Step& step) { return step.band != rail.band_before; });
  const int wanted = rail.band_before + (high ? 1 : -1);
  checks.expect(moved >= 0 && harness.at(moved).band == wanted,
                format("the band went from %.0f to %.0f, not %.0f", rail.band_before,
                       moved >= 0 ? harness.at(moved).band : rail.band_before, wanted));
  checks.expect(harness.last().locked, "no lock in the next band within 8000 cycles");
  checks.expect(harness.last().band == wanted, format("locked in band %.0f, not %.0f", harness.last().band, wanted));
  checks.expect(!harness.last().range_limit, "range_limit set away from an end band");
}

void range_limit_case(bool high, const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed,
                      Checks& checks) {
  const int ndiv = high ? 19 : 13;
  const int band = high ? kBandTop : 0;
  const int start_code = high ? 245 : 10;
  const Parameters ring = ring_for_code(parameters, ndiv, band, start_code);
  Harness harness(ring, factory, seed, true, ndiv);
  const Preset preset{band, start_code, static_cast<std::uint32_t>(start_code) << 10};
  const RailRun rail = drift_to_rail(harness, ring, preset, high, checks);
  if (!rail.tripped) return;

  // Flag the end of the range and keep tracking
  const Step& trip = harness.last();
  checks.expect(trip.range_limit, "range_limit not set at the end band's rail");
  checks.expect(trip.locked && trip.state == code(State::track) && trip.band == band,
                format("the end band's rail left TRACK or band %.0f (state %.0f, band %.0f)", band, trip.state,
                       trip.band));
  harness.loop().set_frequency_drift(0);
  const long stopped = harness.last().index;
  harness.run(2 * kHoldCycles);
  checks.expect(harness.find(stopped, [](const Step& step) { return !step.locked || !step.range_limit; }) < 0,
                "lock or range_limit fell while tracking at the end band");
}

// Wrong presets

void wrong_preset_case(double offset, const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed,
                       Checks& checks) {
  const int ndiv = parameters.ndiv;
  const double target = target_hz(parameters, ndiv);
  Harness harness(parameters, factory, seed, true, ndiv);
  harness.loop().set_frequency_offset(offset);
  const Preset preset = preset_for(parameters, ndiv);
  const long loaded = harness.preset(preset, kGearFirst);
  harness.loop().place(preset.band, preset.fine, 0.5 * parameters.reference_period());
  harness.run_until([](const Step& step) { return step.locked; }, kColdLimit);

  const long search = harness.find(loaded, [](const Step& step) { return step.state == code(State::band_search); });
  const long locked = harness.find(loaded, [](const Step& step) { return step.locked; });
  checks.expect(search >= 0, "BAND_SEARCH never started");
  checks.expect(locked >= 0, "no lock after the band search");
  if (search < 0 || locked < 0) return;
  const Step& before = harness.at(search - 1);
  checks.note(format("BAND_SEARCH %.0f cycles after the preset (from state %.0f), locked after %.0f", search - loaded,
                     before.state, locked - loaded));
  checks.expect(locked > search, "locked rose on the wrong frequency before the band search");
  harness.run(64);
  const double error = mean_frequency(harness, locked + 1, 64) / target - 1;
  checks.expect(std::fabs(error) < 1e-3, format("mean frequency in lock %+.3f %% from N f_ref", error * 100));
}

// Calibration that cannot succeed

// The end band's outer code short of the target by a ratio, below 1 at the top and above 1 at the bottom
void cal_fail_case(bool high, double ratio, const Parameters& parameters, const LogicFactory& factory,
                   std::uint64_t seed, Checks& checks) {
  const int ndiv = high ? 19 : 13;
  const DcoTable table(parameters.dco_points);
  const double target = target_hz(parameters, ndiv);
  const double factor = ratio * target / (high ? table.frequency(kBandTop, 255) : table.frequency(0, 0));
  const Parameters ring = scaled_ring(parameters, factor);
  Harness harness(ring, factory, seed, true, ndiv);
  const long enabled = harness.next();
  harness.loop().set_enable(true);
  harness.run_until([](const Step& step) { return step.locked || step.cal_fail; }, kColdLimit);
  const Step end = harness.last();
  if (!checks.expect(end.cal_fail && !end.locked, format("no cal_fail within %.0f cycles (locked %.0f)", kColdLimit,
                                                         end.locked)))
    return;
  checks.expect(end.index - enabled <= kCalFailLimit,
                format("cal_fail came %.0f cycles after en, over %.0f", end.index - enabled, kCalFailLimit));
  checks.note(format("cal_fail %.0f cycles after en, band %.0f, code %.0f", end.index - enabled, end.band, end.fine));
  checks.expect(end.band == (high ? kBandTop : 0), format("cal_fail in band %.0f, not the end band", end.band));
  checks.expect(end.state == code(State::hold), format("cal_fail in state %.0f, not HOLD", end.state));

  // Hold the codes
  harness.run(4 * kHoldCycles);
  checks.expect(harness.find(end.index, [&](const Step& step) {
    return step.state != code(State::hold) || step.band != end.band || step.fine != end.fine || step.locked ||
           !step.cal_fail;
  }) < 0, "HOLD let its state, codes or flags move");

  // Clear with en low
  harness.loop().set_enable(false);
  harness.run(kEnSyncCycles + 2);
  checks.expect(!harness.last().cal_fail && harness.last().state == code(State::reset),
                "en low did not clear cal_fail and return to RESET");
}

// Lock count at its boundaries

void lock_count_case(const Parameters& parameters, const LogicFactory& factory, std::uint64_t, Checks& checks) {
  const int ndiv = parameters.ndiv;
  for (const int slip : {0, -1, 1, -2, 2}) {
    Locked locked = preset_in_lock(parameters, factory, ndiv, false);
    Harness& harness = *locked.harness;
    force_runs(harness, !harness.last().early, repeated(1, kLockWindow + 8));
    harness.run(16);
    harness.loop().slip_fb(slip);
    harness.run_until([](const Step& step) { return step.locked || step.state == code(State::band_search); },
                      kLockWindow);
    const Step& end = harness.last();

    // Check that fb kept clear of the reference edge, so the count is exactly 64 plus the slip
    double low = 1, high = -1;
    for (long index = locked.start; index <= end.index; ++index) {
      const double phase = harness.at(index).phase_s;
      if (std::fabs(phase) > 0.5 * parameters.reference_period()) continue;
      low = std::min(low, phase);
      high = std::max(high, phase);
    }
    checks.expect(low > 30e-12 && high < 0.5 * parameters.reference_period(),
                  format("fb came within %.0f ps of the reference edge, so the count is not certain", low * 1e12));
    const int count = kLockWindow + slip;
    const std::string what = format("a lock count of %.0f", count);
    const char* outcome = end.locked ? "locked" : (end.state == code(State::band_search) ? "BAND_SEARCH" : "neither");
    checks.note(format("lock count %.0f: ", count) + outcome + format(" %.0f cycles into TRACK", end.index - locked.start));
    if (std::abs(slip) <= 1)
      checks.expect(end.locked, what + " did not lock");
    else
      checks.expect(!end.locked && end.state == code(State::band_search), what + " did not start BAND_SEARCH");
    checks.expect(end.index - locked.start == kLockWindow + kPipeline,
                  what + format(" acted %.0f cycles into TRACK, not at the window's end (%.0f)",
                                end.index - locked.start, kLockWindow + kPipeline));
  }
}

// Cycle slips in lock at their boundary

void slip_case(const Parameters& parameters, const LogicFactory& factory, std::uint64_t, Checks& checks) {
  const int ndiv = parameters.ndiv;
  for (const int slip : {-1, 1, -kSlipLimit, kSlipLimit}) {
    Locked locked = preset_in_lock(parameters, factory, ndiv, true);
    Harness& harness = *locked.harness;
    const long slipped = harness.next();
    harness.loop().slip_fb(slip);
    harness.run(3 * kLockWindow);
    const long fell = harness.find(slipped, [](const Step& step) { return !step.locked; });
    const std::string what = format("in lock, %.0f fb pulses ", std::abs(slip)) + (slip < 0 ? "dropped" : "added");
    if (std::abs(slip) < kSlipLimit) {
      checks.expect(fell < 0, what + " dropped lock");
      continue;
    }
    checks.expect(fell >= 0 && fell - slipped <= std::abs(slip) + kSlipLatency + kPipeline,
                  what + format(" did not drop lock within %.0f cycles", std::abs(slip) + kSlipLatency + kPipeline));
    if (fell < 0) continue;
    checks.note(what + format(": lock fell %.0f cycles later", fell - slipped));
    checks.expect(harness.at(fell).state == code(State::acquire), what + " did not return to ACQUIRE");
  }

  // The watch is armed only while locked: slips in ACQUIRE change nothing
  Locked acquiring = preset_in_lock(parameters, factory, ndiv, false, kGearTrack - 1);
  Harness& harness = *acquiring.harness;
  force_runs(harness, !harness.last().early, repeated(1, 8));
  harness.loop().slip_fb(2 * kSlipLimit);
  harness.run(harness.loop().forced_left());
  checks.expect(harness.find(acquiring.start, [](const Step& step) { return step.state != code(State::acquire); }) < 0,
                "slips before lock left ACQUIRE");
}

// Change-count lock detector at its boundary

void lock_changes_case(const Parameters& parameters, const LogicFactory& factory, std::uint64_t, Checks& checks) {
  const int ndiv = parameters.ndiv;

  // A run that clears the window, then the changes: lock rises with the fourth change in a window
  for (const int changes : {kLockChanges - 1, kLockChanges}) {
    Locked locked = preset_in_lock(parameters, factory, ndiv, false);
    Harness& harness = *locked.harness;
    const long flush = 2 * kLockWindow;
    std::vector<long> runs{flush};
    const std::vector<long> singles = repeated(1, changes - 1);
    runs.insert(runs.end(), singles.begin(), singles.end());
    runs.push_back(kLockWindow);
    const long first = force_runs(harness, true, runs);
    harness.run(harness.loop().forced_left());
    const long rose = harness.find(locked.start, [](const Step& step) { return step.locked; });
    const long last_change = first + flush + changes - 1;
    const std::string what = format("%.0f changes in a window", changes);
    if (changes < kLockChanges) {
      checks.expect(rose < 0, what + " raised locked");
    } else {
      checks.expect(rose == last_change + kPipeline,
                    what + format(" raised locked %.0f cycles after the last change, not %.0f", rose - last_change,
                                  kPipeline));
    }
  }

  // Runs of 21 hold three changes in any window and never lock
  const long slow = (kLockWindow - 1) / (kLockChanges - 1);
  Locked slewing = preset_in_lock(parameters, factory, ndiv, false);
  Harness& harness = *slewing.harness;
  std::vector<long> runs{2 * kLockWindow};
  const std::vector<long> slow_runs = repeated(slow, 20);
  runs.insert(runs.end(), slow_runs.begin(), slow_runs.end());
  force_runs(harness, true, runs);
  harness.run(harness.loop().forced_left());
  checks.expect(harness.find(slewing.start, [](const Step& step) { return step.locked; }) < 0,
                format("runs of %.0f raised locked", slow));
}

// Timeouts

void timeout_case(const Parameters& parameters, const LogicFactory& factory, std::uint64_t, Checks& checks) {
  const int ndiv = parameters.ndiv;
  const Preset preset = preset_for(parameters, ndiv);
  const auto band_search = [](const Step& step) { return step.state == code(State::band_search); };

  // Runs of 7 are never quiet in ACQUIRE, and runs of 21 never lock in TRACK, forced from the load on
  for (const int gear : {kGearFirst, kGearTrack}) {
    Harness harness(parameters, factory, 1, false, ndiv);
    const long length = gear == kGearTrack ? (kLockWindow - 1) / (kLockChanges - 1) : kRunLimit + 1;
    const long loaded = harness.preset(preset, gear);
    force_runs(harness, true, repeated(length, kTimeout / length + 8));
    harness.loop().place(preset.band, preset.fine, parameters.bbpd_offset_s);
    const State entered = gear == kGearTrack ? State::track : State::acquire;
    harness.run(harness.loop().forced_left());
    const long start = harness.find(loaded, [&](const Step& step) { return step.state == code(entered); });
    const long search = harness.find(start, band_search);
    checks.expect(search - start == kTimeout,
                  format("from a preset into gear %.0f BAND_SEARCH came %.0f cycles later, not 512", gear,
                         search - start));
    checks.expect(harness.find(start, [](const Step& step) { return step.locked; }) < 0,
                  format("runs of %.0f raised locked", length));
  }

  // From a loss of lock, with runs of 7 in the last gear
  Locked locked = preset_in_lock(parameters, factory, ndiv, true);
  Harness& harness = *locked.harness;
  harness.loop().slip_fb(kSlipLimit);
  force_runs(harness, true, repeated(kRunLimit + 1, kTimeout / (kRunLimit + 1) + 8));
  harness.run(harness.loop().forced_left());
  const long fell = harness.find(locked.lock, [](const Step& step) { return !step.locked; });
  const long search = harness.find(locked.lock, band_search);
  checks.expect(fell >= 0 && search - fell == kTimeout,
                format("after a loss of lock BAND_SEARCH came %.0f cycles later, not 512", search - fell));
}

// Gears

// Largest and smallest change of fine from one step to the next over a span
std::pair<int, int> swings(const Harness& harness, long from, long to) {
  int low = 255, high = 0;
  for (long index = from + 1; index <= to; ++index) {
    const int swing = std::abs(harness.at(index).fine - harness.at(index - 1).fine);
    low = std::min(low, swing);
    high = std::max(high, swing);
  }
  return {low, high};
}

void gears_case(const Parameters& parameters, const LogicFactory& factory, std::uint64_t, Checks& checks) {
  const int ndiv = parameters.ndiv;

  // Preset each gear and alternate the decisions: fine swings by twice Kp
  for (int gear = kGearFirst; gear <= kGearTrack; ++gear) {
    Locked preset = preset_in_lock(parameters, factory, ndiv, false, gear);
    Harness& harness = *preset.harness;
    force_runs(harness, !harness.last().early, repeated(1, kGearDwell - 4));
    harness.run(harness.loop().forced_left());
    const auto [low, high] = swings(harness, preset.start + 2, harness.last().index);
    const int wanted = gear == kGearTrack ? 0 : 2 * (16 >> gear);
    checks.expect(low >= wanted - 1 && high <= wanted + 1,
                  format("a preset into gear %.0f swings fine by %.0f to %.0f LSB", gear, low, high) +
                      format(", not %.0f", wanted));
  }

  // Shift every 17 cycles while quiet, and enter TRACK after the fourth gear
  Locked preset = preset_in_lock(parameters, factory, ndiv, false, kGearFirst);
  Harness& harness = *preset.harness;
  force_runs(harness, !harness.last().early, repeated(1, 4 * (kGearDwell + 1) + 8));
  harness.run(harness.loop().forced_left());
  const long track = harness.find(preset.start, [](const Step& step) { return step.state == code(State::track); });
  checks.expect(track - preset.start == 4 * (kGearDwell + 1),
                format("quiet gears reached TRACK %.0f cycles after the preset, not %.0f", track - preset.start,
                       4 * (kGearDwell + 1)));
  for (int gear = kGearFirst; gear < kGearTrack; ++gear) {
    const long first = preset.start + gear * (kGearDwell + 1) + 2;
    const auto [low, high] = swings(harness, first, first + kGearDwell - 2);
    const int wanted = 2 * (16 >> gear);
    checks.expect(low >= wanted - 1 && high <= wanted + 1,
                  format("gear %.0f after shifting swings fine by %.0f to %.0f LSB", gear, low, high));
  }
}

// Tracking gears

void track_gears_case(const Parameters& parameters, const LogicFactory& factory, std::uint64_t, Checks& checks) {
  const int ndiv = parameters.ndiv;

  // An eighth with Ki 1/128: weights 8, 4, 2 and 1 with Ki 1/32, 1/64, 1/128 and 1/128 LSB, one gear after
  // another while the decisions dither, and lock a window into the last
  const Gains gains{1, 2};
  const int weights[] = {8, 4, 2, 1};
  const long steps[] = {32, 16, 8, 8};
  Locked preset = preset_in_lock(parameters, factory, ndiv, false, kGearTrack - 1, gains);
  Harness& harness = *preset.harness;
  force_runs(harness, !harness.last().early, repeated(1, kGearDwell + 4 * kTrackGearSpan + kLockSpan + 8));
  std::vector<long> integral;
  const long origin = harness.next();
  while (harness.loop().forced_left() > 0) {
    harness.run(1);
    integral.push_back(harness.loop().peek(registers::kIntegral));
  }
  const long track = harness.find(preset.start, [](const Step& step) { return step.state == code(State::track); });
  if (!checks.expect(track >= 0, "the preset into the last gear never reached TRACK")) return;
  checks.expect(harness.at(track - 1).prop_w == weights[0],
                format("ACQUIRE ran the cell at %.0f eighths, not the first tracking gear's 8", harness.at(track - 1).prop_w));
  for (int gear = 0; gear < 4; ++gear) {
    // Inside a gear the weight holds and the integral steps by Ki, away from the handover at its start
    const long first = track + gear * kTrackGearSpan;
    const long last = gear == 3 ? first + kLockSpan : first + kTrackGearSpan - 1;
    bool weight_held = true, stepped = true;
    for (long index = first; index <= last; ++index) {
      weight_held = weight_held && harness.at(index).prop_w == weights[gear];
      if (index > first + 1) stepped = stepped && std::labs(integral[index - origin] - integral[index - origin - 1]) == steps[gear];
    }
    checks.expect(weight_held, format("tracking gear %.0f did not hold weight %.0f for its span", gear, weights[gear]));
    checks.expect(stepped, format("tracking gear %.0f did not step the integral by %.0f units", gear, steps[gear]));

    // The weight's lost mean goes to the integral, 64 units an eighth
    if (gear > 0) {
      const long handover = integral[first + 1 - origin] - integral[first - origin];
      const long wanted = 64L * (weights[gear - 1] - weights[gear]);
      checks.expect(std::labs(handover - wanted) == steps[gear],
                    format("tracking gear %.0f moved the integral by %.0f units at its start, not %.0f and a step",
                           gear, handover, wanted));
    }
  }
  const long rose = harness.find(track, [](const Step& step) { return step.locked; });
  const long wanted = track + 3 * kTrackGearSpan + kLockSpan;
  checks.expect(rose == wanted, format("locked rose %.0f cycles into TRACK, not %.0f", rose - track, wanted - track));

  // A gear holds while its first window holds fewer than 3 changes
  for (const int changes : {kSettleChanges - 1, kSettleChanges}) {
    Harness gear_harness(parameters, factory, 1, false, ndiv, gains);
    const Preset start = preset_for(parameters, ndiv);
    std::vector<long> runs = repeated(1, kGearDwell + 1);
    runs.push_back(kSettleWindow + 8);
    const std::vector<long> singles = repeated(1, changes - 1);
    runs.insert(runs.end(), singles.begin(), singles.end());
    runs.push_back(kSettleWindow);
    gear_harness.preset(start, kGearTrack - 1);
    force_runs(gear_harness, true, runs);
    gear_harness.loop().place(start.band, start.fine, parameters.bbpd_offset_s);
    gear_harness.run(gear_harness.loop().forced_left());
    const long entered = gear_harness.find(0, [](const Step& step) { return step.state == code(State::track); });
    const long shifted = gear_harness.find(std::max(entered, 0L), [](const Step& step) { return step.prop_w != 8; });
    const std::string what = format("%.0f changes in the first tracking gear's window", changes);
    checks.expect(entered >= 0, what + ": TRACK never entered");
    if (changes < kSettleChanges)
      checks.expect(shifted < 0, what + " shifted the gear");
    else
      checks.expect(shifted >= 0, what + " did not shift the gear");
  }
}

// A target between two bands

void band_gap_case(const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed, Checks& checks) {
  const int ndiv = parameters.ndiv;
  const int band = preset_for(parameters, ndiv).band;

  // Narrow every band's fine range about code 128 to a third of the step from this band to the next,
  // then centre the target in the gap left, a third of the step (at least two counts of 256) from
  // either band. A fixed share of the span leaves no gap where the bands lie close, as at ff.
  Parameters gapped = parameters;
  const DcoTable table(parameters.dco_points);
  const double step = table.frequency(band + 1, 128) / table.frequency(band, 128) - 1;
  const double span = (table.frequency(band, 255) - table.frequency(band, 0)) / table.frequency(band, 128);
  const double share = step / (3 * span);
  for (DcoPoint& point : gapped.dco_points) {
    const double middle = table.frequency(point.band, 128);
    point.hertz = middle + share * (point.hertz - middle);
  }
  const double between = 0.5 * (table.frequency(band, 128) + table.frequency(band + 1, 128));
  gapped = scaled_ring(gapped, target_hz(parameters, ndiv) / between);

  Harness harness(gapped, factory, seed, true, ndiv);
  harness.loop().set_enable(true);
  harness.run_until([](const Step& step) { return step.locked || step.cal_fail; }, kColdLimit);
  const Step& end = harness.last();
  checks.expect(end.cal_fail && !end.locked && end.state == code(State::hold),
                format("a target between bands %.0f and %.0f gave no cal_fail and HOLD within %.0f cycles", band,
                       band + 1, kColdLimit));
  if (end.cal_fail) checks.note(format("cal_fail in band %.0f, code %.0f", end.band, end.fine));
  checks.expect(end.band == band || end.band == band + 1,
                format("cal_fail in band %.0f, away from the two bands about the target", end.band));
}

// A new divide ratio

void ndiv_case(const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed, Checks& checks) {
  Harness harness(parameters, factory, seed, true, parameters.ndiv);
  const Preset preset = preset_for(parameters, parameters.ndiv);
  harness.preset(preset, kGearFirst);
  harness.loop().place(preset.band, preset.fine, 0.5 * parameters.reference_period());
  if (!checks.expect(harness.run_until([](const Step& step) { return step.locked; }, kRelockLimit),
                     "no lock from the presets"))
    return;
  harness.run(64);

  // Write the same ratio
  const auto band_search = [](const Step& step) { return step.state == code(State::band_search); };
  const long same = harness.next();
  checks.expect(harness.loop().write(registers::kControl, registers::control(parameters.ndiv)),
                "CONTROL refused the same ratio");
  harness.run(300);
  checks.expect(harness.find(same, [](const Step& step) { return !step.locked || step.state != code(State::track); }) < 0,
                "writing the same ratio disturbed the loop");

  // Write a new one
  const int ndiv = parameters.ndiv == 18 ? 17 : 18;
  checks.expect(harness.loop().write(registers::kControl, registers::control(ndiv)), "CONTROL refused a new ratio");
  const long landed = harness.last().index;
  harness.run(4);
  const long search = harness.find(landed, band_search);
  checks.expect(search == landed + 1 && !harness.at(search).locked,
                format("BAND_SEARCH started %.0f cycles after the write landed, not 1", search - landed));
  harness.run_until([](const Step& step) { return step.locked; }, kColdLimit);
  if (!checks.expect(harness.last().locked, "no lock at the new ratio")) return;
  const long rose = harness.last().index;
  harness.run(kHoldCycles);
  checks.expect(harness.last().divide_ratio == ndiv,
                format("the divider runs at %.0f, not %.0f", harness.last().divide_ratio, ndiv));
  const double error = mean_frequency(harness, rose + 1, kHoldCycles) / target_hz(parameters, ndiv) - 1;
  checks.expect(std::fabs(error) < 1e-3, format("mean frequency at the new ratio %+.3f %% from N f_ref", error * 100));
  const int nearest = DcoTable(parameters.dco_points).nearest_band(target_hz(parameters, ndiv), 128);
  checks.expect(std::abs(harness.last().band - nearest) <= 1,
                format("band %.0f at the new ratio, the nearest is %.0f", harness.last().band, nearest));
}

// Refused writes

void refused_case(const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed, Checks& checks) {
  Harness harness(parameters, factory, seed, true, parameters.ndiv);
  const Preset preset = preset_for(parameters, parameters.ndiv);
  harness.preset(preset, kGearFirst);
  harness.loop().place(preset.band, preset.fine, 0.5 * parameters.reference_period());
  if (!checks.expect(harness.run_until([](const Step& step) { return step.locked; }, kRelockLimit),
                     "no lock from the presets"))
    return;
  Loop& loop = harness.loop();
  const long start = harness.next();
  const std::uint32_t control = loop.read(registers::kControl);
  const std::uint32_t preset_word = loop.read(registers::kPreset);
  const std::uint32_t integral = loop.read(registers::kPresetIntegral);

  struct Write {
    const char* what;
    std::uint32_t address;
    std::uint32_t value;
  };
  const Write refused[] = {
      {"N 12", registers::kControl, registers::control(12)},
      {"N 20", registers::kControl, registers::control(20)},
      {"prop_w 0", registers::kControl, registers::control(parameters.ndiv, 0)},
      {"band 64", registers::kPreset, registers::preset(64, 128, 0)},
      {"gear 5", registers::kPreset, registers::preset(40, 128, 5)},
      {"an integral of 2^18", registers::kPresetIntegral, 1u << 18},
  };
  for (const Write& write : refused) {
    const std::string what = std::string("a write of ") + write.what;
    checks.expect(!loop.write(write.address, write.value), what + " was not refused");
    checks.expect((loop.peek(registers::kStatus) & registers::kRefusedBit) != 0, what + " left STATUS.refused low");
    checks.expect(loop.write(registers::kStatus, registers::kRefusedBit), "clearing STATUS.refused was refused");
    checks.expect((loop.peek(registers::kStatus) & registers::kRefusedBit) == 0, "STATUS.refused did not clear");
  }
  checks.expect(loop.read(registers::kControl) == control && loop.read(registers::kPreset) == preset_word &&
                    loop.read(registers::kPresetIntegral) == integral,
                "a refused write changed a register");

  // Accept the edge values
  checks.expect(loop.write(registers::kControl, registers::control(parameters.ndiv, registers::kPropWeightReset, 0)),
                "CONTROL refused bias_wait 0");
  checks.expect(loop.write(registers::kControl, control), "CONTROL refused its earlier value");
  checks.expect(loop.write(registers::kPreset, registers::preset(kBandTop, 255, kGearTrack)),
                "PRESET refused band 63, code 255, gear 4");
  checks.expect(loop.write(registers::kPresetIntegral, (1u << 18) - 1), "PRESET_INTEGRAL refused 2^18 - 1");
  checks.expect(loop.write(registers::kControl, registers::control(parameters.ndiv, registers::kPropWeightReset, 255)),
                "CONTROL refused bias_wait 255");
  checks.expect((loop.peek(registers::kStatus) & registers::kRefusedBit) == 0, "an accepted write set STATUS.refused");
  harness.run(64);
  checks.expect(harness.find(start, [](const Step& step) { return !step.locked || step.state != code(State::track); }) < 0,
                "the writes disturbed the locked loop");

  // Refuse a load with en low
  loop.set_enable(false);
  harness.run(kEnSyncCycles + 2);
  checks.expect(!loop.write(registers::kCommand, registers::kLoad), "a load with en low was not refused");
  harness.run(4);
  checks.expect(harness.last().state == code(State::reset), "a load with en low left RESET");
  checks.expect(loop.write(registers::kControl, registers::control(13)), "CONTROL refused N 13");
  checks.expect(loop.write(registers::kControl, registers::control(19)), "CONTROL refused N 19");
}

}  // namespace

// Checks

void Checks::begin(const std::string& name) {
  ++cases_;
  case_failures_ = 0;
  out_ << "case " << cases_ << ": " << name << std::endl;
}

bool Checks::expect(bool condition, const std::string& why) {
  if (!condition) {
    ++failures_;
    ++case_failures_;
    out_ << "    FAIL: " << why << std::endl;
  }
  return condition;
}

void Checks::note(const std::string& line) { out_ << "    " << line << std::endl; }

void Checks::end() {
  if (case_failures_ == 0)
    out_ << "    passed" << std::endl;
  else
    out_ << "    failed " << case_failures_ << (case_failures_ == 1 ? " check" : " checks") << std::endl;
}

// Harness

Harness::Harness(const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed, bool noise, int ndiv,
                 const Gains& gains)
    : loop_(start_loop(parameters, factory, seed, noise, ndiv, gains)) {
  loop_->set_observer([this](const Cycle& cycle) {
    const std::uint32_t status = loop_->peek(registers::kStatus);
    Step step;
    step.index = cycle.index;
    step.early = cycle.early;
    step.band = cycle.band;
    step.fine = cycle.fine;
    step.prop_up = cycle.prop_up;
    step.prop_w = cycle.prop_w;
    step.locked = cycle.locked;
    step.cal_fail = cycle.cal_fail;
    step.range_limit = cycle.range_limit;
    step.refused = (status & registers::kRefusedBit) != 0;
    step.state = registers::status_state(status);
    step.divide_ratio = loop_->divide_ratio();
    step.frequency_hz = cycle.frequency_hz;
    step.phase_s = cycle.phase_s;
    trace_.push_back(step);
  });
}

const Step& Harness::last() const {
  if (trace_.empty()) throw RunError("no cycle has run");
  return trace_.back();
}

void Harness::run(long cycles) { loop_->run(cycles); }

bool Harness::run_until(const std::function<bool(const Step&)>& done, long limit) {
  if (!trace_.empty() && done(trace_.back())) return true;
  loop_->run(limit, [&](const Cycle&) { return done(trace_.back()); });
  return done(trace_.back());
}

long Harness::preset(const Preset& preset, int gear) { return load_preset_after_wait(*loop_, preset, gear); }

const Step& Harness::at(long index) const {
  if (trace_.empty() || index < trace_.front().index || index > trace_.back().index)
    throw RunError("cycle " + std::to_string(index) + " is not in the trace");
  return trace_[index - trace_.front().index];
}

long Harness::find(long from, const std::function<bool(const Step&)>& test) const {
  if (trace_.empty()) return -1;
  for (long index = std::max(from, trace_.front().index); index <= trace_.back().index; ++index)
    if (test(at(index))) return index;
  return -1;
}

Parameters scaled_ring(const Parameters& parameters, double factor) {
  Parameters scaled = parameters;
  for (DcoPoint& point : scaled.dco_points) point.hertz *= factor;
  scaled.prop_step_hz *= factor;
  for (double& cell : scaled.prop_cell_hz) cell *= factor;
  return scaled;
}

double lsb_fraction(const Parameters& parameters, int band) {
  const DcoTable table(parameters.dco_points);
  return (table.frequency(band, 255) - table.frequency(band, 0)) / 255 / table.frequency(band, 128);
}

// Cases

const std::vector<BenchCase>& bench_cases() {
  static const std::vector<BenchCase> cases = {
      {"cold_n13", "cold start at N 13",
       [](const Parameters& p, const LogicFactory& f, std::uint64_t s, Checks& c) { cold_start_case(13, p, f, s, c); }},
      {"cold_n19", "cold start at N 19",
       [](const Parameters& p, const LogicFactory& f, std::uint64_t s, Checks& c) { cold_start_case(19, p, f, s, c); }},
      {"settling_bias", "the DCO 0.3 % slow as the band search starts, recovering with 13 us, still locks",
       settling_bias_case},
      {"relock", "relock from presets over 16 start phases at N 13 and N 19", relock_case},
      {"track_step", "a 1 LSB step in lock is tracked without a loss of lock", track_step_case},
      {"slip_loss", "a 1 % step in lock drops lock within 256 cycles, and the loop locks again", slip_loss_case},
      {"rail_high", "slow drift to the high rail steps the band up",
       [](const Parameters& p, const LogicFactory& f, std::uint64_t s, Checks& c) { rail_case(true, p, f, s, c); }},
      {"rail_low", "slow drift to the low rail steps the band down",
       [](const Parameters& p, const LogicFactory& f, std::uint64_t s, Checks& c) { rail_case(false, p, f, s, c); }},
      {"range_top", "the high rail in the top band sets range_limit and keeps tracking",
       [](const Parameters& p, const LogicFactory& f, std::uint64_t s, Checks& c) {
         range_limit_case(true, p, f, s, c);
       }},
      {"range_bottom", "the low rail in the bottom band sets range_limit and keeps tracking",
       [](const Parameters& p, const LogicFactory& f, std::uint64_t s, Checks& c) {
         range_limit_case(false, p, f, s, c);
       }},
      {"preset_fast", "presets with the ring 10 % fast start BAND_SEARCH before lock",
       [](const Parameters& p, const LogicFactory& f, std::uint64_t s, Checks& c) {
         wrong_preset_case(0.10, p, f, s, c);
       }},
      {"preset_slow", "presets with the ring 10 % slow start BAND_SEARCH before lock",
       [](const Parameters& p, const LogicFactory& f, std::uint64_t s, Checks& c) {
         wrong_preset_case(-0.10, p, f, s, c);
       }},
      {"cal_fail_top", "the top band 1 % short of the target: cal_fail and HOLD",
       [](const Parameters& p, const LogicFactory& f, std::uint64_t s, Checks& c) {
         cal_fail_case(true, 0.99, p, f, s, c);
       }},
      {"cal_fail_top_near", "the top band 0.2 % short of the target: cal_fail and HOLD",
       [](const Parameters& p, const LogicFactory& f, std::uint64_t s, Checks& c) {
         cal_fail_case(true, 0.998, p, f, s, c);
       }},
      {"cal_fail_top_nearest", "the top band 0.05 % short of the target: cal_fail and HOLD",
       [](const Parameters& p, const LogicFactory& f, std::uint64_t s, Checks& c) {
         cal_fail_case(true, 0.9995, p, f, s, c);
       }},
      {"cal_fail_bottom", "the bottom band 1 % fast at code 0: cal_fail and HOLD",
       [](const Parameters& p, const LogicFactory& f, std::uint64_t s, Checks& c) {
         cal_fail_case(false, 1.01, p, f, s, c);
       }},
      {"cal_fail_bottom_near", "the bottom band 0.2 % fast at code 0: cal_fail and HOLD",
       [](const Parameters& p, const LogicFactory& f, std::uint64_t s, Checks& c) {
         cal_fail_case(false, 1.002, p, f, s, c);
       }},
      {"cal_fail_bottom_nearest", "the bottom band 0.05 % fast at code 0: cal_fail and HOLD",
       [](const Parameters& p, const LogicFactory& f, std::uint64_t s, Checks& c) {
         cal_fail_case(false, 1.0005, p, f, s, c);
       }},
      {"cal_fail_gap", "a target between two bands: cal_fail and HOLD", band_gap_case},
      {"gears", "each preset gear swings fine by twice its Kp, and quiet gears shift every 17 cycles", gears_case},
      {"lock_count", "lock counts of 63 and 65 lock, 62 and 66 start BAND_SEARCH", lock_count_case},
      {"slips", "one slip in lock keeps lock, two drop it, and only while locked", slip_case},
      {"lock_changes", "three sign changes in the window hold lock off, the fourth raises it", lock_changes_case},
      {"track_gears", "tracking gears halve the weight and Ki down to an eighth and 1/128, each once it dithers",
       track_gears_case},
      {"timeout", "512-cycle timeout from ACQUIRE, from TRACK and after a loss of lock", timeout_case},
      {"ndiv_change", "a new N restarts BAND_SEARCH and the same N does not", ndiv_case},
      {"refused_writes", "refused writes set STATUS.refused and leave a locked loop alone", refused_case},
  };
  return cases;
}

void run_bench(const Parameters& parameters, const LogicFactory& factory, const BenchSettings& settings,
               Checks& checks) {
  for (const BenchCase& bench_case : bench_cases()) {
    if (!settings.only.empty() && bench_case.name.find(settings.only) == std::string::npos) continue;
    checks.begin(bench_case.title + " (" + bench_case.name + ")");
    try {
      bench_case.run(parameters, factory, settings.seed, checks);
    } catch (const std::runtime_error& error) {
      checks.expect(false, std::string("the run stopped: ") + error.what());
    }
    checks.end();
  }
}

}  // namespace gcmodel
