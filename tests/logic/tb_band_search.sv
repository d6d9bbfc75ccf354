// ----------------------------------------------------------------------------
// tb_band_search.sv   Band search against a DCO with known bands
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_band_search;
    localparam real TCK_NS      = 10.0;
    localparam real LSB_CYCLE   = 512.0;       // TDC LSB a reference cycle per unit of f error
    localparam int  MAX_CYCLES  = 4000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       abort = 1'b0;
    logic [9:0] window_sum = '0;
    logic       window_done = 1'b0;
    logic [15:0] phase = '0;
    logic       busy, coarse_done, done, fail, load;
    logic [2:0] load_coarse, result_coarse;
    logic [3:0] load_medium, result_medium;

    `include "check.svh"

    band_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .abort(abort),
        .window_sum(window_sum), .window_done(window_done), .phase(phase),
        .busy(busy), .coarse_done(coarse_done), .done(done), .fail(fail), .load(load),
        .load_coarse(load_coarse), .load_medium(load_medium),
        .result_coarse(result_coarse), .result_medium(result_medium));

    always #(TCK_NS / 2) clk = ~clk;

    // ---- DCO, TDC and divider ------------------------------------------------

    real centre      = 1.0;                    // f at mid codes over the lock frequency
    real coarse_step = 0.024;                  // fraction of f a code
    real medium_step = 0.002;
    bit  div_dead   = 1'b0;
    int  coarse_now     = 0;
    int  medium_now     = 8;
    real dco_phase  = 0.37;                    // TDC LSB
    real div_phase  = 0.21;                    // divider periods
    int  code_prev  = 0;
    int  unwrapped  = 0;
    int  sample_pipe [2];
    int  div_pipe [2];
    int  cycle_in_window = 0;
    int  window_acc = 0;

    function automatic real f_rel(input int c, input int m);
        return centre * (1.0 - coarse_step * (c - 3.5)) * (1.0 - medium_step * (m - 7.5));
    endfunction

    // The TDC sees the phase modulo sixteen codes and the unwrap reads every step as -8..7,
    // as phase_unwrap does, so a drift over 8 LSB a cycle aliases here too. The phase reaches
    // the search two edges after its sample and the divider count likewise.
    always @(posedge clk) begin
        int code_now, step, edges;
        real rel;
        rel = f_rel(coarse_now, medium_now);
        dco_phase = dco_phase + LSB_CYCLE * (rel - 1.0);
        code_now = int'($floor(dco_phase)) % 16;
        if (code_now < 0) code_now += 16;
        step = (code_now - code_prev + 24) % 16 - 8;
        code_prev = code_now;
        unwrapped += step;
        edges = int'($floor(div_phase + rel)) - int'($floor(div_phase));
        div_phase = div_phase + rel;
        if (div_dead) edges = 0;

        phase <= 16'(sample_pipe[1]);
        sample_pipe[1] = sample_pipe[0];
        sample_pipe[0] = unwrapped;
        window_acc += div_pipe[1];
        div_pipe[1] = div_pipe[0];
        div_pipe[0] = edges;
        cycle_in_window++;
        if (cycle_in_window == 64) begin
            window_sum  <= 10'(window_acc);
            window_done <= 1'b1;
            window_acc = 0;
            cycle_in_window = 0;
        end else begin
            window_done <= 1'b0;
        end
        if (load) begin
            coarse_now = load_coarse;
            medium_now = load_medium;
        end
    end

    // ---- tasks -----------------------------------------------------------------

    // one search, cycles to the end or -1
    task automatic run_search(input real c, output int cycles, output bit failed);
        centre = c;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = -1;
        failed = 1'b0;
        for (int n = 0; n < MAX_CYCLES; n++) begin
            @(posedge clk) #1;
            if (done || fail) begin
                cycles = n + 1;
                failed = fail;
                return;
            end
        end
    endtask

    // codes of least |f error| over all the bands, tracking bank at mid-scale
    function automatic real best_error();
        real best;
        best = 1.0;
        for (int c = 0; c < 8; c++)
            for (int m = 0; m < 16; m++)
                if ((f_rel(c, m) - 1.0) ** 2 < best ** 2) best = f_rel(c, m) - 1.0;
        return best;
    endfunction

    // ---- cases -----------------------------------------------------------------

    initial begin
        int  cycles;
        bit  failed;
        real err;

        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // Coarse 4 is 0.25% slow and coarse 3 2.2% fast at medium 8, then the reverse.
        run_search(1.0145, cycles, failed);
        err = f_rel(result_coarse, result_medium) - 1.0;
        $display("centre 1.0145: coarse %0d medium %0d, error %.3f%%, %0d cycles", result_coarse,
                 result_medium, 100.0 * err, cycles);
        check(cycles > 0 && !failed, "centre 1.0145: search ends without failure");
        check(result_coarse == 3'd4, $sformatf("centre 1.0145: coarse 4, the nearer (%0d)", result_coarse));
        check(err * err <= (medium_step * 0.6) ** 2, $sformatf("centre 1.0145: within 0.6 of a medium step (%.3f%%)", 100.0 * err));
        check(coarse_now == result_coarse && medium_now == result_medium, "centre 1.0145: result codes loaded");

        run_search(0.9905, cycles, failed);
        err = f_rel(result_coarse, result_medium) - 1.0;
        $display("centre 0.9905: coarse %0d medium %0d, error %.3f%%, %0d cycles", result_coarse,
                 result_medium, 100.0 * err, cycles);
        check(cycles > 0 && !failed, "centre 0.9905: search ends without failure");
        check(result_coarse == 3'd3, $sformatf("centre 0.9905: coarse 3, the nearer (%0d)", result_coarse));
        check(err * err <= (medium_step * 0.6) ** 2, $sformatf("centre 0.9905: within 0.6 of a medium step (%.3f%%)", 100.0 * err));

        // Over a wide spread the search finds the codes of least error, or within one medium
        // step of them.
        for (int k = 0; k < 9; k++) begin
            real c;
            c = 0.92 + 0.02 * k + 0.0013 * k;
            run_search(c, cycles, failed);
            err = f_rel(result_coarse, result_medium) - 1.0;
            centre = c;
            check(cycles > 0 && !failed && (err - best_error()) ** 2 <= medium_step ** 2 &&
                  result_medium >= 4'd2 && result_medium <= 4'd13,
                  $sformatf("centre %.4f: coarse %0d medium %0d, error %.3f%% against best %.3f%%",
                            c, result_coarse, result_medium, 100.0 * err, 100.0 * best_error()));
        end

        // Other bank steps: coarse 2.0% with medium 0.25%, and coarse 2.8% with medium 0.18%
        // (medium range 2.9%, little overlap).
        for (int k = 0; k < 12; k++) begin
            real c;
            coarse_step = (k < 6) ? 0.020 : 0.028;
            medium_step = (k < 6) ? 0.0025 : 0.0018;
            c = 0.95 + 0.0173 * (k % 6) + 0.0011 * k;
            run_search(c, cycles, failed);
            err = f_rel(result_coarse, result_medium) - 1.0;
            check(cycles > 0 && !failed && (err - best_error()) ** 2 <= medium_step ** 2,
                  $sformatf("steps %.3f/%.4f, centre %.4f: coarse %0d medium %0d, error %.3f%% against best %.3f%%",
                            coarse_step, medium_step, c, result_coarse, result_medium,
                            100.0 * err, 100.0 * best_error()));
        end
        coarse_step = 0.024;
        medium_step = 0.002;

        // Target midway between coarse 4 and 5, where either needs a medium code within two
        // of a rail, so the neighbour is searched as well.
        run_search(1.02553, cycles, failed);
        err = f_rel(result_coarse, result_medium) - 1.0;
        $display("centre 1.02553: coarse %0d medium %0d, error %.3f%%, %0d cycles", result_coarse,
                 result_medium, 100.0 * err, cycles);
        check(cycles > 0 && !failed && result_medium >= 4'd1 && result_medium <= 4'd14 &&
              err * err <= (medium_step * 0.6) ** 2,
              $sformatf("centre 1.02553: medium code %0d off the rails, error %.3f%%", result_medium,
                        100.0 * err));

        // outside every band, both ways
        run_search(1.15, cycles, failed);
        check(cycles > 0 && failed, "centre 1.15: too fast at every band, fail");
        check(coarse_now == 7, $sformatf("centre 1.15: left at coarse 7 (%0d)", coarse_now));
        run_search(0.85, cycles, failed);
        check(cycles > 0 && failed, "centre 0.85: too slow at every band, fail");
        check(coarse_now == 0, $sformatf("centre 0.85: left at coarse 0 (%0d)", coarse_now));

        // Just past the end bands, 0.5% fast at coarse 7 medium 15 and 0.5% slow at coarse 0
        // medium 0. The count is within its limit and the drift left decides.
        run_search(1.1139, cycles, failed);
        check(cycles > 0 && failed, $sformatf("centre 1.1139: fast at coarse 7 medium 15, fail (%0d %0d)",
                                              coarse_now, medium_now));
        run_search(0.90433, cycles, failed);
        check(cycles > 0 && failed, $sformatf("centre 0.90433: slow at coarse 0 medium 0, fail (%0d %0d)",
                                              coarse_now, medium_now));

        // divider stopped
        div_dead = 1'b1;
        run_search(1.0, cycles, failed);
        check(cycles > 0 && failed, "no divider edges: fail");
        div_dead = 1'b0;

        // abort returns to idle
        centre = 1.0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (100) @(negedge clk);
        abort = 1'b1;
        @(negedge clk) abort = 1'b0;
        repeat (600) @(posedge clk);
        #1 check(!busy && !done && !fail, "abort: idle, no result");

        finish_test;
    end
endmodule
