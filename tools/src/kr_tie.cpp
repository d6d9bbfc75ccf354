// kr_tie - time-interval error (TIE) of a clock's edges against an ideal
// clock, from an ngspice wrdata waveform file.
//
// Usage:
//   kr_tie FILE --sig NAME [--th V] [--hys V] [--edge rise|fall]
//          [--from T] [--to T] [--ideal-ps P] [--dump]
//
//   FILE         table written by ngspice `wrdata` after `set wr_singlescale`
//                and `set wr_vecnames` (header of names, then rows; time in s)
//   --sig NAME   column name as in the header (case ignored; NAME also
//                matches v(NAME))
//   --th V       threshold, volts (default 0.9)
//   --hys V      hysteresis, volts (default 0): an edge counts only once the
//                signal goes on to th + V (rising) or th - V (falling)
//   --edge       which edges to use (default rise)
//   --from T, --to T   use only edges with T_from <= t < T_to, seconds
//   --ideal-ps P ideal period in ps; default: the least-squares fit
//   --dump       also print every edge's TIE
//
// With edge times t_k, k = 0..N-1, TIE_k = t_k - (a + b k), positive when an
// edge is late. By default a and b are the least-squares line through
// (k, t_k), so a constant frequency offset is removed and b is the mean
// period. With --ideal-ps, b = P and a is the least-squares offset, so a
// frequency offset shows as a ramp of TIE.
//
// Output: with --dump, one line per edge
//   tie k t_edge_s tie_ps
// then the figures
//   edges, period_ps (fitted or given), freq_ghz, tie_pp_ps, tie_rms_ps,
//   tie_max_ps, tie_min_ps.
// Figures are printed as `name = number`; no other line contains ` = `.
// Any error (missing file or column, garbled line, time going backwards,
// fewer than 3 edges, bad option) prints a message on stderr, no figures,
// and exits with status 2.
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
    return out;
}

}  // namespace

int main(int argc, char** argv) {
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if (a == "-h" || a == "--help") {
            std::cout << kUsage;
            return 0;
        }
    }
    try {
        const Options o = parse(argc, argv);
        const std::string out = run(o);  // all checks pass before anything is printed
        std::cout << out << std::flush;
        return std::cout ? 0 : 2;
    } catch (const std::exception& e) {
        std::cerr << "kr_tie: error: " << e.what() << "\n" << kUsage;
        return 2;
    }
}
