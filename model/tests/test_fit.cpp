// ----------------------------------------------------------------------------
// test_fit.cpp   Fit reader, DCO frequency and TDC sampling
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "dco.hpp"
#include "fit_file.hpp"

#include <cstdio>
#include <sys/wait.h>
#include <functional>
#include <string>

namespace {

using check::expect;
using check::near;

std::string build_dir;
std::string ideal_path;

// Line number (from 1) of the first line that starts with prefix
int line_of(const std::vector<std::string>& lines, const std::string& prefix) {
    for (size_t i = 0; i < lines.size(); ++i)
        if (lines[i].rfind(prefix, 0) == 0) return static_cast<int>(i) + 1;
    return -1;
}

// A copy of the ideal file changed by edit must be refused with a message naming line.
void expect_refused(const std::string& name, const std::function<void(std::vector<std::string>&)>& edit,
                    const std::string& naming) {
    auto lines = check::read_lines(ideal_path);
    edit(lines);
    const std::string path = build_dir + "/bad_" + name + ".txt";
    check::write_lines(path, lines);
    try {
        kr::read_fit(path);
        expect(false, name + ": accepted");
    } catch (const kr::FitError& error) {
        const std::string message = error.what();
        expect(message.find(naming) != std::string::npos, name + ": message '" + message + "' lacks '" + naming + "'");
    }
}

void known_values() {
    const kr::Fit fit = kr::read_fit(ideal_path);
    const kr::Dco dco(fit);
    expect(fit.corner == "tt_27C_1v80", "corner name");
    near(fit.corner_temp_c(), 27, 0, "corner temperature");
    expect(fit.warnings.empty(), "no additivity warning on an additive file");

    // f = 3.2 GHz (1 - 0.022 (c - 3)) (1 - 0.002 (m - 8)) (1 - 0.0002 t) / (1 - 0.0016)
    near(dco.frequency(3, 8, 8), 3.2e9, 1, "centre code");
    near(dco.frequency(4, 10, 9), 3.2e9 * 0.978 * 0.996 * (1 - 0.0018) / (1 - 0.0016), 1, "code 4 10 9");
    near(dco.frequency(0, 0, 15), 3.2e9 * 1.066 * 1.016 * (1 - 0.003) / (1 - 0.0016), 1, "code 0 0 15");
    for (int b = 0; b < kr::kTrackBits; ++b)
        near(dco.track_weight(b), -0.0002 * (1 << b), 1e-12, "tracking weight of bit " + std::to_string(b));
    expect(dco.frequency(3, 8, 9) < dco.frequency(3, 8, 8), "higher tracking code is slower");
    expect(dco.frequency(3, 9, 8) < dco.frequency(3, 8, 8), "higher medium code is slower");
    expect(dco.frequency(4, 8, 8) < dco.frequency(3, 8, 8), "higher coarse code is slower");
}

void corner_names() {
    kr::Fit fit;
    fit.corner = "ff_n40C_1v89";
    near(fit.corner_temp_c(), -40, 0, "cold corner");
    fit.corner = "ss_125C_1v71";
    near(fit.corner_temp_c(), 125, 0, "hot corner");
    fit.corner = "nokit";
    bool refused = false;
    try {
        fit.corner_temp_c();
    } catch (const kr::FitError&) {
        refused = true;
    }
    expect(refused, "corner name without a temperature refused");
}

void tdc_sampling() {
    const kr::Dco dco(kr::read_fit(ideal_path));

    // Phase 0.03: tap 0 (rise 0) and taps 9..15 (rise 9/16..15/16, fall half a period later)
    expect(dco.sample(0.03, false) == 0xfe01, "forward pattern at phase 0.03");
    expect(dco.sample(32.03, false) == 0xfe01, "whole periods do not matter");

    // Backward ring: -0.03 reads as 0.97, taps 8..15
    expect(dco.sample(0.03, true) == 0xff00, "backward pattern at phase 0.03");

    // Every phase gives eight ones, and the last one before the 1-to-0 boundary is floor(16 phase).
    for (int i = 0; i < 160; ++i) {
        const double phase = (i + 0.5) / 160;
        const unsigned word = dco.sample(phase, false);
        int ones = 0, boundary = -1;
        for (int k = 0; k < 16; ++k) {
            ones += word >> k & 1;
            if ((word >> k & 1) && !(word >> ((k + 1) % 16) & 1)) boundary = k;
        }
        if (ones != 8 || boundary != static_cast<int>(16 * phase)) {
            expect(false, "pattern at phase " + std::to_string(phase));
            return;
        }
    }
    expect(true, "boundary follows the phase over one period");
}

void refused_files() {
    const auto lines = check::read_lines(ideal_path);
    const int coarse5 = line_of(lines, "coarse        5");
    const int medium3 = line_of(lines, "medium        3");
    const int tap7 = line_of(lines, "tap           7");
    const int track4 = line_of(lines, "track         4");
    auto line = [](int n) { return "line " + std::to_string(n) + ":"; };

    expect_refused("garbled_number", [&](auto& l) { l[coarse5 - 1] = "coarse        5  3.05e9x"; },
                   line(coarse5));
    expect_refused("duplicate_index", [&](auto& l) { l[medium3 - 1] = "medium        2  3.2e9"; },
                   line(medium3));
    expect_refused("unknown_key", [&](auto& l) { l.insert(l.begin() + 4, "bogus 1 2"); }, line(5));
    expect_refused("threshold_one", [&](auto& l) { l[tap7 - 1] = "tap           7  1.0 0.9375"; }, line(tap7));
    expect_refused("negative_frequency", [&](auto& l) { l[track4 - 1] = "track         4  -3.2e9"; },
                   line(track4));
    expect_refused("missing_field", [&](auto& l) { l[tap7 - 1] = "tap           7  0.4375"; }, line(tap7));
    expect_refused("no_comment_first", [&](auto& l) { l.erase(l.begin(), l.begin() + 2); }, "line 1:");
    expect_refused("truncated", [&](auto& l) { l.resize(medium3); }, "line " + std::to_string(medium3) + " (end of file)");
    expect_refused("track_code_3", [&](auto& l) { l[track4 - 1] = "track         3  3.2e9"; }, line(track4));

    bool refused = false;
    try {
        kr::read_fit(build_dir + "/no_such_fit.txt");
    } catch (const kr::FitError& error) {
        refused = std::string(error.what()).find("cannot open") != std::string::npos;
    }
    expect(refused, "missing file refused");
}

void additivity_warning() {
    auto lines = check::read_lines(ideal_path);
    const int track15 = line_of(lines, "track         15");
    // code 15 measured at 0.2% below code 0, against a sum of the bits of 0.3%
    lines[track15 - 1] = "track         15 " + std::to_string(3.2e9 / (1 - 0.0016) * 0.998);
    const std::string path = build_dir + "/warn_additivity.txt";
    check::write_lines(path, lines);
    const kr::Fit fit = kr::read_fit(path);
    expect(fit.warnings.size() == 1, "one additivity warning when code 15 is 33% off the sum of its bits");
}

// The program exits 2 and names the line for a garbled or truncated file, the file for a missing one.
void program_refuses(const std::string& program) {
    auto run = [&](const std::string& fit, int& status) {
        std::string output;
        FILE* pipe = popen((program + " --fit " + fit + " figures --only lock 2>&1").c_str(), "r");
        char buffer[512];
        while (pipe && fgets(buffer, sizeof buffer, pipe)) output += buffer;
        status = pipe ? pclose(pipe) : -1;
        return output;
    };
    int status = 0;
    std::string output = run(build_dir + "/bad_garbled_number.txt", status);
    expect(WIFEXITED(status) && WEXITSTATUS(status) == 2, "program exits 2 on a garbled fit file");
    expect(output.find("line ") != std::string::npos && output.find(" = ") == std::string::npos,
           "program names the line and prints no figure");
    output = run(build_dir + "/bad_truncated.txt", status);
    expect(WIFEXITED(status) && WEXITSTATUS(status) == 2 && output.find("(end of file)") != std::string::npos,
           "program exits 2 on a truncated fit file, naming its last line");
    output = run(build_dir + "/no_such_fit.txt", status);
    expect(WIFEXITED(status) && WEXITSTATUS(status) == 2 && output.find("cannot open") != std::string::npos,
           "program exits 2 on a missing fit file");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fprintf(stderr, "usage: test_fit CASES_DIR KR_MODEL\n");
        return 2;
    }
    ideal_path = std::string(argv[1]) + "/ideal.txt";
    const std::string program = argv[2];
    build_dir = program.substr(0, program.find_last_of('/'));

    known_values();
    corner_names();
    tdc_sampling();
    refused_files();
    additivity_warning();
    program_refuses(program);
    return check::finish();
}
