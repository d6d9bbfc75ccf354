// ----------------------------------------------------------------------------
// kusari_logic.sv   PLL logic in the CKREF domain (top)
// ----------------------------------------------------------------------------
module kusari_logic #(
    parameter int TAPS                  = 16,     // TDC taps, sixteenths of T0
    parameter int CODE_BITS             = 4,
    parameter int COARSE_BITS           = 3,
    parameter int MEDIUM_BITS           = 4,
    parameter int TRACK_BITS            = 4,
    parameter int FRAC_BITS             = 20,     // tracking word fraction
    parameter int E_BITS                = 12,     // error, half-LSB units
    parameter int PHASE_BITS            = 32,     // unwrapped phase, TDC LSB
    parameter int REG_ADDR_BITS         = 6,
    parameter int REG_DATA_BITS         = 18,
    parameter int DIV_SUM_BITS          = 10,
    parameter int MEDIUM_STEP_TRACK_LSB = 10,     // medium step in tracking LSBs
    parameter bit HOP_ENABLE            = 1'b1    // medium hops at the integral's rails
) (
    input  logic                            clk,               // CKREF from ref_rx
    input  logic                            rst_n,             // asynchronous, synchronised inside
    input  logic [TAPS-1:0]                 tdc_q,             // tap order
    input  logic                            div_clk,           // asynchronous to clk
    input  logic [COARSE_BITS-1:0]          preset_coarse,
    input  logic [MEDIUM_BITS-1:0]          preset_medium,
    input  logic [TRACK_BITS+FRAC_BITS-1:0] preset_track_word, // integer 0..15, then fraction
    input  logic [CODE_BITS-1:0]            target,            // frame of the first code
    input  logic                            loop_enable,       // low holds the word at the integral
    input  logic                            reg_we,            // register port, not decoded yet
    input  logic [REG_ADDR_BITS-1:0]        reg_addr,
    input  logic [REG_DATA_BITS-1:0]        reg_wdata,
    output logic [COARSE_BITS-1:0]          coarse_code,
    output logic [MEDIUM_BITS-1:0]          medium_code,       // "medium" is a Verilog keyword
    output logic [TRACK_BITS-1:0]           track_code,
    output logic [CODE_BITS-1:0]            code,              // decoded TDC code, registered
    output logic signed [E_BITS-1:0]        e,                 // 2*(phase - target) + 1
    output logic                            slip,              // divider window off by 2 or more
    output logic [DIV_SUM_BITS-1:0]         div_window_sum,    // 64 in lock
    output logic [2:0]                      seq_state,
    output logic                            band_busy,
    output logic                            cal_busy,
    output logic                            cal_fail,
    output logic                            locked,
    output logic                            lock_lost,
    output logic                            mon_active,
    output logic [REG_DATA_BITS-1:0]        reg_rdata,
    output logic                            bias_en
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

    logic                         rst_meta_n;
    logic                         rst_sync_n;
    logic                         preset_pending;  // presets not yet registered
    logic [COARSE_BITS-1:0]       coarse_q;
    logic [CODE_BITS-1:0]         code_now;        // combinational decode
    logic                         code_valid;
    logic signed [E_BITS-1:0]     e_next;
    logic signed [PHASE_BITS-1:0] phase;
    logic                         phase_valid;
    logic [TRACK_BITS-1:0]        lf_track;
    logic [MEDIUM_BITS-1:0]       lf_medium;
    logic [WORD_BITS-1:0]         lf_integral;
    logic                         div_window_done;
    seq_state_t                   seq_state_q;

    // ---- reset and presets -------------------------------------------------

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // Presets are taken from the inputs for as long as reset lasts and are registered on the
    // first rising edge after the synchronised release. They must be held stable until then.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            preset_pending <= 1'b1;
            coarse_q       <= '0;
        end else if (preset_pending) begin
            preset_pending <= 1'b0;
            coarse_q       <= preset_coarse;
        end
    end

    // ---- phase detector ----------------------------------------------------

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

    // registered code
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) code <= '0;
        else if (code_valid) code <= code_now;
    end

    // ---- loop filter -------------------------------------------------------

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
        .track_code       (lf_track),
        .medium_code      (lf_medium),
        .integral         (lf_integral)
    );

    // ---- divider check -----------------------------------------------------

    div_count #(.SUM_BITS(DIV_SUM_BITS)) u_div_count (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .div_rst_n   (rst_n),
        .div_clk     (div_clk),
        .slip        (slip),
        .window_sum  (div_window_sum),
        .window_done (div_window_done)
    );

    // ---- outputs and placeholders ------------------------------------------

    // The sequencer, band search, calibration, lock detection, monitor and register block are
    // not built. The sequencer goes straight to SEQ_ACQUIRE because every run starts from the
    // presets.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) seq_state_q <= SEQ_RESET;
        else             seq_state_q <= SEQ_ACQUIRE;
    end

    // The bank codes show the presets until they are registered, so a run can start in lock.
    always_comb begin
        coarse_code = preset_pending ? preset_coarse : coarse_q;
        medium_code = preset_pending ? preset_medium : lf_medium;
        track_code  = preset_pending ? preset_track_word[WORD_BITS-1:FRAC_BITS] : lf_track;
        seq_state   = seq_state_q;
        band_busy   = 1'b0;
        cal_busy    = 1'b0;
        cal_fail    = 1'b0;
        locked      = 1'b0;
        lock_lost   = 1'b0;
        mon_active  = 1'b0;
        reg_rdata   = '0;
        bias_en     = 1'b1;
    end

    // inputs and results for blocks not built
    logic unused_ok;
    assign unused_ok = &{1'b0, reg_we, reg_addr, reg_wdata, phase, phase_valid, lf_integral,
                         div_window_done};
endmodule
