// ----------------------------------------------------------------------------
// tb_tdc_decode.sv   Unit test of the TDC decode
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_tdc_decode;
    localparam int  TAPS      = 16;
    localparam int  HALF_TAPS = 8;
    localparam real TCK_NS    = 10.0;        // CKREF

    logic            clk = 1'b1;
    logic            rst_n = 1'b0;
    logic [TAPS-1:0] tdc_q = '0;
    logic [3:0]      code;
    logic            code_valid;

    `include "check.svh"

    tdc_decode dut (.clk(clk), .rst_n(rst_n), .tdc_q(tdc_q), .code(code), .code_valid(code_valid));

    // ---- patterns and distances --------------------------------------------

    // ideal pattern, ones on taps k-7..k
    function automatic logic [TAPS-1:0] ideal(input int k);
        logic [TAPS-1:0] p;
        p = '0;
        for (int j = 0; j < HALF_TAPS; j++) p[(k - j + TAPS) % TAPS] = 1'b1;
        return p;
    endfunction

    // circular distance between codes
    function automatic int code_dist(input int a, input int b);
        int d;
        d = (a - b + TAPS) % TAPS;
        return (d > TAPS / 2) ? TAPS - d : d;
    endfunction

    // distance of tap j from an edge of pattern k
    function automatic int edge_dist(input int k, input int j);
        int d1, d2, d3, d4;
        d1 = code_dist(j, k);                 // last one
        d2 = code_dist(j, (k + 1) % TAPS);    // first zero
        d3 = code_dist(j, (k + 9) % TAPS);    // first one (k - 7)
        d4 = code_dist(j, (k + 8) % TAPS);    // last zero
        return (d1 < d2 ? (d1 < d3 ? (d1 < d4 ? d1 : d4) : (d3 < d4 ? d3 : d4))
                        : (d2 < d3 ? (d2 < d4 ? d2 : d4) : (d3 < d4 ? d3 : d4)));
    endfunction

    // apply, retime on the falling edge, read
    task automatic decode(input logic [TAPS-1:0] q, output logic [3:0] c);
        tdc_q = q;
        #(TCK_NS / 2) clk = 1'b0;             // retiming edge
        #1 c = code;
        #(TCK_NS / 2 - 1) clk = 1'b1;
    endtask

    // ---- cases -------------------------------------------------------------

    initial begin
        logic [3:0] c;
        int bad_range, unknown;
        #3 rst_n = 1'b1;
        #2;

        // all sixteen rotations
        for (int k = 0; k < TAPS; k++) begin
            decode(ideal(k), c);
            check(c === 4'(k), $sformatf("rotation %0d decoded as %0d", k, c));
        end
        check(code_valid === 1'b1, "code_valid after a retiming edge");

        // single bubbles, within one code next to an edge
        for (int k = 0; k < TAPS; k++) begin
            for (int j = 0; j < TAPS; j++) begin
                logic [TAPS-1:0] q;
                q = ideal(k);
                q[j] = ~q[j];
                decode(q, c);
                if (edge_dist(k, j) >= 1)
                    check(c === 4'(k), $sformatf("code %0d, bubble on tap %0d: %0d", k, j, c));
                else
                    check(all_known(c) && code_dist(c, k) <= 1,
                          $sformatf("code %0d, bubble on edge tap %0d: %0d", k, j, c));
            end
        end

        // double bubbles off the edges
        for (int k = 0; k < TAPS; k++) begin
            for (int a = 2; a < HALF_TAPS - 2; a++) begin
                logic [TAPS-1:0] q;
                q = ideal(k);
                q[(k - a + TAPS) % TAPS] = 1'b0;
                q[(k + 1 + a) % TAPS] = 1'b1;
                decode(q, c);
                check(c === 4'(k), $sformatf("code %0d, two bubbles at depth %0d: %0d", k, a, c));
            end
        end

        // duty cycle off one half, 6 to 11 ones
        for (int n = 6; n <= 11; n++) begin
            if (n == HALF_TAPS) continue;
            for (int k = 0; k < TAPS; k++) begin
                logic [TAPS-1:0] q;
                q = '0;
                for (int j = 0; j < n; j++) q[(k - j + TAPS) % TAPS] = 1'b1;
                decode(q, c);
                check(c === 4'(k), $sformatf("%0d ones ending at tap %0d decoded as %0d", n, k, c));
            end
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

        finish_test;
    end
endmodule
