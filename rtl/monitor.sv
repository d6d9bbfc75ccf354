// ----------------------------------------------------------------------------
// monitor.sv   Self-test histogram of TDC codes
// ----------------------------------------------------------------------------
module monitor #(
    parameter int CODE_BITS  = 4,              // sixteen bins
    parameter int BIN_BITS   = 18,             // saturating
    parameter int COUNT_BITS = 19,             // holds TOTAL
    parameter int TOTAL      = 1 << 18         // valid codes a histogram
) (
    input  logic                  clk,         // CKREF
    input  logic                  rst_n,       // synchronised to clk
    input  logic                  start,       // also restarts a busy histogram
    input  logic                  valid,
    input  logic [CODE_BITS-1:0]  code,
    output logic                  busy,
    output logic                  done,        // one-cycle pulse
    output logic [BIN_BITS-1:0]   bin [1 << CODE_BITS],
    output logic [COUNT_BITS-1:0] count        // valid codes taken so far
);
    localparam int BINS = 1 << CODE_BITS;

    logic            taking;
    logic [BINS-1:0] hit;                      // one-hot, applied to the bins next edge
    logic            hit_last;

    assign taking = busy && valid && (count != COUNT_BITS'(TOTAL));

    // The code is registered as a one-hot hit, and every bin has its own incrementer, so that
    // no path runs from the code through a 16-way select into an 18-bit add. The bins therefore
    // lag the count by one cycle, and busy falls with done once the last hit is in.
    // The code that arrives with start is not counted, because start clears everything.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count    <= '0;
            hit      <= '0;
            hit_last <= 1'b0;
        end else if (start) begin
            count    <= '0;
            hit      <= '0;
            hit_last <= 1'b0;
        end else begin
            if (taking) count <= count + 1'b1;
            hit      <= taking ? BINS'(1) << code : '0;
            hit_last <= taking && (count == COUNT_BITS'(TOTAL - 1));
        end
    end

    // bins
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < BINS; i++) bin[i] <= '0;
        end else if (start) begin
            for (int i = 0; i < BINS; i++) bin[i] <= '0;
        end else begin
            for (int i = 0; i < BINS; i++)
                if (hit[i] && bin[i] != '1) bin[i] <= bin[i] + 1'b1;
        end
    end

    // busy and done
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
        end else if (start) begin
            busy <= 1'b1;
            done <= 1'b0;
        end else begin
            done <= hit_last;
            if (hit_last) busy <= 1'b0;
        end
    end
endmodule
