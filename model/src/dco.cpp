// ----------------------------------------------------------------------------
// dco.cpp   Separable DCO frequency and TDC thresholds
// ----------------------------------------------------------------------------
#include "dco.hpp"

#include <cmath>
#include <sstream>

namespace kr {

double frac(double x) {
    const double f = x - std::floor(x);
    return f >= 1.0 ? 0.0 : f;
}

Dco::Dco(const Fit& fit) : fit_(fit) {
    if (fit_.tables.empty() || fit_.tables.size() > 2)
        throw FitError("a fit holds tables at one or two temperatures, not " + std::to_string(fit_.tables.size()));
}

// ---- tables at a temperature ---------------------------------------------------

double Dco::between(const std::function<double(const Tables&)>& entry, double celsius) const {
    const Tables& first = fit_.tables.front();
    if (fit_.tables.size() == 1) {
        if (std::fabs(celsius - first.temp_c) > 1e-9) {
            std::ostringstream message;
            message << "the fit holds tables at " << first.temp_c << " C alone, none for " << celsius << " C";
            throw FitError(message.str());
        }
        return entry(first);
    }
    const Tables& second = fit_.tables.back();
    const double share = (celsius - first.temp_c) / (second.temp_c - first.temp_c);
    return entry(first) + share * (entry(second) - entry(first));
}

double Dco::coarse(int code, double celsius) const {
    return between([code](const Tables& t) { return t.coarse[code]; }, celsius);
}

double Dco::medium(int code, double celsius) const {
    return between([code](const Tables& t) { return t.medium[code]; }, celsius);
}

double Dco::track_line(int code, double celsius) const {
    return between([code](const Tables& t) { return t.track_at(code); }, celsius);
}

// ---- frequency -----------------------------------------------------------------

double Dco::track_weight(int bit, double celsius) const {
    return track_line(1 << bit, celsius) / track_line(0, celsius) - 1;
}

double Dco::track_gain(int track, double celsius) const {
    double g = 1;
    for (int b = 0; b < kTrackBits; ++b)
        if (track >> b & 1) g += track_weight(b, celsius);
    return g;
}

double Dco::frequency(int coarse_code, int medium_code, int track, double celsius) const {
    return coarse(coarse_code, celsius) * (medium(medium_code, celsius) / medium(fit_.coarse_at_medium, celsius)) *
           (track_gain(track, celsius) / track_gain(fit_.coarse_at_track, celsius));
}

double Dco::drift_per_c(int coarse_code, int medium_code, int track) const {
    if (fit_.tables.size() == 1) throw FitError("the fit holds tables at one temperature, so no drift");
    const double t0 = fit_.tables.front().temp_c, t1 = fit_.tables.back().temp_c;
    const double f0 = frequency(coarse_code, medium_code, track, t0);
    return (frequency(coarse_code, medium_code, track, t1) / f0 - 1) / (t1 - t0);
}

// ---- TDC -----------------------------------------------------------------------

uint16_t Dco::sample(double phase, bool backward) const {
    const double p = backward ? -phase : phase;
    uint16_t word = 0;
    for (int k = 0; k < kTaps; ++k)
        if (frac(p - fit_.rise[k]) < frac(fit_.fall[k] - fit_.rise[k])) word |= uint16_t(1u << k);
    return word;
}

uint16_t Dco::sample(const std::array<double, kTaps>& phases, bool backward) const {
    uint16_t word = 0;
    for (int k = 0; k < kTaps; ++k) {
        const double p = backward ? -phases[k] : phases[k];
        if (frac(p - fit_.rise[k]) < frac(fit_.fall[k] - fit_.rise[k])) word |= uint16_t(1u << k);
    }
    return word;
}

}  // namespace kr
