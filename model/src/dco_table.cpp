// Oscillator frequency table
#include "dco_table.h"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <stdexcept>
#include <string>

namespace gcmodel {

namespace {

constexpr int kBands = 64;

// Pick two neighbours from keys sorted upward: those that bracket x, else the two nearest
template <typename Iterator, typename Key>
std::pair<Iterator, Iterator> neighbours(Iterator first, Iterator last, double x, Key key) {
  auto upper = first;
  while (upper != last && key(*upper) <= x) ++upper;
  if (upper == first) ++upper;
  if (upper == last) --upper;
  return {std::prev(upper), upper};
}

}  // namespace

DcoTable::DcoTable(const std::vector<DcoPoint>& points) {
  for (const auto& point : points) bands_[point.band].emplace_back(point.code, point.hertz);
  if (bands_.size() < 2) throw std::invalid_argument("the oscillator table needs at least two bands");
  for (auto& [band, curve] : bands_) {
    std::sort(curve.begin(), curve.end());
    if (curve.size() < 2)
      throw std::invalid_argument("band " + std::to_string(band) + " of the oscillator table needs two codes");
    for (std::size_t index = 1; index < curve.size(); ++index)
      if (curve[index].first == curve[index - 1].first)
        throw std::invalid_argument("band " + std::to_string(band) + " repeats a code");
  }
}

double DcoTable::along(const Curve& curve, double code) {
  const auto [low, high] = neighbours(curve.begin(), curve.end(), code, [](const auto& point) { return point.first; });
  const double slope = (high->second - low->second) / (high->first - low->first);
  return low->second + slope * (code - low->first);
}

double DcoTable::frequency(int band, double code) const {
  double hertz;
  const auto found = bands_.find(band);
  if (found != bands_.end()) {
    hertz = along(found->second, code);
  } else {
    // Interpolate the period between the two nearest measured bands
    const auto [low, high] = neighbours(bands_.begin(), bands_.end(), band, [](const auto& entry) { return entry.first; });
    const double period_low = 1.0 / along(low->second, code);
    const double period_high = 1.0 / along(high->second, code);
    const double share = static_cast<double>(band - low->first) / (high->first - low->first);
    hertz = 1.0 / (period_low + share * (period_high - period_low));
  }
  if (!(hertz > 0) || !std::isfinite(hertz))
    throw std::domain_error("the oscillator table extrapolates to no frequency at band " +
                            std::to_string(band) + " code " + std::to_string(code));
  return hertz;
}

double DcoTable::code_for(int band, double hertz) const {
  double low = 0, high = 255;
  const bool rising = frequency(band, high) > frequency(band, low);
  for (int step = 0; step < 60; ++step) {
    const double middle = 0.5 * (low + high);
    if ((frequency(band, middle) < hertz) == rising)
      low = middle;
    else
      high = middle;
  }
  return 0.5 * (low + high);
}

int DcoTable::nearest_band(double hertz, double code) const {
  // Skip bands that the table cannot reach by extrapolation
  int best = -1;
  double best_error = 0;
  for (int band = 0; band < kBands; ++band) {
    double error;
    try {
      error = std::fabs(frequency(band, code) - hertz);
    } catch (const std::domain_error&) {
      continue;
    }
    if (best < 0 || error < best_error) {
      best = band;
      best_error = error;
    }
  }
  if (best < 0) throw std::domain_error("the oscillator table gives no band a frequency");
  return best;
}

}  // namespace gcmodel
