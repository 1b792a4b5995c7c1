// Ring stage noise case
#include "case_file.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace pnoise {

namespace {

class LineReader {
 public:
  LineReader(const std::string& source, int number, const std::string& text)
      : source_(source), number_(number), stream_(text) {}

  std::string word(const char* what) {
    std::string found;
    if (!(stream_ >> found)) fail(std::string("missing ") + what);
    return found;
  }

  double number(const char* what) {
    std::string text = word(what);
    try {
      std::size_t used = 0;
      double value = std::stod(text, &used);
      if (used != text.size() || !std::isfinite(value)) throw std::invalid_argument(text);
      return value;
    } catch (const std::exception&) {
      fail(std::string("bad ") + what + " '" + text + "'");
    }
  }

  int integer(const char* what) {
    double value = number(what);
    if (value != std::floor(value) || std::fabs(value) > 1e9) fail(std::string("bad ") + what);
    return static_cast<int>(value);
  }

  std::vector<double> numbers(const char* what) {
    std::vector<double> values;
    while (stream_ >> std::ws, !stream_.eof()) values.push_back(number(what));
    return values;
  }

  bool at_end() {
    std::string rest;
    return !(stream_ >> rest);
  }

  void end() {
    if (!at_end()) fail("unexpected text at the end of the line");
  }

  [[noreturn]] void fail(const std::string& message) const {
    throw InputError(source_ + ":" + std::to_string(number_) + ": " + message);
  }

 private:
  std::string source_;
  int number_;
  std::istringstream stream_;
};

void require(bool condition, const std::string& source, const std::string& message) {
  if (!condition) throw InputError(source + ": " + message);
}

}  // namespace

std::string side_of(const std::string& group) {
  if (group.size() >= 2 && group[group.size() - 2] == '_') {
    char last = group.back();
    if (last == 'n' || last == 'p') return std::string(1, last);
  }
  return "";
}

