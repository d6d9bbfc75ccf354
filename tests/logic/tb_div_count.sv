// ----------------------------------------------------------------------------
// tb_div_count.sv   Unit test of the divider slip check
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps
module tb_div_count;
    localparam int TCK_PS         = 10000;       // CKREF, 100 MHz
    localparam int JITTER_PS      = 20;          // div_clk edge offset from CKREF, +-
    localparam int WINDOW_CYCLES  = 64;
    localparam int JITTER_WINDOWS = 200;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       div_clk = 1'b0;
    logic       slip;
    logic [9:0] window_sum;
    logic       window_done;

    `include "check.svh"

    div_count dut (.clk(clk), .rst_n(rst_n), .div_rst_n(rst_n), .div_clk(div_clk), .slip(slip),
                   .window_sum(window_sum), .window_done(window_done));

    // ---- clocks ------------------------------------------------------------

    // CKREF, rising edges at n*TCK_PS
    always begin
        clk = 1'b1;
        #(TCK_PS / 2) clk = 1'b0;
        #(TCK_PS / 2);
    end

    // divider edge plan, set by the test
    int  jitter_ps      = 0;     // +-range of the random offset
    int  base_offset_ps = 0;     // fixed offset from the CKREF edge
    bit  drop_edge      = 1'b0;  // drop this cycle's edge
    bit  extra_edge     = 1'b0;  // add an edge at mid-cycle
    int  count_hist[0:7];        // per-cycle counts seen

    // divider pulses, extra ones at mid-cycle
    localparam int PULSE_PS = 1000;
    initial begin
        longint n, t_edge;
        n = 0;
        forever begin
            n++;
            #((n * TCK_PS - TCK_PS / 2) - $time);
            if (extra_edge) begin
                div_clk = 1'b1; #(PULSE_PS) div_clk = 1'b0;
            end
            t_edge = n * TCK_PS + base_offset_ps +
                     ((jitter_ps > 0) ? (longint'($urandom_range(2 * jitter_ps)) - jitter_ps) : 0);
            #(t_edge - $time);
            if (!drop_edge) begin
                div_clk = 1'b1; #(PULSE_PS) div_clk = 1'b0;
            end
        end
    end

    // count histogram
    always @(posedge clk) if (rst_n === 1'b1) count_hist[dut.count]++;

    // ---- metastable first synchroniser flop --------------------------------

    // A Gray bit that changes within META_PS of a CKREF edge leaves the first flop at its old
    // or its new value, drawn from a fixed seed. The draw is written into the flop META_PS after
    // the edge, once a late change is known, and the second flop reads it at the next edge.
    localparam int META_PS = 50;
    int          meta_seed    = 7;
    int          meta_events  = 0;
    int          meta_old     = 0;      // draws that kept the old value
    logic [2:0]  gray_last    = '0;
    logic [2:0]  gray_before  = '0;     // each bit before its last change
    longint      t_change [3] = '{-1000000, -1000000, -1000000};

    always @(dut.div_gray) begin
        for (int i = 0; i < 3; i++) begin
            if (dut.div_gray[i] !== gray_last[i]) begin
                gray_before[i] = gray_last[i];
                t_change[i]    = $time;
            end
        end
        gray_last = dut.div_gray;
    end

    always @(posedge clk) begin
        longint t_edge;
        bit     keep_old;
        t_edge = $time;
        #(META_PS);
        if (rst_n === 1'b1) begin
            for (int i = 0; i < 3; i++) begin
                if (t_change[i] >= t_edge - META_PS && t_change[i] <= t_edge + META_PS) begin
                    keep_old = $random(meta_seed) & 1;
                    dut.gray_meta[i] = keep_old ? gray_before[i] : dut.div_gray[i];
                    meta_events++;
                    if (keep_old) meta_old++;
                end
            end
        end
    end

    // ---- cases -------------------------------------------------------------

    task automatic next_window(output logic s, output int sum);
        @(posedge window_done);
        #1 s = slip;
        sum = window_sum;
    endtask

    // Drop exactly n divider edges. The plan changes at mid-cycle, clear of every divider edge.
    task automatic drop_edges(input int n);
        @(negedge clk);
        drop_edge = 1'b1;
        repeat (n) @(negedge clk);
        drop_edge = 1'b0;
    endtask

    initial begin
        logic s;
        int sum, slips, off_windows;
        for (int i = 0; i < 8; i++) count_hist[i] = 0;
        rst_n = 1'b0;
        #(3 * TCK_PS + 100) rst_n = 1'b1;

        // edge on the sampling edge, +-20 ps
        jitter_ps = JITTER_PS;
        slips = 0;
        off_windows = 0;
        next_window(s, sum);                     // first window after reset
        for (int w = 0; w < JITTER_WINDOWS; w++) begin
            next_window(s, sum);
            if (s) slips++;
            if (sum != WINDOW_CYCLES) off_windows++;
        end
        check(slips == 0, $sformatf("edge on the sampling edge: %0d slips in %0d windows", slips, JITTER_WINDOWS));
        check(count_hist[0] > 0 && count_hist[2] > 0,
              $sformatf("counts 0 and 2 occurred (0: %0d, 1: %0d, 2: %0d)",
                        count_hist[0], count_hist[1], count_hist[2]));
        check(count_hist[3] == 0 && count_hist[4] == 0 && count_hist[5] == 0 &&
              count_hist[6] == 0 && count_hist[7] == 0, "no count above 2");
        check(meta_events > JITTER_WINDOWS * WINDOW_CYCLES / 2 &&
              meta_old > meta_events / 4 && meta_old < 3 * meta_events / 4,
              $sformatf("metastable draws: %0d, %0d kept the old value", meta_events, meta_old));
        $display("info: %0d of %0d windows summed to 63 or 65", off_windows, JITTER_WINDOWS);

        // two edges dropped
        jitter_ps = 0;
        base_offset_ps = 3000;                   // clear of the sampling edge
        next_window(s, sum);
        next_window(s, sum);
        check(!s && sum == WINDOW_CYCLES, $sformatf("clean window: slip %0d sum %0d", s, sum));
        repeat (20) @(posedge clk);
        drop_edges(2);
        next_window(s, sum);
        check(s && sum == WINDOW_CYCLES - 2, $sformatf("two edges dropped: slip %0d sum %0d", s, sum));
        next_window(s, sum);
        check(!s && sum == WINDOW_CYCLES, $sformatf("clean window after: slip %0d sum %0d", s, sum));

        // two extra edges
        repeat (20) @(posedge clk);
        extra_edge = 1'b1; repeat (2) @(posedge clk); extra_edge = 1'b0;
        next_window(s, sum);
        check(s && sum == WINDOW_CYCLES + 2, $sformatf("two extra edges: slip %0d sum %0d", s, sum));
        next_window(s, sum);
        check(!s, "clean window after the extra edges");

        // Two edges are dropped at each of the 64 window phases with the edge on the sampling
        // edge. A slip in either of the two windows after the drop passes.
        base_offset_ps = 0;
        jitter_ps = JITTER_PS;
        next_window(s, sum);
        for (int phase = 0; phase < WINDOW_CYCLES; phase++) begin
            logic s_first, s_second;
            int   sum_first, sum_second;
            next_window(s, sum);
            repeat (phase) @(posedge clk);
            drop_edges(2);
            next_window(s_first, sum_first);
            next_window(s_second, sum_second);
            if (s_first || s_second || sum_first <= WINDOW_CYCLES - 2 ||
                    sum_second <= WINDOW_CYCLES - 2)
                check(s_first || s_second,
                      $sformatf("two dropped at phase %0d, edge +-20 ps: slips %0d %0d, sums %0d %0d",
                                phase, s_first, s_second, sum_first, sum_second));
            else
                check_listed_miss(1'b0,
                      $sformatf("two dropped at phase %0d, edge +-20 ps: sums %0d %0d, no slip",
                                phase, sum_first, sum_second),
                      "the one-edge tolerance at each window end hides the second edge");
            next_window(s, sum);
        end

        // one edge dropped, no slip
        jitter_ps = 0;
        base_offset_ps = 3000;
        next_window(s, sum);
        next_window(s, sum);
        repeat (20) @(posedge clk);
        drop_edges(1);
        next_window(s, sum);
        check(!s && sum == WINDOW_CYCLES - 1, $sformatf("one edge dropped: slip %0d sum %0d", s, sum));

        finish_test;
    end

    // time-out
    initial begin
        #(2000 * WINDOW_CYCLES * TCK_PS);
        $display("FAIL: time-out");
        n_failed++;
        finish_test;
    end
endmodule
