// ----------------------------------------------------------------------------
// tb_tdc_decode.sv   Unit test of the TDC decode
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_tdc_decode;
    localparam int  TAPS      = 16;
    localparam int  MIN_ONES  = 5;
    localparam int  MAX_ONES  = 11;
    localparam real TCK_NS    = 10.0;        // CKREF

    logic            clk = 1'b1;
    logic            rst_n;                // unknown at first, so reset is a real edge
    logic [TAPS-1:0] tdc_q = '0;
    logic [3:0]      code;
    logic            code_valid;

    `include "check.svh"

    tdc_decode dut (.clk(clk), .rst_n(rst_n), .tdc_q(tdc_q), .code(code), .code_valid(code_valid));

    // ---- patterns and distances --------------------------------------------

    // ones on taps k-n+1..k
    function automatic logic [TAPS-1:0] run_of_ones(input int n, input int k);
        logic [TAPS-1:0] p;
        p = '0;
        for (int j = 0; j < n; j++) p[(k - j + TAPS) % TAPS] = 1'b1;
        return p;
    endfunction

    // circular distance between codes
    function automatic int code_dist(input int a, input int b);
        int d;
        d = (a - b + TAPS) % TAPS;
        return (d > TAPS / 2) ? TAPS - d : d;
    endfunction

    // One tap on either side of the last one and the first zero may move the boundary.
    function automatic bit beside_boundary(input int k, input int j);
        return code_dist(j, k) <= 1 || code_dist(j, (k + 1) % TAPS) <= 1;
    endfunction

    // sample before the falling edge, read after the rising edge
    task automatic decode(input logic [TAPS-1:0] q, output logic [3:0] c);
        tdc_q = q;
        #(TCK_NS / 2) clk = 1'b0;
        #(TCK_NS / 2) clk = 1'b1;
        #1 c = code;
    endtask

    // ---- cases -------------------------------------------------------------

    initial begin
        logic [3:0] c;
        int bad_range, unknown, off_by_one, far;

        // reset and the first samples
        #1 rst_n = 1'b0;
        #2;
        check(code_valid === 1'b0, "code_valid low in reset");
        rst_n = 1'b1;
        tdc_q = run_of_ones(8, 3);
        #2 clk = 1'b0;
        #1 check(code_valid === 1'b0, "code_valid low after the first capture edge only");
        #(TCK_NS / 2 - 1) clk = 1'b1;
        #1 check(code_valid === 1'b1 && code === 4'd3,
                 $sformatf("first sample after both flop stages: valid %b, code %0d", code_valid, code));

        // Latency. A sample present before the falling edge F_n reaches code after R_(n+1), and a
        // change after F_n does not.
        decode(run_of_ones(8, 5), c);
        tdc_q = run_of_ones(8, 9);
        #(TCK_NS / 2 - 1) clk = 1'b0;
        #1 tdc_q = run_of_ones(8, 13);
        #1 check(code === 4'd5, $sformatf("code holds the last sample until R_(n+1): %0d", code));
        #(TCK_NS / 2 - 2) clk = 1'b1;
        #1 check(code === 4'd9, $sformatf("sample before F_n decoded after R_(n+1): %0d, expected 9", code));

        // clean patterns, 5 to 11 ones, every rotation
        for (int n = MIN_ONES; n <= MAX_ONES; n++) begin
            for (int k = 0; k < TAPS; k++) begin
                decode(run_of_ones(n, k), c);
                check(c === 4'(k), $sformatf("%0d ones ending at tap %0d decoded as %0d", n, k, c));
            end
        end

        // case that the decode without a filter read as code 0
        begin
            logic [TAPS-1:0] q;
            q = run_of_ones(11, 4);
            q[1] = 1'b0;
            decode(q, c);
            check(c === 4'd4, $sformatf("11 ones ending at tap 4, bubble on tap 1: %0d, expected 4", c));
        end

        // one flipped tap, every position, every rotation, 5 to 11 ones
        for (int n = MIN_ONES; n <= MAX_ONES; n++) begin
            off_by_one = 0;
            far = 0;
            for (int k = 0; k < TAPS; k++) begin
                for (int j = 0; j < TAPS; j++) begin
                    logic [TAPS-1:0] q;
                    q = run_of_ones(n, k);
                    q[j] = ~q[j];
                    decode(q, c);
                    if (!all_known(c) || code_dist(c, k) > 1) begin
                        far++;
                        $display("FAIL: %0d ones ending at tap %0d, tap %0d flipped: %0d", n, k, j, c);
                    end else if (c !== 4'(k) && !beside_boundary(k, j)) begin
                        off_by_one++;
                        $display("FAIL: %0d ones ending at tap %0d, tap %0d flipped away from the boundary: %0d",
                                 n, k, j, c);
                    end
                end
            end
            check(far == 0, $sformatf("%0d ones: %0d single bubbles more than one LSB off", n, far));
            check(off_by_one == 0, $sformatf("%0d ones: %0d bubbles away from the boundary moved the code",
                                             n, off_by_one));
        end

        // every pattern, known code in range
        bad_range = 0;
        unknown = 0;
        for (int p = 0; p < (1 << TAPS); p++) begin
            decode(TAPS'(p), c);
            if (!all_known(c)) unknown++;
            else if (c > 4'd15) bad_range++;
        end
        check(unknown == 0, $sformatf("%0d patterns decoded to an unknown code", unknown));
        check(bad_range == 0, $sformatf("%0d patterns out of range", bad_range));

        // reset clears code_valid
        rst_n = 1'b0;
        #1 check(code_valid === 1'b0, "reset clears code_valid");

        finish_test;
    end
endmodule
