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
    logic               clear = 1'b0;
    logic [3:0]         code_q;
    logic               valid;
    logic [15:0]        phase;
    logic signed [7:0]  d;
    logic signed [11:0] e;

    `include "check.svh"

    phase_unwrap dut (.clk(clk), .rst_n(rst_n), .code(code), .code_valid(code_valid),
                      .target(target), .clear(clear), .code_q(code_q), .valid(valid),
                      .phase(phase), .d(d), .e(e));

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

    // one edge with clear asserted
    task automatic clear_phase;
        @(negedge clk);
        clear = 1'b1;
        code_valid = 1'b1;
        @(posedge clk);
        #1;
        @(negedge clk);
        clear = 1'b0;
        code_valid = 1'b0;
    endtask

    function automatic int saturate_d(input int x);
        return x > 127 ? 127 : (x < -128 ? -128 : x);
    endfunction

    // phase - target, read as -8..7
    function automatic int wrap_offset(input int c, input int t);
        int x;
        x = (c - t + TAPS) % TAPS;
        return x >= 8 ? x - TAPS : x;
    endfunction

    // all outputs against a model phase
    function automatic bit agrees(input int model_phase, input int model_target);
        int model_d;
        model_d = saturate_d(model_phase - model_target);
        return valid === 1'b1 && phase === 16'(model_phase) && d === 8'(model_d)
               && e === 12'(2 * model_d + 1) && code_q === 4'(model_phase);
    endfunction

    // ---- cases -------------------------------------------------------------

    initial begin
        int model_phase, c, step, mismatches, zero_e, even_e, in_range, saturated;

        // in reset
        #1 rst_n = 1'b0;
        #1 check(valid === 1'b0 && d === 8'sd0 && e === 12'sd1, "in reset: not valid, d = 0, e = +1");
        #13 rst_n = 1'b1;

        // An invalid code leaves the phase unset.
        @(negedge clk) code = 4'd2;
        @(posedge clk) #1;
        check(valid === 1'b0, "no valid code: valid stays low");

        // first code on target
        apply(13);
        check(agrees(13, 13), $sformatf("first code on target: phase %0d, d %0d, e %0d", phase, d, e));
        check(e === 12'sd1, $sformatf("on target: e = %0d half-LSB, expected +1", e));

        // forward across the wrap
        apply(14); apply(15); apply(0); apply(1); apply(2);
        check(agrees(18, 13), $sformatf("forward across the wrap: phase %0d d %0d, expected 18, 5", phase, d));
        check(e === 12'sd11, $sformatf("e = %0d, expected 2*(18-13)+1 = 11", e));

        // backward across the wrap
        apply(1); apply(0); apply(15); apply(14);
        check(agrees(14, 13), $sformatf("backward across the wrap: phase %0d, expected 14", phase));

        // below the target
        apply(12);
        check(e === -12'sd1, $sformatf("half a code below: e = %0d, expected -1", e));

        // largest steps, +7 and -8
        apply(3);                              // 12 to 3 is +7
        check(agrees(19, 13), $sformatf("step +7: phase %0d, expected 19", phase));
        apply(11);                             // 3 to 11 is read as -8, never +8
        check(agrees(11, 13), $sformatf("step of 8 read as -8: phase %0d, expected 11", phase));

        // invalid code holds
        @(negedge clk) code_valid = 1'b0; code = 4'd0;
        @(posedge clk) #1;
        check(agrees(11, 13), "an invalid code does not move the phase");

        // first code 15 against target 0
        target = 4'd0;
        clear_phase;
        check(valid === 1'b0 && d === 8'sd0 && e === 12'sd1, "clear: not valid, d = 0, e = +1");
        apply(15);
        check(d === -8'sd1 && e === -12'sd1 && phase === 16'hffff,
              $sformatf("first code 15, target 0: d %0d, e %0d, phase %h (expected -1, -1, ffff)", d, e, phase));
        apply(0);
        check(agrees(0, 0), $sformatf("then code 0: phase %0d, d %0d", phase, d));

        // every first code against every target
        mismatches = 0;
        for (int t = 0; t < TAPS; t++) begin
            for (int first = 0; first < TAPS; first++) begin
                target = 4'(t);
                clear_phase;
                apply(first);
                model_phase = t + wrap_offset(first, t);
                if (!agrees(model_phase, t)) begin
                    mismatches++;
                    $display("FAIL: first code %0d, target %0d: phase %0d, d %0d, e %0d", first, t,
                             $signed(phase), d, e);
                end
            end
        end
        check(mismatches == 0, $sformatf("%0d of 256 first-code/target pairs wrong", mismatches));

        // saturation, far ahead and back
        target = 4'd5;
        clear_phase;
        apply(5);
        model_phase = 5;
        mismatches = 0;
        for (int n = 0; n < 60; n++) begin
            model_phase += 7;
            apply(model_phase % TAPS);
            if (!agrees(model_phase, 5)) mismatches++;
        end
        check(d === 8'sd127 && e === 12'sd255, $sformatf("far ahead: d %0d, e %0d", d, e));
        for (int n = 0; n < 120; n++) begin
            model_phase -= 8;
            apply((model_phase % TAPS + TAPS) % TAPS);
            if (!agrees(model_phase, 5)) mismatches++;
        end
        check(d === -8'sd128 && e === -12'sd255, $sformatf("far behind: d %0d, e %0d", d, e));
        check(mismatches == 0, $sformatf("%0d cycles wrong while saturating", mismatches));

        // random walk against the model, target changed at times
        clear_phase;
        apply(9);
        model_phase = 5 + wrap_offset(9, 5);
        c = 9;
        zero_e = 0;
        even_e = 0;
        in_range = 0;
        saturated = 0;
        mismatches = 0;
        for (int n = 0; n < 20000; n++) begin
            // held within about 150 LSB of the target, across the saturation of d
            step = $urandom_range(15) - 8;
            if (model_phase - int'(target) > 150 && step > 0) step = -step;
            if (model_phase - int'(target) < -150 && step < 0) step = -step;
            if (step == 8) step = 7;
            if (n % 3000 == 2999) target = 4'($urandom_range(15));
            c = (c + step + TAPS) % TAPS;
            model_phase += step;
            apply(c);
            if (e == 0) zero_e++;
            if (e % 2 == 0) even_e++;
            if (d == 127 || d == -128) saturated++;
            else in_range++;
            if (!agrees(model_phase, int'(target))) begin
                if (mismatches < 5)
                    $display("cycle %0d: phase %0d d %0d, model %0d target %0d", n, $signed(phase), d,
                             model_phase, target);
                mismatches++;
            end
        end
        check(zero_e == 0, $sformatf("e was zero %0d times", zero_e));
        check(even_e == 0, $sformatf("e was even %0d times", even_e));
        check(mismatches == 0, $sformatf("%0d cycles differ from the model", mismatches));
        check(in_range > 2000 && saturated > 2000,
              $sformatf("walk covers both regimes: %0d cycles in range, %0d saturated", in_range, saturated));

        // second reset
        rst_n = 1'b0;
        #1 check(valid === 1'b0 && e === 12'sd1, "reset clears the phase");
        @(negedge clk) rst_n = 1'b1;
        target = 4'd0;
        apply(15);
        check(agrees(-1, 0), $sformatf("after a second reset the first code is wrapped: phase %0d", $signed(phase)));

        finish_test;
    end
endmodule
