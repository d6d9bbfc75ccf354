// ----------------------------------------------------------------------------
// tb_kusari_logic.sv   Unit test of the logic top
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_kusari_logic;
    localparam int  TAPS      = 16;
    localparam real TCK_NS    = 10.0;        // CKREF
    localparam real TQ_NS     = 3.0;         // flop outputs settle after the sampling edge
    localparam int  FRAC_BITS = 20;

    logic               clk = 1'b0;
    logic               rst_n;
    logic [15:0]        tdc_q = '0;
    logic               div_clk = 1'b0;
    logic [2:0]         preset_coarse = 3'd5;
    logic [3:0]         preset_medium = 4'd9;
    logic [23:0]        preset_track_word = {4'd6, 20'h80000};
    logic [3:0]         target = 4'd8;
    logic               loop_enable = 1'b0;
    logic [2:0]         coarse_code;
    logic [3:0]         medium_code, track_code, code;
    logic signed [11:0] e;
    logic               slip, band_busy, cal_busy, cal_fail, locked, lock_lost, mon_active, bias_en;
    logic [9:0]         div_window_sum;
    logic [2:0]         seq_state;
    logic [17:0]        reg_rdata;

    `include "check.svh"

    kusari_logic dut (
        .clk(clk), .rst_n(rst_n), .tdc_q(tdc_q), .div_clk(div_clk),
        .preset_coarse(preset_coarse), .preset_medium(preset_medium),
        .preset_track_word(preset_track_word), .target(target), .loop_enable(loop_enable),
        .reg_we(1'b0), .reg_addr(6'd0), .reg_wdata(18'd0),
        .coarse_code(coarse_code), .medium_code(medium_code), .track_code(track_code),
        .code(code), .e(e), .slip(slip), .div_window_sum(div_window_sum), .seq_state(seq_state),
        .band_busy(band_busy), .cal_busy(cal_busy), .cal_fail(cal_fail), .locked(locked),
        .lock_lost(lock_lost), .mon_active(mon_active), .reg_rdata(reg_rdata), .bias_en(bias_en));

    // ---- stimulus ----------------------------------------------------------

    always #(TCK_NS / 2) clk = ~clk;         // rising edges at 5, 15, 25 ... ns
    always #(TCK_NS / 2) div_clk = ~div_clk;

    // ideal pattern for code k
    function automatic logic [TAPS-1:0] ideal(input int k);
        logic [TAPS-1:0] p;
        p = '0;
        for (int j = 0; j < TAPS / 2; j++) p[(k - j + TAPS) % TAPS] = 1'b1;
        return p;
    endfunction

    // sample at a rising edge, settle TQ_NS later
    task automatic sample_code(input int k);
        @(posedge clk);
        #(TQ_NS) tdc_q = ideal(k);
    endtask

    // ---- cases -------------------------------------------------------------

    initial begin
        int track_before;

        // in reset
        rst_n = 1'b0;
        tdc_q = ideal(8);
        #2;
        check(coarse_code === 3'd5 && medium_code === 4'd9 && track_code === 4'd6,
              "presets at the outputs in reset, before any clock");
        check(all_known({code, e, slip, seq_state, band_busy, cal_busy, cal_fail, locked,
                           lock_lost, mon_active, reg_rdata, bias_en}),
              $sformatf("no unknown output in reset: %b %b %b %b %b", code, e, slip, seq_state, reg_rdata));
        check(seq_state === 3'd0 && bias_en === 1'b1 && reg_rdata === '0, "placeholders in reset");
        repeat (3) @(posedge clk);

        // release between edges, presets on the third edge
        #2 rst_n = 1'b1;
        preset_coarse = 3'd5;
        repeat (3) @(posedge clk);
        #1;
        check(coarse_code === 3'd5 && medium_code === 4'd9 && track_code === 4'd6,
              $sformatf("presets registered: %0d %0d %0d", coarse_code, medium_code, track_code));
        check(code === 4'd8 && e === 12'sd1, $sformatf("first code 8 = target: code %0d, e %0d", code, e));

        // presets changed after release
        preset_coarse = 3'd1; preset_medium = 4'd2; preset_track_word = '0;
        @(posedge clk) #1;
        check(coarse_code === 3'd5 && medium_code === 4'd9, "presets ignored after release");
        check(seq_state === 3'd4, "sequencer placeholder: acquire after reset");

        // latency, sampled at edge n and shown at edge n+1
        sample_code(10);
        #1 check(code === 4'd8, "new pattern not visible before the next edge");
        @(posedge clk) #0.1;
        check(code === 4'd10 && e === 12'sd5,
              $sformatf("one reference cycle later: code %0d e %0d (expected 10, 5)", code, e));

        // unwrap across the wrap, 10 15 4 to phase 20
        sample_code(15);
        sample_code(4);
        @(posedge clk) #0.1;
        check(e === 12'sd25, $sformatf("unwrapped across the wrap: e %0d, expected 25", e));

        // loop sign, DCO ahead
        track_before = track_code;
        loop_enable = 1'b1;
        @(posedge clk) #0.1;
        check(track_code > track_before,
              $sformatf("e = +25: tracking code %0d -> %0d rises", track_before, track_code));

        // loop sign, DCO behind
        sample_code(0);
        sample_code(12);
        sample_code(6);                       // steps -4, -4, -6 to phase 6
        @(posedge clk) #0.1;
        check(e < 0, $sformatf("DCO behind the target: e %0d negative", e));
        repeat (3) @(posedge clk);
        #0.1 check(track_code < 4'd8, $sformatf("e < 0 lowers the tracking code: %0d", track_code));
        check(all_known({coarse_code, medium_code, track_code, code, e, slip}), $sformatf("no unknown outputs: %b %b %b %b %b %b", coarse_code, medium_code, track_code, code, e, slip));

        // second reset, new presets at once
        preset_coarse = 3'd2; preset_medium = 4'd3; preset_track_word = {4'd11, 20'h0};
        rst_n = 1'b0;
        #0.1 check(coarse_code === 3'd2 && medium_code === 4'd3 && track_code === 4'd11,
                   "a second reset shows the new presets at once");

        finish_test;
    end
endmodule
