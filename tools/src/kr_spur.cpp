// -----------------------------------------------------------------------------
// kr_spur.cpp   Reference spur of a clock by windowed DFT
// -----------------------------------------------------------------------------
#include "kr_wave.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdarg>
#include <cstdio>
#include <iostream>
#include <string>
#include <vector>

namespace {

const char* const kUsage =
    "usage: kr_spur FILE --sig NAME [--sig NAME ...] --carrier-ghz F\n"
    "               (--ref-mhz F | --ref-period-ps P) --from T --periods N\n";

const double kPi = 3.14159265358979323846;

// Resampled points a carrier period, and the coarsest record step allowed, as a share of it.
const double kPointsPerCarrier = 256.0;
const double kMaxStepShare     = 0.1;

std::string fmt(const char* f, ...) {
    char buf[512];
    va_list ap;
    va_start(ap, f);
    std::vsnprintf(buf, sizeof buf, f, ap);
    va_end(ap);
    return buf;
}

struct Options {
    std::string file;
    std::vector<std::string> sigs;
    double carrier_hz = 0.0;
    double ref_hz = 0.0;
    bool carrier_given = false, ref_mhz_given = false, ref_period_given = false;
    double from_s = 0.0;
    bool from_given = false;
    long periods = 0;
    bool periods_given = false;
};

Options parse(int argc, char** argv) {
    Options o;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw kr::Error("option " + a + " needs a value");
            return argv[++i];
        };
        if (a == "--sig") o.sigs.push_back(value());
        else if (a == "--carrier-ghz") { o.carrier_hz = kr::parse_double(a, value()) * 1e9; o.carrier_given = true; }
        else if (a == "--ref-mhz") { o.ref_hz = kr::parse_double(a, value()) * 1e6; o.ref_mhz_given = true; }
        else if (a == "--ref-period-ps") {
            const double p = kr::parse_double(a, value());
            if (!(p > 0.0)) throw kr::Error("--ref-period-ps must be > 0");
            o.ref_hz = 1e12 / p;
            o.ref_period_given = true;
        }
        else if (a == "--from") { o.from_s = kr::parse_double(a, value()); o.from_given = true; }
        else if (a == "--periods") { o.periods = kr::parse_long(a, value()); o.periods_given = true; }
        else if (a.size() > 1 && a[0] == '-') throw kr::Error("unknown option " + a);
        else if (o.file.empty()) o.file = a;
        else throw kr::Error("more than one input file given");
    }
    if (o.file.empty()) throw kr::Error("no input file given");
    if (o.sigs.empty()) throw kr::Error("--sig NAME is required");
    if (!o.carrier_given) throw kr::Error("--carrier-ghz is required");
    if (o.ref_mhz_given == o.ref_period_given)
        throw kr::Error("give exactly one of --ref-mhz and --ref-period-ps");
    if (!o.from_given) throw kr::Error("--from is required");
    if (!o.periods_given) throw kr::Error("--periods is required");
    if (!(o.carrier_hz > 0.0)) throw kr::Error("--carrier-ghz must be > 0");
    if (!(o.ref_hz > 0.0)) throw kr::Error("the reference frequency must be > 0");
    if (o.ref_hz >= o.carrier_hz) throw kr::Error("the reference must lie below the carrier");
    // Fewer periods put the spur inside or on the edge of the carrier's Hann main lobe.
    if (o.periods < 3) throw kr::Error("--periods must be at least 3 (the Hann main lobe spans two bins each side)");
    return o;
}

// ---------------------------------------------------------------- windowed DFT

struct Spur {
    double carrier_v = 0.0;
    double lower_dbc = 0.0;
    double upper_dbc = 0.0;
};

// The record resampled by linear interpolation at from + i * dt, i = 0 .. n - 1.
std::vector<double> resample(const std::vector<double>& t, const std::vector<double>& v,
                             double from_s, double dt_s, std::size_t n) {
    std::vector<double> out(n);
    std::size_t j = 0;
    for (std::size_t i = 0; i < n; ++i) {
        const double x = from_s + static_cast<double>(i) * dt_s;
        while (j + 2 < t.size() && t[j + 1] <= x) ++j;
        const double span = t[j + 1] - t[j];
        out[i] = span > 0.0 ? v[j] + (v[j + 1] - v[j]) * (x - t[j]) / span : v[j + 1];
    }
    return out;
}

