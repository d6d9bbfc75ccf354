// -----------------------------------------------------------------------------
// test_tools.cpp   Known-answer tests of the measurement tools
// -----------------------------------------------------------------------------
#include "kr_wave.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

int g_pass = 0, g_fail = 0;
std::string g_build, g_cases, g_data;

const double T0 = 312.5e-12;   // DCO period at 3.2 GHz
const double TREF = 10e-9;     // reference period at 100 MHz
const double PS = 1e-12;
const double PI = 3.14159265358979323846;

void check(const std::string& name, bool ok, const std::string& detail = "") {
    if (ok) {
        ++g_pass;
        std::cout << "PASS " << name << "\n";
    } else {
        ++g_fail;
        std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
    }
}

// ---------------------------------------------------------------- waveforms

struct Pwl {
    std::vector<double> t, v;
    double at(double x) const {
        if (x <= t.front()) return v.front();
        if (x >= t.back()) return v.back();
        const std::size_t i =
            static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), x) - t.begin());
        const double f = (x - t[i - 1]) / (t[i] - t[i - 1]);
        return v[i - 1] + f * (v[i] - v[i - 1]);
    }
};

const double TR = 20e-12;  // ramp time, 0 V to 1.8 V
const double VHI = 1.8;

// A clock crossing 0.9 V upward at `rises` and downward at `falls` (which
// must alternate), held from 0 to t_end.
Pwl clock_pwl(const std::vector<double>& rises, const std::vector<double>& falls, double t_end) {
    std::vector<std::pair<double, int>> tr;
    for (double r : rises) tr.push_back({r, 1});
    for (double f : falls) tr.push_back({f, 0});
    std::sort(tr.begin(), tr.end());
    Pwl p;
    double level = (!tr.empty() && tr.front().second == 0) ? VHI : 0.0;
    p.t.push_back(0.0);
    p.v.push_back(level);
    for (const auto& e : tr) {
        const double nl = e.second ? VHI : 0.0;
        if (nl == level || e.first - TR / 2 <= p.t.back())
            throw std::runtime_error("test generator: transitions do not alternate or overlap");
        p.t.push_back(e.first - TR / 2);
        p.v.push_back(level);
        p.t.push_back(e.first + TR / 2);
        p.v.push_back(nl);
        level = nl;
    }
    p.t.push_back(t_end);
    p.v.push_back(level);
    return p;
}

// Falls of a clock with the given rises and duty (fraction of the local period).
std::vector<double> falls_for(const std::vector<double>& rises, double duty) {
    std::vector<double> f;
    for (std::size_t k = 0; k < rises.size(); ++k) {
        const double per = k + 1 < rises.size() ? rises[k + 1] - rises[k] : rises[k] - rises[k - 1];
        f.push_back(rises[k] + duty * per);
    }
    return f;
}

using Fn = std::function<double(double)>;

// Writes a wrdata-style table. Time points: every breakpoint of every Pwl,
// points inside each ramp, and a background grid with uneven steps.
void write_table(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<Pwl>& sigs, double t_end) {
    std::vector<double> ts;
    for (const Pwl& p : sigs) {
        for (std::size_t i = 0; i < p.t.size(); ++i) {
            ts.push_back(p.t[i]);
            if (i > 0 && p.v[i] != p.v[i - 1])
                for (double f : {0.17, 0.41, 0.66, 0.9}) ts.push_back(p.t[i - 1] + f * (p.t[i] - p.t[i - 1]));
        }
    }
    const double steps[] = {13e-12, 29e-12, 41e-12, 23e-12, 37e-12};
    int s = 0;
    for (double x = 0.0; x < t_end; x += steps[s++ % 5]) ts.push_back(x);
    ts.push_back(t_end);
    std::sort(ts.begin(), ts.end());
    ts.erase(std::unique(ts.begin(), ts.end()), ts.end());
    std::vector<Fn> f;
    for (const Pwl& p : sigs) f.push_back([&p](double x) { return p.at(x); });
    std::ofstream o(path);
    char buf[64];
    o << " time           ";
    for (const std::string& n : names) o << " " << n << std::string(n.size() < 15 ? 15 - n.size() : 1, ' ');
    o << "\n";
    for (double x : ts) {
        std::snprintf(buf, sizeof buf, " %.8e ", x);
        o << buf;
        for (const Fn& g : f) {
            std::snprintf(buf, sizeof buf, " %.8e ", g(x));
            o << buf;
        }
        o << "\n";
    }
}

// Writes a table sampled from functions at the given time points.
void write_sampled(const std::string& path, const std::vector<std::string>& names,
                   const std::vector<Fn>& f, const std::vector<double>& ts) {
    std::ofstream o(path);
    char buf[64];
    o << " time           ";
    for (const std::string& n : names) o << " " << n << "  ";
    o << "\n";
    for (double x : ts) {
        std::snprintf(buf, sizeof buf, " %.8e ", x);
        o << buf;
        for (const Fn& g : f) {
            std::snprintf(buf, sizeof buf, " %.8e ", g(x));
            o << buf;
        }
        o << "\n";
    }
}

// A number as an option value (std::to_string would print 0.000000 for 2e-9).
std::string num(double x) {
    char buf[40];
    std::snprintf(buf, sizeof buf, "%.12e", x);
    return buf;
}

std::string data(const std::string& name) { return g_data + "/" + name; }
std::string cases(const std::string& name) { return g_cases + "/" + name; }

// Reference clock: rises at 1 ns + i * 10 ns, i = 0..n, falls 3 ns later.
std::vector<double> ref_rises(int n) {
    std::vector<double> r;
    for (int i = 0; i <= n; ++i) r.push_back(1e-9 + i * TREF);
    return r;
}

// Sig rises: counts[i] edges evenly inside ref interval i, half a period in.
std::vector<double> counted_rises(const std::vector<int>& counts) {
    std::vector<double> s;
    for (std::size_t i = 0; i < counts.size(); ++i)
        for (int j = 0; j < counts[i]; ++j)
            s.push_back(1e-9 + static_cast<double>(i) * TREF + (j + 0.5) * TREF / counts[i]);
    return s;
}

// File with v(sig) from the given rises (25 % duty) and v(ref) over n intervals.
std::string make_pair_file(const std::string& name, const std::vector<double>& sig_rises,
                           int n_ref, const std::vector<double>& sig_falls = {}) {
    const std::vector<double> rr = ref_rises(n_ref);
    const double t_end = std::max(rr.back(), sig_rises.back()) + 4e-9;
    const Pwl ref = clock_pwl(rr, falls_for(rr, 0.3), t_end);
    const Pwl sig = clock_pwl(sig_rises, sig_falls.empty() ? falls_for(sig_rises, 0.25) : sig_falls, t_end);
    write_table(data(name), {"v(sig)", "v(ref)"}, {sig, ref}, t_end);
    return data(name);
}

// ---------------------------------------------------------------- running

struct Run {
    int rc = -1;
    std::string out, err;
    std::map<std::string, double> fig;
    std::vector<std::vector<std::string>> rows;  // non-figure, non-comment lines
    bool format_ok = true;                       // ` = ` only in figure lines
};

std::string quote(const std::string& s) {
    std::string q = "'";
    for (char c : s) q += (c == '\'') ? std::string("'\\''") : std::string(1, c);
    return q + "'";
}

