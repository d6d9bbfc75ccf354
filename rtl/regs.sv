// ----------------------------------------------------------------------------
// regs.sv   Register block: control, status, gains, tables
// ----------------------------------------------------------------------------
module regs #(
    parameter int KP_RESET         = 61341,    // 0.234, Q0.18
    parameter int KI_RESET         = 188,      // Kp x 3.07e-3, Q0.18
    parameter int STEP_RESET       = 2560,     // 10.0 tracking LSB, Q4.8
    parameter int SPAN_RESET       = 25600,    // coarse step as ten medium steps, Q9.8
    parameter int MON_OFFSET_RESET = 2
) (
    input  logic        clk,
    input  logic        rst_n,

    // register port
    input  logic        reg_we,
    input  logic [5:0]  reg_addr,
    input  logic [17:0] reg_wdata,
    output logic [17:0] reg_rdata,

    // status
    input  logic [3:0]  seq_state,
    input  logic        locked,
    input  logic        lock_lost,
    input  logic        cal_fail,
    input  logic [1:0]  restarts_used,
    input  logic [2:0]  coarse_code,
    input  logic [3:0]  medium_code,
    input  logic [3:0]  track_code,
    input  logic        mon_done,                // one-cycle pulse
    input  logic [17:0] mon_bin [16],
    input  logic [18:0] mon_count,

    // calibration results
    input  logic        gain_we,
    input  logic [17:0] gain_kdco,
    input  logic [17:0] gain_kp,
    input  logic [17:0] gain_ki,
    input  logic        step_we,
    input  logic        step_down,               // low: STEP_UP, high: STEP_DOWN
    input  logic [3:0]  step_index,
    input  logic [11:0] step_value,
    input  logic        span_we,
    input  logic        span_select,             // low: SPAN_UP, high: SPAN_DOWN
    input  logic [16:0] span_value,
    input  logic [3:0]  step_at_index,           // coarse hop planning

    // controls
    output logic        restart,                 // one-cycle pulse
    output logic        monitor_start,           // one-cycle pulse
    output logic        dither_en,
    output logic        hop_en,
    output logic [17:0] kp,
    output logic [17:0] ki,
    output logic [3:0]  mon_offset,
    output logic [11:0] step_up_now,             // entries of the present medium code
    output logic [11:0] step_down_now,
    output logic [11:0] step_at,                 // STEP_UP[step_at_index]
    output logic [16:0] span_up,                 // tracking LSB, Q9.8
    output logic [16:0] span_down
);
    // ---- addresses ---------------------------------------------------------

    localparam logic [5:0] ADDR_CONTROL    = 6'h00;
    localparam logic [5:0] ADDR_STATUS     = 6'h01;
    localparam logic [5:0] ADDR_CODES      = 6'h02;
    localparam logic [5:0] ADDR_KDCO       = 6'h03;
    localparam logic [5:0] ADDR_KP         = 6'h04;
    localparam logic [5:0] ADDR_KI         = 6'h05;
    localparam logic [5:0] ADDR_MON_OFFSET = 6'h06;
    localparam logic [5:0] ADDR_MON_COUNT  = 6'h07;
    localparam logic [5:0] ADDR_SPAN_UP    = 6'h08;
    localparam logic [5:0] ADDR_SPAN_DOWN  = 6'h09;
    localparam logic [1:0] PAGE_STEP_UP    = 2'b01;
    localparam logic [1:0] PAGE_STEP_DOWN  = 2'b10;
    localparam logic [1:0] PAGE_MON_BIN    = 2'b11;

    logic        mon_done_q;
    logic [17:0] kdco;
    logic [11:0] step_up_table   [16];
    logic [11:0] step_down_table [16];
    logic        write_control;

    assign write_control = reg_we && reg_addr == ADDR_CONTROL;

    // the count's lowest bit is not read
    logic unused_ok;
    assign unused_ok = &{1'b0, mon_count[0]};

    // ---- control and gains -------------------------------------------------

    // Calibration results take priority over a register write in the same cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart       <= 1'b0;
            monitor_start <= 1'b0;
            dither_en     <= 1'b1;
            hop_en        <= 1'b1;
            kp            <= 18'(KP_RESET);
            ki            <= 18'(KI_RESET);
            kdco          <= '0;
            mon_offset    <= 4'(MON_OFFSET_RESET);
            span_up       <= 17'(SPAN_RESET);
            span_down     <= 17'(SPAN_RESET);
            mon_done_q    <= 1'b0;
        end else begin
            restart       <= write_control && reg_wdata[0];
            monitor_start <= write_control && reg_wdata[1];
            if (write_control) begin
                dither_en <= reg_wdata[2];
                hop_en    <= reg_wdata[3];
            end

            if (gain_we) begin
                kdco <= gain_kdco;
                kp   <= gain_kp;
                ki   <= gain_ki;
            end else if (reg_we && reg_addr == ADDR_KP) begin
                kp <= reg_wdata;
            end else if (reg_we && reg_addr == ADDR_KI) begin
                ki <= reg_wdata;
            end

            if (reg_we && reg_addr == ADDR_MON_OFFSET) mon_offset <= reg_wdata[3:0];

            if (span_we && !span_select)                   span_up   <= span_value;
            else if (reg_we && reg_addr == ADDR_SPAN_UP)   span_up   <= reg_wdata[16:0];
            if (span_we && span_select)                    span_down <= span_value;
            else if (reg_we && reg_addr == ADDR_SPAN_DOWN) span_down <= reg_wdata[16:0];

            if (mon_done)                               mon_done_q <= 1'b1;
            else if (write_control && reg_wdata[1])     mon_done_q <= 1'b0;
        end
    end

    // ---- medium step tables ------------------------------------------------

    // The tables can be written, so that a start from the presets can be given the steps of
    // an earlier calibration. A calibration write wins over a register write.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int m = 0; m < 16; m++) begin
                step_up_table[m]   <= 12'(STEP_RESET);
                step_down_table[m] <= 12'(STEP_RESET);
            end
        end else if (step_we) begin
            if (step_down) step_down_table[step_index] <= step_value;
            else           step_up_table[step_index]   <= step_value;
        end else if (reg_we && reg_addr[5:4] == PAGE_STEP_UP) begin
            step_up_table[reg_addr[3:0]] <= reg_wdata[11:0];
        end else if (reg_we && reg_addr[5:4] == PAGE_STEP_DOWN) begin
            step_down_table[reg_addr[3:0]] <= reg_wdata[11:0];
        end
    end

    // The entries of the present code and of its two neighbours are registered, which keeps
    // the table mux out of the loop filter's hop path. A hop changes the medium code by one,
    // and the neighbour's entry is picked in the same cycle, so a second hop two cycles after
    // the first reads the new code's step. After a load that moves the code further, the old
    // code's entries are shown for one cycle.
    logic [3:0]  entries_code;
    logic [11:0] up_below, up_here, up_above;
    logic [11:0] down_below, down_here, down_above;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            entries_code <= '0;
            up_below     <= 12'(STEP_RESET);
            up_here      <= 12'(STEP_RESET);
            up_above     <= 12'(STEP_RESET);
            down_below   <= 12'(STEP_RESET);
            down_here    <= 12'(STEP_RESET);
            down_above   <= 12'(STEP_RESET);
        end else begin
            entries_code <= medium_code;
            up_below     <= step_up_table[medium_code - 4'd1];
            up_here      <= step_up_table[medium_code];
            up_above     <= step_up_table[medium_code + 4'd1];
            down_below   <= step_down_table[medium_code - 4'd1];
            down_here    <= step_down_table[medium_code];
            down_above   <= step_down_table[medium_code + 4'd1];
        end
    end

    always_comb begin
        if (medium_code == entries_code + 4'd1) begin
            step_up_now   = up_above;
            step_down_now = down_above;
        end else if (medium_code == entries_code - 4'd1) begin
            step_up_now   = up_below;
            step_down_now = down_below;
        end else begin
            step_up_now   = up_here;
            step_down_now = down_here;
        end
    end

    assign step_at = step_up_table[step_at_index];

    // ---- read port ---------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            reg_rdata <= '0;
            case (reg_addr[5:4])
                2'b00: case (reg_addr)
                    ADDR_CONTROL:    reg_rdata <= {14'd0, hop_en, dither_en, 2'b00};
                    ADDR_STATUS:     reg_rdata <= {8'd0, restarts_used, mon_done_q, cal_fail,
                                                   lock_lost, locked, seq_state};
                    ADDR_CODES:      reg_rdata <= {7'd0, track_code, medium_code, coarse_code};
                    ADDR_KDCO:       reg_rdata <= kdco;
                    ADDR_KP:         reg_rdata <= kp;
                    ADDR_KI:         reg_rdata <= ki;
                    ADDR_MON_OFFSET: reg_rdata <= {14'd0, mon_offset};
                    ADDR_MON_COUNT:  reg_rdata <= mon_count[18:1];
                    ADDR_SPAN_UP:    reg_rdata <= {1'b0, span_up};
                    ADDR_SPAN_DOWN:  reg_rdata <= {1'b0, span_down};
                    default:         reg_rdata <= '0;
                endcase
                PAGE_STEP_UP:   reg_rdata <= {6'd0, step_up_table[reg_addr[3:0]]};
                PAGE_STEP_DOWN: reg_rdata <= {6'd0, step_down_table[reg_addr[3:0]]};
                PAGE_MON_BIN:   reg_rdata <= mon_bin[reg_addr[3:0]];
                default:        reg_rdata <= '0;
            endcase
        end
    end
endmodule
