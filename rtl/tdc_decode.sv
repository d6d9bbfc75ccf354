// ----------------------------------------------------------------------------
// tdc_decode.sv   Bubble-tolerant decode of the sixteen TDC flops
// ----------------------------------------------------------------------------
module tdc_decode #(
    parameter int TAPS      = 16,              // rotary ring phases
    parameter int CODE_BITS = 4                // log2(TAPS)
) (
    input  logic                 clk,          // CKREF
    input  logic                 rst_n,        // synchronised to clk
    input  logic [TAPS-1:0]      tdc_q,        // tap k lags tap 0 by k*T0/16
    output logic [CODE_BITS-1:0] code,         // last one before the 1-to-0 boundary
    output logic                 code_valid
);
    localparam int HALF_TAPS  = TAPS / 2;       // ones in an ideal pattern
    localparam int SCORE_BITS = CODE_BITS + 2;  // agreement 0..TAPS, then the boundary bit
    localparam int LEVELS     = CODE_BITS;      // comparison tree

    logic [TAPS-1:0] q_retimed;

    // The flops sample on the rising edge and have resolved by mid-cycle, so they are retimed
    // on the falling edge. The decode after them is combinational so that the loop filter can
    // register the new tracking code one reference cycle after the sampling edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_retimed  <= '0;
            code_valid <= 1'b0;
        end else begin
            q_retimed  <= tdc_q;
            code_valid <= 1'b1;
        end
    end

    // ---- correlation with the ideal patterns -------------------------------

    // Ideal pattern k has eight ones ending at tap k. Tap j+8 is the complement of tap j, so
    // the agreement with pattern k is the sum of v[j] = q[j] + (1 - q[j+8]) over the eight
    // taps k-7..k. A duty cycle off one half gives a plateau of equal agreements, so the score
    // carries one lower bit set at a 1-to-0 boundary. The plateau then resolves to the falling
    // boundary and the code still moves by one for every sixteenth of a period.
    logic [1:0]            v     [TAPS];       // 0..2
    logic [2:0]            s2    [TAPS];       // pairs
    logic [3:0]            s4    [TAPS];       // quads
    logic [CODE_BITS:0]    agree [TAPS];       // eights
    logic [SCORE_BITS-1:0] score [TAPS];

    always_comb begin
        for (int j = 0; j < TAPS; j++)
            v[j] = {1'b0, q_retimed[j]} + {1'b0, ~q_retimed[(j + HALF_TAPS) % TAPS]};
        for (int j = 0; j < TAPS; j++)
            s2[j] = {1'b0, v[j]} + {1'b0, v[(j + TAPS - 1) % TAPS]};
        for (int j = 0; j < TAPS; j++)
            s4[j] = {1'b0, s2[j]} + {1'b0, s2[(j + TAPS - 2) % TAPS]};
        for (int j = 0; j < TAPS; j++)
            agree[j] = {1'b0, s4[j]} + {1'b0, s4[(j + TAPS - 4) % TAPS]};
        for (int j = 0; j < TAPS; j++)
            score[j] = {agree[j], q_retimed[j] & ~q_retimed[(j + 1) % TAPS]};
    end

    // ---- best score --------------------------------------------------------

    // balanced tree, lower index on a tie
    logic [SCORE_BITS-1:0] best_score [LEVELS+1][TAPS];
    logic [CODE_BITS-1:0]  best_code  [LEVELS+1][TAPS];

    always_comb begin
        for (int j = 0; j < TAPS; j++) begin
            best_score[0][j] = score[j];
            best_code[0][j]  = CODE_BITS'(j);
        end
        for (int l = 1; l <= LEVELS; l++) begin
            for (int n = 0; n < TAPS; n++) begin
                if (n < (TAPS >> l)) begin
                    if (best_score[l-1][2*n+1] > best_score[l-1][2*n]) begin
                        best_score[l][n] = best_score[l-1][2*n+1];
                        best_code[l][n]  = best_code[l-1][2*n+1];
                    end else begin
                        best_score[l][n] = best_score[l-1][2*n];
                        best_code[l][n]  = best_code[l-1][2*n];
                    end
                end else begin
                    best_score[l][n] = '0;     // unused slots
                    best_code[l][n]  = '0;
                end
            end
        end
        code = best_code[LEVELS][0];
    end
endmodule