Run run(const std::string& tool, const std::vector<std::string>& args) {
    std::string cmd = quote(g_build + "/" + tool);
    for (const std::string& a : args) cmd += " " + quote(a);
    const std::string errf = g_data + "/stderr.txt";
    cmd += " 2>" + quote(errf);
    Run r;
    FILE* p = popen(cmd.c_str(), "r");
    if (!p) return r;
    char buf[4096];
    std::size_t n;
    while ((n = fread(buf, 1, sizeof buf, p)) > 0) r.out.append(buf, n);
    const int st = pclose(p);
    r.rc = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
    std::ifstream e(errf);
    std::stringstream ss;
    ss << e.rdbuf();
    r.err = ss.str();
    std::istringstream lines(r.out);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.empty() || line[0] == '#') continue;
        const std::size_t eq = line.find(" = ");
        if (eq != std::string::npos) {
            const std::string name = line.substr(0, eq), val = line.substr(eq + 3);
            char* end = nullptr;
            const double x = std::strtod(val.c_str(), &end);
            if (name.find(' ') != std::string::npos || end == val.c_str() || *end != '\0')
                r.format_ok = false;
            else
                r.fig[name] = x;
        } else {
            std::istringstream ws(line);
            std::vector<std::string> w;
            std::string tok;
            while (ws >> tok) w.push_back(tok);
            r.rows.push_back(w);
        }
    }
    return r;
}

std::string show(const Run& r) {
    std::string s = "rc=" + std::to_string(r.rc);
    for (const auto& kv : r.fig) s += " " + kv.first + "=" + std::to_string(kv.second);
    if (!r.err.empty()) s += " stderr: " + r.err.substr(0, r.err.find('\n'));
    return s;
}

// A successful run whose figure `name` is within tol of want.
void near(const std::string& test, const Run& r, const std::string& name, double want, double tol) {
    const auto it = r.fig.find(name);
    const bool ok = r.rc == 0 && r.format_ok && it != r.fig.end() && std::fabs(it->second - want) <= tol;
    std::ostringstream d;
    d << name << " want " << want << " +- " << tol << "; " << show(r);
    check(test + " " + name, ok, d.str());
}

// Rows of a given kind ("interval", "phase", "tie").
std::vector<std::vector<std::string>> rows_of(const Run& r, const std::string& kind) {
    std::vector<std::vector<std::string>> v;
    for (const auto& w : r.rows)
        if (!w.empty() && w[0] == kind) v.push_back(w);
    return v;
}

// Column c of row i of a kind, or NaN.
double cell(const Run& r, const std::string& kind, std::size_t i, std::size_t c) {
    const auto v = rows_of(r, kind);
    if (i >= v.size() || c >= v[i].size()) return std::nan("");
    return std::strtod(v[i][c].c_str(), nullptr);
}

// A failed run: non-zero exit, nothing figure-like on stdout, a message
// naming the problem on stderr.
void fails(const std::string& test, const Run& r, const std::string& msg) {
    const bool ok = r.rc != 0 && r.out.find(" = ") == std::string::npos &&
                    r.err.find("error") != std::string::npos && r.err.find(msg) != std::string::npos;
    check(test + " fails", ok, "want non-zero exit, no figures, stderr with '" + msg + "'; " + show(r) +
                                   (r.out.empty() ? "" : " stdout: " + r.out.substr(0, 80)));
}

// ---------------------------------------------------------------- library

void test_library() {
    using kr::Slope;
    {
        const std::vector<double> t{0, 1, 2, 3}, v{0, 1, 2, 0};
        const auto r = kr::find_edges(t, v, 0.5, 0.0, Slope::Rise);
        const auto f = kr::find_edges(t, v, 0.5, 0.0, Slope::Fall);
        check("lib rising edge interpolated", r.size() == 1 && std::fabs(r[0] - 0.5) < 1e-12);
        check("lib falling edge interpolated", f.size() == 1 && std::fabs(f[0] - 2.75) < 1e-12);
    }
    {
        // Starts high: no edge at t = 0; one fall, one rise.
        const std::vector<double> t{0, 1, 2, 3}, v{1.8, 0, 0, 1.8};
        const auto r = kr::find_edges(t, v, 0.9, 0.0, Slope::Rise);
        const auto f = kr::find_edges(t, v, 0.9, 0.0, Slope::Fall);
        check("lib starts high, one rise at 2.5", r.size() == 1 && std::fabs(r[0] - 2.5) < 1e-12);
        check("lib starts high, one fall at 0.5", f.size() == 1 && std::fabs(f[0] - 0.5) < 1e-12);
    }
    {
        // Glitch: up through 0.9 to 1.0, back to 0.85, then up to 1.8.
        const std::vector<double> t{0, 1, 2, 3, 4, 5}, v{0, 1.0, 0.85, 1.05, 1.8, 0};
        const auto r0 = kr::find_edges(t, v, 0.9, 0.0, Slope::Rise);
        const auto r1 = kr::find_edges(t, v, 0.9, 0.2, Slope::Rise);
        const auto f1 = kr::find_edges(t, v, 0.9, 0.2, Slope::Fall);
        check("lib glitch gives 2 rises without hysteresis", r0.size() == 2);
        // The last crossing before reaching 1.1 V: 2 + 0.05 / 0.2 = 2.25.
        check("lib hysteresis keeps the last crossing", r1.size() == 1 && std::fabs(r1[0] - 2.25) < 1e-12);
        check("lib hysteresis keeps the final fall", f1.size() == 1 && std::fabs(f1[0] - (4 + 0.9 / 1.8)) < 1e-12);
    }
    {
        const std::vector<double> ref{0, 10, 20}, sig{0, 5, 9.999, 10, 15, 20};
        const auto c = kr::count_per_interval(ref, sig);
        check("lib intervals are half-open", c.size() == 2 && c[0].count == 3 && c[1].count == 2);
        const auto p = kr::phase_delays({1, 12, 30}, sig);
        check("lib phase delay to next edge, last ref dropped",
              p.size() == 2 && std::fabs(p[0].delay_s - 4) < 1e-12 && std::fabs(p[1].delay_s - 3) < 1e-12);
    }
    {
        const double d = kr::duty_cycle({0, 10, 20}, {3, 13});
        check("lib duty 30 % from rise to fall to rise", std::fabs(d - 0.3) < 1e-12);
        const double e = kr::duty_cycle({0, 10, 20}, {-5, 7, 12});
        check("lib duty takes the first fall after each rise", std::fabs(e - 0.45) < 1e-12);
        bool threw = false;
        try { kr::duty_cycle({0, 10}, {12}); } catch (const kr::Error&) { threw = true; }
        check("lib duty with no whole period throws", threw);
    }
    check("lib max_of 3,5", kr::max_of({3, 5}) == 5 && kr::max_of({5, 3}) == 5);
    check("lib min_of 3,5", kr::min_of({3, 5}) == 3 && kr::min_of({5, 3}) == 3);
    {
        const auto r = kr::tie_fit({1.0, 3.0, 5.0, 7.0});
        check("lib tie_fit of a line is zero", std::fabs(r.period_s - 2.0) < 1e-12 && r.pp_s < 1e-12);
        const auto s = kr::tie_ideal({0.0, 1.0, 2.0, 3.5}, 1.0);  // last edge late
        check("lib tie_ideal late edge is positive", s.tie_s.back() > 0 && s.max_s == s.tie_s.back());
        bool threw = false;
        try { kr::tie_fit({1.0, 2.0}); } catch (const kr::Error&) { threw = true; }
        check("lib tie_fit with 2 edges throws", threw);
    }
}

// ---------------------------------------------------------------- kr_period

