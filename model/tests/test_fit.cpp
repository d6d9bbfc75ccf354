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
    expect(fit.tables.size() == 2, "tables at two temperatures");
    near(dco.corner_c(), 27, 0, "corner temperature, the first table's");
    expect(fit.warnings.empty(), "no additivity warning on an additive file");

    // f = 3.2 GHz (1 - 0.022 (c - 3)) (1 - 0.002 (m - 8)) (1 - 0.0002 t) / (1 - 0.0016)
    near(dco.frequency(3, 8, 8), 3.2e9, 1, "centre code");
    near(dco.frequency(4, 10, 9), 3.2e9 * 0.978 * 0.996 * (1 - 0.0018) / (1 - 0.0016), 1, "code 4 10 9");
    near(dco.frequency(0, 0, 15), 3.2e9 * 1.066 * 1.016 * (1 - 0.003) / (1 - 0.0016), 1, "code 0 0 15");
    for (int b = 0; b < kr::kTrackBits; ++b)
        near(dco.track_weight(b, 27), -0.0002 * (1 << b), 1e-12, "tracking weight of bit " + std::to_string(b));
    expect(dco.frequency(3, 8, 9) < dco.frequency(3, 8, 8), "higher tracking code is slower");
    expect(dco.frequency(3, 9, 8) < dco.frequency(3, 8, 8), "higher medium code is slower");
    expect(dco.frequency(4, 8, 8) < dco.frequency(3, 8, 8), "higher coarse code is slower");
}

// ---- each bank's table in temperature ----------------------------------------------

// The ideal file at 77 C: coarse 0.5% lower, medium (1 - 0.0015 (m - 8)), g(t) = 1 - 0.00015 t.
void interpolation() {
    const kr::Dco dco(kr::read_fit(ideal_path));
    near(dco.frequency(4, 8, 8, 77), 3.2e9 * 0.978 * 0.995, 1, "second table as measured (77 C)");
    near(dco.frequency(3, 8, 8, 52), 3.2e9 * (1 - 0.0025), 1, "coarse halfway at 52 C");
    near(dco.frequency(3, 10, 8, 52), 3.2e9 * (1 - 0.0025) * (1 - 0.0035), 1,
         "medium 10 halfway at 52 C, its own step between the two tables'");
    near(dco.frequency(3, 10, 8, 127), 3.2e9 * (1 - 0.01) * (1 - 0.002), 1, "extrapolated to 127 C");
    near(dco.frequency(3, 10, 8, -23), 3.2e9 * (1 + 0.005) * (1 - 0.005), 1, "extrapolated to -23 C");

    // tracking lines halfway, A (1 - 0.0002 t) and B (1 - 0.00015 t) averaged, then the bit weights
    const double a = 3.2e9 / (1 - 0.0016), b = 3.2e9 / (1 - 0.0012);
    auto line = [&](int t) { return (a * (1 - 0.0002 * t) + b * (1 - 0.00015 * t)) / 2; };
    auto gain = [&](int t) {
        double g = 1;
        for (int bit = 0; bit < kr::kTrackBits; ++bit)
            if (t >> bit & 1) g += line(1 << bit) / line(0) - 1;
        return g;
    };
    near(dco.track_weight(2, 52), line(4) / line(0) - 1, 1e-15, "tracking weight of bit 2 at 52 C");
    near(dco.frequency(3, 8, 13, 52), 3.2e9 * (1 - 0.0025) * gain(13) / gain(8), 1, "tracking 13 at 52 C");
    expect(dco.track_weight(3, 127) > dco.track_weight(3, 27), "tracking bank weaker when hot, as the second table says");

    near(dco.drift_per_c(3, 8, 8), -1e-4, 1e-12, "drift of the centre code, -100 ppm/C");
    near(dco.drift_per_c(3, 0, 8) * 1e6, (0.995 * 1.012 / 1.016 - 1) / 50 * 1e6, 1e-6,
         "drift of medium 0, the coarse line's and medium 0's own together");
}

