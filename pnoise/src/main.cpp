// gcnoise command line
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "case_file.h"
#include "estimator.h"
#include "fm_fit.h"
#include "sensitivity.h"
#include "wrdata.h"

using namespace pnoise;

namespace {

const char* usage =
    "usage:\n"
    "  gcnoise estimate CASE [--bandwidth HZ] [--from HZ] [--to HZ]\n"
    "  gcnoise split CASE --out FILE [--steps N]\n"
    "  gcnoise sensitivity --reference FILE --kicked FILE --schedule FILE --threshold V --window S --max-shift S "
    "[--col K] [--edges sum|largest]\n"
    "  gcnoise accumulation FILE --threshold V --lag K [--col K] [--from S]\n"
    "  gcnoise fmfit FILE [--col K] [--from HZ] [--to HZ]\n"
    "A bad command, option or input file ends gcnoise with exit status 2 and a message on stderr.\n";

struct Arguments {
  std::vector<std::string> plain;
  std::map<std::string, std::string> options;
};

Arguments parse(int argc, char** argv) {
  Arguments found;
  for (int i = 2; i < argc; ++i) {
    std::string word = argv[i];
    if (word.rfind("--", 0) == 0) {
      if (i + 1 >= argc) throw InputError("option " + word + " needs a value");
      found.options[word.substr(2)] = argv[++i];
    } else {
      found.plain.push_back(word);
    }
  }
  return found;
}

double number(const Arguments& arguments, const std::string& name, double fallback, bool required = false) {
  auto it = arguments.options.find(name);
  if (it == arguments.options.end()) {
    if (required) throw InputError("--" + name + " is required");
    return fallback;
  }
  try {
    std::size_t used = 0;
    double value = std::stod(it->second, &used);
    if (used != it->second.size() || !std::isfinite(value)) throw std::invalid_argument(it->second);
    return value;
  } catch (const std::exception&) {
    throw InputError("--" + name + " takes a number, not '" + it->second + "'");
  }
}

std::string text(const Arguments& arguments, const std::string& name) {
  auto it = arguments.options.find(name);
  if (it == arguments.options.end()) throw InputError("--" + name + " is required");
  return it->second;
}

void check_known(const Arguments& arguments, const std::vector<std::string>& known) {
  for (const auto& [name, value] : arguments.options) {
    bool found = false;
    for (const auto& k : known) found = found || k == name;
    if (!found) throw InputError("unknown option --" + name);
  }
}

std::string hertz(double value) {
  const char* prefixes[] = {"", "k", "M", "G"};
  int index = 0;
  while (index < 3 && std::fabs(value) >= 1000) value /= 1000, ++index;
  char text[32];
  std::snprintf(text, sizeof text, "%g %sHz", value, prefixes[index]);
  return text;
}

void print(const std::string& name, double value, const std::string& note) {
  std::printf("%s = %.5g %s\n", name.c_str(), value, note.c_str());
}

int run_estimate(const Arguments& arguments) {
  check_known(arguments, {"bandwidth", "from", "to"});
  if (arguments.plain.size() != 1) throw InputError("estimate takes one case file");
  double bandwidth = number(arguments, "bandwidth", 2e6);
  double from = number(arguments, "from", 1e4);
  double to = number(arguments, "to", 3e7);

  StageCase input = read_case(arguments.plain[0]);
  Estimate found = estimate(input);
  Compact equations = compact(input);
  auto ring = [&](double f) { return found.ring(f); };
  auto compact_ring = [&](double f) { return equations.ring(f); };

  // Report the estimate
  std::printf("# estimates from edge sensitivity and device noise, not a noise simulation; spectra two-sided\n");
  std::printf("# delay line = %d x one stage (eq. 3.12), ring = delay line x cot^2 shaping (eq. 3.8) of\n", input.stages);
  std::printf("# A. Homayoun, \"Novel RF Analysis and Design Techniques\", PhD dissertation, UCLA, 2013, Chapter 3\n");
  print("f_osc_mhz", input.oscillation_hz / 1e6, "MHz");
  print("stage_pn_1m_dbc", decibels(found.stage.at(1e6)), "dBc/Hz one stage open (estimate)");
  print("pn_100k_dbc", decibels(ring(1e5)), "dBc/Hz free-running ring (estimate)");
  print("pn_1m_dbc", decibels(ring(1e6)), "dBc/Hz free-running ring (estimate)");
  print("pn_10m_dbc", decibels(ring(1e7)), "dBc/Hz free-running ring (estimate)");
  print("pn_flicker_100k_dbc", decibels(found.ring_part(NoiseKind::flicker, 1e5)),
        "dBc/Hz flicker sources alone, free-running ring (estimate)");
  double free_running = integrated_jitter(ring, Sides::two, from, to, input.oscillation_hz, 0) * 1e12;
  double locked = integrated_jitter(ring, Sides::two, from, to, input.oscillation_hz, bandwidth) * 1e12;
  std::string window = "ps rms, " + hertz(from) + " to " + hertz(to);
  print("cycle_jitter_thermal_fs", cycle_jitter_thermal(found) * 1e15, "fs rms added per cycle by white noise (estimate)");
  print("rj_ring_free_ps", free_running, window + ", free-running (estimate)");
  print("rj_ring_ps", locked, window + ", behind an ideal first-order loop of " + hertz(bandwidth) + " (estimate)");

  // Report the compact equations beside it
  std::printf("# compact equations (3.16) and (3.17) at the mid-supply crossings\n");
  print("compact_pn_100k_dbc", decibels(compact_ring(1e5)), "dBc/Hz (estimate)");
  print("compact_pn_1m_dbc", decibels(compact_ring(1e6)), "dBc/Hz (estimate)");
  print("compact_pn_10m_dbc", decibels(compact_ring(1e7)), "dBc/Hz (estimate)");
  print("compact_rj_ring_ps", integrated_jitter(compact_ring, Sides::two, from, to, input.oscillation_hz, bandwidth) * 1e12,
        window + ", same loop (estimate)");
  print("compact_delta_1m_db", decibels(ring(1e6) / compact_ring(1e6)), "dB, delay-line estimate over compact");
  return 0;
}

int run_split(const Arguments& arguments) {
  check_known(arguments, {"out", "steps"});
  if (arguments.plain.size() != 1) throw InputError("split takes one case file");
  std::string out = text(arguments, "out");
  int steps = static_cast<int>(number(arguments, "steps", 61));
  if (steps < 2) throw InputError("--steps must be at least 2");

  StageCase input = read_case(arguments.plain[0]);
  Estimate found = estimate(input);
  Compact equations = compact(input);

  std::ofstream file(out);
  if (!file) throw InputError("cannot write " + out);

  // Write one column per source, ring phase noise in dBc/Hz
  file << "offset_hz total compact";
  for (const auto& source : found.sources)
    file << ' ' << source.group << (source.kind == NoiseKind::thermal ? "_thermal" : "_flicker");
  file << '\n';
  double low = input.frequencies.front(), high = input.frequencies.back();
  for (int i = 0; i < steps; ++i) {
    double f = low * std::pow(high / low, static_cast<double>(i) / (steps - 1));
    double shaping = input.stages * ring_shaping(f, input.oscillation_hz);
    file << f << ' ' << decibels(found.ring(f)) << ' ' << decibels(equations.ring(f));
    for (const auto& source : found.sources) {
      double value = source.stage.at(f) * shaping;
      file << ' ' << (value > 0 ? decibels(value) : -400.0);
    }
    file << '\n';
  }
  if (!file) throw InputError("cannot write " + out);
  std::printf("split_sources = %zu\n", found.sources.size());
  return 0;
}

int run_sensitivity(const Arguments& arguments) {
  check_known(arguments, {"reference", "kicked", "schedule", "threshold", "window", "max-shift", "col", "edges"});
  if (!arguments.plain.empty()) throw InputError("sensitivity takes options only");
  auto reference = read_wrdata(text(arguments, "reference"));
  auto kicked = read_wrdata(text(arguments, "kicked"));
  int column = static_cast<int>(number(arguments, "col", 0));
  if (column < 0 || column >= static_cast<int>(reference.size()) || column >= static_cast<int>(kicked.size()))
    throw InputError("--col " + std::to_string(column) + " is not in both files");

  // Read the kick schedule: start time, charge and phase
  std::string schedule_path = text(arguments, "schedule");
  std::ifstream schedule(schedule_path);
  if (!schedule) throw InputError("cannot open " + schedule_path);
  std::vector<KickRun> kicks;
  std::string line;
  int count = 0;
  while (std::getline(schedule, line)) {
    ++count;
    if (line.find_first_not_of(" \t\r") == std::string::npos || line[line.find_first_not_of(" \t")] == '#') continue;
    std::istringstream words(line);
    KickRun kick;
    std::string rest;
    if (!(words >> kick.time >> kick.charge >> kick.phase) || (words >> rest))
      throw InputError(schedule_path + ":" + std::to_string(count) + ": expected time, charge and phase");
    kicks.push_back(kick);
  }
  if (kicks.empty()) throw InputError(schedule_path + ": no kicks");

  SensitivityOptions options;
  options.threshold = number(arguments, "threshold", 0, true);
  options.window = number(arguments, "window", 0, true);
  options.max_shift = number(arguments, "max-shift", 0, true);
  std::string mode = arguments.options.count("edges") ? arguments.options.at("edges") : "sum";
  if (mode != "sum" && mode != "largest") throw InputError("--edges takes sum or largest, not '" + mode + "'");
  options.largest_only = mode == "largest";
  std::vector<SensitivityFit> fits;
  for (const auto& kick : edge_sensitivity(reference[column], kicked[column], kicks, options, &fits))
    std::printf("kick %.9e %.9e\n", kick.time, kick.sensitivity);

  // Report the even part against the largest odd part
  double largest = 0, even = 0;
  for (const auto& fit : fits) {
    largest = std::max(largest, fit.typical_shift);
    even = std::max(even, std::fabs(fit.even_part));
  }
  std::printf("kick_shift_max_ps = %.4g\nkick_even_part_max_ps = %.4g\n", largest * 1e12, even * 1e12);
  return 0;
}

int run_accumulation(const Arguments& arguments) {
  check_known(arguments, {"threshold", "lag", "col", "from"});
  if (arguments.plain.size() != 1) throw InputError("accumulation takes one waveform file");
  auto signals = read_wrdata(arguments.plain[0]);
  int column = static_cast<int>(number(arguments, "col", 0));
  if (column < 0 || column >= static_cast<int>(signals.size())) throw InputError("--col is not in the file");
  double from = number(arguments, "from", -INFINITY);

  std::vector<double> rising;
  for (const auto& edge : edges(signals[column], number(arguments, "threshold", 0, true)))
    if (edge.rising && edge.time >= from) rising.push_back(edge.time);
  auto found = accumulated_jitter(rising, static_cast<int>(number(arguments, "lag", 0, true)));
  print("cycle_jitter_fs", found.cycle_jitter * 1e15, "fs rms added per cycle (measured)");
  print("period_ps", found.period * 1e12, "ps");
  print("cycles", found.edges - 1, "");
  return 0;
}

int run_fmfit(const Arguments& arguments) {
  check_known(arguments, {"col", "from", "to"});
  if (arguments.plain.size() != 1) throw InputError("fmfit takes one noise file");
  auto signals = read_wrdata(arguments.plain[0]);
  double column = number(arguments, "col", 0);
  if (column != std::floor(column) || column < 0 || column >= static_cast<double>(signals.size()))
    throw InputError("--col is not in the file");
  double from = number(arguments, "from", 1e3);
  double to = number(arguments, "to", 1e8);

  FmFit fit = fit_fm(signals[static_cast<std::size_t>(column)], from, to);
  std::string window = hertz(from) + " to " + hertz(to);
  std::printf("# one-sided frequency noise in Hz^2/Hz fitted as W + sum of a_k / (1 + (f / f_k)^2), f_k = 1 kHz to "
              "100 MHz a decade apart, %s\n", window.c_str());
  print("fm_white_hz2", fit.white, "Hz^2/Hz white part W (fit)");
  std::printf("fm_decade_hz2 =");
  for (double density : fit.decade) std::printf(" %.5g", density);
  std::printf("\n");
  print("fit_worst_db", fit.worst_db, "dB largest error of the fit, " + window);
  print("points", fit.points, "");
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::fputs(usage, stderr);
    return 2;
  }
  std::string command = argv[1];
  try {
    Arguments arguments = parse(argc, argv);
    if (command == "estimate") return run_estimate(arguments);
    if (command == "split") return run_split(arguments);
    if (command == "sensitivity") return run_sensitivity(arguments);
    if (command == "accumulation") return run_accumulation(arguments);
    if (command == "fmfit") return run_fmfit(arguments);
    std::fprintf(stderr, "gcnoise: unknown command '%s'\n%s", command.c_str(), usage);
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "gcnoise: %s\n", error.what());
    return 2;
  }
}
