// loop_filter: proportional-integral filter, delta-sigma of the fraction, medium hops.
//
// Ports:
//   clk, rst_n        CKREF (rising edge) and asynchronous reset, active low (synchronised)
//   preset_load       load the preset word and medium code on this edge (held while in reset)
//   preset_word       preset integral word: WORD_INT_BITS integer . FRAC_BITS fraction,
//                     tracking LSBs
//   preset_medium     preset medium code
//   enable            loop closed: the integral integrates and the word follows e; low holds
//                     the integral (and the word at the integral)
//   e_valid           e is from a valid unwrapped phase this cycle
//   e                 phase error, half-LSB units (odd, never zero); positive = DCO phase ahead
//   hop_enable        allow medium hops at the rails of the integral
//   medium_step_word  medium step in tracking LSBs, same fixed-point format as the word
//   track_code        tracking bank code 0..15: integer part of the word plus the delta-sigma
//                     carry, registered (one reference cycle after the sampling edge)
//   medium_code       medium bank code 0..15
//   integral          integral word (for the register block and the monitor)
//
// How it works: word = integral + KP*e, integral += KI*e each cycle, both in tracking LSBs
// with FRAC_BITS fraction bits. A higher tracking code LOWERS the DCO frequency, so a positive
// e (DCO ahead) raises the word. The top DS_BITS fraction bits feed an accumulator of DS_BITS
// bits whose carry adds one to the tracking code: the code's average equals the word. The
// word is held within [0, TRACK_MAX) so that code plus carry stays in 0..TRACK_MAX. When the
// integral's integer part reaches HOP_LOW_INT or HOP_HIGH_INT the medium code steps by one
// (a higher medium code also lowers the frequency) and the integral moves by the medium step
// the other way, landing away from the other rail.
module loop_filter #(
    parameter int WORD_INT_BITS = 4,           // tracking bank 0..15
    parameter int FRAC_BITS = 20,              // fraction bits of the word (at least 16)
    parameter int E_BITS = 12,                 // error width, half-LSB units
    parameter int MEDIUM_BITS = 4,             // medium_code bank 0..15
    parameter int DS_BITS = 8,                 // delta-sigma accumulator width
    // Kp = 0.05 of phase a cycle per unit of phase error; one tracking LSB moves the phase by
    // 0.1024 TDC LSB a reference cycle, so KP = 0.488 tracking LSB per TDC LSB
    // = 0.244 per half LSB = 255852 / 2^20.
    parameter int KP_TRACK_PER_HALF_LSB_Q = 255852,
    // Damping about 2: KI = 1.5e-3 tracking LSB a cycle per TDC LSB = 786 / 2^20 per half LSB.
    parameter int KI_TRACK_PER_HALF_LSB_Q = 786,
    parameter int TRACK_MAX_CODE = 15,         // highest tracking code
    parameter int HOP_LOW_INT = 0,             // integral integer part that hops medium_code down
    parameter int HOP_HIGH_INT = 14            // integral integer part that hops medium_code up
) (
    input  logic                                  clk,
    input  logic                                  rst_n,
    input  logic                                  preset_load,
    input  logic [WORD_INT_BITS+FRAC_BITS-1:0]    preset_word,
    input  logic [MEDIUM_BITS-1:0]                preset_medium,
    input  logic                                  enable,
    input  logic                                  e_valid,
    input  logic signed [E_BITS-1:0]              e,
    input  logic                                  hop_enable,
    input  logic [WORD_INT_BITS+FRAC_BITS-1:0]    medium_step_word,
    output logic [WORD_INT_BITS-1:0]              track_code,
    output logic [MEDIUM_BITS-1:0]                medium_code,
    output logic [WORD_INT_BITS+FRAC_BITS-1:0]    integral
);
    localparam int WORD_BITS = WORD_INT_BITS + FRAC_BITS;
    // Sums are formed on ACC_BITS: the word plus a signed product of at most 2^(WORD_BITS+1).
    localparam int ACC_BITS = WORD_BITS + 3;
    localparam logic signed [ACC_BITS-1:0] WORD_ONE = ACC_BITS'(1) <<< FRAC_BITS;
    // The word stays below TRACK_MAX_CODE so that integer part plus carry <= TRACK_MAX_CODE.
    localparam logic signed [ACC_BITS-1:0] WORD_CEIL = ACC_BITS'(TRACK_MAX_CODE) * WORD_ONE - 1;
    // Proportional path: an error of P_E_LIMIT half-LSB already moves the word across its whole
    // range, so the product uses e clamped to +-P_E_LIMIT, with the same word after clamping.
    localparam int P_E_LIMIT = (TRACK_MAX_CODE << FRAC_BITS) / KP_TRACK_PER_HALF_LSB_Q + 1;
    localparam int E_MAX = (1 << (E_BITS - 1)) - 1;
    localparam logic signed [ACC_BITS-1:0] KP_Q = ACC_BITS'(KP_TRACK_PER_HALF_LSB_Q);
    localparam logic signed [ACC_BITS-1:0] KI_Q = ACC_BITS'(KI_TRACK_PER_HALF_LSB_Q);
    localparam logic signed [E_BITS-1:0] P_E_HI = E_BITS'(P_E_LIMIT);
    localparam logic signed [E_BITS-1:0] P_E_LO = -E_BITS'(P_E_LIMIT);

    // Both products must fit the sums' width.
    if (longint'(KP_TRACK_PER_HALF_LSB_Q) * longint'(P_E_LIMIT) >= (longint'(1) << (WORD_BITS + 1)) ||
        longint'(KI_TRACK_PER_HALF_LSB_Q) * (longint'(E_MAX) + 1) >= (longint'(1) << (WORD_BITS + 1)) ||
        KP_TRACK_PER_HALF_LSB_Q <= 0 || KI_TRACK_PER_HALF_LSB_Q < 0) begin : g_gain_range
        $error("loop_filter: gains outside the range of the sums");
    end
    localparam logic [MEDIUM_BITS-1:0] MEDIUM_TOP = '1;

    logic [DS_BITS-1:0]          ds_acc;        // delta-sigma accumulator
    logic                        active;        // loop closed and e valid this cycle
    logic signed [ACC_BITS-1:0]  e_wide;        // e while active, else zero
    logic signed [E_BITS-1:0]    e_p;           // e clamped for the proportional path
    logic signed [ACC_BITS-1:0]  e_p_wide;      // e_p while active, else zero
    logic signed [ACC_BITS-1:0]  integral_sum;  // integral + KI*e before clamping
    logic signed [ACC_BITS-1:0]  integral_clamped;
    logic signed [ACC_BITS-1:0]  integral_next;
    logic [MEDIUM_BITS-1:0]      medium_code_next;
    logic signed [ACC_BITS-1:0]  word_sum;      // integral + KP*e before clamping
    /* verilator lint_off UNUSEDSIGNAL */
    logic [WORD_BITS-1:0]        word;          // fraction bits below the top DS_BITS unused
    /* verilator lint_on UNUSEDSIGNAL */
    logic [DS_BITS:0]            ds_sum;        // accumulator plus the top fraction bits
    logic [WORD_INT_BITS-1:0]    word_int;

    function automatic logic signed [ACC_BITS-1:0] clamp_word(input logic signed [ACC_BITS-1:0] x);
        if (x < 0) return '0;
        if (x > WORD_CEIL) return WORD_CEIL;
        return x;
    endfunction

    always_comb begin
        active = enable && e_valid;
        e_wide = active ? ACC_BITS'(e) : '0;
        e_p = (e > P_E_HI) ? P_E_HI : ((e < P_E_LO) ? P_E_LO : e);
        e_p_wide = active ? ACC_BITS'(e_p) : '0;
        // Integral path.
        integral_sum = $signed({3'b000, integral}) + KI_Q * e_wide;
        integral_clamped = clamp_word(integral_sum);
        integral_next = integral_clamped;
        medium_code_next = medium_code;
        if (hop_enable && active) begin
            if ((integral_clamped >>> FRAC_BITS) >= ACC_BITS'(HOP_HIGH_INT) &&
                medium_code != MEDIUM_TOP) begin
                medium_code_next = medium_code + 1'b1;
                integral_next = integral_clamped - $signed({3'b000, medium_step_word});
            end else if ((integral_clamped >>> FRAC_BITS) <= ACC_BITS'(HOP_LOW_INT) &&
                         medium_code != '0) begin
                medium_code_next = medium_code - 1'b1;
                integral_next = integral_clamped + $signed({3'b000, medium_step_word});
            end
            integral_next = clamp_word(integral_next);
        end
        // Proportional path on top of the new integral.
        word_sum = integral_next + KP_Q * e_p_wide;
        word = WORD_BITS'(clamp_word(word_sum));
        word_int = word[WORD_BITS-1:FRAC_BITS];
        ds_sum = {1'b0, ds_acc} + {1'b0, word[FRAC_BITS-1:FRAC_BITS-DS_BITS]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= '0;
            medium_code   <= '0;
        end else if (preset_load) begin
            integral <= preset_word;
            medium_code   <= preset_medium;
        end else if (active) begin
            integral <= WORD_BITS'(integral_next);
            medium_code   <= medium_code_next;
        end
    end

    // Delta-sigma and the tracking code: registered on the edge after sampling.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ds_acc <= '0;
            track_code  <= '0;
        end else if (preset_load) begin
            ds_acc <= '0;
            track_code  <= preset_word[WORD_BITS-1:FRAC_BITS];
        end else begin
            // Closed loop: word = integral + KP*e; open loop: word = integral (held).
            ds_acc <= ds_sum[DS_BITS-1:0];
            track_code  <= word_int + WORD_INT_BITS'(ds_sum[DS_BITS]);
        end
    end
endmodule