Spur spur_of(const kr::Waveform& w, std::size_t col, const std::string& name, const Options& o) {
    const std::vector<double>& t = w.time_s;
    const std::vector<double>& v = w.cols[col];
    const double ref_period = 1.0 / o.ref_hz;
    const double span = static_cast<double>(o.periods) * ref_period;
    const double to_s = o.from_s + span;
    if (o.from_s < t.front() || to_s > t.back())
        throw kr::Error(fmt("the window %.6e to %.6e s lies outside the record (%.6e to %.6e s)",
                            o.from_s, to_s, t.front(), t.back()));

    // record step and swing inside the window
    double step = 0.0, vmin = v.front(), vmax = v.front();
    bool seen = false;
    for (std::size_t i = 1; i < t.size(); ++i) {
        if (t[i] < o.from_s || t[i - 1] > to_s) continue;
        step = std::max(step, t[i] - t[i - 1]);
        if (!seen) vmin = vmax = v[i];
        seen = true;
        vmin = std::min(vmin, v[i]);
        vmax = std::max(vmax, v[i]);
    }
    if (step > kMaxStepShare / o.carrier_hz)
        throw kr::Error(fmt("the record's time step reaches %.3f ps in the window, more than a tenth "
                            "of the carrier period", step * 1e12));

    const std::size_t per_period =
        static_cast<std::size_t>(std::ceil(kPointsPerCarrier * o.carrier_hz * ref_period));
    const std::size_t n = per_period * static_cast<std::size_t>(o.periods);
    const double dt = span / static_cast<double>(n);
    std::vector<double> x = resample(t, v, o.from_s, dt, n);

    double mean = 0.0;
    for (double s : x) mean += s;
    mean /= static_cast<double>(n);

    const double freq[3] = {o.carrier_hz, o.carrier_hz - o.ref_hz, o.carrier_hz + o.ref_hz};
    std::complex<double> sum[3];
    double wsum = 0.0;
    for (std::size_t i = 0; i < n; ++i) {
        const double hann = 0.5 - 0.5 * std::cos(2.0 * kPi * static_cast<double>(i) / static_cast<double>(n));
        const double y = hann * (x[i] - mean);
        const double ti = static_cast<double>(i) * dt;
        wsum += hann;
        for (int k = 0; k < 3; ++k) sum[k] += y * std::polar(1.0, -2.0 * kPi * freq[k] * ti);
    }

    Spur s;
    s.carrier_v = 2.0 * std::abs(sum[0]) / wsum;
    if (!(vmax > vmin) || s.carrier_v < 0.01 * (vmax - vmin))
        throw kr::Error(fmt("no carrier at %.6f GHz on '%s' (%.4g V against %.4g V peak to peak)",
                            o.carrier_hz * 1e-9, name.c_str(), s.carrier_v, vmax - vmin));
    auto dbc = [&](const std::complex<double>& z) {
        return 20.0 * std::log10(std::max(std::abs(z), 1e-300) / std::abs(sum[0]));
    };
    s.lower_dbc = dbc(sum[1]);
    s.upper_dbc = dbc(sum[2]);
    return s;
}

std::string run(const Options& o) {
    const kr::Waveform w = kr::read_wrdata(o.file, o.sigs);
    std::vector<Spur> spurs;
    for (std::size_t k = 0; k < o.sigs.size(); ++k) spurs.push_back(spur_of(w, k, o.sigs[k], o));

    std::size_t worst = 0;
    double lower = spurs[0].lower_dbc, upper = spurs[0].upper_dbc;
    std::string out = "# spur signal carrier_v lower_dbc upper_dbc\n";
    for (std::size_t k = 0; k < spurs.size(); ++k) {
        const Spur& s = spurs[k];
        out += fmt("spur %s %.6f %.3f %.3f\n", o.sigs[k].c_str(), s.carrier_v, s.lower_dbc, s.upper_dbc);
        lower = std::max(lower, s.lower_dbc);
        upper = std::max(upper, s.upper_dbc);
        const Spur& b = spurs[worst];
        if (std::max(s.lower_dbc, s.upper_dbc) > std::max(b.lower_dbc, b.upper_dbc)) worst = k;
    }
    out += fmt("signals = %zu\n", spurs.size());
    out += fmt("carrier_ghz = %.6f\n", o.carrier_hz * 1e-9);
    out += fmt("ref_mhz = %.6f\n", o.ref_hz * 1e-6);
    out += fmt("window_ns = %.6f\n", static_cast<double>(o.periods) / o.ref_hz * 1e9);
    out += fmt("carrier_v = %.6f\n", spurs[worst].carrier_v);
    out += fmt("spur_lower_dbc = %.3f\n", lower);
    out += fmt("spur_upper_dbc = %.3f\n", upper);
    out += fmt("spur_dbc = %.3f\n", std::max(lower, upper));
    return out;
}

}  // namespace

int main(int argc, char** argv) {
    return kr::tool_main(argc, argv, "kr_spur", kUsage, parse, run);
}
