// ----------------------------------------------------------------------------
// tdc_decode.sv   Capture, retime and decode of the TDC flops
// ----------------------------------------------------------------------------
module tdc_decode (
    input  logic        clk,                   // CKREF
    input  logic        rst_n,                 // synchronised to clk
    input  logic [15:0] tdc_q,                 // tap k lags tap 0 by k*T0/16
    output logic [3:0]  code,                  // last one before the 1-to-0 boundary
    output logic        code_valid
);
    localparam int TAPS = 16;

    logic [TAPS-1:0] captured;
    logic            captured_valid;
    logic [TAPS-1:0] retimed;
    logic [TAPS-1:0] voted;
    logic [TAPS-1:0] boundary;

    // ---- capture and retime ------------------------------------------------

    // The saff outputs are captured on the falling edge with no logic before the flops. A
    // rising-edge capture behind the clock tree's insertion delay would race the saff's next
    // sample.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            captured       <= '0;
            captured_valid <= 1'b0;
        end else begin
            captured       <= tdc_q;
            captured_valid <= 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            retimed    <= '0;
            code_valid <= 1'b0;
        end else begin
            retimed    <= captured;
            code_valid <= captured_valid;
        end
    end

    // ---- majority filter ---------------------------------------------------

    // Each tap votes with its two neighbours around the ring. A single bubble inside a run of
    // at least three equal taps disappears, and one beside a boundary moves it by one tap.
    always_comb begin
        for (int k = 0; k < TAPS; k++) begin
            logic upstream, own, downstream;
            upstream   = retimed[(k + TAPS - 1) % TAPS];
            own        = retimed[k];
            downstream = retimed[(k + 1) % TAPS];
            voted[k]   = (upstream & own) | (own & downstream) | (upstream & downstream);
        end
    end

    // ---- boundary search ---------------------------------------------------

    // The lowest 1-to-0 boundary wins when there are several, found by a tree of pairs so
    // that the code settles early in the cycle. All ones or all zeros give code 0.
    logic       found [5][TAPS];
    logic [3:0] index [5][TAPS];

    always_comb begin
        for (int k = 0; k < TAPS; k++) begin
            boundary[k] = voted[k] & ~voted[(k + 1) % TAPS];
            found[0][k] = boundary[k];
            index[0][k] = '0;
        end
        for (int level = 1; level <= 4; level++) begin
            for (int n = 0; n < TAPS; n++) begin
                if (n < (TAPS >> level)) begin
                    found[level][n] = found[level-1][2*n] | found[level-1][2*n+1];
                    index[level][n] = found[level-1][2*n] ? index[level-1][2*n]
                                    : index[level-1][2*n+1] | 4'(1 << (level - 1));
                end else begin
                    found[level][n] = 1'b0;    // unused slots
                    index[level][n] = '0;
                end
            end
        end
        code = found[4][0] ? index[4][0] : 4'd0;
    end
endmodule
