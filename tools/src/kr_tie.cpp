// -----------------------------------------------------------------------------
// kr_tie.cpp   Time-interval error and duty cycle of a clock
// -----------------------------------------------------------------------------
#include "kr_wave.hpp"

#include <cstdarg>
#include <cstdio>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

namespace {

const char* const kUsage =
    "usage: kr_tie FILE --sig NAME [--th V] [--hys V] [--edge rise|fall]\n"
    "              [--from T] [--to T] [--ideal-ps P] [--dump]\n";

std::string fmt(const char* f, ...) {
    char buf[256];
    va_list ap;
    va_start(ap, f);
    std::vsnprintf(buf, sizeof buf, f, ap);
    va_end(ap);
    return buf;
}

struct Options {
    std::string file, sig;
    double th_v = 0.9;
    double hys_v = 0.0;
    kr::Slope edge = kr::Slope::Rise;
    double from_s = -std::numeric_limits<double>::infinity();
    double to_s = std::numeric_limits<double>::infinity();
    double ideal_ps = 0.0;
    bool ideal_given = false;
    bool dump = false;
};

Options parse(int argc, char** argv) {
    Options o;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw kr::Error("option " + a + " needs a value");
            return argv[++i];
        };
        if (a == "--sig") o.sig = value();
        else if (a == "--th") o.th_v = kr::parse_double(a, value());
        else if (a == "--hys") o.hys_v = kr::parse_double(a, value());
        else if (a == "--edge") o.edge = kr::parse_slope(a, value());
        else if (a == "--from") o.from_s = kr::parse_double(a, value());
        else if (a == "--to") o.to_s = kr::parse_double(a, value());
        else if (a == "--ideal-ps") { o.ideal_ps = kr::parse_double(a, value()); o.ideal_given = true; }
        else if (a == "--dump") o.dump = true;
        else if (a.size() > 1 && a[0] == '-') throw kr::Error("unknown option " + a);
        else if (o.file.empty()) o.file = a;
        else throw kr::Error("more than one input file given");
    }
    if (o.file.empty()) throw kr::Error("no input file given");
    if (o.sig.empty()) throw kr::Error("--sig NAME is required");
    if (o.hys_v < 0.0) throw kr::Error("--hys must be >= 0");
    if (o.ideal_given && !(o.ideal_ps > 0.0)) throw kr::Error("--ideal-ps must be > 0");
    if (o.to_s <= o.from_s) throw kr::Error("--to must be later than --from");
    return o;
}

std::string run(const Options& o) {
    const kr::Waveform w = kr::read_wrdata(o.file, {o.sig});
    const std::vector<double> e = kr::window(
        kr::find_edges(w.time_s, w.cols[0], o.th_v, o.hys_v, o.edge), o.from_s, o.to_s);
    if (e.size() < 3)
        throw kr::Error("need at least 3 edges of sig '" + o.sig + "' in the window, found " +
                        std::to_string(e.size()));
    const kr::TieResult r = o.ideal_given ? kr::tie_ideal(e, o.ideal_ps * 1e-12) : kr::tie_fit(e);
    const double duty = kr::duty_cycle(
        kr::window(kr::find_edges(w.time_s, w.cols[0], o.th_v, o.hys_v, kr::Slope::Rise), o.from_s, o.to_s),
        kr::window(kr::find_edges(w.time_s, w.cols[0], o.th_v, o.hys_v, kr::Slope::Fall), o.from_s, o.to_s));
    std::string out;
    if (o.dump) {
        out += "# tie index t_edge_s tie_ps\n";
        for (std::size_t k = 0; k < e.size(); ++k)
            out += fmt("tie %zu %.9e %.4f\n", k, e[k], r.tie_s[k] * 1e12);
    }
    out += fmt("edges = %zu\n", e.size());
    out += fmt("period_ps = %.4f\n", r.period_s * 1e12);
    out += fmt("freq_ghz = %.6f\n", 1e-9 / r.period_s);
    out += fmt("tie_pp_ps = %.4f\n", r.pp_s * 1e12);
    out += fmt("tie_rms_ps = %.4f\n", r.rms_s * 1e12);
    out += fmt("tie_max_ps = %.4f\n", r.max_s * 1e12);
    out += fmt("tie_min_ps = %.4f\n", r.min_s * 1e12);
    out += fmt("duty_pct = %.4f\n", duty * 100.0);
    return out;
}

}  // namespace

int main(int argc, char** argv) {
    return kr::tool_main(argc, argv, "kr_tie", kUsage, parse, run);
}
