// Logic bench around the loop model
#pragma once

#include <cstdint>
#include <functional>
#include <memory>
#include <ostream>
#include <string>
#include <vector>

#include "logic.h"
#include "loop.h"
#include "parameters.h"
#include "runs.h"

namespace gcmodel {

// One reference cycle as the bench sees it, with STATUS read between edges
struct Step {
  long index = 0;
  bool early = false;  // the decision sampled at this edge, registered at the next
  int band = 0;
  int fine = 0;
  bool prop_up = false;
  int prop_w = 0;
  bool locked = false;
  bool cal_fail = false;
  bool range_limit = false;
  bool refused = false;
  int state = 0;
  int divide_ratio = 0;
  double frequency_hz = 0;
  double phase_s = 0;  // the nearest fb rising edge minus the reference edge
};

// Counts checks and failures, and prints each case as it runs
class Checks {
 public:
  explicit Checks(std::ostream& out) : out_(out) {}

  void begin(const std::string& name);
  bool expect(bool condition, const std::string& why);
  void note(const std::string& line);
  void end();

  int cases() const { return cases_; }
  int failures() const { return failures_; }
  int case_failures() const { return case_failures_; }

 private:
  std::ostream& out_;
  int cases_ = 0;
  int failures_ = 0;
  int case_failures_ = 0;
};

// A loop out of reset with CONTROL written, whose cycles are kept as steps
class Harness {
 public:
  Harness(const Parameters& parameters, const LogicFactory& factory, std::uint64_t seed, bool noise, int ndiv,
          const Gains& gains = {});

  Loop& loop() { return *loop_; }
  const std::vector<Step>& trace() const { return trace_; }
  const Step& last() const;
  long next() const { return loop_->next_cycle(); }

  void run(long cycles);
  // Run until done holds or limit cycles pass; true when it held
  bool run_until(const std::function<bool(const Step&)>& done, long limit);

  // Raise en and load presets during BIAS_WAIT; returns the wait's last cycle, whose next edge takes the load
  long preset(const Preset& preset, int gear);

  // The step of a cycle, which must be in the trace
  const Step& at(long index) const;
  // First step from index on where test holds, or -1
  long find(long from, const std::function<bool(const Step&)>& test) const;

 private:
  std::unique_ptr<Loop> loop_;
  std::vector<Step> trace_;
};

// The parameters with every oscillator point scaled, as a ring that runs fast or slow throughout
Parameters scaled_ring(const Parameters& parameters, double factor);

// One fine LSB relative to the frequency at code 128 of a band
double lsb_fraction(const Parameters& parameters, int band);

struct BenchSettings {
  std::string only;        // run the cases whose name contains this, or all
  std::uint64_t seed = 1;
};

struct BenchCase {
  std::string name;
  std::string title;
  std::function<void(const Parameters&, const LogicFactory&, std::uint64_t, Checks&)> run;
};

const std::vector<BenchCase>& bench_cases();

// Run the cases. A case whose run stops with a runtime error fails, and the rest go on.
void run_bench(const Parameters& parameters, const LogicFactory& factory, const BenchSettings& settings,
               Checks& checks);

}  // namespace gcmodel
