// ----------------------------------------------------------------------------
// tb_reset.sv   Unknown output bits through two resets
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_reset;
    localparam real TCK_NS      = 10.0;      // CKREF, 100 MHz
    localparam real TDIV_NS     = 10.0;      // divider output
    localparam real TQ_NS       = 3.0;       // flop outputs settle after the sampling edge
    localparam int  HOLD_CYCLES = 8;         // reset held
    localparam int  RUN_CYCLES  = 1000;      // bias wait and the first band-search counts
    localparam int  TAPS        = 16;

    logic        clk = 1'b0;
    logic        rst_n;                      // unknown at power-up, then asserted
    logic [15:0] tdc_q = '0;
    logic        div_clk = 1'b0;
    logic        preset_start = 1'b0;        // cold start first, presets after the second reset
    logic [17:0] reg_rdata;
    logic [2:0]  coarse_code;
    logic [3:0]  medium_code, track_code, code, seq_state;
    logic        bias_en, locked, lock_lost, cal_fail, slip, band_busy, cal_busy, mon_active;
    logic [11:0] e;
    logic [9:0]  div_window_sum;

    kusari_logic dut (
        .clk(clk), .rst_n(rst_n), .tdc_q(tdc_q), .div_clk(div_clk), .preset_start(preset_start),
        .preset_coarse(3'd4), .preset_medium(4'd8), .preset_track_word({4'd7, 20'h80000}),
        .target(4'd8), .reg_we(1'b0), .reg_addr(6'd0), .reg_wdata(18'd0), .reg_rdata(reg_rdata),
        .coarse_code(coarse_code), .medium_code(medium_code), .track_code(track_code),
        .bias_en(bias_en), .locked(locked), .lock_lost(lock_lost), .cal_fail(cal_fail),
        .code(code), .e(e), .slip(slip), .div_window_sum(div_window_sum), .seq_state(seq_state),
        .band_busy(band_busy), .cal_busy(cal_busy), .mon_active(mon_active));

    // ---- stimulus ----------------------------------------------------------

    always #(TCK_NS / 2) clk = ~clk;

    initial begin
        #(TDIV_NS / 3);                      // divider edges away from CKREF
        forever #(TDIV_NS / 2) div_clk = ~div_clk;
    end

    // TDC pattern, one code every 4 cycles
    int k_tap = 8;
    int cycle = 0;
    always @(posedge clk) begin
        cycle++;
        if (cycle % 4 == 0) k_tap = (k_tap + 1) % TAPS;
        #(TQ_NS);
        for (int j = 0; j < TAPS; j++) tdc_q[j] = 1'b0;
        for (int j = 0; j < TAPS / 2; j++) tdc_q[(k_tap - j + TAPS) % TAPS] = 1'b1;
    end

    // ---- output bits -------------------------------------------------------

    // Every output bit is sampled each nanosecond from the first assertion to the end, and a
    // bit that is ever x or z counts once.
    localparam int N_OUT = 18 + 3 + 4 + 4 + 4 + 4 + 12 + 1 + 10 + 4 + 3;
    logic [N_OUT-1:0] outs;
    assign outs = {reg_rdata, coarse_code, medium_code, track_code, bias_en, locked, lock_lost,
                   cal_fail, code, e, slip, div_window_sum, seq_state, band_busy, cal_busy,
                   mon_active};
    logic [N_OUT-1:0] ever_unknown = '0;
    bit sampling = 1'b0;

    always #1 if (sampling)
        for (int i = 0; i < N_OUT; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) ever_unknown[i] = 1'b1;

    // name of bit i, MSB first in the order of outs
    function automatic string out_name(input int i);
        int b;
        b = i;
        if (b < 1) return "mon_active"; b -= 1;
        if (b < 1) return "cal_busy"; b -= 1;
        if (b < 1) return "band_busy"; b -= 1;
        if (b < 4) return $sformatf("seq_state[%0d]", b); b -= 4;
        if (b < 10) return $sformatf("div_window_sum[%0d]", b); b -= 10;
        if (b < 1) return "slip"; b -= 1;
        if (b < 12) return $sformatf("e[%0d]", b); b -= 12;
        if (b < 4) return $sformatf("code[%0d]", b); b -= 4;
        if (b < 1) return "cal_fail"; b -= 1;
        if (b < 1) return "lock_lost"; b -= 1;
        if (b < 1) return "locked"; b -= 1;
        if (b < 1) return "bias_en"; b -= 1;
        if (b < 4) return $sformatf("track_code[%0d]", b); b -= 4;
        if (b < 4) return $sformatf("medium_code[%0d]", b); b -= 4;
        if (b < 3) return $sformatf("coarse_code[%0d]", b); b -= 3;
        return $sformatf("reg_rdata[%0d]", b);
    endfunction

    // ---- resets and report -------------------------------------------------

    initial begin
        int n;

        // power-up reset, every flop unknown
        #1 rst_n = 1'b0;
        #0.5 sampling = 1'b1;
        repeat (HOLD_CYCLES) @(posedge clk);
        #2 rst_n = 1'b1;                     // release between edges
        repeat (RUN_CYCLES) @(posedge clk);

        // reset mid-run, off the clock edges, then a start from the presets
        #4 rst_n = 1'b0;
        preset_start = 1'b1;
        repeat (HOLD_CYCLES) @(posedge clk);
        #6 rst_n = 1'b1;
        repeat (RUN_CYCLES) @(posedge clk);
        sampling = 1'b0;

        // report
        n = 0;
        for (int i = 0; i < N_OUT; i++) begin
            if (ever_unknown[i]) begin
                n++;
                $display("unknown: %s", out_name(i));
            end
        end
        $display("checked %0d output bits", N_OUT);
        $display("unknown_outputs = %0d", n);
        $finish(0);
    end
endmodule
