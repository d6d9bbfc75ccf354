// ----------------------------------------------------------------------------
// tb_loop_filter.sv   Unit test of the loop filter
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_loop_filter;
    localparam int     FRAC_BITS    = 20;
    localparam int     ONE          = 1 << FRAC_BITS;    // one tracking LSB in the word
    localparam int     DS_CYCLES    = 256;
    localparam int     KP_RESET     = 61341;             // 0.234 per half LSB
    localparam int     KI_RESET     = 188;
    localparam int     KI_MAX       = 4095;
    localparam longint CEIL         = 15 * longint'(ONE) - 1;
    localparam real    TCK_NS       = 10.0;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               load = 1'b0;
    logic [23:0]        load_word = '0;
    logic [3:0]         load_medium = 4'd7;
    logic [2:0]         load_coarse = 3'd0;
    logic               close = 1'b0;
    logic               valid = 1'b1;
    logic signed [7:0]  d = '0;
    logic [17:0]        kp = 18'(KP_RESET);
    logic [17:0]        ki = 18'(KI_RESET);
    logic               dither_en = 1'b0;
    logic               hop_en = 1'b0;
    logic [11:0]        step_up_now = 12'd2624;           // 10.25 LSB
    logic [11:0]        step_down_now = 12'd2432;         // 9.5 LSB
    logic [3:0]         track_code;
    logic [3:0]         medium_code;
    logic [2:0]         coarse_code;
    logic [23:0]        integral;
    logic               hop_up;
    logic               hop_down;

    `include "check.svh"

    loop_filter dut (.clk(clk), .rst_n(rst_n), .load(load), .load_word(load_word),
                     .load_medium(load_medium), .load_coarse(load_coarse), .close(close),
                     .valid(valid), .d(d), .kp(kp), .ki(ki), .dither_en(dither_en),
                     .hop_en(hop_en), .step_up_now(step_up_now), .step_down_now(step_down_now),
                     .track_code(track_code), .medium_code(medium_code), .coarse_code(coarse_code),
                     .integral(integral), .hop_up(hop_up), .hop_down(hop_down));

    // ---- decode, unwrap and filter in a chain ------------------------------

    logic [15:0]        chain_tdc_q = '0;
    logic [3:0]         chain_code;
    logic               chain_code_valid;
    logic [3:0]         chain_code_q;
    logic               chain_valid;
    logic [15:0]        chain_phase;
    logic signed [7:0]  chain_d;
    logic signed [11:0] chain_e;
    logic               chain_load = 1'b0;
    logic               chain_close = 1'b0;
    logic [17:0]        chain_ki = '0;
    logic [3:0]         chain_track;
    logic [3:0]         chain_medium;
    logic [2:0]         chain_coarse;
    logic [23:0]        chain_integral;
    logic               chain_hop_up;
    logic               chain_hop_down;

    tdc_decode chain_decode (.clk(clk), .rst_n(rst_n), .tdc_q(chain_tdc_q), .code(chain_code),
                             .code_valid(chain_code_valid));
    phase_unwrap chain_unwrap (.clk(clk), .rst_n(rst_n), .code(chain_code),
                               .code_valid(chain_code_valid), .target(4'd4), .clear(1'b0),
                               .code_q(chain_code_q), .valid(chain_valid), .phase(chain_phase),
                               .d(chain_d), .e(chain_e));
    loop_filter chain_filter (.clk(clk), .rst_n(rst_n), .load(chain_load),
                              .load_word(24'(7 * ONE + ONE / 2)), .load_medium(4'd7),
                              .load_coarse(3'd3), .close(chain_close), .valid(chain_valid),
                              .d(chain_d), .kp(18'(KP_RESET)), .ki(chain_ki), .dither_en(1'b0),
                              .hop_en(1'b0), .step_up_now(12'd2560), .step_down_now(12'd2560),
                              .track_code(chain_track), .medium_code(chain_medium),
                              .coarse_code(chain_coarse), .integral(chain_integral),
                              .hop_up(chain_hop_up), .hop_down(chain_hop_down));

    // ---- stimulus ----------------------------------------------------------

    always #(TCK_NS / 2) clk = ~clk;

    // eight ones ending at tap k
    function automatic logic [15:0] pattern(input int k);
        logic [15:0] p;
        p = '0;
        for (int j = 0; j < 8; j++) p[(k - j + 16) % 16] = 1'b1;
        return p;
    endfunction

    // inputs change after a falling edge, outputs are read after the rising edge
    task automatic next_edge;
        @(posedge clk);
        #1;
    endtask

    task automatic load_filter(input longint value, input int medium_value);
        @(negedge clk);
        load_word = 24'(value);
        load_medium = 4'(medium_value);
        load_coarse = 3'(medium_value % 8);
        load = 1'b1;
        next_edge;
        @(negedge clk) load = 1'b0;
    endtask

    // ---- reference ---------------------------------------------------------

    // Cycle model of the filter, stepped at every rising edge with the inputs before it. The
    // proportional table is taken as settled for the current kp. The integral is held as its
    // high half, low half and pending carry, as the filter holds it.
    longint ref_high, ref_low, ref_increment;
    int     ref_carry, ref_ds, ref_track, ref_plan, ref_medium, ref_coarse, ref_ki;
    bit     ref_move, ref_move_up, ref_up_pending, ref_down_pending, ref_hop_up, ref_hop_down;

    function automatic longint p_entry(input int kp_value, input int e_value);
        return (longint'(kp_value) * e_value + 512) >>> 10;
    endfunction

    task automatic reference_reset;
        ref_high = 0; ref_low = 0; ref_carry = 0; ref_increment = 0; ref_ds = 0; ref_track = 0; ref_plan = 0;
        ref_medium = 0; ref_coarse = 0; ref_ki = 0; ref_move = 0; ref_move_up = 0;
        ref_up_pending = 0; ref_down_pending = 0; ref_hop_up = 0; ref_hop_down = 0;
    endtask

    task automatic reference_edge;
        bit     sample_in, up_now, down_now;
        int     d_clamped;
        longint sum, increment_next, high_resolved, increment_word, low_sum, high_sum;

        sample_in = close && valid;
        d_clamped = d > 7 ? 7 : (d < -8 ? -8 : d);
        high_resolved = ref_high + ref_carry;

        // tracking code and dither
        if (load) begin
            ref_track = load_word >> FRAC_BITS;
            ref_ds = 0;
        end else begin
            sum = high_resolved + (dither_en ? ref_ds : 0)
                  + (sample_in ? p_entry(kp, 2 * d_clamped + 1) : 0);
            ref_track = sum < 0 ? 0 : (sum >= 4096 ? 15 : int'((sum >> 8) % 16));
            ref_ds = dither_en ? int'(sum & 255) : 0;
        end

        // increment and hop decision
        up_now = hop_en && sample_in && !ref_move && (ref_high >> 8) >= 14 && ref_plan != 15;
        down_now = hop_en && sample_in && !ref_move && (ref_high >> 8) <= 0 && ref_plan != 0;
        increment_next = longint'(ref_ki) * (2 * d + 1);
        if (up_now) increment_next -= longint'(step_up_now) * 1024;
        if (down_now) increment_next += longint'(step_down_now) * 1024;

        // integral and medium code
        if (load) begin
            ref_high = load_word >> 12;
            ref_low = load_word & 4095;
            ref_carry = 0;
            ref_plan = load_medium;
            ref_medium = load_medium;
            ref_coarse = load_coarse;
            ref_up_pending = 0; ref_down_pending = 0; ref_hop_up = 0; ref_hop_down = 0;
        end else begin
            increment_word = 4 * ref_increment;
            low_sum = ref_low + (increment_word & 4095);
            high_sum = ref_high + ref_carry + (increment_word >>> 12);
            if (high_sum < 0) begin
                ref_high = 0; ref_low = 0; ref_carry = 0;
            end else if (high_sum > 3839) begin
                ref_high = 3839; ref_low = 4095; ref_carry = 0;
            end else begin
                ref_high = high_sum; ref_low = low_sum & 4095; ref_carry = int'(low_sum >> 12);
            end
            ref_hop_up = ref_up_pending;
            ref_hop_down = ref_down_pending;
            ref_medium = ref_plan;
            ref_up_pending = ref_move && ref_move_up;
            ref_down_pending = ref_move && !ref_move_up;
            if (ref_move) ref_plan += ref_move_up ? 1 : -1;
        end
        if (load || !sample_in) begin
            ref_increment = 0; ref_move = 0; ref_move_up = 0;
        end else begin
            ref_increment = increment_next; ref_move = up_now || down_now; ref_move_up = up_now;
        end
        ref_ki = ki > KI_MAX ? KI_MAX : ki;
    endtask

    function automatic longint ref_integral;
        return ref_high + ref_carry > 3839 ? CEIL : (ref_high + ref_carry) * 4096 + ref_low;
    endfunction

    function automatic bit agrees_with_reference;
        return track_code === 4'(ref_track) && integral === 24'(ref_integral())
               && medium_code === 4'(ref_medium) && coarse_code === 3'(ref_coarse)
               && hop_up === ref_hop_up && hop_down === ref_hop_down;
    endfunction

    // ---- cases -------------------------------------------------------------

    int kp_values [4] = '{97531, 1, 262143, KP_RESET};
    int fractions [5] = '{0, 1, 77, 128, 255};

    initial begin
        int sum, previous, errors, cycles;
        longint moved_word, moved_from;

        // reset
        #1 rst_n = 1'b0;
        #1 check(track_code === 4'd0 && medium_code === 4'd0 && integral === '0 && coarse_code === '0
                 && hop_up === 1'b0 && hop_down === 1'b0, "reset values");
        #10 rst_n = 1'b1;

        // proportional table after reset
        cycles = 0;
        while (dut.refresh_state != dut.REFRESH_IDLE || cycles == 0) begin
            next_edge;
            cycles++;
        end
        check(cycles <= 40, $sformatf("table after reset ready in %0d cycles", cycles));
        errors = 0;
        for (int j = 0; j < 16; j++)
            if (dut.p_table[j] != p_entry(KP_RESET, 2 * j - 15)) errors++;
        check(errors == 0, $sformatf("reset table: %0d entries differ from kp x e", errors));

        // table refresh after kp changes, exact ramp
        foreach (kp_values[i]) begin
            int new_kp, ramp_errors;
            new_kp = kp_values[i];
            @(negedge clk) kp = 18'(new_kp);
            ramp_errors = 0;
            cycles = 0;
            do begin
                next_edge;
                cycles++;
                if (dut.refresh_state == dut.REFRESH_RAMP && !dut.ramp_half
                    && $signed(dut.ramp) != longint'(new_kp) * (2 * int'(dut.refresh_index) - 15) + 512)
                    ramp_errors++;
            end while (dut.refresh_state != dut.REFRESH_IDLE);
            errors = 0;
            for (int j = 0; j < 16; j++)
                if (dut.p_table[j] != p_entry(new_kp, 2 * j - 15)) errors++;
            check(ramp_errors == 0, $sformatf("kp %0d: %0d ramp steps differ from kp x e + 512", new_kp, ramp_errors));
            check(errors == 0 && cycles <= 40,
                  $sformatf("kp %0d: %0d entries differ from kp x e rounded, %0d cycles", new_kp, errors, cycles));
        end

        // kp changed during a refresh
        @(negedge clk) kp = 18'd12345;
        repeat (8) next_edge;
        @(negedge clk) kp = 18'(KP_RESET);
        repeat (42) next_edge;
        errors = 0;
        for (int j = 0; j < 16; j++)
            if (dut.p_table[j] != p_entry(KP_RESET, 2 * j - 15)) errors++;
        check(errors == 0, $sformatf("kp changed during a refresh: %0d entries stale", errors));

        // latency, decode to tracking code
        begin
            int track_at [6];
            longint integral_at [6];
            @(negedge clk) chain_tdc_q = pattern(4);
            chain_load = 1'b1;
            next_edge;
            @(negedge clk) chain_load = 1'b0;
            chain_close = 1'b1;
            chain_ki = 18'(KI_RESET);
            repeat (6) next_edge;
            check(chain_d === 8'sd0 && chain_track === 4'd7,
                  $sformatf("chain on target: d %0d, code %0d", chain_d, chain_track));

            // sampling edge R_n, saff settled 2 ns later
            @(posedge clk);
            #2 chain_tdc_q = pattern(9);
            for (int k = 1; k <= 5; k++) begin
                next_edge;
                track_at[k] = chain_track;
                integral_at[k] = chain_integral;
            end
            check(track_at[1] == 7 && track_at[2] == 7,
                  $sformatf("no correction before R_(n+3): %0d, %0d", track_at[1], track_at[2]));
            check(track_at[3] == 10, $sformatf("latency exactly three cycles: code %0d at R_(n+3)", track_at[3]));
            check(integral_at[3] - integral_at[2] == 4 * KI_RESET * 1
                  && integral_at[4] - integral_at[3] == 4 * KI_RESET * 11,
                  $sformatf("integral of sample n lands at R_(n+4): steps %0d, %0d, expected %0d, %0d",
                            integral_at[3] - integral_at[2], integral_at[4] - integral_at[3],
                            4 * KI_RESET, 4 * KI_RESET * 11));
        end

        // integral with two gains, both orders
        for (int order = 0; order < 2; order++) begin
            int first_ki, second_ki;
            longint start;
            first_ki = order == 0 ? 188 : 1000;
            second_ki = order == 0 ? 1000 : 188;
            start = 6 * longint'(ONE) + 777;
            load_filter(start, 7);
            @(negedge clk) d = 8'sd3;
            ki = 18'(first_ki);
            next_edge;
            @(negedge clk) close = 1'b1;
            repeat (40) next_edge;
            @(negedge clk) close = 1'b0;
            repeat (3) next_edge;
            check(integral === 24'(start + 40 * 4 * first_ki * 7),
                  $sformatf("ki %0d first: integral %0d, expected %0d", first_ki, integral,
                            start + 40 * 4 * first_ki * 7));
            @(negedge clk) ki = 18'(second_ki);
            d = -8'sd3;
            next_edge;
            @(negedge clk) close = 1'b1;
            repeat (25) next_edge;
            @(negedge clk) close = 1'b0;
            repeat (3) next_edge;
            check(integral === 24'(start + 40 * 4 * first_ki * 7 - 25 * 4 * second_ki * 5),
                  $sformatf("ki %0d then %0d: integral %0d, expected %0d", first_ki, second_ki, integral,
                            start + 40 * 4 * first_ki * 7 - 25 * 4 * second_ki * 5));
        end

        // ki above its limit
        load_filter(6 * longint'(ONE), 7);
        @(negedge clk) ki = 18'd200000;
        d = 8'sd1;
        next_edge;
        @(negedge clk) close = 1'b1;
        next_edge;
        @(negedge clk) close = 1'b0;
        repeat (3) next_edge;
        check(integral === 24'(6 * ONE + 4 * KI_MAX * 3),
              $sformatf("ki above 4095 acts as 4095: integral %0d", integral));

        // clamps at both rails
        load_filter(7 * longint'(ONE), 7);
        @(negedge clk) ki = 18'd4000;
        d = 8'sd127;
        close = 1'b1;
        repeat (12) next_edge;
        check(integral === 24'(CEIL) && track_code === 4'd15,
              $sformatf("upper rail: integral %0d (expected %0d), code %0d", integral, CEIL, track_code));
        @(negedge clk) d = -8'sd128;
        repeat (12) next_edge;
        check(integral === '0 && track_code === 4'd0,
              $sformatf("lower rail: integral %0d, code %0d", integral, track_code));
        @(negedge clk) close = 1'b0;
        ki = 18'(KI_RESET);

        // hop up, step_up moves the word on the edge before the medium code
        hop_en = 1'b1;
        d = 8'sd0;
        load_filter(14 * longint'(ONE) + 4000, 7);
        @(negedge clk) close = 1'b1;
        next_edge;                                // decision registered
        check(medium_code === 4'd7 && hop_up === 1'b0, "hop up: no change on the decision edge");
        moved_from = integral;
        next_edge;                                // integral moved
        check(longint'(integral) - moved_from == 4 * KI_RESET - 4096 * longint'(step_up_now),
              $sformatf("hop up: word moved by %0d, expected %0d", longint'(integral) - moved_from,
                        4 * KI_RESET - 4096 * longint'(step_up_now)));
        check(medium_code === 4'd7 && track_code >= 4'd14,
              $sformatf("hop up: medium %0d and code %0d still old", medium_code, track_code));
        moved_word = integral;
        next_edge;                                // medium code and tracking code together
        check(medium_code === 4'd8 && hop_up === 1'b1 && hop_down === 1'b0,
              $sformatf("hop up: medium %0d, pulse %b", medium_code, hop_up));
        check(track_code === 4'(((moved_word >> 12) + p_entry(KP_RESET, 1)) >> 8),
              $sformatf("hop up: code %0d from the moved word on the medium code's edge", track_code));
        next_edge;
        check(hop_up === 1'b0 && medium_code === 4'd8, "hop up: one-cycle pulse, one hop");

        // hop down, step_down
        @(negedge clk) close = 1'b0;
        d = -8'sd1;
        load_filter(ONE / 2, 7);
        @(negedge clk) close = 1'b1;
        next_edge;
        moved_from = integral;
        next_edge;
        check(longint'(integral) - moved_from == -4 * KI_RESET + 4096 * longint'(step_down_now),
              $sformatf("hop down: word moved by %0d, expected %0d", longint'(integral) - moved_from,
                        -4 * KI_RESET + 4096 * longint'(step_down_now)));
        check(medium_code === 4'd7, "hop down: medium code still old");
        moved_word = integral;
        next_edge;
        check(medium_code === 4'd6 && hop_down === 1'b1 && hop_up === 1'b0,
              $sformatf("hop down: medium %0d, pulse %b", medium_code, hop_down));
        check(track_code === 4'(((moved_word >> 12) + p_entry(KP_RESET, -1)) >> 8),
              $sformatf("hop down: code %0d from the moved word on the medium code's edge", track_code));

        // no hop past the bank ends, none when disabled
        @(negedge clk) close = 1'b0;
        d = 8'sd0;
        load_filter(14 * longint'(ONE) + 4000, 15);
        @(negedge clk) close = 1'b1;
        repeat (5) next_edge;
        check(medium_code === 4'd15 && integral >= 24'(14 * ONE), "medium code 15: no hop up");
        @(negedge clk) close = 1'b0;
        d = -8'sd1;
        load_filter(ONE / 2, 0);
        @(negedge clk) close = 1'b1;
        repeat (5) next_edge;
        check(medium_code === 4'd0 && integral < 24'(ONE), "medium code 0: no hop down");
        @(negedge clk) close = 1'b0;
        hop_en = 1'b0;
        d = 8'sd0;
        load_filter(14 * longint'(ONE) + 4000, 7);
        @(negedge clk) close = 1'b1;
        repeat (5) next_edge;
        check(medium_code === 4'd7, "hops disabled: medium code unchanged");
        @(negedge clk) close = 1'b0;

        // load sets every code on one edge and clears the dither
        @(negedge clk) dither_en = 1'b1;
        repeat (3) next_edge;
        @(negedge clk) load_word = 24'(9 * ONE + 12345);
        load_medium = 4'd11;
        load_coarse = 3'd5;
        load = 1'b1;
        next_edge;
        check(track_code === 4'd9 && medium_code === 4'd11 && coarse_code === 3'd5
              && integral === 24'(9 * ONE + 12345) && dut.ds_acc === '0,
              $sformatf("load: code %0d, medium %0d, coarse %0d, integral %0d", track_code, medium_code,
                        coarse_code, integral));
        @(negedge clk) load = 1'b0;
        dither_en = 1'b0;

        // close low: no proportional term, the integral held after the sample in flight
        load_filter(8 * longint'(ONE) + ONE / 3, 7);
        @(negedge clk) d = 8'sd6;
        close = 1'b1;
        repeat (5) next_edge;
        @(negedge clk) close = 1'b0;
        errors = 0;
        for (int n = 0; n < 40; n++) begin
            previous = integral;
            next_edge;
            if (track_code != previous >> FRAC_BITS) errors++;
            if (n > 0 && integral != previous) errors++;
        end
        check(errors == 0, $sformatf("close low: %0d cycles with a proportional term or integration", errors));

        // dither average over one accumulator cycle
        foreach (fractions[i]) begin
            int fraction;
            fraction = fractions[i];
            @(negedge clk) dither_en = 1'b1;
            load_filter(5 * longint'(ONE) + fraction * 4096 + 1234, 7);
            sum = 0;
            for (int n = 0; n < DS_CYCLES; n++) begin
                next_edge;
                sum += track_code;
            end
            check(sum >= 5 * DS_CYCLES + fraction - 1 && sum <= 5 * DS_CYCLES + fraction + 1,
                  $sformatf("dither: fraction %0d/256 gave %0d/256", fraction, sum - 5 * DS_CYCLES));
        end
        @(negedge clk) dither_en = 1'b0;
        load_filter(5 * longint'(ONE) + 200 * 4096, 7);
        sum = 0;
        for (int n = 0; n < DS_CYCLES; n++) begin
            next_edge;
            sum += track_code;
        end
        check(sum == 5 * DS_CYCLES, $sformatf("dither off: word truncated, sum %0d", sum));

        // random run against the reference
        load_filter(7 * longint'(ONE) + 54321, 7);
        reference_reset;
        ref_high = integral >> 12;
        ref_low = integral & 4095;
        ref_plan = medium_code;
        ref_medium = medium_code;
        ref_coarse = coarse_code;
        ref_track = track_code;
        ref_ki = ki;
        errors = 0;
        begin
        int at_ceiling, at_zero, hops;
        at_ceiling = 0;
        at_zero = 0;
        hops = 0;
        for (int n = 0; n < 12000; n++) begin
            int r;
            @(negedge clk);
            r = $urandom_range(99);
            if (r < 70) d = 8'($urandom_range(16) - 8);
            else if (r < 90) d = 8'($urandom_range(60) - 30);
            else d = 8'($urandom_range(255));
            close = $urandom_range(99) < 95;
            valid = $urandom_range(99) < 98;
            load = $urandom_range(999) < 2;
            load_word = 24'($urandom_range(15 * ONE - 1));
            load_medium = 4'($urandom_range(15));
            load_coarse = 3'($urandom_range(7));
            if ($urandom_range(999) < 5) ki = 18'($urandom_range(5000));
            if ($urandom_range(999) < 5) dither_en = ~dither_en;
            if ($urandom_range(999) < 5) hop_en = ~hop_en;
            if ($urandom_range(999) < 5) step_up_now = 12'($urandom_range(4095));
            if ($urandom_range(999) < 5) step_down_now = 12'($urandom_range(4095));

            // stretches driven to either rail with hops off
            if ((n / 500) % 6 == 2) begin
                d = 8'($urandom_range(127, 20));
                hop_en = 1'b0;
            end else if ((n / 500) % 6 == 4) begin
                d = 8'(-int'($urandom_range(128, 20)));
                hop_en = 1'b0;
            end
            @(posedge clk);
            reference_edge;
            #1;
            if (!agrees_with_reference()) begin
                if (errors < 5)
                    $display("cycle %0d: code %0d/%0d integral %0d/%0d medium %0d/%0d hops %b%b/%b%b",
                             n, track_code, ref_track, integral, ref_integral(), medium_code, ref_medium,
                             hop_up, hop_down, ref_hop_up, ref_hop_down);
                errors++;
            end
            if (integral == 24'(CEIL)) at_ceiling++;
            if (integral == '0) at_zero++;
            if (hop_up || hop_down) hops++;
        end
        check(errors == 0, $sformatf("%0d of 12000 random cycles differ from the reference", errors));
        $display("random run: %0d cycles at the ceiling, %0d at zero, %0d hops", at_ceiling, at_zero, hops);
        check(at_ceiling > 200 && at_zero > 200 && hops > 20,
              $sformatf("random run reaches both rails and hops: %0d, %0d cycles, %0d hops",
                        at_ceiling, at_zero, hops));
        end

        finish_test;
    end
endmodule
