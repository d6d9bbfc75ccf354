// ----------------------------------------------------------------------------
// dco.hpp   Separable DCO frequency and TDC thresholds
// ----------------------------------------------------------------------------
#pragma once

#include "fit_file.hpp"

#include <cstdint>
#include <functional>

namespace kr {

class Dco {
public:
    explicit Dco(const Fit& fit);

    // Each bank's table at temperature T, linear in T through its two measured tables and
    // extrapolated beyond them. A fit with tables at one temperature holds only there.
    double coarse(int code, double celsius) const;
    double medium(int code, double celsius) const;
    double track_line(int code, double celsius) const;     // at a code of kTrackPoints

    // f(c, m, t, T) = coarse_T[c] * medium_T[m] / medium_T[Mc] * g_T(t) / g_T(Tc)
    double frequency(int coarse, int medium, int track, double celsius) const;
    double frequency(int coarse, int medium, int track) const {
        return frequency(coarse, medium, track, corner_c());
    }
    double track_gain(int track, double celsius) const;    // g_T(t) = 1 + sum of w_b,T over the set bits
    double track_weight(int bit, double celsius) const;    // w_b,T = track_T[2^b] / track_T[0] - 1

    // 1/f df/dT at a code, at the corner's temperature (per C)
    double drift_per_c(int coarse, int medium, int track) const;

    double corner_c() const { return fit_.tables.front().temp_c; }

    // Tap K reads 1 when frac(phase - RISE_K) < frac(FALL_K - RISE_K); a backward ring
    // reads -phase.
    uint16_t sample(double phase, bool backward) const;
    uint16_t sample(const std::array<double, kTaps>& phases, bool backward) const;   // tap K at phases[K]

    const Fit& fit() const { return fit_; }

private:
    double between(const std::function<double(const Tables&)>& entry, double celsius) const;

    Fit fit_;
};

double frac(double x);

}  // namespace kr
