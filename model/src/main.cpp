// Loop model tool
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <string>

#include "gc_logic.h"
#include "jitter.h"
#include "parameters.h"
#include "runs.h"
#include "scenarios.h"

using namespace gcmodel;

namespace {

// Exit status of a run whose loop never locked or lost its lock
constexpr int kLockFailed = 3;

const char* kUsage =
    "usage: gcmodel COMMAND PARAMS [options]\n"
    "  relock PARAMS [--ndiv N] [--phases 64] [--seed S] [GAINS]\n"
    "  cold   PARAMS [--ndiv N] [--offset-pct X] [--seed S] [GAINS]\n"
    "  noise  PARAMS [--seed S] [--cycles C] [GAINS]\n"
    "  step   PARAMS --band B --fine F --integral I --gear G --start-s X --cycles C --out FILE [GAINS]\n"
    "         [--step-at K --step-s S]  the reference steps S seconds later from cycle K on\n"
    "         [--decisions BITS]  the detector's decisions, 1 for early, one a cycle from the load's\n"
    "                             edge on, which sets the proportional cell through cycle 0\n"
    "         [--worst-from K]  also print the worst 16-cycle peak to peak of the fb phase from cycle K\n"
    "  hold   PARAMS [--cycles C] [--offset-pct X] [--seed S] [GAINS]  falls of locked after lock,\n"
    "         with the ring X % off from the record's start\n"
    "  scenarios PARAMS [--case NAME] [--seed S]\n"
    "GAINS are --prop-w W, the tracking proportional weight in eighths of a fine LSB (1 to 15,\n"
    "default 8), and --ki-track K, which sets the tracking Ki to 1/32 LSB >> K (0 to 3, default 0).\n"
    "PARAMS is the model's parameter file. Exit status 2 is a bad file or argument,\n"
    "3 a loop that never locked or whose locked fell, 1 a run that failed otherwise.\n"
    "The scenarios exit 0 with failed checks and print how many.\n";

constexpr long kRelockLimit = 2000;
constexpr long kColdLimit = registers::kBiasWaitReset * registers::kBiasWaitUnit + 40000;
constexpr long kNoiseLeast = 1L << 16;

class UsageError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

class Options {
 public:
  Options(int argc, char** argv, const std::set<std::string>& allowed) {
    for (int index = 3; index < argc; index += 2) {
      const std::string name = argv[index];
      if (allowed.count(name) == 0) throw UsageError("unknown option " + name);
      if (index + 1 >= argc) throw UsageError("option " + name + " needs a value");
      if (values_.count(name)) throw UsageError("option " + name + " is given twice");
      values_[name] = argv[index + 1];
    }
  }

  bool has(const std::string& name) const { return values_.count(name) != 0; }

  double number(const std::string& name, double fallback) const {
    if (!has(name)) return fallback;
    const std::string& text = values_.at(name);
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
      throw UsageError("option " + name + ": not a number: " + text);
    return value;
  }

  long integer(const std::string& name, long fallback, long low, long high) const {
    const double value = number(name, static_cast<double>(fallback));
    if (value != std::floor(value) || value < low || value > high)
      throw UsageError("option " + name + " must be an integer from " + std::to_string(low) + " to " +
                       std::to_string(high));
    return static_cast<long>(value);
  }

  void require(const std::string& name) const {
    if (!has(name)) throw UsageError("option " + name + " is required");
  }

  std::string text(const std::string& name) const { return values_.at(name); }

