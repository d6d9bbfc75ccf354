// div_count: whole-cycle check of the divider against the reference.
//
// Ports:
//   clk         CKREF (rising edge)
//   rst_n       asynchronous reset, active low (synchronised to clk)
//   div_rst_n   asynchronous reset of the div_clk-domain counter, active low
//   div_clk     divider output, about 100 MHz, asynchronous to CKREF
//   slip        the last complete window's sum differed from WINDOW_CYCLES by SLIP_DELTA or
//               more (held until the next window ends)
//   window_sum  sum of the per-cycle counts over the last complete window
//   window_done one-cycle pulse when a window completes
//
// How it works: div_clk clocks a 3-bit Gray counter; a two-flop synchroniser brings it into
// the CKREF domain, where only one bit can be in motion at a sampling edge. The per-cycle count
// is the difference of successive binary values, modulo 8. In lock the div_clk edge may sit
// on the sampling edge for good, so one count of 0 or 2 is no fault: the counts are summed over
// WINDOW_CYCLES cycles, and the sum telescopes to the edges between the window's first and
// last samples, which a jittery edge moves by one at most at either end. A slip is a sum off
// by SLIP_DELTA or more.
module div_count #(
    parameter int GRAY_BITS = 3,               // divider counter width
    parameter int WINDOW_CYCLES = 64,          // reference cycles a window
    parameter int SLIP_DELTA = 2,              // window sum error that counts as a slip
    parameter int SUM_BITS = 10                // holds WINDOW_CYCLES * (2^GRAY_BITS - 1)
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                div_rst_n,
    input  logic                div_clk,
    output logic                slip,
    output logic [SUM_BITS-1:0] window_sum,
    output logic                window_done
);
    localparam int WINDOW_BITS = $clog2(WINDOW_CYCLES);

    logic [GRAY_BITS-1:0]   div_bin;           // div_clk domain: binary count
    logic [GRAY_BITS-1:0]   div_gray;          // div_clk domain: Gray code of div_bin
    logic [GRAY_BITS-1:0]   gray_meta;         // first synchroniser flop (may go metastable)
    logic [GRAY_BITS-1:0]   gray_sync;         // second synchroniser flop
    logic [GRAY_BITS-1:0]   bin_sync;          // gray_sync converted to binary
    logic [GRAY_BITS-1:0]   bin_prev;          // bin_sync of the previous cycle
    logic                   prev_valid;        // bin_prev holds a synchronised value
    logic [GRAY_BITS-1:0]   count;             // div_clk edges this reference cycle
    logic [WINDOW_BITS-1:0] cycle_in_window;
    logic [SUM_BITS-1:0]    sum_acc;           // running sum of the window
    logic [SUM_BITS-1:0]    sum_final;         // running sum including this cycle's count

    // div_clk domain: binary counter and its registered Gray code.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_bin  <= '0;
            div_gray <= '0;
        end else begin
            div_bin  <= div_bin + 1'b1;
            div_gray <= (div_bin + 1'b1) ^ ((div_bin + 1'b1) >> 1);
        end
    end

    // Two-flop synchroniser into the CKREF domain.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    always_comb begin
        bin_sync[GRAY_BITS-1] = gray_sync[GRAY_BITS-1];
        for (int i = GRAY_BITS - 2; i >= 0; i--) bin_sync[i] = bin_sync[i+1] ^ gray_sync[i];
        count = bin_sync - bin_prev;           // modulo 2^GRAY_BITS
        sum_final = sum_acc + SUM_BITS'(count);
    end

    // Previous sample: the first sample after reset only sets the reference point.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bin_prev   <= '0;
            prev_valid <= 1'b0;
        end else begin
            bin_prev   <= bin_sync;
            prev_valid <= 1'b1;
        end
    end

    // Window sum and the slip decision.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle_in_window <= '0;
            sum_acc         <= '0;
            window_sum      <= SUM_BITS'(WINDOW_CYCLES);
            slip            <= 1'b0;
            window_done     <= 1'b0;
        end else if (prev_valid) begin
            cycle_in_window <= cycle_in_window + 1'b1;
            if (cycle_in_window == WINDOW_BITS'(WINDOW_CYCLES - 1)) begin
                sum_acc     <= '0;
                window_sum  <= sum_final;
                slip        <= (sum_final >= SUM_BITS'(WINDOW_CYCLES + SLIP_DELTA)) ||
                               (sum_final <= SUM_BITS'(WINDOW_CYCLES - SLIP_DELTA));
                window_done <= 1'b1;
            end else begin
                sum_acc     <= sum_final;
                window_done <= 1'b0;
            end
        end else begin
            window_done <= 1'b0;
        end
    end
endmodule
