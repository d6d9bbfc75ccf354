// ----------------------------------------------------------------------------
// measure.hpp   Sine fit, bandwidth, peaking, spreads and spectra
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <stdexcept>
#include <vector>

namespace kr {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Least-squares fit of a + b*n + c*sin(w n) + d*cos(w n); returns c + j d (sine phasor).
std::complex<double> sine_phasor(const std::vector<double>& samples, double cycles_per_sample);

// First -3 dB crossing of |H| (linear magnitudes, frequencies ascending), interpolated in
// log frequency and dB.
double bandwidth_3db(const std::vector<double>& frequencies, const std::vector<double>& magnitudes);

// Largest |H| in dB, zero when the response never rises above 1
double peaking_db(const std::vector<double>& magnitudes);

double peak_to_peak(const std::vector<double>& values);

// Peak-to-peak of each run of `window` consecutive samples, each sample a least and a most
// value; a partial window at the end is left out.
std::vector<double> window_spreads(const std::vector<double>& least, const std::vector<double>& most,
                                   size_t window);

// Largest |read - fed| and its index
struct Worst {
    double value;
    int index;
};
Worst worst_difference(const std::vector<double>& read, const std::vector<double>& fed);

// Least-squares slope of samples against their index
double slope(const std::vector<double>& samples);

// Single-sided power spectral density by Welch's method: Hann-windowed segments of `segment`
// samples (a power of two), overlapping by half, each less its own straight line. Bin k stands
// at k step_hz and spans half a step either side, clipped to 0 and rate / 2.
struct Spectrum {
    double step_hz = 0;
    std::vector<double> density;               // unit^2/Hz, bins 0 to segment / 2
    int segments = 0;
};
Spectrum welch_psd(const std::vector<double>& samples, double rate_hz, size_t segment);

// rms of what lies between f_low and f_high, each bin counted by its share of that band
double band_rms(const Spectrum& spectrum, double f_low_hz, double f_high_hz);

}  // namespace kr
