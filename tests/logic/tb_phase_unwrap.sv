// ----------------------------------------------------------------------------
// tb_phase_unwrap.sv   Unit test of the phase unwrap
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_phase_unwrap;
    localparam int  TAPS   = 16;
    localparam real TCK_NS = 10.0;

    logic               clk = 1'b0;
    logic               rst_n;               // unknown at first, so reset is a real edge
    logic [3:0]         code = '0;
    logic               code_valid = 1'b0;
    logic [3:0]         target = 4'd13;
    logic signed [11:0] e_next;
    logic signed [11:0] e;
    logic signed [31:0] phase;
    logic               phase_valid;

    `include "check.svh"

    phase_unwrap dut (.clk(clk), .rst_n(rst_n), .code(code), .code_valid(code_valid),
                      .target(target), .e_next(e_next), .e(e), .phase(phase),
                      .phase_valid(phase_valid));

    // ---- stimulus and model ------------------------------------------------

    always #(TCK_NS / 2) clk = ~clk;

    // code before a rising edge
    task automatic apply(input int c);
        @(negedge clk);
        code = 4'(c);
        code_valid = 1'b1;
        @(posedge clk);
        #1;
    endtask

    // 2*(phase - target) + 1, saturated to 12 bits
    function automatic int model_e(input int ph);
        int x;
        x = 2 * (ph - 13) + 1;
        return x > 2047 ? 2047 : (x < -2048 ? -2048 : x);
    endfunction

    // ---- cases -------------------------------------------------------------

    initial begin
        int model_phase, c, step, zero_e, even_e, mismatches;

        // in reset
        rst_n = 1'b0;
        #1;
        check(e === 12'sd1 && phase_valid === 1'b0, "in reset: e = +1, phase not valid");
        #14 rst_n = 1'b1;

        // first code sets the phase
        apply(13);
        check(phase === 32'sd13 && phase_valid === 1'b1, $sformatf("first code: phase %0d", phase));
        check(e === 12'sd1, $sformatf("on target: e = %0d half-LSB, expected +1", e));

        // forward across the wrap
        apply(14); apply(15); apply(0); apply(1); apply(2);
        check(phase === 32'sd18, $sformatf("forward across the wrap: phase %0d, expected 18", phase));
        check(e === 12'sd11, $sformatf("e = %0d, expected 2*(18-13)+1 = 11", e));

        // backward across the wrap
        apply(1); apply(0); apply(15); apply(14);
        check(phase === 32'sd14, $sformatf("backward across the wrap: phase %0d, expected 14", phase));

        // below the target
        apply(12);
        check(e === -12'sd1, $sformatf("half a code below: e = %0d, expected -1", e));

        // largest steps, +7 and -8
        apply(3);                              // 12 to 3 is +7
        check(phase === 32'sd19, $sformatf("step +7: phase %0d, expected 19", phase));
        apply(11);                             // 3 to 11 is read as -8, never +8
        check(phase === 32'sd11, $sformatf("step of 8 read as -8: phase %0d, expected 11", phase));

        // random walk against the model
        model_phase = 11;
        c = 11;
        zero_e = 0;
        even_e = 0;
        mismatches = 0;
        for (int n = 0; n < 20000; n++) begin
            step = $urandom_range(14) - 7;
            if (n % 5000 < 2500) step = (step + 1) / 2 + 1;   // drift one way, then back
            else step = (step - 1) / 2 - 1;
            c = (c + step + TAPS) % TAPS;
            model_phase += step;
            apply(c);
            if (e == 0) zero_e++;
            if (e % 2 == 0) even_e++;
            if (phase != model_phase || e != model_e(model_phase)) mismatches++;
        end
        check(zero_e == 0, $sformatf("e was zero %0d times", zero_e));
        check(even_e == 0, $sformatf("e was even %0d times", even_e));
        check(mismatches == 0, $sformatf("%0d cycles differ from the model (last phase %0d, model %0d)",
                                         mismatches, phase, model_phase));

        // invalid code
        @(negedge clk) code_valid = 1'b0; code = 4'(c + 5);
        @(posedge clk) #1;
        check(phase == model_phase, "an invalid code does not move the phase");

        // second reset
        rst_n = 1'b0;
        #1 check(phase_valid === 1'b0 && e === 12'sd1, "reset clears the phase");
        @(negedge clk) rst_n = 1'b1;
        apply(4);
        check(phase === 32'sd4, $sformatf("after a second reset the first code sets the phase: %0d", phase));

        finish_test;
    end
endmodule
