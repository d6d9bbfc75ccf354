// ----------------------------------------------------------------------------
// tb_kusari_logic.sv   Logic top around a behavioural DCO
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_kusari_logic;
    localparam int  TAPS         = 16;
    localparam real TCK_NS       = 10.0;       // CKREF
    localparam real TQ_NS        = 3.0;        // saff outputs settle after the sampling edge
    localparam real F_LOCK_GHZ   = 3.2;
    localparam real COARSE_STEP  = 0.024;      // fraction of f a code
    localparam real MEDIUM_STEP  = 0.003;
    localparam int  COLD_CYCLES  = 5000;       // 50 us at 100 MHz
    localparam int  MON_TOTAL    = 1 << 12;    // short histogram, the full one is 2^18

    // register addresses
    localparam logic [5:0] CONTROL    = 6'h00;
    localparam logic [5:0] STATUS     = 6'h01;
    localparam logic [5:0] CODES      = 6'h02;
    localparam logic [5:0] KDCO       = 6'h03;
    localparam logic [5:0] KP         = 6'h04;
    localparam logic [5:0] KI         = 6'h05;
    localparam logic [5:0] MON_OFFSET = 6'h06;
    localparam logic [5:0] MON_COUNT  = 6'h07;
    localparam logic [5:0] SPAN_UP    = 6'h08;
    localparam logic [5:0] SPAN_DOWN  = 6'h09;
    localparam logic [5:0] STEP_UP    = 6'h10;
    localparam logic [5:0] STEP_DOWN  = 6'h20;
    localparam logic [5:0] MON_BIN    = 6'h30;

    // seq states
    localparam logic [3:0] S_BIAS_WAIT = 4'd1;
    localparam logic [3:0] S_ACQUIRE   = 4'd5;
    localparam logic [3:0] S_LOCK      = 4'd6;
    localparam logic [3:0] S_MONITOR   = 4'd7;
    localparam logic [3:0] S_FAIL      = 4'd8;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [15:0]        tdc_q = '0;
    logic               div_clk = 1'b0;
    logic               preset_start = 1'b0;
    logic [2:0]         preset_coarse = 3'd3;
    logic [3:0]         preset_medium = 4'd8;
    logic [23:0]        preset_track_word = {4'd8, 20'h0};
    logic [3:0]         target = 4'd8;
    logic               reg_we = 1'b0;
    logic [5:0]         reg_addr = '0;
    logic [17:0]        reg_wdata = '0;
    logic [17:0]        reg_rdata;
    logic [2:0]         coarse_code;
    logic [3:0]         medium_code, track_code, code;
    logic               bias_en, locked, lock_lost, cal_fail, slip;
    logic               band_busy, cal_busy, mon_active;
    logic signed [11:0] e;
    logic [9:0]         div_window_sum;
    logic [3:0]         seq_state;

    `include "check.svh"

    kusari_logic #(.MON_TOTAL(MON_TOTAL)) dut (
        .clk(clk), .rst_n(rst_n), .tdc_q(tdc_q), .div_clk(div_clk), .preset_start(preset_start),
        .preset_coarse(preset_coarse), .preset_medium(preset_medium),
        .preset_track_word(preset_track_word), .target(target),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .coarse_code(coarse_code), .medium_code(medium_code), .track_code(track_code),
        .bias_en(bias_en), .locked(locked), .lock_lost(lock_lost), .cal_fail(cal_fail),
        .code(code), .e(e), .slip(slip), .div_window_sum(div_window_sum), .seq_state(seq_state),
        .band_busy(band_busy), .cal_busy(cal_busy), .mon_active(mon_active));

    // ---- behavioural DCO -----------------------------------------------------

    // Frequency falls by a fixed ratio with every code of a bank, so the steps of a bank are
    // equal in tracking LSB. The band centre, the tracking step and the direction of rotation
    // are set by each case.
    real centre     = 1.0;                     // f at mid codes over F_LOCK_GHZ
    real track_step = 0.0003;                  // 0.1536 TDC LSB a cycle per code, 1.5 x nominal
    bit  backwards  = 1'b0;
    real phase_base = 0.3;                     // DCO cycles at time_base
    real time_base  = 0.0;
    real f_ghz      = 0.0;
    real drift      = 0.0;                     // fraction of f, moved by drift_rate a cycle
    real drift_rate = 0.0;
    bit  acquire_inverted = 1'b0;              // tracking bank backwards in ACQUIRE only

    function automatic real dco_freq(input int c, input int m, input int t, input bit on);
        real track_sign;
        if (!on) return 0.0;
        track_sign = (acquire_inverted && seq_state == S_ACQUIRE) ? -1.0 : 1.0;
        return F_LOCK_GHZ * centre * (1.0 + drift) * (1.0 - COARSE_STEP) ** (c - 3.5) *
               (1.0 - MEDIUM_STEP) ** (m - 7.5) * (1.0 - track_sign * track_step) ** (t - 7.5);
    endfunction

    function automatic real phase_now();
        return phase_base + f_ghz * ($realtime - time_base);
    endfunction

    // the banks follow their codes at once
    always @(coarse_code or medium_code or track_code or bias_en or seq_state) begin
        phase_base = phase_now();
        time_base  = $realtime;
        f_ghz      = dco_freq(coarse_code, medium_code, track_code, bias_en === 1'b1);
    end

    always @(posedge clk) if (drift_rate != 0.0) begin
        drift      = drift + drift_rate;
        phase_base = phase_now();
        time_base  = $realtime;
        f_ghz      = dco_freq(coarse_code, medium_code, track_code, bias_en === 1'b1);
    end

    // Tap j lags tap 0 by j sixteenths of a period and is high for the first half of its own
    // cycle. A ring turning backwards reverses the lag.
    always @(posedge clk) begin
        real p;
        logic [15:0] q;
        p = phase_now();
        for (int j = 0; j < TAPS; j++) begin
            real x;
            x = backwards ? p + j / 16.0 : p - j / 16.0;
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

    // ---- tasks -----------------------------------------------------------------

    task automatic reset_dut(input bit from_presets);
        rst_n = 1'b0;
        preset_start = from_presets;
        repeat (4) @(posedge clk);
        #2 rst_n = 1'b1;
    endtask

    task automatic read_reg(input logic [5:0] addr, output logic [17:0] data);
        @(negedge clk) reg_addr = addr;
        @(posedge clk) #1 data = reg_rdata;
    endtask

    task automatic write_reg(input logic [5:0] addr, input logic [17:0] data);
        @(negedge clk) begin
            reg_we = 1'b1;
            reg_addr = addr;
            reg_wdata = data;
        end
        @(negedge clk) reg_we = 1'b0;
    endtask

    // cycles until locked, or -1
    task automatic wait_lock(input int max_cycles, output int cycles);
        cycles = -1;
        for (int n = 0; n < max_cycles; n++) begin
            @(posedge clk) #1;
            if (locked === 1'b1) begin
                cycles = n + 1;
                return;
            end
        end
    endtask

    // cycles until the state is reached, or -1
    task automatic wait_state(input logic [3:0] s, input int max_cycles, output int cycles);
        cycles = -1;
        for (int n = 0; n < max_cycles; n++) begin
            @(posedge clk) #1;
            if (seq_state === s) begin
                cycles = n + 1;
                return;
            end
        end
    endtask

    // frequency error at the present coarse and medium codes, tracking bank at mid-scale
    function automatic real band_error();
        return dco_freq(coarse_code, medium_code, 7, 1'b1) / F_LOCK_GHZ - 1.0;
    endfunction

    // state changes of the cold start, in cycles from the release
    bit  trace_states = 1'b0;
    int  release_cycle = 0;
    int  cycle = 0;
    always @(posedge clk) cycle++;
    always @(seq_state) if (trace_states)
        $display("cold start: state %0d at cycle %0d", seq_state, cycle - release_cycle);

    // the loop is closed exactly in ACQUIRE and LOCK
    int close_wrong = 0;
    always @(negedge clk) if (rst_n && dut.close !== (seq_state == S_ACQUIRE || seq_state == S_LOCK))
        close_wrong++;

    // restarts seen as bias_en falling, and the cycles it stays low
    int bias_drops = 0;
    int bias_low_cycles = 0;
    int bias_low_wrong = 0;
    always @(negedge bias_en) if (rst_n) bias_drops++;
    always @(posedge clk) begin
        if (rst_n && bias_en === 1'b0) begin
            bias_low_cycles++;
        end else if (bias_low_cycles != 0) begin
            if (bias_low_cycles != 20) bias_low_wrong++;
            bias_low_cycles = 0;
        end
    end

    // ---- cases -----------------------------------------------------------------

    initial begin
        int          cycles;
        logic [17:0] r;
        logic [17:0] kp_read;
        int          held_medium;
        real         kdco_true;

        // ---- cold start to lock ------------------------------------------------

        // Band centre 1.3% fast and a tracking bank 25% stronger than nominal, so the gains
        // must come out 0.8 times their reset values.
        centre = 1.013;
        track_step = 0.000375;
        kdco_true = track_step * F_LOCK_GHZ * TCK_NS * TAPS;   // at the band codes
        reset_dut(1'b0);
        release_cycle = cycle;
        trace_states = 1'b1;
        #1 check(bias_en === 1'b1 && seq_state === 4'd0, "cold start: ring on, state RESET at release");
        wait_state(S_BIAS_WAIT, 10, cycles);
        check(cycles > 0, "cold start: BIAS_WAIT after reset");
        wait_state(4'd2, 300, cycles);
        check(cycles == 200, $sformatf("cold start: BIAS_WAIT lasts 200 cycles (%0d)", cycles));
        wait_lock(COLD_CYCLES, cycles);
        cycles = cycle - release_cycle;
        check(locked && cycles <= COLD_CYCLES,
              $sformatf("cold start: locked within %0d cycles (%0d)", COLD_CYCLES, cycles));
        $display("cold start: locked %0d cycles after release, coarse %0d medium %0d track %0d",
                 cycles, coarse_code, medium_code, track_code);
        check(coarse_code === 3'd4, $sformatf("cold start: coarse 4 (%0d)", coarse_code));
        check(medium_code >= 4'd2 && medium_code <= 4'd13,
              $sformatf("cold start: medium code %0d clear of the rails", medium_code));
        check(band_error() < 0.003 && band_error() > -0.003,
              $sformatf("cold start: bands within 0.3%% of the lock frequency (%.4f%%)",
                        100.0 * band_error()));
        check(seq_state === S_LOCK && !cal_fail && !lock_lost, "cold start: LOCK, no failure");
        trace_states = 1'b0;

        read_reg(KDCO, r);
        check(r > 18'(int'(0.98 * kdco_true * 65536.0)) && r < 18'(int'(1.02 * kdco_true * 65536.0)),
              $sformatf("KDCO %0d within 2%% of %0d", r, int'(kdco_true * 65536.0)));
        read_reg(KP, kp_read);
        check(kp_read > 18'(int'(0.98 * 61341 * 0.1024 / kdco_true)) &&
              kp_read < 18'(int'(1.02 * 61341 * 0.1024 / kdco_true)),
              $sformatf("KP %0d scaled by nominal over measured (%0d)", kp_read,
                        int'(61341 * 0.1024 / kdco_true)));
        $display("cold start: KDCO %0d, KP %0d", r, kp_read);
        read_reg(KI, r);
        check(r > 18'(int'(0.97 * 188 * 0.1024 / kdco_true)) &&
              r < 18'(int'(1.03 * 188 * 0.1024 / kdco_true)),
              $sformatf("KI %0d scaled alike (%0d)", r, int'(188 * 0.1024 / kdco_true)));

        // A medium step is MEDIUM_STEP / track_step = 8 tracking LSB, 2048 in Q4.8.
        read_reg(STEP_UP + 6'(medium_code), r);
        check(r > 18'd1966 && r < 18'd2130, $sformatf("STEP_UP[%0d] %0d near 2048", medium_code, r));
        read_reg(STEP_DOWN + 6'(medium_code), r);
        check(r > 18'd1966 && r < 18'd2130, $sformatf("STEP_DOWN[%0d] %0d near 2048", medium_code, r));
        read_reg(STEP_DOWN + 6'(medium_code + 1), r);
        check(r > 18'd1966 && r < 18'd2130, $sformatf("STEP_DOWN[%0d] %0d, the reverse entry", medium_code + 1, r));
        $display("cold start: STEP_UP[%0d] %0d, STEP_DOWN[%0d] %0d (Q4.8)", medium_code,
                 dut.u_regs.step_up_table[medium_code], medium_code,
                 dut.u_regs.step_down_table[medium_code]);
        read_reg(STEP_UP + 6'(medium_code + 1), r);
        check(r > 18'd1966 && r < 18'd2130, $sformatf("STEP_UP[%0d] %0d, two codes out", medium_code + 1, r));
        read_reg(STEP_DOWN + 6'(medium_code - 1), r);
        check(r > 18'd1966 && r < 18'd2130, $sformatf("STEP_DOWN[%0d] %0d, two codes out", medium_code - 1, r));
        // Both banks scale f linearly, so every medium step is MEDIUM_STEP / track_step and a
        // coarse span COARSE_STEP / track_step tracking LSB, within a few per cent.
        begin
            bit  steps_ok;
            real step_true;
            steps_ok = 1'b1;
            step_true = 256.0 * MEDIUM_STEP / track_step;
            for (int k = 0; k < 15; k++) begin
                logic [17:0] up_read, down_read;
                read_reg(STEP_UP + 6'(k), up_read);
                read_reg(STEP_DOWN + 6'(k + 1), down_read);
                if (up_read < 0.96 * step_true || up_read > 1.04 * step_true || down_read !== up_read)
                    steps_ok = 1'b0;
            end
            check(steps_ok, "STEP_UP[0..14] and STEP_DOWN[1..15] within 4% of the true steps, measured or the mean");
        end
        begin
            real span_true;
            span_true = 256.0 * COARSE_STEP / track_step;
            read_reg(SPAN_UP, r);
            check(r > 0.95 * span_true && r < 1.05 * span_true,
                  $sformatf("SPAN_UP %.2f within 5%% of %.2f", r / 256.0, span_true / 256.0));
            read_reg(SPAN_DOWN, r);
            check(r > 0.95 * span_true && r < 1.05 * span_true,
                  $sformatf("SPAN_DOWN %.2f within 5%% of %.2f", r / 256.0, span_true / 256.0));
        end

        // register reads
        read_reg(CONTROL, r);
        check(r === 18'b1100, $sformatf("CONTROL reads dither and hop enabled (%b)", r));
        read_reg(STATUS, r);
        check(r[3:0] === S_LOCK && r[4] === 1'b1 && r[6:5] === 2'b00 && r[9:8] === 2'd0,
              $sformatf("STATUS: LOCK, locked, no failure, no restart (%b)", r));
        read_reg(CODES, r);
        check(r[2:0] === coarse_code && r[6:3] === medium_code,
              $sformatf("CODES: coarse %0d medium %0d (%b)", coarse_code, medium_code, r));
        read_reg(MON_OFFSET, r);
        check(r === 18'd2, $sformatf("MON_OFFSET resets to +2 (%0d)", r));

        // lock held
        repeat (2000) @(posedge clk);
        #1 check(locked && !lock_lost && seq_state === S_LOCK, "lock held over 2000 cycles");

        // writes, then the dither enable back on
        write_reg(KP, 18'd12345);
        read_reg(KP, r);
        check(r === 18'd12345, $sformatf("KP write read back (%0d)", r));
        write_reg(KP, kp_read);
        write_reg(CONTROL, 18'b0000);
        read_reg(CONTROL, r);
        check(r === 18'b0000, $sformatf("CONTROL: dither and hop cleared, restart bit reads 0 (%b)", r));
        write_reg(CONTROL, 18'b1100);

        // ---- monitor -----------------------------------------------------------

        held_medium = medium_code;
        write_reg(MON_OFFSET, 18'hf);          // -1
        write_reg(CONTROL, 18'b1110);
        @(posedge clk) #1;
        check(mon_active && seq_state === S_MONITOR, "monitor: entered from LOCK");
        repeat (3) @(posedge clk);
        #1 check(medium_code == held_medium - 1 && !locked,
                 $sformatf("monitor: medium code offset by -1 (%0d from %0d), no lock claimed",
                           medium_code, held_medium));
        wait_state(S_ACQUIRE, MON_TOTAL + 100, cycles);
        check(cycles > MON_TOTAL && !mon_active,
              $sformatf("monitor: %0d codes, then ACQUIRE (%0d cycles)", MON_TOTAL, cycles));
        #1 check(medium_code == held_medium, $sformatf("monitor: medium code restored (%0d)", medium_code));
        read_reg(STATUS, r);
        check(r[7] === 1'b1, "monitor: STATUS.mon_done set");
        read_reg(MON_COUNT, r);
        check(r === 18'(MON_TOTAL / 2), $sformatf("MON_COUNT reads the count over 2 (%0d)", r));
        begin
            int total;
            total = 0;
            for (int k = 0; k < 16; k++) begin
                read_reg(MON_BIN + 6'(k), r);
                total += r;
            end
            check(total == MON_TOTAL, $sformatf("monitor: bins sum to the count (%0d)", total));
        end
        wait_lock(2000, cycles);
        check(cycles > 0, $sformatf("monitor: locked again (%0d cycles)", cycles));

        // ---- loss of lock ------------------------------------------------------

        // Half a period of phase jump holds |e| over 6 LSB for more than 8 cycles.
        phase_base = phase_now() + 0.5;
        time_base = $realtime;
        wait_state(S_ACQUIRE, 100, cycles);
        check(cycles > 8 && lock_lost && !locked,
              $sformatf("phase jump: lock lost, back to ACQUIRE after %0d cycles", cycles));
        wait_lock(2000, cycles);
        check(cycles > 0 && lock_lost, $sformatf("phase jump: locked again (%0d cycles), lock_lost held", cycles));
        read_reg(STATUS, r);
        check(r[3:0] === S_LOCK && r[5:4] === 2'b11, $sformatf("phase jump: STATUS LOCK, locked, lock_lost (%b)", r));

        // ---- cold starts over a spread of bands and DCO gains -------------------

        // Tracking banks from 0.6 to 1.45 times nominal, so the gains scale both ways.
        begin
            int worst;
            worst = 0;
            for (int k = 0; k < 5; k++) begin
                centre = 0.955 + 0.025 * k;
                track_step = 0.00018 + 0.0000615 * k;
                kdco_true = track_step * F_LOCK_GHZ * TCK_NS * TAPS;
                reset_dut(1'b0);
                release_cycle = cycle;
                wait_lock(COLD_CYCLES, cycles);
                cycles = cycle - release_cycle;
                if (cycles > worst) worst = cycles;
                read_reg(KDCO, r);
                check(locked && cycles <= COLD_CYCLES && band_error() ** 2 < 0.003 ** 2 &&
                      r > 18'(int'(0.98 * kdco_true * 65536.0)) && r < 18'(int'(1.02 * kdco_true * 65536.0)),
                      $sformatf("centre %.3f, Kdco %.4f: locked after %0d cycles at coarse %0d medium %0d, KDCO %0d",
                                centre, kdco_true, cycles, coarse_code, medium_code, r));
            end
            $display("cold starts over the spread: slowest lock %0d cycles after release", worst);
        end

        // ---- presets straight to ACQUIRE ---------------------------------------

        // Presets at the lock codes of a band 0.5% slow, reset gains.
        centre = 0.995;
        track_step = 0.0003;
        preset_coarse = 3'd3;
        preset_medium = 4'd11;
        preset_track_word = {4'd7, 20'h80000};
        rst_n = 1'b0;
        preset_start = 1'b1;
        #1 check(coarse_code === 3'd3 && medium_code === 4'd11 && track_code === 4'd7,
                 "presets: codes show the presets in reset");
        repeat (4) @(posedge clk);
        #2 rst_n = 1'b1;
        wait_state(S_ACQUIRE, 10, cycles);
        check(cycles > 0 && coarse_code === 3'd3 && medium_code === 4'd11,
              $sformatf("presets: ACQUIRE %0d cycles after release, codes kept", cycles));
        check(!band_busy && !cal_busy, "presets: no band search or calibration");
        read_reg(KP, r);
        check(r === 18'd61341, $sformatf("presets: reset kp (%0d)", r));
        read_reg(SPAN_UP, r);
        check(r === 18'd25600, $sformatf("presets: SPAN_UP reset 100.0 (%0d)", r));
        write_reg(STEP_UP + 6'd3, 18'd2305);
        write_reg(STEP_DOWN + 6'd4, 18'd2306);
        read_reg(STEP_UP + 6'd3, r);
        check(r === 18'd2305, $sformatf("presets: STEP_UP[3] written (%0d)", r));
        read_reg(STEP_DOWN + 6'd4, r);
        check(r === 18'd2306, $sformatf("presets: STEP_DOWN[4] written (%0d)", r));
        wait_lock(1500, cycles);
        check(cycles > 0, $sformatf("presets: locked (%0d cycles)", cycles));

        // ---- target outside every band -----------------------------------------

        centre = 1.15;
        reset_dut(1'b0);
        wait_state(S_FAIL, COLD_CYCLES, cycles);
        check(cycles > 0, $sformatf("outside every band: FAIL (%0d cycles)", cycles));
        #1 check(cal_fail && !locked && bias_en, "outside every band: cal_fail, no lock, ring on");
        check(bias_drops == 0, "outside every band: no restart");
        repeat (500) @(posedge clk);
        #1 check(cal_fail && !locked && seq_state === S_FAIL, "outside every band: FAIL held");

        // register restart clears cal_fail
        write_reg(CONTROL, 18'b1101);
        @(posedge clk) #1;
        check(!cal_fail && !bias_en && seq_state === 4'd0,
                 "register restart: cal_fail cleared, ring stopped");
        read_reg(CONTROL, r);
        check(r[0] === 1'b0, "register restart: bit clears itself");

        // ---- ring turning backwards --------------------------------------------

        centre = 1.0;
        backwards = 1'b1;
        reset_dut(1'b0);
        bias_drops = 0;
        bias_low_wrong = 0;
        wait_state(S_FAIL, 5 * COLD_CYCLES, cycles);
        check(cycles > 0, $sformatf("backwards ring: FAIL (%0d cycles)", cycles));
        #1 check(bias_drops == 3, $sformatf("backwards ring: three restarts (%0d)", bias_drops));
        check(bias_low_wrong == 0, "backwards ring: ring stopped for 20 cycles at every restart");
        check(cal_fail && !locked, "backwards ring: cal_fail, no lock");
        read_reg(STATUS, r);
        check(r[9:8] === 2'd3 && r[6] === 1'b1 && r[3:0] === S_FAIL,
              $sformatf("backwards ring: STATUS restarts 3, cal_fail, FAIL (%b)", r));
        backwards = 1'b0;

        // ---- no lock in ACQUIRE ------------------------------------------------

        // Presets 2.7% fast with medium hops off: the tracking bank cannot reach the lock
        // frequency, so the start is failed 2000 cycles after ACQUIRE and the ring restarted.
        // The cold start that follows locks.
        centre = 1.0;
        preset_coarse = 3'd3;
        preset_medium = 4'd0;
        preset_track_word = {4'd8, 20'h0};
        reset_dut(1'b1);
        write_reg(CONTROL, 18'b0100);
        bias_drops = 0;
        begin
            int acquire_at, drop_at;
            acquire_at = -1;
            drop_at = -1;
            for (int n = 0; n < 2100 && drop_at < 0; n++) begin
                @(posedge clk) #1;
                if (acquire_at < 0 && seq_state === S_ACQUIRE) acquire_at = n;
                if (acquire_at >= 0) preset_start = 1'b0;
                if (bias_en === 1'b0) drop_at = n;
            end
            check(acquire_at >= 0 && drop_at - acquire_at == 2000 && !locked && !cal_fail,
                  $sformatf("no lock: ring restarted %0d cycles after ACQUIRE", drop_at - acquire_at));
        end
        wait_lock(2 * COLD_CYCLES, cycles);
        read_reg(STATUS, r);
        check(cycles > 0 && bias_drops == 1 && r[9:8] === 2'd1 && !cal_fail,
              $sformatf("no lock: cold start after the restart locks, STATUS restarts 1 (%b)", r));
        write_reg(CONTROL, 18'b1100);

        // A tracking bank that turns backwards in ACQUIRE only passes calibration every time
        // and never locks: three restarts, then cal_fail.
        acquire_inverted = 1'b1;
        bias_drops = 0;
        write_reg(CONTROL, 18'b1101);
        wait_state(S_FAIL, 5 * COLD_CYCLES + 4 * 2000, cycles);
        check(cycles > 0, $sformatf("never locks: FAIL (%0d cycles)", cycles));
        read_reg(STATUS, r);
        #1 check(bias_drops == 4 && cal_fail && !locked && r[9:8] === 2'd3,
                 $sformatf("never locks: register restart and three more, cal_fail, STATUS %b",
                           r));
        acquire_inverted = 1'b0;

        // ---- coarse hops under a frequency ramp --------------------------------

        // Presets one code from a medium rail, nominal tracking bank (medium steps of 10.0,
        // the reset table) and the spans written, then a ramp of 2.5e-7 of f a cycle, which
        // the reset gains follow about 1 LSB behind. Up: from coarse 3, medium 14 to coarse 4.
        // Down: from coarse 4, medium 1 to coarse 3.
        for (int k = 0; k < 2; k++) begin
            int start_coarse, e_worst, left_lock, cycles_to_hop;
            real span;
            track_step = 0.0003;
            span = $ln(1.0 - COARSE_STEP) / $ln(1.0 - track_step);
            preset_coarse = (k == 0) ? 3'd3 : 3'd4;
            preset_medium = (k == 0) ? 4'd14 : 4'd1;
            preset_track_word = {4'd7, 20'h80000};
            centre = 1.0 / ((1.0 - COARSE_STEP) ** (preset_coarse - 3.5) *
                            (1.0 - MEDIUM_STEP) ** (preset_medium - 7.5));
            drift = 0.0;
            reset_dut(1'b1);
            wait_state(S_ACQUIRE, 10, cycles);
            preset_start = 1'b0;
            write_reg(SPAN_UP, 18'(int'(256.0 * span)));
            write_reg(SPAN_DOWN, 18'(int'(256.0 * span)));
            wait_lock(1500, cycles);
            check(cycles > 0, $sformatf("ramp %s: locked from the presets", k == 0 ? "up" : "down"));
            start_coarse = coarse_code;
            e_worst = 0;
            left_lock = 0;
            cycles_to_hop = -1;
            drift_rate = (k == 0) ? 2.5e-7 : -2.5e-7;
            for (int n = 0; n < 30000; n++) begin
                @(posedge clk) #1;
                if (seq_state !== S_LOCK) left_lock++;
                if ((e < 0 ? -e : e) > e_worst) e_worst = e < 0 ? -e : e;
                if (cycles_to_hop < 0 && coarse_code != start_coarse) begin
                    cycles_to_hop = n;
                    $display("ramp %s: coarse %0d to %0d after %0d cycles, medium %0d, word %0d",
                             k == 0 ? "up" : "down", start_coarse, coarse_code, n, medium_code,
                             dut.integral[23:20]);
                end
                if (cycles_to_hop >= 0 && n > cycles_to_hop + 1000) break;
            end
            drift_rate = 0.0;
            $display("ramp %s: worst |e| %0d half LSB", k == 0 ? "up" : "down", e_worst);
            check(cycles_to_hop > 0 && coarse_code == (k == 0 ? start_coarse + 1 : start_coarse - 1),
                  $sformatf("ramp %s: coarse hop from %0d (%0d)", k == 0 ? "up" : "down",
                            start_coarse, coarse_code));
            check(left_lock == 0 && e_worst <= 8,
                  $sformatf("ramp %s: LOCK kept (%0d cycles out), |e| within 8 half LSB (%0d)",
                            k == 0 ? "up" : "down", left_lock, e_worst));
        end

        check(close_wrong == 0, $sformatf("loop closed exactly in ACQUIRE and LOCK (%0d cycles wrong)", close_wrong));
        finish_test;
    end
endmodule