 private:
  std::map<std::string, std::string> values_;
};

Gains gains_from(const Options& options) {
  Gains gains;
  gains.prop_w = static_cast<int>(options.integer("--prop-w", registers::kPropWeightReset, 1, 15));
  gains.ki_track = static_cast<int>(options.integer("--ki-track", registers::kKiTrackReset, 0, 3));
  return gains;
}

void print(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }
void print(const char* name, long value) { std::printf("%s = %ld\n", name, value); }

void progress(const std::string& message) {
  std::printf("gcmodel: %s\n", message.c_str());
  std::fflush(stdout);
}

int relock_command(const Parameters& parameters, const Options& options) {
  const int ndiv = static_cast<int>(options.integer("--ndiv", parameters.ndiv, 13, 19));
  const int phases = static_cast<int>(options.integer("--phases", 64, 1, 4096));
  const auto seed = static_cast<std::uint64_t>(options.integer("--seed", 1, 0, 1L << 40));
  const double period_us = parameters.reference_period() * 1e6;

  progress("relock at N = " + std::to_string(ndiv) + " over " + std::to_string(phases) + " start phases, noise on");
  const RelockResult result = relock(parameters, make_gc_logic, ndiv, phases, kRelockLimit, seed, progress, gains_from(options));

  // Say which bias residual the run took
  const double wait = result.residual.at(0);
  const double late = result.residual.at(kBiasLateS);
  char line[160];
  if (result.residual.held())
    std::snprintf(line, sizeof line, "bias residual held at %+.4g %% from the load on", wait * 100);
  else
    std::snprintf(line, sizeof line, "bias residual %+.4g %% at the end of BIAS_WAIT, %+.4g %% %.0f us later",
                  wait * 100, late * 100, kBiasLateS * 1e6);
  progress(line);
  print("bias_residual_wait_pct", wait * 100);
  print("bias_residual_late_pct", late * 100);
  print("bias_residual_held", static_cast<long>(result.residual.held()));
  print("preset_band", static_cast<long>(result.preset.band));
  print("preset_fine", static_cast<long>(result.preset.fine));
  print("relock_us", result.worst_cycles * period_us);
  print("relock_best_us", result.best_cycles * period_us);
  print("relock_cycles", result.worst_cycles);
  print("unlocked_phases", static_cast<long>(result.unlocked));
  return 0;
}

int cold_command(const Parameters& parameters, const Options& options) {
  const int ndiv = static_cast<int>(options.integer("--ndiv", parameters.ndiv, 13, 19));
  const double offset = options.number("--offset-pct", 0) * 1e-2;
  if (std::fabs(offset) >= 0.5) throw UsageError("option --offset-pct must lie within +-50");
  const auto seed = static_cast<std::uint64_t>(options.integer("--seed", 1, 0, 1L << 40));

  char line[96];
  std::snprintf(line, sizeof line, "cold start at N = %d with the ring %+g %% off, noise on", ndiv, offset * 100);
  progress(line);
  const ColdResult result = cold_start(parameters, make_gc_logic, ndiv, offset, kColdLimit, seed, progress, gains_from(options));
  if (result.locked) print("cold_start_us", result.cycles * parameters.reference_period() * 1e6);
  print("cold_cycles", result.cycles);
  print("band", static_cast<long>(result.band));
  print("fine", static_cast<long>(result.fine));
  print("cal_fail", static_cast<long>(result.cal_fail));
  print("state", static_cast<long>(result.state));
  print("locked", static_cast<long>(result.locked));
  if (!result.locked) {
    std::fprintf(stderr, "gcmodel: no lock within %ld cycles of en%s\n", result.cycles,
                 result.cal_fail ? " (cal_fail set)" : "");
    return kLockFailed;
  }
  return 0;
}

int noise_command(const Parameters& parameters, const Options& options) {
  NoiseSettings settings;
  settings.cycles = options.integer("--cycles", kNoiseLeast, kNoiseLeast, 1L << 24);
  const auto seed = static_cast<std::uint64_t>(options.integer("--seed", 1, 0, 1L << 40));

  progress("noise run with its noiseless twin, both from one seed, start, gains and tones");
  const auto started = std::chrono::steady_clock::now();
  const NoiseResult result = noise_run(parameters, make_gc_logic, settings, seed, progress, gains_from(options));
  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  char line[200];
  std::snprintf(line, sizeof line, "three records in %.1f s", wall);
  progress(line);
  for (std::size_t index = 0; index < result.tone_hz.size(); ++index) {
    std::snprintf(line, sizeof line, "transfer at %.4g MHz: %+.2f dB", result.tone_hz[index] * 1e-6,
                  20 * std::log10(result.gain[index]));
    progress(line);
  }
  print("lock_cycles", result.lock_cycles);
  print("noise_cycles", result.cycles);
  if (!result.held) {
    std::fprintf(stderr, "gcmodel: locked fell during the noisy run\n");
    return kLockFailed;
  }
  if (!result.twin_held) {
    std::fprintf(stderr, "gcmodel: locked fell during a noiseless run\n");
    return kLockFailed;
  }

  // Random and total jitter, estimates
  const JitterSplit& jitter = result.jitter;
  progress("tj_ps, an estimate: jitter of the noisy run from 10 kHz to 30 MHz, tones removed");
  print("tj_ps", jitter.total_s * 1e12);
  std::snprintf(line, sizeof line,
                "rj_ps, an estimate: the random part by power subtraction, sqrt(tj^2 - dj_rms^2), where dj_rms = "
                "%.4g ps is the noiseless twin's jitter over the same band, tones removed alike",
                jitter.deterministic_s * 1e12);
  progress(line);
  if (jitter.total_s < jitter.deterministic_s)
    progress("rj_ps: the noisy run reads less jitter than its noiseless twin, so the random part is taken as 0");
  print("rj_ps", jitter.random_s * 1e12);

  // Limit cycle, deterministic
  std::snprintf(line, sizeof line,
                "dj_model_pp_ps, deterministic: worst %zu-cycle peak to peak of the noiseless time error "
                "over %ld cycles without tones",
                kDjSpan, result.cycles);
  progress(line);
  print("dj_model_pp_ps", result.dj_pp_s * 1e12);
  std::snprintf(line, sizeof line,
                "lc_spur_dbc, deterministic: largest spur off the reference, a %.3g ps tone at %.4g MHz offset in "
                "the noiseless time error without tones",
                result.spur.amplitude_s * 1e12, result.spur.hertz * 1e-6);
  progress(line);
  print("lc_spur_dbc", result.spur_dbc);

  // Bandwidth, an estimate
  if (std::isnan(result.bandwidth_hz)) {
    std::fprintf(stderr, "gcmodel: the jitter transfer does not cross -3 dB on its tone grid\n");
    return 1;
  }
  progress("bw_mhz, an estimate: -3 dB point of the noisy run's jitter transfer");
  print("bw_mhz", result.bandwidth_hz * 1e-6);
  return 0;
}

int hold_command(const Parameters& parameters, const Options& options) {
  const long cycles = options.integer("--cycles", 1000000, 1, 1L << 30);
  const double offset = options.number("--offset-pct", 0) * 1e-2;
  if (std::fabs(offset) >= 0.5) throw UsageError("option --offset-pct must lie within +-50");
  const auto seed = static_cast<std::uint64_t>(options.integer("--seed", 1, 0, 1L << 40));

  char line[128];
  std::snprintf(line, sizeof line, "hold lock over %ld noisy cycles with the ring %+g %% off after lock", cycles,
                offset * 100);
  progress(line);
  const HoldResult result = hold_run(parameters, make_gc_logic, cycles, offset, seed, progress, gains_from(options));
  print("lock_cycles", result.lock_cycles);
  print("hold_cycles", result.cycles);
  print("lock_losses", static_cast<long>(result.losses));
  print("first_loss_cycles", result.first_loss);
  return 0;
}

int step_command(const Parameters& parameters, const Options& options) {
  for (const char* name : {"--band", "--fine", "--integral", "--gear", "--start-s", "--cycles", "--out"})
    options.require(name);
  StepSettings settings;
  settings.preset.band = static_cast<int>(options.integer("--band", 0, 0, 63));
  settings.preset.fine = static_cast<int>(options.integer("--fine", 0, 0, 255));
  settings.preset.integral = static_cast<std::uint32_t>(options.integer("--integral", 0, 0, (1L << 18) - 1));
  settings.gear = static_cast<int>(options.integer("--gear", 0, 0, 4));
  settings.start_s = options.number("--start-s", 0);
  if (std::fabs(settings.start_s) >= 0.4 * parameters.reference_period())
    throw UsageError("option --start-s must lie within 0.4 reference periods");
  settings.cycles = options.integer("--cycles", 0, 1, 1L << 24);
  if (options.has("--step-at") != options.has("--step-s"))
    throw UsageError("options --step-at and --step-s go together");
  if (options.has("--step-at")) {
    settings.step_cycle = options.integer("--step-at", 0, 0, settings.cycles - 1);
    settings.step_s = options.number("--step-s", 0);
    if (std::fabs(settings.step_s) >= 0.4 * parameters.reference_period())
      throw UsageError("option --step-s must lie within 0.4 reference periods");
  }
  if (options.has("--decisions")) {
    const std::string bits = options.text("--decisions");
    if (bits.empty() || bits.size() > static_cast<std::size_t>(settings.cycles) + 1 ||
        bits.find_first_not_of("01") != std::string::npos)
      throw UsageError("option --decisions takes one 0 or 1 a cycle, at most one more than --cycles");
    for (const char bit : bits) settings.decisions.push_back(bit == '1');
  }
  settings.gains = gains_from(options);
  const long worst_from = options.has("--worst-from")
                              ? options.integer("--worst-from", 0, 0, settings.cycles - static_cast<long>(kDjSpan))
                              : -1;
  const std::string path = options.text("--out");
  std::ofstream out(path);
  if (!out) throw UsageError("cannot write " + path);

  progress("noiseless step from band " + std::to_string(settings.preset.band) + " code " +
           std::to_string(settings.preset.fine) + " in gear " + std::to_string(settings.gear));
  const auto started = std::chrono::steady_clock::now();
  const std::vector<Cycle> cycles = step_run(parameters, make_gc_logic, settings);
  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

  // Number the cycles from the first regular reference edge
  const long first = cycles.empty() ? 0 : cycles.front().index;
  out << "# cycle early fine prop_up phase_s locked\n";
  char line[128];
  for (const Cycle& cycle : cycles) {
    std::snprintf(line, sizeof line, "%ld %d %d %d %.6e %d\n", cycle.index - first, cycle.early ? 1 : 0, cycle.fine,
                  cycle.prop_up ? 1 : 0, cycle.phase_s, cycle.locked ? 1 : 0);
    out << line;
  }
  out.close();
  if (!out) throw std::runtime_error("writing " + path + " failed");
  print("step_cycles", static_cast<long>(cycles.size()));
  if (worst_from >= 0) {
    std::vector<double> phases;
    for (const Cycle& cycle : cycles)
      if (cycle.index - first >= worst_from) phases.push_back(cycle.phase_s);
    print("worst16_pp_ps", worst_peak_to_peak(phases, kDjSpan) * 1e12);
  }
  print("wall_s", wall);
  return 0;
}

int scenarios_command(const Parameters& parameters, const Options& options) {
  BenchSettings settings;
  settings.seed = static_cast<std::uint64_t>(options.integer("--seed", 1, 0, 1L << 40));
  if (options.has("--case")) {
    settings.only = options.text("--case");
    bool known = false;
    for (const BenchCase& bench_case : bench_cases())
      known = known || bench_case.name.find(settings.only) != std::string::npos;
    if (!known) throw UsageError("no case matches " + settings.only);
  }

  progress("logic bench around the Verilated gc_logic, closed through the model");
  const auto started = std::chrono::steady_clock::now();
  Checks checks(std::cout);
  run_bench(parameters, make_gc_logic, settings, checks);
  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::cout << "gcmodel: " << checks.cases() << " cases in " << wall << " s" << std::endl;
  print("failures", static_cast<long>(checks.failures()));
  print("cases", static_cast<long>(checks.cases()));
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 3) {
    std::fputs(kUsage, stderr);
    return 2;
  }
  const std::string command = argv[1];
  const std::string path = argv[2];
  try {
    const std::map<std::string, std::set<std::string>> allowed{
        {"relock", {"--ndiv", "--phases", "--seed", "--prop-w", "--ki-track"}},
        {"cold", {"--ndiv", "--offset-pct", "--seed", "--prop-w", "--ki-track"}},
        {"noise", {"--seed", "--cycles", "--prop-w", "--ki-track"}},
        {"step", {"--band", "--fine", "--integral", "--gear", "--start-s", "--cycles", "--out", "--step-at", "--step-s",
                  "--decisions", "--prop-w", "--ki-track", "--worst-from"}},
        {"scenarios", {"--case", "--seed"}},
        {"hold", {"--cycles", "--offset-pct", "--seed", "--prop-w", "--ki-track"}},
    };
    const auto found = allowed.find(command);
    if (found == allowed.end()) throw UsageError("unknown command " + command);
    const Options options(argc, argv, found->second);
    const Parameters parameters = read_parameters(path);
    progress("parameters for corner " + parameters.corner + " from " + path);

    if (command != "step" && !parameters.noise_given)
      throw ParameterError(path + ": gives no noise keys, which the " + command + " command needs");
    if (command == "relock") return relock_command(parameters, options);
    if (command == "cold") return cold_command(parameters, options);
    if (command == "noise") return noise_command(parameters, options);
    if (command == "scenarios") return scenarios_command(parameters, options);
    if (command == "hold") return hold_command(parameters, options);
    return step_command(parameters, options);
  } catch (const ParameterError& error) {
    std::fprintf(stderr, "gcmodel: %s\n", error.what());
    return 2;
  } catch (const UsageError& error) {
    std::fprintf(stderr, "gcmodel: %s\n%s", error.what(), kUsage);
    return 2;
  } catch (const LockError& error) {
    std::fprintf(stderr, "gcmodel: run failed: %s\n", error.what());
    return kLockFailed;
} catch (const std::exception& error) {
    std::fprintf(stderr, "gcmodel: run failed: %s\n", error.what());
    return 1;
  }
}
