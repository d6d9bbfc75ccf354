// ----------------------------------------------------------------------------
// measure.cpp   Sine fit, bandwidth, peaking, spreads and spectra
// ----------------------------------------------------------------------------
#include "measure.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>

namespace kr {

namespace {

const double kPi = 3.14159265358979323846;

// Solves the 4x4 normal equations by Gaussian elimination with partial pivoting.
std::array<double, 4> solve(std::array<std::array<double, 5>, 4> a) {
    for (int col = 0; col < 4; ++col) {
        int pivot = col;
        for (int r = col + 1; r < 4; ++r)
            if (std::fabs(a[r][col]) > std::fabs(a[pivot][col])) pivot = r;
        if (std::fabs(a[pivot][col]) < 1e-12) throw MeasureError("sine fit is singular");
        std::swap(a[col], a[pivot]);
        for (int r = 0; r < 4; ++r) {
            if (r == col) continue;
            const double factor = a[r][col] / a[col][col];
            for (int c = col; c < 5; ++c) a[r][c] -= factor * a[col][c];
        }
    }
    std::array<double, 4> x{};
    for (int r = 0; r < 4; ++r) x[r] = a[r][4] / a[r][r];
    return x;
}

void require_finite(const std::vector<double>& values, const char* what) {
    for (double v : values)
        if (!std::isfinite(v)) throw MeasureError(std::string(what) + " holds a value that is not finite");
}

// In-place radix-2 transform, X_k = sum x_n exp(-j 2 pi k n / N)
void fft(std::vector<std::complex<double>>& x) {
    const size_t n = x.size();
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(x[i], x[j]);
    }
    for (size_t length = 2; length <= n; length <<= 1) {
        const std::complex<double> turn = std::polar(1.0, -2 * kPi / length);
        for (size_t start = 0; start < n; start += length) {
            std::complex<double> w = 1;
            for (size_t k = 0; k < length / 2; ++k) {
                const std::complex<double> a = x[start + k], b = w * x[start + k + length / 2];
                x[start + k] = a + b;
                x[start + k + length / 2] = a - b;
                w *= turn;
            }
        }
    }
}

}  // namespace

std::complex<double> sine_phasor(const std::vector<double>& samples, double cycles_per_sample) {
    if (samples.size() < 8) throw MeasureError("sine fit needs at least 8 samples");
    if (!(cycles_per_sample > 0 && cycles_per_sample < 0.5))
        throw MeasureError("sine fit frequency outside (0, 0.5) cycles a sample");
    require_finite(samples, "sine fit input");

    std::array<std::array<double, 5>, 4> normal{};
    const double mid = 0.5 * (samples.size() - 1);
    for (size_t n = 0; n < samples.size(); ++n) {
        const double w = 2 * kPi * cycles_per_sample * n;
        const std::array<double, 4> basis = {1.0, (n - mid) / samples.size(), std::sin(w), std::cos(w)};
        for (int r = 0; r < 4; ++r) {
            for (int c = 0; c < 4; ++c) normal[r][c] += basis[r] * basis[c];
            normal[r][4] += basis[r] * samples[n];
        }
    }
    const auto x = solve(normal);
    return {x[2], x[3]};
}

double bandwidth_3db(const std::vector<double>& frequencies, const std::vector<double>& magnitudes) {
    if (frequencies.size() != magnitudes.size() || frequencies.size() < 2)
        throw MeasureError("bandwidth needs at least two points of frequency and magnitude");
    require_finite(frequencies, "frequency list");
    require_finite(magnitudes, "magnitude list");
    for (size_t i = 1; i < frequencies.size(); ++i)
        if (!(frequencies[i] > frequencies[i - 1] && frequencies[i - 1] > 0))
            throw MeasureError("frequencies must be positive and ascending");

    const double edge = 20 * std::log10(std::sqrt(0.5));
    auto db = [](double m) { return 20 * std::log10(std::max(m, 1e-12)); };
    if (db(magnitudes[0]) < edge) throw MeasureError("response already below -3 dB at the first frequency");
    for (size_t i = 1; i < frequencies.size(); ++i) {
        const double a = db(magnitudes[i - 1]), b = db(magnitudes[i]);
        if (b < edge) {
            const double share = (a - edge) / (a - b);
            const double la = std::log(frequencies[i - 1]), lb = std::log(frequencies[i]);
            return std::exp(la + share * (lb - la));
        }
    }
    throw MeasureError("response never falls below -3 dB over the frequencies run");
}

double peaking_db(const std::vector<double>& magnitudes) {
    if (magnitudes.empty()) throw MeasureError("peaking of an empty response");
    require_finite(magnitudes, "magnitude list");
    const double top = *std::max_element(magnitudes.begin(), magnitudes.end());
    return std::max(0.0, 20 * std::log10(top));
}

