// ----------------------------------------------------------------------------
// lock_det.sv   Lock and loss-of-lock detection
// ----------------------------------------------------------------------------
module lock_det #(
    parameter int E_BITS        = 12,          // error, half-LSB units
    parameter int LOCK_E_MAX    = 4,           // half LSB, 2 LSB
    parameter int LOCK_CYCLES   = 128,
    parameter int LOSS_E_MIN    = 12,          // half LSB, 6 LSB; loss above this
    parameter int LOSS_CYCLES   = 8
) (
    input  logic                     clk,      // CKREF
    input  logic                     rst_n,    // synchronised to clk
    input  logic                     enable,   // low clears everything
    input  logic                     valid,
    input  logic signed [E_BITS-1:0] e,
    input  logic                     slip,     // level, from div_count
    output logic                     locked,
    output logic                     lock_lost // sticky until enable falls
);
    localparam int LOCK_COUNT_BITS = $clog2(LOCK_CYCLES + 1);
    localparam int LOSS_COUNT_BITS = $clog2(LOSS_CYCLES + 1);

    logic [E_BITS-1:0]          e_magnitude;
    logic                       e_inside;
    logic                       e_outside;
    logic [LOCK_COUNT_BITS-1:0] inside_count;
    logic [LOSS_COUNT_BITS-1:0] outside_count;

    // The most negative error has no positive twin, so its magnitude is read unsigned.
    always_comb begin
        e_magnitude = (e < 0) ? E_BITS'(-e) : E_BITS'(e);
        e_inside    = e_magnitude <= E_BITS'(LOCK_E_MAX);
        e_outside   = e_magnitude >  E_BITS'(LOSS_E_MIN);
    end

    // Cycles without a valid error neither count nor break a run. A slip clears the run toward
    // lock as well, so that lock is never claimed while the slip flag of a window is held.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            inside_count  <= '0;
            outside_count <= '0;
            locked        <= 1'b0;
            lock_lost     <= 1'b0;
        end else if (!enable) begin
            inside_count  <= '0;
            outside_count <= '0;
            locked        <= 1'b0;
            lock_lost     <= 1'b0;
        end else if (locked) begin
            inside_count <= '0;
            if (slip) begin
                outside_count <= '0;
                locked        <= 1'b0;
                lock_lost     <= 1'b1;
            end else if (valid) begin
                if (!e_outside) begin
                    outside_count <= '0;
                end else if (outside_count == LOSS_COUNT_BITS'(LOSS_CYCLES - 1)) begin
                    outside_count <= '0;
                    locked        <= 1'b0;
                    lock_lost     <= 1'b1;
                end else begin
                    outside_count <= outside_count + 1'b1;
                end
            end
        end else begin
            outside_count <= '0;
            if (slip) begin
                inside_count <= '0;
            end else if (valid) begin
                if (!e_inside) begin
                    inside_count <= '0;
                end else if (inside_count == LOCK_COUNT_BITS'(LOCK_CYCLES - 1)) begin
                    inside_count <= '0;
                    locked       <= 1'b1;
                end else begin
                    inside_count <= inside_count + 1'b1;
                end
            end
        end
    end
endmodule
