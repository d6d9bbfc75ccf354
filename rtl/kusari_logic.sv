// ----------------------------------------------------------------------------
// kusari_logic.sv   PLL logic in the CKREF domain (top)
// ----------------------------------------------------------------------------
module kusari_logic #(
    parameter int KDCO_NOMINAL     = 6711,     // 0.1024 TDC LSB a cycle per tracking LSB, Q2.16
    parameter int KP_RESET         = 61341,    // 0.234, Q0.18
    parameter int KI_RESET         = 188,      // Ki/Kp = 3.07e-3, Q0.18
    parameter int BIAS_WAIT_CYCLES = 200,
    parameter int MON_TOTAL        = 1 << 18   // codes a monitor histogram
) (
    input  logic               clk,                // CKREF from ref_rx
    input  logic               rst_n,              // asynchronous, synchronised inside
    input  logic [15:0]        tdc_q,              // saff outputs in tap order
    input  logic               div_clk,            // div32 output, asynchronous to clk
    input  logic               preset_start,       // start from the presets, reset gains
    input  logic [2:0]         preset_coarse,
    input  logic [3:0]         preset_medium,
    input  logic [23:0]        preset_track_word,  // integer 0..15 in [23:20], fraction [19:0]
    input  logic [3:0]         target,             // TDC code of the lock point
    input  logic               reg_we,
    input  logic [5:0]         reg_addr,
    input  logic [17:0]        reg_wdata,
    output logic [17:0]        reg_rdata,          // word at the previous edge's reg_addr
    output logic [2:0]         coarse_code,        // higher code, lower frequency (all banks)
    output logic [3:0]         medium_code,
    output logic [3:0]         track_code,
    output logic               bias_en,            // low stops the ring
    output logic               locked,
    output logic               lock_lost,          // sticky until the next acquisition
    output logic               cal_fail,           // sticky until reset or a register restart
    output logic [3:0]         code,               // decoded TDC code, registered
    output logic signed [11:0] e,                  // 2*(phase - target) + 1, half LSB
    output logic               slip,               // divider window off by 2 or more
    output logic [9:0]         div_window_sum,     // 64 in lock
    output logic [3:0]         seq_state,
    output logic               band_busy,
    output logic               cal_busy,
    output logic               mon_active
);
    localparam int          LATENCY  = 3;          // sampling edge to bank code
    localparam logic [23:0] WORD_MID = 24'd8 << 20;
    localparam logic [3:0]  LOCK     = 4'd6;       // seq state
    localparam int          H_BITS   = 20;         // coarse hop sums, tracking LSB, Q11.8
    localparam logic signed [H_BITS-1:0] LANDING  = H_BITS'(7 * 256 + 128);  // word 7.5
    localparam logic [23:0]              WORD_TOP = 24'hefffff;              // below 15

    logic               rst_meta_n;
    logic               rst_sync_n;

    // phase detector
    logic [3:0]         decode_code;
    logic               decode_valid;
    logic               phase_valid;
    logic [15:0]        phase;
    logic signed [7:0]  d;

    // loop filter
    logic               lf_load;
    logic [23:0]        lf_load_word;
    logic [3:0]         lf_load_medium;
    logic [2:0]         lf_load_coarse;
    logic [3:0]         lf_track;
    logic [3:0]         lf_medium;
    logic [2:0]         lf_coarse;
    logic [23:0]        integral;
    logic               hop_up;
    logic               hop_down;
    logic [1:0]         hop_quiet;             // medium hops held off
    logic               at_rail;

    // registers
    logic               restart_cmd;
    logic               monitor_cmd;
    logic               dither_ctrl;
    logic               hop_en;
    logic [17:0]        kp;
    logic [17:0]        ki;
    logic [3:0]         mon_offset;
    logic [11:0]        step_up_now;
    logic [11:0]        step_down_now;

    // sequencer
    logic               abort;
    logic               band_start;
    logic               cal_start;
    logic               close;
    logic               lock_enable;
    logic               mon_start;
    logic               load_preset;
    logic               load_band;
    logic               load_offset;
    logic               load_restore;
    logic               phase_clear;
    logic [1:0]         restarts_used;

    // band search and calibration
    logic               band_coarse_done;
    logic               band_done;
    logic               band_fail;
    logic               band_load;
    logic [2:0]         band_load_coarse;
    logic [3:0]         band_load_medium;
    logic [2:0]         band_coarse;
    logic [3:0]         band_medium;
    logic               cal_done;
    logic               cal_restart;
    logic               cal_load;
    logic [23:0]        cal_load_word;
    logic [3:0]         cal_load_medium;
    logic               gain_we;
    logic [17:0]        gain_kdco;
    logic [17:0]        gain_kp;
    logic [17:0]        gain_ki;
    logic               step_we;
    logic               step_down;
    logic [3:0]         step_index;
    logic [11:0]        step_value;
    logic               cal_span_we;
    logic               cal_span_select;
    logic [16:0]        cal_span_value;
    logic [2:0]         cal_load_coarse;

    // coarse hop
    logic [11:0]        step_at;
    logic [16:0]        span_up;
    logic [16:0]        span_down;
    logic               hop_load;
    logic [2:0]         hop_coarse;
    logic [3:0]         hop_medium;
    logic [23:0]        hop_word;

    // checks and monitor
    logic               det_locked;
    logic               div_window_done;
    logic               mon_busy;
    logic               mon_done;
    logic [17:0]        mon_bin [16];
    logic [18:0]        mon_count;
    logic [2:0]         held_coarse;
    logic [3:0]         held_medium;
    logic [23:0]        held_word;
    logic signed [5:0]  offset_sum;
    logic [3:0]         offset_medium;

    // ---- reset synchroniser --------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // ---- phase detector ------------------------------------------------------

    tdc_decode u_tdc_decode (
        .clk        (clk),
        .rst_n      (rst_sync_n),
        .tdc_q      (tdc_q),
        .code       (decode_code),
        .code_valid (decode_valid)
    );

    phase_unwrap u_phase_unwrap (
        .clk        (clk),
        .rst_n      (rst_sync_n),
        .code       (decode_code),
        .code_valid (decode_valid),
        .target     (target),
        .clear      (phase_clear),
        .code_q     (code),
        .valid      (phase_valid),
        .phase      (phase),
        .d          (d),
        .e          (e)
    );

    // ---- loop filter ---------------------------------------------------------

    // Every load comes from the one block that owns the present state, so at most one of
    // these is high in a cycle. A coarse hop gives way to any other load, and one still on its
    // way when the loop opens is dropped.
    always_comb begin
        offset_sum    = $signed({2'b00, lf_medium}) + $signed({{2{mon_offset[3]}}, mon_offset});
        offset_medium = (offset_sum < 0) ? 4'd0 : (offset_sum > 6'sd15) ? 4'd15 : offset_sum[3:0];

        lf_load = load_preset || band_load || cal_load || load_band || load_offset || load_restore ||
                  (hop_load && close);
        if (load_preset) begin
            lf_load_word   = preset_track_word;
            lf_load_medium = preset_medium;
            lf_load_coarse = preset_coarse;
        end else if (band_load) begin
            lf_load_word   = WORD_MID;
            lf_load_medium = band_load_medium;
            lf_load_coarse = band_load_coarse;
        end else if (cal_load) begin
            lf_load_word   = cal_load_word;
            lf_load_medium = cal_load_medium;
            lf_load_coarse = cal_load_coarse;
        end else if (load_offset) begin
            lf_load_word   = integral;
            lf_load_medium = offset_medium;
            lf_load_coarse = lf_coarse;
        end else if (load_restore) begin
            lf_load_word   = held_word;
            lf_load_medium = held_medium;
            lf_load_coarse = held_coarse;
        end else if (load_band) begin
            lf_load_word   = WORD_MID;
            lf_load_medium = band_medium;
            lf_load_coarse = band_coarse;
        end else begin                 // hop_load
            lf_load_word   = hop_word;
            lf_load_medium = hop_medium;
            lf_load_coarse = hop_coarse;
        end
    end

    // codes held over the monitor
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            held_coarse <= '0;
            held_medium <= '0;
            held_word   <= '0;
        end else if (load_offset) begin
            held_coarse <= lf_coarse;
            held_medium <= lf_medium;
            held_word   <= integral;
        end
    end

    loop_filter u_loop_filter (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .load          (lf_load),
        .load_word     (lf_load_word),
        .load_medium   (lf_load_medium),
        .load_coarse   (lf_load_coarse),
        .close         (close),
        .valid         (phase_valid),
        .d             (d),
        .kp            (kp),
        .ki            (ki),
        .dither_en     (dither_ctrl && !mon_active),
        .hop_en        (hop_en && hop_quiet == 2'd0),
        .step_up_now   (step_up_now),
        .step_down_now (step_down_now),
        .track_code    (lf_track),
        .medium_code   (lf_medium),
        .coarse_code   (lf_coarse),
        .integral      (integral),
        .hop_up        (hop_up),
        .hop_down      (hop_down)
    );

    // ---- medium hop spacing ----------------------------------------------------

    // The loop filter takes a medium hop's step from step_up_now and step_down_now, which
    // follow its medium_code output, and that output moves to the new code one edge after the
    // filter's own plan. A second hop decided in between would use the old code's step, and a
    // step as large as the tracking bank can land the word at the other rail at once. So hops
    // are held off for three cycles after every cycle in which the word stands within 1 LSB of
    // a rail. The filter judges the rail without the integral's pending carry, which this
    // output includes, hence the margin.
    assign at_rail = close && hop_en && (integral[23:20] >= 4'd13 || integral[23:20] <= 4'd1);

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            hop_quiet <= '0;
        else if (at_rail && hop_quiet == 2'd0)
            hop_quiet <= 2'd3;
        else if (hop_quiet != 2'd0)
            hop_quiet <= hop_quiet - 1'b1;
    end

    // ---- coarse hop --------------------------------------------------------------

    // At medium 15 with the word at 14 or more, or at medium 0 with the word below 1, the loop
    // filter can move no further, so the neighbouring coarse code is loaded. The landing code j and the word keep
    // the frequency: going up the word moves by L(15) - L(j) - SPAN_UP, going down by
    // SPAN_DOWN - L(j), with L(j) the sum of STEP_UP below j. The walk goes one medium code a
    // time from the rail and stops at the j whose word lands nearest 7.5. It keeps only the
    // distance r from that landing point, so that "reached" is r's sign.
    typedef enum logic [2:0] {
        H_IDLE,
        H_SPAN,
        H_READ,
        H_ADD_LOW,
        H_ADD_HIGH,
        H_DECIDE,
        H_LAND,
        H_LOAD
    } hop_t;

    localparam int                       H_LOW     = 10;   // two-cycle add, first part
    localparam logic signed [H_BITS-1:0] R_MAX     = H_BITS'(8 * 256);
    localparam logic signed [H_BITS-1:0] R_MIN     = -H_BITS'(8 * 256);
    localparam logic signed [H_BITS-1:0] WORD_CEIL = H_BITS'(15 * 256);

    hop_t                       hop_state;
    logic                       hop_going_up;
    logic                       hop_started;       // the span is in r
    logic [3:0]                 hop_index;         // table entry being read
    logic [10:0]                hop_half_step;
    logic [H_BITS-1:0]          hop_addend;        // inverted when subtracted
    logic                       hop_carry;
    logic signed [H_BITS-1:0]   hop_r;             // landing word less 7.5, at hop_medium
    logic signed [H_BITS-1:0]   hop_r_next;        // one code further from the rail
    logic signed [H_BITS-1:0]   hop_high;          // landing word, Q4.8
    logic                       hop_trigger_up;
    logic                       hop_trigger_down;
    logic                       hop_reached;
    logic                       hop_nearer;        // r_next nearer 0 than r

    always_comb begin
        hop_trigger_up   = close && hop_en && lf_medium == 4'd15 && integral[23:20] >= 4'd14 &&
                           lf_coarse != 3'd7;
        hop_trigger_down = close && hop_en && lf_medium == 4'd0 && integral[23:20] == 4'd0 &&
                           lf_coarse != 3'd0;

        // Past 0, r_next is nearer than r when it is within half the step of 0.
        hop_reached = hop_going_up ? !hop_r_next[H_BITS-1] : hop_r_next[H_BITS-1];
        if (hop_going_up)
            hop_nearer = hop_r_next[H_BITS-1:11] == '0 && hop_r_next[10:0] < hop_half_step;
        else
            hop_nearer = ~hop_r_next[H_BITS-1:11] == '0 && ~hop_r_next[10:0] < hop_half_step;
    end

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            hop_state    <= H_IDLE;
            hop_going_up <= 1'b0;
            hop_started  <= 1'b0;
            hop_index    <= '0;
            hop_half_step <= '0;
            hop_addend   <= '0;
            hop_carry    <= 1'b0;
            hop_r        <= '0;
            hop_r_next   <= '0;
            hop_high     <= '0;
            hop_load     <= 1'b0;
            hop_coarse   <= '0;
            hop_medium   <= '0;
            hop_word     <= '0;
        end else if (!close || monitor_cmd) begin
            hop_state <= H_IDLE;
            hop_load  <= 1'b0;
        end else begin
            hop_load <= 1'b0;
            case (hop_state)
                H_IDLE: begin
                    hop_r       <= H_BITS'(integral[23:12]) - LANDING;
                    hop_started <= 1'b0;
                    if (hop_trigger_up) begin
                        hop_going_up <= 1'b1;
                        hop_coarse   <= lf_coarse + 3'd1;
                        hop_medium   <= 4'd15;
                        hop_index    <= 4'd14;
                        hop_addend   <= ~H_BITS'(span_up);
                        hop_state    <= H_SPAN;
                    end else if (hop_trigger_down) begin
                        hop_going_up <= 1'b0;
                        hop_coarse   <= lf_coarse - 3'd1;
                        hop_medium   <= 4'd0;
                        hop_index    <= 4'd0;
                        hop_addend   <= H_BITS'(span_down);
                        hop_state    <= H_SPAN;
                    end
                end

                // r starts as the word less 7.5, less SPAN_UP or plus SPAN_DOWN
                H_SPAN: begin
                    hop_carry <= hop_going_up;
                    hop_state <= H_ADD_LOW;
                end

                H_READ: begin
                    hop_half_step <= step_at[11:1];
                    hop_addend <= hop_going_up ? H_BITS'(step_at) : ~H_BITS'(step_at);
                    hop_carry  <= !hop_going_up;
                    hop_state  <= H_ADD_LOW;
                end

                H_ADD_LOW: begin
                    {hop_carry, hop_r_next[H_LOW-1:0]} <= {1'b0, hop_r[H_LOW-1:0]} +
                                                          {1'b0, hop_addend[H_LOW-1:0]} +
                                                          (H_LOW+1)'(hop_carry);
                    hop_state <= H_ADD_HIGH;
                end

                H_ADD_HIGH: begin
                    hop_r_next[H_BITS-1:H_LOW] <= hop_r[H_BITS-1:H_LOW] +
                                                  hop_addend[H_BITS-1:H_LOW] +
                                                  (H_BITS-H_LOW)'(hop_carry);
                    if (hop_started) hop_state <= H_DECIDE;
                    else             hop_state <= H_READ;
                    if (!hop_started) begin
                        hop_started <= 1'b1;
                        hop_r       <= {hop_r[H_BITS-1:H_LOW] + hop_addend[H_BITS-1:H_LOW] +
                                        (H_BITS-H_LOW)'(hop_carry), hop_r_next[H_LOW-1:0]};
                    end
                end

                // Past 0 the nearer of the two codes is kept. Short of it, the walk goes on
                // until the far rail.
                H_DECIDE: begin
                    if (hop_reached) begin
                        if (hop_nearer) begin
                            hop_r      <= hop_r_next;
                            hop_medium <= hop_going_up ? hop_medium - 4'd1 : hop_medium + 4'd1;
                        end
                        hop_state <= H_LAND;
                    end else begin
                        hop_r      <= hop_r_next;
                        hop_medium <= hop_going_up ? hop_medium - 4'd1 : hop_medium + 4'd1;
                        if (hop_going_up ? hop_index == 4'd0 : hop_index == 4'd14) begin
                            hop_state <= H_LAND;
                        end else begin
                            hop_index <= hop_going_up ? hop_index - 4'd1 : hop_index + 4'd1;
                            hop_state <= H_READ;
                        end
                    end
                end

                // A walk that ends at the far rail can leave r large, and the word is clamped.
                H_LAND: begin
                    hop_high <= (hop_r > R_MAX) ? R_MAX + LANDING :
                                (hop_r < R_MIN) ? R_MIN + LANDING : LANDING + hop_r;
                    if (hop_going_up ? hop_trigger_up : hop_trigger_down) hop_state <= H_LOAD;
                    else                                                  hop_state <= H_IDLE;
                end

                // The word's fraction below 1/256 LSB is kept from the present integral.
                H_LOAD: begin
                    hop_load  <= 1'b1;
                    hop_word  <= (hop_high < 0) ? 24'd0 :
                                 (hop_high >= WORD_CEIL) ? WORD_TOP
                                                                 : {hop_high[11:0], integral[11:0]};
                    hop_state <= H_IDLE;
                end

                default: hop_state <= H_IDLE;
            endcase
        end
    end

    // The bank codes show the presets until they are registered, so a run can start in lock.
    assign coarse_code = load_preset ? preset_coarse : lf_coarse;
    assign medium_code = load_preset ? preset_medium : lf_medium;
    assign track_code  = load_preset ? preset_track_word[23:20] : lf_track;

    // ---- checks --------------------------------------------------------------

    div_count u_div_count (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .div_rst_n   (rst_n),
        .div_clk     (div_clk),
        .slip        (slip),
        .window_sum  (div_window_sum),
        .window_done (div_window_done)
    );

    lock_det u_lock_det (
        .clk       (clk),
        .rst_n     (rst_sync_n),
        .enable    (lock_enable),
        .valid     (phase_valid),
        .e         (e),
        .slip      (slip),
        .locked    (det_locked),
        .lock_lost (lock_lost)
    );

    monitor #(.TOTAL(MON_TOTAL)) u_monitor (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .start (mon_start),
        .valid (phase_valid),
        .code  (code),
        .busy  (mon_busy),
        .done  (mon_done),
        .bin   (mon_bin),
        .count (mon_count)
    );

    // ---- sequencer -----------------------------------------------------------

    seq #(.BIAS_WAIT_CYCLES(BIAS_WAIT_CYCLES), .SETTLE_CYCLES(LATENCY + 1)) u_seq (
        .clk              (clk),
        .rst_n            (rst_sync_n),
        .preset_start     (preset_start),
        .restart_cmd      (restart_cmd),
        .monitor_cmd      (monitor_cmd),
        .band_coarse_done (band_coarse_done),
        .band_done        (band_done),
        .band_fail        (band_fail),
        .cal_done         (cal_done),
        .cal_restart      (cal_restart),
        .det_locked       (det_locked),
        .mon_done         (mon_done),
        .state            (seq_state),
        .abort            (abort),
        .bias_en          (bias_en),
        .band_start       (band_start),
        .cal_start        (cal_start),
        .close            (close),
        .lock_enable      (lock_enable),
        .mon_start        (mon_start),
        .mon_active       (mon_active),
        .load_preset      (load_preset),
        .load_band        (load_band),
        .load_offset      (load_offset),
        .load_restore     (load_restore),
        .phase_clear      (phase_clear),
        .restarts_used    (restarts_used),
        .cal_fail         (cal_fail)
    );

    assign locked = seq_state == LOCK;

    // ---- band search and calibration -----------------------------------------

    band_search #(.LATENCY(LATENCY)) u_band_search (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .start         (band_start),
        .abort         (abort),
        .window_sum    (div_window_sum),
        .window_done   (div_window_done),
        .phase         (phase),
        .busy          (band_busy),
        .coarse_done   (band_coarse_done),
        .done          (band_done),
        .fail          (band_fail),
        .load          (band_load),
        .load_coarse   (band_load_coarse),
        .load_medium   (band_load_medium),
        .result_coarse (band_coarse),
        .result_medium (band_medium)
    );

    kdco_cal #(
        .KDCO_NOMINAL (KDCO_NOMINAL),
        .KP_RESET     (KP_RESET),
        .KI_RESET     (KI_RESET),
        .LATENCY      (LATENCY)
    ) u_kdco_cal (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .start       (cal_start),
        .abort       (abort),
        .band_coarse (band_coarse),
        .band_medium (band_medium),
        .phase       (phase),
        .busy        (cal_busy),
        .done        (cal_done),
        .restart     (cal_restart),
        .load        (cal_load),
        .load_word   (cal_load_word),
        .load_medium (cal_load_medium),
        .load_coarse (cal_load_coarse),
        .gain_we     (gain_we),
        .gain_kdco   (gain_kdco),
        .gain_kp     (gain_kp),
        .gain_ki     (gain_ki),
        .step_we     (step_we),
        .step_down   (step_down),
        .step_index  (step_index),
        .step_value  (step_value),
        .span_we     (cal_span_we),
        .span_select (cal_span_select),
        .span_value  (cal_span_value)
    );

    // ---- registers -------------------------------------------------------------

    regs #(.KP_RESET(KP_RESET), .KI_RESET(KI_RESET)) u_regs (
        .clk           (clk),
        .rst_n         (rst_sync_n),
        .reg_we        (reg_we),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .seq_state     (seq_state),
        .locked        (locked),
        .lock_lost     (lock_lost),
        .cal_fail      (cal_fail),
        .restarts_used (restarts_used),
        .coarse_code   (coarse_code),
        .medium_code   (medium_code),
        .track_code    (track_code),
        .mon_done      (mon_done),
        .mon_bin       (mon_bin),
        .mon_count     (mon_count),
        .gain_we       (gain_we),
        .gain_kdco     (gain_kdco),
        .gain_kp       (gain_kp),
        .gain_ki       (gain_ki),
        .step_we       (step_we),
        .step_down     (step_down),
        .step_index    (step_index),
        .step_value    (step_value),
        .span_we       (cal_span_we),
        .span_select   (cal_span_select),
        .span_value    (cal_span_value),
        .step_at_index (hop_index),
        .restart       (restart_cmd),
        .monitor_start (monitor_cmd),
        .dither_en     (dither_ctrl),
        .hop_en        (hop_en),
        .kp            (kp),
        .ki            (ki),
        .mon_offset    (mon_offset),
        .step_up_now   (step_up_now),
        .step_down_now (step_down_now),
        .step_at       (step_at),
        .span_up       (span_up),
        .span_down     (span_down)
    );

    // results kept for observation only
    logic unused_ok;
    assign unused_ok = &{1'b0, hop_up, hop_down, mon_busy};
endmodule
