// Loop runs behind the commands
#pragma once

#include <cstdint>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "jitter.h"
#include "logic.h"
#include "loop.h"
#include "parameters.h"

namespace gcmodel {

// A run that could not do what it was set to do
class RunError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// A run whose loop never locked, which the command line tells apart from other failures
class LockError : public RunError {
 public:
  using RunError::RunError;
};

using LogicFactory = std::function<std::unique_ptr<Logic>()>;
using Progress = std::function<void(const std::string&)>;

// Tracking gains as written to CONTROL
struct Gains {
  int prop_w = registers::kPropWeightReset;  // eighths of a fine LSB, 1 to 15
  int ki_track = registers::kKiTrackReset;   // Ki = 1/32 LSB >> ki_track
};

struct Preset {
  int band = 0;
  int fine = 0;
  std::uint32_t integral = 0;
};

// The band whose code 128 lies nearest N f_ref, and the code that reaches N f_ref in it
Preset preset_for(const Parameters& parameters, int ndiv);

// A loop out of reset with CONTROL written (ndiv, the gains, bias_wait, 2 units at reset), en still low
std::unique_ptr<Loop> start_loop(const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed,
                                 bool noise, int ndiv, const Gains& gains = {},
                                 int bias_wait = registers::kBiasWaitReset);

// Write PRESET, PRESET_INTEGRAL and COMMAND.load with en high; returns the cycle whose edge loaded them.
// Right after en rises the logic holds the load until BIAS_WAIT ends.
long load_preset(Loop& loop, const Preset& preset, int gear);

// On a loop with en low and bias_wait at reset, raise en, load the presets during BIAS_WAIT and run to the
// wait's last cycle, or stop the given cycles short of it; returns that last cycle, whose next edge takes the
// held load
long load_preset_after_wait(Loop& loop, const Preset& preset, int gear, long short_by = 0);

// The DCO's fractional frequency error from its bias after en rises. It holds at wait until BIAS_WAIT ends,
// then decays exponentially through late kBiasLateS after the end. Where the two differ in sign, or late is not
// the smaller, the larger is held throughout instead.
constexpr double kBiasLateS = 8e-6;

class BiasResidual {
 public:
  BiasResidual() = default;
  BiasResidual(double wait, double late);

  double at(double since_wait_s) const;  // negative within the wait
  bool held() const { return held_; }

 private:
  double start_ = 0;
  double ratio_ = 0;  // late over wait where it decays
  bool held_ = true;
};

struct RelockResult {
  Preset preset;
  BiasResidual residual;
  std::vector<long> cycles;  // from the load to locked, BIAS_WAIT included, -1 where it did not lock
  long worst_cycles = 0;     // an unlocked phase counts as the limit
  long best_cycles = 0;
  int unlocked = 0;
};

RelockResult relock(const Parameters& parameters, const LogicFactory& factory, int ndiv, int phases,
                    long limit_cycles, std::uint64_t seed, const Progress& progress, const Gains& gains = {});

struct ColdResult {
  bool locked = false;
  long cycles = 0;  // from en rising to locked
  int band = 0;
  int fine = 0;
  bool cal_fail = false;
  int state = -1;
};

ColdResult cold_start(const Parameters& parameters, const LogicFactory& factory, int ndiv, double offset,
                      long limit_cycles, std::uint64_t seed, const Progress& progress, const Gains& gains = {});

// The noisy run comes with a noiseless twin from the same seed, start, gains and tones, and a
// third, noiseless record without the tones for the peak to peak and the spur
struct NoiseResult {
  long lock_cycles = 0;
  long cycles = 0;
  bool held = false;           // locked through the whole noisy record
  bool twin_held = false;      // locked through both noiseless records
  JitterSplit jitter;          // 10 kHz to 30 MHz, tones removed from both toned records
  double dj_pp_s = 0;          // worst peak to peak over kDjSpan cycles, noiseless without tones
  Tone spur;                   // largest tone of the noiseless time error without tones
  double spur_dbc = 0;
  std::vector<double> tone_hz;
  std::vector<double> gain;    // jitter transfer at each tone
  double bandwidth_hz = 0;     // NaN when the transfer does not cross -3 dB on the grid
};

constexpr std::size_t kDjSpan = 16;
constexpr long kDjLeastCycles = 2048;

struct NoiseSettings {
  long cycles = 1L << 16;
  long settle_cycles = 2000;
  long lock_limit = 4000;
  int tones = 16;
  double tone_low_hz = 100e3;
  double tone_high_hz = 25e6;
  double tone_amplitude_s = 0.5e-12;
};

NoiseResult noise_run(const Parameters& parameters, const LogicFactory& factory, const NoiseSettings& settings,
                      std::uint64_t seed, const Progress& progress, const Gains& gains = {});

struct HoldResult {
  long lock_cycles = 0;  // from the preset to locked
  long cycles = 0;       // noisy cycles recorded after lock
  int losses = 0;        // falls of locked in that record
  long first_loss = -1;  // cycle of the first fall from the record's start, -1 for none
};

// Lock from presets with noise on, then count every fall of locked over a long record. With
// offset nonzero the oscillator moves by that fraction at the record's start, so first_loss
// is the time that the loss-of-lock rule takes to find it.
HoldResult hold_run(const Parameters& parameters, const LogicFactory& factory, long cycles, double offset,
                    std::uint64_t seed, const Progress& progress, const Gains& gains = {});

struct StepSettings {
  Preset preset;
  int gear = 3;
  double start_s = 300e-12;  // the first regular reference edge comes this long after an fb rising edge
  long cycles = 140;
  long step_cycle = -1;  // the reference steps later by step_s from this cycle on; none if negative
  double step_s = 0.0;
  std::vector<bool> decisions;  // these replace the detector's decisions from the load's edge on, one a cycle
  Gains gains;
};

// Noiseless; the cycles start at the first regular reference edge
std::vector<Cycle> step_run(const Parameters& parameters, const LogicFactory& factory, const StepSettings& settings);

}  // namespace gcmodel
