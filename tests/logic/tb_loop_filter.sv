// ----------------------------------------------------------------------------
// tb_loop_filter.sv   Unit test of the loop filter
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_loop_filter;
    localparam int  FRAC_BITS   = 20;
    localparam int  WORD_BITS   = 4 + FRAC_BITS;
    localparam int  DS_BITS     = 8;
    localparam int  DS_CYCLES   = 1 << DS_BITS;     // one accumulator cycle
    localparam int  ONE         = 1 << FRAC_BITS;   // one tracking LSB in the word
    localparam int  KP_Q        = 255852;           // block defaults, per half LSB
    localparam int  KI_Q        = 786;
    localparam int  MEDIUM_STEP = 10;               // tracking LSBs
    localparam real TCK_NS      = 10.0;

    logic                 clk = 1'b0;
    logic                 rst_n;
    logic                 preset_load = 1'b0;
    logic [WORD_BITS-1:0] preset_word = '0;
    logic [3:0]           preset_medium = 4'd7;
    logic                 enable = 1'b0;
    logic                 e_valid = 1'b1;
    logic signed [11:0]   e = 12'sd1;
    logic                 hop_enable = 1'b1;
    logic [3:0]           track_code;
    logic [3:0]           medium_code;
    logic [WORD_BITS-1:0] integral;

    `include "check.svh"

    loop_filter dut (.clk(clk), .rst_n(rst_n), .preset_load(preset_load),
                     .preset_word(preset_word), .preset_medium(preset_medium), .enable(enable),
                     .e_valid(e_valid), .e(e), .hop_enable(hop_enable),
                     .medium_step_word(WORD_BITS'(MEDIUM_STEP) << FRAC_BITS),
                     .track_code(track_code), .medium_code(medium_code), .integral(integral));

    // ---- stimulus ----------------------------------------------------------

    always #(TCK_NS / 2) clk = ~clk;

    // preset, loop open
    task automatic preset(input int word, input int medium_preset);
        @(negedge clk);
        preset_word = WORD_BITS'(word);
        preset_medium = 4'(medium_preset);
        preset_load = 1'b1;
        enable = 1'b0;
        @(negedge clk);
        preset_load = 1'b0;
    endtask

    // n cycles at a fixed error, sum of the tracking codes
    task automatic run(input int n, input int e_half, input bit closed, output int sum);
        sum = 0;
        for (int i = 0; i < n; i++) begin
            if (i > 0) @(negedge clk);           // first cycle starts at this negedge
            e = 12'(e_half);
            enable = closed;
            @(posedge clk);
            #1 sum += track_code;
        end
    endtask

    // ---- reference model ---------------------------------------------------

    localparam longint WORD_CEIL = 15 * longint'(ONE) - 1;

    function automatic longint clamp_word(input longint x);
        return x < 0 ? 0 : (x > WORD_CEIL ? WORD_CEIL : x);
    endfunction

    // integral, hops at 0 and 14, word, delta-sigma carry
    longint ref_integral;
    int     ref_medium, ref_ds, ref_track;
    task automatic reference_step(input int e_half);
        longint w;
        ref_integral = clamp_word(ref_integral + longint'(KI_Q) * e_half);
        if ((ref_integral >> FRAC_BITS) >= 14 && ref_medium != 15) begin
            ref_medium++;
            ref_integral = clamp_word(ref_integral - longint'(MEDIUM_STEP) * ONE);
        end else if ((ref_integral >> FRAC_BITS) <= 0 && ref_medium != 0) begin
            ref_medium--;
            ref_integral = clamp_word(ref_integral + longint'(MEDIUM_STEP) * ONE);
        end
        w = clamp_word(ref_integral + longint'(KP_Q) * e_half);
        ref_ds = ref_ds + int'((w >> (FRAC_BITS - DS_BITS)) % DS_CYCLES);
        ref_track = int'(w >> FRAC_BITS) + ref_ds / DS_CYCLES;
        ref_ds = ref_ds % DS_CYCLES;
    endtask

    // ---- cases -------------------------------------------------------------

    initial begin
        int sum, word, integral_before, frac8;

        // reset
        rst_n = 1'b0;
        #12 rst_n = 1'b1;
        check(track_code === 4'd0 && medium_code === 4'd0 && integral === '0, "reset values");

        // preset
        preset(7 * ONE + ONE / 2, 7);
        check(track_code === 4'd7 && medium_code === 4'd7 && integral === WORD_BITS'(7 * ONE + ONE / 2),
              "preset loads word and medium code");

        // sign, latency one cycle
        run(1, 9, 1'b1, sum);
        check(sum >= 9, $sformatf("e = +9 half-LSB raises the code from 7 to %0d (expected 9 or 10)", sum));
        check(integral === WORD_BITS'(7 * ONE + ONE / 2 + 9 * KI_Q),
              $sformatf("integral grew by KI*e: %0d", integral));

        preset(7 * ONE + ONE / 2, 7);
        run(1, -9, 1'b1, sum);
        check(sum <= 5, $sformatf("e = -9 half-LSB lowers the code from 7 to %0d (expected 4 or 5)", sum));
        check(integral === WORD_BITS'(7 * ONE + ONE / 2 - 9 * KI_Q),
              $sformatf("integral fell by KI*e: %0d", integral));

        // proportional step, mean code over one accumulator cycle
        preset(6 * ONE, 7);
        integral_before = 6 * ONE;
        run(DS_CYCLES, 1, 1'b1, sum);
        word = integral_before + KP_Q + (DS_CYCLES + 1) * KI_Q / 2;
        check(sum >= (word * DS_CYCLES / ONE) - 2 && sum <= (word * DS_CYCLES / ONE) + 2,
              $sformatf("mean code with e = +1 over %0d cycles: %0d/%0d, word %0d/%0d",
                        DS_CYCLES, sum, DS_CYCLES, word, ONE));

        // delta-sigma average, loop open
        for (int f = 0; f < 16; f++) begin
            frac8 = (f * 37 + 5) % DS_CYCLES;
            preset(5 * ONE + frac8 * (ONE / DS_CYCLES) + 123, 7);
            run(DS_CYCLES, 1, 1'b0, sum);
            check(sum == 5 * DS_CYCLES + frac8,
                  $sformatf("delta-sigma: fraction %0d/256 gave a code sum %0d, expected %0d",
                            frac8, sum, 5 * DS_CYCLES + frac8));
        end

        // range under large errors
        preset(7 * ONE, 7);
        hop_enable = 1'b0;
        run(2000, 2047, 1'b1, sum);
        check(track_code === 4'd15 || track_code === 4'd14, $sformatf("e at +max: code %0d", track_code));
        check(all_known(track_code) && integral < WORD_BITS'(15 * ONE), "word held below 15");
        run(2000, -2048, 1'b1, sum);
        check(track_code === 4'd0 && integral === '0, $sformatf("e at -max: code %0d", track_code));

        // medium hop up
        hop_enable = 1'b1;
        preset(14 * ONE - 100, 7);
        run(1, 1, 1'b1, sum);
        check(medium_code === 4'd8, $sformatf("hop up: medium code %0d, expected 8", medium_code));
        check(integral === WORD_BITS'(14 * ONE - 100 + KI_Q - MEDIUM_STEP * ONE),
              $sformatf("hop up: integral %0d, expected 4 + fraction", integral));

        // medium hop down
        preset(ONE + 1000, 7);
        run(1, -1, 1'b1, sum);
        check(medium_code === 4'd7 && integral === WORD_BITS'(ONE + 1000 - KI_Q), "above the rail: no hop");

        preset(100, 7);
        run(1, -1, 1'b1, sum);
        check(medium_code === 4'd6, $sformatf("hop down: medium code %0d, expected 6", medium_code));
        check(integral === WORD_BITS'(MEDIUM_STEP * ONE),
              $sformatf("hop down: integral %0d, expected 10 (clamped at 0, then +10)", integral));

        // no hop past the bank end
        preset(14 * ONE - 100, 15);
        run(1, 1, 1'b1, sum);
        check(medium_code === 4'd15 && integral >= WORD_BITS'(14 * ONE - 100),
              "medium code 15: no hop, the integral stays at its rail");

        // hops disabled
        hop_enable = 1'b0;
        preset(14 * ONE - 100, 7);
        run(1, 1, 1'b1, sum);
        check(medium_code === 4'd7, "hops disabled: medium code unchanged");

        // random run against the reference
        begin
            int mismatches, e_now, r;
            hop_enable = 1'b1;
            preset(7 * ONE + 12345, 7);
            ref_integral = 7 * ONE + 12345;
            ref_medium = 7;
            ref_ds = 0;
            mismatches = 0;
            for (int n = 0; n < 50000; n++) begin
                r = $urandom_range(99);
                if (r < 80) e_now = 2 * ($urandom_range(16) - 8) + 1;          // +-8 LSB
                else if (r < 95) e_now = 2 * ($urandom_range(200) - 100) + 1; // +-100 LSB
                else e_now = $urandom_range(4095) - 2048;                     // full range
                run(1, e_now, 1'b1, sum);
                reference_step(e_now);
                if (track_code != ref_track || medium_code != ref_medium ||
                    longint'(integral) != ref_integral) begin
                    if (mismatches < 5)
                        $display("cycle %0d e %0d: code %0d/%0d medium %0d/%0d integral %0d/%0d",
                                 n, e_now, track_code, ref_track, medium_code, ref_medium,
                                 integral, ref_integral);
                    mismatches++;
                end
            end
            check(mismatches == 0, $sformatf("%0d of 50000 random cycles differ from the reference", mismatches));
        end

        finish_test;
    end
endmodule