void test_period_counts() {
    const std::vector<std::string> base{"--sig", "sig", "--ref", "ref", "--expect", "32"};
    auto args = [&](const std::string& f, std::vector<std::string> extra = {}) {
        std::vector<std::string> a{f};
        a.insert(a.end(), base.begin(), base.end());
        a.insert(a.end(), extra.begin(), extra.end());
        return a;
    };
    {
        const std::string f = make_pair_file("p_32.txt", counted_rises({32, 32, 32, 32, 32, 32}), 6);
        const Run r = run("kr_period", args(f));
        near("period 32", r, "intervals", 6, 0);
        near("period 32", r, "bad_intervals", 0, 0);
        near("period 32", r, "count_min", 32, 0);
        near("period 32", r, "count_max", 32, 0);
        near("period 32", r, "sig_period_ps", 312.5, 0.01);
        near("period 32", r, "sig_freq_ghz", 3.2, 1e-4);
        near("period 32", r, "ref_period_ps", 10000.0, 0.01);
        const auto iv = rows_of(r, "interval");
        bool all = iv.size() == 6;
        for (const auto& w : iv) all = all && w.size() == 4 && w[3] == "32";
        check("period 32 six interval lines of 32", all, show(r));
        check("period 32 first interval starts at 1 ns",
              std::fabs(cell(r, "interval", 0, 2) - 1e-9) < 1e-15, show(r));
        // Falling sig edges: also 32 per interval (25 % duty keeps them inside).
        const Run rf = run("kr_period", args(f, {"--sig-edge", "fall"}));
        near("period 32 sig falling", rf, "bad_intervals", 0, 0);
    }
    for (int order = 0; order < 2; ++order) {
        const std::vector<int> c = order == 0 ? std::vector<int>{32, 31, 32, 33, 32, 32}
                                              : std::vector<int>{32, 33, 32, 31, 32, 32};
        const std::string tag = order == 0 ? "period 31-then-33" : "period 33-then-31";
        const std::string f = make_pair_file(order == 0 ? "p_31_33.txt" : "p_33_31.txt", counted_rises(c), 6);
        const Run r = run("kr_period", args(f));
        near(tag, r, "intervals", 6, 0);
        near(tag, r, "bad_intervals", 2, 0);
        near(tag, r, "count_min", 31, 0);
        near(tag, r, "count_max", 33, 0);
        check(tag + " interval 1 count", cell(r, "interval", 1, 3) == c[1], show(r));
        check(tag + " interval 3 count", cell(r, "interval", 3, 3) == c[3], show(r));
        const Run r31 = run("kr_period", {f, "--sig", "sig", "--ref", "ref", "--expect", "31"});
        near(tag + " expect 31", r31, "bad_intervals", 5, 0);
    }
    {
        const std::string f = make_pair_file("p_16.txt", counted_rises({16, 16, 16, 16, 16, 16}), 6);
        const Run r = run("kr_period", args(f));
        near("period half rate", r, "bad_intervals", 6, 0);
        near("period half rate", r, "count_max", 16, 0);
        near("period half rate", r, "sig_period_ps", 625.0, 0.01);
        near("period half rate", r, "sig_freq_ghz", 1.6, 1e-4);
        const std::string g = make_pair_file("p_64.txt", counted_rises({64, 64, 64, 64, 64, 64}), 6);
        const Run r2 = run("kr_period", args(g));
        near("period double rate", r2, "count_min", 64, 0);
        near("period double rate", r2, "sig_period_ps", 156.25, 0.01);
    }
    {
        // Lock transient: 40 and 36 cycles, then 32; --from skips it.
        const std::string f = make_pair_file("p_lock.txt", counted_rises({40, 36, 32, 32, 32, 32}), 6);
        const Run r = run("kr_period", args(f));
        near("period lock whole record", r, "bad_intervals", 2, 0);
        const Run rf = run("kr_period", args(f, {"--from", "20e-9"}));
        near("period lock --from 20ns", rf, "intervals", 4, 0);
        near("period lock --from 20ns", rf, "bad_intervals", 0, 0);
        // The window keeps the last 4 fast edges (20.028 to 20.861 ns) of the
        // 36-cycle interval: (60.84375 - 20.02778) ns / 131 = 311.5723 ps.
        near("period lock --from 20ns", rf, "sig_period_ps", 311.5723, 0.01);
        const Run rg = run("kr_period", args(f, {"--from", "20.95e-9"}));
        near("period lock --from 20.95ns", rg, "bad_intervals", 0, 0);
        near("period lock --from 20.95ns", rg, "sig_period_ps", 312.5, 0.01);
        const Run rt = run("kr_period", args(f, {"--from", "20e-9", "--to", "45e-9"}));
        near("period lock --to 45ns", rt, "intervals", 2, 0);
    }
    {
        // A dip to 0.8 V in the middle of every high phase of sig.
        std::vector<double> rises = counted_rises({32, 32, 32, 32, 32, 32});
        const std::vector<double> rr = ref_rises(6);
        const double t_end = rr.back() + 4e-9;
        Pwl sig = clock_pwl(rises, falls_for(rises, 0.5), t_end);
        Pwl g;
        for (std::size_t i = 0; i < sig.t.size(); ++i) {
            g.t.push_back(sig.t[i]);
            g.v.push_back(sig.v[i]);
            // After each rising ramp: a 0.8 V dip 60 ps later.
            if (i > 0 && sig.v[i] == VHI && sig.v[i - 1] == 0.0) {
                const double m = sig.t[i] + 60e-12;
                for (auto pt : {std::pair<double, double>{m - 5e-12, VHI}, {m, 0.8}, {m + 5e-12, VHI}}) {
                    g.t.push_back(pt.first);
                    g.v.push_back(pt.second);
                }
            }
        }
        const Pwl ref = clock_pwl(rr, falls_for(rr, 0.3), t_end);
        write_table(data("p_glitch.txt"), {"v(sig)", "v(ref)"}, {g, ref}, t_end);
        const Run r0 = run("kr_period", args(data("p_glitch.txt")));
        near("period glitches, no hysteresis", r0, "count_min", 64, 0);
        const Run r1 = run("kr_period", args(data("p_glitch.txt"), {"--hys", "0.2"}));
        near("period glitches, --hys 0.2", r1, "bad_intervals", 0, 0);
        near("period glitches, --hys 0.2", r1, "sig_period_ps", 312.5, 0.01);
    }
    {
        // A continuous sine at 3.2 GHz sampled every 1.1 to 2.9 ps, square ref.
        std::vector<double> ts;
        const double st[] = {1.1e-12, 2.3e-12, 2.9e-12, 1.7e-12};
        int s = 0;
        for (double x = 0.0; x < 42e-9; x += st[s++ % 4]) ts.push_back(x);
        const std::vector<double> rr = ref_rises(4);
        const Pwl ref = clock_pwl(rr, falls_for(rr, 0.3), 42e-9);
        write_sampled(data("p_sine.txt"), {"v(sig)", "v(ref)"},
                      {[](double x) { return 0.9 + 0.9 * std::sin(2 * PI * x / T0 - 1.0); },
                       [&ref](double x) { return ref.at(x); }},
                      ts);
        const Run r = run("kr_period", args(data("p_sine.txt")));
        near("period sine", r, "bad_intervals", 0, 0);
        near("period sine", r, "sig_period_ps", 312.5, 0.01);
    }
}

