// ----------------------------------------------------------------------------
// dco.cpp   Separable DCO frequency and TDC thresholds
// ----------------------------------------------------------------------------
#include "dco.hpp"

#include <cmath>

namespace kr {

double frac(double x) {
    const double f = x - std::floor(x);
    return f >= 1.0 ? 0.0 : f;
}

Dco::Dco(const Fit& fit) : fit_(fit) {
    for (int b = 0; b < kTrackBits; ++b) weight_[b] = fit.track_at(1 << b) / fit.track_at(0) - 1;
}

double Dco::track_gain(int track) const {
    double g = 1;
    for (int b = 0; b < kTrackBits; ++b)
        if (track >> b & 1) g += weight_[b];
    return g;
}

double Dco::frequency(int coarse, int medium, int track) const {
    return fit_.coarse[coarse] * (fit_.medium[medium] / fit_.medium[fit_.coarse_at_medium]) *
           (track_gain(track) / track_gain(fit_.coarse_at_track));
}

uint16_t Dco::sample(double phase, bool backward) const {
    const double p = backward ? -phase : phase;
    uint16_t word = 0;
    for (int k = 0; k < kTaps; ++k)
        if (frac(p - fit_.rise[k]) < frac(fit_.fall[k] - fit_.rise[k])) word |= uint16_t(1u << k);
    return word;
}

}  // namespace kr
