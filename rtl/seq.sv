// ----------------------------------------------------------------------------
// seq.sv   Start-up, restart, lock and monitor sequencer
// ----------------------------------------------------------------------------
module seq #(
    parameter int BIAS_WAIT_CYCLES = 200,      // ring and its supply settle
    parameter int BIAS_OFF_CYCLES  = 20,       // ring stopped by a restart
    parameter int MAX_RESTARTS     = 3,
    parameter int ACQUIRE_CYCLES   = 2000,     // no lock by then is a failed start
    parameter int SETTLE_CYCLES    = 4         // LATENCY + 1, a code change reaches the TDC
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       preset_start,

    // commands
    input  logic       restart_cmd,            // CONTROL.restart
    input  logic       monitor_cmd,            // CONTROL.monitor_start
    input  logic       band_coarse_done,       // band search moved to the medium bank
    input  logic       band_done,
    input  logic       band_fail,
    input  logic       cal_done,
    input  logic       cal_restart,            // Kdco out of range
    input  logic       det_locked,             // falls on a loss of lock
    input  logic       mon_done,

    output logic [3:0] state,
    output logic       abort,                  // band search and calibration to idle
    output logic       bias_en,
    output logic       band_start,
    output logic       cal_start,
    output logic       close,
    output logic       lock_enable,
    output logic       mon_start,
    output logic       mon_active,
    output logic       load_preset,
    output logic       load_band,              // band-search codes, word at mid-scale
    output logic       load_offset,            // monitor offset on the held codes
    output logic       load_restore,           // codes held before the monitor
    output logic       phase_clear,
    output logic [1:0] restarts_used,
    output logic       cal_fail
);
    // ---- states ------------------------------------------------------------

    localparam logic [3:0] RESET       = 4'd0;
    localparam logic [3:0] BIAS_WAIT   = 4'd1;
    localparam logic [3:0] BAND_COARSE = 4'd2;
    localparam logic [3:0] BAND_MEDIUM = 4'd3;
    localparam logic [3:0] CALIBRATE   = 4'd4;
    localparam logic [3:0] ACQUIRE     = 4'd5;
    localparam logic [3:0] LOCK        = 4'd6;
    localparam logic [3:0] MONITOR     = 4'd7;
    localparam logic [3:0] FAIL        = 4'd8;

    localparam int TIMER_BITS   = $clog2(BIAS_WAIT_CYCLES + 1);
    localparam int ACQUIRE_BITS = $clog2(ACQUIRE_CYCLES + 1);

    logic                    started;          // first cycle after reset done
    logic [TIMER_BITS-1:0]   timer;
    logic [ACQUIRE_BITS-1:0] acquire_timer;
    logic                    acquire_late;     // ACQUIRE_CYCLES without lock
    logic                    mon_running;      // monitor started, offset in place
    logic                    restart_now;
    logic                    restart_quota;

    // A start that never locks is failed like a calibration out of range: the ring is
    // restarted while the quota lasts, then cal_fail is set.
    assign restart_quota = restarts_used < 2'(MAX_RESTARTS);
    assign acquire_late  = state == ACQUIRE && acquire_timer == '0 && !det_locked;
    assign restart_now   = restart_cmd || (restart_quota &&
                           ((state == CALIBRATE && cal_restart) || acquire_late));

    // ---- state register ----------------------------------------------------

    // The ring is stopped in RESET only after a restart. Out of reset bias_en stays high, so
    // a run from the presets has a running ring from its first cycle. close is a flop of its
    // own, high exactly in ACQUIRE and LOCK, to keep the state decode out of the loop
    // filter's paths.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= RESET;
            started       <= 1'b0;
            timer         <= '0;
            bias_en       <= 1'b1;
            mon_running   <= 1'b0;
            restarts_used <= '0;
            cal_fail      <= 1'b0;
            close         <= 1'b0;
        end else if (restart_now) begin
            close       <= 1'b0;
            state       <= RESET;
            started     <= 1'b1;
            timer       <= TIMER_BITS'(BIAS_OFF_CYCLES - 1);
            bias_en     <= 1'b0;
            mon_running <= 1'b0;
            if (restart_cmd) begin
                restarts_used <= '0;
                cal_fail      <= 1'b0;
            end else begin
                restarts_used <= restarts_used + 1'b1;
            end
        end else begin
            case (state)
                RESET: begin
                    if (!started) begin
                        started <= 1'b1;
                        timer   <= TIMER_BITS'(BIAS_WAIT_CYCLES - 1);
                        close   <= preset_start;
                        state   <= preset_start ? ACQUIRE : BIAS_WAIT;
                    end else if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        bias_en <= 1'b1;
                        timer   <= TIMER_BITS'(BIAS_WAIT_CYCLES - 1);
                        state   <= BIAS_WAIT;
                    end
                end

                BIAS_WAIT: begin
                    if (timer != 0) timer <= timer - 1'b1;
                    else            state <= BAND_COARSE;
                end

                BAND_COARSE, BAND_MEDIUM: begin
                    if (band_fail) begin
                        cal_fail <= 1'b1;
                        state    <= FAIL;
                    end else if (band_done) begin
                        state <= CALIBRATE;
                    end else if (band_coarse_done) begin
                        state <= BAND_MEDIUM;
                    end
                end

                CALIBRATE: begin
                    if (cal_restart) begin
                        cal_fail <= 1'b1;      // quota spent
                        state    <= FAIL;
                    end else if (cal_done) begin
                        close <= 1'b1;
                        state <= ACQUIRE;
                    end
                end

                ACQUIRE: begin
                    if (det_locked) begin
                        state <= LOCK;
                    end else if (acquire_late) begin
                        close    <= 1'b0;      // quota spent
                        cal_fail <= 1'b1;
                        state    <= FAIL;
                    end
                end

                // The detector's lock_lost stays high until its enable falls, so the loss is
                // taken from locked falling instead.
                LOCK: begin
                    if (!det_locked)      state <= ACQUIRE;
                    else if (monitor_cmd) begin
                        close <= 1'b0;
                        state <= MONITOR;
                        timer <= TIMER_BITS'(SETTLE_CYCLES - 1);
                    end
                end

                MONITOR: begin
                    if (!mon_running) begin
                        if (timer != 0) timer <= timer - 1'b1;
                        else            mon_running <= 1'b1;
                    end else if (mon_done) begin
                        mon_running <= 1'b0;
                        close       <= 1'b1;
                        state       <= ACQUIRE;
                    end
                end

                default: begin                 // FAIL is left by reset or a restart
                    close <= 1'b0;
                    state <= FAIL;
                end
            endcase
        end
    end

    // ---- acquire time-out --------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            acquire_timer <= ACQUIRE_BITS'(ACQUIRE_CYCLES - 1);
        else if (state != ACQUIRE)
            acquire_timer <= ACQUIRE_BITS'(ACQUIRE_CYCLES - 1);
        else if (acquire_timer != '0)
            acquire_timer <= acquire_timer - 1'b1;
    end

    // ---- commands ----------------------------------------------------------

    always_comb begin
        abort        = restart_now;
        band_start   = state == BIAS_WAIT && timer == 0 && !restart_now;
        cal_start    = (state == BAND_COARSE || state == BAND_MEDIUM) && band_done && !band_fail &&
                       !restart_now;
        lock_enable  = close;
        mon_active   = state == MONITOR;
        mon_start    = state == MONITOR && !mon_running && timer == 0 && !restart_now;
        load_preset  = state == RESET && !started;
        load_band    = state == CALIBRATE && cal_done && !cal_restart;
        load_offset  = state == LOCK && det_locked && monitor_cmd && !restart_now;
        load_restore = state == MONITOR && mon_running && mon_done && !restart_now;
        phase_clear  = load_band || load_restore || (state == LOCK && !det_locked && !restart_now);
    end
endmodule
