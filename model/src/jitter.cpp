// Jitter from a sampled time error
#include "jitter.h"

#include <fftw3.h>

#include <cmath>
#include <stdexcept>

namespace gcmodel {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr std::size_t kLeastSamples = 16;

void check_record(const std::vector<double>& samples, double sample_hz) {
  if (samples.size() < kLeastSamples) throw std::invalid_argument("too few samples for a spectrum");
  if (!(sample_hz > 0) || !std::isfinite(sample_hz)) throw std::invalid_argument("the sample rate must be positive");
  for (const double sample : samples)
    if (!std::isfinite(sample)) throw std::invalid_argument("a sample is not a finite number");
}

double bin_of(std::size_t length, double sample_hz, double hertz) {
  const double bin = hertz * static_cast<double>(length) / sample_hz;
  if (std::fabs(bin - std::round(bin)) > 1e-6 || bin < 1 || bin >= 0.5 * static_cast<double>(length))
    throw std::invalid_argument("a tone must fall on a bin below half the sample rate");
  return std::round(bin);
}

}  // namespace

double integrated_jitter(const std::vector<double>& samples, double sample_hz, double low_hz, double high_hz) {
  check_record(samples, sample_hz);
  if (!(low_hz >= 0 && high_hz > low_hz && high_hz <= 0.5 * sample_hz))
    throw std::invalid_argument("the band must be rising and lie below half the sample rate");
  const std::size_t length = samples.size();
  const double count = static_cast<double>(length);

  // Remove the least-squares line
  double mean = 0, slope = 0, spread = 0;
  for (std::size_t index = 0; index < length; ++index) mean += samples[index];
  mean /= count;
  const double middle = 0.5 * (count - 1);
  for (std::size_t index = 0; index < length; ++index) {
    slope += (index - middle) * (samples[index] - mean);
    spread += (index - middle) * (index - middle);
  }
  slope /= spread;

  // Window and transform
  std::vector<double> windowed(length);
  double window_power = 0;
  for (std::size_t index = 0; index < length; ++index) {
    const double window = 0.5 - 0.5 * std::cos(2 * kPi * index / count);
    windowed[index] = window * (samples[index] - mean - slope * (index - middle));
    window_power += window * window;
  }
  std::vector<fftw_complex> spectrum(length / 2 + 1);
  fftw_plan plan = fftw_plan_dft_r2c_1d(static_cast<int>(length), windowed.data(), spectrum.data(), FFTW_ESTIMATE);
  fftw_execute(plan);
  fftw_destroy_plan(plan);

  // Sum the one-sided density over the band's bins
  const double resolution = sample_hz / count;
  double power = 0;
  for (std::size_t bin = 1; bin < length / 2; ++bin) {
    const double hertz = bin * resolution;
    if (hertz < low_hz || hertz > high_hz) continue;
    const double magnitude = spectrum[bin][0] * spectrum[bin][0] + spectrum[bin][1] * spectrum[bin][1];
    power += 2 * magnitude / (sample_hz * window_power) * resolution;
  }
  return std::sqrt(power);
}

std::complex<double> tone_amplitude(const std::vector<double>& samples, double sample_hz, double hertz) {
  check_record(samples, sample_hz);
  const double bin = bin_of(samples.size(), sample_hz, hertz);
  std::complex<double> sum = 0;
  const double count = static_cast<double>(samples.size());
  for (std::size_t index = 0; index < samples.size(); ++index)
    sum += samples[index] * std::polar(1.0, -2 * kPi * bin * index / count);
  return 2.0 * sum / count;
}

void remove_tone(std::vector<double>& samples, double sample_hz, double hertz) {
  const std::complex<double> amplitude = tone_amplitude(samples, sample_hz, hertz);
  const double bin = bin_of(samples.size(), sample_hz, hertz);
  const double count = static_cast<double>(samples.size());
  for (std::size_t index = 0; index < samples.size(); ++index)
    samples[index] -= std::real(amplitude * std::polar(1.0, 2 * kPi * bin * index / count));
}

std::vector<double> tone_grid(double low_hz, double high_hz, int count, double sample_hz, std::size_t length) {
  if (count < 2 || !(low_hz > 0 && high_hz > low_hz)) throw std::invalid_argument("a tone grid needs a rising band");
  const double resolution = sample_hz / static_cast<double>(length);
  std::vector<double> grid;
  for (int index = 0; index < count; ++index) {
    const double hertz = low_hz * std::pow(high_hz / low_hz, static_cast<double>(index) / (count - 1));
    double bin = std::max(1.0, std::round(hertz / resolution));
    if (!grid.empty() && bin * resolution <= grid.back()) bin = std::round(grid.back() / resolution) + 1;
    grid.push_back(bin * resolution);
  }
  bin_of(length, sample_hz, grid.back());
  return grid;
}

double corner_frequency(const std::vector<double>& hertz, const std::vector<double>& gain) {
  if (hertz.size() != gain.size() || hertz.size() < 2) throw std::invalid_argument("a transfer needs matching points");
  const double corner = -10 * std::log10(2.0);
  if (20 * std::log10(gain.front()) < corner) return NAN;
  for (std::size_t index = 1; index < hertz.size(); ++index) {
    const double before = 20 * std::log10(gain[index - 1]);
    const double after = 20 * std::log10(gain[index]);
    if (before >= corner && after < corner) {
      const double share = (before - corner) / (before - after);
      return hertz[index - 1] * std::pow(hertz[index] / hertz[index - 1], share);
    }
  }
  return NAN;
}

}  // namespace gcmodel
