// ----------------------------------------------------------------------------
// noise.cpp   Noise file and the loop's seeded noise sources
// ----------------------------------------------------------------------------
#include "noise.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace kr {

namespace {

const double kPi = 3.14159265358979323846;

// Flicker corners
constexpr double kLowestCornerHz  = 100;
constexpr double kCornersADecade  = 2;
// The sequence is held over each step, so a corner above the step's Nyquist frequency would
// fold a white floor into the band. Corners up to 0.4 of the step rate (31.6 MHz at 10 ns)
// keep the sum within 0.3 dB of h / f from 1 kHz to 30 MHz, and 1.4 dB over at 50 MHz.
constexpr double kHighestCornerSteps = 0.4;

double db_to_ratio(double db) { return std::pow(10.0, db / 10); }

}  // namespace

// ---- noise file ------------------------------------------------------------

NoiseFile read_noise(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw NoiseError(path + ": cannot open");

    NoiseFile noise;
    noise.path = path;
    const std::map<std::string, double*> keys = {
        {"f0_hz", &noise.f0_hz},
        {"white_fm_dbc_1mhz", &noise.white_fm_dbc_1mhz},
        {"flicker_fm_dbc_100khz", &noise.flicker_fm_dbc_100khz},
        {"tdc_jitter_s", &noise.tdc_jitter_s},
        {"ref_jitter_s", &noise.ref_jitter_s},
    };
    std::map<std::string, int> seen;
    int line = 0;
    auto fail = [&](const std::string& what) {
        throw NoiseError(path + " line " + std::to_string(line) + ": " + what);
    };

    std::string text;
    while (std::getline(in, text)) {
        ++line;
        const size_t hash = text.find('#');
        if (line == 1 && (hash == std::string::npos || text.find_first_not_of(" \t") != hash))
            fail("the first line must be a comment naming the generator");
        if (hash != std::string::npos) text.erase(hash);

        std::istringstream words(text);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty()) continue;

        const std::string& key = fields[0];
        const auto found = keys.find(key);
        if (found == keys.end()) fail("unknown key '" + key + "'");
        if (seen[key]++) fail("'" + key + "' given twice");
        if (fields.size() != 2) fail("'" + key + "' takes one value, found " + std::to_string(fields.size() - 1));

        errno = 0;
        char* end = nullptr;
        const double value = std::strtod(fields[1].c_str(), &end);
        if (*end != '\0' || errno != 0 || !std::isfinite(value)) fail("not a number: '" + fields[1] + "'");
        if (key == "f0_hz" && value <= 0) fail("f0_hz must be positive");
        if ((key == "tdc_jitter_s" || key == "ref_jitter_s") && value < 0) fail(key + " must not be negative");
        *found->second = value;
    }

    if (line == 0) throw NoiseError(path + " line 1: empty file");
    for (const auto& [key, value] : keys)
        if (!seen.count(key))
            throw NoiseError(path + " line " + std::to_string(line) + " (end of file): '" + key + "' missing");
    return noise;
}

// ---- levels ----------------------------------------------------------------

double period_jitter_s(double l_dbc_hz, double df_hz, double f0_hz) {
    const double L = db_to_ratio(l_dbc_hz);
    const double T0 = 1 / f0_hz;
    return std::sqrt(L * df_hz * df_hz * T0 / (f0_hz * f0_hz));
}

double flicker_s_y(double l_dbc_hz, double df_hz, double f0_hz) {
    const double A = db_to_ratio(l_dbc_hz) * df_hz * df_hz * df_hz;
    return 2 * A / (f0_hz * f0_hz);
}

// ---- generators ------------------------------------------------------------

uint64_t source_seed(uint64_t seed, Stream stream) {
    // splitmix64 of the seed and the stream's number
    uint64_t z = seed + 0x9e3779b97f4a7c15ull * (static_cast<uint64_t>(stream) + 1);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ull;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebull;
    return z ^ (z >> 31);
}

Gaussian::Gaussian(uint64_t seed) : draw_(seed) {}

// Each process steps exactly: x <- a x + sigma sqrt(1 - a^2) w with a = exp(-lambda step),
// and starts from its stationary spread, so the sum needs no settling.
Flicker::Flicker(double s_y_h, double step_s, uint64_t seed) : gaussian_(seed) {
    if (!(s_y_h >= 0) || !(step_s > 0)) throw NoiseError("flicker needs a level h >= 0 and a positive step");
    const double ratio = std::pow(10.0, 1 / kCornersADecade);
    const double sigma = std::sqrt(s_y_h * std::log(ratio));
    for (double f = kLowestCornerHz; f <= kHighestCornerSteps / step_s; f *= ratio) {
        const double a = std::exp(-2 * kPi * f * step_s);
        corner_hz_.push_back(f);
        pole_.push_back(a);
        drive_.push_back(sigma * std::sqrt(1 - a * a));
        state_.push_back(sigma * gaussian_());
    }
}

double Flicker::next() {
    double y = 0;
    for (size_t k = 0; k < state_.size(); ++k) {
        state_[k] = pole_[k] * state_[k] + drive_[k] * gaussian_();
        y += state_[k];
    }
    return y;
}

}  // namespace kr
