// -----------------------------------------------------------------------------
// kr_wave.cpp   Waveform reader, edges and timing statistics
// -----------------------------------------------------------------------------
#include "kr_wave.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>

namespace kr {

namespace {

std::string lower(std::string s) {
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::vector<std::string> split_blanks(const std::string& line) {
    std::vector<std::string> out;
    std::size_t i = 0;
    const std::size_t n = line.size();
    while (i < n) {
        while (i < n && std::isspace(static_cast<unsigned char>(line[i]))) ++i;
        std::size_t j = i;
        while (j < n && !std::isspace(static_cast<unsigned char>(line[j]))) ++j;
        if (j > i) out.emplace_back(line, i, j - i);
        i = j;
    }
    return out;
}

// Parses a whole token as a finite number; false otherwise.
bool to_number(const std::string& tok, double& x) {
    if (tok.empty()) return false;
    errno = 0;
    char* end = nullptr;
    x = std::strtod(tok.c_str(), &end);
    if (end != tok.c_str() + tok.size()) return false;
    return std::isfinite(x);
}

std::string where(const std::string& path, long line) {
    return path + ":" + std::to_string(line) + ": ";
}

}  // namespace

Waveform read_wrdata(const std::string& path, const std::vector<std::string>& names) {
    std::ifstream in(path);
    if (!in) throw Error("cannot open waveform file '" + path + "'");

    std::string line;
    long lineno = 0;
    std::vector<std::string> header;
    while (std::getline(in, line)) {
        ++lineno;
        header = split_blanks(line);
        if (!header.empty()) break;
    }
    if (header.empty()) throw Error("'" + path + "' is empty");
    double probe = 0.0;
    if (to_number(header[0], probe))
        throw Error(where(path, lineno) +
                    "no header of column names (write the file after 'set wr_vecnames')");
    if (lower(header[0]) != "time")
        throw Error(where(path, lineno) + "first column is '" + header[0] +
                    "', expected 'time' (a transient analysis)");

    // Column index of each requested name.
    std::vector<std::size_t> idx;
    for (const std::string& want : names) {
        std::size_t found = header.size();
        for (std::size_t c = 0; c < header.size() && found == header.size(); ++c)
            if (lower(header[c]) == lower(want)) found = c;
        for (std::size_t c = 0; c < header.size() && found == header.size(); ++c)
            if (lower(header[c]) == "v(" + lower(want) + ")") found = c;
        if (found == header.size()) {
            std::string have;
            for (const std::string& h : header) have += " " + h;
            throw Error("no column named '" + want + "' in '" + path + "' (columns:" + have + ")");
        }
        idx.push_back(found);
    }

    Waveform w;
    w.cols.assign(names.size(), {});
    const std::size_t ncol = header.size();
    std::vector<double> row(ncol);
    while (std::getline(in, line)) {
        ++lineno;
        // Fast path: parse the fields in place; on any doubt, tokenize the
        // line to report the exact problem.
        const char* p = line.c_str();
        std::size_t nf = 0;
        bool clean = true;
        for (;;) {
            while (*p == ' ' || *p == '\t' || *p == '\r') ++p;
            if (*p == '\0') break;
            char* end = nullptr;
            const double x = std::strtod(p, &end);
            if (end == p || !(*end == ' ' || *end == '\t' || *end == '\r' || *end == '\0') ||
                !std::isfinite(x) || nf >= ncol) {
                clean = false;
                break;
            }
            row[nf++] = x;
            p = end;
        }
        if (clean && nf == 0) continue;  // blank line
        if (!clean || nf != ncol) {
            const std::vector<std::string> tok = split_blanks(line);
            if (tok.size() != ncol)
                throw Error(where(path, lineno) + "expected " + std::to_string(ncol) +
                            " fields, found " + std::to_string(tok.size()));
            for (std::size_t c = 0; c < ncol; ++c)
                if (!to_number(tok[c], row[c]))
                    throw Error(where(path, lineno) + "field " + std::to_string(c + 1) + " '" +
                                tok[c] + "' is not a finite number");
            throw Error(where(path, lineno) + "cannot parse the line");
        }
        if (!w.time_s.empty() && row[0] < w.time_s.back()) {
            std::ostringstream os;
            os.precision(9);
            os << "time goes backwards (" << w.time_s.back() << " s -> " << row[0] << " s)";
            throw Error(where(path, lineno) + os.str());
        }
        w.time_s.push_back(row[0]);
        for (std::size_t k = 0; k < idx.size(); ++k) w.cols[k].push_back(row[idx[k]]);
    }
    if (in.bad()) throw Error("read error on '" + path + "'");
    if (w.time_s.size() < 2) throw Error("'" + path + "' has fewer than 2 data rows");
    return w;
}

std::vector<double> find_edges(const std::vector<double>& t, const std::vector<double>& v,
                               double th_v, double hys_v, Slope slope) {
    if (t.size() != v.size()) throw Error("internal: time and signal lengths differ");
    if (!(hys_v >= 0.0)) throw Error("hysteresis must be >= 0 V");
    std::vector<double> out;
    if (t.size() < 2) return out;
    bool high = v[0] >= th_v;
    bool pending = false;  // a threshold crossing seen, not yet confirmed
    double t_cross = 0.0;
    for (std::size_t i = 1; i < t.size(); ++i) {
        const double v0 = v[i - 1], v1 = v[i];
        if (!high) {
            if (v0 < th_v && v1 >= th_v) {
                t_cross = t[i - 1] + (th_v - v0) * (t[i] - t[i - 1]) / (v1 - v0);
                pending = true;
            }
            if (pending && v1 >= th_v + hys_v) {
                if (slope == Slope::Rise) out.push_back(t_cross);
                high = true;
                pending = false;
            }
        } else {
            if (v0 >= th_v && v1 < th_v) {
                t_cross = t[i - 1] + (th_v - v0) * (t[i] - t[i - 1]) / (v1 - v0);
                pending = true;
            }
            if (pending && v1 < th_v - hys_v) {
                if (slope == Slope::Fall) out.push_back(t_cross);
                high = false;
                pending = false;
            }
        }
    }
    return out;
}

std::vector<double> window(const std::vector<double>& edges, double from_s, double to_s) {
    std::vector<double> out;
    for (double e : edges)
        if (e >= from_s && e < to_s) out.push_back(e);
    return out;
}

double mean_period(const std::vector<double>& edges, const std::string& what) {
    if (edges.size() < 2)
        throw Error("need at least 2 edges of " + what + " to measure its period, found " +
                    std::to_string(edges.size()));
    return (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
}

std::vector<IntervalCount> count_per_interval(const std::vector<double>& ref,
                                              const std::vector<double>& sig) {
    std::vector<IntervalCount> out;
    for (std::size_t i = 0; i + 1 < ref.size(); ++i) {
        const auto lo = std::lower_bound(sig.begin(), sig.end(), ref[i]);
        const auto hi = std::lower_bound(sig.begin(), sig.end(), ref[i + 1]);
        out.push_back({ref[i], static_cast<long>(hi - lo)});
    }
    return out;
}

std::vector<PhasePoint> phase_delays(const std::vector<double>& ref,
                                     const std::vector<double>& sig) {
    std::vector<PhasePoint> out;
    for (double r : ref) {
        const auto it = std::lower_bound(sig.begin(), sig.end(), r);
        if (it == sig.end()) break;
        out.push_back({r, *it - r});
    }
    return out;
}

double duty_cycle(const std::vector<double>& rises, const std::vector<double>& falls) {
    double sum = 0.0;
    std::size_t n = 0;
    for (std::size_t k = 0; k + 1 < rises.size(); ++k) {
        const auto fall = std::upper_bound(falls.begin(), falls.end(), rises[k]);
        if (fall == falls.end() || *fall >= rises[k + 1]) continue;
        sum += (*fall - rises[k]) / (rises[k + 1] - rises[k]);
        ++n;
    }
    if (n == 0) throw Error("no whole period (a rise, a fall, a rise) for a duty cycle");
    return sum / static_cast<double>(n);
}

double max_of(const std::vector<double>& x) {
    if (x.empty()) throw Error("internal: max of an empty list");
    return *std::max_element(x.begin(), x.end());
}

double min_of(const std::vector<double>& x) {
    if (x.empty()) throw Error("internal: min of an empty list");
    return *std::min_element(x.begin(), x.end());
}

namespace {

// Fills the statistics of r.tie_s.
void tie_stats(TieResult& r) {
    double ss = 0.0;
    for (double e : r.tie_s) ss += e * e;
    r.max_s = max_of(r.tie_s);
    r.min_s = min_of(r.tie_s);
    r.pp_s = r.max_s - r.min_s;
    r.rms_s = std::sqrt(ss / static_cast<double>(r.tie_s.size()));
}

void need_three(const std::vector<double>& edges) {
    if (edges.size() < 3)
        throw Error("need at least 3 edges for a TIE, found " + std::to_string(edges.size()));
}

}  // namespace

TieResult tie_fit(const std::vector<double>& edges) {
    need_three(edges);
    const std::size_t n = edges.size();
    // Work relative to the first edge so that ps-sized residuals of a
    // microsecond-long record keep their precision.
    const double t0 = edges.front();
    const double kbar = static_cast<double>(n - 1) / 2.0;
    double xbar = 0.0;
    for (double e : edges) xbar += e - t0;
    xbar /= static_cast<double>(n);
    double sxy = 0.0, sxx = 0.0;
    for (std::size_t k = 0; k < n; ++k) {
        const double dk = static_cast<double>(k) - kbar;
        sxy += dk * (edges[k] - t0 - xbar);
        sxx += dk * dk;
    }
    TieResult r;
    r.period_s = sxy / sxx;
    for (std::size_t k = 0; k < n; ++k)
        r.tie_s.push_back(edges[k] - t0 - xbar - r.period_s * (static_cast<double>(k) - kbar));
    tie_stats(r);
    return r;
}

TieResult tie_ideal(const std::vector<double>& edges, double period_s) {
    need_three(edges);
    if (!(period_s > 0.0)) throw Error("ideal period must be > 0");
    const std::size_t n = edges.size();
    const double t0 = edges.front();
    double a = 0.0;
    for (std::size_t k = 0; k < n; ++k) a += edges[k] - t0 - period_s * static_cast<double>(k);
    a /= static_cast<double>(n);
    TieResult r;
    r.period_s = period_s;
    for (std::size_t k = 0; k < n; ++k)
        r.tie_s.push_back(edges[k] - t0 - period_s * static_cast<double>(k) - a);
    tie_stats(r);
    return r;
}

double parse_double(const std::string& opt, const std::string& text) {
    double x = 0.0;
    if (!to_number(text, x)) throw Error("option " + opt + ": '" + text + "' is not a number");
    return x;
}

long parse_long(const std::string& opt, const std::string& text) {
    if (text.empty()) throw Error("option " + opt + ": empty value");
    errno = 0;
    char* end = nullptr;
    const long x = std::strtol(text.c_str(), &end, 10);
    if (end != text.c_str() + text.size() || errno == ERANGE)
        throw Error("option " + opt + ": '" + text + "' is not an integer");
    return x;
}

Slope parse_slope(const std::string& opt, const std::string& text) {
    if (text == "rise") return Slope::Rise;
    if (text == "fall") return Slope::Fall;
    throw Error("option " + opt + ": '" + text + "' must be 'rise' or 'fall'");
}

}  // namespace kr
