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

// Frequency where a transfer first falls through -3 dB (gain 1/sqrt 2) with rising
// frequency, interpolated on log frequency and dB; NaN when it does not cross
double corner_frequency(const std::vector<double>& hertz, const std::vector<double>& gain);

}  // namespace gcmodel
