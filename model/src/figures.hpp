// ----------------------------------------------------------------------------
// figures.hpp   Loop runs behind the model's figures
// ----------------------------------------------------------------------------
#pragma once

#include "loop.hpp"

#include <functional>
#include <string>
#include <vector>

namespace kr {

struct Presets {
    int coarse = 0, medium = 0;
    long track_word = 0;                       // Q4.20
    int target = 0;
};

struct Start {
    bool   locked = false;
    long   release_edge = 0;
    double release_time = 0;
    long   lock_edge = -1;
    double lock_time = 0;                      // from reset release
};

constexpr double kTrackWordOne = 1 << 20;
constexpr int    kMonitorEdges = 1 << 18;

// Holds reset for a few cycles with the inputs given, releases it and runs until `locked`
// or max_cycles; preset_start selects the preset path.
Start start_loop(Loop& loop, const Presets& presets, bool preset_start, long max_cycles);

// Codes and word that put the DCO nearest `frequency` at a temperature with the medium code as
// near `medium_wanted` as the bands allow (word kept within 1..14).
Presets presets_for(const Dco& dco, double frequency, double celsius, int medium_wanted, int target);

// Reference phase modulation at each period (reference cycles) in turn, 600 cycles of settling
// and then whole periods; |H| of the DCO's time error over the reference's
struct Sweep {
    std::vector<double> frequencies, magnitudes;
    int lock_drops = 0;
};
Sweep modulation_sweep(Loop& loop, double amplitude_s, const std::vector<int>& periods);

// Cold start at -40 C from the medium code nearest 2 (a falling frequency with heating) or 13
// that reaches the lock frequency, then a ramp to 125 C until lock is lost
struct DriftRun {
    bool started = false;
    double held_c = 0;
    bool lock_lost = false;
    int hops = 0;
    int start_medium = 0;
    long cycles = 0;
};
DriftRun drift_full_range(const Fit& fit, uint64_t seed, int target);

// ---- random jitter ---------------------------------------------------------

enum NoiseSource : unsigned {
    kDcoWhite     = 1 << 0,
    kDcoFlicker   = 1 << 1,
    kTdcThreshold = 1 << 2,
    kRefEdge      = 1 << 3,
    kEverySource  = kDcoWhite | kDcoFlicker | kTdcThreshold | kRefEdge,
};

constexpr long   kRjCycles       = 1 << 17;
constexpr long   kRjSettleCycles = 5000;       // after lock, before the record
constexpr double kRjLowHz        = 10e3;
constexpr double kRjHighHz       = 50e6;

// A loop configuration with the listed sources sized from the noise file
LoopConfig noise_config(const NoiseFile& noise, unsigned sources, uint64_t seed);

// Cold start, lock, kRjSettleCycles, then `cycles` locked cycles of the DCO's time error at
// each reference edge; its Welch spectrum (Hann, segments of a quarter of the record,
// overlapping by half) integrated from kRjLowHz to kRjHighHz. Losing lock throws.
struct RjRun {
    double rj_s = 0;
    long segment = 0;
    long cycles = 0;                           // every cycle run, the cold start's included
};
RjRun rj_run(const Fit& fit, const LoopConfig& config, int target, long cycles);

// Figures, printed as name = value
struct FigureOptions {
    uint64_t seed = 1;
    int target = 0;
    std::vector<std::string> only;             // empty: all
    const NoiseFile* noise = nullptr;          // the rj group's sources
};
int run_figures(const Fit& fit, const FigureOptions& options);

// Agreement with the transistor loop: reset held with preset_start and the presets, rst_n
// released, one extra edge E0 at e0_lead_s before edge 0, then edges 0, 1, 2 ... tref_s apart.
struct AgreeOptions {
    Presets presets;
    double tref_s = 10e-9;
    double phase0 = 0;                         // DCO periods at edge 0
    long edges = 10;
    double e0_lead_s = 5e-9;
    uint64_t seed = 1;
};
int run_agree(const Fit& fit, const AgreeOptions& options);

// Cold start traced a cycle a line, for the lock-transient plot
int run_trace(const Fit& fit, uint64_t seed, int target, long cycles);

// Self-checking cases of the logic bench; returns the number of failed checks
int run_case(const Fit& fit, const std::string& name, uint64_t seed, int target);
std::vector<std::string> case_names();

}  // namespace kr
