// Unit test of div_count: the 64-cycle slip rule.
// 1. The divider's edge sits on the CKREF edge with +-20 ps of random offset each cycle: the
//    per-cycle counts come out 0, 1 or 2 at random, and no window is a slip.
// 2. A divider that drops two edges inside a window, or adds two, gives a window sum off by
//    2 and a slip; the next clean window clears it.
// 3. One edge dropped is off by one: no slip (the rule needs 2).
`timescale 1ps / 1ps
module tb_div_count;
    localparam int TCK_PS = 10000;               // CKREF period, 100 MHz
    localparam int JITTER_PS = 20;               // div_clk edge offset from CKREF, +-
    localparam int WINDOW_CYCLES = 64;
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

    // CKREF: rising edges at n*TCK_PS.
    always begin
        clk = 1'b1;
        #(TCK_PS / 2) clk = 1'b0;
        #(TCK_PS / 2);
    end

    // Divider edge plan, set by the test: offset of the edge from CKREF's in each cycle, plus
    // cycles whose edge is dropped or that carry one extra edge at mid-cycle.
    int  jitter_ps = 0;          // +-range of the random offset
    int  base_offset_ps = 0;     // fixed offset of the edge from CKREF's
    bit  drop_edge = 1'b0;       // drop this cycle's edge
    bit  extra_edge = 1'b0;      // add an edge at mid-cycle
    int  count_hist[0:7];        // per-cycle counts seen, from the block's count

    // Divider: edge n at n*TCK_PS + base offset + random offset, a pulse of PULSE_PS; an extra
    // pulse at the mid-cycle before it when extra_edge is set there; none when drop_edge is set
    // at the edge time.
    localparam int PULSE_PS = 1000;
    initial begin
        longint n, t_edge;
        n = 0;
        forever begin
            n++;
            #((n * TCK_PS - TCK_PS / 2) - $time);      // mid-cycle before edge n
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

    always @(posedge clk) if (rst_n === 1'b1) count_hist[dut.count]++;

    task automatic next_window(output logic s, output int sum);
        @(posedge window_done);
        #1 s = slip;
        sum = window_sum;
    endtask

    initial begin
        logic s;
        int sum, slips, off_windows;
        for (int i = 0; i < 8; i++) count_hist[i] = 0;
        rst_n = 1'b0;
        #(3 * TCK_PS + 100) rst_n = 1'b1;

        // 1. Edge on the CKREF edge, +-20 ps.
        jitter_ps = JITTER_PS;
        slips = 0;
        off_windows = 0;
        next_window(s, sum);                     // the first window after reset
        for (int w = 0; w < JITTER_WINDOWS; w++) begin
            next_window(s, sum);
            if (s) slips++;
            if (sum != WINDOW_CYCLES) off_windows++;
        end
        check(slips == 0, $sformatf("edge on the sampling edge: %0d slips in %0d windows", slips, JITTER_WINDOWS));
        check(count_hist[0] > 0 && count_hist[2] > 0,
              $sformatf("counts 0 and 2 occurred (0: %0d, 1: %0d, 2: %0d)",
                        count_hist[0], count_hist[1], count_hist[2]));
        check(count_hist[3] == 0 && count_hist[4] == 0, "no count above 2");
        $display("info: %0d of %0d windows summed to 63 or 65", off_windows, JITTER_WINDOWS);

        // 2a. Two edges dropped inside one window: slip, sum 62.
        jitter_ps = 0;
        base_offset_ps = 3000;                   // edge well clear of the sampling edge
        next_window(s, sum);
        next_window(s, sum);
        check(!s && sum == WINDOW_CYCLES, $sformatf("clean window: slip %0d sum %0d", s, sum));
        repeat (20) @(posedge clk);
        drop_edge = 1'b1; repeat (2) @(posedge clk); drop_edge = 1'b0;
        next_window(s, sum);
        check(s && sum == WINDOW_CYCLES - 2, $sformatf("two edges dropped: slip %0d sum %0d", s, sum));
        next_window(s, sum);
        check(!s && sum == WINDOW_CYCLES, $sformatf("clean window after: slip %0d sum %0d", s, sum));
        // 2b. Two extra edges: slip, sum 66.
        repeat (20) @(posedge clk);
        extra_edge = 1'b1; repeat (2) @(posedge clk); extra_edge = 1'b0;
        next_window(s, sum);
        check(s && sum == WINDOW_CYCLES + 2, $sformatf("two extra edges: slip %0d sum %0d", s, sum));
        next_window(s, sum);
        check(!s, "clean window after the extra edges");
        // 2c. Two edges dropped with the edge on the sampling edge (+-20 ps): still a slip.
        base_offset_ps = 0;
        jitter_ps = JITTER_PS;
        next_window(s, sum);
        repeat (20) @(posedge clk);
        drop_edge = 1'b1; repeat (2) @(posedge clk); drop_edge = 1'b0;
        next_window(s, sum);
        check(s && sum <= WINDOW_CYCLES - 2, $sformatf("two dropped, edge +-20 ps: slip %0d sum %0d", s, sum));
        // 3. One edge dropped: off by one, no slip.
        jitter_ps = 0;
        base_offset_ps = 3000;
        next_window(s, sum);
        next_window(s, sum);
        repeat (20) @(posedge clk);
        drop_edge = 1'b1; @(posedge clk); drop_edge = 1'b0;
        next_window(s, sum);
        check(!s && sum == WINDOW_CYCLES - 1, $sformatf("one edge dropped: slip %0d sum %0d", s, sum));
        finish_test;
    end

    initial begin
        #(2000 * WINDOW_CYCLES * TCK_PS);
        $display("FAIL: time-out");
        n_failed++;
        finish_test;
    end
endmodule
