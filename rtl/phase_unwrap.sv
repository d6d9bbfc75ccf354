// phase_unwrap: unwrapped DCO phase and the phase error on a code boundary.
//
// Ports:
//   clk, rst_n   CKREF (rising edge) and asynchronous reset, active low (synchronised)
//   code         decoded TDC code 0..15 of this cycle (combinational from the retimed flops)
//   code_valid   the code is from a pattern captured after reset
//   target       target code 0..15, in the frame of the first code after reset
//   e_next       phase error of this cycle, half-LSB units: 2*(phase - target) + 1, odd,
//                never zero, saturated to E_BITS; valid with code_valid (feeds the loop filter,
//                which registers on the same edge as this block)
//   e            e_next registered on the rising edge (an output of the logic)
//   phase        unwrapped phase in TDC LSB, signed, registered
//   phase_valid  phase holds an unwrapped value (set by the first valid code after reset)
//
// How it works: the first valid code after reset initialises the phase, so the target lies in
// the same 0..15 frame as that code. Afterwards the phase advances by the wrapped difference
// of successive codes, in -8..7 (the loop keeps |step| below 8 LSB a cycle). Carrying the
// error in half-LSB units with the +1/2 offset places the lock point on a code boundary, where
// the TDC acts as a bang-bang detector.
module phase_unwrap #(
    parameter int CODE_BITS = 4,               // TDC code width (16 LSB a DCO period)
    parameter int PHASE_BITS = 32,             // unwrapped phase, TDC LSB (runs of seconds)
    parameter int E_BITS = 12                  // error, half-LSB units, saturating
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic [CODE_BITS-1:0]         code,
    input  logic                         code_valid,
    input  logic [CODE_BITS-1:0]         target,
    output logic signed [E_BITS-1:0]     e_next,
    output logic signed [E_BITS-1:0]     e,
    output logic signed [PHASE_BITS-1:0] phase,
    output logic                         phase_valid
);
    localparam int DIFF_BITS = PHASE_BITS + 2; // headroom for phase - target, doubled
    localparam logic signed [PHASE_BITS-1:0] PHASE_MAX = {1'b0, {(PHASE_BITS-1){1'b1}}};
    localparam logic signed [PHASE_BITS-1:0] PHASE_MIN = {1'b1, {(PHASE_BITS-1){1'b0}}};
    localparam logic signed [E_BITS-1:0] E_MAX = {1'b0, {(E_BITS-1){1'b1}}};
    localparam logic signed [E_BITS-1:0] E_MIN = {1'b1, {(E_BITS-1){1'b0}}};

    logic [CODE_BITS-1:0]         code_prev;   // code of the previous cycle
    logic signed [CODE_BITS-1:0]  step;        // wrapped code difference, -8..7
    logic signed [PHASE_BITS:0]   phase_sum;   // phase + step before saturation
    logic signed [PHASE_BITS-1:0] phase_next;
    logic signed [DIFF_BITS-1:0]  e_wide;      // 2*(phase_next - target) + 1

    always_comb begin
        step = $signed(code - code_prev);      // modulo 16 difference read as -8..7
        phase_sum = {phase[PHASE_BITS-1], phase} + (PHASE_BITS+1)'(step);
        if (!phase_valid)
            phase_next = PHASE_BITS'({1'b0, code});
        else if (phase_sum > (PHASE_BITS+1)'(PHASE_MAX))
            phase_next = PHASE_MAX;
        else if (phase_sum < $signed({PHASE_MIN[PHASE_BITS-1], PHASE_MIN}))
            phase_next = PHASE_MIN;
        else
            phase_next = phase_sum[PHASE_BITS-1:0];
        e_wide = 2 * (DIFF_BITS'(phase_next) - DIFF_BITS'($signed({1'b0, target}))) + 1;
        if (e_wide > DIFF_BITS'(E_MAX))
            e_next = E_MAX;
        else if (e_wide < DIFF_BITS'(E_MIN))
            e_next = E_MIN;
        else
            e_next = e_wide[E_BITS-1:0];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_prev   <= '0;
            phase       <= '0;
            phase_valid <= 1'b0;
            e           <= 1;                  // never zero, even in reset
        end else if (code_valid) begin
            code_prev   <= code;
            phase       <= phase_next;
            phase_valid <= 1'b1;
            e           <= e_next;
        end
    end
endmodule
