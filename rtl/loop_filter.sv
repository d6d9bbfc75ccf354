// ----------------------------------------------------------------------------
// loop_filter.sv   Proportional-integral filter with delta-sigma dither
// ----------------------------------------------------------------------------
module loop_filter #(
    parameter int KP_RESET = 61341              // kp after reset, so the table is ready at once
) (
    input  logic               clk,            // CKREF
    input  logic               rst_n,          // synchronised to clk
    input  logic               load,
    input  logic [23:0]        load_word,      // Q4.20 tracking LSB
    input  logic [3:0]         load_medium,
    input  logic [2:0]         load_coarse,
    input  logic               close,
    input  logic               valid,
    input  logic signed [7:0]  d,              // TDC LSB, positive when the DCO is ahead
    input  logic [17:0]        kp,             // Q0.18 tracking LSB per half LSB of e
    input  logic [17:0]        ki,             // Q0.18 tracking LSB per half LSB of e
    input  logic               dither_en,
    input  logic               hop_en,
    input  logic [11:0]        step_up_now,    // Q4.8 tracking LSB
    input  logic [11:0]        step_down_now,  // Q4.8 tracking LSB
    output logic [3:0]         track_code,
    output logic [3:0]         medium_code,
    output logic [2:0]         coarse_code,
    output logic [23:0]        integral,       // Q4.20 tracking LSB
    output logic               hop_up,
    output logic               hop_down
);
    localparam int FRAC_BITS      = 20;        // integral fraction
    localparam int DS_BITS        = 8;         // dither accumulator, word bits 19:12
    localparam int P_BITS         = 13;        // kp x e in 1/256 tracking LSB
    localparam int RAMP_BITS      = 23;        // kp x e + 512, Q.18
    localparam int P_ENTRIES      = 16;        // d from -8 to 7
    localparam int KI_BITS        = 12;
    localparam int KIE_BITS       = 24;        // ki x e + move, Q.18, modulo 2^24
    localparam int KIE_ROWS       = 10;
    localparam int KIE_LOW_BITS   = 10;        // increment resolved at once, word bits 11:2
    localparam int SUM_BITS       = 26;        // integral sums, Q.20, signed
    localparam int TRACK_SUM_BITS = 15;        // tracking sum, 1/256 LSB, signed
    localparam int HALF_BITS      = 12;        // integral halves
    localparam int HIGH_BITS      = SUM_BITS - HALF_BITS;
    localparam int HOP_HIGH_INT   = 14;
    localparam int HOP_LOW_INT    = 0;

    localparam logic [KI_BITS-1:0] KI_MAX = '1;

    // The integral stays below 15 so that its integer part plus a dither carry never exceeds
    // the tracking bank's top code.
    localparam logic [SUM_BITS-1:0]  INTEGRAL_CEIL = (SUM_BITS'(15) << FRAC_BITS) - 1;
    localparam logic [HALF_BITS-1:0] HIGH_CEIL     = HALF_BITS'(INTEGRAL_CEIL >> HALF_BITS);

    // integral, kept in two halves
    logic [HALF_BITS-1:0] integral_high;
    logic [HALF_BITS-1:0] integral_low;
    logic                 pending_carry;        // low half's carry, weight 2^12
    logic [HALF_BITS-1:0] high_resolved;

    // ---- arithmetic --------------------------------------------------------

    // Sums are written as parallel-prefix adders and carry-save rows, which give synthesis a
    // shallow structure to start from, and kept narrow. At the slowest library a rippled
    // 16-bit add alone takes most of the cycle.
    function automatic logic [SUM_BITS-1:0] fast_sum(input logic [SUM_BITS-1:0] a,
                                                    input logic [SUM_BITS-1:0] b,
                                                    input logic                carry_in);
        logic [SUM_BITS-1:0] generate_bits, propagate_bits, g, p, g_next, p_next;
        generate_bits  = a & b;
        propagate_bits = a ^ b;
        g = generate_bits;
        p = propagate_bits;
        g[0] = g[0] | (p[0] & carry_in);
        for (int span = 1; span < SUM_BITS; span = span * 2) begin
            g_next = g;
            p_next = p;
            for (int k = span; k < SUM_BITS; k++) begin
                g_next[k] = g[k] | (p[k] & g[k - span]);
                p_next[k] = p[k] & p[k - span];
            end
            g = g_next;
            p = p_next;
        end
        return propagate_bits ^ {g[SUM_BITS-2:0], carry_in};
    endfunction

    // three rows to two, modulo 2^SUM_BITS
    function automatic logic [2*SUM_BITS-1:0] carry_save(input logic [SUM_BITS-1:0] a,
                                                        input logic [SUM_BITS-1:0] b,
                                                        input logic [SUM_BITS-1:0] c);
        logic [SUM_BITS-1:0] sum_row, carry_row;
        sum_row   = a ^ b ^ c;
        carry_row = ((a & b) | (a & c) | (b & c)) << 1;
        return {carry_row, sum_row};
    endfunction

    // ---- proportional table ------------------------------------------------

    // Entry j holds kp x (2j - 15) rounded to 1/256 tracking LSB, the proportional term for
    // d = j - 8. The finer bits could only move the dither by less than one step. The
    // entries form a ramp of 2 kp, so one adder rebuilds them whenever kp changes: the ramp
    // starts at -16 kp - 1 (an inversion), adds 513 and kp to reach 512 - 15 kp, then steps
    // by 2 kp. Each add takes two cycles, low half then high half, because nothing waits for
    // the table. Entries are replaced in place, and old and new gains mix meanwhile.
    typedef enum logic [2:0] {
        REFRESH_IDLE,
        REFRESH_START,
        REFRESH_ROUNDING,
        REFRESH_OFFSET,
        REFRESH_RAMP
    } refresh_state_t;

    localparam int RAMP_LOW_BITS = 12;

    refresh_state_t                     refresh_state;
    logic signed [P_BITS-1:0]           p_table [P_ENTRIES];
    logic [17:0]                        table_kp;
    logic [3:0]                         refresh_index;
    logic                               ramp_half;      // high half next
    logic [RAMP_BITS-1:0]               ramp;
    logic [RAMP_BITS-1:0]               ramp_step;
    logic                               ramp_carry;
    logic [RAMP_LOW_BITS:0]             ramp_low_sum;
    logic [RAMP_BITS-RAMP_LOW_BITS-1:0] ramp_high_sum;
    logic                               kp_changed;

    assign kp_changed    = kp != table_kp;
    assign ramp_low_sum  = (RAMP_LOW_BITS+1)'(fast_sum(SUM_BITS'(ramp[RAMP_LOW_BITS-1:0]),
                                                       SUM_BITS'(ramp_step[RAMP_LOW_BITS-1:0]),
                                                       1'b0));
    assign ramp_high_sum = (RAMP_BITS-RAMP_LOW_BITS)'(fast_sum(
                               SUM_BITS'(ramp[RAMP_BITS-1:RAMP_LOW_BITS]),
                               SUM_BITS'(ramp_step[RAMP_BITS-1:RAMP_LOW_BITS]), ramp_carry));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            refresh_state <= REFRESH_IDLE;
            table_kp      <= 18'(KP_RESET);
            refresh_index <= '0;
            ramp_half     <= 1'b0;
            ramp          <= '0;
            ramp_step     <= '0;
            ramp_carry    <= 1'b0;
        end else if (kp_changed) begin
            refresh_state <= REFRESH_START;
            table_kp      <= kp;
        end else if (refresh_state == REFRESH_START) begin
            refresh_state <= REFRESH_ROUNDING;
            ramp_half     <= 1'b0;
            ramp          <= ~(RAMP_BITS'(table_kp) << 4);
            ramp_step     <= RAMP_BITS'(513);
        end else if (refresh_state != REFRESH_IDLE && !ramp_half) begin
            ramp_half                 <= 1'b1;
            ramp[RAMP_LOW_BITS-1:0]   <= ramp_low_sum[RAMP_LOW_BITS-1:0];
            ramp_carry                <= ramp_low_sum[RAMP_LOW_BITS];
        end else if (refresh_state != REFRESH_IDLE) begin
            ramp_half                 <= 1'b0;
            ramp[RAMP_BITS-1:RAMP_LOW_BITS] <= ramp_high_sum;
            case (refresh_state)
                REFRESH_ROUNDING: begin
                    refresh_state <= REFRESH_OFFSET;
                    ramp_step     <= RAMP_BITS'(table_kp);
                end
                REFRESH_OFFSET: begin
                    refresh_state <= REFRESH_RAMP;
                    refresh_index <= '0;
                    ramp_step     <= RAMP_BITS'(table_kp) << 1;
                end
                default: begin
                    if (refresh_index == 4'(P_ENTRIES - 1))
                        refresh_state <= REFRESH_IDLE;
                    refresh_index <= refresh_index + 1'b1;
                end
            endcase
        end
    end

    // The table starts filled for KP_RESET, so a run started in lock from reset has its
    // proportional path from the first sample.
    function automatic logic signed [P_BITS-1:0] reset_entry(input int j);
        return P_BITS'((longint'(KP_RESET) * longint'(2 * j - 15) + 512) >>> 10);
    endfunction

    // an entry is written while its ramp value is whole
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int j = 0; j < P_ENTRIES; j++) p_table[j] <= reset_entry(j);
        end else if (refresh_state == REFRESH_RAMP && !ramp_half && !kp_changed) begin
            p_table[refresh_index] <= P_BITS'($signed(ramp) >>> 10);
        end
    end

    // ---- tracking code -----------------------------------------------------

    logic                             sample_in;      // loop closed and d valid
    logic                             d_above;        // d > 7
    logic                             d_below;        // d < -8
    logic [P_ENTRIES-1:0]             p_hit;          // one-hot, loads d lightly
    logic signed [P_BITS-1:0]         p_selected;
    logic [DS_BITS-1:0]               ds_acc;
    logic [DS_BITS-1:0]               ds_in;
    logic [SUM_BITS-1:0]              track_base;     // integral and dither, 1/256 LSB
    logic signed [TRACK_SUM_BITS-1:0] track_sum;
    logic [3:0]                       track_next;

    // The entry is picked through a one-hot decode of d, which keeps the load on d's register
    // small. Integral and dither are added while the entry is selected, so only one adder
    // follows d.
    always_comb begin
        sample_in = close && valid;
        d_above   = !d[7] && d[6:3] != 4'h0;
        d_below   = d[7] && d[6:3] != 4'hf;
        for (int j = 0; j < P_ENTRIES; j++)
            p_hit[j] = sample_in && (d_above ? j == P_ENTRIES - 1
                                             : d_below ? j == 0 : {~d[3], d[2:0]} == 4'(j));
        p_selected = '0;
        for (int j = 0; j < P_ENTRIES; j++)
            p_selected = p_selected | (p_hit[j] ? p_table[j] : '0);

        // The dither accumulator joins the word in one sum, and the sum is clamped to the
        // bank, so past a rail the code rests at 0 or 15.
        ds_in      = dither_en ? ds_acc : '0;
        track_base = fast_sum(SUM_BITS'(integral_high), SUM_BITS'(ds_in), pending_carry);
        track_sum  = TRACK_SUM_BITS'(fast_sum(track_base, SUM_BITS'(p_selected), 1'b0));
        if (track_sum < 0)
            track_next = 4'd0;
        else if (track_sum[TRACK_SUM_BITS-2:12] != '0)
            track_next = 4'd15;
        else
            track_next = track_sum[11:8];
    end

    // Dither is cleared while it is off, so that switching it on starts from a known state.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ds_acc     <= '0;
            track_code <= '0;
        end else if (load) begin
            ds_acc     <= '0;
            track_code <= load_word[23:FRAC_BITS];
        end else begin
            ds_acc     <= dither_en ? track_sum[DS_BITS-1:0] : '0;
            track_code <= track_next;
        end
    end

    // ---- integral increment -----------------------------------------------

    // The increment ki x e + move is formed in carry-save rows. With e = 2d + 1, rows 0 to 6
    // are ki x 2^(i+1) for the bits of d, row 7 is d's sign row inverted with its +1 in row
    // 0, row 8 is ki, and row 9 is a medium hop's move (an inverted step, with its +1 in row
    // 1). The low ten bits (word bits 11:2) are resolved here and the rest is registered as
    // two rows for the integral's high half. ki saturates at 4095, 22 times its reset value.
    localparam int KIE_HIGH_BITS = KIE_BITS - KIE_LOW_BITS;

    logic [KI_BITS-1:0]       ki_limited;
    logic [3:0]               integral_int;
    logic                     move_pending;         // move registered, not yet in the integral
    logic                     move_up_pending;
    logic                     hop_up_now;
    logic                     hop_down_now;
    logic [KIE_BITS-1:0]      rows [KIE_ROWS];
    logic [KIE_BITS-1:0]      increment_next_sum;
    logic [KIE_BITS-1:0]      increment_next_carry;
    logic [KIE_LOW_BITS:0]    increment_next_low;
    logic [KIE_LOW_BITS-1:0]  increment_low;        // resolved, word bits 11:2
    logic                     increment_low_carry;  // weight 2^12 in the word
    logic [KIE_HIGH_BITS-1:0] increment_high_sum;
    logic [KIE_HIGH_BITS-1:0] increment_high_carry;
    logic [3:0]               medium_plan;          // medium code that goes with the integral
    logic                     hop_up_pending;
    logic                     hop_down_pending;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ki_limited <= '0;
        else
            ki_limited <= (ki > 18'(KI_MAX)) ? KI_MAX : ki[KI_BITS-1:0];
    end

    // A hop is decided on the registered high half, without its pending carry, and no second
    // one while the move is on its way. The move reaches the integral two edges after the
    // decision and the medium code one edge later, together with the tracking code formed
    // from the moved word.
    always_comb begin
        integral_int = integral_high[HALF_BITS-1 -: 4];
        hop_up_now   = hop_en && sample_in && !move_pending
                       && integral_int >= 4'(HOP_HIGH_INT) && medium_plan != 4'd15;
        hop_down_now = hop_en && sample_in && !move_pending
                       && integral_int <= 4'(HOP_LOW_INT) && medium_plan != 4'd0;
    end

    always_comb begin
        logic [SUM_BITS-1:0] level1 [7];
        logic [SUM_BITS-1:0] level2 [5];
        logic [SUM_BITS-1:0] level3 [4];
        logic [SUM_BITS-1:0] level4 [3];
        logic [SUM_BITS-1:0] level5 [2];

        for (int i = 0; i < 7; i++)
            rows[i] = d[i] ? KIE_BITS'(ki_limited) << (i + 1) : '0;
        rows[0][0] = d[7];
        rows[1][0] = hop_up_now;
        rows[7]    = d[7] ? ~(KIE_BITS'(ki_limited) << 8) : '0;
        rows[8]    = KIE_BITS'(ki_limited);
        if (hop_up_now)
            rows[9] = ~(KIE_BITS'(step_up_now) << 10);
        else if (hop_down_now)
            rows[9] = KIE_BITS'(step_down_now) << 10;
        else
            rows[9] = '0;

        // the move joins one level late, after its decision
        for (int t = 0; t < 3; t++)
            {level1[2*t+1], level1[2*t]} = carry_save(SUM_BITS'(rows[3*t]), SUM_BITS'(rows[3*t+1]),
                                                      SUM_BITS'(rows[3*t+2]));
        level1[6] = SUM_BITS'(rows[9]);
        {level2[1], level2[0]} = carry_save(level1[0], level1[1], level1[2]);
        {level2[3], level2[2]} = carry_save(level1[3], level1[4], level1[5]);
        level2[4] = level1[6];
        {level3[1], level3[0]} = carry_save(level2[0], level2[1], level2[2]);
        level3[2] = level2[3];
        level3[3] = level2[4];
        {level4[1], level4[0]} = carry_save(level3[0], level3[1], level3[2]);
        level4[2] = level3[3];
        {level5[1], level5[0]} = carry_save(level4[0], level4[1], level4[2]);
        increment_next_sum   = level5[0][KIE_BITS-1:0];
        increment_next_carry = level5[1][KIE_BITS-1:0];
        increment_next_low   = (KIE_LOW_BITS+1)'(fast_sum(
                                   SUM_BITS'(increment_next_sum[KIE_LOW_BITS-1:0]),
                                   SUM_BITS'(increment_next_carry[KIE_LOW_BITS-1:0]), 1'b0));
    end

    // Only a sample taken with the loop closed enters, so a sample in flight when close falls
    // still reaches the integral one edge later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            increment_low        <= '0;
            increment_low_carry  <= 1'b0;
            increment_high_sum   <= '0;
            increment_high_carry <= '0;
            move_pending         <= 1'b0;
            move_up_pending      <= 1'b0;
        end else if (load || !sample_in) begin
            increment_low        <= '0;
            increment_low_carry  <= 1'b0;
            increment_high_sum   <= '0;
            increment_high_carry <= '0;
            move_pending         <= 1'b0;
            move_up_pending      <= 1'b0;
        end else begin
            increment_low        <= increment_next_low[KIE_LOW_BITS-1:0];
            increment_low_carry  <= increment_next_low[KIE_LOW_BITS];
            increment_high_sum   <= increment_next_sum[KIE_BITS-1:KIE_LOW_BITS];
            increment_high_carry <= increment_next_carry[KIE_BITS-1:KIE_LOW_BITS];
            move_pending         <= hop_up_now || hop_down_now;
            move_up_pending      <= hop_up_now;
        end
    end

    // ---- integral and medium code ------------------------------------------

    // The integral is kept as a high half (word bits 23:12) and a low half, and the low
    // half's carry reaches the high half one edge late, so that neither add spans the word.
    // The tracking code and the output take the high half with its pending carry. The rails
    // are judged on the high half alone, so the integral can pass a rail by less than 1/256
    // LSB for a cycle, and the output saturates.
    logic [HALF_BITS:0]          low_sum;
    logic signed [HIGH_BITS-1:0] high_sum;
    logic                        high_negative;
    logic                        high_over;

    always_comb begin
        logic [SUM_BITS-1:0] high_row_sum, high_row_carry;

        high_resolved = integral_high + HALF_BITS'(pending_carry);
        if (high_resolved > HIGH_CEIL)
            integral = INTEGRAL_CEIL[23:0];
        else
            integral = {high_resolved, integral_low};

        low_sum = (HALF_BITS+1)'(fast_sum(SUM_BITS'(integral_low),
                                          SUM_BITS'({increment_low, 2'b00}), 1'b0));

        // high half with both pending carries, modulo 2^14
        {high_row_carry, high_row_sum} = carry_save(SUM_BITS'(integral_high),
                                                    SUM_BITS'(increment_high_sum),
                                                    SUM_BITS'(increment_high_carry));
        high_row_carry[0] = increment_low_carry;
        high_sum      = HIGH_BITS'(fast_sum(high_row_sum, high_row_carry, pending_carry));
        high_negative = high_sum < 0;
        high_over     = high_sum > $signed({2'b00, HIGH_CEIL});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral_high <= '0;
            integral_low  <= '0;
            pending_carry <= 1'b0;
        end else if (load) begin
            integral_high <= load_word[23:HALF_BITS];
            integral_low  <= load_word[HALF_BITS-1:0];
            pending_carry <= 1'b0;
        end else if (high_negative) begin
            integral_high <= '0;
            integral_low  <= '0;
            pending_carry <= 1'b0;
        end else if (high_over) begin
            integral_high <= HIGH_CEIL;
            integral_low  <= '1;
            pending_carry <= 1'b0;
        end else begin
            integral_high <= high_sum[HALF_BITS-1:0];
            integral_low  <= low_sum[HALF_BITS-1:0];
            pending_carry <= low_sum[HALF_BITS];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            medium_plan      <= '0;
            medium_code      <= '0;
            coarse_code      <= '0;
            hop_up_pending   <= 1'b0;
            hop_down_pending <= 1'b0;
            hop_up           <= 1'b0;
            hop_down         <= 1'b0;
        end else if (load) begin
            medium_plan      <= load_medium;
            medium_code      <= load_medium;
            coarse_code      <= load_coarse;
            hop_up_pending   <= 1'b0;
            hop_down_pending <= 1'b0;
            hop_up           <= 1'b0;
            hop_down         <= 1'b0;
        end else begin
            if (move_pending && move_up_pending)
                medium_plan <= medium_plan + 1'b1;
            else if (move_pending)
                medium_plan <= medium_plan - 1'b1;
            medium_code      <= medium_plan;
            hop_up_pending   <= move_pending && move_up_pending;
            hop_down_pending <= move_pending && !move_up_pending;
            hop_up           <= hop_up_pending;
            hop_down         <= hop_down_pending;
        end
    end
endmodule
