// Model parameter file
#include "parameters.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

namespace gcmodel {

namespace {

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

class Line {
 public:
  Line(const std::string& source, int number) : source_(source), number_(number) {}

  [[noreturn]] void fail(const std::string& message) const {
    throw ParameterError(source_ + ":" + std::to_string(number_) + ": " + message);
  }

  double number(const std::string& key, const std::string& text) const {
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
      fail(key + ": not a finite number: '" + text + "'");
    return value;
  }

  int integer(const std::string& key, const std::string& text, int low, int high) const {
    const double value = number(key, text);
    if (value != std::floor(value) || value < low || value > high)
      fail(key + ": " + text + " is not an integer from " + std::to_string(low) + " to " +
           std::to_string(high));
    return static_cast<int>(value);
  }


 private:
  std::string source_;
  int number_;
};

}  // namespace

Parameters parse_parameters(std::istream& input, const std::string& source) {
  Parameters found;
  std::map<std::string, int> seen;
  std::map<std::pair<int, int>, int> points;
  const auto fail_at = [&source, &seen](const std::string& key, const std::string& message) {
    throw ParameterError(source + ":" + std::to_string(seen.at(key)) + ": " + message);
  };

  // Keys that take one number
  std::map<std::string, double*> numbers{
      {"f_ref_hz", &found.reference_hz},
      {"prop_step_hz", &found.prop_step_hz},
      {"lag_s", &found.lag_s},
      {"carry_kick_s", &found.carry_kick_s},
      {"code_delay_s", &found.code_delay_s},
      {"divider_delay_s", &found.divider_delay_s},
      {"fb_high_fraction", &found.fb_high_fraction},
      {"bbpd_offset_s", &found.bbpd_offset_s},
      {"bbpd_aperture_s", &found.bbpd_aperture_s},
      {"ring_cycle_jitter_s", &found.ring_cycle_jitter_s},
      {"ring_flicker_pn_100k_dbc", &found.ring_flicker_pn_100k_dbc},
      {"ref_jitter_s", &found.ref_jitter_s},
      {"bias_fm_white_hz2", &found.bias_fm_white_hz2},
      {"bias_residual_wait", &found.bias_residual_wait},
      {"bias_residual_late", &found.bias_residual_late},
  };

  std::string text;
  int number = 0;
  while (std::getline(input, text)) {
    ++number;
    const Line line(source, number);

    // Drop the comment and skip blank lines
    const auto hash = text.find('#');
    if (hash != std::string::npos) text.erase(hash);
    text = trim(text);
    if (text.empty()) continue;

    // Split key = value
    const auto equals = text.find('=');
    if (equals == std::string::npos) line.fail("expected 'key = value', got '" + text + "'");
    const std::string key = trim(text.substr(0, equals));
    const std::string value = trim(text.substr(equals + 1));
    if (key.empty()) line.fail("no key before '='");
    if (value.empty()) line.fail(key + ": no value");
    const bool known = key == "corner" || key == "ndiv" || key == "dco_point" || key == "prop_cell_hz" ||
                       key == "bias_fm_decade_hz2" || numbers.count(key);
    if (!known) line.fail("unknown key '" + key + "'");
    if (key != "dco_point" && seen.count(key))
      line.fail(key + " is given twice (first on line " + std::to_string(seen[key]) + ")");
    if (!seen.count(key)) seen[key] = number;

    if (key == "corner") {
      if (value.find_first_of(" \t") != std::string::npos) line.fail("corner: one word expected");
      found.corner = value;
    } else if (key == "ndiv") {
      found.ndiv = line.integer(key, value, 13, 19);
    } else if (key == "dco_point") {
      std::istringstream words(value);
      std::string band, code, hertz, extra;
      if (!(words >> band >> code >> hertz) || (words >> extra))
        line.fail("dco_point: expected 'BAND CODE HZ', got '" + value + "'");
      DcoPoint point;
      point.band = line.integer("dco_point band", band, 0, 63);
      point.code = line.integer("dco_point code", code, 0, 255);
      point.hertz = line.number("dco_point frequency", hertz);
      if (point.hertz <= 0) line.fail("dco_point: the frequency must be positive");
      const auto where = points.emplace(std::make_pair(point.band, point.code), number);
      if (!where.second)
        line.fail("dco_point: band " + band + " code " + code + " is given twice (first on line " +
                  std::to_string(where.first->second) + ")");
      found.dco_points.push_back(point);
    } else if (key == "prop_cell_hz") {
      std::istringstream words(value);
      std::string cell[4], extra;
      if (!(words >> cell[0] >> cell[1] >> cell[2] >> cell[3]) || (words >> extra))
        line.fail("prop_cell_hz: expected four steps, the 1/8, 1/4, 1/2 and 1 LSB cells'");
      for (int index = 0; index < 4; ++index) {
        // A cell steered the wrong way reads a negative step, which the model then runs as it is
        found.prop_cell_hz[index] = line.number("prop_cell_hz", cell[index]);
      }
      found.prop_cells_given = true;
    } else if (key == "bias_fm_decade_hz2") {
      std::istringstream words(value);
      std::vector<std::string> densities;
      for (std::string word; words >> word;) densities.push_back(word);
      if (densities.size() != found.bias_fm_decade_hz2.size())
        line.fail("bias_fm_decade_hz2: expected " + std::to_string(found.bias_fm_decade_hz2.size()) +
                  " densities, one a decade from 1 kHz to 100 MHz, got " + std::to_string(densities.size()));
      for (std::size_t index = 0; index < densities.size(); ++index) {
        found.bias_fm_decade_hz2[index] = line.number(key, densities[index]);
        if (found.bias_fm_decade_hz2[index] < 0) line.fail(key + ": " + densities[index] + " must not be negative");
      }
    } else {
      *numbers.at(key) = line.number(key, value);
    }
  }
  if (input.bad()) throw ParameterError(source + ": read error");

  // Check that every key is there
  if (seen.empty()) throw ParameterError(source + ": empty file, no parameters");
  for (const char* key : {"corner", "ndiv", "f_ref_hz", "dco_point", "prop_step_hz", "lag_s",
                          "carry_kick_s", "code_delay_s", "divider_delay_s", "fb_high_fraction",
                          "bbpd_offset_s", "bbpd_aperture_s"})
    if (!seen.count(key)) throw ParameterError(source + ": no line gives " + key);

  // Take the noise keys all together or not at all
  const std::vector<std::string> noise_keys{"ring_cycle_jitter_s", "ring_flicker_pn_100k_dbc", "ref_jitter_s",
                                            "bias_fm_white_hz2", "bias_fm_decade_hz2"};
  std::string missing;
  int noise_found = 0;
  for (const auto& key : noise_keys) {
    if (seen.count(key)) {
      ++noise_found;
    } else {
      missing += (missing.empty() ? "" : ", ") + key;
    }
  }
  if (noise_found != 0 && noise_found != static_cast<int>(noise_keys.size()))
    throw ParameterError(source + ": the noise keys ring_cycle_jitter_s, ring_flicker_pn_100k_dbc, ref_jitter_s, "
                         "bias_fm_white_hz2 and bias_fm_decade_hz2 go together, and no line gives " + missing);
  found.noise_given = noise_found == static_cast<int>(noise_keys.size());

  // Check the oscillator table's shape
  std::map<int, std::vector<int>> codes;
  for (const auto& [where, line] : points) codes[where.first].push_back(line);
  if (codes.size() < 2) fail_at("dco_point", "dco_point: at least two bands are needed");
  for (const auto& [band, lines] : codes)
    if (lines.size() < 2)
      throw ParameterError(source + ":" + std::to_string(lines.front()) + ": dco_point: band " +
                           std::to_string(band) + " needs at least two codes");

  // Check ranges
  const auto require = [&fail_at](bool condition, const std::string& key, const std::string& rule) {
    if (!condition) fail_at(key, key + " " + rule);
  };
  require(found.reference_hz > 0, "f_ref_hz", "must be positive");
  const double period = found.reference_period();
  require(found.prop_step_hz >= 0, "prop_step_hz", "must not be negative");
  require(found.lag_s >= 0 && found.lag_s < period, "lag_s", "must lie from 0 to one reference period");
  require(std::fabs(found.carry_kick_s) < 0.25 * period, "carry_kick_s",
          "must be under a quarter of the reference period");
  require(found.code_delay_s >= 0 && found.code_delay_s < 0.5 * period, "code_delay_s",
          "must lie from 0 to half the reference period");
  require(found.divider_delay_s >= 0 && found.divider_delay_s < 0.5 * period, "divider_delay_s",
          "must lie from 0 to half the reference period");
  require(found.fb_high_fraction > 0 && found.fb_high_fraction < 1, "fb_high_fraction",
          "must lie between 0 and 1");
  require(found.bbpd_aperture_s >= 0, "bbpd_aperture_s", "must not be negative");
  require(std::fabs(found.bbpd_offset_s) + 0.5 * found.bbpd_aperture_s < 0.5 * period, "bbpd_offset_s",
          "and half the aperture must stay within half the reference period");
  if (found.noise_given) {
    require(found.ring_cycle_jitter_s >= 0, "ring_cycle_jitter_s", "must not be negative");
    require(found.ref_jitter_s >= 0 && found.ref_jitter_s < 0.05 * period, "ref_jitter_s",
            "must lie from 0 to 5 % of the reference period");
    require(found.ring_flicker_pn_100k_dbc < 0, "ring_flicker_pn_100k_dbc", "must be negative");
    require(found.bias_fm_white_hz2 >= 0, "bias_fm_white_hz2", "must not be negative");
  }
  for (const auto& [key, value] : {std::pair<const char*, double>{"bias_residual_wait", found.bias_residual_wait},
                                   {"bias_residual_late", found.bias_residual_late}})
    if (seen.count(key)) require(std::fabs(value) < 0.5, key, "must lie within +-0.5");
  return found;
}

Parameters read_parameters(const std::string& path) {
  std::ifstream input(path);
  if (!input) throw ParameterError(path + ": cannot open");
  return parse_parameters(input, path);
}

}  // namespace gcmodel