StageCase parse_case(std::istream& input, const std::string& source) {
  StageCase found;
  std::map<int, double> points;
  std::set<std::string> seen;
  bool has_format = false;
  std::string text;
  int number = 0;

  while (std::getline(input, text)) {
    ++number;
    auto start = text.find_first_not_of(" \t\r");
    if (start == std::string::npos || text[start] == '#') continue;
    LineReader line(source, number, text);
    std::string key = line.word("keyword");

    // Check the format line first
    if (!has_format) {
      if (key != "format" || line.word("format name") != "gcnoise-case" || line.integer("format version") != 1)
        line.fail("the first line must be 'format gcnoise-case 1'");
      line.end();
      has_format = true;
      continue;
    }

    // Read single values once
    bool single = key == "oscillation_hz" || key == "stages" || key == "supply_v" || key == "temperature_k" ||
                  key == "frequency_hz" || key == "measured_cycle_jitter_s";
    if (single && !seen.insert(key).second) line.fail(key + " is given twice");

    if (key == "oscillation_hz") {
      found.oscillation_hz = line.number("frequency");
      if (found.oscillation_hz <= 0) line.fail("oscillation_hz must be positive");
    } else if (key == "stages") {
      found.stages = line.integer("stage count");
      if (found.stages < 1) line.fail("stages must be at least 1");
    } else if (key == "supply_v") {
      found.supply_v = line.number("supply");
      if (found.supply_v <= 0) line.fail("supply_v must be positive");
    } else if (key == "temperature_k") {
      found.temperature_k = line.number("temperature");
      if (found.temperature_k <= 0) line.fail("temperature_k must be positive");
    } else if (key == "measured_cycle_jitter_s") {
      found.measured_cycle_jitter = line.number("jitter");
      if (found.measured_cycle_jitter <= 0) line.fail("measured_cycle_jitter_s must be positive");
    } else if (key == "frequency_hz") {
      found.frequencies = line.numbers("frequency");
      if (found.frequencies.size() < 2) line.fail("frequency_hz needs at least two values");
      for (std::size_t i = 0; i < found.frequencies.size(); ++i) {
        if (found.frequencies[i] <= 0 || (i > 0 && found.frequencies[i] <= found.frequencies[i - 1]))
          line.fail("frequency_hz must be positive and rising");
      }
      continue;
    } else if (key == "kick") {
      Kick kick;
      kick.time = line.number("kick time");
      kick.sensitivity = line.number("sensitivity");
      found.kicks.push_back(kick);
    } else if (key == "point") {
      int index = line.integer("point index");
      double time = line.number("point time");
      if (index < 0 || !points.emplace(index, time).second) line.fail("point index repeated or negative");
    } else if (key == "noise") {
      if (found.frequencies.empty()) line.fail("noise before frequency_hz");
      NoiseSource noise;
      noise.point = line.integer("point index");
      if (noise.point < 0) line.fail("point index must not be negative");
      noise.device = line.word("device");
      noise.group = line.word("group");
      std::string kind = line.word("kind");
      if (kind == "thermal") {
        noise.kind = NoiseKind::thermal;
      } else if (kind == "flicker") {
        noise.kind = NoiseKind::flicker;
      } else {
        line.fail("kind must be thermal or flicker, not '" + kind + "'");
      }
      if (side_of(noise.group).empty()) line.fail("group '" + noise.group + "' must end in _n or _p");
      for (std::size_t i = 0; i < found.frequencies.size(); ++i) {
        double value = line.number("noise density");
        if (value < 0) line.fail("noise density must not be negative");
        noise.density.push_back(value);
      }
      line.end();
      found.sources.push_back(noise);
      continue;
    } else if (key == "crossing") {
      Crossing crossing;
      std::string edge = line.word("edge");
      if (edge != "falling" && edge != "rising") line.fail("edge must be falling or rising");
      crossing.falling = edge == "falling";
      crossing.point = line.integer("point index");
      if (crossing.point < 0) line.fail("point index must not be negative");
      crossing.current = line.number("drain current");
      if (crossing.current <= 0) line.fail("drain current must be positive");
      found.crossings.push_back(crossing);
    } else {
      line.fail("unknown keyword '" + key + "'");
    }
    line.end();
  }

  // Check that the case is whole
  require(has_format, source, "empty file or no format line");
  for (const char* key : {"oscillation_hz", "stages", "supply_v", "temperature_k", "frequency_hz"})
    require(seen.count(key) == 1, source, std::string("missing ") + key);
  require(found.kicks.size() >= 8, source, "at least 8 kicks are needed");
  require(!points.empty(), source, "no bias points");

  // Order kicks and check their times
  double period = found.period();
  std::sort(found.kicks.begin(), found.kicks.end(), [](const Kick& a, const Kick& b) { return a.time < b.time; });
  for (std::size_t i = 0; i < found.kicks.size(); ++i) {
    require(found.kicks[i].time >= 0 && found.kicks[i].time < period, source, "kick time outside one period");
    require(i == 0 || found.kicks[i].time > found.kicks[i - 1].time, source, "two kicks at one time");
  }

  // Check the bias points
  int expected = 0;
  for (const auto& [index, time] : points) {
    require(index == expected++, source, "bias point indices must run from 0 without gaps");
    require(time >= 0 && time < period, source, "bias point time outside one period");
    require(found.points.empty() || time > found.points.back(), source, "bias points must rise in time");
    found.points.push_back(time);
  }

  // Check that every point has the same sources
  std::vector<std::set<std::string>> names(found.points.size());
  for (const auto& noise : found.sources) {
    require(noise.point < static_cast<int>(found.points.size()), source, "noise names a missing point");
    std::string name = noise.device + (noise.kind == NoiseKind::thermal ? " thermal" : " flicker");
    require(names[noise.point].insert(name).second, source, "noise repeated for " + name);
  }
  for (const auto& set : names) {
    require(!set.empty(), source, "a bias point has no noise");
    require(set == names.front(), source, "bias points list different noise sources");
  }

  // Check the two crossings
  int falling = 0, rising = 0;
  for (const auto& crossing : found.crossings) {
    require(crossing.point < static_cast<int>(found.points.size()), source, "crossing names a missing point");
    (crossing.falling ? falling : rising)++;
  }
  require(falling == 1 && rising == 1, source, "exactly one falling and one rising crossing are needed");
  return found;
}

StageCase read_case(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw InputError("cannot open " + path);
  return parse_case(input, path);
}

}  // namespace pnoise
