// ----------------------------------------------------------------------------
// tb_monitor.sv   Unit test of the self-test histogram
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_monitor;
    localparam real TCK_NS   = 10.0;
    localparam int  TOTAL    = 1 << 18;
    localparam int  BIN_MAX  = (1 << 18) - 1;
    localparam int  BLOCK    = 136;              // codes 0..15 appear k + 1 times a block

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        valid = 1'b0;
    logic [3:0]  code = '0;
    logic        busy;
    logic        done;
    logic [17:0] bin [16];
    logic [18:0] count;

    int expected [16];
    int done_pulses = 0;

    `include "check.svh"

    monitor dut (.clk(clk), .rst_n(rst_n), .start(start), .valid(valid), .code(code),
                 .busy(busy), .done(done), .bin(bin), .count(count));

    always #(TCK_NS / 2) clk = ~clk;

    // bins summed at each done pulse
    int done_sum = 0;
    always @(posedge clk) #0.5 if (done === 1'b1) begin
        done_pulses++;
        done_sum = 0;
        for (int k = 0; k < 16; k++) done_sum += bin[k];
    end

    // ---- stimulus ----------------------------------------------------------

    // code k for k + 1 cycles of every block of 136
    function automatic logic [3:0] weighted_code(input int i);
        int r;
        r = i % BLOCK;
        for (int k = 0; k < 16; k++) begin
            if (r <= k) return 4'(k);
            r -= k + 1;
        end
        return 4'd0;
    endfunction

    task automatic pulse_start(input logic [3:0] start_code);
        @(negedge clk);
        start = 1'b1;
        valid = 1'b1;
        code  = start_code;
        @(negedge clk);
        start = 1'b0;
        valid = 1'b0;
    endtask

    // n valid codes of a kind, every fifth cycle an invalid code 15 between them, then extra
    // valid codes 2 that the monitor must not take, then one idle cycle in which the last code
    // reaches its bin
    task automatic feed(input int n, input int kind, output bit busy_held, input int extra = 0);
        int sent;
        busy_held = 1'b1;
        sent = 0;
        for (int i = 0; sent < n + extra; i++) begin
            if (sent >= n) begin
                valid = 1'b1;
                code  = 4'd2;
                sent++;
            end else if (i % 5 == 4) begin
                valid = 1'b0;
                code  = 4'd15;
            end else begin
                valid = 1'b1;
                code  = (kind == 0) ? weighted_code(sent) : 4'(kind);
                expected[code]++;
                sent++;
            end
            @(posedge clk);
            #1 if (sent <= n && busy !== 1'b1) busy_held = 1'b0;
            @(negedge clk);
        end
        valid = 1'b0;
        @(posedge clk);
        #1;
    endtask

    // first bin that differs from the expected count, empty when all match
    function automatic string bin_error;
        string first;
        int    want;
        first = "";
        for (int k = 0; k < 16; k++) begin
            want = (expected[k] > BIN_MAX) ? BIN_MAX : expected[k];
            if (first == "" && bin[k] !== 18'(want))
                first = $sformatf("bin %0d is %0d, expected %0d", k, bin[k], want);
        end
        return first;
    endfunction

    task automatic clear_expected;
        for (int k = 0; k < 16; k++) expected[k] = 0;
    endtask

    // ---- cases -------------------------------------------------------------

    initial begin
        bit    held;
        int    pulses_before;

        rst_n = 1'b0;
        #(2.5 * TCK_NS) rst_n = 1'b1;
        check(all_known({busy, done, count}) && !busy && !done && count == 0, "idle after reset");
        check(bin[0] === 18'd0 && bin[15] === 18'd0, "bins cleared by reset");

        // codes before the first start
        clear_expected;
        @(negedge clk);
        feed(50, 0, held);
        clear_expected;
        check(count == 0 && bin_error() == "", "no codes taken before a start");

        // unequal bins
        clear_expected;
        pulse_start(4'd3);
        check(busy && count == 0, "busy after start, code with start not counted");
        pulses_before = done_pulses;
        feed(TOTAL, 0, held, 3);
        check(held, "busy held until the last code");
        check(!busy && count == 19'(TOTAL), $sformatf("busy %0b count %0d at the end", busy, count));
        check(done_pulses == pulses_before + 1 && done_sum == TOTAL,
              $sformatf("one done pulse, bins summing to %0d at it", done_sum));
        check(bin_error() == "", $sformatf("weighted codes: %s", bin_error()));
        // 2^18 = 1927 blocks of 136 plus 72 codes, so bin 0 holds 1928 and bin 15 holds 30832.
        check(bin[0] == 18'd1928 && bin[15] == 18'd30832,
              $sformatf("weighted codes: bin 0 = %0d, bin 15 = %0d", bin[0], bin[15]));
        check(bin[15] != bin[7] && bin[7] != bin[0], "bins unequal");

        // codes after the end
        feed(100, 2, held);
        expected[2] -= 100;
        check(bin_error() == "" && count == 19'(TOTAL) && done_pulses == pulses_before + 1,
              "codes after the end change nothing");

        // one bin saturates
        clear_expected;
        pulse_start(4'd9);
        check(bin[0] == 0 && bin[15] == 0 && count == 0, "start clears the bins");
        feed(TOTAL, 9, held);
        check(bin[9] == 18'(BIN_MAX), $sformatf("bin 9 saturates at %0d: %0d", BIN_MAX, bin[9]));
        check(bin_error() == "", $sformatf("saturating run: %s", bin_error()));
        check(!busy && count == 19'(TOTAL) && done_pulses == pulses_before + 2, "saturating run ends");

        // restart while busy
        pulse_start(4'd0);
        feed(1000, 0, held);
        check(busy && count == 1000, $sformatf("mid-run count %0d", count));
        clear_expected;
        pulse_start(4'd0);
        check(busy && count == 0 && bin[0] == 0 && bin[9] == 0 && bin[15] == 0,
              "restart clears the bins");
        feed(500, 0, held);
        check(held && count == 500 && bin_error() == "",
              $sformatf("after a restart: count %0d %s", count, bin_error()));
        check(done_pulses == pulses_before + 2, "no done pulse for the abandoned run");

        // asynchronous reset
        #2 rst_n = 1'b0;
        #1 check(!busy && !done && count == 0 && bin[0] == 0, "reset clears the monitor");
        finish_test;
    end

    // time-out
    initial begin
        #(20 * TOTAL * TCK_NS);
        $display("FAIL: time-out");
        n_failed++;
        finish_test;
    end
endmodule
