// ----------------------------------------------------------------------------
// lock_activity.sv   Locked switching activity of the routed logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module lock_activity;
    localparam int  TAPS        = 16;
    localparam real TCK_NS      = 10.0;        // CKREF
    localparam real TQ_NS       = 0.46;        // saff clock-to-output at ss
    localparam real F_LOCK_GHZ  = 3.2;
    localparam real COARSE_STEP = 0.024;       // fraction of f a code
    localparam real MEDIUM_STEP = 0.003;
    localparam real TRACK_STEP  = 0.0003;      // 1.5 x the nominal Kdco
    localparam real CENTRE      = 0.995;       // f at mid codes over F_LOCK_GHZ
    localparam int  LOCK_LIMIT  = 2000;        // cycles from release
    localparam int  SETTLE      = 200;         // locked cycles before the dump
    localparam int  DUMPED      = 1000;        // locked cycles in the dump

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [15:0]        tdc_q = '0;
    logic               div_clk = 1'b0;
    logic [17:0]        reg_rdata;
    logic [2:0]         coarse_code;
    logic [3:0]         medium_code, track_code, code, seq_state;
    logic               bias_en, locked, lock_lost, cal_fail, slip;
    logic               band_busy, cal_busy, mon_active;
    logic signed [11:0] e;
    logic [9:0]         div_window_sum;

    // Presets at the lock codes of a band 0.5% slow, as the transistor benches start.
    kusari_logic dut (
        .clk(clk), .rst_n(rst_n), .tdc_q(tdc_q), .div_clk(div_clk), .preset_start(1'b1),
        .preset_coarse(3'd3), .preset_medium(4'd11), .preset_track_word({4'd7, 20'h80000}),
        .target(4'd8), .reg_we(1'b0), .reg_addr(6'd1), .reg_wdata(18'd0), .reg_rdata(reg_rdata),
        .coarse_code(coarse_code), .medium_code(medium_code), .track_code(track_code),
        .bias_en(bias_en), .locked(locked), .lock_lost(lock_lost), .cal_fail(cal_fail),
        .code(code), .e(e), .slip(slip), .div_window_sum(div_window_sum), .seq_state(seq_state),
        .band_busy(band_busy), .cal_busy(cal_busy), .mon_active(mon_active));

    // ---- behavioural DCO -----------------------------------------------------

    real phase_base = 0.3;                     // DCO cycles at time_base
    real time_base  = 0.0;
    real f_ghz      = 0.0;

    function automatic real dco_freq(input int c, input int m, input int t, input bit on);
        if (!on) return 0.0;
        return F_LOCK_GHZ * CENTRE * (1.0 - COARSE_STEP) ** (c - 3.5) *
               (1.0 - MEDIUM_STEP) ** (m - 7.5) * (1.0 - TRACK_STEP) ** (t - 7.5);
    endfunction

    function automatic real phase_now();
        return phase_base + f_ghz * ($realtime - time_base);
    endfunction

    always @(coarse_code or medium_code or track_code or bias_en) begin
        phase_base = phase_now();
        time_base  = $realtime;
        f_ghz      = dco_freq(coarse_code, medium_code, track_code, bias_en === 1'b1);
    end

    // tap j lags tap 0 by j sixteenths of a period and is high for the first half of its cycle
    always @(posedge clk) begin
        real p;
        logic [15:0] q;
        p = phase_now();
        for (int j = 0; j < TAPS; j++) begin
            real x;
            x = p - j / 16.0;
            q[j] = (x - $floor(x)) < 0.5;
        end
        #(TQ_NS) tdc_q = q;
    end

    // div_clk toggles every sixteen DCO cycles
    real div_next = 16.0;
    initial forever begin
        real wait_ns;
        if (f_ghz <= 0.0) begin
            #1;
        end else begin
            wait_ns = (div_next - phase_now()) / f_ghz;
            if (wait_ns <= 0.002) begin
                div_clk = ~div_clk;
                div_next = div_next + 16.0;
            end else begin
                #(wait_ns);
            end
        end
    end

    always #(TCK_NS / 2) clk = ~clk;

    // ---- run -------------------------------------------------------------------

    string vcd;
    int    cycles;
    int    lost;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) vcd = "lock_activity.vcd";
        repeat (4) @(posedge clk);
        #2 rst_n = 1'b1;
        cycles = 0;
        while (locked !== 1'b1 && cycles < LOCK_LIMIT) begin
            @(posedge clk) #1;
            cycles++;
        end
        if (locked !== 1'b1) begin
            $display("lock_activity: no lock within %0d cycles (state %0d)", LOCK_LIMIT, seq_state);
            $finish;
        end
        $display("lock_activity: locked %0d cycles after release", cycles);
        repeat (SETTLE) @(posedge clk);
        $dumpfile(vcd);
        $dumpvars(2, dut);
        lost = 0;
        repeat (DUMPED) begin
            @(posedge clk) #1;
            if (locked !== 1'b1) lost++;
        end
        $dumpoff;
        $display("lock_activity: %0d cycles dumped, %0d of them unlocked", DUMPED, lost);
        $finish;
    end
endmodule
