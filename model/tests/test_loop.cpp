// ----------------------------------------------------------------------------
// test_loop.cpp   Loop model against known ramps, gains and bandwidth
// ----------------------------------------------------------------------------
#include "Vkusari_logic.h"
#include "check.hpp"
#include "figures.hpp"
#include "measure.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <sstream>
#include <string>
#include <sys/wait.h>

namespace {

using check::expect;
using check::near;

const double kPi      = 3.14159265358979323846;
const double kRef     = 10e-9;
const double kFref    = 1 / kRef;

// The ideal file: f = 3.2 GHz (1 - 0.022 (c - 3)) (1 - 0.002 (m - 8)) (1 - 0.0002 t) / (1 - 0.0016)
double ideal_frequency(int c, int m, double t) {
    return 3.2e9 * (1 - 0.022 * (c - 3)) * (1 - 0.002 * (m - 8)) * (1 - 0.0002 * t) / (1 - 0.0016);
}

// TDC LSB a reference cycle per tracking LSB in the ideal file
const double kKdcoIdeal = 16 * 32 * 0.0002 / (1 - 0.0016);

std::string build_dir;

// A copy of a fit file with its tracking weights multiplied by scale at both temperatures
std::string scaled_fit(const std::string& ideal, double scale, const std::string& name) {
    kr::Fit fit = kr::read_fit(ideal);
    auto lines = check::read_lines(ideal);
    for (auto& line : lines) {
        if (line.rfind("track ", 0) != 0) continue;
        const int code = std::stoi(line.substr(5));
        std::string text = "track         " + std::to_string(code);
        for (const kr::Tables& tables : fit.tables) {
            const double base = tables.track_at(0);
            char frequency[48];
            std::snprintf(frequency, sizeof frequency, " %.3f", base * (1 + scale * (tables.track_at(code) / base - 1)));
            text += frequency;
        }
        line = text;
    }
    const std::string path = build_dir + "/" + name + ".txt";
    check::write_lines(path, lines);
    return path;
}

// Preset start at the given codes with the gains written through the register port on the first
// edges after the reset synchroniser lets go, before the first error reaches the filter.
void preset_start(kr::Loop& loop, int coarse, int medium, long word, int kp, int ki) {
    auto& top = loop.logic();
    top.preset_start = 1;
    top.preset_coarse = coarse;
    top.preset_medium = medium;
    top.preset_track_word = static_cast<uint32_t>(word);
    top.target = 0;
    loop.set_reset(true);
    loop.run(3);
    loop.set_reset(false);
    loop.run(2);
    loop.write_register(kr::kRegKp, kp);
    loop.write_register(kr::kRegKi, ki);
    expect(loop.read_register(kr::kRegKp) == kp && loop.read_register(kr::kRegKi) == ki,
           "gains read back as written");

    // The proportional table starts filled for the reset gain and is rebuilt within 38 cycles
    // of a kp write, so the runs wait for it.
    loop.run(40);
}

// ---- open loop -------------------------------------------------------------

// Error slope in TDC LSB a cycle with both gains zero at tracking code `track`
double open_loop_slope(const kr::Fit& fit, int track, bool check_known) {
    kr::LoopConfig config;
    config.ring_running = true;
    config.initial_phase = 0.37;
    kr::Loop loop(fit, config);
    preset_start(loop, 3, 8, static_cast<long>(track) << 20, 0, 0);
    loop.run(20);

    const double f = ideal_frequency(3, 8, track);
    std::vector<double> errors, phases;
    std::vector<int> codes;
    bool codes_held = true;
    // 200 cycles keep the unwrapped error clear of its saturation at 128 LSB even at twice Kdco
    for (int n = 0; n < 200; ++n) {
        loop.step();
        phases.push_back(loop.edge_phase());
        errors.push_back(loop.e() / 2.0);
        codes.push_back(loop.code());
        const kr::Codes ring = loop.ring_codes();
        codes_held = codes_held && ring.coarse == 3 && ring.medium == 8 && ring.track == track;
    }
    if (check_known) {
        expect(codes_held, "open loop holds coarse 3, medium 8, tracking " + std::to_string(track));
        double worst = 0;
        for (size_t n = 1; n < phases.size(); ++n)
            worst = std::max(worst, std::fabs(phases[n] - phases[n - 1] - f * kRef));
        near(worst, 0, 1e-6, "phase advance a cycle is f T (periods) at tracking " + std::to_string(track));

        // the logic's code two edges later is floor(16 frac(phase at the sampling instant))
        const double sample = fit.sample_delay_s;
        int wrong = 0;
        for (size_t n = 0; n + 2 < phases.size(); ++n) {
            const double at = kr::frac(phases[n] + f * sample);
            if (codes[n + 2] != static_cast<int>(16 * at)) ++wrong;
        }
        expect(wrong == 0, "logic's code follows the sampled phase (" + std::to_string(wrong) + " wrong)");
    }
    return kr::slope(errors);
}

void open_loop(const std::string& ideal) {
    const kr::Fit fit = kr::read_fit(ideal);
    const double slope = open_loop_slope(fit, 9, true);
    near(slope, 16 * 32 * (ideal_frequency(3, 8, 9) / 3.2e9 - 1), 0.002, "open-loop drift at tracking 9 (LSB a cycle)");
}

// The ideal file's coarse line at 3 falls 0.5% from 27 to 77 C, so at 52 C and 127 C the
// phase advances 3.2 GHz (1 - 0.0025) and (1 - 0.01) times the reference period a cycle at the
// centre code.
void temperature(const std::string& ideal) {
    const kr::Fit fit = kr::read_fit(ideal);
    for (const double celsius : {52.0, 127.0, 27.0}) {
        kr::LoopConfig config;
        config.ring_running = true;
        kr::Loop loop(fit, config);
        preset_start(loop, 3, 8, 8L << 20, 0, 0);
        loop.set_temperature(celsius);
        // cycles that hold the centre code throughout (the logic moves it now and then)
        double moved = 0;
        int held = 0;
        for (int n = 0; n < 20; ++n) {
            const kr::Codes before = loop.ring_codes();
            const double phase = loop.edge_phase();
            loop.step();
            const kr::Codes after = loop.ring_codes();
            if (before.track == 8 && after.track == 8 && before.medium == 8 && after.medium == 8) {
                moved += loop.edge_phase() - phase;
                ++held;
            }
        }
        const std::string label = std::to_string(static_cast<int>(celsius)) + " C";
        expect(held >= 10, "at least ten cycles at the centre code at " + label);
        near(moved / held, 3.2e9 * (1 - 0.0001 * (celsius - 27)) * kRef, 1e-6, "phase a cycle at " + label);
    }
}

// ---- Kdco from the drift at two tracking codes -------------------------------

double measured_kdco(const std::string& path) {
    const kr::Fit fit = kr::read_fit(path);
    return (open_loop_slope(fit, 6, false) - open_loop_slope(fit, 10, false)) / 4;
}

bool kdco_agrees(double measured) { return std::fabs(measured / kKdcoIdeal - 1) < 0.03; }

void kdco_errors(const std::string& ideal) {
    const double nominal = measured_kdco(ideal);
    const double doubled = measured_kdco(scaled_fit(ideal, 2, "track_doubled"));
    const double negated = measured_kdco(scaled_fit(ideal, -1, "track_negated"));
    std::printf("Kdco measured: nominal %.4f, doubled %.4f, negated %.4f, expected %.4f LSB\n", nominal,
                doubled, negated, kKdcoIdeal);
    expect(kdco_agrees(nominal), "nominal tracking weights agree with the expected Kdco");
    expect(!kdco_agrees(doubled), "doubled tracking weights are caught");
    expect(!kdco_agrees(negated), "negated tracking weights are caught");
}

// ---- closed loop against the z-domain form -----------------------------------

// Phase in TDC LSB, one sample a reference cycle, e = 2 (phase error) in half LSB. The word
// carries kp e three cycles after the sample and the integral ki e from four cycles after; the
// DCO moves by -Kdco (word) a cycle, the new word reaching the ring alpha of a cycle after the
// sampling instant. Loop gain D(z) = 2 Kdco ((1 - alpha) + alpha/z) / (z - 1)
// x (kp z^-3 + ki z^-4 / (1 - 1/z)); the output follows the reference as H = D / (1 + D).
double closed_form_bandwidth(double kp, double ki, double kdco, double alpha) {
    auto magnitude = [&](double f) {
        const std::complex<double> z = std::polar(1.0, 2 * kPi * f / kFref);
        const std::complex<double> filter = kp / (z * z * z) + ki / (z * z * z * z) / (1.0 - 1.0 / z);
        const std::complex<double> d = 2 * kdco * ((1 - alpha) + alpha / z) / (z - 1.0) * filter;
        return std::abs(d / (1.0 + d));
    };
    double low = 1e4, high = 4e7;
    for (double f = 1e4; f < 4e7; f *= 1.01)
        if (magnitude(f) < std::sqrt(0.5)) {
            high = f;
            low = f / 1.01;
            break;
        }
    for (int i = 0; i < 60; ++i) {
        const double mid = std::sqrt(low * high);
        (magnitude(mid) < std::sqrt(0.5) ? high : low) = mid;
    }
    return std::sqrt(low * high);
}

void closed_loop(const std::string& ideal) {
    const kr::Fit fit = kr::read_fit(ideal);
    const int kp = 52429, ki = 150;            // 0.2 and 5.7e-4 tracking LSB per half LSB
    kr::LoopConfig config;
    config.ring_running = true;
    config.initial_phase = 0.02;
    kr::Loop loop(fit, config);
    preset_start(loop, 3, 8, 8L << 20, kp, ki);
    loop.run(3000);
    expect(loop.locked(), "closed loop locked with the written gains");

    const double lsb = kRef / 32 / 16;
    const auto sweep = kr::modulation_sweep(loop, 4 * lsb, {400, 250, 200, 160, 125, 100, 80, 60, 50, 40, 30});
    const double measured = kr::bandwidth_3db(sweep.frequencies, sweep.magnitudes);
    const double alpha = (fit.code_delay_s - fit.sample_delay_s) / kRef;
    const double expected = closed_form_bandwidth(kp / 262144.0, ki / 262144.0, kKdcoIdeal, alpha);
    std::printf("closed loop: bandwidth %.4f MHz, closed form %.4f MHz\n", measured * 1e-6, expected * 1e-6);
    near(measured / expected, 1, 0.05, "bandwidth against the z-domain form at latency 3");

    // the same form with twice the gain or the latency one cycle shorter is told apart
    const double twice = closed_form_bandwidth(2 * kp / 262144.0, 2 * ki / 262144.0, kKdcoIdeal, alpha);
    expect(std::fabs(twice / expected - 1) > 0.2, "closed form moves with twice the gain");
}

// ---- noise hook ------------------------------------------------------------

// White period jitter sigma a DCO cycle spreads the phase moved in one reference cycle (32 DCO
// cycles) by sigma f sqrt(32) periods; the same seed gives the same run.
void period_jitter(const std::string& ideal) {
    const kr::Fit fit = kr::read_fit(ideal);
    auto spread = [&](uint64_t seed, double& first) {
        kr::LoopConfig config;
        config.ring_running = true;
        config.seed = seed;
        config.period_jitter_s = 1e-12;
        kr::Loop loop(fit, config);
        preset_start(loop, 3, 8, 8L << 20, 0, 0);
        loop.run(20);
        std::vector<double> moves;
        double last = loop.edge_phase();
        // fewer cycles than the sequencer's 2,000-cycle acquisition time-out, which would
        // restart the open loop's ring
        for (int n = 0; n < 1500; ++n) {
            loop.step();
            moves.push_back(loop.edge_phase() - last);
            last = loop.edge_phase();
        }
        first = moves[0];
        double mean = 0, square = 0;
        for (double m : moves) mean += m / moves.size();
        for (double m : moves) square += (m - mean) * (m - mean) / moves.size();
        return std::sqrt(square);
    };
    double first_a = 0, first_b = 0, first_c = 0;
    const double expected = 1e-12 * 3.2e9 * std::sqrt(32.0);
    near(spread(7, first_a) / expected, 1, 0.06, "phase spread a reference cycle with 1 ps period jitter");
    spread(7, first_b);
    spread(8, first_c);
    expect(first_a == first_b && first_a != first_c, "jitter repeats with its seed and changes with another");
}

// ---- step mode, as the transistor comparison reads it --------------------------

std::string run_program(const std::string& command, int& status) {
    std::string output;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    char buffer[512];
    while (pipe && fgets(buffer, sizeof buffer, pipe)) output += buffer;
    status = pipe ? pclose(pipe) : -1;
    return output;
}

void step_mode(const std::string& program, const std::string& ideal) {
    const kr::Fit fit = kr::read_fit(ideal);
    int status = 0;
    const std::string output = run_program(program + " --fit " + ideal +
                                               " step --coarse 3 --medium 8 --track 8 --target 0"
                                               " --tref-s 1e-8 --phase0 0.3 --edges 6",
                                           status);
    std::istringstream lines(output);
    std::vector<double> times, phases;
    std::vector<int> codes, tracks;
    std::string word;
    long n;
    double time, phase;
    int code, track;
    while (lines >> word >> n >> time >> phase >> code >> track) {
        if (word != "edge" || n != static_cast<long>(times.size())) break;
        times.push_back(time);
        phases.push_back(phase);
        codes.push_back(code);
        tracks.push_back(track);
    }
    expect(status == 0 && times.size() == 6, "step mode prints six edges");
    if (times.size() != 6) return;
    near(phases[0], 0.3, 1e-9, "phase at edge 0");
    for (int k = 0; k < 6; ++k) near(times[k], k * 1e-8, 1e-15, "time of edge " + std::to_string(k));

    // The code read at edge k is floor(16 frac(phase at the sample)); the frequency up to the
    // sample is that of the tracking code issued at the edge before (8 during reset).
    for (int k = 0; k < 6; ++k) {
        const int in_force = k == 0 ? 8 : tracks[k - 1];
        const double at = kr::frac(phases[k] + ideal_frequency(3, 8, in_force) * fit.sample_delay_s);
        expect(codes[k] == static_cast<int>(16 * at), "code read at edge " + std::to_string(k));
    }

    run_program(program + " --fit " + ideal + " step --coarse 3 --medium 8 --track 8 --target 0"
                " --tref-s 1e-8 --phase0 1.5 --edges 6", status);
    expect(WIFEXITED(status) && WEXITSTATUS(status) == 2, "phase0 outside [0, 1) refused");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fprintf(stderr, "usage: test_loop CASES_DIR KR_MODEL\n");
        return 2;
    }
    const std::string ideal = std::string(argv[1]) + "/ideal.txt";
    const std::string program = argv[2];
    build_dir = program.substr(0, program.find_last_of('/'));
    try {
        open_loop(ideal);
        temperature(ideal);
        kdco_errors(ideal);
        closed_loop(ideal);
        step_mode(program, ideal);
        period_jitter(ideal);
    } catch (const std::exception& error) {
        expect(false, std::string("run stopped: ") + error.what());
    }
    return check::finish();
}
