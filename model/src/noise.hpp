// ----------------------------------------------------------------------------
// noise.hpp   Noise file and the loop's seeded noise sources
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

namespace kr {

struct NoiseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr double kWhiteOffsetHz   = 1e6;       // offset of white_fm_dbc_1mhz
constexpr double kFlickerOffsetHz = 1e5;       // offset of flicker_fm_dbc_100khz

// The ring's and the sampler's noise as the noise benches estimate them
struct NoiseFile {
    std::string path;
    double f0_hz                 = 0;
    double white_fm_dbc_1mhz     = 0;          // L(1 MHz) of the 1/f^2 part alone
    double flicker_fm_dbc_100khz = 0;          // L(100 kHz) of the 1/f^3 part alone
    double tdc_jitter_s          = 0;          // rms threshold jitter of one saff sample
    double ref_jitter_s          = 0;          // rms jitter of one CKREF edge
};

// Throws NoiseError naming the file and line.
NoiseFile read_noise(const std::string& path);

// White frequency noise as period jitter: sigma_T^2 = L(df) df^2 T0 / f0^2
double period_jitter_s(double l_dbc_hz, double df_hz, double f0_hz);

// Flicker frequency noise: S_y(f) = 2 A / (f0^2 f) single-sided, with A = L(df) df^3.
// Returns h of S_y(f) = h / f.
double flicker_s_y(double l_dbc_hz, double df_hz, double f0_hz);

// Seeded unit normal draws, one generator for each source
class Gaussian {
public:
    explicit Gaussian(uint64_t seed);
    double operator()() { return normal_(draw_); }

private:
    std::mt19937_64 draw_;
    std::normal_distribution<double> normal_{0.0, 1.0};
};

// Seed of each source's generator from the run's seed, so that the sources draw apart
enum class Stream { dco_white, dco_flicker, tdc_threshold, ref_edge };
uint64_t source_seed(uint64_t seed, Stream stream);

// Fractional frequency y with S_y(f) = h / f, one value a step, as a sum of first-order
// (Ornstein-Uhlenbeck) processes with corners two a decade. Each process, of variance
// sigma_k^2 and corner f_k, has S_k(f) = 4 sigma_k^2 lambda_k / (lambda_k^2 + (2 pi f)^2)
// with lambda_k = 2 pi f_k, and the sum over corners a ratio r apart is h / f when
// sigma_k^2 = h ln r.
class Flicker {
public:
    Flicker(double s_y_h, double step_s, uint64_t seed);
    double next();                             // y over the next step
    const std::vector<double>& corners_hz() const { return corner_hz_; }

private:
    std::vector<double> corner_hz_, pole_, drive_, state_;
    Gaussian gaussian_;
};

}  // namespace kr
