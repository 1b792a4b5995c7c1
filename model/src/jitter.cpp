// Jitter from a sampled time error
#include "jitter.h"

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace gcmodel {

namespace {

constexpr double kPi = 3.14159265358979323846;
constexpr std::size_t kLeastSamples = 16;
constexpr std::size_t kLeastToneSamples = 64;
constexpr long kFlatTopLobe = 5;

void check_record(const std::vector<double>& samples, double sample_hz) {
  if (samples.size() < kLeastSamples) throw std::invalid_argument("too few samples for a spectrum");
  if (!(sample_hz > 0) || !std::isfinite(sample_hz)) throw std::invalid_argument("the sample rate must be positive");
  for (const double sample : samples)
    if (!std::isfinite(sample)) throw std::invalid_argument("a sample is not a finite number");
}

// Samples less their least-squares line
std::vector<double> detrended(const std::vector<double>& samples) {
  const std::size_t length = samples.size();
  const double count = static_cast<double>(length);
  double mean = 0, slope = 0, spread = 0;
  for (std::size_t index = 0; index < length; ++index) mean += samples[index];
  mean /= count;
  const double middle = 0.5 * (count - 1);
  for (std::size_t index = 0; index < length; ++index) {
    slope += (index - middle) * (samples[index] - mean);
    spread += (index - middle) * (index - middle);
  }
  slope /= spread;
  std::vector<double> residual(length);
  for (std::size_t index = 0; index < length; ++index)
    residual[index] = samples[index] - mean - slope * (index - middle);
  return residual;
}

std::vector<fftw_complex> transform(std::vector<double>& samples) {
  std::vector<fftw_complex> spectrum(samples.size() / 2 + 1);
  fftw_plan plan = fftw_plan_dft_r2c_1d(static_cast<int>(samples.size()), samples.data(), spectrum.data(),
                                        FFTW_ESTIMATE);
  fftw_execute(plan);
  fftw_destroy_plan(plan);
  return spectrum;
}

// Five-term flat-top taper, main lobe five bins each side
double flat_top(std::size_t index, std::size_t length) {
  const double phase = 2 * kPi * static_cast<double>(index) / static_cast<double>(length);
  return 0.21557895 - 0.41663158 * std::cos(phase) + 0.277263158 * std::cos(2 * phase) -
         0.083578947 * std::cos(3 * phase) + 0.006947368 * std::cos(4 * phase);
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

  // Remove the least-squares line, window and transform
  std::vector<double> windowed = detrended(samples);
  double window_power = 0;
  for (std::size_t index = 0; index < length; ++index) {
    const double window = 0.5 - 0.5 * std::cos(2 * kPi * index / count);
    windowed[index] *= window;
    window_power += window * window;
  }
  const std::vector<fftw_complex> spectrum = transform(windowed);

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

JitterSplit split_jitter(const std::vector<double>& noisy, const std::vector<double>& noiseless, double sample_hz,
                         double low_hz, double high_hz) {
  if (noisy.size() != noiseless.size())
    throw std::invalid_argument("the noisy and noiseless records must be of one length");
  JitterSplit split;
  split.total_s = integrated_jitter(noisy, sample_hz, low_hz, high_hz);
  split.deterministic_s = integrated_jitter(noiseless, sample_hz, low_hz, high_hz);

  // Take the random part by power subtraction. This holds while the noise leaves the limit
  // cycle as it is, and a noisy run whose jitter falls below its twin's reads zero.
  const double total = split.total_s, deterministic = split.deterministic_s;
  split.random_s = std::sqrt(std::max(0.0, total * total - deterministic * deterministic));
  return split;
}

double worst_peak_to_peak(const std::vector<double>& samples, std::size_t span) {
  if (span < 2) throw std::invalid_argument("a peak-to-peak window needs two samples or more");
  if (samples.size() < span) throw std::invalid_argument("the record is shorter than the peak-to-peak window");
  for (const double sample : samples)
    if (!std::isfinite(sample)) throw std::invalid_argument("a sample is not a finite number");

  double worst = 0;
  for (std::size_t first = 0; first + span <= samples.size(); ++first) {
    const auto [low, high] = std::minmax_element(samples.begin() + first, samples.begin() + first + span);
    worst = std::max(worst, *high - *low);
  }
  return worst;
}

Tone largest_tone(const std::vector<double>& samples, double sample_hz, const std::vector<double>& excluded_hz) {
  check_record(samples, sample_hz);
  if (samples.size() < kLeastToneSamples) throw std::invalid_argument("too few samples for a tone search");
  const long length = static_cast<long>(samples.size());
  const long half = length / 2;

  // Remove the line, window and transform
  std::vector<double> windowed = detrended(samples);
  double window_sum = 0;
  for (long index = 0; index < length; ++index) {
    const double window = flat_top(index, length);
    windowed[index] *= window;
    window_sum += window;
  }
  const std::vector<fftw_complex> spectrum = transform(windowed);

  // Close the lobes of DC and of every excluded tone
  std::vector<bool> open(half + 1, true);
  const auto close = [&](long centre) {
    for (long bin = std::max(0L, centre - kFlatTopLobe); bin <= std::min(half, centre + kFlatTopLobe); ++bin)
      open[bin] = false;
  };
  close(0);
  for (const double hertz : excluded_hz) {
    if (!std::isfinite(hertz)) throw std::invalid_argument("an excluded tone is not a finite frequency");
    close(std::lround(hertz * length / sample_hz));
  }

  // Close the bins just below half the sample rate too, where a tone's lobe meets its own
  // image. The bin at half the sample rate is read alone, with no image to double.
  for (long bin = half - kFlatTopLobe; bin <= half; ++bin)
    if (2 * bin != length) open[bin] = false;

  // Read the largest open bin
  Tone tone;
  for (long bin = 1; bin <= half; ++bin) {
    if (!open[bin]) continue;
    const double sides = 2 * bin == length ? 1.0 : 2.0;
    const double amplitude = sides * std::hypot(spectrum[bin][0], spectrum[bin][1]) / window_sum;
    if (amplitude > tone.amplitude_s) tone = {bin * sample_hz / length, amplitude};
  }
  return tone;
}

double sideband_dbc(double carrier_hz, double amplitude_s) {
  if (!(carrier_hz > 0) || !(amplitude_s >= 0))
    throw std::invalid_argument("a sideband needs a positive carrier and an amplitude of zero or more");
  return 20 * std::log10(kPi * carrier_hz * amplitude_s);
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
