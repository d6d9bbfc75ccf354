// ----------------------------------------------------------------------------
// loop_filter.sv   Proportional-integral filter with delta-sigma dither
// ----------------------------------------------------------------------------
module loop_filter #(
    parameter int WORD_INT_BITS  = 4,          // tracking bank 0..15
    parameter int FRAC_BITS      = 20,         // word fraction, at least 16
    parameter int E_BITS         = 12,         // error, half-LSB units
    parameter int MEDIUM_BITS    = 4,          // medium bank 0..15
    parameter int DS_BITS        = 8,          // delta-sigma accumulator
    // Kp = 0.05 of phase a cycle per unit of phase error. One tracking LSB moves the phase by
    // 0.1024 TDC LSB a reference cycle, so Kp is 0.488 tracking LSB per TDC LSB, which is
    // 0.244 per half LSB (255852 / 2^20).
    parameter int KP_TRACK_PER_HALF_LSB_Q = 255852,
    // Ki = 1.5e-3 tracking LSB a cycle per TDC LSB (786 / 2^20 per half LSB) for a damping
    // of about 2.
    parameter int KI_TRACK_PER_HALF_LSB_Q = 786,
    parameter int TRACK_MAX_CODE = 15,
    parameter int HOP_LOW_INT    = 0,          // integral integer part that hops down
    parameter int HOP_HIGH_INT   = 14          // integral integer part that hops up
) (
    input  logic                               clk,               // CKREF
    input  logic                               rst_n,             // synchronised to clk
    input  logic                               preset_load,       // held while in reset
    input  logic [WORD_INT_BITS+FRAC_BITS-1:0] preset_word,       // tracking LSBs, fixed point
    input  logic [MEDIUM_BITS-1:0]             preset_medium,
    input  logic                               enable,            // low holds the integral
    input  logic                               e_valid,
    input  logic signed [E_BITS-1:0]           e,                 // positive when DCO ahead
    input  logic                               hop_enable,
    input  logic [WORD_INT_BITS+FRAC_BITS-1:0] medium_step_word,  // same format as the word
    output logic [WORD_INT_BITS-1:0]           track_code,
    output logic [MEDIUM_BITS-1:0]             medium_code,
    output logic [WORD_INT_BITS+FRAC_BITS-1:0] integral
);
    localparam int WORD_BITS = WORD_INT_BITS + FRAC_BITS;
    localparam int ACC_BITS  = WORD_BITS + 3;  // word plus a product below 2^(WORD_BITS+1)
    localparam logic signed [ACC_BITS-1:0] WORD_ONE = ACC_BITS'(1) <<< FRAC_BITS;
    // The word stays below TRACK_MAX_CODE so that its integer part plus the delta-sigma carry
    // never exceeds TRACK_MAX_CODE.
    localparam logic signed [ACC_BITS-1:0] WORD_CEIL = ACC_BITS'(TRACK_MAX_CODE) * WORD_ONE - 1;
    // An error of P_E_LIMIT half LSB already moves the word across its whole range, so the
    // proportional product uses e clamped to +-P_E_LIMIT and gives the same clamped word.
    localparam int P_E_LIMIT = (TRACK_MAX_CODE << FRAC_BITS) / KP_TRACK_PER_HALF_LSB_Q + 1;
    localparam int E_MAX     = (1 << (E_BITS - 1)) - 1;
    localparam logic signed [ACC_BITS-1:0] KP_Q   = ACC_BITS'(KP_TRACK_PER_HALF_LSB_Q);
    localparam logic signed [ACC_BITS-1:0] KI_Q   = ACC_BITS'(KI_TRACK_PER_HALF_LSB_Q);
    localparam logic signed [E_BITS-1:0]   P_E_HI = E_BITS'(P_E_LIMIT);
    localparam logic signed [E_BITS-1:0]   P_E_LO = -E_BITS'(P_E_LIMIT);

    // products must fit the sums
    if (longint'(KP_TRACK_PER_HALF_LSB_Q) * longint'(P_E_LIMIT) >= (longint'(1) << (WORD_BITS + 1)) ||
        longint'(KI_TRACK_PER_HALF_LSB_Q) * (longint'(E_MAX) + 1) >= (longint'(1) << (WORD_BITS + 1)) ||
        KP_TRACK_PER_HALF_LSB_Q <= 0 || KI_TRACK_PER_HALF_LSB_Q < 0) begin : g_gain_range
        $error("loop_filter: gains outside the range of the sums");
    end
    localparam logic [MEDIUM_BITS-1:0] MEDIUM_TOP = '1;

    logic [DS_BITS-1:0]          ds_acc;
    logic                        active;        // loop closed and e valid
    logic signed [ACC_BITS-1:0]  e_wide;        // zero when not active
    logic signed [E_BITS-1:0]    e_p;           // clamped for the proportional path
    logic signed [ACC_BITS-1:0]  e_p_wide;      // zero when not active
    logic signed [ACC_BITS-1:0]  integral_sum;
    logic signed [ACC_BITS-1:0]  integral_clamped;
    logic signed [ACC_BITS-1:0]  integral_next;
    logic [MEDIUM_BITS-1:0]      medium_code_next;
    logic signed [ACC_BITS-1:0]  word_sum;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [WORD_BITS-1:0]        word;          // fraction below the top DS_BITS unused
    /* verilator lint_on UNUSEDSIGNAL */
    logic [DS_BITS:0]            ds_sum;        // carry in the top bit
    logic [WORD_INT_BITS-1:0]    word_int;

    function automatic logic signed [ACC_BITS-1:0] clamp_word(input logic signed [ACC_BITS-1:0] x);
        if (x < 0) return '0;
        if (x > WORD_CEIL) return WORD_CEIL;
        return x;
    endfunction

    // ---- word --------------------------------------------------------------

    // A higher tracking code lowers the DCO frequency, so a positive e (DCO ahead) raises the
    // word. A higher medium code lowers it too, so a hop at the integral's upper rail steps the
    // medium code up and moves the integral down by the medium step, away from the other rail.
    always_comb begin
        active = enable && e_valid;
        e_wide = active ? ACC_BITS'(e) : '0;
        e_p = (e > P_E_HI) ? P_E_HI : ((e < P_E_LO) ? P_E_LO : e);
        e_p_wide = active ? ACC_BITS'(e_p) : '0;

        // integral path and medium hops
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

        // proportional path on the new integral
        word_sum = integral_next + KP_Q * e_p_wide;
        word = WORD_BITS'(clamp_word(word_sum));
        word_int = word[WORD_BITS-1:FRAC_BITS];
        ds_sum = {1'b0, ds_acc} + {1'b0, word[FRAC_BITS-1:FRAC_BITS-DS_BITS]};
    end

    // ---- registers ---------------------------------------------------------

    // integral and medium code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral    <= '0;
            medium_code <= '0;
        end else if (preset_load) begin
            integral    <= preset_word;
            medium_code <= preset_medium;
        end else if (active) begin
            integral    <= WORD_BITS'(integral_next);
            medium_code <= medium_code_next;
        end
    end

    // Delta-sigma and the tracking code are registered on the edge after sampling. With the
    // loop open the word is the held integral.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ds_acc     <= '0;
            track_code <= '0;
        end else if (preset_load) begin
            ds_acc     <= '0;
            track_code <= preset_word[WORD_BITS-1:FRAC_BITS];
        end else begin
            ds_acc     <= ds_sum[DS_BITS-1:0];
            track_code <= word_int + WORD_INT_BITS'(ds_sum[DS_BITS]);
        end
    end
endmodule
