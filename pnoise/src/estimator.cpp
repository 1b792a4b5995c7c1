// Delay-line phase-noise estimate
#include "estimator.h"

#include <algorithm>
#include <cmath>
#include <map>

namespace pnoise {

double ring_shaping(double offset_hz, double oscillation_hz) {
  double cotangent = 1.0 / std::tan(pi * offset_hz / (2.0 * oscillation_hz));
  return 0.25 * cotangent * cotangent;
}

double ring_shaping_small_offset(double offset_hz, double oscillation_hz) {
  double ratio = oscillation_hz / (pi * offset_hz);
  return ratio * ratio;
}

double decibels(double ratio) { return 10.0 * std::log10(ratio); }

double Spectrum::at(double offset_hz) const {
  if (frequency.size() < 2 || frequency.size() != density.size()) throw InputError("spectrum has no grid");
  if (offset_hz < frequency.front() * (1 - 1e-9) || offset_hz > frequency.back() * (1 + 1e-9))
    throw InputError("offset " + std::to_string(offset_hz) + " Hz lies outside the spectrum's grid");
  auto upper = std::upper_bound(frequency.begin(), frequency.end(), offset_hz);
  std::size_t i = std::clamp<std::size_t>(upper - frequency.begin(), 1, frequency.size() - 1);
  double low = density[i - 1], high = density[i];
  if (low <= 0 || high <= 0) {
    double fraction = (offset_hz - frequency[i - 1]) / (frequency[i] - frequency[i - 1]);
    return low + fraction * (high - low);
  }
  double fraction = std::log(offset_hz / frequency[i - 1]) / std::log(frequency[i] / frequency[i - 1]);
  return std::exp(std::log(low) + fraction * std::log(high / low));
}

double ring_density(const Spectrum& stage, int stages, double oscillation_hz, double offset_hz) {
  return stages * stage.at(offset_hz) * ring_shaping(offset_hz, oscillation_hz);
}

double integrated_jitter(const std::function<double(double)>& density, Sides sides, double from_hz, double to_hz,
                         double oscillation_hz, double loop_bandwidth_hz, int steps) {
  if (!(from_hz > 0 && to_hz > from_hz) || steps < 2) throw InputError("bad integration range");

  // Integrate over log frequency by trapezoids
  double step = std::log(to_hz / from_hz) / steps;
  double variance = 0;
  for (int i = 0; i <= steps; ++i) {
    double f = from_hz * std::exp(i * step);
    double high_pass = loop_bandwidth_hz > 0 ? f * f / (f * f + loop_bandwidth_hz * loop_bandwidth_hz) : 1.0;
    double weight = (i == 0 || i == steps) ? 0.5 : 1.0;
    variance += weight * density(f) * high_pass * f * step;
  }

  // Count the lower sideband of a two-sided density
  if (sides == Sides::two) variance *= 2.0;
  return std::sqrt(variance) / (2.0 * pi * oscillation_hz);
}

namespace {

// Sensitivity at a time, read on straight lines between kicks around the period
double sensitivity_at(const std::vector<Kick>& kicks, double period, double time) {
  auto after = std::upper_bound(kicks.begin(), kicks.end(), time, [](double t, const Kick& k) { return t < k.time; });
  Kick low, high;
  if (after == kicks.begin() || after == kicks.end()) {
    low = kicks.back();
    high = kicks.front();
    if (after == kicks.begin()) low.time -= period;
    else high.time += period;
  } else {
    low = *(after - 1);
    high = *after;
  }
  return low.sensitivity + (high.sensitivity - low.sensitivity) * (time - low.time) / (high.time - low.time);
}

// Trapezoid weights of points around one period
std::vector<double> period_weights(const std::vector<double>& points, double period) {
  std::size_t count = points.size();
  std::vector<double> weights(count);
  if (count == 1) {
    weights[0] = period;
    return weights;
  }
  for (std::size_t j = 0; j < count; ++j) {
    double previous = j == 0 ? points[count - 1] - period : points[j - 1];
    double next = j + 1 == count ? points[0] + period : points[j + 1];
    weights[j] = 0.5 * (next - previous);
  }
  return weights;
}

}  // namespace

Estimate estimate(const StageCase& input) {
  Estimate found;
  found.oscillation_hz = input.oscillation_hz;
  found.stages = input.stages;
  double period = input.period();
  std::size_t bins = input.frequencies.size();

  for (double point : input.points) found.sensitivity.push_back(sensitivity_at(input.kicks, period, point));
  auto weights = period_weights(input.points, period);

  // Sum each device's noise over the cycle
  // White noise adds in power over the cycle. Flicker noise is one slow process per device, so its
  // current at every bias point is taken as fully correlated and added in amplitude before squaring.
  struct Sum {
    std::string group;
    NoiseKind kind;
    std::vector<double> value;
  };
  std::map<std::string, Sum> devices;
  for (const auto& noise : input.sources) {
    std::string key = noise.device + (noise.kind == NoiseKind::thermal ? "/thermal" : "/flicker");
    auto& sum = devices.try_emplace(key, Sum{noise.group, noise.kind, std::vector<double>(bins, 0.0)}).first->second;
    double gamma = found.sensitivity[noise.point];
    double weight = weights[noise.point];
    for (std::size_t b = 0; b < bins; ++b) {
      double two_sided = 0.5 * noise.density[b];
      sum.value[b] += noise.kind == NoiseKind::thermal ? weight * gamma * gamma * two_sided
                                                       : weight * gamma * std::sqrt(two_sided);
    }
  }

  // Turn timing into phase
  // A shift dt of one edge moves the fundamental by pi*dt/T, and the white part is sampled once per period
  // (A. Homayoun, "Novel RF Analysis and Design Techniques", PhD dissertation, UCLA, 2013, Sections 2.9 and 2.10).
  std::map<std::pair<std::string, NoiseKind>, std::vector<double>> groups;
  found.stage.frequency = input.frequencies;
  found.stage.density.assign(bins, 0.0);
  for (const auto& [key, sum] : devices) {
    auto& group = groups.try_emplace({sum.group, sum.kind}, std::vector<double>(bins, 0.0)).first->second;
    for (std::size_t b = 0; b < bins; ++b) {
      double phase = sum.kind == NoiseKind::thermal ? pi * pi / period * sum.value[b]
                                                    : std::pow(pi / period * sum.value[b], 2);
      group[b] += phase;
      found.stage.density[b] += phase;
    }
  }
  for (const auto& [key, density] : groups) found.sources.push_back({key.first, key.second, {input.frequencies, density}});
  return found;
}

double Estimate::ring_part(NoiseKind kind, double offset_hz) const {
  double part = 0;
  for (const auto& source : sources)
    if (source.kind == kind) part += source.stage.at(offset_hz);
  return stages * part * ring_shaping(offset_hz, oscillation_hz);
}

double cycle_jitter_thermal(const Estimate& found) {
  // Take the flat white level mid-grid: S_stage = (pi^2/T) * integral of G^2 S, and each cycle adds that integral per stage
  const auto& grid = found.stage.frequency;
  double middle = std::sqrt(grid.front() * grid.back());
  double thermal = 0;
  for (const auto& source : found.sources)
    if (source.kind == NoiseKind::thermal) thermal += source.stage.at(middle);
  return std::sqrt(found.stages * thermal / found.oscillation_hz) / pi;
}

Compact compact(const StageCase& input) {
  Compact found;
  found.oscillation_hz = input.oscillation_hz;
  std::size_t bins = input.frequencies.size();
  double thermal_energy = boltzmann * input.temperature_k;

  // Gather each side's noise at its own crossing
  double current[2] = {0, 0};
  std::vector<double> white_noise[2], flicker_noise[2];
  for (const auto& crossing : input.crossings) {
    int side = crossing.falling ? 0 : 1;
    current[side] = crossing.current;
    white_noise[side].assign(bins, 0.0);
    flicker_noise[side].assign(bins, 0.0);
    for (const auto& noise : input.sources) {
      if (noise.point != crossing.point || side_of(noise.group) != (crossing.falling ? "n" : "p")) continue;
      auto& target = noise.kind == NoiseKind::thermal ? white_noise[side] : flicker_noise[side];
      for (std::size_t b = 0; b < bins; ++b) target[b] += 0.5 * noise.density[b];
    }
  }

  // Apply (3.16) and (3.17) with the sides' own currents
  // The equations take one I_D for both sides, so each side's noise is scaled by its own current here.
  double f0 = input.oscillation_hz;
  found.white.frequency = found.flicker.frequency = input.frequencies;
  for (std::size_t b = 0; b < bins; ++b) {
    double f = input.frequencies[b];
    double scale = f0 * f0 / (f * f);
    double devices = 0.5 * (white_noise[0][b] / (current[0] * current[0]) + white_noise[1][b] / (current[1] * current[1]));
    double switching = 0.5 * (2 * thermal_energy / (current[0] * input.supply_v) + 2 * thermal_energy / (current[1] * input.supply_v));
    found.white.density.push_back(scale * (devices + switching));
    double flicker = flicker_noise[0][b] / (current[0] * current[0]) + flicker_noise[1][b] / (current[1] * current[1]);
    found.flicker.density.push_back(scale * flicker / (4.0 * input.stages));
  }
  return found;
}

}  // namespace pnoise
