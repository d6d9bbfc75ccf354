// -----------------------------------------------------------------------------
// kr_period.cpp   Cycles per reference period and phase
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
    "usage: kr_period FILE --sig NAME --ref NAME [--th V] [--ref-th V] [--hys V]\n"
    "                 [--sig-edge rise|fall] [--ref-edge rise|fall] [--from T] [--to T]\n"
    "                 [--expect N] [--phase [--period-ps P]]\n";

std::string fmt(const char* f, ...) {
    char buf[256];
    va_list ap;
    va_start(ap, f);
    std::vsnprintf(buf, sizeof buf, f, ap);
    va_end(ap);
    return buf;
}

struct Options {
    std::string file, sig, ref;
    double th_v = 0.9;
    double ref_th_v = 0.0;
    bool ref_th_given = false;
    double hys_v = 0.0;
    kr::Slope sig_edge = kr::Slope::Rise, ref_edge = kr::Slope::Rise;
    double from_s = -std::numeric_limits<double>::infinity();
    double to_s = std::numeric_limits<double>::infinity();
    long expect = 0;
    bool expect_given = false;
    bool phase = false;
    double period_ps = 0.0;
    bool period_given = false;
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
        else if (a == "--ref") o.ref = value();
        else if (a == "--th") o.th_v = kr::parse_double(a, value());
        else if (a == "--ref-th") { o.ref_th_v = kr::parse_double(a, value()); o.ref_th_given = true; }
        else if (a == "--hys") o.hys_v = kr::parse_double(a, value());
        else if (a == "--sig-edge") o.sig_edge = kr::parse_slope(a, value());
        else if (a == "--ref-edge") o.ref_edge = kr::parse_slope(a, value());
        else if (a == "--from") o.from_s = kr::parse_double(a, value());
        else if (a == "--to") o.to_s = kr::parse_double(a, value());
        else if (a == "--expect") { o.expect = kr::parse_long(a, value()); o.expect_given = true; }
        else if (a == "--phase") o.phase = true;
        else if (a == "--period-ps") { o.period_ps = kr::parse_double(a, value()); o.period_given = true; }
        else if (a.size() > 1 && a[0] == '-') throw kr::Error("unknown option " + a);
        else if (o.file.empty()) o.file = a;
        else throw kr::Error("more than one input file given");
    }
    if (o.file.empty()) throw kr::Error("no input file given");
    if (o.sig.empty()) throw kr::Error("--sig NAME is required");
    if (o.ref.empty()) throw kr::Error("--ref NAME is required");
    if (!o.ref_th_given) o.ref_th_v = o.th_v;
    if (o.hys_v < 0.0) throw kr::Error("--hys must be >= 0");
    if (o.expect_given && o.expect < 0) throw kr::Error("--expect must be >= 0");
    if (o.period_given && !(o.period_ps > 0.0)) throw kr::Error("--period-ps must be > 0");
    if (o.period_given && !o.phase) throw kr::Error("--period-ps applies to --phase only");
    if (o.to_s <= o.from_s) throw kr::Error("--to must be later than --from");
    return o;
}

std::string run(const Options& o) {
    const kr::Waveform w = kr::read_wrdata(o.file, {o.sig, o.ref});
    const std::vector<double> sig = kr::window(
        kr::find_edges(w.time_s, w.cols[0], o.th_v, o.hys_v, o.sig_edge), o.from_s, o.to_s);
    const std::vector<double> ref = kr::window(
        kr::find_edges(w.time_s, w.cols[1], o.ref_th_v, o.hys_v, o.ref_edge), o.from_s, o.to_s);
    std::string out;

    if (!o.phase) {
        if (ref.size() < 2)
            throw kr::Error("need at least 2 edges of ref '" + o.ref + "' in the window, found " +
                            std::to_string(ref.size()));
        const double sig_period = kr::mean_period(sig, "sig '" + o.sig + "'");
        const std::vector<kr::IntervalCount> iv = kr::count_per_interval(ref, sig);
        long bad = 0, cmin = iv.front().count, cmax = iv.front().count;
        out += "# interval index t_start_s sig_edges\n";
        for (std::size_t i = 0; i < iv.size(); ++i) {
            out += fmt("interval %zu %.9e %ld\n", i, iv[i].t_start_s, iv[i].count);
            if (iv[i].count != o.expect) ++bad;
            if (iv[i].count < cmin) cmin = iv[i].count;
            if (iv[i].count > cmax) cmax = iv[i].count;
        }
        out += fmt("intervals = %zu\n", iv.size());
        if (o.expect_given) out += fmt("bad_intervals = %ld\n", bad);
        out += fmt("count_min = %ld\n", cmin);
        out += fmt("count_max = %ld\n", cmax);
        out += fmt("ref_period_ps = %.4f\n", kr::mean_period(ref, "ref") * 1e12);
        out += fmt("sig_period_ps = %.4f\n", sig_period * 1e12);
        out += fmt("sig_freq_ghz = %.6f\n", 1e-9 / sig_period);
        return out;
    }

    // Phase mode.
    double period_s = o.period_ps * 1e-12;
    const bool measurable = sig.size() >= 2;
    if (!o.period_given) period_s = kr::mean_period(sig, "sig '" + o.sig + "'");
    const std::vector<kr::PhasePoint> ph = kr::phase_delays(ref, sig);
    if (ph.empty())
        throw kr::Error("no edge of ref '" + o.ref + "' is followed by an edge of sig '" + o.sig +
                        "' in the window");
    std::vector<double> lsb;
    double dsum = 0.0, lsum = 0.0;
    out += "# phase index t_ref_s delay_ps phase_lsb\n";
    for (std::size_t i = 0; i < ph.size(); ++i) {
        const double l = 16.0 * ph[i].delay_s / period_s;
        lsb.push_back(l);
        dsum += ph[i].delay_s;
        lsum += l;
        out += fmt("phase %zu %.9e %.4f %.4f\n", i, ph[i].t_ref_s, ph[i].delay_s * 1e12, l);
    }
    const double n = static_cast<double>(ph.size());
    out += fmt("phases = %zu\n", ph.size());
    out += fmt("period_used_ps = %.4f\n", period_s * 1e12);
    if (measurable) {
        const double p = kr::mean_period(sig, "sig");
        out += fmt("sig_period_ps = %.4f\n", p * 1e12);
        out += fmt("sig_freq_ghz = %.6f\n", 1e-9 / p);
    }
    out += fmt("delay_mean_ps = %.4f\n", dsum / n * 1e12);
    out += fmt("phase_mean_lsb = %.4f\n", lsum / n);
    out += fmt("phase_min_lsb = %.4f\n", kr::min_of(lsb));
    out += fmt("phase_max_lsb = %.4f\n", kr::max_of(lsb));
    return out;
}

}  // namespace

int main(int argc, char** argv) {
    return kr::tool_main(argc, argv, "kr_period", kUsage, parse, run);
}