void test_period_phase() {
    // Continuous 3.2 GHz clock whose rises follow the ref rises by d.
    auto shifted = [](double d) {
        std::vector<double> s;
        for (int k = 0; k <= 192; ++k) s.push_back(1e-9 + d + k * T0);
        return s;
    };
    const std::string f = make_pair_file("ph_3.txt", shifted(3.0 / 16 * T0), 6);
    const std::vector<std::string> sr{"--sig", "sig", "--ref", "ref", "--phase"};
    auto args = [&](const std::string& file, std::vector<std::string> extra = {}) {
        std::vector<std::string> a{file};
        a.insert(a.end(), sr.begin(), sr.end());
        a.insert(a.end(), extra.begin(), extra.end());
        return a;
    };
    {
        const Run r = run("kr_period", args(f));
        near("phase 3/16", r, "phases", 7, 0);
        near("phase 3/16", r, "phase_mean_lsb", 3.0, 0.05);
        near("phase 3/16", r, "phase_min_lsb", 3.0, 0.05);
        near("phase 3/16", r, "phase_max_lsb", 3.0, 0.05);
        near("phase 3/16", r, "delay_mean_ps", 58.59375, 0.05);
        near("phase 3/16", r, "period_used_ps", 312.5, 0.01);
        check("phase 3/16 line 4 reads 3.0 LSB", std::fabs(cell(r, "phase", 4, 4) - 3.0) < 0.05, show(r));
        check("phase 3/16 line 4 delay 58.59 ps", std::fabs(cell(r, "phase", 4, 3) - 58.59375) < 0.05, show(r));
    }
    // Edge selection: sig falls are at 7/16; from the ref falls (3 ns after
    // the rises, 9.6 T0) the next sig rise is 0.5875 T0 = 9.4 LSB away.
    near("phase sig falling edge", run("kr_period", args(f, {"--sig-edge", "fall"})), "phase_mean_lsb", 7.0, 0.05);
    near("phase ref falling edge", run("kr_period", args(f, {"--ref-edge", "fall"})), "phase_mean_lsb", 9.4, 0.05);
    // Given period: twice the real one halves the reading.
    {
        const Run r = run("kr_period", args(f, {"--period-ps", "625"}));
        near("phase --period-ps 625", r, "phase_mean_lsb", 1.5, 0.03);
        near("phase --period-ps 625", r, "period_used_ps", 625, 1e-6);
    }
    // Sig leading the ref by 3/16 reads 13/16.
    near("phase sig leads by 3/16", run("kr_period", args(make_pair_file("ph_m3.txt", shifted(-3.0 / 16 * T0), 6))),
         "phase_mean_lsb", 13.0, 0.05);
    // Thresholds: with 20 ps ramps 0 -> 1.8 V, 1.35 V is crossed 5 ps after 0.9 V.
    near("phase --th 1.35 (both)", run("kr_period", args(f, {"--th", "1.35"})), "delay_mean_ps", 58.59375, 0.05);
    near("phase --th 1.35 --ref-th 0.9", run("kr_period", args(f, {"--th", "1.35", "--ref-th", "0.9"})),
         "delay_mean_ps", 63.59375, 0.05);
    near("phase --ref-th 1.35", run("kr_period", args(f, {"--ref-th", "1.35"})), "delay_mean_ps", 53.59375, 0.05);
    // Phase stepping per ref interval; extremes in both orders.
    for (int order = 0; order < 2; ++order) {
        const std::vector<double> p = order == 0 ? std::vector<double>{3, 3, 5, 3, 2, 3, 3}
                                                 : std::vector<double>{3, 3, 2, 3, 5, 3, 3};
        std::vector<double> s;
        for (int i = 0; i < 7; ++i)
            for (int j = 0; j < (i < 6 ? 32 : 1); ++j) s.push_back(1e-9 + i * TREF + p[static_cast<std::size_t>(i)] / 16 * T0 + j * T0);
        const std::string tag = order == 0 ? "phase 5-then-2" : "phase 2-then-5";
        const Run r = run("kr_period", args(make_pair_file(order == 0 ? "ph_52.txt" : "ph_25.txt", s, 6)));
        near(tag, r, "phase_max_lsb", 5.0, 0.05);
        near(tag, r, "phase_min_lsb", 2.0, 0.05);
        near(tag, r, "sig_period_ps", 312.5, 0.01);
        check(tag + " line 2", std::fabs(cell(r, "phase", 2, 4) - p[2]) < 0.05, show(r));
        check(tag + " line 4", std::fabs(cell(r, "phase", 4, 4) - p[4]) < 0.05, show(r));
    }
    // Small hand-written file: clk rises at 110, 430, 750 ps; ref at 185, 665 ps.
    {
        const Run r = run("kr_period", {cases("three_edges.txt"), "--sig", "clk", "--ref", "ref", "--phase"});
        near("phase three_edges", r, "phases", 2, 0);
        near("phase three_edges", r, "phase_max_lsb", 12.25, 1e-3);
        near("phase three_edges", r, "phase_min_lsb", 4.25, 1e-3);
        near("phase three_edges", r, "sig_period_ps", 320, 1e-3);
    }
}

// ---------------------------------------------------------------- kr_tie

// Rises t_k = 2 ns + k T + m(k), k = 0..n-1, 50 % duty, falls unmodulated
// unless fall_mod is given.
std::string make_tie_file(const std::string& name, int n, double T, const std::function<double(int)>& m,
                          const std::function<double(int)>& fall_mod = nullptr) {
    std::vector<double> r, f;
    for (int k = 0; k < n; ++k) {
        r.push_back(2e-9 + k * T + m(k));
        f.push_back(2e-9 + (k + 0.5) * T + (fall_mod ? fall_mod(k) : 0.0));
    }
    const double t_end = f.back() + 2e-9;
    write_table(data(name), {"v(clk)"}, {clock_pwl(r, f, t_end)}, t_end);
    return data(name);
}

