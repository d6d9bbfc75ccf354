// kusari_cosim: kusari_logic behind one input vector and one output vector, for ngspice's
// d_cosim (built by scripts/build_cosim.sh). Verilator's interface generator for d_cosim may
// reorder separate ports, and its shim sets and reads bits with shifts of a 32-bit int, so every
// signal travels in one vector of 32 bits each way: cosim_in and cosim_out.
//
// Bit map (in a d_cosim instance the FIRST node of each bracket list is bit 31, the last is
// bit 0: list the nodes as [in31 in30 ... in0] and [out31 ... out0]):
//
//   cosim_in  [0]      clk (CKREF)
//             [1]      rst_n (active low)
//             [2]      div_clk
//             [3]      loop_enable
//             [19:4]   tdc_q[15:0]              (tdc_q[k] on cosim_in[4+k])
//             [23:20]  preset_track_word integer part (fraction: PRESET_TRACK_FRAC)
//             [26:24]  preset_coarse[2:0]
//             [30:27]  preset_medium[3:0]
//             [31]     reserved, ignored
//
//   cosim_out [2:0]    coarse_code[2:0]
//             [6:3]    medium_code[3:0]
//             [10:7]   track_code[3:0]
//             [14:11]  code[3:0]                (decoded TDC code, registered)
//             [22:15]  e, two's complement, half-LSB units, saturated to -128..127
//             [23]     slip
//             [24]     bias_en
//             [25]     locked                   (lock detection not built yet: 0)
//             [26]     cal_fail                 (calibration not built yet: 0)
//             [31:27]  zero
//
// Build-time parameters (Verilator -G, passed on by scripts/build_cosim.sh): TARGET_CODE, the
// target code 0..15; PRESET_TRACK_FRAC, the fraction of the preset tracking word (FRAC_BITS
// bits). The register port is not driven from SPICE (writes off).
//
// Reset: hold rst_n low over at least two rising clk edges. The Verilated model starts with
// every register at zero and sees no falling rst_n edge at time zero, so the asynchronous reset
// (and with it the presets at the outputs) takes hold at the first clk edge while rst_n is low.
module kusari_cosim #(
    parameter int TARGET_CODE = 8,                       // target TDC code, 0..15
    parameter int FRAC_BITS = 20,                        // fraction bits of the tracking word
    parameter int PRESET_TRACK_FRAC = 1 << (FRAC_BITS - 1) // preset fraction: one half
) (
    input  logic [31:0] cosim_in,
    output logic [31:0] cosim_out
);
    localparam int TAPS = 16;
    localparam int E_BITS = 12;                          // kusari_logic's error width
    localparam int E_OUT_BITS = 8;                       // error width in cosim_out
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
    logic [2:0]               seq_state;
    logic                     band_busy;
    logic                     cal_busy;
    logic                     lock_lost;
    logic                     mon_active;
    logic [17:0]              reg_rdata;

    kusari_logic #(.FRAC_BITS(FRAC_BITS)) u_logic (
        .clk               (cosim_in[0]),
        .rst_n             (cosim_in[1]),
        .div_clk           (cosim_in[2]),
        .loop_enable       (cosim_in[3]),
        .tdc_q             (cosim_in[4 +: TAPS]),
        .preset_track_word ({cosim_in[23:20], FRAC_BITS'(PRESET_TRACK_FRAC)}),
        .preset_coarse     (cosim_in[26:24]),
        .preset_medium     (cosim_in[30:27]),
        .target            (4'(TARGET_CODE)),
        .reg_we            (1'b0),
        .reg_addr          (6'd0),
        .reg_wdata         (18'd0),
        .coarse_code       (coarse_code),
        .medium_code       (medium_code),
        .track_code        (track_code),
        .code              (code),
        .e                 (e),
        .slip              (slip),
        .div_window_sum    (div_window_sum),
        .seq_state         (seq_state),
        .band_busy         (band_busy),
        .cal_busy          (cal_busy),
        .cal_fail          (cal_fail),
        .locked            (locked),
        .lock_lost         (lock_lost),
        .mon_active        (mon_active),
        .reg_rdata         (reg_rdata),
        .bias_en           (bias_en)
    );

    always_comb begin
        if (e > E_OUT_MAX)      e_out = E_OUT_MAX[E_OUT_BITS-1:0];
        else if (e < E_OUT_MIN) e_out = E_OUT_MIN[E_OUT_BITS-1:0];
        else                    e_out = e[E_OUT_BITS-1:0];
        cosim_out = {5'd0, cal_fail, locked, bias_en, slip, e_out, code, track_code,
                     medium_code, coarse_code};
    end

    // Reserved input bit and outputs that have no place in cosim_out.
    logic unused_ok;
    assign unused_ok = &{1'b0, cosim_in[31], div_window_sum, seq_state, band_busy, cal_busy,
                         lock_lost, mon_active, reg_rdata};
endmodule
