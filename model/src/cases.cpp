// ----------------------------------------------------------------------------
// cases.cpp   Self-checking cases of the logic bench
// ----------------------------------------------------------------------------
#include "figures.hpp"

#include "Vkusari_logic.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <stdexcept>

namespace kr {

namespace {

constexpr long   kColdLimit     = 5000;        // 50 us, the cold-start limit
constexpr long   kFailLimit     = 40000;       // cycles allowed for cal_fail to appear
constexpr long   kRelockLimit   = 20000;
constexpr long   kHoldCycles    = 2000;
constexpr int    kHoldMaxHalf   = 8;           // |e| in lock, twice the lock claim (half LSB)
constexpr double kKdcoTolerance = 0.10;        // calibration against the fit's own Kdco

class Checks {
public:
    void expect(bool ok, const std::string& what) {
        ++count_;
        if (!ok) ++failed_;
        std::printf("check %s: %s\n", what.c_str(), ok ? "ok" : "FAIL");
    }
    int failed() const { return failed_; }
    int count() const { return count_; }

private:
    int count_ = 0, failed_ = 0;
};

std::string fmt(const char* format, double a, double b = 0) {
    char text[160];
    std::snprintf(text, sizeof text, format, a, b);
    return text;
}

Presets cold_presets(int target) { return Presets{0, 0, 0, target}; }

// Kdco the calibration should read (TDC LSB a cycle per tracking LSB), stepping the
// tracking code +-4 about mid-scale at the locked coarse and medium codes
double expected_kdco(const Loop& loop, const Codes& codes) {
    const Dco& dco = loop.dco();
    const double up = dco.frequency(codes.coarse, codes.medium, 4);
    const double down = dco.frequency(codes.coarse, codes.medium, 12);
    return kTdcLsbs * loop.reference().period_s * (up - down) / 8;
}

// Runs on in lock and checks the error, the divider windows and `locked`. lock_lost stays set
// from a loss until the next acquisition, so it is not read here.
void hold_lock(Loop& loop, Checks& checks, long cycles, const std::string& label) {
    int worst = 0, slips = 0, losses = 0, window_bad = 0;
    for (long n = 0; n < cycles; ++n) {
        loop.step();
        worst = std::max(worst, std::abs(loop.e()));
        slips += loop.slip();
        losses += !loop.locked();
        const int sum = loop.div_window_sum();
        window_bad += n > 200 && (sum < 63 || sum > 65);
    }
    checks.expect(losses == 0, label + ": lock held " + std::to_string(cycles) + " cycles (" +
                                   std::to_string(losses) + " cycles unlocked)");
    checks.expect(worst <= kHoldMaxHalf, label + fmt(": largest |e| in lock %.0f half LSB", worst));
    checks.expect(slips == 0 && window_bad == 0, label + ": no slip, divider windows 63..65");
}

long run_until(Loop& loop, long limit, const std::function<bool()>& done) {
    for (long n = 0; n < limit; ++n) {
        loop.step();
        if (done()) return n + 1;
    }
    return -1;
}

// ---- cases -----------------------------------------------------------------

void cold_start(const Fit& fit, uint64_t seed, int target, Checks& checks) {
    LoopConfig config;
    config.seed = seed;
    Loop loop(fit, config);
    const Start start = start_loop(loop, cold_presets(target), false, kColdLimit);
    checks.expect(start.locked, fmt("locked within 50 us (%.2f us)", start.lock_time * 1e6));
    if (!start.locked) return;
    checks.expect(!loop.cal_fail() && !loop.lock_lost(), "no cal_fail or lock_lost at lock");

    const Codes codes = loop.ring_codes();
    checks.expect(codes.medium >= 2 && codes.medium <= 13,
                  "medium code " + std::to_string(codes.medium) + " within two of mid-range rails");
    const double kdco = loop.read_register(kRegKdco) / 65536.0;
    const double expected = expected_kdco(loop, codes);
    checks.expect(std::fabs(kdco / expected - 1) < kKdcoTolerance,
                  fmt("KDCO register %.4f against the fit's %.4f LSB within 10%%", kdco, expected));
    const double kp = loop.read_register(kRegKp);
    const double kp_expected = 61341 * 0.1024 / expected;
    checks.expect(std::fabs(kp / kp_expected - 1) < kKdcoTolerance,
                  fmt("KP %.0f scaled to %.0f within 10%%", kp, kp_expected));
    hold_lock(loop, checks, kHoldCycles, "after cold start");
}

// The DCO cannot reach 32 times this reference anywhere in its bands.
void target_outside(const Fit& fit, uint64_t seed, int target, Checks& checks) {
    LoopConfig config;
    config.seed = seed;
    const Dco dco(fit);
    double top = 0;
    for (int c = 0; c < kCoarseCodes; ++c) top = std::max(top, dco.frequency(c, 0, 0));
    config.ref_period_s = kDivide / (1.05 * top);
    Loop loop(fit, config);
    long locked_cycles = 0;
    const Start start = start_loop(loop, cold_presets(target), false, 1);
    locked_cycles += start.locked;
    const long at = run_until(loop, kFailLimit, [&] {
        locked_cycles += loop.locked();
        return loop.cal_fail();
    });
    loop.run(2000);
    checks.expect(at > 0, fmt("cal_fail set (reference %.1f MHz, top band %.3f GHz)",
                              1e-6 / loop.reference().period_s, top * 1e-9));
    checks.expect(locked_cycles == 0 && !loop.locked(), "lock never claimed");
    checks.expect(loop.cal_fail(), "cal_fail still set 2,000 cycles later");
}

void kdco_out_of_bounds(const Fit& fit, uint64_t seed, int target, Checks& checks) {
    LoopConfig config;
    config.seed = seed;
    config.track_scale = 3;
    Loop loop(fit, config);
    long locked_cycles = 0;
    start_loop(loop, cold_presets(target), false, 1);
    const long at = run_until(loop, kFailLimit, [&] {
        locked_cycles += loop.locked();
        return loop.cal_fail();
    });
    checks.expect(at > 0, "cal_fail set with Kdco three times nominal");
    checks.expect(loop.ring_starts() == 4, "ring started 4 times (3 restarts), saw " + std::to_string(loop.ring_starts()));
    checks.expect(locked_cycles == 0, "lock never claimed");
    const int status = loop.read_register(kRegStatus);
    checks.expect(((status >> 8) & 3) == 3, "STATUS shows 3 restarts used");
}

void backward_ring(const Fit& fit, uint64_t seed, int target, Checks& checks) {
    LoopConfig config;
    config.seed = seed;
    config.backward = true;
    Loop loop(fit, config);
    long locked_cycles = 0;
    start_loop(loop, cold_presets(target), false, 1);
    const long at = run_until(loop, kFailLimit, [&] {
        locked_cycles += loop.locked();
        return loop.cal_fail();
    });
    checks.expect(at > 0, "cal_fail set with the ring turning backwards");
    checks.expect(loop.ring_starts() == 4, "ring started 4 times (3 restarts), saw " + std::to_string(loop.ring_starts()));
    checks.expect(locked_cycles == 0, "lock never claimed");
}

// Coarse code 3 runs 1.52% fast and code 4 0.93% slow at mid medium and tracking codes, both
// three div_clk counts off in 256 cycles; code 3 would need the medium code past its top.
// Every table's band keeps its own drift against the corner's.
void coarse_neighbour(const Fit& fit, uint64_t seed, int target, Checks& checks) {
    Fit bands = fit;
    const double lock = kDivide / 10e-9;
    const Dco dco(fit);
    std::array<double, kCoarseCodes>& corner = bands.tables.front().coarse;
    const double at_mid = dco.frequency(3, 8, 8) / corner[3];
    corner[3] = lock * 1.0152 / at_mid;
    corner[4] = lock * (1 - 0.0093) / at_mid;
    for (int c = 2; c >= 0; --c) corner[c] = corner[c + 1] * 1.022;
    for (int c = 5; c < kCoarseCodes; ++c) corner[c] = corner[c - 1] / 1.022;
    for (size_t k = 1; k < bands.tables.size(); ++k)
        for (int c = 0; c < kCoarseCodes; ++c)
            bands.tables[k].coarse[c] = corner[c] * fit.tables[k].coarse[c] / fit.tables.front().coarse[c];

    LoopConfig config;
    config.seed = seed;
    Loop loop(bands, config);
    const Start start = start_loop(loop, cold_presets(target), false, kColdLimit);
    checks.expect(start.locked, "locked");
    const Codes codes = loop.ring_codes();
    int best_medium = -1;
    double best_error = 1e300;
    for (int m = 0; m < kMediumCodes; ++m) {
        const double error = std::fabs(loop.dco().frequency(4, m, 8) / lock - 1);
        if (error < best_error) {
            best_error = error;
            best_medium = m;
        }
    }
    checks.expect(codes.coarse == 4, "band search ends on coarse 4 (the slow neighbour), saw " + std::to_string(codes.coarse));
    checks.expect(std::abs(codes.medium - best_medium) <= 2,
                  "medium code " + std::to_string(codes.medium) + " near " + std::to_string(best_medium));
}

void relock_after(const Fit& fit, uint64_t seed, int target, Checks& checks, bool frequency_step) {
    LoopConfig config;
    config.seed = seed;
    Loop loop(fit, config);
    const Start start = start_loop(loop, cold_presets(target), false, kColdLimit);
    checks.expect(start.locked, "locked before the step");
    if (!start.locked) return;
    loop.run(1000);

    auto& reference = loop.reference();
    if (frequency_step) {
        reference.freq_edge = loop.edge() + 1;
        reference.freq_ppm = 5000;             // 0.5%, past the tracking bank's range
    } else {
        // 15 LSB in three edges, so that the unwrapped phase follows and the error stays above
        // 6 LSB for longer than the loss count
        reference.step_edge = loop.edge() + 1;
        reference.step_edges = 3;
        reference.step_s = 15 * reference.period_s / kDivide / kTdcLsbs;
    }
    const long lost = run_until(loop, 2000, [&] { return loop.lock_lost() || !loop.locked(); });
    checks.expect(lost > 0, fmt("loss of lock seen %.0f cycles after the step", lost));
    const long back = run_until(loop, kRelockLimit, [&] { return loop.locked(); });
    checks.expect(back > 0, fmt("lock regained %.2f us later", back * reference.period_s * 1e6));
    checks.expect(!loop.cal_fail(), "no cal_fail");
    if (back > 0) hold_lock(loop, checks, kHoldCycles, "after re-acquisition");
}

void monitor(const Fit& fit, uint64_t seed, int target, Checks& checks) {
    LoopConfig config;
    config.seed = seed;
    Loop loop(fit, config);
    const Start start = start_loop(loop, cold_presets(target), false, kColdLimit);
    checks.expect(start.locked, "locked before the monitor");
    if (!start.locked) return;
    loop.run(500);
    const Codes before = loop.ring_codes();

    loop.write_register(kRegControl, kControlMonitorStart | kControlDitherEn | kControlHopEn);
    long active = 0, active_locked = 0;
    const long done = run_until(loop, 2L * kMonitorEdges, [&] {
        active += loop.mon_active();
        active_locked += loop.mon_active() && loop.locked();
        return !loop.mon_active() && active > 0;
    });
    checks.expect(done > 0 && active >= kMonitorEdges, fmt("mon_active for %.0f cycles (at least 2^18)", active));
    checks.expect(active_locked == 0, "locked low while the monitor runs");
    loop.step();
    const Codes after = loop.ring_codes();
    checks.expect(after.coarse == before.coarse && after.medium == before.medium,
                  "coarse and medium codes restored on exit (" + std::to_string(before.coarse) + " " +
                      std::to_string(before.medium) + " before, " + std::to_string(after.coarse) + " " +
                      std::to_string(after.medium) + " after)");
    const long back = run_until(loop, kRelockLimit, [&] { return loop.locked(); });
    checks.expect(back > 0, fmt("lock regained %.2f us after the monitor", back * loop.reference().period_s * 1e6));

    const int status = loop.read_register(kRegStatus);
    checks.expect(status & kStatusMonDone, "STATUS.mon_done set");
    long total = 0, low = 1L << 30, high = 0;
    for (int k = 0; k < kTaps; ++k) {
        const long bin = loop.read_register(kRegMonBin + k);
        total += bin;
        low = std::min(low, bin);
        high = std::max(high, bin);
    }
    checks.expect(total == kMonitorEdges, fmt("bins sum to %.0f (2^18)", total));
    checks.expect(low > kMonitorEdges / 16 * 0.8 && high < kMonitorEdges / 16 * 1.2,
                  fmt("every bin within 20%% of 2^18/16 (%.0f to %.0f)", low, high));
    if (back > 0) hold_lock(loop, checks, kHoldCycles, "after the monitor");
}

void drift(const Fit& fit, uint64_t seed, int target, Checks& checks) {
    const DriftRun run = drift_full_range(fit, seed, target);
    checks.expect(run.started, "locked at -40 C from medium " + std::to_string(run.start_medium));
    if (!run.started) return;
    checks.expect(!run.lock_lost, fmt("held from -40 C to 125 C (held %.1f C, %.0f medium hops)", run.held_c, run.hops));
}

void reset_in_lock(const Fit& fit, uint64_t seed, int target, Checks& checks) {
    LoopConfig config;
    config.seed = seed;
    Loop loop(fit, config);
    const Start first = start_loop(loop, cold_presets(target), false, kColdLimit);
    checks.expect(first.locked, "locked before the reset");
    if (!first.locked) return;
    loop.run(500);

    loop.set_reset(true);
    checks.expect(!loop.locked() && !loop.lock_lost() && !loop.cal_fail() && !loop.mon_active(),
                  "flags cleared while reset is asserted");
    const Start second = start_loop(loop, cold_presets(target), false, kColdLimit);
    checks.expect(second.locked, fmt("locked again within 50 us (%.2f us)", second.lock_time * 1e6));
    if (second.locked) hold_lock(loop, checks, kHoldCycles, "after the second start");
}

// div_clk rising edges placed on the CKREF edge, 20 ps early, on it and 20 ps late
void div_on_edge(const Fit& fit, uint64_t seed, int target, Checks& checks) {
    const Dco dco(fit);
    const Presets presets = presets_for(dco, kDivide / 10e-9, dco.corner_c(), 8, target);
    double placed = 0;
    {
        LoopConfig config;
        config.seed = seed;
        config.ring_running = true;
        config.div_offset = 0;
        Loop loop(fit, config);
        if (!start_loop(loop, presets, true, kColdLimit).locked) {
            checks.expect(false, "locked from the presets to find the edge placement");
            return;
        }
        loop.run(1000);
        placed = std::fmod(loop.edge_phase(), kDivide);
    }
    for (const double shift_ps : {-20.0, 0.0, 20.0}) {
        LoopConfig config;
        config.seed = seed;
        config.ring_running = true;
        config.div_offset = std::fmod(2 * kDivide - placed - shift_ps * 1e-12 * kDivide / 10e-9, kDivide);
        Loop loop(fit, config);
        const Start start = start_loop(loop, presets, true, kColdLimit);
        const std::string label = fmt("div_clk %+.0f ps from CKREF", shift_ps);
        checks.expect(start.locked, label + ": locked");
        if (!start.locked) continue;
        hold_lock(loop, checks, 5000, label);

        // where the div_clk rising edge sits against CKREF at the end of the hold
        const double beyond = std::remainder(loop.edge_div_phase(), kDivide) / loop.frequency() * 1e12;
        checks.expect(std::fabs(-beyond - shift_ps) < 10,
                      label + fmt(": div_clk edge still %+.1f ps from CKREF", -beyond));
    }
}

using CaseFunction = std::function<void(const Fit&, uint64_t, int, Checks&)>;

const std::map<std::string, CaseFunction>& cases() {
    static const std::map<std::string, CaseFunction> table = {
        {"cold_start",         cold_start},
        {"target_outside",     target_outside},
        {"kdco_high",          kdco_out_of_bounds},
        {"backward_ring",      backward_ring},
        {"coarse_neighbour",   coarse_neighbour},
        {"phase_step",         [](const Fit& f, uint64_t s, int t, Checks& c) { relock_after(f, s, t, c, false); }},
        {"frequency_step",     [](const Fit& f, uint64_t s, int t, Checks& c) { relock_after(f, s, t, c, true); }},
        {"monitor",            monitor},
        {"drift",              drift},
        {"reset_in_lock",      reset_in_lock},
        {"div_on_edge",        div_on_edge},
    };
    return table;
}

}  // namespace

std::vector<std::string> case_names() {
    std::vector<std::string> names;
    for (const auto& entry : cases()) names.push_back(entry.first);
    return names;
}

int run_case(const Fit& fit, const std::string& name, uint64_t seed, int target) {
    const auto found = cases().find(name);
    if (found == cases().end()) throw std::runtime_error("unknown case '" + name + "'");
    Checks checks;
    found->second(fit, seed, target, checks);
    std::printf("case %s: %d checks, %d failed\n", name.c_str(), checks.count(), checks.failed());
    return checks.failed();
}

}  // namespace kr
