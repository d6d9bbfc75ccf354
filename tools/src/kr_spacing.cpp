// -----------------------------------------------------------------------------
// kr_spacing.cpp   Tap-spacing error and duty cycle of sixteen lanes
// -----------------------------------------------------------------------------
#include "kr_wave.hpp"

#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

namespace {

const std::size_t kTaps = 16;

const char* const kUsage =
    "usage: kr_spacing FILE [--sig NAME x16] [--th V] [--hys V] [--from T] [--to T]\n";

std::string fmt(const char* f, ...) {
    char buf[256];
    va_list ap;
    va_start(ap, f);
    std::vsnprintf(buf, sizeof buf, f, ap);
    va_end(ap);
    return buf;
}

struct Options {
    std::string file;
    std::vector<std::string> lanes;
    double th_v = 0.9;
    double hys_v = 0.0;
    double from_s = -std::numeric_limits<double>::infinity();
    double to_s = std::numeric_limits<double>::infinity();
};

Options parse(int argc, char** argv) {
    Options o;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw kr::Error("option " + a + " needs a value");
            return argv[++i];
        };
        if (a == "--sig") o.lanes.push_back(value());
        else if (a == "--th") o.th_v = kr::parse_double(a, value());
        else if (a == "--hys") o.hys_v = kr::parse_double(a, value());
        else if (a == "--from") o.from_s = kr::parse_double(a, value());
        else if (a == "--to") o.to_s = kr::parse_double(a, value());
        else if (a.size() > 1 && a[0] == '-') throw kr::Error("unknown option " + a);
        else if (o.file.empty()) o.file = a;
        else throw kr::Error("more than one input file given");
    }
    if (o.file.empty()) throw kr::Error("no input file given");
    if (o.lanes.empty())
        for (std::size_t k = 0; k < kTaps; ++k) o.lanes.push_back("ph" + std::to_string(k));
    if (o.lanes.size() != kTaps)
        throw kr::Error("--sig must be given 16 times, in tap order; got " + std::to_string(o.lanes.size()));
    if (o.hys_v < 0.0) throw kr::Error("--hys must be >= 0");
    if (o.to_s <= o.from_s) throw kr::Error("--to must be later than --from");
    return o;
}

// ---------------------------------------------------------------- spacing

struct Spacing {
    std::size_t cycles = 0;
    double period_s = 0.0;
    std::vector<double> mean_s;   // tap k to tap k+1, tap 15 to tap 0 of the next cycle
    std::vector<double> error_s;  // mean_s - period_s / 16
    double worst_s = 0.0;         // largest |error_s|
};

// A cycle runs from one edge of tap 0 to its next. Every other lane must have exactly one edge
// of the same slope in each cycle; its spacings are then averaged over the cycles.
Spacing spacing(const std::vector<std::vector<double>>& edges, const std::vector<std::string>& lanes,
                const char* slope) {
    const std::vector<double>& ref = edges[0];
    if (ref.size() < 3)
        throw kr::Error(fmt("need at least 3 %s edges of %s in the window, found %zu", slope,
                            lanes[0].c_str(), ref.size()));
    Spacing s;
    s.cycles = ref.size() - 1;
    std::vector<double> sum(kTaps, 0.0);
    std::vector<std::size_t> next(kTaps, 0);
    for (std::size_t i = 0; i < s.cycles; ++i) {
        std::vector<double> t(kTaps + 1);
        t[0] = ref[i];
        t[kTaps] = ref[i + 1];
        for (std::size_t k = 1; k < kTaps; ++k) {
            const std::vector<double>& e = edges[k];
            std::size_t& j = next[k];
            while (j < e.size() && e[j] < ref[i]) ++j;
            std::size_t n = 0;
            while (j + n < e.size() && e[j + n] < ref[i + 1]) ++n;
            if (n != 1)
                throw kr::Error(fmt("lane %s has %zu %s edges between %.6e and %.6e s (one expected)",
                                    lanes[k].c_str(), n, slope, ref[i], ref[i + 1]));
            t[k] = e[j];
        }
        for (std::size_t k = 0; k < kTaps; ++k) sum[k] += t[k + 1] - t[k];
    }
    s.period_s = (ref.back() - ref.front()) / static_cast<double>(s.cycles);
    for (std::size_t k = 0; k < kTaps; ++k) {
        s.mean_s.push_back(sum[k] / static_cast<double>(s.cycles));
        s.error_s.push_back(s.mean_s[k] - s.period_s / static_cast<double>(kTaps));
        s.worst_s = std::max(s.worst_s, std::fabs(s.error_s[k]));
    }
    return s;
}

std::string run(const Options& o) {
    const kr::Waveform w = kr::read_wrdata(o.file, o.lanes);
    std::vector<std::vector<double>> rises, falls;
    for (std::size_t k = 0; k < kTaps; ++k) {
        rises.push_back(kr::window(kr::find_edges(w.time_s, w.cols[k], o.th_v, o.hys_v, kr::Slope::Rise),
                                   o.from_s, o.to_s));
        falls.push_back(kr::window(kr::find_edges(w.time_s, w.cols[k], o.th_v, o.hys_v, kr::Slope::Fall),
                                   o.from_s, o.to_s));
    }
    const Spacing rise = spacing(rises, o.lanes, "rising");
    const Spacing fall = spacing(falls, o.lanes, "falling");
    std::vector<double> duty;
    for (std::size_t k = 0; k < kTaps; ++k) duty.push_back(kr::duty_cycle(rises[k], falls[k]) * 100.0);

    std::string out = "# spacing edge index from to mean_ps error_ps\n";
    for (const auto& [name, s] : {std::pair<const char*, const Spacing&>{"rise", rise}, {"fall", fall}})
        for (std::size_t k = 0; k < kTaps; ++k)
            out += fmt("spacing %s %zu %s %s %.4f %.4f\n", name, k, o.lanes[k].c_str(),
                       o.lanes[(k + 1) % kTaps].c_str(), s.mean_s[k] * 1e12, s.error_s[k] * 1e12);
    out += "# duty lane duty_pct\n";
    for (std::size_t k = 0; k < kTaps; ++k) out += fmt("duty %s %.4f\n", o.lanes[k].c_str(), duty[k]);

    out += fmt("cycles_rise = %zu\n", rise.cycles);
    out += fmt("cycles_fall = %zu\n", fall.cycles);
    out += fmt("spacing_err_rise_ps = %.4f\n", rise.worst_s * 1e12);
    out += fmt("spacing_err_fall_ps = %.4f\n", fall.worst_s * 1e12);
    out += fmt("spacing_err_ps = %.4f\n", std::max(rise.worst_s, fall.worst_s) * 1e12);
    out += fmt("duty_min_pct = %.4f\n", kr::min_of(duty));
    out += fmt("duty_max_pct = %.4f\n", kr::max_of(duty));
    out += fmt("period_ps = %.4f\n", rise.period_s * 1e12);
    return out;
}

}  // namespace

int main(int argc, char** argv) {
    return kr::tool_main(argc, argv, "kr_spacing", kUsage, parse, run);
}
