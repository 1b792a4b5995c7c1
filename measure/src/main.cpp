// Waveform measurement tool
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <set>
#include <string>

#include "agreement.h"
#include "edges.h"
#include "jitter.h"
#include "phase.h"
#include "spectrum.h"
#include "supply.h"
#include "waveform.h"

using namespace gcmeasure;

namespace {

const char* kUsage =
    "usage: gcmeasure COMMAND FILE [options]\n"
    "  freq  FILE [--col K] [--threshold V] [--from T] [--to T]\n"
    "  duty  FILE [--col K] [--threshold V] [--from T] [--to T]\n"
    "  count FILE --ref-col A --col B [--threshold V] [--from T] [--to T]\n"
    "  phase FILE --ref-col A --col B [--threshold V] [--from T] [--to T]\n"
    "  dj    FILE --col K [--threshold V] [--from T] [--to T]\n"
    "  spur  FILE --col K --fref HZ [--from T] [--to T]\n"
    "  power FILE --col K --vdd V [--from T] [--to T]\n"
    "  runs  FILE --clock-col A --col B [--threshold V] [--from T] [--to T]\n"
    "  samples FILE --clock-col A --col B [--threshold V] [--from T] [--to T]\n"
    "  edges FILE [--col K] [--threshold V] [--from T] [--to T]\n"
    "  rises FILE [--col K] [--threshold V] [--from T] [--to T]\n"
    "  series FILE --ref-col A --col B [--threshold V] [--from T] [--to T]\n"
    "  agreement MODEL REFERENCE --threshold S\n"
    "  codestep FILE --at T [--col K] [--threshold V] [--from T] [--to T]\n"
    "FILE is ngspice wrdata output, vectors counted from 0. Without --threshold\n"
    "each vector is cut midway between its extremes in the window. spur uses the\n"
    "whole reference periods from the window start, at least 16 of them. rises and\n"
    "series and samples print one line a cycle. agreement reads two files of one phase a line\n"
    "(seconds) and compares their ramps toward the threshold phase S.\n";

class Options {
 public:
  Options(int argc, char** argv, const std::set<std::string>& allowed) {
    for (int index = 3; index < argc; index += 2) {
      const std::string name = argv[index];
      if (allowed.count(name) == 0) throw MeasureError("unknown option " + name);
      if (index + 1 >= argc) throw MeasureError("option " + name + " needs a value");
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
      throw MeasureError("option " + name + ": not a number: " + text);
    return value;
  }

  double required_number(const std::string& name) const {
    if (!has(name)) throw MeasureError("option " + name + " is required");
    return number(name, 0);
  }

  int column(const std::string& name, bool required) const {
    if (!has(name)) {
      if (required) throw MeasureError("option " + name + " is required");
      return 0;
    }
    const std::string& text = values_.at(name);
    char* end = nullptr;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (end == text.c_str() || *end != '\0' || value < 0 || value > 1000000)
      throw MeasureError("option " + name + ": not a vector index: " + text);
    return static_cast<int>(value);
  }

  Window window() const {
    Window window;
    window.from = number("--from", window.from);
    window.to = number("--to", window.to);
    if (!(window.to > window.from)) throw MeasureError("empty window");
    return window;
  }

  double threshold(const Signal& signal, const Window& window) const {
    return has("--threshold") ? number("--threshold", 0) : mid_threshold(signal, window);
  }

 private:
  std::map<std::string, std::string> values_;
};

void print(const char* name, double value) { std::printf("%s = %.9g\n", name, value); }
void print(const char* name, int value) { std::printf("%s = %d\n", name, value); }

int run(const std::string& command, const std::string& path, int argc, char** argv) {
  const std::set<std::string> edge_options{"--col", "--threshold", "--from", "--to"};

  if (command == "freq" || command == "duty" || command == "dj" || command == "edges" ||
      command == "rises") {
    const Options options(argc, argv, edge_options);
    const Window window = options.window();
    const int column = options.column("--col", command == "dj");
    const Signal signal = read_wrdata(path).signal(column);
    const double threshold = options.threshold(signal, window);
    if (command == "freq") {
      const Frequency frequency = measure_frequency(signal, threshold, window);
      print("freq_mhz", frequency.hertz * 1e-6);
      print("period_ps", frequency.period * 1e12);
      print("cycles", frequency.cycles);
    } else if (command == "edges") {
      const auto rising = require_edges(rising_edges(signal, threshold, window), 1, "rising edges");
      print("first_rise_s", rising.front());
      print("rises", static_cast<int>(rising.size()));
    } else if (command == "rises") {
      const auto rising = require_edges(rising_edges(signal, threshold, window), 1, "rising edges");
      for (const double time : rising) print("rise_s", time);
    } else if (command == "duty") {
      const Duty duty = measure_duty(signal, threshold, window);
      print("duty_min_pct", duty.minimum_percent);
      print("duty_max_pct", duty.maximum_percent);
      print("duty_mean_pct", duty.mean_percent);
    } else {
      const Jitter jitter = measure_jitter(signal, threshold, window);
      print("dj_pp_ps", jitter.peak_to_peak * 1e12);
      print("tie_rms_ps", jitter.rms * 1e12);
    }
    return 0;
  }

  if (command == "count" || command == "phase" || command == "runs" || command == "series" ||
      command == "samples") {
    const std::string first = command == "runs" || command == "samples" ? "--clock-col" : "--ref-col";
    const Options options(argc, argv, {first, "--col", "--threshold", "--from", "--to"});
    const Window window = options.window();
    const int clock_column = options.column(first, true);
    const int data_column = options.column("--col", true);
    const Waveform waveform = read_wrdata(path);
    const Signal clock = waveform.signal(clock_column);
    const Signal data = waveform.signal(data_column);
    const double clock_threshold = options.threshold(clock, window);
    const double data_threshold = options.threshold(data, window);
    if (command == "count") {
      const EdgeCount count = count_edges(clock, clock_threshold, data, data_threshold, window);
      print("count_min", count.minimum);
      print("count_max", count.maximum);
      print("periods", count.periods);
      print("count_total", count.total);
    } else if (command == "phase") {
      const Phase phase = measure_phase(clock, clock_threshold, data, data_threshold, window);
      print("phase_mean_ps", phase.mean * 1e12);
      print("phase_pp_ps", phase.peak_to_peak * 1e12);
      print("phase_drift_ps", phase.drift * 1e12);
      print("cycles", phase.cycles);
    } else if (command == "series") {
      const auto phases = phase_series(clock, clock_threshold, data, data_threshold, window);
      for (const double phase : phases) print("phase_s", phase);
    } else if (command == "samples") {
      for (const bool bit : sample_bits(clock, clock_threshold, data, data_threshold, window))
        print("bit", bit ? 1 : 0);
    } else {
      const Runs runs = measure_runs(clock, clock_threshold, data, data_threshold, window);
      print("longest_run", runs.longest);
      print("samples", runs.samples);
      print("ones", runs.ones);
    }
    return 0;
  }

  if (command == "agreement") {
    if (argc < 4) throw MeasureError("agreement needs a model file and a reference file");
    const std::vector<double> model = read_series(path);
    const std::vector<double> reference = read_series(argv[3]);
    char** rest = argv + 1;
    const Options options(argc - 1, rest, {"--threshold"});
    const double threshold = options.required_number("--threshold");
    const Agreement agreement = compare_steps(model, reference, threshold);
    print("model_slope_ps", agreement.model.slope * 1e12);
    print("reference_slope_ps", agreement.reference.slope * 1e12);
    print("model_crossing_cycle", agreement.model.crossing);
    print("reference_crossing_cycle", agreement.reference.crossing);
    print("slope_error_pct", agreement.slope_error_percent);
    print("crossing_error_pct", agreement.crossing_error_percent);
    print("agreement_pct", agreement.percent);
    return 0;
  }

  if (command == "codestep") {
    const Options options(argc, argv, {"--col", "--threshold", "--at", "--from", "--to"});
    const Window window = options.window();
    const int column = options.column("--col", false);
    const double at = options.required_number("--at");
    if (!(at > window.from && at < window.to)) throw MeasureError("the step lies outside the window");
    const Signal signal = read_wrdata(path).signal(column);
    const double threshold = options.threshold(signal, window);
    const CodeStep step = fit_code_step(rising_edges(signal, threshold, window), at);
    print("f_before_hz", step.before_hertz);
    print("f_after_hz", step.after_hertz);
    print("lag_cycles", step.lag_cycles);
    print("lag_s", step.lag_seconds);
    return 0;
  }

  if (command == "spur") {
    const Options options(argc, argv, {"--col", "--fref", "--from", "--to"});
    const Window window = options.window();
    const int column = options.column("--col", true);
    const double reference = options.required_number("--fref");
    const Signal signal = read_wrdata(path).signal(column);
    const Spur spur = measure_reference_spur(signal, reference, window);
    print("carrier_mhz", spur.carrier_hertz * 1e-6);
    print("ref_spur_dbc", spur.worst_dbc);
    return 0;
  }

  if (command == "power") {
    const Options options(argc, argv, {"--col", "--vdd", "--from", "--to"});
    const Window window = options.window();
    const int column = options.column("--col", true);
    const double supply = options.required_number("--vdd");
    const Signal current = read_wrdata(path).signal(column);
    print("power_mw", mean_power(current, supply, window) * 1e3);
    return 0;
  }

  throw MeasureError("unknown command " + command);
}

}  // namespace

int main(int argc, char** argv) {
  if (argc == 2 && (std::string(argv[1]) == "help" || std::string(argv[1]) == "--help")) {
    std::cout << kUsage;
    return 0;
  }
  if (argc < 3) {
    std::cerr << kUsage;
    return 2;
  }

  try {
    return run(argv[1], argv[2], argc, argv);
  } catch (const std::exception& error) {
    std::fflush(stdout);
    std::cerr << "gcmeasure " << argv[1] << ": " << error.what() << "\n";
    return 2;
  }
}