// The same columns with their temperatures exchanged drift the other way.
void swapped_temperatures() {
    auto lines = check::read_lines(ideal_path);
    const int temps = line_of(lines, "temp_c");
    lines[temps - 1] = "temp_c        77 27";
    const std::string path = build_dir + "/swapped_temperatures.txt";
    check::write_lines(path, lines);
    const kr::Dco swapped(kr::read_fit(path));
    const kr::Dco ideal(kr::read_fit(ideal_path));
    near(swapped.drift_per_c(3, 8, 8), 1e-4, 1e-12, "swapped temperatures: +100 ppm/C");
    expect(ideal.frequency(3, 8, 8, 102) < ideal.frequency(3, 8, 8, 77), "ideal file slower when hotter");
    expect(swapped.frequency(3, 8, 8, 102) > swapped.frequency(3, 8, 8, 77), "swapped file faster when hotter");
    near(swapped.frequency(3, 8, 8, 77), 3.2e9, 1, "swapped: the first column now at 77 C");
}

// Tables at one temperature: refused unless the caller takes one, and then no drift.
void one_temperature() {
    auto lines = check::read_lines(ideal_path);
    for (auto& line : lines) {
        if (line.rfind("temp_c", 0) == 0) line = "temp_c        27";
        if (line.rfind("coarse ", 0) == 0 || line.rfind("medium ", 0) == 0 || line.rfind("track ", 0) == 0)
            line = line.substr(0, line.find_last_of(' '));
    }
    const std::string path = build_dir + "/one_temperature.txt";
    check::write_lines(path, lines);
    const int temps = line_of(lines, "temp_c");
    bool refused = false;
    try {
        kr::read_fit(path);
    } catch (const kr::FitError& error) {
        refused = std::string(error.what()).find("line " + std::to_string(temps) + ":") != std::string::npos;
    }
    expect(refused, "one temperature refused where a drift needs two, naming temp_c's line");

    const kr::Dco dco(kr::read_fit(path, kr::Temperatures::one_or_two));
    near(dco.frequency(4, 10, 9), 3.2e9 * 0.978 * 0.996 * (1 - 0.0018) / (1 - 0.0016), 1,
         "one-temperature file: code 4 10 9 at its own temperature");
    bool no_drift = false;
    try {
        dco.frequency(3, 8, 8, 28);
    } catch (const kr::FitError&) {
        no_drift = true;
    }
    expect(no_drift, "one-temperature file: a frequency at another temperature fails");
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
    const int temps = line_of(lines, "temp_c");
    const int comments = line_of(lines, "corner") - 1;
    auto line = [](int n) { return "line " + std::to_string(n) + ":"; };

    expect_refused("garbled_number", [&](auto& l) { l[coarse5 - 1] = "coarse        5  3.05e9x 3.0e9"; },
                   line(coarse5));
    expect_refused("duplicate_index", [&](auto& l) { l[medium3 - 1] = "medium        2  3.2e9 3.2e9"; },
                   line(medium3));
    expect_refused("unknown_key", [&](auto& l) { l.insert(l.begin() + 4, "bogus 1 2"); }, line(5));
    expect_refused("threshold_one", [&](auto& l) { l[tap7 - 1] = "tap           7  1.0 0.9375"; }, line(tap7));
    expect_refused("negative_frequency", [&](auto& l) { l[track4 - 1] = "track         4  3.2e9 -3.2e9"; },
                   line(track4));
    expect_refused("missing_field", [&](auto& l) { l[tap7 - 1] = "tap           7  0.4375"; }, line(tap7));
    expect_refused("no_comment_first", [&](auto& l) { l.erase(l.begin(), l.begin() + comments); }, "line 1:");
    expect_refused("truncated", [&](auto& l) { l.resize(medium3); }, "line " + std::to_string(medium3) + " (end of file)");
    expect_refused("track_code_3", [&](auto& l) { l[track4 - 1] = "track         3  3.2e9 3.2e9"; }, line(track4));
    expect_refused("second_table_missing", [&](auto& l) { l[coarse5 - 1] = "coarse        5  3059200000.0"; },
                   line(coarse5));
    expect_refused("third_frequency", [&](auto& l) { l[medium3 - 1] += " 3.2e9"; }, line(medium3));
    // without temp_c, or with it after the tables, the first coarse line (one up) is refused
    expect_refused("no_temperatures", [&](auto& l) { l.erase(l.begin() + temps - 1); }, line(temps + 1));
    expect_refused("temperatures_after_tables", [&](auto& l) {
        const std::string temp_line = l[temps - 1];
        l.erase(l.begin() + temps - 1);
        l.push_back(temp_line);
    }, line(temps + 1));
    expect_refused("equal_temperatures", [&](auto& l) { l[temps - 1] = "temp_c        27 27.5"; }, line(temps));
    expect_refused("tc_key_of_old_files", [&](auto& l) { l.push_back("tc_ppm_per_c  -40"); },
                   line(static_cast<int>(lines.size()) + 1));
    expect_refused("corner_left_out", [&](auto& l) { l[coarse5 - 1] = "coarse        5  - 3.0e9"; },
                   line(coarse5));
    expect_refused("garbled_left_out", [&](auto& l) { l[coarse5 - 1] = "coarse        5  3.05e9 --"; },
                   line(coarse5));
    expect_refused("threshold_left_out", [&](auto& l) { l[tap7 - 1] = "tap           7  - 0.9375"; }, line(tap7));
    // the fit writes formed frequencies in, so a mark for a code not measured is refused
    expect_refused("second_left_out", [&](auto& l) { l[coarse5 - 1] = "coarse        5  3059200000.0 -"; },
                   line(coarse5));
    expect_refused("medium_second_left_out", [&](auto& l) { l[medium3 - 1] = "medium        3  3232000000.0 -"; },
                   line(medium3));
    expect_refused("track_second_left_out", [&](auto& l) { l[track4 - 1] = "track         4  3202564102.6 -"; },
                   line(track4));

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
    // code 15 measured at 0.2% below code 0 at 27 C, against a sum of the bits of 0.3%
    const std::string second = lines[track15 - 1].substr(lines[track15 - 1].find_last_of(' '));
    lines[track15 - 1] = "track         15 " + std::to_string(3.2e9 / (1 - 0.0016) * 0.998) + second;
    const std::string path = build_dir + "/warn_additivity.txt";
    check::write_lines(path, lines);
    const kr::Fit fit = kr::read_fit(path);
    expect(fit.warnings.size() == 1 && fit.warnings[0].find("at 27 C") != std::string::npos,
           "one additivity warning, at 27 C, when code 15 is 33% off the sum of its bits");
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
    output = run(build_dir + "/one_temperature.txt", status);
    expect(WIFEXITED(status) && WEXITSTATUS(status) == 2 && output.find("temp_c") != std::string::npos,
           "program exits 2 on a one-temperature fit for its figures");

    std::string steps;
    FILE* pipe = popen((program + " --fit " + build_dir + "/one_temperature.txt step --coarse 3 --medium 8"
                        " --track 8 --target 0 --tref-s 1e-8 --phase0 0.3 --edges 3 2>&1").c_str(), "r");
    char buffer[512];
    while (pipe && fgets(buffer, sizeof buffer, pipe)) steps += buffer;
    status = pipe ? pclose(pipe) : -1;
    expect(WIFEXITED(status) && WEXITSTATUS(status) == 0 && steps.find("edge 2 ") != std::string::npos,
           "step mode runs on a one-temperature fit");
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
    interpolation();
    swapped_temperatures();
    one_temperature();
    tdc_sampling();
    refused_files();
    additivity_warning();
    program_refuses(program);
    return check::finish();
}