void test_tie() {
    const int N = 401;
    auto none = [](int) { return 0.0; };
    auto pm10 = [](int k) { return 5 * PS * std::cos(2 * PI * (k - 200) / 40.0); };
    {
        const std::string f = make_tie_file("t_clean.txt", N, T0, none);
        const Run r = run("kr_tie", {f, "--sig", "clk"});
        near("tie clean", r, "edges", N, 0);
        near("tie clean", r, "period_ps", 312.5, 0.001);
        near("tie clean", r, "freq_ghz", 3.2, 1e-5);
        near("tie clean", r, "tie_pp_ps", 0.0, 0.02);
        near("tie clean", r, "tie_rms_ps", 0.0, 0.01);
        near("tie clean", r, "duty_pct", 50.0, 0.01);
        const Run rf = run("kr_tie", {f, "--sig", "clk", "--from", num(2e-9 + 100.5 * T0)});
        near("tie clean --from", rf, "edges", 300, 0);
        const Run rt = run("kr_tie", {f, "--sig", "clk", "--from", num(2e-9 + 100.5 * T0),
                                      "--to", num(2e-9 + 200.5 * T0)});
        near("tie clean --from --to", rt, "edges", 100, 0);
    }
    {
        const std::string f = make_tie_file("t_pm10.txt", N, T0, pm10);
        const Run r = run("kr_tie", {f, "--sig", "clk"});
        near("tie 10 ps p-p", r, "tie_pp_ps", 10.0, 0.1);
        near("tie 10 ps p-p", r, "tie_rms_ps", 5.0 / std::sqrt(2.0), 0.05);
        near("tie 10 ps p-p", r, "tie_max_ps", 5.0, 0.05);
        near("tie 10 ps p-p", r, "tie_min_ps", -5.0, 0.05);
        near("tie 10 ps p-p", r, "period_ps", 312.5, 0.01);
    }
    {
        // 313 ps instead of 312.5 ps: the fit removes it, the ideal clock does not.
        const std::string f = make_tie_file("t_off.txt", N, 313e-12, none);
        const Run r = run("kr_tie", {f, "--sig", "clk"});
        near("tie offset, fit", r, "tie_pp_ps", 0.0, 0.02);
        near("tie offset, fit", r, "period_ps", 313.0, 0.001);
        const Run ri = run("kr_tie", {f, "--sig", "clk", "--ideal-ps", "312.5", "--dump"});
        near("tie offset, ideal 312.5", ri, "tie_pp_ps", 200.0, 0.1);
        near("tie offset, ideal 312.5", ri, "period_ps", 312.5, 1e-6);
        check("tie offset, ideal: one dump line per edge", rows_of(ri, "tie").size() == static_cast<std::size_t>(N), show(ri));
        check("tie offset, ideal: first edge early (-100 ps)", std::fabs(cell(ri, "tie", 0, 3) + 100.0) < 0.1, show(ri));
        check("tie offset, ideal: last edge late (+100 ps)", std::fabs(cell(ri, "tie", N - 1, 3) - 100.0) < 0.1, show(ri));
        const std::string g = make_tie_file("t_off_pm10.txt", N, 313e-12, pm10);
        near("tie offset + 10 ps p-p, fit", run("kr_tie", {g, "--sig", "clk"}), "tie_pp_ps", 10.0, 0.1);
    }
    for (int order = 0; order < 2; ++order) {
        // One edge 4 ps late and one 2 ps early, in both orders.
        const int late = order == 0 ? 100 : 300, early = order == 0 ? 300 : 100;
        const std::string tag = order == 0 ? "tie late-then-early" : "tie early-then-late";
        const std::string f = make_tie_file(order == 0 ? "t_le.txt" : "t_el.txt", N, T0,
                                            [=](int k) { return k == late ? 4 * PS : k == early ? -2 * PS : 0.0; });
        const Run r = run("kr_tie", {f, "--sig", "clk", "--ideal-ps", "312.5", "--dump"});
        near(tag, r, "tie_max_ps", 4.0, 0.02);
        near(tag, r, "tie_min_ps", -2.0, 0.02);
        near(tag, r, "tie_pp_ps", 6.0, 0.02);
        check(tag + " late edge reads +4 ps", std::fabs(cell(r, "tie", static_cast<std::size_t>(late), 3) - 4.0) < 0.02, show(r));
        check(tag + " early edge reads -2 ps", std::fabs(cell(r, "tie", static_cast<std::size_t>(early), 3) + 2.0) < 0.02, show(r));
    }
    {
        const std::string f = make_tie_file("t_fallmod.txt", N, T0, none, pm10);
        near("tie rising edges clean", run("kr_tie", {f, "--sig", "clk"}), "tie_pp_ps", 0.0, 0.02);
        near("tie falling edges modulated", run("kr_tie", {f, "--sig", "clk", "--edge", "fall"}), "tie_pp_ps", 10.0, 0.1);
    }
    {
        // 25 % and 70 % duty: a swapped edge would read 75 and 30.
        const std::vector<double> rises = counted_rises({32, 32, 32, 32});
        near("tie duty 25 %", run("kr_tie", {make_pair_file("t_duty25.txt", rises, 4), "--sig", "sig"}),
             "duty_pct", 25.0, 0.05);
        near("tie duty 70 %", run("kr_tie", {make_pair_file("t_duty70.txt", rises, 4, falls_for(rises, 0.7)),
                                              "--sig", "sig"}),
             "duty_pct", 70.0, 0.05);
    }
    {
        const std::string f = make_tie_file("t_half.txt", N, 2 * T0, none);
        const Run r = run("kr_tie", {f, "--sig", "clk"});
        near("tie half rate", r, "period_ps", 625.0, 0.001);
        near("tie half rate", r, "freq_ghz", 1.6, 1e-5);
    }
    {
        // Continuous sine, 10 ps p-p phase modulation, sampled every 1.1 to 2.9 ps.
        std::vector<double> ts;
        const double st[] = {1.1e-12, 2.3e-12, 2.9e-12, 1.7e-12};
        int s = 0;
        for (double x = 0.0; x < 130e-9; x += st[s++ % 4]) ts.push_back(x);
        // Rising 0.9 V crossings where 2 pi (t - d(t)) / T0 = 2 pi k with
        // d(t) = 5 ps cos(2 pi t / (40 T0)): edges late by d.
        write_sampled(data("t_sine_pm.txt"), {"v(clk)"},
                      {[](double x) {
                          const double d = 5 * PS * std::cos(2 * PI * x / (40 * T0));
                          return 0.9 + 0.9 * std::sin(2 * PI * (x - d) / T0);
                      }},
                      ts);
        // Window symmetric about the peak at 62.5 ns (edges 8..392).
        const Run r = run("kr_tie", {data("t_sine_pm.txt"), "--sig", "clk", "--from", "2.35e-9", "--to", "122.65e-9"});
        near("tie sine 10 ps p-p", r, "tie_pp_ps", 10.0, 0.5);
        near("tie sine 10 ps p-p", r, "period_ps", 312.5, 0.05);
    }
}

// ---------------------------------------------------------------- kr_spur

// Sideband of a sine phase-modulated by beta: J1(beta) / J0(beta), in dBc.
double pm_dbc(double beta) {
    const double b2 = beta * beta / 4;
    const double j0 = 1 - b2 + b2 * b2 / 4;
    const double j1 = beta / 2 * (1 - b2 / 2 + b2 * b2 / 12);
    return 20 * std::log10(j1 / j0);
}

