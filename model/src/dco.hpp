// ----------------------------------------------------------------------------
// dco.hpp   Separable DCO frequency and TDC thresholds
// ----------------------------------------------------------------------------
#pragma once

#include "fit_file.hpp"

#include <cstdint>

namespace kr {

class Dco {
public:
    explicit Dco(const Fit& fit);

    // f(c, m, t) = coarse[c] * medium[m] / medium[Mc] * g(t) / g(Tc), at the corner's temperature
    double frequency(int coarse, int medium, int track) const;
    double track_gain(int track) const;        // g(t) = 1 + sum of w_b over the set bits
    double track_weight(int bit) const { return weight_[bit]; }

    // Tap K reads 1 when frac(phase - RISE_K) < frac(FALL_K - RISE_K); a backward ring
    // reads -phase.
    uint16_t sample(double phase, bool backward) const;

    const Fit& fit() const { return fit_; }

private:
    Fit fit_;
    double weight_[kTrackBits];
};

double frac(double x);

}  // namespace kr
