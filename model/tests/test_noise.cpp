// ----------------------------------------------------------------------------
// test_noise.cpp   Noise file, noise sources and the random-jitter runs
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "figures.hpp"
#include "measure.hpp"
#include "noise.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <string>
#include <sys/wait.h>

namespace {

using check::expect;
using check::near;

const double kPi = 3.14159265358979323846;

std::string build_dir;
std::string cases_dir;

// ---- levels ----------------------------------------------------------------

void levels() {
    // 10 fs a period at 3.2 GHz: L(1 MHz) = (10 fs)^2 f0^2 / (df^2 T0) = 3.2768e-12
    near(kr::period_jitter_s(10 * std::log10(3.2768e-12), 1e6, 3.2e9), 10e-15, 1e-20,
         "10 fs a period from -114.85 dBc/Hz at 1 MHz, 3.2 GHz");
    near(kr::period_jitter_s(10 * std::log10(3.2768e-12) + 6.0206, 1e6, 3.2e9), 20e-15, 1e-19,
         "6 dB more doubles the period jitter");
    near(kr::period_jitter_s(10 * std::log10(3.2768e-12) + 6.0206, 5e5, 3.2e9), 10e-15, 1e-19,
         "the same noise read at 500 kHz, 6 dB higher there");

    // S_y = 2 A / (f0^2 f), A = L(100 kHz) (100 kHz)^3; L(f) = f0^2 S_y(f) / (2 f^2) back again
    const double h = kr::flicker_s_y(-100, 1e5, 3.2e9);
    near(h, 2e-10 * 1e15 / (3.2e9 * 3.2e9), 1e-22, "flicker level h at -100 dBc/Hz, 100 kHz");
    const double back = 3.2e9 * 3.2e9 * (h / 1e4) / (2 * 1e4 * 1e4);
    near(10 * std::log10(back), -100 + 30, 1e-9, "the same flicker reads 30 dB higher a decade lower");
}

// ---- flicker sequence ------------------------------------------------------

// Welch spectrum of 2^20 values at 100 MHz: the mean of S_y f over each decade from 10 kHz to
// 10 MHz stands for h, and the slope of log S_y over those decades for the exponent.
void flicker_spectrum() {
    const double h = 1e-14, step = 10e-9;
    kr::Flicker flicker(h, step, 11);
    std::vector<double> y(1 << 20);
    for (double& v : y) v = flicker.next();
    const kr::Spectrum spectrum = kr::welch_psd(y, 1 / step, 1 << 16);

    std::vector<double> log_f, log_s;
    double worst_db = 0;
    for (double low = 1e4; low < 1e7 * 0.99; low *= std::sqrt(10.0)) {
        double level = 0, f_sum = 0;
        int bins = 0;
        for (size_t k = 1; k < spectrum.density.size(); ++k) {
            const double f = k * spectrum.step_hz;
            if (f < low || f >= low * std::sqrt(10.0)) continue;
            level += spectrum.density[k] * f;
            f_sum += std::log10(f);
            ++bins;
        }
        level /= bins;
        worst_db = std::max(worst_db, std::fabs(10 * std::log10(level / h)));
        log_f.push_back(f_sum / bins);
        log_s.push_back(std::log10(level) - f_sum / bins);
    }
    double mf = 0, ms = 0, sxy = 0, sxx = 0;
    for (size_t i = 0; i < log_f.size(); ++i) mf += log_f[i] / log_f.size(), ms += log_s[i] / log_f.size();
    for (size_t i = 0; i < log_f.size(); ++i) {
        sxy += (log_f[i] - mf) * (log_s[i] - ms);
        sxx += (log_f[i] - mf) * (log_f[i] - mf);
    }
    const double slope = sxy / sxx;
    std::printf("flicker: slope %.3f a decade, worst level %.2f dB from h over 10 kHz to 10 MHz\n", slope, worst_db);
    near(slope, -1, 0.2, "flicker PSD slope a decade, 10 kHz to 10 MHz");
    expect(worst_db < 1.5, "flicker PSD level within 1.5 dB of h in every half decade");

    kr::Flicker again(h, step, 11), other(h, step, 12), silent(0, step, 11);
    const double first = again.next();
    expect(first == kr::Flicker(h, step, 11).next() && first != other.next(),
           "the sequence repeats with its seed and changes with another");
    expect(silent.next() == 0, "a zero level gives no flicker");
    expect(flicker.corners_hz().front() < 1e3 && flicker.corners_hz().back() > 30e6 &&
               flicker.corners_hz().size() >= 12,
           "corners two a decade from below 1 kHz to above 30 MHz");
}

// ---- noise file ------------------------------------------------------------

// A copy of the test file changed by edit must be refused with a message naming the file and line.
void expect_refused(const std::string& name, const std::function<void(std::vector<std::string>&)>& edit,
                    const std::string& naming) {
    auto lines = check::read_lines(cases_dir + "/noise_test.txt");
    edit(lines);
    const std::string path = build_dir + "/bad_noise_" + name + ".txt";
    check::write_lines(path, lines);
    try {
        kr::read_noise(path);
        expect(false, "noise file " + name + ": accepted");
    } catch (const kr::NoiseError& error) {
        const std::string message = error.what();
        expect(message.find(path + " line ") == 0 && message.find(naming) != std::string::npos,
               "noise file " + name + ": message '" + message + "' lacks the file or '" + naming + "'");
    }
}

int line_of(const std::vector<std::string>& lines, const std::string& prefix) {
    for (size_t i = 0; i < lines.size(); ++i)
        if (lines[i].rfind(prefix, 0) == 0) return static_cast<int>(i) + 1;
    return -1;
}

void noise_file() {
    const kr::NoiseFile noise = kr::read_noise(cases_dir + "/noise_test.txt");
    expect(noise.f0_hz == 3.2e9 && noise.white_fm_dbc_1mhz == -115 && noise.flicker_fm_dbc_100khz == -100 &&
               noise.tdc_jitter_s == 150e-15 && noise.ref_jitter_s == 200e-15,
           "test noise file read, trailing comments left out");

    const auto lines = check::read_lines(cases_dir + "/noise_test.txt");
    const int white = line_of(lines, "white_fm_dbc_1mhz");
    const int tdc = line_of(lines, "tdc_jitter_s");
    const int f0 = line_of(lines, "f0_hz");
    auto line = [](int n) { return "line " + std::to_string(n) + ":"; };
    expect_refused("garbled", [&](auto& l) { l[white - 1] = "white_fm_dbc_1mhz -115x"; }, line(white));
    expect_refused("empty_value", [&](auto& l) { l[white - 1] = "white_fm_dbc_1mhz  # none"; }, line(white));
    expect_refused("two_values", [&](auto& l) { l[white - 1] = "white_fm_dbc_1mhz -115 -116"; }, line(white));
    expect_refused("not_finite", [&](auto& l) { l[white - 1] = "white_fm_dbc_1mhz inf"; }, line(white));
    expect_refused("repeated", [&](auto& l) { l.push_back("tdc_jitter_s 1e-13"); },
                   line(static_cast<int>(lines.size()) + 1));
    expect_refused("missing", [&](auto& l) { l.erase(l.begin() + tdc - 1); },
                   "line " + std::to_string(lines.size() - 1) + " (end of file): 'tdc_jitter_s' missing");
    expect_refused("negative_jitter", [&](auto& l) { l[tdc - 1] = "tdc_jitter_s -1e-13"; }, line(tdc));
    expect_refused("zero_f0", [&](auto& l) { l[f0 - 1] = "f0_hz 0"; }, line(f0));
    expect_refused("unknown_key", [&](auto& l) { l.insert(l.begin() + 2, "sigma_s 1e-14"); }, line(3));
    expect_refused("no_comment_first", [&](auto& l) { l.erase(l.begin(), l.begin() + f0 - 1); }, "line 1:");

    bool refused = false;
    try {
        kr::read_noise(build_dir + "/no_such_noise.txt");
    } catch (const kr::NoiseError& error) {
        refused = std::string(error.what()).find("cannot open") != std::string::npos;
    }
    expect(refused, "a missing noise file refused");
}

// ---- random-jitter runs ----------------------------------------------------

constexpr long kTestCycles = 1 << 15;

double rj_with(const kr::Fit& fit, const std::function<void(kr::LoopConfig&)>& set) {
    kr::LoopConfig config;
    config.seed = 3;
    set(config);
    return kr::rj_run(fit, config, 0, kTestCycles).rj_s;
}

// White period jitter of 320 fs and twice that on the ideal file. The free-running DCO's jitter
// is 4.0 ps above 1 MHz and 8.1 ps above 250 kHz at 320 fs, and the loop, near 1 MHz wide,
// leaves what lies above its bandwidth, so the share lies between the two. Each share is the
// run's rj less the noiseless run's in quadrature; doubling the source doubles it within 15%
// (the TDC's gain still falls a little as the noise grows).
void rj_shares(const std::string& ideal) {
    const kr::Fit fit = kr::read_fit(ideal);
    const double quiet = rj_with(fit, [](kr::LoopConfig&) {});
    const double once = rj_with(fit, [](kr::LoopConfig& c) { c.period_jitter_s = 320e-15; });
    const double twice = rj_with(fit, [](kr::LoopConfig& c) { c.period_jitter_s = 640e-15; });
    const double share_once = std::sqrt(once * once - quiet * quiet);
    const double share_twice = std::sqrt(twice * twice - quiet * quiet);
    std::printf("rj shares: noiseless %.3f ps, white 320 fs %.3f ps, 640 fs %.3f ps\n", quiet * 1e12,
                share_once * 1e12, share_twice * 1e12);

    const double l_1mhz = 320e-15 * 320e-15 * 3.2e9 * 3.2e9 / (1e12 * (1 / 3.2e9));
    auto free_running_s = [&](double from_hz) {
        return std::sqrt(2 * l_1mhz * 1e12 * (1 / from_hz - 1 / 50e6)) / (2 * kPi * 3.2e9);
    };
    expect(share_once > free_running_s(1e6) && share_once < free_running_s(250e3),
           "white share at 320 fs between the free-running jitter above 1 MHz and above 250 kHz");
    near(share_twice / share_once, 2, 0.3, "white share doubles with the period jitter");

    // the TDC's and the reference edge's jitter reach the output through the loop's low-pass
    const double tdc = rj_with(fit, [](kr::LoopConfig& c) { c.sample_jitter_s = 10e-12; });
    const double ref = rj_with(fit, [](kr::LoopConfig& c) { c.ref_jitter_s = 10e-12; });
    std::printf("rj: TDC threshold 10 ps %.3f ps, CKREF edge 10 ps %.3f ps\n", tdc * 1e12, ref * 1e12);
    expect(tdc > 1.2 * quiet && tdc < 4e-12, "10 ps of threshold jitter raises rj, to under 4 ps");
    expect(ref > 1.2 * quiet && ref < 4e-12, "10 ps of CKREF edge jitter raises rj, to under 4 ps");

    bool failed = false;
    try {
        rj_with(fit, [](kr::LoopConfig& c) { c.ref_jitter_s = 40e-12; });
    } catch (const std::runtime_error&) {
        failed = true;
    }
    expect(failed, "a run that never holds lock (40 ps CKREF edge jitter) gives no figure");
}

// ---- program ---------------------------------------------------------------

std::string run_program(const std::string& command, int& status) {
    std::string output;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    char buffer[1024];
    while (pipe && fgets(buffer, sizeof buffer, pipe)) output += buffer;
    status = pipe ? pclose(pipe) : -1;
    return output;
}

bool exited_with(int status, int code) { return WIFEXITED(status) && WEXITSTATUS(status) == code; }

void program(const std::string& model, const std::string& ideal) {
    const std::string noise = cases_dir + "/noise_test.txt";
    int status = 0;
    std::string output = run_program(model + " --fit " + ideal + " figures --only rj", status);
    expect(!exited_with(status, 0) && output.find(" = ") == std::string::npos &&
               output.find("--noise") != std::string::npos,
           "rj without --noise fails and prints no figure");
    output = run_program(model + " --fit " + ideal + " figures", status);
    expect(!exited_with(status, 0) && output.find(" = ") == std::string::npos,
           "every figure group without --noise fails before any run");
    output = run_program(model + " --fit " + ideal + " --noise " + build_dir + "/bad_noise_garbled.txt figures --only rj",
                         status);
    expect(exited_with(status, 2) && output.find("bad_noise_garbled.txt line ") != std::string::npos,
           "a garbled noise file fails, naming its line");
    run_program(model + " --noise " + noise + " --fit " + ideal + " case cold_start", status);
    expect(exited_with(status, 2), "--noise refused outside the figures mode");

    output = run_program(model + " --noise " + noise + " --fit " + ideal + " figures --only rj", status);
    std::map<std::string, double> figures;
    char name[64];
    double value;
    for (size_t at = 0; at < output.size();) {
        const size_t end = output.find('\n', at);
        const std::string text = output.substr(at, end - at);
        if (std::sscanf(text.c_str(), "%63s = %lf", name, &value) == 2) figures[name] = value;
        at = end == std::string::npos ? output.size() : end + 1;
    }
    bool all = exited_with(status, 0);
    for (const char* each : {"rj_ps", "rj_ps_dco_white", "rj_ps_dco_flicker", "rj_ps_tdc", "rj_ps_ref", "rj_ps_noiseless"})
        all = all && figures.count(each) && figures[each] > 0.1 && figures[each] < 5;
    expect(all, "the rj group prints rj_ps and the five shares: " + output.substr(0, 400));
    expect(output.find("estimate from the ISF and .noise") != std::string::npos &&
               output.find("reference source is taken as noiseless") != std::string::npos,
           "the rj group says that rj_ps is an estimate and the reference source noiseless");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fprintf(stderr, "usage: test_noise CASES_DIR KR_MODEL\n");
        return 2;
    }
    cases_dir = argv[1];
    const std::string ideal = cases_dir + "/ideal.txt";
    const std::string model = argv[2];
    build_dir = model.substr(0, model.find_last_of('/'));
    try {
        levels();
        flicker_spectrum();
        noise_file();
        rj_shares(ideal);
        program(model, ideal);
    } catch (const std::exception& error) {
        expect(false, std::string("run stopped: ") + error.what());
    }
    return check::finish();
}
