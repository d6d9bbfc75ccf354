// ----------------------------------------------------------------------------
// kdco_cal.sv   DCO gain, loop gains, medium steps and coarse spans by drift
// ----------------------------------------------------------------------------
module kdco_cal #(
    parameter int KDCO_NOMINAL = 6711,         // 0.1024 TDC LSB a cycle per tracking LSB, Q2.16
    parameter int KP_RESET     = 61341,        // Q0.18
    parameter int KI_RESET     = 188,          // Q0.18
    parameter int LATENCY      = 3,            // sampling edge to bank code
    parameter int STEP_RESET   = 2560          // 10.0 tracking LSB, Q4.8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,                 // restart, back to idle
    input  logic [2:0]  band_coarse,           // band search result
    input  logic [3:0]  band_medium,

    input  logic [15:0] phase,                 // phase_unwrap

    output logic        busy,
    output logic        done,                  // one-cycle pulse
    output logic        restart,               // one-cycle pulse, Kdco out of range
    output logic        load,
    output logic [23:0] load_word,
    output logic [3:0]  load_medium,
    output logic [2:0]  load_coarse,

    output logic        gain_we,
    output logic [17:0] gain_kdco,
    output logic [17:0] gain_kp,
    output logic [17:0] gain_ki,
    output logic        step_we,
    output logic        step_down,
    output logic [3:0]  step_index,
    output logic [11:0] step_value,
    output logic        span_we,
    output logic        span_select,           // low: SPAN_UP, high: SPAN_DOWN
    output logic [16:0] span_value             // tracking LSB, Q9.8
);
    localparam int LONG_WINDOW  = 128;         // Kdco and the medium steps
    localparam int SHORT_WINDOW = 64;          // coarse neighbours
    localparam int SWEEP_REACH  = 5;           // medium codes either side of the band code
    localparam int N_BITS       = $clog2(LONG_WINDOW);
    localparam int REL_BITS     = 12;          // phase moved in a window, 8 LSB a cycle at most
    localparam int S_BITS       = 20;          // window sums and their differences, signed
    localparam int HI_BITS      = S_BITS - REL_BITS;
    localparam int ALU_LOW_BITS = 10;          // two-cycle add, first part
    localparam int Q_BITS       = 32;          // divider
    localparam int D_BITS       = 16;          // divisor at most 6 x KDCO_NOMINAL
    localparam int D_LOW        = 8;           // trial subtract, first cycle
    localparam int STEP_MAX     = 4095;        // Q4.8 ceiling
    localparam int L_BITS       = 17;          // sums of steps, Q9.8

    // Window sums are scaled to a 256-cycle window (HALF^2 = 2^14), so Kdco in Q2.16 is
    // (S(4) - S(12)) / 2 and a step in Q4.8 is its window difference x 2048 / (S(4) - S(12)).
    localparam logic signed [S_BITS-1:0] DIFF_MIN = S_BITS'(KDCO_NOMINAL);      // 0.5 x nominal
    localparam logic signed [S_BITS-1:0] DIFF_MAX = S_BITS'(6 * KDCO_NOMINAL);  // 3 x nominal
    localparam logic [Q_BITS-1:0] KP_NUM = Q_BITS'(2 * KP_RESET * KDCO_NOMINAL);
    localparam logic [Q_BITS-1:0] KI_NUM = Q_BITS'(2 * KI_RESET * KDCO_NOMINAL);

    // Drift limits, TDC LSB a cycle in sum units. The sweep goes on from a code only while its
    // drift is within 5 LSB a cycle, so the next code, a step of at most 2 LSB a cycle further,
    // stays clear of the unwrap's fold at +7.5 and -8.5.
    localparam logic [S_BITS-1:0] LIMIT_GO   = S_BITS'(5 * 16384);
    localparam logic [S_BITS-1:0] LIMIT_READ = S_BITS'(7 * 16384);

    typedef enum logic [4:0] {
        IDLE,
        WIN_LOAD,
        WIN_RUN,
        WIN_FLUSH,
        WIN_DONE,
        ALU_PREP,
        ALU_LOW,
        ALU_HIGH,
        CHECK,
        STEP_CHECK,
        SPAN_CHECK,
        DIV_WAIT,
        SWEEP_NEXT,
        MEAN,
        FILL,
        EXTEND,
        SPAN_SUM,
        SPAN_WRITE
    } step_t;

    typedef enum logic [2:0] {
        W_LOW,                                 // word 4, band codes
        W_HIGH,                                // word 12
        W_MID,                                 // word 8
        W_SWEEP,                               // word 8, medium code sweep_code
        W_NEXT_UP,                             // word 8, coarse + 1, medium 0
        W_NEXT_DOWN                            // word 8, coarse - 1, medium 15
    } window_t;

    typedef enum logic [2:0] {
        D_KP,
        D_KI,
        D_STEP,
        D_SPAN,
        D_MEAN
    } quotient_t;

    step_t                      step;
    step_t                      alu_return;
    window_t                    window;
    quotient_t                  quotient;

    logic [2:0]                 base_coarse;
    logic [3:0]                 base_medium;   // "medium" is a Verilog keyword
    logic [2:0]                 settle;
    logic [N_BITS-1:0]          sample;
    logic [REL_BITS-1:0]        phase_start;
    logic                       flush;
    logic                       short_window;

    // window accumulator, low and high parts with the carry a cycle late
    logic [REL_BITS-1:0]        relative;      // registered, phase less the window's first
    logic                       subtract;      // first half
    logic                       take;
    logic [REL_BITS-1:0]        operand;
    logic [REL_BITS:0]          low_sum;
    logic [REL_BITS-1:0]        acc_low;
    logic                       acc_carry;
    logic [HI_BITS-1:0]         acc_high;
    logic signed [S_BITS-1:0]   drift_sum;     // second half less first half, once flushed
    logic signed [S_BITS-1:0]   window_sum;    // in 256-cycle window units
    logic [S_BITS-1:0]          window_size;   // magnitude, one's complement

    // two-part add and subtract
    logic [S_BITS-1:0]          alu_a;
    logic [S_BITS-1:0]          alu_b;
    logic                       alu_subtract;
    logic                       alu_carry;
    logic signed [S_BITS-1:0]   difference;

    // sweep
    logic signed [S_BITS-1:0]   s_mid;
    logic signed [S_BITS-1:0]   s_top;         // at code top
    logic signed [S_BITS-1:0]   s_bottom;      // at code bottom
    logic signed [S_BITS-1:0]   s_new;
    logic                       new_readable;  // within LIMIT_READ
    logic                       new_onward;    // within LIMIT_GO
    logic                       top_onward;
    logic                       bottom_onward;
    logic [3:0]                 top;           // steps measured from bottom to top - 1
    logic [3:0]                 bottom;
    logic [3:0]                 sweep_code;
    logic                       going_up;
    logic                       up_done;
    logic                       down_done;
    logic [D_BITS-1:0]          kdco_divisor;

    // step sums, low byte's carry a cycle late
    logic [L_BITS-1:0]          sum_all;       // measured steps
    logic [L_BITS-1:0]          sum_up;        // from the band code up to top
    logic [L_BITS-1:0]          sum_down;      // from bottom up to the band code
    logic [2:0]                 sum_carry;
    logic [2:0]                 sum_enable;
    logic [11:0]                sum_value;
    logic [3:0]                 step_count;
    logic [11:0]                mean;
    logic [3:0]                 fill_index;
    logic                       fill_second;   // STEP_DOWN[fill_index + 1]
    logic [3:0]                 extend_count;
    logic                       extend_up;
    logic [1:0]                 span_phase;

    // coarse neighbours, position of their code 0 or 15 from the band code, Q9.8
    logic                       up_tried;
    logic                       down_tried;
    logic                       next_up_ok;
    logic                       next_down_ok;
    logic                       span_negative;
    logic [L_BITS:0]            offset_up;     // magnitude, sign below
    logic [L_BITS:0]            offset_down;
    logic                       offset_up_negative;
    logic                       offset_down_negative;

    // restoring divider, started by the sequence
    typedef enum logic [2:0] {
        DV_IDLE,
        DV_CHECK,
        DV_RUN,
        DV_ROUND,
        DV_DONE
    } divide_t;

    divide_t                    div_phase;
    logic                       div_start;
    logic                       div_busy;
    logic                       div_ready;     // result valid, one cycle
    logic [D_BITS-1:0]          div_divisor;
    logic [3:0]                 pending_index; // STEP_UP entry of the division in flight
    logic                       pending_up;
    logic                       reverse_pending;
    logic [11:0]                step_result;
    logic [Q_BITS-1:0]          numerator;
    logic [4:0]                 div_bits;      // quotient bits, twice the result
    logic [Q_BITS:0]            numerator_x2;
    logic [Q_BITS:0]            head;          // bits above the quotient
    logic [Q_BITS-1:0]          dividend;
    logic [D_BITS-1:0]          divisor;
    logic [D_BITS-1:0]          remainder;
    logic [D_BITS:0]            shifted;       // remainder and the next dividend bit
    logic [D_LOW-1:0]           trial_low;
    logic                       trial_borrow;
    logic [D_BITS-D_LOW:0]      trial_high;    // sign on top
    logic                       second;        // second cycle of a quotient bit
    logic [5:0]                 div_count;
    logic [18:0]                rounded;
    logic                       overflow;

    always_comb begin
        operand      = take ? (subtract ? ~relative : relative) : '0;
        low_sum      = {1'b0, acc_low} + {1'b0, operand} + (REL_BITS+1)'(take && subtract);
        drift_sum    = {acc_high, acc_low};
        window_sum   = short_window ? drift_sum <<< 4 : drift_sum <<< 2;
        window_size  = window_sum[S_BITS-1] ? ~window_sum : window_sum;
        numerator_x2 = {numerator, 1'b0};
        shifted      = {remainder, dividend[Q_BITS-1]};
        trial_high   = shifted[D_BITS:D_LOW] - {1'b0, divisor[D_BITS-1:D_LOW]} -
                       (D_BITS-D_LOW+1)'(trial_borrow);
    end

    // the window holds only the low bits of the unwrapped phase
    logic unused_ok;
    assign unused_ok = &{1'b0, phase[15:REL_BITS]};

    // window difference x 2048, zero if not positive, saturated far above STEP_MAX
    function automatic logic [Q_BITS-1:0] step_num(input logic signed [S_BITS-1:0] x);
        if (x <= 0) return '0;
        if (x >= (S_BITS'(1) <<< 18)) return Q_BITS'(1) << 29;
        return Q_BITS'(x) << 11;
    endfunction

    // ---- window accumulator ------------------------------------------------

    // A 20-bit add does not fit a cycle at the slowest library, so the low part's carry reaches
    // the high part one cycle later and the window is read two cycles after its last sample.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc_low   <= '0;
            acc_carry <= 1'b0;
            acc_high  <= '0;
        end else if (step == WIN_LOAD) begin
            acc_low   <= '0;
            acc_carry <= 1'b0;
            acc_high  <= '0;
        end else begin
            acc_low   <= low_sum[REL_BITS-1:0];
            acc_carry <= low_sum[REL_BITS];
            acc_high  <= acc_high + {HI_BITS{operand[REL_BITS-1]}} + HI_BITS'(acc_carry);
        end
    end

    // ---- step sums ---------------------------------------------------------

    // The low byte's carry joins the high part a cycle later, so a sum is read only after a
    // cycle without an add.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum_all   <= '0;
            sum_up    <= '0;
            sum_down  <= '0;
            sum_carry <= '0;
        end else if (step == IDLE) begin
            sum_all   <= '0;
            sum_up    <= '0;
            sum_down  <= '0;
            sum_carry <= '0;
        end else begin
            {sum_carry[0], sum_all[7:0]} <= {1'b0, sum_all[7:0]} +
                                            (sum_enable[0] ? {1'b0, sum_value[7:0]} : '0);
            sum_all[L_BITS-1:8] <= sum_all[L_BITS-1:8] + (L_BITS-8)'(sum_carry[0]) +
                                   (sum_enable[0] ? (L_BITS-8)'(sum_value[11:8]) : '0);
            {sum_carry[1], sum_up[7:0]} <= {1'b0, sum_up[7:0]} +
                                           (sum_enable[1] ? {1'b0, sum_value[7:0]} : '0);
            sum_up[L_BITS-1:8] <= sum_up[L_BITS-1:8] + (L_BITS-8)'(sum_carry[1]) +
                                  (sum_enable[1] ? (L_BITS-8)'(sum_value[11:8]) : '0);
            {sum_carry[2], sum_down[7:0]} <= {1'b0, sum_down[7:0]} +
                                             (sum_enable[2] ? {1'b0, sum_value[7:0]} : '0);
            sum_down[L_BITS-1:8] <= sum_down[L_BITS-1:8] + (L_BITS-8)'(sum_carry[2]) +
                                    (sum_enable[2] ? (L_BITS-8)'(sum_value[11:8]) : '0);
        end
    end

    // ---- divider -----------------------------------------------------------

    // Twice the numerator gives one bit below the quotient for rounding. Only div_bits
    // quotient bits are formed: the bits above them must be below the divisor, else the
    // result saturates. The trial subtract is split over two cycles to fit the slowest
    // library.
    assign div_busy    = div_phase != DV_IDLE && div_phase != DV_DONE;
    assign div_ready   = div_phase == DV_DONE;
    assign step_result = (overflow || rounded > 19'(STEP_MAX)) ? 12'(STEP_MAX) : rounded[11:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            div_phase    <= DV_IDLE;
            head         <= '0;
            dividend     <= '0;
            divisor      <= '0;
            remainder    <= '0;
            trial_low    <= '0;
            trial_borrow <= 1'b0;
            second       <= 1'b0;
            div_count    <= '0;
            rounded      <= '0;
            overflow     <= 1'b0;
        end else if (abort) begin
            div_phase <= DV_IDLE;
        end else begin
            case (div_phase)
                DV_IDLE, DV_DONE: begin
                    div_phase <= DV_IDLE;
                    if (div_start) begin
                        head      <= numerator_x2 >> div_bits;
                        dividend  <= Q_BITS'(numerator_x2 << (6'(Q_BITS) - {1'b0, div_bits}));
                        divisor   <= div_divisor;
                        second    <= 1'b0;
                        div_count <= {1'b0, div_bits};
                        div_phase <= DV_CHECK;
                    end
                end

                DV_CHECK: begin
                    overflow  <= head >= (Q_BITS+1)'(divisor);
                    remainder <= D_BITS'(head);
                    div_phase <= DV_RUN;
                end

                DV_RUN: begin
                    if (div_count == 0) begin
                        div_phase <= DV_ROUND;
                    end else if (!second) begin
                        {trial_borrow, trial_low} <= {1'b0, shifted[D_LOW-1:0]} -
                                                     {1'b0, divisor[D_LOW-1:0]};
                        second <= 1'b1;
                    end else begin
                        second    <= 1'b0;
                        div_count <= div_count - 1'b1;
                        if (!trial_high[D_BITS-D_LOW]) begin
                            remainder <= {trial_high[D_BITS-D_LOW-1:0], trial_low};
                            dividend  <= {dividend[Q_BITS-2:0], 1'b1};
                        end else begin
                            remainder <= shifted[D_BITS-1:0];
                            dividend  <= {dividend[Q_BITS-2:0], 1'b0};
                        end
                    end
                end

                DV_ROUND: begin
                    rounded   <= {1'b0, dividend[18:1]} + 19'(dividend[0]);
                    overflow  <= overflow || |dividend[Q_BITS-1:19];
                    div_phase <= DV_DONE;
                end

                default: div_phase <= DV_IDLE;
            endcase
        end
    end

    // ---- sequence ----------------------------------------------------------

    // Words 4 and 12 at the band codes give Kdco and the gains. Word 8 is then read at the band
    // code and at every medium code out from it, both ways, while the drift stays readable,
    // and once at the neighbouring coarse codes (medium 0 above, 15 below) for the coarse
    // spans. A window opens LATENCY + 1 cycles after its codes are loaded, so its first sample
    // was taken a full cycle after the step reached the DCO.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step                 <= IDLE;
            alu_return           <= IDLE;
            window               <= W_LOW;
            quotient             <= D_KP;
            busy                 <= 1'b0;
            done                 <= 1'b0;
            restart              <= 1'b0;
            load                 <= 1'b0;
            load_word            <= 24'd8 << 20;
            load_medium          <= '0;
            load_coarse          <= '0;
            gain_we              <= 1'b0;
            gain_kdco            <= '0;
            gain_kp              <= 18'(KP_RESET);
            gain_ki              <= 18'(KI_RESET);
            step_we              <= 1'b0;
            step_down            <= 1'b0;
            step_index           <= '0;
            step_value           <= '0;
            span_we              <= 1'b0;
            span_select          <= 1'b0;
            span_value           <= '0;
            base_coarse          <= '0;
            base_medium          <= '0;
            settle               <= '0;
            sample               <= '0;
            phase_start          <= '0;
            flush                <= 1'b0;
            short_window         <= 1'b0;
            relative             <= '0;
            subtract             <= 1'b0;
            take                 <= 1'b0;
            alu_a                <= '0;
            alu_b                <= '0;
            alu_subtract         <= 1'b1;
            alu_carry            <= 1'b0;
            difference           <= '0;
            s_mid                <= '0;
            s_top                <= '0;
            s_bottom             <= '0;
            s_new                <= '0;
            new_readable         <= 1'b0;
            new_onward           <= 1'b0;
            top_onward           <= 1'b0;
            bottom_onward        <= 1'b0;
            top                  <= '0;
            bottom               <= '0;
            sweep_code           <= '0;
            going_up             <= 1'b1;
            up_done              <= 1'b0;
            down_done            <= 1'b0;
            kdco_divisor         <= '0;
            sum_enable           <= '0;
            sum_value            <= '0;
            step_count           <= '0;
            mean                 <= 12'(STEP_RESET);
            fill_index           <= '0;
            fill_second          <= 1'b0;
            extend_count         <= '0;
            extend_up            <= 1'b0;
            span_phase           <= '0;
            up_tried             <= 1'b0;
            down_tried           <= 1'b0;
            next_up_ok           <= 1'b0;
            next_down_ok         <= 1'b0;
            span_negative        <= 1'b0;
            offset_up            <= '0;
            offset_down          <= '0;
            offset_up_negative   <= 1'b0;
            offset_down_negative <= 1'b0;
            numerator            <= '0;
            div_bits             <= '0;
            div_start            <= 1'b0;
            div_divisor          <= '0;
            pending_index        <= '0;
            pending_up           <= 1'b0;
            reverse_pending      <= 1'b0;
        end else if (abort) begin
            step            <= IDLE;
            busy            <= 1'b0;
            load            <= 1'b0;
            done            <= 1'b0;
            restart         <= 1'b0;
            gain_we         <= 1'b0;
            step_we         <= 1'b0;
            span_we         <= 1'b0;
            take            <= 1'b0;
            sum_enable      <= '0;
            div_start       <= 1'b0;
            reverse_pending <= 1'b0;
        end else begin
            load       <= 1'b0;
            done       <= 1'b0;
            restart    <= 1'b0;
            gain_we    <= 1'b0;
            step_we    <= 1'b0;
            span_we    <= 1'b0;
            take       <= 1'b0;
            sum_enable <= '0;
            div_start  <= 1'b0;

            // A step is written as STEP_UP[k] when its division is ready and as
            // STEP_DOWN[k + 1] a cycle later. Nothing else writes the tables until the sweep
            // and its divisions are over.
            reverse_pending <= 1'b0;
            if (div_ready && quotient == D_STEP) begin
                step_we         <= 1'b1;
                step_down       <= 1'b0;
                step_index      <= pending_index;
                step_value      <= step_result;
                sum_enable      <= {!pending_up, pending_up, 1'b1};
                sum_value       <= step_result;
                reverse_pending <= 1'b1;
            end else if (reverse_pending) begin
                step_we    <= 1'b1;
                step_down  <= 1'b1;
                step_index <= step_index + 4'd1;
            end

            case (step)
                IDLE: if (start) begin
                    busy          <= 1'b1;
                    base_coarse   <= band_coarse;
                    base_medium   <= band_medium;
                    window        <= W_LOW;
                    up_done       <= 1'b0;
                    down_done     <= 1'b0;
                    step_count    <= '0;
                    mean          <= 12'(STEP_RESET);
                    up_tried      <= 1'b0;
                    down_tried    <= 1'b0;
                    next_up_ok    <= 1'b0;
                    next_down_ok  <= 1'b0;
                    fill_second   <= 1'b0;
                    span_negative <= 1'b0;
                    step          <= WIN_LOAD;
                end

                // ---- drift windows ---------------------------------------------

                WIN_LOAD: begin
                    load        <= 1'b1;
                    load_word   <= (window == W_LOW) ? 24'd4 << 20 :
                                   (window == W_HIGH) ? 24'd12 << 20 : 24'd8 << 20;
                    case (window)
                        W_SWEEP:     load_medium <= sweep_code;
                        W_NEXT_UP:   load_medium <= 4'd0;
                        W_NEXT_DOWN: load_medium <= 4'd15;
                        default:     load_medium <= base_medium;
                    endcase
                    case (window)
                        W_NEXT_UP:   load_coarse <= base_coarse + 3'd1;
                        W_NEXT_DOWN: load_coarse <= base_coarse - 3'd1;
                        default:     load_coarse <= base_coarse;
                    endcase
                    short_window <= window == W_NEXT_UP || window == W_NEXT_DOWN;
                    settle      <= 3'(LATENCY + 1);
                    sample      <= '0;
                    step        <= WIN_RUN;
                end

                // Every cycle is sampled. The unwrapped phase holds while no code is valid, so
                // a TDC that gives no codes reads as zero drift, which calibration rejects.
                WIN_RUN: begin
                    if (settle != 0) begin
                        settle <= settle - 1'b1;
                    end else begin
                        if (sample == 0) phase_start <= phase[REL_BITS-1:0];
                        relative <= (sample == 0) ? '0 : phase[REL_BITS-1:0] - phase_start;
                        subtract <= sample < (short_window ? N_BITS'(SHORT_WINDOW / 2)
                                                           : N_BITS'(LONG_WINDOW / 2));
                        take     <= 1'b1;
                        sample   <= sample + 1'b1;
                        if (sample == (short_window ? N_BITS'(SHORT_WINDOW - 1)
                                                    : N_BITS'(LONG_WINDOW - 1))) begin
                            flush <= 1'b1;
                            step  <= WIN_FLUSH;
                        end
                    end
                end

                WIN_FLUSH: begin
                    flush <= 1'b0;
                    if (!flush) step <= WIN_DONE;
                end

                WIN_DONE: begin
                    s_new        <= window_sum;
                    new_readable <= window_size <= LIMIT_READ;
                    new_onward   <= window_size <= LIMIT_GO;
                    alu_subtract <= 1'b1;
                    case (window)
                        W_LOW: begin
                            s_mid  <= window_sum;
                            window <= W_HIGH;
                            step   <= WIN_LOAD;
                        end
                        W_HIGH: begin
                            alu_a      <= s_mid;
                            alu_b      <= window_sum;
                            alu_return <= CHECK;
                            step       <= ALU_PREP;
                        end
                        W_MID: begin
                            s_mid         <= window_sum;
                            s_top         <= window_sum;
                            s_bottom      <= window_sum;
                            top_onward    <= window_size <= LIMIT_GO;
                            bottom_onward <= window_size <= LIMIT_GO;
                            top           <= base_medium;
                            bottom        <= base_medium;
                            step          <= SWEEP_NEXT;
                        end
                        W_SWEEP: begin
                            alu_a      <= going_up ? s_top : window_sum;
                            alu_b      <= going_up ? window_sum : s_bottom;
                            alu_return <= STEP_CHECK;
                            step       <= ALU_PREP;
                        end
                        default: begin         // a neighbouring coarse code
                            alu_a      <= s_mid;
                            alu_b      <= window_sum;
                            alu_return <= SPAN_CHECK;
                            step       <= ALU_PREP;
                        end
                    endcase
                end

                // ---- add and subtract, in two parts ----------------------------

                // The operand is inverted a cycle ahead to keep the mux out of the adds.
                ALU_PREP: begin
                    alu_b <= alu_subtract ? ~alu_b : alu_b;
                    step  <= ALU_LOW;
                end

                ALU_LOW: begin
                    {alu_carry, difference[ALU_LOW_BITS-1:0]} <=
                        {1'b0, alu_a[ALU_LOW_BITS-1:0]} + {1'b0, alu_b[ALU_LOW_BITS-1:0]} +
                        (ALU_LOW_BITS+1)'(alu_subtract);
                    step <= ALU_HIGH;
                end

                ALU_HIGH: begin
                    difference[S_BITS-1:ALU_LOW_BITS] <= alu_a[S_BITS-1:ALU_LOW_BITS] +
                                                         alu_b[S_BITS-1:ALU_LOW_BITS] +
                                                         (S_BITS-ALU_LOW_BITS)'(alu_carry);
                    step <= alu_return;
                end

                // A ring turning backwards gives a negative difference. Outside 0.5 to 2 times
                // nominal seq is asked for a restart.
                CHECK: begin
                    if (difference < DIFF_MIN || difference > DIFF_MAX) begin
                        restart <= 1'b1;
                        busy    <= 1'b0;
                        step    <= IDLE;
                    end else begin
                        gain_kdco    <= 18'(difference >>> 1);
                        kdco_divisor <= D_BITS'(difference);
                        numerator    <= KP_NUM;
                        div_bits     <= 5'd20;
                        div_divisor  <= D_BITS'(difference);
                        div_start    <= 1'b1;
                        quotient     <= D_KP;
                        step         <= DIV_WAIT;
                    end
                end

                // ---- medium sweep ----------------------------------------------

                // A step that is not positive, or a drift past LIMIT_READ, ends the sweep on
                // that side unwritten. The division runs on under the next window and its
                // result is written when it is ready.
                STEP_CHECK: begin
                    if (difference <= 0 || !new_readable) begin
                        if (going_up) up_done   <= 1'b1;
                        else          down_done <= 1'b1;
                        step <= SWEEP_NEXT;
                    end else if (!div_busy) begin
                        numerator     <= step_num(difference);
                        div_bits      <= 5'd14;
                        div_divisor   <= kdco_divisor;
                        div_start     <= 1'b1;
                        quotient      <= D_STEP;
                        pending_index <= going_up ? sweep_code - 4'd1 : sweep_code;
                        pending_up    <= going_up;
                        step_count    <= step_count + 1'b1;
                        if (going_up) begin
                            top        <= sweep_code;
                            s_top      <= s_new;
                            top_onward <= new_onward && sweep_code - base_medium < 4'(SWEEP_REACH);
                        end else begin
                            bottom        <= sweep_code;
                            s_bottom      <= s_new;
                            bottom_onward <= new_onward && base_medium - sweep_code < 4'(SWEEP_REACH);
                        end
                        step <= SWEEP_NEXT;
                    end
                end

                SWEEP_NEXT: begin
                    if (!up_done) begin
                        if (top == 4'd15 || !top_onward) begin
                            up_done <= 1'b1;
                        end else begin
                            going_up   <= 1'b1;
                            sweep_code <= top + 4'd1;
                            window     <= W_SWEEP;
                            step       <= WIN_LOAD;
                        end
                    end else if (!down_done) begin
                        if (bottom == 4'd0 || !bottom_onward) begin
                            down_done <= 1'b1;
                        end else begin
                            going_up   <= 1'b0;
                            sweep_code <= bottom - 4'd1;
                            window     <= W_SWEEP;
                            step       <= WIN_LOAD;
                        end
                    end else if (base_coarse != 3'd7 && !up_tried) begin
                        up_tried <= 1'b1;
                        window   <= W_NEXT_UP;
                        step     <= WIN_LOAD;
                    end else if (base_coarse != 3'd0 && !down_tried) begin
                        down_tried <= 1'b1;
                        window     <= W_NEXT_DOWN;
                        step       <= WIN_LOAD;
                    end else begin
                        step <= MEAN;
                    end
                end

                // ---- coarse neighbours -----------------------------------------

                // The difference from the band code's window is turned to a magnitude first,
                // through the same two-part subtract.
                SPAN_CHECK: begin
                    if (!new_readable) begin
                        step <= SWEEP_NEXT;
                    end else if (difference < 0) begin
                        span_negative <= 1'b1;
                        alu_a         <= '0;
                        alu_b         <= difference;
                        alu_subtract  <= 1'b1;
                        alu_return    <= SPAN_CHECK;
                        step          <= ALU_PREP;
                    end else if (!div_busy) begin
                        numerator   <= step_num(difference);
                        div_bits    <= 5'd18;
                        div_divisor <= kdco_divisor;
                        div_start   <= 1'b1;
                        quotient    <= D_SPAN;
                        step        <= DIV_WAIT;
                    end
                end

                // ---- divisions waited for ---------------------------------------

                DIV_WAIT: if (div_ready) begin
                    case (quotient)
                        D_KP: begin
                            gain_kp   <= (overflow || rounded[18]) ? 18'h3ffff : rounded[17:0];
                            numerator <= KI_NUM;
                            div_start <= 1'b1;
                            quotient  <= D_KI;
                        end
                        D_KI: begin
                            gain_ki <= (overflow || rounded[18]) ? 18'h3ffff : rounded[17:0];
                            gain_we <= 1'b1;
                            window  <= W_MID;
                            step    <= WIN_LOAD;
                        end
                        D_SPAN: begin
                            if (window == W_NEXT_UP) begin
                                next_up_ok         <= !overflow;
                                offset_up          <= (L_BITS+1)'(rounded);
                                offset_up_negative <= span_negative;
                            end else begin
                                next_down_ok         <= !overflow;
                                offset_down          <= (L_BITS+1)'(rounded);
                                offset_down_negative <= span_negative;
                            end
                            span_negative <= 1'b0;
                            step          <= SWEEP_NEXT;
                        end
                        default: begin         // D_MEAN
                            mean       <= (overflow || rounded > 19'(STEP_MAX)) ? 12'(STEP_MAX)
                                                                                 : rounded[11:0];
                            fill_index <= '0;
                            step       <= FILL;
                        end
                    endcase
                end

                // ---- steps beyond the sweep --------------------------------------

                // The last step's write and its sums' carries land before the mean is taken.
                MEAN: begin
                    if (div_busy || div_ready || reverse_pending || sum_enable != 0 ||
                        sum_carry != 0) begin
                        step <= MEAN;
                    end else if (step_count != 0) begin
                        numerator   <= Q_BITS'(sum_all);
                        div_bits    <= 5'd14;
                        div_divisor <= D_BITS'(step_count);
                        div_start   <= 1'b1;
                        quotient    <= D_MEAN;
                        step        <= DIV_WAIT;
                    end else begin
                        fill_index <= '0;
                        step       <= FILL;
                    end
                end

                // Pairs outside bottom..top keep the mean of the measured steps, or the reset
                // value if none was measured.
                FILL: begin
                    if (fill_index == 4'd15) begin
                        extend_count <= bottom;
                        extend_up    <= 1'b0;
                        step         <= EXTEND;
                    end else if (fill_index < bottom || fill_index >= top) begin
                        step_we     <= 1'b1;
                        step_down   <= fill_second;
                        step_index  <= fill_index + 4'(fill_second);
                        step_value  <= mean;
                        fill_second <= !fill_second;
                        if (fill_second) fill_index <= fill_index + 4'd1;
                    end else begin
                        fill_index <= fill_index + 4'd1;
                    end
                end

                // The sums from the band code are carried to the rails with the mean, one add
                // a cycle, giving L(m) below and L(15) - L(m) above.
                EXTEND: begin
                    if (extend_count != 0) begin
                        extend_count <= extend_count - 1'b1;
                        sum_value    <= mean;
                        sum_enable   <= extend_up ? 3'b010 : 3'b100;
                    end else if (!extend_up) begin
                        extend_count <= 4'd15 - top;
                        extend_up    <= 1'b1;
                    end else begin
                        span_phase <= 2'd0;
                        step       <= SPAN_SUM;
                    end
                end

                // SPAN_UP = L(m) + offset up, SPAN_DOWN = L(15) - L(m) - offset down. The first
                // cycle lets the sums' last carries land.
                SPAN_SUM: begin
                    span_phase <= span_phase + 2'd1;
                    case (span_phase)
                        2'd0: ;
                        2'd1: begin
                            alu_a        <= S_BITS'(sum_down);
                            alu_b        <= S_BITS'(offset_up);
                            alu_subtract <= offset_up_negative;
                            span_select  <= 1'b0;
                            alu_return   <= SPAN_WRITE;
                            if (next_up_ok) step <= ALU_PREP;
                        end
                        2'd2: begin
                            alu_a        <= S_BITS'(sum_up);
                            alu_b        <= S_BITS'(offset_down);
                            alu_subtract <= !offset_down_negative;
                            span_select  <= 1'b1;
                            alu_return   <= SPAN_WRITE;
                            if (next_down_ok) step <= ALU_PREP;
                        end
                        default: begin
                            busy <= 1'b0;
                            done <= 1'b1;
                            step <= IDLE;
                        end
                    endcase
                end

                // A span outside 0 to 512 tracking LSB is not written.
                SPAN_WRITE: begin
                    span_we    <= difference > 0 && difference < (S_BITS'(1) << L_BITS);
                    span_value <= difference[L_BITS-1:0];
                    step       <= SPAN_SUM;
                end

                default: step <= IDLE;
            endcase
        end
    end
endmodule
