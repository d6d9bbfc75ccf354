// -----------------------------------------------------------------------------
// kr_wave.hpp   Waveform reader, edges and timing statistics
// -----------------------------------------------------------------------------
#ifndef KR_WAVE_HPP
#define KR_WAVE_HPP

#include <cstddef>
#include <exception>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace kr {

// Any input or usage error. The tools print what() and exit non-zero.
struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The time column and the requested signal columns, in the requested order.
struct Waveform {
    std::vector<double> time_s;
    std::vector<std::vector<double>> cols;
};

// Reads a wrdata file and returns the columns named in `names`. A name
// matches a header name exactly, ignoring case; failing that, NAME also
// matches the header name v(NAME). Throws kr::Error on any problem.
Waveform read_wrdata(const std::string& path, const std::vector<std::string>& names);

enum class Slope { Rise, Fall };

// Threshold crossings of v(t) with the given slope, in seconds, ascending.
std::vector<double> find_edges(const std::vector<double>& t, const std::vector<double>& v,
                               double th_v, double hys_v, Slope slope);

// The edges e with from_s <= e < to_s.
std::vector<double> window(const std::vector<double>& edges, double from_s, double to_s);

// Mean period of a list of edge times: (last - first) / (n - 1). Throws if n < 2.
double mean_period(const std::vector<double>& edges, const std::string& what);

// Number of sig edges in each half-open interval [ref[i], ref[i+1]).
struct IntervalCount {
    double t_start_s;
    long count;
};
std::vector<IntervalCount> count_per_interval(const std::vector<double>& ref,
                                              const std::vector<double>& sig);

// For each ref edge, the delay to the first sig edge at or after it. Ref edges
// with no later sig edge are left out.
struct PhasePoint {
    double t_ref_s;
    double delay_s;
};
std::vector<PhasePoint> phase_delays(const std::vector<double>& ref,
                                     const std::vector<double>& sig);

// Time-interval error of edge k: t_k - (a + b k), positive when the edge is
// late. tie_fit() takes a and b from the least-squares line through (k, t_k);
// tie_ideal() fixes b to the given period and takes a as the least-squares
// offset. Both need at least 3 edges.
struct TieResult {
    double period_s = 0.0;
    std::vector<double> tie_s;
    double max_s = 0.0, min_s = 0.0, pp_s = 0.0, rms_s = 0.0;
};
TieResult tie_fit(const std::vector<double>& edges);
TieResult tie_ideal(const std::vector<double>& edges, double period_s);

// Mean share of each period spent high: for each rise k with a fall before rise k + 1,
// (fall - rise_k) / (rise_k+1 - rise_k). Throws when no period is complete.
double duty_cycle(const std::vector<double>& rises, const std::vector<double>& falls);

// Extremes of a non-empty list (throws when empty).
double max_of(const std::vector<double>& x);
double min_of(const std::vector<double>& x);

// Option-value parsing for the command lines; throw kr::Error naming the option.
double parse_double(const std::string& opt, const std::string& text);
long parse_long(const std::string& opt, const std::string& text);
Slope parse_slope(const std::string& opt, const std::string& text);

// ---- command line ------------------------------------------------------------
// Every check passes before anything is printed; an error prints the usage and gives exit 2.
template <class Options>
int tool_main(int argc, char** argv, const char* name, const char* usage,
              Options (*parse)(int, char**), std::string (*run)(const Options&)) {
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if (a == "-h" || a == "--help") {
            std::cout << usage;
            return 0;
        }
    }
    try {
        const Options o = parse(argc, argv);
        const std::string out = run(o);
        std::cout << out << std::flush;
        return std::cout ? 0 : 2;
    } catch (const std::exception& e) {
        std::cerr << name << ": error: " << e.what() << "\n" << usage;
        return 2;
    }
}

}  // namespace kr

#endif
