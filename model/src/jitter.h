// Jitter from a sampled time error
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

namespace gcmodel {

// Rms of a time error over a band, from its one-sided PSD (which already holds both
// sidebands). The samples are uniform at sample_hz; their mean and linear trend are removed
// and a Hann window is applied. The band must lie below half the sample rate.
double integrated_jitter(const std::vector<double>& samples, double sample_hz, double low_hz, double high_hz);

// Complex amplitude of a tone that falls on a bin of the record
std::complex<double> tone_amplitude(const std::vector<double>& samples, double sample_hz, double hertz);

// Take a tone on a bin out of the record
void remove_tone(std::vector<double>& samples, double sample_hz, double hertz);

// Log-spaced frequencies moved onto distinct bins of a record of the given length
std::vector<double> tone_grid(double low_hz, double high_hz, int count, double sample_hz, std::size_t length);

// Jitter of a noisy record and of its noiseless twin over one band, each taken by
// integrated_jitter, and the random part by power subtraction
struct JitterSplit {
  double total_s = 0;          // tj, the noisy record
  double deterministic_s = 0;  // dj rms, the noiseless record
  double random_s = 0;         // sqrt(max(0, tj^2 - dj^2))
};

JitterSplit split_jitter(const std::vector<double>& noisy, const std::vector<double>& noiseless, double sample_hz,
                         double low_hz, double high_hz);

// Largest max - min of a time error over any span consecutive samples
double worst_peak_to_peak(const std::vector<double>& samples, std::size_t span);

struct Tone {
  double hertz = 0;
  double amplitude_s = 0;
};

// Largest tone of a time error, read through a flat-top window so that a tone between bins
// loses under 0.1 dB. DC and the bins of the excluded tones are left out.
Tone largest_tone(const std::vector<double>& samples, double sample_hz, const std::vector<double>& excluded_hz);

// Sideband of a sinusoidal time error of amplitude A on a carrier, narrowband PM:
// 20 log10(pi f_out A) dBc
double sideband_dbc(double carrier_hz, double amplitude_s);

// Frequency where a transfer first falls through -3 dB (gain 1/sqrt 2) with rising
// frequency, interpolated on log frequency and dB; NaN when it does not cross
double corner_frequency(const std::vector<double>& hertz, const std::vector<double>& gain);

}  // namespace gcmodel
