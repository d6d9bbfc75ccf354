// ----------------------------------------------------------------------------
// loop.cpp   Event-driven loop around the Verilated logic
// ----------------------------------------------------------------------------
#include "loop.hpp"

#include "Vkusari_logic.h"
#include "verilated.h"

#include <array>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace kr {

namespace {

constexpr double kNever      = std::numeric_limits<double>::infinity();
constexpr double kDivToggle  = 16;             // DCO periods between div_clk edges
constexpr double kSyncWindow = 5e-12;          // div_clk this close to CKREF: order drawn

const double kPi = 3.14159265358979323846;

Fit scaled_tracking(Fit fit, double scale) {
    for (Tables& tables : fit.tables) {
        const double base = tables.track_at(0);
        for (size_t i = 1; i < kTrackPoints.size(); ++i)
            tables.track[i] = base * (1 + scale * (tables.track[i] / base - 1));
    }
    return fit;
}

}  // namespace

// ---- reference -------------------------------------------------------------

double Reference::modulation(long n) const {
    if (n < pm_start || n >= pm_end || pm_amp_s == 0) return 0;
    return pm_amp_s * std::sin(2 * kPi * pm_freq_hz * (n - pm_start) * period_s);
}

double Reference::edge_time(long n) const {
    if (n < 0) return -lead_s;
    double t = n * period_s;
    if (freq_edge >= 0 && n > freq_edge)
        t = freq_edge * period_s + (n - freq_edge) * period_s / (1 + freq_ppm * 1e-6);
    if (step_edge >= 0 && n >= step_edge)
        t += step_s * std::min(1.0, static_cast<double>(n - step_edge + 1) / step_edges);
    return t + modulation(n);
}

// ---- construction ----------------------------------------------------------

Loop::Loop(const Fit& fit, const LoopConfig& config)
    : dco_(scaled_tracking(fit, config.track_scale)),
      config_(config),
      context_(std::make_unique<VerilatedContext>()),
      draw_(config.seed),
      white_(source_seed(config.seed, Stream::dco_white)),
      threshold_(source_seed(config.seed, Stream::tdc_threshold)),
      reference_edge_(source_seed(config.seed, Stream::ref_edge)) {
    if (config.flicker_s_y > 0)
        flicker_ = std::make_unique<Flicker>(config.flicker_s_y, config.ref_period_s,
                                             source_seed(config.seed, Stream::dco_flicker));
    reference_.period_s = config.ref_period_s;
    reference_.lead_s = config.first_edge_lead_s;
    if (config.first_edge != 0 && !(config.first_edge == -1 && config.first_edge_lead_s > 0))
        throw std::runtime_error("the only extra edge is E0, ahead of edge 0 by a positive lead");
    edge_ = config.first_edge - 1;
    now_ = reference_.edge_time(config.first_edge) - reference_.period_s / 2;
    top_ = std::make_unique<Vkusari_logic>(context_.get(), "kusari_logic");
    temperature_c_ = dco_.corner_c();

    if (2 * dco_.fit().sample_delay_s >= reference_.period_s)
        throw std::runtime_error("sample_delay_s reaches the falling CKREF edge");

    double offset = config.div_offset;
    if (offset < 0) offset = std::uniform_int_distribution<int>(0, kDivide - 1)(draw_);
    running_    = config.ring_running;
    backward_   = running_ && config.backward;
    phase_      = config.initial_phase;
    div_phase_  = phase_ + offset;
    next_div_boundary_ = (std::floor(div_phase_ / kDivToggle) + 1) * kDivToggle;
    div_level_  = static_cast<long>(std::floor(div_phase_ / kDivToggle)) % 2 == 0;

    auto& top = *top_;
    top.clk = 0;
    top.rst_n = 0;
    top.tdc_q = 0;
    top.div_clk = div_level_;
    top.preset_start = 0;
    top.preset_coarse = 0;
    top.preset_medium = 0;
    top.preset_track_word = 0;
    top.target = 0;
    top.reg_we = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top_->eval();
    issued_ = {top.coarse_code, top.medium_code, top.track_code, bool(top.bias_en)};
    ring_ = issued_;
    if (!running_ && ring_.bias_en) schedule(now_ + config_.start_time_s, Kind::RingStart);
    update_frequency();
    error_min_ = error_max_ = phase_ - now_ * ideal_frequency();
}

Loop::~Loop() { top_->final(); }

// ---- inputs ----------------------------------------------------------------

void Loop::set_reset(bool asserted) {
    top_->rst_n = !asserted;
    eval();
}

void Loop::set_temperature(double celsius) {
    temperature_c_ = celsius;
    update_frequency();
}

void Loop::shift_phase(double periods) {
    phase_ += periods;
    div_phase_ += periods;
    next_div_boundary_ = (std::floor(div_phase_ / kDivToggle) + 1) * kDivToggle;
    div_level_ = static_cast<long>(std::floor(div_phase_ / kDivToggle)) % 2 == 0;
    top_->div_clk = div_level_;
    if (now_ == edge_time_) edge_phase_ = phase_;
    eval();
}

int Loop::write_register(int address, int data) {
    top_->reg_we = 1;
    top_->reg_addr = address;
    top_->reg_wdata = data;
    eval();
    step();
    top_->reg_we = 0;
    eval();
    return data;
}

