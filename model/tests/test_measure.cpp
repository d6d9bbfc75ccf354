// ----------------------------------------------------------------------------
// test_measure.cpp   Sine fit, bandwidth, peaking and spreads
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "measure.hpp"

#include <cmath>
#include <functional>
#include <limits>
#include <random>

namespace {

using check::expect;
using check::near;

const double kPi = 3.14159265358979323846;

bool refuses(const std::function<void()>& call) {
    try {
        call();
    } catch (const kr::MeasureError&) {
        return true;
    }
    return false;
}

void sine_fit() {
    // 3 sin(w n + 0.7) over 7 whole periods of 40 samples, on an offset and a slow ramp
    std::vector<double> samples;
    for (int n = 0; n < 280; ++n) samples.push_back(5 + 0.01 * n + 3 * std::sin(2 * kPi * n / 40 + 0.7));
    const auto phasor = kr::sine_phasor(samples, 1.0 / 40);
    near(std::abs(phasor), 3, 1e-9, "sine amplitude");
    near(std::arg(phasor), 0.7, 1e-9, "sine phase");

    // a cosine is a quarter turn ahead, never behind
    std::vector<double> cosine;
    for (int n = 0; n < 280; ++n) cosine.push_back(std::cos(2 * kPi * n / 40));
    near(std::arg(kr::sine_phasor(cosine, 1.0 / 40)), kPi / 2, 1e-9, "cosine phase");

    expect(refuses([] { kr::sine_phasor(std::vector<double>(5, 1.0), 0.1); }), "too few samples refused");
    auto broken = samples;
    broken[17] = std::numeric_limits<double>::quiet_NaN();
    expect(refuses([&] { kr::sine_phasor(broken, 1.0 / 40); }), "NaN sample refused");
    expect(refuses([&] { kr::sine_phasor(samples, 0.5); }), "Nyquist refused");
}

void bandwidth() {
    // first-order low-pass at 1.0 MHz, fifteen points a decade
    std::vector<double> frequencies, magnitudes, doubled;
    for (int i = 0; i <= 30; ++i) {
        const double f = 1e5 * std::pow(10, i / 15.0);
        frequencies.push_back(f);
        magnitudes.push_back(1 / std::sqrt(1 + std::pow(f / 1e6, 2)));
        doubled.push_back(1 / std::sqrt(1 + std::pow(f / 2e6, 2)));
    }
    near(kr::bandwidth_3db(frequencies, magnitudes), 1e6, 0.01e6, "first-order bandwidth");
    near(kr::bandwidth_3db(frequencies, doubled), 2e6, 0.02e6, "doubled bandwidth");
    near(kr::peaking_db(magnitudes), 0, 1e-12, "no peaking in a first-order response");

    // a peak of 1.122 is 1.0 dB, wherever it stands in the list
    std::vector<double> peaked = {1.0, 1.05, 1.122, 0.9, 0.5};
    near(kr::peaking_db(peaked), 20 * std::log10(1.122), 1e-9, "peaking in the middle");
    std::vector<double> reversed(peaked.rbegin(), peaked.rend());
    near(kr::peaking_db(reversed), 20 * std::log10(1.122), 1e-9, "peaking in reversed order");

    expect(refuses([&] { kr::bandwidth_3db(frequencies, std::vector<double>(frequencies.size(), 1.0)); }),
           "a response that never falls is refused");
    std::vector<double> descending(frequencies.rbegin(), frequencies.rend());
    expect(refuses([&] { kr::bandwidth_3db(descending, magnitudes); }), "descending frequencies refused");
    expect(refuses([&] { kr::bandwidth_3db({1e6}, {1.0}); }), "one point refused");
}

void spreads() {
    // worst at the first index, then at the last
    const std::vector<double> fed = {19.5, 19.5, 19.5, 19.5};
    auto first = kr::worst_difference({20.4, 19.6, 19.3, 19.8}, fed);
    near(first.value, 0.9, 1e-12, "worst difference first");
    expect(first.index == 0, "worst index first");
    auto last = kr::worst_difference({19.8, 19.3, 19.6, 20.4}, fed);
    near(last.value, 0.9, 1e-12, "worst difference last");
    expect(last.index == 3, "worst index last");
    auto below = kr::worst_difference({19.5, 18.4, 19.5, 20.0}, fed);
    near(below.value, 1.1, 1e-12, "worst difference below the fed value");

    near(kr::peak_to_peak({3, -2, 7, 1}), 9, 1e-12, "peak to peak");
    near(kr::peak_to_peak({7, 1, 3, -2}), 9, 1e-12, "peak to peak, other order");
    near(kr::slope({1, 3, 5, 7, 9}), 2, 1e-12, "slope");
    near(kr::slope({9, 7, 5, 3, 1}), -2, 1e-12, "negative slope");

    // windows of three: the widest window first, then last; a partial window is left out
    auto wide_first = kr::window_spreads({-4, 0, 1, 0, 0, 1, 0, 0, 0, 9}, {2, 1, 1, 1, 2, 1, 1, 1, 1, 9}, 3);
    expect(wide_first.size() == 3, "three whole windows of three in ten samples");
    near(wide_first[0], 6, 1e-12, "first window from -4 to 2");
    near(wide_first[1], 2, 1e-12, "second window from 0 to 2");
    auto wide_last = kr::window_spreads({0, 0, 1, 0, 0, 1, -4, 0, 0}, {1, 1, 1, 2, 1, 1, 2, 1, 1}, 3);
    near(wide_last[2], 6, 1e-12, "last window from -4 to 2");
    near(wide_last[0], 1, 1e-12, "first window from 0 to 1");
    expect(refuses([] { kr::window_spreads({1, 2}, {2, 3}, 3); }), "no whole window refused");
    expect(refuses([] { kr::window_spreads({1, 2, 3}, {2, 1, 4}, 3); }), "most below least refused");

    expect(refuses([] { kr::worst_difference({1, 2}, {1}); }), "lists of two lengths refused");
    expect(refuses([] { kr::peak_to_peak({}); }), "empty list refused");
    expect(refuses([] { kr::slope({1}); }), "one-sample slope refused");
}

// Welch spectrum integrated over a band: 2^17 samples at 100 MHz in segments of 2^15
void band_jitter() {
    const double rate = 100e6;
    auto sine = [&](double amplitude, double f) {
        std::vector<double> x(1 << 17);
        for (size_t n = 0; n < x.size(); ++n) x[n] = amplitude * std::sin(2 * kPi * f * n / rate + 0.3);
        return x;
    };
    auto rms = [&](const std::vector<double>& x, double low, double high) {
        return kr::band_rms(kr::welch_psd(x, rate, 1 << 15), low, high);
    };

    // 2 ps at 1.2345 MHz is 1.414 ps rms; at 1 kHz, below the band, it is not counted
    const auto inside = sine(2e-12, 1.2345e6);
    const auto below = sine(2e-12, 1e3);
    near(rms(inside, 10e3, 50e6), std::sqrt(2.0) * 1e-12, 0.01e-12, "sine inside 10 kHz to 50 MHz counted whole");
    near(rms(sine(2e-12, 30e3), 10e3, 50e6), std::sqrt(2.0) * 1e-12, 0.02e-12, "sine at 30 kHz counted whole");
    expect(rms(below, 10e3, 50e6) < 0.05e-12, "sine at 1 kHz, below the band, not counted");
    std::vector<double> both(inside.size());
    for (size_t n = 0; n < both.size(); ++n) both[n] = inside[n] + below[n];
    near(rms(both, 10e3, 50e6), std::sqrt(2.0) * 1e-12, 0.02e-12, "the two together read as the inside one");
    expect(rms(inside, 2e6, 50e6) < 0.02e-12, "a band above the sine leaves it out");

    // white noise of unit variance: the share of the band in 0 to 50 MHz
    std::mt19937_64 draw(5);
    std::normal_distribution<double> normal(0.0, 1.0);
    std::vector<double> white(1 << 17);
    for (double& v : white) v = normal(draw);
    near(rms(white, 10e3, 50e6), 1, 0.02, "white noise over the whole band");
    near(rms(white, 0, 25e6), std::sqrt(0.5), 0.02, "white noise over half the band");

    expect(refuses([&] { kr::welch_psd(white, rate, 3000); }), "segment not a power of two refused");
    expect(refuses([&] { kr::welch_psd(std::vector<double>(100, 1.0), rate, 128); }), "record shorter than a segment refused");
    auto broken = white;
    broken[99] = std::numeric_limits<double>::quiet_NaN();
    expect(refuses([&] { kr::welch_psd(broken, rate, 1 << 15); }), "NaN sample refused");
    const kr::Spectrum spectrum = kr::welch_psd(white, rate, 1 << 15);
    expect(spectrum.segments == 7, "seven half-overlapping segments of 2^15 in 2^17 samples");
    expect(refuses([&] { kr::band_rms(spectrum, 50e6, 10e3); }), "band upside down refused");
    expect(refuses([&] { kr::band_rms(spectrum, 10e3, 60e6); }), "band beyond half the rate refused");
}

}  // namespace

int main() {
    sine_fit();
    bandwidth();
    spreads();
    band_jitter();
    return check::finish();
}
