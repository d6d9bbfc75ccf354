// ----------------------------------------------------------------------------
// phase_unwrap.sv   Unwrapped DCO phase and phase error
// ----------------------------------------------------------------------------
module phase_unwrap (
    input  logic               clk,            // CKREF
    input  logic               rst_n,          // synchronised to clk
    input  logic [3:0]         code,           // combinational from tdc_decode
    input  logic               code_valid,
    input  logic [3:0]         target,
    input  logic               clear,          // next valid code sets the phase again
    output logic [3:0]         code_q,
    output logic               valid,
    output logic [15:0]        phase,          // TDC LSB, modulo 2^16
    output logic signed [7:0]  d,              // phase - target, saturating
    output logic signed [11:0] e               // 2*d + 1, half LSB
);
    localparam logic signed [5:0] TURNS_NEAR_MAX = 6'sd15;
    localparam logic signed [5:0] TURNS_NEAR_MIN = -6'sd16;

    // ---- prepared from registers -------------------------------------------

    logic [11:0]       turns_base;             // turns, or 0 before the first code
    logic [11:0]       turns_up;
    logic [11:0]       turns_down;
    logic [3:0]        reference;              // code_q, or target before the first code
    logic signed [5:0] turns_near;             // turns_base clamped, enough to saturate d
    logic [3:0]        target_low;             // -target, low nibble
    logic              target_borrow;          // -target borrows from the upper part
    logic [3:0]        upper [4];              // d[7:4] for a change of -1, 0, 1, 2
    logic              upper_fits [4];
    logic              upper_negative [4];

    always_comb begin
        turns_base = valid ? phase[15:4] : 12'd0;
        turns_up   = turns_base + 12'd1;
        turns_down = turns_base - 12'd1;
        reference  = valid ? code_q : target;

        if ($signed(turns_base) > 12'(TURNS_NEAR_MAX))
            turns_near = TURNS_NEAR_MAX;
        else if ($signed(turns_base) < 12'(TURNS_NEAR_MIN))
            turns_near = TURNS_NEAR_MIN;
        else
            turns_near = 6'(turns_base);

        // d = 16 * (turns_near - borrow + carry + wrap) + low nibble
        target_low    = 4'd0 - target;
        target_borrow = target != 4'd0;
        for (int change = -1; change <= 2; change++) begin
            logic signed [6:0] turns_sum;
            turns_sum = 7'(turns_near) + 7'(change) - 7'({6'd0, target_borrow});
            upper[change + 1]          = turns_sum[3:0];
            upper_fits[change + 1]     = turns_sum >= -7'sd8 && turns_sum <= 7'sd7;
            upper_negative[change + 1] = turns_sum[6];
        end
    end

    // ---- every code in advance --------------------------------------------

    // The code arrives late in the cycle from the decode, so d and the change of turns are
    // formed from registers for each of the sixteen codes, and the code only drives two
    // selects. Steps are read as -8..7: a step below
    // -8 has wrapped forward, one above 7 backward.
    logic signed [7:0] d_for_code [16];
    logic signed [1:0] wrap_for_code [16];

    always_comb begin
        for (int candidate = 0; candidate < 16; candidate++) begin
            logic signed [4:0] code_step;
            logic [4:0]        low_sum;
            logic [1:0]        change;             // carry + wrap + 1
            code_step = 5'(candidate) - $signed({1'b0, reference});
            low_sum   = {1'b0, target_low} + 5'(candidate);
            if (code_step < -5'sd8) begin
                wrap_for_code[candidate] = 2'sd1;
                change = low_sum[4] ? 2'd3 : 2'd2;
            end else if (code_step > 5'sd7) begin
                wrap_for_code[candidate] = -2'sd1;
                change = low_sum[4] ? 2'd1 : 2'd0;
            end else begin
                wrap_for_code[candidate] = 2'sd0;
                change = low_sum[4] ? 2'd2 : 2'd1;
            end
            if (upper_fits[change])
                d_for_code[candidate] = {upper[change], low_sum[3:0]};
            else
                d_for_code[candidate] = upper_negative[change] ? -8'sd128 : 8'sd127;
        end
    end

    // ---- code path ---------------------------------------------------------

    logic [11:0]       turns_next;
    logic signed [7:0] d_next;

    always_comb begin
        d_next = d_for_code[code];
        case (wrap_for_code[code])
            2'sd1:   turns_next = turns_up;
            -2'sd1:  turns_next = turns_down;
            default: turns_next = turns_base;
        endcase
    end

    // ---- registers ---------------------------------------------------------

    // The phase always ends in the code, so code_q is its low nibble.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid <= 1'b0;
            phase <= '0;
            d     <= '0;
        end else if (clear) begin
            valid <= 1'b0;
            phase <= '0;
            d     <= '0;
        end else if (code_valid) begin
            valid <= 1'b1;
            phase <= {turns_next, code};
            d     <= d_next;
        end
    end

    assign code_q = phase[3:0];
    assign e      = {{3{d[7]}}, d, 1'b1};
endmodule