int Loop::read_register(int address) {
    top_->reg_addr = address;
    eval();
    step();
    return top_->reg_rdata;
}

// ---- events ----------------------------------------------------------------

void Loop::schedule(double time, Kind kind, const Codes& codes) {
    queue_.push(Event{time, order_++, kind, codes});
}

void Loop::eval() {
    top_->eval();
    ++events_;
    const Codes now{top_->coarse_code, top_->medium_code, top_->track_code, bool(top_->bias_en)};
    if (now != issued_) {
        issued_ = now;
        schedule(now_ + dco_.fit().code_delay_s, Kind::CodeArrive, now);
    }
}

void Loop::update_frequency() {
    frequency_ = running_ ? dco_.frequency(ring_.coarse, ring_.medium, ring_.track, temperature_c_) : 0;
}

void Loop::apply_codes(const Codes& codes) {
    const bool was_enabled = ring_.bias_en;
    ring_ = codes;
    if (was_enabled && !codes.bias_en) running_ = false;
    if (!was_enabled && codes.bias_en && !running_) schedule(now_ + config_.start_time_s, Kind::RingStart);
    update_frequency();
}

// The phase moves f (1 + y) dt, and white period jitter sigma_T adds a random walk of
// f sigma_T sqrt(N) periods over N periods.
void Loop::advance(double to) {
    if (to < now_) to = now_;
    if (running_) {
        double moved = frequency_ * (1 + y_) * (to - now_);
        if (config_.period_jitter_s > 0 && moved > 0)
            moved += frequency_ * config_.period_jitter_s * std::sqrt(moved) * white_();
        phase_ += moved;
        div_phase_ += moved;
    }
    now_ = to;
    const double error = phase_ - now_ * ideal_frequency();
    error_min_ = std::min(error_min_, error);
    error_max_ = std::max(error_max_, error);
}

double Loop::next_div_time() const {
    if (!running_ || frequency_ <= 0) return kNever;
    return now_ + std::max(0.0, next_div_boundary_ - div_phase_) / frequency_;
}

// Each saff decides at the sampling instant moved by its own threshold jitter.
uint16_t Loop::sample_taps() {
    if (config_.sample_jitter_s == 0) return dco_.sample(phase_, backward_);
    std::array<double, kTaps> phases;
    for (double& p : phases) p = phase_ + frequency_ * (1 + y_) * config_.sample_jitter_s * threshold_();
    return dco_.sample(phases, backward_);
}

void Loop::step() {
    ++edge_;
    if (flicker_) y_ = flicker_->next();
    double rise = reference_.edge_time(edge_);
    if (config_.ref_jitter_s > 0) rise = std::max(now_, rise + config_.ref_jitter_s * reference_edge_());
    const double sample = rise + dco_.fit().sample_delay_s;
    schedule(rise, Kind::RefRise);
    schedule(sample, Kind::Sample);
    // E0 is a pulse half its lead wide, as the transistor deck drives it, so its falling edge
    // never meets edge 0.
    const double high = (edge_ == -1) ? reference_.lead_s / 2 : reference_.period_s / 2;
    schedule(rise + high, Kind::RefFall);
    const double error = phase_ - now_ * ideal_frequency();
    error_min_ = error_max_ = error;

    for (;;) {
        const Event& top = queue_.top();
        double div_time = next_div_time();

        // A div_clk edge inside the synchroniser's window lands on a side drawn from the seed.
        if (top.kind == Kind::RefRise && std::fabs(div_time - top.time) < kSyncWindow)
            div_time = (draw_() & 1) ? top.time - kSyncWindow : kNever;

        if (div_time < top.time) {
            advance(div_time);
            div_level_ = static_cast<long>(next_div_boundary_ / kDivToggle) % 2 == 0;
            next_div_boundary_ += kDivToggle;
            top_->div_clk = div_level_;
            eval();
            continue;
        }

        const Event event = top;
        queue_.pop();
        advance(event.time);
        switch (event.kind) {
        case Kind::RefRise:
            edge_time_ = now_;
            edge_phase_ = phase_;
            edge_div_phase_ = div_phase_;
            top_->clk = 1;
            eval();
            return;
        case Kind::Sample:
            top_->tdc_q = running_ ? sample_taps() : 0;
            eval();
            break;
        case Kind::RefFall:
            top_->clk = 0;
            eval();
            break;
        case Kind::CodeArrive:
            apply_codes(event.codes);
            break;
        case Kind::RingStart:
            if (ring_.bias_en && !running_) {
                running_ = true;
                backward_ = config_.backward;
                phase_ = std::floor(phase_) + std::uniform_real_distribution<double>(0, 1)(draw_);
                ++starts_;
                update_frequency();
            }
            break;
        }
    }
}

// ---- outputs ---------------------------------------------------------------

bool Loop::locked() const { return top_->locked; }
bool Loop::lock_lost() const { return top_->lock_lost; }
bool Loop::cal_fail() const { return top_->cal_fail; }
bool Loop::slip() const { return top_->slip; }
bool Loop::mon_active() const { return top_->mon_active; }
int  Loop::code() const { return top_->code; }
int  Loop::seq_state() const { return top_->seq_state; }
int  Loop::div_window_sum() const { return top_->div_window_sum; }

int Loop::e() const {
    const int raw = top_->e & 0xfff;
    return raw >= 0x800 ? raw - 0x1000 : raw;
}

}  // namespace kr
