// ----------------------------------------------------------------------------
// phase_unwrap.sv   Unwrapped DCO phase and phase error
// ----------------------------------------------------------------------------
module phase_unwrap #(
    parameter int CODE_BITS  = 4,              // 16 LSB a DCO period
    parameter int PHASE_BITS = 32,             // TDC LSB, runs of seconds
    parameter int E_BITS     = 12              // half-LSB units, saturating
) (
    input  logic                         clk,          // CKREF
    input  logic                         rst_n,        // synchronised to clk
    input  logic [CODE_BITS-1:0]         code,         // combinational from tdc_decode
    input  logic                         code_valid,
    input  logic [CODE_BITS-1:0]         target,       // frame of the first code
    output logic signed [E_BITS-1:0]     e_next,       // to the loop filter, same edge
    output logic signed [E_BITS-1:0]     e,
    output logic signed [PHASE_BITS-1:0] phase,
    output logic                         phase_valid
);
    localparam int DIFF_BITS = PHASE_BITS + 2; // 2*(phase - target)
    localparam logic signed [PHASE_BITS-1:0] PHASE_MAX = {1'b0, {(PHASE_BITS-1){1'b1}}};
    localparam logic signed [PHASE_BITS-1:0] PHASE_MIN = {1'b1, {(PHASE_BITS-1){1'b0}}};
    localparam logic signed [E_BITS-1:0]     E_MAX     = {1'b0, {(E_BITS-1){1'b1}}};
    localparam logic signed [E_BITS-1:0]     E_MIN     = {1'b1, {(E_BITS-1){1'b0}}};

    logic [CODE_BITS-1:0]         code_prev;
    logic signed [CODE_BITS-1:0]  step;
    logic signed [PHASE_BITS:0]   phase_sum;   // before saturation
    logic signed [PHASE_BITS-1:0] phase_next;
    logic signed [DIFF_BITS-1:0]  e_wide;

    // The first valid code after reset sets the phase, so target lies in the frame of that
    // code. Later steps are read as -8..7 because the loop keeps the phase moving by less than
    // 8 LSB a cycle. The error is 2*(phase - target) + 1 in half LSB, and the half-LSB offset
    // puts the lock point on a code boundary, where the TDC acts as a bang-bang detector.
    always_comb begin
        step = $signed(code - code_prev);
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
