// ----------------------------------------------------------------------------
// fit_file.hpp   Corner fit of the DCO tables and TDC thresholds
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace kr {

constexpr int kCoarseCodes = 8;
constexpr int kMediumCodes = 16;
constexpr int kTrackCodes  = 16;
constexpr int kTaps        = 16;
constexpr int kTrackBits   = 4;

// tracking codes of the track lines: zero, each bit alone, all bits
constexpr std::array<int, 6> kTrackPoints = {0, 1, 2, 4, 8, 15};

struct FitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The three banks' frequencies measured at one temperature
struct Tables {
    double temp_c = 0;
    std::array<double, kCoarseCodes> coarse{};
    std::array<double, kMediumCodes> medium{};
    std::array<double, 6> track{};             // in the order of kTrackPoints

    double track_at(int code) const;           // measured track line by code
};

struct Fit {
    std::string corner;
    std::string source;
    int coarse_at_medium = 0;
    int coarse_at_track  = 0;
    int medium_at_coarse = 0;
    int medium_at_track  = 0;
    int track_at_coarse  = 0;
    int track_at_medium  = 0;
    std::vector<Tables> tables;                // the corner's temperature first, every code filled
    std::array<double, kTaps> rise{};
    std::array<double, kTaps> fall{};
    double code_delay_s   = 0;
    double sample_delay_s = 0;
    std::vector<std::string> warnings;         // printed by the caller, never dropped
};

// A drift needs tables at two temperatures; the step mode, which never drifts, takes one.
enum class Temperatures { two, one_or_two };

// Throws FitError naming the file and line. Every table line holds a frequency for each
// temperature; the fit writes the second temperature's unmeasured codes in already formed.
Fit read_fit(const std::string& path, Temperatures temperatures = Temperatures::two);

}  // namespace kr
