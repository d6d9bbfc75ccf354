// ----------------------------------------------------------------------------
// figures.cpp   Loop runs behind the model's figures
// ----------------------------------------------------------------------------
#include "figures.hpp"

#include "Vkusari_logic.h"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <stdexcept>

namespace kr {

namespace {

constexpr long   kResetCycles     = 4;
constexpr long   kColdStartCycles = 20000;    // 200 us, four times the limit
constexpr long   kTieWindow       = 2000;
constexpr double kTempLow         = -40;
constexpr double kTempHigh        = 125;

// Temperature ramps move the DCO by 5e-8 of its frequency a reference cycle at the codes it
// holds when the ramp starts, whatever the drift. With the reset integral gain that leaves a
// steady phase lag near 0.2 LSB, so the loop follows the ramp as a slow drift.
constexpr double kRampPerCycle    = 5e-8;
constexpr int    kTieHops         = 4;         // the TIE run ends after these and a window

double ramp_c_per_cycle(const Dco& dco, const Codes& codes) {
    const double drift = dco.drift_per_c(codes.coarse, codes.medium, codes.track);
    if (std::fabs(drift) < 1e-9)
        throw std::runtime_error("the fit's drift is too small to drive a ramp");
    return kRampPerCycle / std::fabs(drift);
}

// Modulation periods in reference cycles, 100 kHz to 20 MHz
const std::vector<int> kModulationPeriods = {1000, 500, 400, 300, 250, 200, 160, 140, 125, 110,
                                             100,  90,  80,  70,  60,  50,  40,  30,  20,  15,
                                             10,   8,   6,   5};

// Spacing errors fed to the thresholds (ps, summing to zero over the ring)
const double kFedSpacingPs[kTaps] = {+1.2, -0.8, +0.5, -1.5, +1.0, -0.3, +1.4, -0.9,
                                     +0.2, -1.1, +0.7, -0.6, +1.3, -0.4, +0.1, -0.8};

double lsb_seconds(const Loop& loop) { return loop.reference().period_s / kDivide / kTdcLsbs; }

void print_figure(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

bool wanted(const FigureOptions& options, const std::string& name) {
    return options.only.empty() ||
           std::find(options.only.begin(), options.only.end(), name) != options.only.end();
}

// DCO time error (s) at the nominal instant of the last rising edge
double output_time_error(const Loop& loop) {
    const double nominal = loop.edge() * loop.reference().period_s;
    const double phase = loop.edge_phase() + loop.frequency() * (nominal - loop.edge_time());
    return (kDivide * static_cast<double>(loop.edge()) - phase) / loop.ideal_frequency();
}

}  // namespace

// ---- start-up --------------------------------------------------------------

Start start_loop(Loop& loop, const Presets& presets, bool preset_start, long max_cycles) {
    auto& top = loop.logic();
    top.preset_start = preset_start;
    top.preset_coarse = presets.coarse;
    top.preset_medium = presets.medium;
    top.preset_track_word = static_cast<uint32_t>(presets.track_word);
    top.target = presets.target;
    loop.set_reset(true);
    loop.run(kResetCycles);
    loop.set_reset(false);

    Start start;
    start.release_edge = loop.edge();
    start.release_time = loop.time();
    for (long n = 0; n < max_cycles; ++n) {
        loop.step();
        if (loop.locked()) {
            start.locked = true;
            start.lock_edge = loop.edge();
            start.lock_time = loop.edge_time() - start.release_time;
            break;
        }
    }
    return start;
}

Presets presets_for(const Dco& dco, double frequency, double celsius, int medium_wanted, int target) {
    Presets best;
    int best_distance = 1 << 30;
    for (int c = 0; c < kCoarseCodes; ++c) {
        for (int m = 0; m < kMediumCodes; ++m) {
            const int distance = std::abs(m - medium_wanted);
            if (distance >= best_distance) continue;
            for (int t = 1; t < 14; ++t) {
                const double f0 = dco.frequency(c, m, t, celsius);
                const double f1 = dco.frequency(c, m, t + 1, celsius);
                const double share = (f0 - frequency) / (f0 - f1);
                if (share >= 0 && share < 1) {
                    best = {c, m, std::lround((t + share) * kTrackWordOne), target};
                    best_distance = distance;
                    break;
                }
            }
        }
    }
    if (best_distance == 1 << 30)
        throw std::runtime_error("no coarse and medium code reaches the lock frequency with the word in 1..14");
    return best;
}

// ---- figures ---------------------------------------------------------------

Sweep modulation_sweep(Loop& loop, double amplitude_s, const std::vector<int>& periods) {
    Sweep sweep;
    auto& reference = loop.reference();
    for (int period : periods) {
        const long settle = period * ((600 + period - 1) / period);
        const long measure = period * std::max(2L, (1500L + period - 1) / period);
        reference.pm_start = loop.edge() + 1;
        reference.pm_end = reference.pm_start + settle + measure;
        reference.pm_amp_s = amplitude_s;
        reference.pm_freq_hz = 1 / (period * reference.period_s);

        std::vector<double> in, out;
        for (long n = 0; n < settle + measure; ++n) {
            loop.step();
            if (!loop.locked()) ++sweep.lock_drops;
            if (n < settle) continue;
            in.push_back(reference.modulation(loop.edge()));
            out.push_back(output_time_error(loop));
        }
        const double cycles = 1.0 / period;
        sweep.frequencies.push_back(reference.pm_freq_hz);
        sweep.magnitudes.push_back(std::abs(sine_phasor(out, cycles) / sine_phasor(in, cycles)));
    }
    reference.pm_amp_s = 0;
    return sweep;
}

// ---- drift over the full temperature range ---------------------------------

DriftRun drift_full_range(const Fit& fit, uint64_t seed, int target) {
    DriftRun run;
    LoopConfig config;
    config.seed = seed;
    config.ring_running = true;

    // A falling frequency with heating drives the medium code down, so the worst start is low.
    // The reference is set to that code's frequency at -40 C with the word at mid-scale, and
    // the loop starts cold there, so the band search and the calibration (medium steps, coarse
    // spans) run as in the product before the drift.
    const Dco dco(fit);
    const int worst = dco.drift_per_c(fit.track_at_coarse, fit.track_at_medium, kTrackCodes / 2) < 0
                          ? 2 : kMediumCodes - 3;
    const Presets presets = presets_for(dco, kDivide / config.ref_period_s, kTempLow, worst, target);
    const double f_worst = dco.frequency(presets.coarse, presets.medium, kTrackCodes / 2, kTempLow);
    config.ref_period_s = kDivide / f_worst;
    Loop loop(fit, config);
    loop.set_temperature(kTempLow);
    const Start start = start_loop(loop, presets, false, kColdStartCycles);
    run.start_medium = loop.ring_codes().medium;
    run.started = start.locked;
    run.cycles = loop.edge();
    if (!start.locked) return run;

    int medium = loop.ring_codes().medium;
    const double rate = ramp_c_per_cycle(dco, loop.ring_codes());
    const long cycles = static_cast<long>((kTempHigh - kTempLow) / rate);
    for (long n = 0; n <= cycles; ++n) {
        const double celsius = kTempLow + rate * n;
        loop.set_temperature(celsius);
        loop.step();
        if (loop.lock_lost() || !loop.locked() || loop.slip()) {
            run.lock_lost = true;
            break;
        }
        run.held_c = celsius - kTempLow;
        if (loop.ring_codes().medium != medium) {
            ++run.hops;
            medium = loop.ring_codes().medium;
        }
    }
    run.cycles = loop.edge();
    return run;
}

namespace {

struct TieRun {
    double worst_pp_s = 0;
    double worst_quiet_pp_s = 0;               // windows without a hop
    int hops = 0;
    int windows = 0;
    bool lock_lost = false;
};

// Ramps the temperature from the corner's towards the far end of the range and takes the
// worst peak-to-peak TIE over consecutive 2,000-cycle windows, until four medium hops have
// passed or the range ends.
TieRun tie_through_hops(Loop& loop) {
    TieRun run;
    const double corner_c = loop.dco().corner_c();
    const double rate = ramp_c_per_cycle(loop.dco(), loop.ring_codes());
    const double end_c = (kTempHigh - corner_c >= corner_c - kTempLow) ? kTempHigh : kTempLow;
    const double step_c = end_c > corner_c ? rate : -rate;
    const long cycles = static_cast<long>(std::fabs(end_c - corner_c) / rate);

    std::vector<double> least, most;
    std::vector<int> hop_window;               // windows that hold a hop
    int medium = loop.ring_codes().medium;
    for (long n = 0; n < cycles; ++n) {
        loop.set_temperature(corner_c + step_c * n);
        loop.step();
        if (loop.lock_lost() || !loop.locked()) run.lock_lost = true;
        if (loop.ring_codes().medium != medium) {
            ++run.hops;
            hop_window.push_back(static_cast<int>(n / kTieWindow));
            medium = loop.ring_codes().medium;
        }
        least.push_back(loop.cycle_error_min() / loop.ideal_frequency());
        most.push_back(loop.cycle_error_max() / loop.ideal_frequency());
        if (run.hops >= kTieHops && (n + 1) % kTieWindow == 0) break;
    }

    const std::vector<double> spreads = window_spreads(least, most, kTieWindow);
    run.windows = static_cast<int>(spreads.size());
    for (int w = 0; w < run.windows; ++w) {
        run.worst_pp_s = std::max(run.worst_pp_s, spreads[w]);
        if (std::find(hop_window.begin(), hop_window.end(), w) == hop_window.end())
            run.worst_quiet_pp_s = std::max(run.worst_quiet_pp_s, spreads[w]);
    }
    return run;
}

// Largest power of two within a quarter of the record
long rj_segment(long cycles) {
    long segment = 16;
    while (2 * segment <= cycles / 4) segment *= 2;
    return segment;
}

double monitor_error(const Fit& fit, uint64_t seed, int target, double& worst_fed_ps, long& cycles) {
    // Thresholds T0/16 apart from tap 0's plus the stated errors, each tap keeping its own duty
    Fit fed = fit;
    const double period = 10e-9 / kDivide;
    double offset = 0;
    std::vector<double> fed_spacing(kTaps);
    for (int k = 0; k < kTaps; ++k) {
        fed.rise[k] = frac(fit.rise[0] + static_cast<double>(k) / kTaps + offset / period);
        fed.fall[k] = frac(fed.rise[k] + frac(fit.fall[k] - fit.rise[k]));
        offset += kFedSpacingPs[k] * 1e-12;
    }
    for (int k = 0; k < kTaps; ++k) fed_spacing[k] = frac(fed.rise[(k + 1) % kTaps] - fed.rise[k]);
    worst_fed_ps = 0;
    for (int k = 0; k < kTaps; ++k)
        worst_fed_ps = std::max(worst_fed_ps, std::fabs(fed_spacing[k] - 1.0 / kTaps) * period * 1e12);

    LoopConfig config;
    config.seed = seed;
    Loop loop(fed, config);
    if (!start_loop(loop, Presets{0, 0, 0, target}, false, kColdStartCycles).locked)
        throw std::runtime_error("monitor run: no lock before the monitor");
    loop.run(500);

    loop.write_register(kRegControl, kControlMonitorStart | kControlDitherEn | kControlHopEn);
    double dco_period = 0;
    long waited = 0;
    const long limit = 2L * kMonitorEdges + 20000;
    while (waited < limit && !(loop.read_register(kRegStatus) & kStatusMonDone)) {
        if (loop.mon_active() && loop.frequency() > 0) dco_period = 1 / loop.frequency();
        loop.run(999);
        waited += 1000;
    }
    if (waited >= limit) throw std::runtime_error("monitor run: mon_done never set");
    if (dco_period == 0) throw std::runtime_error("monitor run: mon_active never seen");

    std::vector<double> read(kTaps), fed_ps(kTaps);
    long total = 0;
    for (int k = 0; k < kTaps; ++k) {
        const long bin = loop.read_register(kRegMonBin + k);
        total += bin;
        read[k] = static_cast<double>(bin) / kMonitorEdges * dco_period * 1e12;
        fed_ps[k] = fed_spacing[k] * dco_period * 1e12;
    }
    if (total != kMonitorEdges)
        std::printf("monitor bins sum to %ld, not %d\n", total, kMonitorEdges);
    cycles = loop.edge();
    return worst_difference(read, fed_ps).value;
}

}  // namespace

int run_figures(const Fit& fit, const FigureOptions& options) {
    const std::clock_t cpu_start = std::clock();
    long cycles = 0;
    int problems = 0;

    // ---- cold start, then bandwidth with the calibrated gains ----
    if (wanted(options, "lock") || wanted(options, "bw")) {
        LoopConfig config;
        config.seed = options.seed;
        Loop loop(fit, config);
        const Start start = start_loop(loop, Presets{0, 0, 0, options.target}, false, kColdStartCycles);
        // A start that never locks is a result, not a failed run: the lock time is printed as
        // the run's length, a lower bound, and the figures that need lock are left out, so
        // their rows stand unmeasured.
        if (!start.locked) {
            const double run_us = kColdStartCycles * loop.reference().period_s * 1e6;
            std::fprintf(stderr, "kr_model: cold start: no lock within %.0f us; lock_time_us is the "
                                 "run's length, a lower bound\n", run_us);
            print_figure("lock_time_us", run_us);
            return 0;
        }
        if (wanted(options, "lock")) print_figure("lock_time_us", start.lock_time * 1e6);

        if (wanted(options, "bw")) {
            loop.run(1000);
            const Sweep wide = modulation_sweep(loop, 4 * lsb_seconds(loop), kModulationPeriods);
            const Sweep narrow = modulation_sweep(loop, 2 * lsb_seconds(loop), kModulationPeriods);
            const double bw4 = bandwidth_3db(wide.frequencies, wide.magnitudes);
            const double bw2 = bandwidth_3db(narrow.frequencies, narrow.magnitudes);
            print_figure("bw_mhz", bw4 * 1e-6);
            print_figure("peaking_db", peaking_db(wide.magnitudes));
            print_figure("bw_mhz_2lsb", bw2 * 1e-6);
            print_figure("peaking_db_2lsb", peaking_db(narrow.magnitudes));
            print_figure("bw_amplitude_diff_pct", 100 * std::fabs(bw2 - bw4) / bw4);
            print_figure("bw_unlocked_cycles", wide.lock_drops + narrow.lock_drops);
        }
        cycles += loop.edge();
    }

    // ---- TIE through medium hops driven by a temperature ramp ----
    if (wanted(options, "tie")) {
        LoopConfig config;
        config.seed = options.seed + 1;
        Loop loop(fit, config);
        if (!start_loop(loop, Presets{0, 0, 0, options.target}, false, kColdStartCycles).locked)
            throw std::runtime_error("TIE run: no lock within 200 us");
        loop.run(1000);

        // one window at the corner's temperature before the ramp
        std::vector<double> least, most;
        for (long n = 0; n < kTieWindow; ++n) {
            loop.step();
            least.push_back(loop.cycle_error_min() / loop.ideal_frequency());
            most.push_back(loop.cycle_error_max() / loop.ideal_frequency());
        }
        print_figure("tie_pp_ps_steady", window_spreads(least, most, kTieWindow)[0] * 1e12);

        const TieRun run = tie_through_hops(loop);
        print_figure("tie_pp_ps", run.worst_pp_s * 1e12);
        print_figure("tie_pp_ps_between_hops", run.worst_quiet_pp_s * 1e12);
        print_figure("tie_hops", run.hops);
        print_figure("tie_windows", run.windows);
        print_figure("tie_lock_lost", run.lock_lost);
        if (run.hops < 2) {
            std::printf("TIE run saw %d medium hops, fewer than 2\n", run.hops);
            ++problems;
        }
        cycles += loop.edge();
    }

    // ---- monitor ----
    if (wanted(options, "monitor")) {
        double worst_fed = 0;
        long run_cycles = 0;
        const double error = monitor_error(fit, options.seed + 2, options.target, worst_fed, run_cycles);
        print_figure("monitor_err_ps", error);
        print_figure("monitor_fed_worst_ps", worst_fed);
        cycles += run_cycles;
    }

    // ---- drift held ----
    if (wanted(options, "drift")) {
        const DriftRun run = drift_full_range(fit, options.seed + 3, options.target);
        if (!run.started) throw std::runtime_error("drift run: no lock at -40 C from the worst medium code");
        print_figure("drift_start_medium", run.start_medium);
        print_figure("drift_held_c", run.held_c);
        print_figure("drift_lock_lost", run.lock_lost);
        print_figure("drift_hops", run.hops);
        cycles += run.cycles;
    }

    // ---- random jitter, every source and each alone ----
    if (wanted(options, "rj")) {
        if (!options.noise) throw std::runtime_error("figure group rj needs a noise file");
        const NoiseFile& noise = *options.noise;
        const uint64_t seed = options.seed + 4;
        const struct {
            const char* name;
            unsigned sources;
        } runs[] = {{"rj_ps", kEverySource},
                    {"rj_ps_dco_white", kDcoWhite},
                    {"rj_ps_dco_flicker", kDcoFlicker},
                    {"rj_ps_tdc", kTdcThreshold},
                    {"rj_ps_ref", kRefEdge},
                    {"rj_ps_noiseless", 0}};
        long segment = 0;
        for (const auto& each : runs) {
            const RjRun run = rj_run(fit, noise_config(noise, each.sources, seed), options.target, kRjCycles);
            print_figure(each.name, run.rj_s * 1e12);
            segment = run.segment;
            cycles += run.cycles;
        }
        std::printf("rj: rj_ps is an estimate from the ISF and .noise fed to the model (%s: white FM "
                    "%.1f dBc/Hz at 1 MHz, %.2f fs a DCO period; flicker FM %.1f dBc/Hz at 100 kHz; TDC "
                    "threshold %.0f fs; CKREF edge %.0f fs); the reference source is taken as noiseless; "
                    "each rj_ps_SOURCE is a run with that source alone, and rj_ps_noiseless, with none, "
                    "holds the TDC quantization, the dither and the limit cycle alone and is no random "
                    "jitter; every run has the same seed and records %ld locked cycles from %ld after "
                    "lock, the DCO's time error at each reference edge, whose Welch spectrum (Hann, %ld-cycle "
                    "segments overlapping by half) is integrated from 10 kHz to 50 MHz\n",
                    noise.path.c_str(), noise.white_fm_dbc_1mhz,
                    period_jitter_s(noise.white_fm_dbc_1mhz, kWhiteOffsetHz, noise.f0_hz) * 1e15,
                    noise.flicker_fm_dbc_100khz, noise.tdc_jitter_s * 1e15, noise.ref_jitter_s * 1e15,
                    kRjCycles, kRjSettleCycles, segment);
    }

    const double cpu = static_cast<double>(std::clock() - cpu_start) / CLOCKS_PER_SEC;
    if (cycles > 0) print_figure("model_s_per_cycle", cpu / cycles);
    return problems;
}

// ---- random jitter ---------------------------------------------------------

LoopConfig noise_config(const NoiseFile& noise, unsigned sources, uint64_t seed) {
    LoopConfig config;
    config.seed = seed;
    if (sources & kDcoWhite)
        config.period_jitter_s = period_jitter_s(noise.white_fm_dbc_1mhz, kWhiteOffsetHz, noise.f0_hz);
    if (sources & kDcoFlicker)
        config.flicker_s_y = flicker_s_y(noise.flicker_fm_dbc_100khz, kFlickerOffsetHz, noise.f0_hz);
    if (sources & kTdcThreshold) config.sample_jitter_s = noise.tdc_jitter_s;
    if (sources & kRefEdge) config.ref_jitter_s = noise.ref_jitter_s;
    return config;
}

RjRun rj_run(const Fit& fit, const LoopConfig& config, int target, long cycles) {
    if (cycles < 64) throw std::runtime_error("rj run: the record needs at least 64 cycles");
    RjRun run;
    Loop loop(fit, config);
    if (!start_loop(loop, Presets{0, 0, 0, target}, false, kColdStartCycles).locked)
        throw std::runtime_error("rj run: no lock within 200 us");

    std::vector<double> error;
    const long lock_edge = loop.edge();
    for (long n = 0; n < kRjSettleCycles + cycles; ++n) {
        loop.step();
        if (!loop.locked() || loop.lock_lost() || loop.slip())
            throw std::runtime_error("rj run: lock lost " + std::to_string(loop.edge() - lock_edge) +
                                     " cycles after lock, so no figure");
        if (n >= kRjSettleCycles) error.push_back(output_time_error(loop));
    }

    run.segment = rj_segment(cycles);
    const Spectrum spectrum = welch_psd(error, 1 / loop.reference().period_s, run.segment);
    run.rj_s = band_rms(spectrum, kRjLowHz, kRjHighHz);
    run.cycles = loop.edge();
    return run;
}

// ---- cold-start trace ------------------------------------------------------

int run_trace(const Fit& fit, uint64_t seed, int target, long cycles) {
    LoopConfig config;
    config.seed = seed;
    Loop loop(fit, config);
    const Start start = start_loop(loop, Presets{0, 0, 0, target}, false, 0);
    std::printf("# edge time_us phase_error_lsb e code coarse medium track seq_state locked\n");
    for (long n = 0; n < cycles; ++n) {
        loop.step();
        const Codes ring = loop.ring_codes();
        const double error = kTdcLsbs * (loop.edge_phase() - kDivide * static_cast<double>(loop.edge()));
        std::printf("%ld %.4f %.3f %d %d %d %d %d %d %d\n", loop.edge(),
                    (loop.edge_time() - start.release_time) * 1e6, error, loop.e(), loop.code(),
                    ring.coarse, ring.medium, ring.track, loop.seq_state(), loop.locked());
    }
    return 0;
}

// ---- agreement with the transistor loop ------------------------------------

int run_agree(const Fit& fit, const AgreeOptions& options) {
    if (!(options.e0_lead_s > 0 && options.e0_lead_s < options.tref_s))
        throw std::runtime_error("E0 lead must lie between 0 and one reference period");
    LoopConfig config;
    config.seed = options.seed;
    config.ref_period_s = options.tref_s;
    config.ring_running = true;
    config.div_offset = 0;
    config.first_edge = -1;
    config.first_edge_lead_s = options.e0_lead_s;
    Loop loop(fit, config);

    auto& top = loop.logic();
    top.preset_start = 1;
    top.preset_coarse = options.presets.coarse;
    top.preset_medium = options.presets.medium;
    top.preset_track_word = static_cast<uint32_t>(options.presets.track_word);
    top.target = options.presets.target;
    loop.set_reset(true);
    loop.set_reset(false);

    // The code read at edge n leaves the logic two edges later.
    struct Line {
        double time, phase;
        int track;
    };
    std::vector<Line> lines;
    std::vector<int> codes;
    loop.step();
    for (long n = 0; n < options.edges + 2; ++n) {
        loop.step();
        if (n == 0) loop.shift_phase(options.phase0 - loop.edge_phase());
        lines.push_back({loop.edge_time(), loop.edge_phase(), static_cast<int>(top.track_code)});
        if (n >= 2) codes.push_back(loop.code());
    }
    for (long n = 0; n < options.edges; ++n)
        std::printf("edge %ld %.9e %.9f %d %d\n", n, lines[n].time, lines[n].phase, codes[n], lines[n].track);
    return 0;
}

}  // namespace kr
