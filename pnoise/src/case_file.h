// Ring stage noise case
#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace pnoise {

class InputError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

enum class NoiseKind { thermal, flicker };

// Edge shift per unit charge injected into the stage output, summed over the edges it moves
struct Kick {
  double time = 0;         // s from the start of the drive period
  double sensitivity = 0;  // s/C
};

// One device's noise at one bias point, as a current into the stage output
struct NoiseSource {
  int point = 0;
  std::string device;
  std::string group;  // for example inverter_n or starving_p
  NoiseKind kind = NoiseKind::thermal;
  std::vector<double> density;  // one-sided A^2/Hz at each case frequency
};

// Drain current of the pulling device where the output crosses mid-supply
struct Crossing {
  bool falling = true;
  int point = 0;
  double current = 0;  // A
};

struct StageCase {
  double oscillation_hz = 0;
  int stages = 0;
  double supply_v = 0;
  double temperature_k = 0;
  std::vector<double> frequencies;  // Hz, rising
  std::vector<Kick> kicks;          // by time
  std::vector<double> points;       // bias point times, s, by index
  std::vector<NoiseSource> sources;
  std::vector<Crossing> crossings;
  double measured_cycle_jitter = 0;  // s, from a noisy transient of the same ring, when the case has one

  double period() const { return 1.0 / oscillation_hz; }
};

StageCase read_case(const std::string& path);
StageCase parse_case(std::istream& input, const std::string& source);

std::string side_of(const std::string& group);  // "n" or "p", from the group's suffix

}  // namespace pnoise