double peak_to_peak(const std::vector<double>& values) {
    if (values.empty()) throw MeasureError("peak to peak of no values");
    require_finite(values, "peak-to-peak input");
    const auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

std::vector<double> window_spreads(const std::vector<double>& least, const std::vector<double>& most,
                                   size_t window) {
    if (least.size() != most.size()) throw MeasureError("window spreads need least and most of one length");
    if (window == 0 || least.size() < window) throw MeasureError("window spreads need at least one whole window");
    require_finite(least, "least values");
    require_finite(most, "most values");
    std::vector<double> spreads;
    for (size_t start = 0; start + window <= least.size(); start += window) {
        double low = least[start], high = most[start];
        for (size_t i = start; i < start + window; ++i) {
            if (most[i] < least[i]) throw MeasureError("a sample's most lies below its least");
            low = std::min(low, least[i]);
            high = std::max(high, most[i]);
        }
        spreads.push_back(high - low);
    }
    return spreads;
}

Worst worst_difference(const std::vector<double>& read, const std::vector<double>& fed) {
    if (read.size() != fed.size() || read.empty())
        throw MeasureError("worst difference needs two lists of one non-zero length");
    require_finite(read, "read list");
    require_finite(fed, "fed list");
    Worst worst{-1, -1};
    for (size_t i = 0; i < read.size(); ++i) {
        const double d = std::fabs(read[i] - fed[i]);
        if (d > worst.value) worst = {d, static_cast<int>(i)};
    }
    return worst;
}

double slope(const std::vector<double>& samples) {
    if (samples.size() < 2) throw MeasureError("slope needs at least two samples");
    require_finite(samples, "slope input");
    const double n = samples.size(), mid = 0.5 * (n - 1);
    double sxy = 0, sxx = 0;
    for (size_t i = 0; i < samples.size(); ++i) {
        sxy += (i - mid) * samples[i];
        sxx += (i - mid) * (i - mid);
    }
    return sxy / sxx;
}

// ---- spectrum --------------------------------------------------------------

Spectrum welch_psd(const std::vector<double>& samples, double rate_hz, size_t segment) {
    if (segment < 16 || (segment & (segment - 1)) != 0) throw MeasureError("Welch segment must be a power of two, 16 or more");
    if (samples.size() < segment) throw MeasureError("Welch estimate needs at least one whole segment");
    if (!(rate_hz > 0)) throw MeasureError("Welch estimate needs a positive sample rate");
    require_finite(samples, "spectrum input");

    // periodic Hann window and its power sum U
    std::vector<double> window(segment);
    double power = 0;
    for (size_t n = 0; n < segment; ++n) {
        window[n] = 0.5 * (1 - std::cos(2 * kPi * n / segment));
        power += window[n] * window[n];
    }

    Spectrum spectrum;
    spectrum.step_hz = rate_hz / segment;
    spectrum.density.assign(segment / 2 + 1, 0.0);
    std::vector<std::complex<double>> x(segment);
    const double mid = 0.5 * (segment - 1);
    for (size_t start = 0; start + segment <= samples.size(); start += segment / 2) {
        // straight line removed
        double mean = 0, sxy = 0, sxx = 0;
        for (size_t n = 0; n < segment; ++n) mean += samples[start + n] / segment;
        for (size_t n = 0; n < segment; ++n) {
            sxy += (n - mid) * (samples[start + n] - mean);
            sxx += (n - mid) * (n - mid);
        }
        const double rise = sxy / sxx;
        for (size_t n = 0; n < segment; ++n)
            x[n] = window[n] * (samples[start + n] - mean - rise * (n - mid));

        fft(x);
        for (size_t k = 0; k <= segment / 2; ++k) spectrum.density[k] += 2 * std::norm(x[k]) / (rate_hz * power);
        ++spectrum.segments;
    }
    for (double& d : spectrum.density) d /= spectrum.segments;
    return spectrum;
}

double band_rms(const Spectrum& spectrum, double f_low_hz, double f_high_hz) {
    if (spectrum.density.size() < 2 || !(spectrum.step_hz > 0)) throw MeasureError("band rms of an empty spectrum");
    const double top = spectrum.step_hz * (spectrum.density.size() - 1);
    if (!(f_low_hz >= 0 && f_low_hz < f_high_hz && f_high_hz <= top * (1 + 1e-12)))
        throw MeasureError("band outside the spectrum or upside down");
    double variance = 0;
    for (size_t k = 0; k < spectrum.density.size(); ++k) {
        const double low = std::max({0.0, (k - 0.5) * spectrum.step_hz, f_low_hz});
        const double high = std::min({top, (k + 0.5) * spectrum.step_hz, f_high_hz});
        if (high > low) variance += spectrum.density[k] * (high - low);
    }
    return std::sqrt(variance);
}

}  // namespace kr
