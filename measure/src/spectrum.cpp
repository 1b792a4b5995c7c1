// Reference spur
#include "spectrum.h"

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <memory>
#include <string>
#include <vector>

namespace gcmeasure {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr int kLobeBins = 4;
constexpr std::size_t kMinimumPoints = std::size_t{1} << 14;
constexpr std::size_t kMaximumPoints = std::size_t{1} << 24;

struct FftwFree {
  void operator()(void* memory) const { fftw_free(memory); }
};

std::size_t power_of_two_above(std::size_t count) {
  std::size_t points = kMinimumPoints;
  while (points < count) points *= 2;
  return points;
}

// Resample by linear interpolation on a uniform grid of points over [start, start + span)
void resample(const Signal& signal, double start, double span, std::size_t points, double* out) {
  std::size_t index = 0;
  const std::size_t last = signal.time.size() - 1;
  for (std::size_t point = 0; point < points; ++point) {
    const double time = start + span * static_cast<double>(point) / static_cast<double>(points);
    while (index + 1 < last && signal.time[index + 1] <= time) ++index;
    const double step = signal.time[index + 1] - signal.time[index];
    const double fraction = step > 0 ? std::clamp((time - signal.time[index]) / step, 0.0, 1.0) : 1.0;
    out[point] = signal.value[index] + fraction * (signal.value[index + 1] - signal.value[index]);
  }
}

// Four-term Blackman-Harris taper, main lobe four bins each side
double blackman_harris(std::size_t point, std::size_t points) {
  const double phase = 2 * kPi * static_cast<double>(point) / static_cast<double>(points);
  return 0.35875 - 0.48829 * std::cos(phase) + 0.14128 * std::cos(2 * phase) -
         0.01168 * std::cos(3 * phase);
}

double lobe_power(const std::vector<double>& power, std::size_t centre) {
  double sum = 0;
  for (std::size_t bin = centre - kLobeBins; bin <= centre + kLobeBins; ++bin) sum += power[bin];
  return sum;
}

}  // namespace

Spur measure_reference_spur(const Signal& signal, double reference_hertz, const Window& window) {
  if (!(reference_hertz > 0)) throw MeasureError("reference frequency must be positive");
  const Window clipped = clip(signal, window);

  // Take a whole number of reference periods from the window's start. Bins are
  // then f_ref/periods apart, so a carrier at N*f_ref and its sidebands sit on
  // bin centres exactly `periods` bins apart (coherent sampling). The taper
  // keeps a carrier that is slightly off N*f_ref from leaking into those bins.
  const double cycles = (clipped.to - clipped.from) * reference_hertz;
  const int periods = static_cast<int>(std::floor(cycles + 1e-6));
  if (periods < kMinimumReferencePeriods)
    throw MeasureError("window holds " + std::to_string(periods) + " reference periods, need " +
                       std::to_string(kMinimumReferencePeriods));
  const double span = periods / reference_hertz;
  const double start = clipped.from;

  // Resample well above the simulator's own step
  std::size_t samples = 0;
  for (double time : signal.time) samples += (time >= start && time <= start + span) ? 1 : 0;
  const std::size_t points = std::min(power_of_two_above(4 * samples), kMaximumPoints);
  if (points < samples) throw MeasureError("window too long to resample");

  std::unique_ptr<double, FftwFree> input(fftw_alloc_real(points));
  std::unique_ptr<fftw_complex, FftwFree> output(fftw_alloc_complex(points / 2 + 1));
  if (!input || !output) throw MeasureError("out of memory for the FFT");
  resample(signal, start, span, points, input.get());

  const auto [low, high] = std::minmax_element(input.get(), input.get() + points);
  if (!(*high > *low)) throw MeasureError("flat signal in the window");

  // Remove the mean and taper
  double mean = 0;
  for (std::size_t point = 0; point < points; ++point) mean += input.get()[point];
  mean /= static_cast<double>(points);
  for (std::size_t point = 0; point < points; ++point)
    input.get()[point] = (input.get()[point] - mean) * blackman_harris(point, points);

  // Transform
  fftw_plan plan = fftw_plan_dft_r2c_1d(static_cast<int>(points), input.get(), output.get(),
                                        FFTW_ESTIMATE);
  if (!plan) throw MeasureError("FFTW could not plan the transform");
  fftw_execute(plan);
  fftw_destroy_plan(plan);

  std::vector<double> power(points / 2 + 1);
  for (std::size_t bin = 0; bin < power.size(); ++bin) {
    const std::complex<double> value(output.get()[bin][0], output.get()[bin][1]);
    power[bin] = std::norm(value);
  }

  // Find the carrier above twice the reference
  const std::size_t offset = static_cast<std::size_t>(periods);
  const std::size_t lowest = 2 * offset;
  if (power.size() < 4 * offset + 2 * kLobeBins)
    throw MeasureError("too few resampled points per reference period");
  const std::size_t highest = power.size() - 1 - offset - kLobeBins;
  const std::size_t carrier = static_cast<std::size_t>(
      std::max_element(power.begin() + lowest, power.begin() + highest + 1) - power.begin());
  const double carrier_power = lobe_power(power, carrier);
  double total_power = 0;
  for (std::size_t bin = lowest; bin < power.size(); ++bin) total_power += power[bin];
  if (!(carrier_power > 0.1 * total_power)) throw MeasureError("no carrier in the window");

  // Locate the carrier by the centroid of its lobe
  double moment = 0;
  for (std::size_t bin = carrier - kLobeBins; bin <= carrier + kLobeBins; ++bin)
    moment += static_cast<double>(bin) * power[bin];

  Spur spur;
  spur.carrier_hertz = moment / carrier_power / span;
  spur.lower_dbc = 10 * std::log10(lobe_power(power, carrier - offset) / carrier_power);
  spur.upper_dbc = 10 * std::log10(lobe_power(power, carrier + offset) / carrier_power);
  spur.worst_dbc = std::max(spur.lower_dbc, spur.upper_dbc);
  spur.reference_periods = periods;
  return spur;
}

}  // namespace gcmeasure
