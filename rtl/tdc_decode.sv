// tdc_decode: bubble-tolerant decode of the sixteen sense-amplifier flop outputs.
//
// Ports:
//   clk        CKREF; tdc_q is retimed on its FALLING edge, everything else is combinational
//   rst_n      asynchronous reset, active low (already synchronised to clk by the caller)
//   tdc_q      q[k] = 1 when tap k was high at the sampling (rising) edge; taps in rotation
//              order, tap k lags tap 0 by k*T0/16; ideally a rotation of eight ones and eight
//              zeros
//   code       0..15: index k of the last one before the 1-to-0 boundary (q[k] = 1,
//              q[k+1 mod 16] = 0); rises with the DCO phase, code = floor(16*phase) mod 16
//   code_valid high once a pattern captured after reset is held in the retiming register
//
// How it works: the retimed pattern is compared with the sixteen ideal patterns (eight ones
// ending at tap k, eight zeros after it); the code is the k whose ideal pattern agrees with
// the most bits (correlation). Since tap j+8 is the complement of tap j on the ring, the
// agreement with pattern k is the sum over the eight taps j = k-7..k of
// v[j] = q[j] + (1 - q[j+8]), a window of eight on a circle of sixteen; the windows are
// built from pairs and quads, and the best one is picked by a balanced tree of comparisons.
// A pattern whose duty cycle is not one half (say eleven ones and five zeros, from the
// threshold of the flops against the taps' edges) gives a plateau of equal windows; the score
// therefore carries one more, lowest, bit that is set where k is a 1-to-0 boundary
// (q[k] = 1, q[k+1] = 0), so the plateau resolves to the falling boundary, the point the
// code is defined by, and the code still moves by one for every sixteenth of a period. The
// lower k wins a remaining tie. A bubble (a single wrong bit, or a few) lowers every score
// alike except near the true boundary, so the decode never leaves 0..15 and never yields X. The
// decode is combinational so that the loop filter can register the new tracking code on the
// next rising edge (one reference cycle from the sampling edge).
module tdc_decode #(
    parameter int TAPS = 16,                   // taps of the rotary ring (16 phases)
    parameter int CODE_BITS = 4                // log2(TAPS)
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [TAPS-1:0]      tdc_q,
    output logic [CODE_BITS-1:0] code,
    output logic                 code_valid
);
    localparam int HALF_TAPS = TAPS / 2;       // ones in an ideal pattern
    localparam int SCORE_BITS = CODE_BITS + 2; // agreeing bits 0..TAPS, then the boundary bit
    localparam int LEVELS = CODE_BITS;         // levels of the comparison tree

    logic [TAPS-1:0] q_retimed;                // pattern captured on the falling edge

    // Retiming on the falling CKREF edge: the flops have resolved by mid-cycle.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_retimed  <= '0;
            code_valid <= 1'b0;
        end else begin
            q_retimed  <= tdc_q;
            code_valid <= 1'b1;
        end
    end

    // Window sums: score[k] = sum of v[k-7..k] (mod 16), built as pairs, quads, eights.
    logic [1:0]            v   [TAPS];         // q[j] + (1 - q[j+8]): 0..2
    logic [2:0]            s2  [TAPS];         // v[j] + v[j-1]
    logic [3:0]            s4  [TAPS];         // s2[j] + s2[j-2]
    logic [CODE_BITS:0]    agree [TAPS];       // s4[j] + s4[j-4]: agreement with pattern j
    logic [SCORE_BITS-1:0] score [TAPS];       // {agree, 1-to-0 boundary at j}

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

    // Balanced tree of comparisons: at each level, pair n keeps the better of entries 2n and
    // 2n+1, the lower index on a tie.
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
