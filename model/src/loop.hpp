// ----------------------------------------------------------------------------
// loop.hpp   Event-driven loop around the Verilated logic
// ----------------------------------------------------------------------------
#pragma once

#include "dco.hpp"
#include "noise.hpp"

#include <cstdint>
#include <memory>
#include <queue>
#include <random>
#include <vector>

class Vkusari_logic;
class VerilatedContext;

namespace kr {

// Register map
enum Register : int {
    kRegControl   = 0x00,
    kRegStatus    = 0x01,
    kRegCodes     = 0x02,
    kRegKdco      = 0x03,
    kRegKp        = 0x04,
    kRegKi        = 0x05,
    kRegMonOffset = 0x06,
    kRegMonCount  = 0x07,
    kRegStepUp    = 0x10,
    kRegStepDown  = 0x20,
    kRegMonBin    = 0x30,
};

constexpr int kControlRestart      = 1 << 0;
constexpr int kControlMonitorStart = 1 << 1;
constexpr int kControlDitherEn     = 1 << 2;
constexpr int kControlHopEn        = 1 << 3;
constexpr int kStatusLocked        = 1 << 4;
constexpr int kStatusMonDone       = 1 << 7;

constexpr int    kDivide    = 32;
constexpr double kTdcLsbs   = 16;              // TDC codes a DCO period

// Reference edge n rises at n*T, moved later by a phase step, a frequency step and a sine
// phase modulation that runs from its start edge for whole edges.
struct Reference {
    double period_s      = 10e-9;
    long   step_edge     = -1;                 // phase step from this edge on
    double step_s        = 0;
    long   step_edges    = 1;                  // the step rises in equal parts over these edges
    long   freq_edge     = -1;                 // frequency step from this edge on
    double freq_ppm      = 0;                  // positive: reference faster
    long   pm_start      = 0;
    long   pm_end        = 0;                  // modulation on edges [pm_start, pm_end)
    double pm_amp_s      = 0;
    double pm_freq_hz    = 0;
    double lead_s        = 0;                  // edge -1 (E0) this long before edge 0

    double edge_time(long n) const;
    double modulation(long n) const;           // the sine term alone
};

struct LoopConfig {
    double   ref_period_s      = 10e-9;
    long     first_edge        = 0;            // -1 adds an edge E0 ahead of edge 0
    double   first_edge_lead_s = 0;            // E0 this long before edge 0
    uint64_t seed              = 1;
    bool     ring_running      = false;        // running from the start, not waiting for bias_en
    double   initial_phase     = 0;            // DCO periods half a cycle before the first edge
    bool     backward          = false;        // every start of the ring turns it backwards
    double   start_time_s      = 30e-9;        // bias_en rising to a running ring
    double   div_offset        = -1;           // div_clk rises where phase + offset crosses 32j; < 0 draws it
    double   period_jitter_s   = 0;            // white FM: rms jitter of each DCO period
    double   flicker_s_y       = 0;            // flicker FM: h of S_y(f) = h / f
    double   sample_jitter_s   = 0;            // rms threshold jitter of each saff sample
    double   ref_jitter_s      = 0;            // rms jitter of each CKREF rising edge
    double   track_scale       = 1;            // multiplies the tracking weights
};

struct Codes {
    int coarse = 0, medium = 0, track = 0;
    bool bias_en = false;
    bool operator==(const Codes& o) const {
        return coarse == o.coarse && medium == o.medium && track == o.track && bias_en == o.bias_en;
    }
    bool operator!=(const Codes& o) const { return !(*this == o); }
};

class Loop {
public:
    Loop(const Fit& fit, const LoopConfig& config);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    Vkusari_logic& logic() { return *top_; }
    Reference& reference() { return reference_; }
    const Reference& reference() const { return reference_; }
    const Dco& dco() const { return dco_; }

    // Inputs set between steps take effect at once, just after the last rising edge.
    void set_reset(bool asserted);
    void set_temperature(double celsius);      // each bank's table moves with it

    // Moves the DCO phase (and the divider with it), as when a run is placed at a given phase
    void shift_phase(double periods);

    // Runs to the next rising reference edge and evaluates the logic there.
    void step();
    void run(long cycles) { for (long i = 0; i < cycles; ++i) step(); }

    int  write_register(int address, int data);      // one cycle
    int  read_register(int address);                 // one cycle

    long   edge() const { return edge_; }
    double time() const { return now_; }
    double edge_time() const { return edge_time_; }
    double edge_phase() const { return edge_phase_; }  // DCO periods at the last rising edge
    double edge_div_phase() const { return edge_div_phase_; }  // div_clk rises at multiples of 32
    double phase() const { return phase_; }
    bool   running() const { return running_; }
    Codes  ring_codes() const { return ring_; }
    double frequency() const { return frequency_; }
    double ideal_frequency() const { return kDivide / reference_.period_s; }
    int    ring_starts() const { return starts_; }

    // DCO phase less the ideal clock's (periods), least and most since the last step began
    double cycle_error_min() const { return error_min_; }
    double cycle_error_max() const { return error_max_; }

    // logic outputs
    bool locked() const;
    bool lock_lost() const;
    bool cal_fail() const;
    bool slip() const;
    bool mon_active() const;
    int  code() const;
    int  e() const;
    int  seq_state() const;
    int  div_window_sum() const;

    uint64_t events() const { return events_; }

private:
    enum class Kind { RefRise, Sample, RefFall, CodeArrive, RingStart };
    struct Event {
        double time;
        uint64_t order;
        Kind kind;
        Codes codes;
        bool operator>(const Event& o) const {
            return time != o.time ? time > o.time : order > o.order;
        }
    };

    void schedule(double time, Kind kind, const Codes& codes = {});
    void advance(double to);
    void eval();
    void apply_codes(const Codes& codes);
    double next_div_time() const;
    void update_frequency();
    uint16_t sample_taps();

    Dco dco_;
    LoopConfig config_;
    Reference reference_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vkusari_logic> top_;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    std::mt19937_64 draw_;                     // seeded starts and divider state

    // noise sources, each with its own generator
    Gaussian white_, threshold_, reference_edge_;
    std::unique_ptr<Flicker> flicker_;
    double y_ = 0;                             // flicker's fractional frequency this cycle

    uint64_t order_ = 0;
    uint64_t events_ = 0;
    long   edge_ = -1;
    double now_ = 0;
    double edge_time_ = 0;
    double edge_phase_ = 0;
    double edge_div_phase_ = 0;
    double phase_ = 0;
    double div_phase_ = 0;                     // phase + offset, kept running across restarts
    double next_div_boundary_ = 0;             // next multiple of 16 of div_phase_
    bool   div_level_ = false;
    bool   running_ = false;
    bool   backward_ = false;
    int    starts_ = 0;
    double temperature_c_ = 0;                 // the corner's until set_temperature
    double frequency_ = 0;
    double error_min_ = 0, error_max_ = 0;
    Codes  ring_;                              // codes at the ring
    Codes  issued_;                            // codes last seen at the logic's outputs
};

}  // namespace kr
