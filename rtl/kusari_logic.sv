// kusari_logic: the PLL's logic in the CKREF domain (top).
//
// Ports:
//   clk                 CKREF from ref_rx (rising edge; tdc_q is retimed on the falling edge)
//   rst_n               asynchronous reset, active low; released internally through a
//                       two-flop synchroniser
//   tdc_q[15:0]         sense-amplifier flop outputs, tap order (see tdc_decode)
//   div_clk             divider output, about 100 MHz, asynchronous to clk
//   preset_coarse       coarse bank code loaded in reset
//   preset_medium       medium bank code loaded in reset
//   preset_track_word   tracking word loaded in reset: [23:20] integer 0..15, [19:0] fraction
//   target              target code 0..15 in the frame of the first code after reset
//   loop_enable         loop closed (low: word held at the integral, codes still decoded)
//   reg_we, reg_addr, reg_wdata   register port (synchronous, clk); not decoded yet
//   coarse_code, medium_code, track_code   bank codes ("medium" alone is a Verilog keyword);
//                       while in reset, and until the first edge after the synchronised
//                       release, they show the presets, so a run can start in lock
//   code                decoded TDC code of the last cycle (registered)
//   e                   phase error, half-LSB units: 2*(phase - target) + 1, registered
//   slip                the last 64-cycle window of divider counts was off by 2 or more
//   div_window_sum      that window's sum (64 in lock)
//   seq_state           sequencer state (SEQ_* below)
//   band_busy, cal_busy, cal_fail, locked, lock_lost, mon_active, reg_rdata, bias_en
//                       see "Not built yet"
//
// Presets are taken from the inputs continuously while in reset and registered on the first
// rising edge after the synchronised release; hold them stable until then.
//
// Not built yet (outputs tied off here, ports final): the sequencer (reset, bias wait, band
// search, calibration, acquire, lock, re-acquire) reports SEQ_RESET in reset and SEQ_ACQUIRE
// afterwards, since every run now starts from the presets; band search (band_busy = 0);
// DCO-gain calibration (cal_busy = 0, cal_fail = 0; the gains are parameters); lock and loss
// detection (locked = 0, lock_lost = 0); the monitor (mon_active = 0); the register block
// (reg_rdata = 0, writes ignored); bias enable (bias_en = 1: the ring runs from power-up).
//
// Rules for the parts not built yet:
//   band search      after the medium search, if the medium code lies within two codes of
//                    either rail or drift remains, repeat it on the neighbouring coarse code and
//                    keep the result nearer mid-scale (one count in 256 is 0.39%, more than
//                    half the coarse overlap at ss); a target outside every band ends with
//                    cal_fail set and no lock claimed.
//   calibration      each phase drift is formed from all 64 codes of its window (the sum of
//                    the second half less the first), not from the end points; every medium
//                    step is measured this way, up and down, and kept per code; a negative
//                    drift or a Kdco outside 0.5 to 2 times nominal restarts the ring through
//                    bias_en, at most three times, then sets cal_fail.
//   drift in lock    before the medium code reaches a rail, hop to the neighbouring coarse
//                    band with the coarse/medium pair matched in calibration.
module kusari_logic #(
    parameter int TAPS = 16,                   // TDC taps (sixteenths of T0)
    parameter int CODE_BITS = 4,
    parameter int COARSE_BITS = 3,
    parameter int MEDIUM_BITS = 4,
    parameter int TRACK_BITS = 4,
    parameter int FRAC_BITS = 20,              // fraction bits of the tracking word
    parameter int E_BITS = 12,                 // error output, half-LSB units
    parameter int PHASE_BITS = 32,             // unwrapped phase, TDC LSB
    parameter int REG_ADDR_BITS = 6,
    parameter int REG_DATA_BITS = 18,
    parameter int DIV_SUM_BITS = 10,
    parameter int MEDIUM_STEP_TRACK_LSB = 10,  // medium_code step in tracking LSBs (a register later)
    parameter bit HOP_ENABLE = 1'b1            // medium_code hops at the integral's rails
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic [TAPS-1:0]              tdc_q,
    input  logic                         div_clk,
    input  logic [COARSE_BITS-1:0]       preset_coarse,
    input  logic [MEDIUM_BITS-1:0]       preset_medium,
    input  logic [TRACK_BITS+FRAC_BITS-1:0] preset_track_word,
    input  logic [CODE_BITS-1:0]         target,
    input  logic                         loop_enable,
    input  logic                         reg_we,
    input  logic [REG_ADDR_BITS-1:0]     reg_addr,
    input  logic [REG_DATA_BITS-1:0]     reg_wdata,
    output logic [COARSE_BITS-1:0]       coarse_code,
    output logic [MEDIUM_BITS-1:0]       medium_code,
    output logic [TRACK_BITS-1:0]        track_code,
    output logic [CODE_BITS-1:0]         code,
    output logic signed [E_BITS-1:0]     e,
    output logic                         slip,
    output logic [DIV_SUM_BITS-1:0]      div_window_sum,
    output logic [2:0]                   seq_state,
    output logic                         band_busy,
    output logic                         cal_busy,
    output logic                         cal_fail,
    output logic                         locked,
    output logic                         lock_lost,
    output logic                         mon_active,
    output logic [REG_DATA_BITS-1:0]     reg_rdata,
    output logic                         bias_en
);
    localparam int WORD_BITS = TRACK_BITS + FRAC_BITS;
    localparam logic [WORD_BITS-1:0] MEDIUM_STEP_WORD =
        WORD_BITS'(MEDIUM_STEP_TRACK_LSB) << FRAC_BITS;

    typedef enum logic [2:0] {
        SEQ_RESET       = 3'd0,
        SEQ_BIAS_WAIT   = 3'd1,
        SEQ_BAND_SEARCH = 3'd2,
        SEQ_CALIBRATE   = 3'd3,
        SEQ_ACQUIRE     = 3'd4,
        SEQ_LOCK        = 3'd5,
        SEQ_REACQUIRE   = 3'd6
    } seq_state_t;

    logic                         rst_meta_n;     // reset synchroniser, first flop
    logic                         rst_sync_n;     // reset released synchronously to clk
    logic                         preset_pending; // presets not yet registered
    logic [COARSE_BITS-1:0]       coarse_q;
    logic [CODE_BITS-1:0]         code_now;       // combinational decode of the retimed flops
    logic                         code_valid;
    logic signed [E_BITS-1:0]     e_next;
    logic signed [PHASE_BITS-1:0] phase;
    logic                         phase_valid;
    logic [TRACK_BITS-1:0]        lf_track;
    logic [MEDIUM_BITS-1:0]       lf_medium;
    logic [WORD_BITS-1:0]         lf_integral;
    logic                         div_window_done;
    seq_state_t                   seq_state_q;

    // Reset synchroniser: asserts at once, releases on the second rising edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // Presets: shown at the outputs while pending, registered on the first edge after release.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            preset_pending <= 1'b1;
            coarse_q       <= '0;
        end else if (preset_pending) begin
            preset_pending <= 1'b0;
            coarse_q       <= preset_coarse;
        end
    end

    tdc_decode #(.TAPS(TAPS), .CODE_BITS(CODE_BITS)) u_tdc_decode (
        .clk        (clk),
        .rst_n      (rst_sync_n),
        .tdc_q      (tdc_q),
        .code       (code_now),
        .code_valid (code_valid)
    );

    phase_unwrap #(.CODE_BITS(CODE_BITS), .PHASE_BITS(PHASE_BITS), .E_BITS(E_BITS)) u_phase_unwrap (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .code        (code_now),
        .code_valid  (code_valid),
        .target      (target),
        .e_next      (e_next),
        .e           (e),
        .phase       (phase),
        .phase_valid (phase_valid)
    );

    // Registered copy of the decoded code for the outputs.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) code <= '0;
        else if (code_valid) code <= code_now;
    end

    loop_filter #(
        .WORD_INT_BITS (TRACK_BITS),
        .FRAC_BITS     (FRAC_BITS),
        .E_BITS        (E_BITS),
        .MEDIUM_BITS   (MEDIUM_BITS)
    ) u_loop_filter (
        .clk              (clk),
        .rst_n            (rst_sync_n),
        .preset_load      (preset_pending),
        .preset_word      (preset_track_word),
        .preset_medium    (preset_medium),
        .enable           (loop_enable),
        .e_valid          (code_valid),
        .e                (e_next),
        .hop_enable       (HOP_ENABLE),
        .medium_step_word (MEDIUM_STEP_WORD),
        .track_code            (lf_track),
        .medium_code           (lf_medium),
        .integral         (lf_integral)
    );

    div_count #(.SUM_BITS(DIV_SUM_BITS)) u_div_count (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .div_rst_n   (rst_n),
        .div_clk     (div_clk),
        .slip        (slip),
        .window_sum  (div_window_sum),
        .window_done (div_window_done)
    );

    // Sequencer placeholder: reset, then acquire from the presets.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) seq_state_q <= SEQ_RESET;
        else             seq_state_q <= SEQ_ACQUIRE;
    end

    always_comb begin
        coarse_code     = preset_pending ? preset_coarse : coarse_q;
        medium_code     = preset_pending ? preset_medium : lf_medium;
        track_code      = preset_pending ? preset_track_word[WORD_BITS-1:FRAC_BITS] : lf_track;
        seq_state  = seq_state_q;
        band_busy  = 1'b0;
        cal_busy   = 1'b0;
        cal_fail   = 1'b0;
        locked     = 1'b0;
        lock_lost  = 1'b0;
        mon_active = 1'b0;
        reg_rdata  = '0;
        bias_en    = 1'b1;
    end

    // Inputs and results for blocks not built yet (register block, lock detection, monitor).
    logic unused_ok;
    assign unused_ok = &{1'b0, reg_we, reg_addr, reg_wdata, phase, phase_valid, lf_integral,
                         div_window_done};
endmodule