void test_spur() {
    const double FC = 3.2e9, FM = 100e6, BETA = 0.0159;
    const double WC = 2 * PI * FC, WM = 2 * PI * FM;
    std::vector<double> ts;
    const double st[] = {1.1e-12, 2.3e-12, 2.9e-12, 1.7e-12};
    int s = 0;
    for (double x = 0.0; x < 50e-9; x += st[s++ % 4]) ts.push_back(x);

    // A clock whose edges move by 0.79 ps sin(2 pi 100 MHz t): beta = 2 pi 3.2 GHz 0.79 ps.
    const double SHIFT = 0.79e-12;
    std::vector<double> rises, falls;
    for (int k = 1; k < 159; ++k) {
        const double r = k * T0, f = (k + 0.5) * T0;
        rises.push_back(r + SHIFT * std::sin(WM * r));
        falls.push_back(f + SHIFT * std::sin(WM * f));
    }
    const Pwl clk = clock_pwl(rises, falls, 50e-9);

    auto tone = [](double a, double w, double x) { return a * std::cos(w * x); };
    write_sampled(data("s_tones.txt"),
                  {"v(pm42)", "v(pm42off)", "v(up40)", "v(lo40)", "v(far)", "v(flat)", "v(clk)"},
                  {[&](double x) { return 0.9 + 0.9 * std::sin(WC * x + BETA * std::sin(WM * x)); },
                   [&](double x) { return 0.9 + 0.9 * std::sin(WC * 1.0001 * x + BETA * std::sin(WM * x)); },
                   [&](double x) { return 0.9 + tone(0.6, WC, x) + tone(0.006, WC + WM, x) + tone(0.0006, WC - WM, x); },
                   [&](double x) { return 0.9 + tone(0.6, WC, x) + tone(0.0006, WC + WM, x) + tone(0.006, WC - WM, x); },
                   [&](double x) { return 0.9 + tone(0.6, WC, x) + tone(0.018, WC + 2 * WM, x) + tone(0.0006, WC + WM, x); },
                   [](double) { return 0.9; },
                   [&](double x) { return clk.at(x); }},
                  ts);
    const std::string f = data("s_tones.txt");
    auto args = [&](std::vector<std::string> sigs, std::vector<std::string> extra = {}) {
        std::vector<std::string> a{f};
        for (const std::string& g : sigs) {
            a.push_back("--sig");
            a.push_back(g);
        }
        if (extra.empty()) extra = {"--ref-mhz", "100"};
        if (std::find(extra.begin(), extra.end(), "--carrier-ghz") == extra.end()) extra.insert(extra.end(), {"--carrier-ghz", "3.2"});
        if (std::find(extra.begin(), extra.end(), "--from") == extra.end()) extra.insert(extra.end(), {"--from", "5e-9"});
        if (std::find(extra.begin(), extra.end(), "--periods") == extra.end()) extra.insert(extra.end(), {"--periods", "4"});
        a.insert(a.end(), extra.begin(), extra.end());
        return a;
    };

    const double want = pm_dbc(BETA);
    {
        const Run r = run("kr_spur", args({"pm42"}));
        near("spur PM -42 dBc", r, "spur_dbc", want, 0.1);
        near("spur PM -42 dBc", r, "spur_lower_dbc", want, 0.1);
        near("spur PM -42 dBc", r, "spur_upper_dbc", want, 0.1);
        near("spur PM -42 dBc", r, "carrier_v", 0.9, 0.01);
        near("spur PM -42 dBc", r, "window_ns", 40.0, 1e-6);
        near("spur PM -42 dBc", r, "signals", 1, 0);
        check("spur PM -42 dBc row", rows_of(r, "spur").size() == 1 && std::fabs(cell(r, "spur", 0, 3) - want) < 0.1,
              show(r));
    }
    near("spur PM, period given", run("kr_spur", args({"pm42"}, {"--ref-period-ps", "10000"})), "spur_dbc", want, 0.1);
    near("spur PM, carrier 0.01 % off", run("kr_spur", args({"pm42off"}, {"--ref-mhz", "100", "--carrier-ghz", "3.20032"})),
         "spur_dbc", want, 0.1);
    near("spur 1.58 ps p-p edge shift", run("kr_spur", args({"clk"})), "spur_dbc", pm_dbc(WC * SHIFT), 0.3);
    {
        // A clock with 40 ps edges sampled at 4.1 to 6.25 ps, the bench's 50 steps a cycle.
        std::vector<double> coarse;
        const double cs[] = {6.25e-12, 4.1e-12, 5.3e-12, 6.0e-12};
        int c = 0;
        for (double x = 0.0; x < 50e-9; x += cs[c++ % 4]) coarse.push_back(x);
        write_sampled(data("s_steps.txt"), {"v(soft)"},
                      {[&](double x) { return 0.9 + 0.9 * std::tanh(3 * std::sin(WC * x + BETA * std::sin(WM * x))); }},
                      coarse);
        near("spur at 50 steps a cycle", run("kr_spur", {data("s_steps.txt"), "--sig", "soft", "--carrier-ghz", "3.2",
                                                         "--ref-mhz", "100", "--from", "5e-9", "--periods", "4"}),
             "spur_dbc", want, 0.2);
    }
    {
        const Run u = run("kr_spur", args({"up40"}));
        near("spur upper -40", u, "spur_upper_dbc", -40.0, 0.1);
        near("spur upper -40", u, "spur_lower_dbc", -60.0, 0.2);
        near("spur upper -40", u, "spur_dbc", -40.0, 0.1);
        const Run l = run("kr_spur", args({"lo40"}));
        near("spur lower -40", l, "spur_upper_dbc", -60.0, 0.2);
        near("spur lower -40", l, "spur_lower_dbc", -40.0, 0.1);
        near("spur lower -40", l, "spur_dbc", -40.0, 0.1);
    }
    for (int order = 0; order < 2; ++order) {
        const std::vector<std::string> sigs = order == 0 ? std::vector<std::string>{"up40", "pm42"}
                                                         : std::vector<std::string>{"pm42", "up40"};
        const std::string tag = order == 0 ? "spur worst of up40, pm42" : "spur worst of pm42, up40";
        const Run r = run("kr_spur", args(sigs));
        near(tag, r, "spur_dbc", -40.0, 0.1);
        near(tag, r, "spur_upper_dbc", -40.0, 0.1);
        near(tag, r, "spur_lower_dbc", want, 0.1);
        near(tag, r, "carrier_v", 0.6, 0.01);
        near(tag, r, "signals", 2, 0);
        check(tag + " rows in order", rows_of(r, "spur").size() == 2 && rows_of(r, "spur")[static_cast<std::size_t>(order)][1] == "up40",
              show(r));
    }
    {
        const Run r = run("kr_spur", args({"far"}));
        near("spur beside a 200 MHz tone", r, "spur_upper_dbc", -60.0, 0.2);
        check("spur beside a 200 MHz tone, lower side empty", r.fig.count("spur_lower_dbc") && r.fig.at("spur_lower_dbc") < -90,
              show(r));
        near("spur at 200 MHz", run("kr_spur", args({"far"}, {"--ref-mhz", "200"})), "spur_upper_dbc",
             20 * std::log10(0.03), 0.1);
    }

    // bad input
    fails("spur missing record", run("kr_spur", {data("no_such_file.txt"), "--sig", "clk", "--carrier-ghz", "3.2",
                                                 "--ref-mhz", "100", "--from", "0", "--periods", "4"}),
          "cannot open");
    fails("spur garbled record", run("kr_spur", {cases("garbled_line.txt"), "--sig", "clk", "--carrier-ghz", "3.2",
                                                 "--ref-mhz", "100", "--from", "0", "--periods", "4"}),
          ":10: field 2");
    fails("spur record shorter than the window", run("kr_spur", {cases("three_edges.txt"), "--sig", "clk",
                                                                 "--carrier-ghz", "3.2", "--ref-mhz", "100",
                                                                 "--from", "0", "--periods", "4"}),
          "outside the record");
    fails("spur window past the end", run("kr_spur", args({"pm42"}, {"--ref-mhz", "100", "--from", "20e-9"})),
          "outside the record");
    fails("spur missing column", run("kr_spur", args({"vctrl"})), "no column named 'vctrl'");
    fails("spur flat signal", run("kr_spur", args({"flat"})), "no carrier");
    fails("spur two periods", run("kr_spur", args({"pm42"}, {"--ref-mhz", "100", "--periods", "2"})), "at least 3");
    fails("spur periods 3.5", run("kr_spur", args({"pm42"}, {"--ref-mhz", "100", "--periods", "3.5"})), "--periods");
    fails("spur both references", run("kr_spur", args({"pm42"}, {"--ref-mhz", "100", "--ref-period-ps", "10000"})),
          "exactly one");
    fails("spur no reference", run("kr_spur", {f, "--sig", "pm42", "--carrier-ghz", "3.2", "--from", "5e-9",
                                               "--periods", "4"}),
          "exactly one");
    fails("spur no carrier given", run("kr_spur", {f, "--sig", "pm42", "--ref-mhz", "100", "--from", "5e-9",
                                                   "--periods", "4"}),
          "--carrier-ghz");
    fails("spur reference above carrier", run("kr_spur", args({"pm42"}, {"--ref-mhz", "5000"})), "below the carrier");
    {
        std::vector<double> coarse;
        for (double x = 0.0; x < 50e-9; x += 40e-12) coarse.push_back(x);
        write_sampled(data("s_coarse.txt"), {"v(pm42)"},
                      {[&](double x) { return 0.9 + 0.9 * std::sin(WC * x); }}, coarse);
        fails("spur coarse record", run("kr_spur", {data("s_coarse.txt"), "--sig", "pm42", "--carrier-ghz", "3.2",
                                                    "--ref-mhz", "100", "--from", "5e-9", "--periods", "4"}),
              "time step");
    }
}

// ---------------------------------------------------------------- kr_spacing

const std::size_t LANES = 16;

// Sixteen lanes on one period: tap k rises at T0_LANES + i P + k P / 16 + rise_ps[k] and falls
// duty[k] P after its unshifted rise, plus fall_ps[k]. Lane `drop` (if any) misses its rise in
// cycle `drop_cycle`, and from cycle `dead_from` on it holds low.
struct Lanes {
    double period = T0;
    double pitch = T0 / 16;
    int cycles = 12;
    std::vector<double> rise_ps = std::vector<double>(LANES, 0.0);
    std::vector<double> fall_ps = std::vector<double>(LANES, 0.0);
    std::vector<double> duty = std::vector<double>(LANES, 0.5);
    std::size_t lanes = LANES;
    int drop = -1, drop_cycle = -1;
    int dead = -1, dead_from = 1000;
};

const double T0_LANES = 0.5e-9;

