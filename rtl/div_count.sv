// ----------------------------------------------------------------------------
// div_count.sv   Divider edge count and window slip check
// ----------------------------------------------------------------------------
module div_count #(
    parameter int GRAY_BITS     = 3,           // divider counter width
    parameter int WINDOW_CYCLES = 64,          // reference cycles a window
    parameter int SLIP_DELTA    = 2,           // window sum error that counts as a slip
    parameter int SUM_BITS      = 10           // holds WINDOW_CYCLES * (2^GRAY_BITS - 1)
) (
    input  logic                clk,           // CKREF
    input  logic                rst_n,         // synchronised to clk
    input  logic                div_rst_n,     // div_clk domain reset
    input  logic                div_clk,       // asynchronous to clk
    output logic                slip,          // held until the next window ends
    output logic [SUM_BITS-1:0] window_sum,    // last complete window
    output logic                window_done    // one-cycle pulse
);
    localparam int WINDOW_BITS = $clog2(WINDOW_CYCLES);

    logic [GRAY_BITS-1:0]   div_bin;           // div_clk domain
    logic [GRAY_BITS-1:0]   div_gray;          // div_clk domain
    logic [GRAY_BITS-1:0]   gray_meta;         // may go metastable
    logic [GRAY_BITS-1:0]   gray_sync;
    logic [GRAY_BITS-1:0]   bin_sync;
    logic [GRAY_BITS-1:0]   bin_prev;
    logic                   prev_valid;
    logic [GRAY_BITS-1:0]   count;             // div_clk edges this reference cycle
    logic [WINDOW_BITS-1:0] cycle_in_window;
    logic [SUM_BITS-1:0]    sum_acc;
    logic [SUM_BITS-1:0]    sum_final;         // sum_acc plus this cycle's count

    // ---- div_clk domain ----------------------------------------------------

    // binary counter and registered Gray code
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_bin  <= '0;
            div_gray <= '0;
        end else begin
            div_bin  <= div_bin + 1'b1;
            div_gray <= (div_bin + 1'b1) ^ ((div_bin + 1'b1) >> 1);
        end
    end

    // ---- CKREF domain ------------------------------------------------------

    // two-flop synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    // Gray to binary, count modulo 2^GRAY_BITS
    always_comb begin
        bin_sync[GRAY_BITS-1] = gray_sync[GRAY_BITS-1];
        for (int i = GRAY_BITS - 2; i >= 0; i--) bin_sync[i] = bin_sync[i+1] ^ gray_sync[i];
        count = bin_sync - bin_prev;
        sum_final = sum_acc + SUM_BITS'(count);
    end

    // The first sample after reset only sets the reference point and is not counted.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bin_prev   <= '0;
            prev_valid <= 1'b0;
        end else begin
            bin_prev   <= bin_sync;
            prev_valid <= 1'b1;
        end
    end

    // In lock the div_clk edge can sit on the sampling edge for good, so a single count of 0
    // or 2 is no fault. The window sum telescopes to the edges between its first and last
    // samples, which such an edge moves by at most one at either end, so only an error of
    // SLIP_DELTA or more is a slip.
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
