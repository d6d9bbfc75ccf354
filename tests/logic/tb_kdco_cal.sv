// ----------------------------------------------------------------------------
// tb_kdco_cal.sv   Gain, step and span calibration against known drifts
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_kdco_cal;
    localparam real TCK_NS       = 10.0;
    localparam real KDCO_NOMINAL = 0.1024;     // TDC LSB a cycle per tracking LSB
    localparam int  KP_RESET     = 61341;
    localparam int  KI_RESET     = 188;
    localparam int  MAX_CYCLES   = 4000;
    localparam real STEP_ERROR   = 0.3;        // tracking LSB
    localparam real SPAN_ERROR   = 0.5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        abort = 1'b0;
    logic [2:0]  band_coarse = 3'd3;
    logic [3:0]  band_medium = 4'd6;
    logic [15:0] phase = '0;
    logic        busy, done, restart, load, gain_we, step_we, step_down, span_we, span_select;
    logic [23:0] load_word;
    logic [3:0]  load_medium, step_index;
    logic [2:0]  load_coarse;
    logic [17:0] gain_kdco, gain_kp, gain_ki;
    logic [11:0] step_value;
    logic [16:0] span_value;

    `include "check.svh"

    kdco_cal dut (
        .clk(clk), .rst_n(rst_n), .start(start), .abort(abort), .band_coarse(band_coarse),
        .band_medium(band_medium), .phase(phase), .busy(busy), .done(done), .restart(restart),
        .load(load), .load_word(load_word), .load_medium(load_medium), .load_coarse(load_coarse),
        .gain_we(gain_we), .gain_kdco(gain_kdco), .gain_kp(gain_kp), .gain_ki(gain_ki),
        .step_we(step_we), .step_down(step_down), .step_index(step_index),
        .step_value(step_value), .span_we(span_we), .span_select(span_select),
        .span_value(span_value));

    always #(TCK_NS / 2) clk = ~clk;

    // ---- DCO and TDC -----------------------------------------------------------

    // A code's position is its distance down in frequency in tracking LSB: the coarse codes'
    // positions, the medium steps below the medium code, and the word. Drift is an offset less
    // Kdco times the position from the band codes at word 8.
    real kdco       = KDCO_NOMINAL;
    real offset     = 0.3;
    real steps [15];
    real spans [7];                            // coarse c to c + 1
    bit  tdc_dead   = 1'b0;
    int  word_now   = 8;
    int  medium_now = 6;
    int  coarse_now = 3;
    real dco_phase  = 0.41;
    int  sample_pipe [2];

    function automatic real position(input int c, input int m, input real w);
        real p;
        p = w;
        for (int i = 0; i < c; i++) p += spans[i];
        for (int i = 0; i < m; i++) p += steps[i];
        return p;
    endfunction

    function automatic real drift(input int c, input int m, input real w);
        return offset - kdco * (position(c, m, w) - position(band_coarse, band_medium, 8.0));
    endfunction

    // unequal steps from 5.0 to 15.0 and spans from 95 to 125
    task automatic set_steps(input int seed);
        for (int i = 0; i < 15; i++) steps[i] = 5.0 + 1.0 * ((i * 7 + seed) % 11);
        for (int i = 0; i < 7; i++) spans[i] = 95.0 + 5.0 * ((i * 3 + seed) % 7);
    endtask

    // uniform steps, for the drift limits at the rails
    task automatic set_uniform(input real step_size, input real span);
        for (int i = 0; i < 15; i++) steps[i] = step_size;
        for (int i = 0; i < 7; i++) spans[i] = span;
    endtask

    // The phase is taken by the TDC in whole codes and reaches the calibration two edges later.
    always @(posedge clk) begin
        dco_phase = dco_phase + drift(coarse_now, medium_now, word_now);
        phase <= 16'(sample_pipe[1]);
        sample_pipe[1] = sample_pipe[0];
        sample_pipe[0] = tdc_dead ? 5 : int'($floor(dco_phase));
        if (load) begin
            word_now   = load_word >> 20;
            medium_now = load_medium;
            coarse_now = load_coarse;
        end
    end

    // tables as the register block keeps them
    logic [11:0] up_table [16];
    logic [11:0] down_table [16];
    logic [16:0] span_table [2];
    bit          span_written [2];
    always @(posedge clk) begin
        if (step_we) begin
            if (step_down) down_table[step_index] <= step_value;
            else           up_table[step_index]   <= step_value;
        end
        if (span_we) begin
            span_table[span_select]   <= span_value;
            span_written[span_select] = 1'b1;
        end
    end

    logic [17:0] kdco_written, kp_written, ki_written;
    bit          gains_written;
    always @(posedge clk) if (gain_we) begin
        gains_written = 1'b1;
        kdco_written  = gain_kdco;
        kp_written    = gain_kp;
        ki_written    = gain_ki;
    end

    // ---- tasks -----------------------------------------------------------------

    task automatic run_cal(input real k, input int c, input int m, output int cycles,
                           output bit restarted);
        kdco = k;
        band_coarse = 3'(c);
        band_medium = 4'(m);
        gains_written = 1'b0;
        for (int i = 0; i < 16; i++) begin
            up_table[i] = 12'hfff;
            down_table[i] = 12'hfff;
        end
        span_written[0] = 1'b0;
        span_written[1] = 1'b0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = -1;
        restarted = 1'b0;
        for (int n = 0; n < MAX_CYCLES; n++) begin
            @(posedge clk) #1;
            if (done || restart) begin
                cycles = n + 1;
                restarted = restart;
                @(posedge clk) #1;             // the last write lands with done
                return;
            end
        end
    endtask

    function automatic bit near(input real x, input real expected, input real tolerance);
        return x >= expected * (1.0 - tolerance) && x <= expected * (1.0 + tolerance);
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // The sweep reads code k + 1 from code k while k is less than five codes from the band
    // code, k's drift is within 5 LSB a cycle and the next drift within 7. The cases keep every
    // drift clear of those limits.
    task automatic expected_range(input int c, input int m, output int bottom, output int top);
        top = m;
        while (top < 15 && top < m + 5 && magnitude(drift(c, top, 8.0)) <= 5.0 &&
               magnitude(drift(c, top + 1, 8.0)) <= 7.0)
            top++;
        bottom = m;
        while (bottom > 0 && bottom > m - 5 && magnitude(drift(c, bottom, 8.0)) <= 5.0 &&
               magnitude(drift(c, bottom - 1, 8.0)) <= 7.0)
            bottom--;
    endtask

    // Kdco, gains, every measured step, the mean beyond, and the two coarse spans
    task automatic check_results(input string name, input int c, input int m);
        string steps_read;
        bit    steps_ok, mean_ok, reverse_ok;
        int    bottom, top, count, sum, mean;
        real   worst, table_below, true_below, table_above, true_above, expected;

        $display("%s: Kdco %.5f (%.5f), kp %0d, ki %0d", name, kdco_written / 65536.0, kdco,
                 kp_written, ki_written);
        check(near(kdco_written / 65536.0, kdco, 0.02),
              $sformatf("%s: Kdco %.5f within 2%% of %.5f", name, kdco_written / 65536.0, kdco));
        check(near(kp_written, KP_RESET * KDCO_NOMINAL / kdco, 0.02),
              $sformatf("%s: kp %0d within 2%% of %.0f", name, kp_written, KP_RESET * KDCO_NOMINAL / kdco));
        check(near(ki_written, KI_RESET * KDCO_NOMINAL / kdco, 0.03),
              $sformatf("%s: ki %0d within 3%% of %.1f", name, ki_written, KI_RESET * KDCO_NOMINAL / kdco));

        // measured pairs k, k + 1 for k from bottom to top - 1
        expected_range(c, m, bottom, top);
        steps_read = "";
        steps_ok = 1'b1;
        reverse_ok = 1'b1;
        worst = 0.0;
        count = 0;
        sum = 0;
        for (int i = bottom; i < top; i++) begin
            real error;
            error = up_table[i] / 256.0 - steps[i];
            if (magnitude(error) > worst) worst = magnitude(error);
            steps_read = {steps_read, $sformatf(" %0d:%.3f(%.1f)", i, up_table[i] / 256.0, steps[i])};
            if (magnitude(error) > STEP_ERROR) steps_ok = 1'b0;
            if (down_table[i + 1] != up_table[i]) reverse_ok = 1'b0;
            count++;
            sum += up_table[i];
        end
        $display("%s: measured %0d to %0d, worst step error %.3f LSB;%s", name, bottom, top,
                 worst, steps_read);
        check(count > 0 && steps_ok,
              $sformatf("%s: %0d steps from %0d to %0d within %.1f LSB", name, count, bottom, top,
                        STEP_ERROR));
        check(reverse_ok, $sformatf("%s: STEP_DOWN[k + 1] equal to STEP_UP[k]", name));

        // the rest at the mean of the measured entries
        mean = count > 0 ? (sum + count / 2) / count : 2560;
        mean_ok = up_table[15] == 12'hfff && down_table[0] == 12'hfff;
        for (int i = 0; i < 15; i++)
            if (i < bottom || i >= top)
                if (up_table[i] > mean + 1 || up_table[i] + 1 < mean || down_table[i + 1] != up_table[i])
                    mean_ok = 1'b0;
        check(mean_ok, $sformatf("%s: steps outside %0d..%0d at the mean %.3f", name, bottom, top,
                                 mean / 256.0));

        // L(m) and L(15) - L(m) as the table has them, against the true ones
        table_below = 0.0;
        true_below = 0.0;
        for (int i = 0; i < m; i++) begin
            table_below += up_table[i] / 256.0;
            true_below += steps[i];
        end
        table_above = 0.0;
        true_above = 0.0;
        for (int i = m; i < 15; i++) begin
            table_above += up_table[i] / 256.0;
            true_above += steps[i];
        end
        // A neighbour whose drift is past 7 LSB a cycle is not read and leaves its span alone.
        if (c < 7 && magnitude(drift(c + 1, 0, 8.0)) > 7.0) begin
            check(!span_written[0], $sformatf("%s: SPAN_UP not written, drift %.2f", name,
                                              drift(c + 1, 0, 8.0)));
        end else if (c < 7) begin
            expected = spans[c] + table_below - true_below;
            check(span_written[0] && magnitude(span_table[0] / 256.0 - expected) <= SPAN_ERROR,
                  $sformatf("%s: SPAN_UP %.3f, %.3f expected (true %.1f)", name,
                            span_table[0] / 256.0, expected, spans[c]));
        end else begin
            check(!span_written[0], $sformatf("%s: no SPAN_UP at coarse 7", name));
        end
        if (c > 0 && magnitude(drift(c - 1, 15, 8.0)) > 7.0) begin
            check(!span_written[1], $sformatf("%s: SPAN_DOWN not written, drift %.2f", name,
                                              drift(c - 1, 15, 8.0)));
        end else if (c > 0) begin
            expected = spans[c - 1] + table_above - true_above;
            check(span_written[1] && magnitude(span_table[1] / 256.0 - expected) <= SPAN_ERROR,
                  $sformatf("%s: SPAN_DOWN %.3f, %.3f expected (true %.1f)", name,
                            span_table[1] / 256.0, expected, spans[c - 1]));
        end else begin
            check(!span_written[1], $sformatf("%s: no SPAN_DOWN at coarse 0", name));
        end
    endtask

    // ---- cases -----------------------------------------------------------------

    initial begin
        int cycles;
        bit restarted;

        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // unequal steps at nominal, 0.68 and 1.6 times nominal
        set_steps(0);
        run_cal(KDCO_NOMINAL, 3, 6, cycles, restarted);
        $display("nominal: %0d cycles", cycles);
        check(cycles > 0 && !restarted && gains_written, "nominal: done, gains written");
        check_results("nominal", 3, 6);

        offset = -0.45;
        run_cal(0.068, 4, 9, cycles, restarted);
        $display("0.068: %0d cycles", cycles);
        check(cycles > 0 && !restarted && gains_written, "0.068: done, gains written");
        check_results("0.068", 4, 9);

        offset = 0.1;
        set_steps(4);
        run_cal(0.165, 2, 3, cycles, restarted);
        check(cycles > 0 && !restarted && gains_written, "0.165: done, gains written");
        check_results("0.165", 2, 3);

        // band codes at and next to the rails, coarse codes at both ends
        set_steps(2);
        offset = 0.3;
        for (int k = 0; k < 4; k++) begin
            int m, c;
            m = (k < 2) ? k : 12 + k;
            c = (k < 2) ? 7 : 0;
            run_cal(KDCO_NOMINAL, c, m, cycles, restarted);
            check(cycles > 0 && !restarted, $sformatf("coarse %0d, medium %0d: done", c, m));
            check_results($sformatf("coarse %0d, medium %0d", c, m), c, m);
        end

        // Large uniform steps stop the sweep on its drift limit and small ones on its reach.
        // The longest run, ten steps and both neighbours, gives the cold start's budget.
        set_uniform(12.0, 120.0);
        run_cal(KDCO_NOMINAL, 3, 7, cycles, restarted);
        check(cycles > 0 && !restarted, "steps of 12: done");
        check_results("steps of 12", 3, 7);
        set_uniform(4.6, 60.0);
        run_cal(KDCO_NOMINAL, 3, 7, cycles, restarted);
        $display("ten steps: %0d cycles", cycles);
        check(cycles > 0 && !restarted, "steps of 4.6: done");
        check_results("steps of 4.6", 3, 7);

        // Drifts within a few thousandths of a whole LSB a cycle put a code boundary inside a
        // window, the worst case for quantization. Over a spread of starting phases every step
        // stays within the bound 2 / (64 x Kdco) = 0.305 tracking LSB.
        set_uniform(10.0, 100.0);
        offset = 0.004;
        begin
            real worst;
            worst = 0.0;
            for (int k = 0; k < 8; k++) begin
                int bottom, top;
                dco_phase = 0.05 + 0.125 * k;
                run_cal(KDCO_NOMINAL, 3, 7, cycles, restarted);
                expected_range(3, 7, bottom, top);
                for (int i = bottom; i < top; i++)
                    if (magnitude(up_table[i] / 256.0 - steps[i]) > worst)
                        worst = magnitude(up_table[i] / 256.0 - steps[i]);
            end
            $display("near-integer drifts: worst step error %.3f LSB", worst);
            check(worst <= 0.305, $sformatf("near-integer drifts: steps within 0.305 LSB (%.3f)", worst));
        end

        // out of range, backwards and a TDC that gives one code: a restart, no gains
        set_steps(0);
        offset = 0.3;
        run_cal(3.3 * KDCO_NOMINAL, 3, 6, cycles, restarted);
        check(cycles > 0 && restarted && !gains_written, "3.3 x nominal: restart, no gains");
        run_cal(0.45 * KDCO_NOMINAL, 3, 6, cycles, restarted);
        check(cycles > 0 && restarted && !gains_written, "0.45 x nominal: restart, no gains");
        run_cal(-KDCO_NOMINAL, 3, 6, cycles, restarted);
        check(cycles > 0 && restarted && !gains_written, "ring backwards: restart, no gains");
        tdc_dead = 1'b1;
        run_cal(KDCO_NOMINAL, 3, 6, cycles, restarted);
        check(cycles > 0 && restarted && !gains_written, "constant TDC code: restart, no gains");
        tdc_dead = 1'b0;

        finish_test;
    end
endmodule