std::string make_lanes(const std::string& name, const Lanes& c) {
    std::vector<Pwl> sigs;
    std::vector<std::string> names;
    const double t_end = T0_LANES + (c.cycles + 1) * c.period;
    for (std::size_t k = 0; k < c.lanes; ++k) {
        std::vector<double> r, f;
        for (int i = 0; i < c.cycles; ++i) {
            if (static_cast<int>(k) == c.dead && i >= c.dead_from) break;
            const double base = T0_LANES + i * c.period + static_cast<double>(k) * c.pitch;
            if (static_cast<int>(k) == c.drop && i == c.drop_cycle) continue;
            r.push_back(base + c.rise_ps[k] * PS);
            f.push_back(base + c.duty[k] * c.period + c.fall_ps[k] * PS);
        }
        sigs.push_back(clock_pwl(r, f, t_end));
        names.push_back("v(ph" + std::to_string(k) + ")");
    }
    write_table(data(name), names, sigs, t_end);
    return data(name);
}

std::vector<std::string> lane_args(const std::string& file, const std::vector<std::string>& extra = {}) {
    std::vector<std::string> a{file};
    a.insert(a.end(), extra.begin(), extra.end());
    return a;
}

void test_spacing() {
    const double d = T0 / 16 / PS;  // 19.53 ps
    {
        const Run r = run("kr_spacing", lane_args(make_lanes("p_even.txt", Lanes{})));
        near("spacing even", r, "spacing_err_ps", 0.0, 0.01);
        near("spacing even", r, "period_ps", 312.5, 0.01);
        near("spacing even", r, "cycles_rise", 11, 0);
        near("spacing even", r, "cycles_fall", 11, 0);
        near("spacing even", r, "duty_min_pct", 50.0, 0.01);
        near("spacing even", r, "duty_max_pct", 50.0, 0.01);
        check("spacing even rows", rows_of(r, "spacing").size() == 32 && rows_of(r, "duty").size() == 16 &&
                                       std::fabs(cell(r, "spacing", 7, 5) - d) < 0.01,
              show(r));
    }
    // The worst of two unequal errors, whichever tap carries it, and its sign.
    for (const bool swapped : {false, true}) {
        Lanes c;
        c.rise_ps[4] = swapped ? -2.1 : 1.5;
        c.rise_ps[11] = swapped ? 1.5 : -2.1;
        const std::string tag = swapped ? "spacing -2.1 ps on tap 4, +1.5 on 11" : "spacing +1.5 ps on tap 4, -2.1 on 11";
        const Run r = run("kr_spacing", lane_args(make_lanes(swapped ? "p_two_b.txt" : "p_two_a.txt", c)));
        near(tag, r, "spacing_err_ps", 2.1, 0.01);
        near(tag, r, "spacing_err_rise_ps", 2.1, 0.01);
        near(tag, r, "spacing_err_fall_ps", 0.0, 0.01);
        const double s3 = swapped ? -2.1 : 1.5, s10 = swapped ? 1.5 : -2.1;
        check(tag + " rows", std::fabs(cell(r, "spacing", 3, 6) - s3) < 0.01 &&
                                 std::fabs(cell(r, "spacing", 4, 6) + s3) < 0.01 &&
                                 std::fabs(cell(r, "spacing", 10, 6) - s10) < 0.01 &&
                                 std::fabs(cell(r, "spacing", 11, 6) + s10) < 0.01 &&
                                 std::fabs(cell(r, "spacing", 10, 5) - (d + s10)) < 0.01,
              show(r));
    }
    // Rising against falling, in both orders.
    for (const bool swapped : {false, true}) {
        Lanes c;
        (swapped ? c.fall_ps : c.rise_ps)[6] = 1.0;
        (swapped ? c.rise_ps : c.fall_ps)[9] = 2.4;
        const std::string tag = swapped ? "spacing rise 2.4, fall 1.0" : "spacing rise 1.0, fall 2.4";
        const Run r = run("kr_spacing", lane_args(make_lanes(swapped ? "p_edge_b.txt" : "p_edge_a.txt", c)));
        near(tag, r, "spacing_err_ps", 2.4, 0.01);
        near(tag, r, "spacing_err_rise_ps", swapped ? 2.4 : 1.0, 0.01);
        near(tag, r, "spacing_err_fall_ps", swapped ? 1.0 : 2.4, 0.01);
    }
    {
        Lanes c;
        c.rise_ps[0] = 1.2;
        const Run r = run("kr_spacing", lane_args(make_lanes("p_tap0.txt", c)));
        near("spacing +1.2 ps on tap 0", r, "spacing_err_ps", 1.2, 0.01);
        near("spacing +1.2 ps on tap 0", r, "period_ps", 312.5, 0.01);
        check("spacing +1.2 ps on tap 0 rows", std::fabs(cell(r, "spacing", 15, 6) - 1.2) < 0.01 &&
                                                   std::fabs(cell(r, "spacing", 0, 6) + 1.2) < 0.01,
              show(r));
    }
    // A swapped pair of taps moves the figure by two pitches.
    {
        std::vector<std::string> a;
        for (std::size_t k = 0; k < LANES; ++k) {
            const std::size_t lane = k == 5 ? 6 : k == 6 ? 5 : k;
            a.insert(a.end(), {"--sig", "ph" + std::to_string(lane)});
        }
        const Run r = run("kr_spacing", lane_args(data("p_even.txt"), a));
        near("spacing taps 5 and 6 swapped", r, "spacing_err_ps", 2 * d, 0.01);
        check("spacing taps 5 and 6 swapped rows", std::fabs(cell(r, "spacing", 4, 6) - d) < 0.01 &&
                                                       std::fabs(cell(r, "spacing", 5, 6) + 2 * d) < 0.01 &&
                                                       std::fabs(cell(r, "spacing", 6, 6) - d) < 0.01,
              show(r));
    }
    // Period: half rate with its own even taps, and taps spread over half the period.
    {
        Lanes c;
        c.period = 2 * T0;
        c.pitch = 2 * T0 / 16;
        const Run r = run("kr_spacing", lane_args(make_lanes("p_half_rate.txt", c)));
        near("spacing half rate", r, "period_ps", 625.0, 0.01);
        near("spacing half rate", r, "spacing_err_ps", 0.0, 0.01);
        check("spacing half rate rows", std::fabs(cell(r, "spacing", 2, 5) - 2 * d) < 0.01, show(r));
    }
    {
        Lanes c;
        c.pitch = T0 / 32;
        c.duty = std::vector<double>(LANES, 0.25);
        const Run r = run("kr_spacing", lane_args(make_lanes("p_half_span.txt", c)));
        near("spacing taps over half a period", r, "period_ps", 312.5, 0.01);
        near("spacing taps over half a period", r, "spacing_err_ps", 15 * T0 / 32 / PS, 0.01);
    }
    // Duty cycles 40 and 57 % on two lanes.
    {
        Lanes c;
        c.duty[3] = 0.40;
        c.duty[12] = 0.57;
        const Run r = run("kr_spacing", lane_args(make_lanes("p_duty.txt", c)));
        near("spacing duty 40 and 57 %", r, "duty_min_pct", 40.0, 0.01);
        near("spacing duty 40 and 57 %", r, "duty_max_pct", 57.0, 0.01);
        near("spacing duty 40 and 57 %", r, "spacing_err_rise_ps", 0.0, 0.01);
        check("spacing duty rows", std::fabs(cell(r, "duty", 3, 2) - 40.0) < 0.01 &&
                                       std::fabs(cell(r, "duty", 12, 2) - 57.0) < 0.01,
              show(r));
    }
    // A window of whole cycles: from the third rise of tap 0 to just after its eighth.
    {
        const Run r = run("kr_spacing", lane_args(data("p_two_a.txt"),
                                                  {"--from", num(T0_LANES + 2 * T0 - 1e-12),
                                                   "--to", num(T0_LANES + 7 * T0 + 1e-12)}));
        near("spacing window", r, "cycles_rise", 5, 0);
        near("spacing window", r, "spacing_err_ps", 2.1, 0.01);
    }

    // bad input
    {
        Lanes c;
        c.lanes = 15;
        fails("spacing missing lane", run("kr_spacing", lane_args(make_lanes("p_15_lanes.txt", c))),
              "no column named 'ph15'");
    }
    fails("spacing missing record", run("kr_spacing", lane_args(data("no_such_file.txt"))), "cannot open");
    {
        std::ifstream in(data("p_even.txt"));
        std::ofstream out(data("p_garbled.txt"));
        std::string line;
        for (int n = 1; std::getline(in, line); ++n) {
            if (n == 40) {
                const std::size_t e = line.find('e', line.find_first_not_of(' ', line.find(' ', 2)));
                line[e - 2] = 'O';
            }
            out << line << "\n";
        }
    }
    fails("spacing garbled line", run("kr_spacing", lane_args(data("p_garbled.txt"))), ":40: field 2");
    fails("spacing 2 rises of tap 0 in the window",
          run("kr_spacing", lane_args(data("p_even.txt"), {"--from", num(T0_LANES + 10 * T0 - 1e-12)})),
          "need at least 3 rising edges of ph0");
    {
        Lanes c;
        c.dead = 7;
        c.dead_from = 5;
        fails("spacing lane 7 stops", run("kr_spacing", lane_args(make_lanes("p_dead.txt", c))),
              "lane ph7 has 0 rising edges");
    }
    {
        Lanes c;
        c.drop = 9;
        c.drop_cycle = 6;
        fails("spacing lane 9 misses a rise", run("kr_spacing", lane_args(make_lanes("p_drop.txt", c))),
              "lane ph9 has 0 rising edges");
    }
    fails("spacing one --sig", run("kr_spacing", lane_args(data("p_even.txt"), {"--sig", "ph0"})), "16 times");
    fails("spacing --to before --from", run("kr_spacing", lane_args(data("p_even.txt"), {"--from", "2e-9", "--to", "1e-9"})),
          "--to");
    fails("spacing --th abc", run("kr_spacing", lane_args(data("p_even.txt"), {"--th", "abc"})), "--th");
    fails("spacing unknown option", run("kr_spacing", lane_args(data("p_even.txt"), {"--edge", "rise"})),
          "unknown option");
}

