// ----------------------------------------------------------------------------
// kusari_cosim.sv   kusari_logic on two vectors for ngspice d_cosim
// ----------------------------------------------------------------------------
module kusari_cosim #(
    parameter int TARGET_CODE       = 8,                      // target TDC code, 0..15
    parameter int PRESET_TRACK_FRAC = 1 << 19                 // preset fraction, one half
) (
    // The d_cosim interface that Verilator generates may reorder separate ports, and its shim
    // moves bits with shifts of a 32-bit int, so every signal travels in one 32-bit vector
    // each way. In a d_cosim instance the first node of each bracket list is bit 31 and the
    // last is bit 0.
    input  logic [31:0] cosim_in,
    output logic [31:0] cosim_out
);
    localparam int TAPS       = 16;
    localparam int FRAC_BITS  = 20;                               // tracking word fraction
    localparam int E_BITS     = 12;                               // kusari_logic error width
    localparam int E_OUT_BITS = 8;                                // error width in cosim_out
    localparam logic signed [E_BITS-1:0] E_OUT_MAX = (1 <<< (E_OUT_BITS - 1)) - 1;
    localparam logic signed [E_BITS-1:0] E_OUT_MIN = -(1 <<< (E_OUT_BITS - 1));

    logic [2:0]               coarse_code;
    logic [3:0]               medium_code;
    logic [3:0]               track_code;
    logic [3:0]               code;
    logic signed [E_BITS-1:0] e;
    logic [E_OUT_BITS-1:0]    e_out;
    logic                     slip;
    logic                     bias_en;
    logic                     locked;
    logic                     cal_fail;
    logic [9:0]               div_window_sum;
    logic [3:0]               seq_state;
    logic                     band_busy;
    logic                     cal_busy;
    logic                     lock_lost;
    logic                     mon_active;
    logic [17:0]              reg_rdata;

    // Hold rst_n low over at least two rising clk edges. The Verilated model starts with every
    // register at zero and sees no falling rst_n edge at time zero, so the asynchronous reset
    // (and with it the presets at the outputs) takes hold only at the first clk edge.
    // preset_start is tied high, so the loop runs from the presets at reset release with the
    // reset gains. Bit 3, the loop enable of earlier decks, is no longer read.
    kusari_logic u_logic (
        .clk               (cosim_in[0]),
        .rst_n             (cosim_in[1]),
        .tdc_q             (cosim_in[4 +: TAPS]),
        .div_clk           (cosim_in[2]),
        .preset_start      (1'b1),
        .preset_coarse     (cosim_in[26:24]),
        .preset_medium     (cosim_in[30:27]),
        .preset_track_word ({cosim_in[23:20], FRAC_BITS'(PRESET_TRACK_FRAC)}),
        .target            (4'(TARGET_CODE)),
        .reg_we            (1'b0),
        .reg_addr          (6'd0),
        .reg_wdata         (18'd0),
        .reg_rdata         (reg_rdata),
        .coarse_code       (coarse_code),
        .medium_code       (medium_code),
        .track_code        (track_code),
        .bias_en           (bias_en),
        .locked            (locked),
        .lock_lost         (lock_lost),
        .cal_fail          (cal_fail),
        .code              (code),
        .e                 (e),
        .slip              (slip),
        .div_window_sum    (div_window_sum),
        .seq_state         (seq_state),
        .band_busy         (band_busy),
        .cal_busy          (cal_busy),
        .mon_active        (mon_active)
    );

    // saturate e, pack the outputs
    always_comb begin
        if (e > E_OUT_MAX)      e_out = E_OUT_MAX[E_OUT_BITS-1:0];
        else if (e < E_OUT_MIN) e_out = E_OUT_MIN[E_OUT_BITS-1:0];
        else                    e_out = e[E_OUT_BITS-1:0];
        cosim_out = {5'd0,                     // [31:27]
                     cal_fail,                 // [26]
                     locked,                   // [25]
                     bias_en,                  // [24]
                     slip,                     // [23]
                     e_out,                    // [22:15]
                     code,                     // [14:11]
                     track_code,               // [10:7]
                     medium_code,              // [6:3]
                     coarse_code};             // [2:0]
    end

    // reserved bits 31 and 3, outputs not packed
    logic unused_ok;
    assign unused_ok = &{1'b0, cosim_in[31], cosim_in[3], div_window_sum, seq_state, band_busy,
                         cal_busy, lock_lost, mon_active, reg_rdata};
endmodule