// ---------------------------------------------------------------- bad input

void test_bad_inputs() {
    const std::string ok = cases("three_edges.txt");
    near("tie three_edges (3 edges suffice)", run("kr_tie", {ok, "--sig", "clk"}), "period_ps", 320.0, 1e-3);
    near("tie name matches v(NAME), any case", run("kr_tie", {ok, "--sig", "V(CLK)"}), "edges", 3, 0);

    struct Bad {
        std::string file, msg;
    };
    const std::vector<Bad> bad{
        {data("no_such_file.txt"), "cannot open"},
        {cases("garbled_line.txt"), ":10: field 2"},
        {cases("short_line.txt"), ":10: expected 3 fields"},
        {cases("time_backwards.txt"), ":10: time goes backwards"},
        {cases("nan_value.txt"), "not a finite number"},
        {cases("no_header.txt"), "no header"},
        {cases("not_time.txt"), "expected 'time'"},
        {data("empty.txt"), "is empty"},
    };
    std::ofstream(data("empty.txt")).close();
    for (const Bad& b : bad) {
        const std::string base = b.file.substr(b.file.rfind('/') + 1);
        fails("tie " + base, run("kr_tie", {b.file, "--sig", "clk"}), b.msg);
        fails("period " + base, run("kr_period", {b.file, "--sig", "clk", "--ref", "ref"}), b.msg);
        fails("period --phase " + base, run("kr_period", {b.file, "--sig", "clk", "--ref", "ref", "--phase"}), b.msg);
    }
    fails("tie missing column", run("kr_tie", {ok, "--sig", "vctrl"}), "no column named 'vctrl'");
    fails("period missing sig column", run("kr_period", {ok, "--sig", "vctrl", "--ref", "ref"}), "no column named 'vctrl'");
    fails("period missing ref column", run("kr_period", {ok, "--sig", "clk", "--ref", "fref"}), "no column named 'fref'");
    // Too few edges.
    const std::string few = cases("few_edges.txt");  // clk: 2 rises; ref: 1 rise
    fails("tie 2 edges", run("kr_tie", {few, "--sig", "clk"}), "need at least 3 edges");
    fails("tie 3 edges, 1 after --from", run("kr_tie", {ok, "--sig", "clk", "--from", "4e-10"}), "need at least 3 edges");
    fails("period 1 ref edge", run("kr_period", {few, "--sig", "clk", "--ref", "ref"}), "need at least 2 edges of ref");
    fails("period 1 sig edge", run("kr_period", {ok, "--sig", "ref", "--ref", "clk", "--from", "5e-10"}), "need at least 2 edges");
    near("period --phase --from 600ps", run("kr_period", {ok, "--sig", "clk", "--ref", "ref", "--phase", "--from", "6e-10",
                                                       "--period-ps", "320"}), "delay_mean_ps", 85.0, 1e-3);
    fails("period --phase, no sig edge after ref",
          run("kr_period", {ok, "--sig", "clk", "--ref", "ref", "--phase", "--from", "6e-10", "--to", "7e-10",
                            "--period-ps", "320"}),
          "is followed by");
    fails("period no ref edge over threshold", run("kr_period", {ok, "--sig", "clk", "--ref", "ref", "--ref-th", "2.5"}),
          "need at least 2 edges of ref");
    // Bad options.
    fails("tie --th abc", run("kr_tie", {ok, "--sig", "clk", "--th", "abc"}), "--th");
    fails("tie --edge up", run("kr_tie", {ok, "--sig", "clk", "--edge", "up"}), "'rise' or 'fall'");
    fails("tie unknown option", run("kr_tie", {ok, "--sig", "clk", "--bogus"}), "unknown option");
    fails("tie no --sig", run("kr_tie", {ok}), "--sig");
    fails("tie --ideal-ps -1", run("kr_tie", {ok, "--sig", "clk", "--ideal-ps", "-1"}), "--ideal-ps");
    fails("tie --hys -0.1", run("kr_tie", {ok, "--sig", "clk", "--hys", "-0.1"}), "--hys");
    fails("tie --sig without value", run("kr_tie", {ok, "--sig"}), "needs a value");
    fails("period --expect -1", run("kr_period", {ok, "--sig", "clk", "--ref", "ref", "--expect", "-1"}), "--expect");
    fails("period --expect 3.5", run("kr_period", {ok, "--sig", "clk", "--ref", "ref", "--expect", "3.5"}), "--expect");
    fails("period --period-ps without --phase", run("kr_period", {ok, "--sig", "clk", "--ref", "ref", "--period-ps", "312.5"}),
          "--phase only");
    fails("period --to before --from", run("kr_period", {ok, "--sig", "clk", "--ref", "ref", "--from", "2e-9", "--to", "1e-9"}),
          "--to");
    fails("period no --ref", run("kr_period", {ok, "--sig", "clk"}), "--ref");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: test_tools BUILD_DIR CASES_DIR DATA_DIR\n";
        return 2;
    }
    g_build = argv[1];
    g_cases = argv[2];
    g_data = argv[3];
    std::filesystem::create_directories(g_data);
    try {
        test_library();
        test_period_counts();
        test_period_phase();
        test_tie();
        test_spur();
        test_spacing();
        test_bad_inputs();
    } catch (const std::exception& e) {
        check("test harness", false, e.what());
    }
    std::cout << g_pass << " passed, " << g_fail << " failed\n";
    return g_fail == 0 ? 0 : 1;
}
