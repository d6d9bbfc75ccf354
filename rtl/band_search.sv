// ----------------------------------------------------------------------------
// band_search.sv   Coarse band by divider count, medium by drift
// ----------------------------------------------------------------------------
module band_search #(
    parameter int COUNT_WINDOWS = 4,           // 64-cycle divider windows, 256 cycles
    parameter int COUNT_TARGET  = 256,         // one div_clk edge a reference cycle
    parameter int COUNT_LIMIT   = 6,           // medium range 4.1 counts, plus quantization
    parameter int COUNT_TRUSTED = 2,           // count error that sets the first medium bit
    parameter int DIV_GUARD     = 4,           // divider synchroniser after a code change
    parameter int LATENCY       = 3,           // sampling edge to bank code
    parameter int DRIFT_CYCLES  = 32,          // medium drift window
    parameter int HALF_STEP_S   = 128,         // 0.5 LSB a cycle in window units
    parameter int FULL_STEP_S   = 256          // 1.0 LSB a cycle, one medium step
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,                 // restart, back to idle

    input  logic [9:0]  window_sum,            // div_count
    input  logic        window_done,
    input  logic [15:0] phase,                 // phase_unwrap

    output logic        busy,
    output logic        coarse_done,           // one-cycle pulse, medium search begins
    output logic        done,                  // one-cycle pulse, result valid
    output logic        fail,                  // one-cycle pulse, target outside every band
    output logic        load,                  // codes below with the word at mid-scale
    output logic [2:0]  load_coarse,
    output logic [3:0]  load_medium,
    output logic [2:0]  result_coarse,
    output logic [3:0]  result_medium
);
    localparam int HALF     = DRIFT_CYCLES / 2;
    localparam int N_BITS   = $clog2(DRIFT_CYCLES);
    localparam int SUM_BITS = 12;              // four windows of at most 448
    localparam int REL_BITS = 9;               // phase moved in a window, 8 LSB a cycle at most
    localparam int S_BITS   = 14;              // drift window, 2^11 at 8 LSB a cycle

    typedef enum logic [3:0] {
        IDLE,
        COUNT_LOAD,
        COUNT_GUARD,
        COUNT_RUN,
        COARSE_DECIDE,
        COARSE_COMPARE,
        COARSE_PICK,
        MEDIUM_LOAD,
        MEDIUM_RUN,
        MEDIUM_FLUSH,
        MEDIUM_DECIDE,
        MEDIUM_COMPARE,
        MEDIUM_RESULT,
        OUTCOME
    } step_t;

    step_t step;

    // divider count
    logic [2:0]               guard;
    logic [2:0]               windows;
    logic [SUM_BITS-1:0]      count;
    logic                     count_fast;

    // coarse search
    logic [2:0]               trial_coarse;
    logic [2:0]               coarse_kept;     // bits kept so far
    logic [1:0]               coarse_bit;      // 3..1: bit 2..0 under trial, 0: code 0
    logic                     fast_valid;      // highest code found fast
    logic [2:0]               fast_code;
    logic [SUM_BITS-1:0]      fast_distance;   // |count - 256|
    logic                     slow_valid;      // lowest code found slow
    logic [2:0]               slow_code;
    logic [SUM_BITS-1:0]      slow_distance;
    logic                     repeat_count;    // count for the neighbouring coarse code

    // medium search on search_coarse
    logic [2:0]               search_coarse;
    logic [SUM_BITS-1:0]      search_distance; // count at medium 8
    logic                     search_fast;
    logic                     pick_fast;
    logic [2:0]               pick_code;       // registered choice of the two
    logic [SUM_BITS-1:0]      pick_distance;
    logic                     pick_was_fast;
    logic [3:0]               trial_medium;
    logic [3:0]               medium_kept;
    logic [2:0]               medium_bit;      // 4..1: bit 3..0 under trial, 0: code 0
    logic [3:0]               best_medium;
    logic [S_BITS-1:0]        best_abs;
    logic                     best_fast;       // drift left is positive
    logic                     best_valid;
    logic [3:0]               medium_next;

    // first medium search, kept while the neighbour is tried
    logic                     first_done;
    logic [2:0]               first_coarse;
    logic [3:0]               first_medium;
    logic [S_BITS-1:0]        first_abs;
    logic                     first_fast;
    logic                     pick_second;
    logic                     second_better;   // registered pick_second
    logic                     try_neighbour;
    logic                     out_of_band;

    // drift window
    logic [2:0]               settle;
    logic [N_BITS-1:0]        sample;
    logic [REL_BITS-1:0]      phase_start;
    logic [REL_BITS-1:0]      relative;        // registered, phase less the window's first
    logic                     subtract;        // first half
    logic                     take;
    logic [REL_BITS-1:0]      operand;
    logic signed [S_BITS-1:0] drift_sum;       // second half less first half
    logic [S_BITS-1:0]        drift_abs;       // one's complement, a unit low when negative

    // ---- helpers -----------------------------------------------------------

    function automatic logic [SUM_BITS-1:0] distance(input logic [SUM_BITS-1:0] c);
        return (c > SUM_BITS'(COUNT_TARGET)) ? c - SUM_BITS'(COUNT_TARGET)
                                             : SUM_BITS'(COUNT_TARGET) - c;
    endfunction

    // distance of a medium code from mid-scale 7.5, doubled
    function automatic logic [4:0] off_centre(input logic [3:0] m);
        return (m >= 4'd8) ? 5'({1'b0, m} * 2 - 15) : 5'(15 - {1'b0, m} * 2);
    endfunction

    always_comb begin
        count_fast  = count > SUM_BITS'(COUNT_TARGET);
        pick_fast   = fast_valid && (!slow_valid || fast_distance < slow_distance);
        operand     = take ? (subtract ? ~relative : relative) : '0;
        drift_abs   = drift_sum[S_BITS-1] ? ~drift_sum : drift_sum;
        medium_next = (drift_sum > 0) ? trial_medium : medium_kept;

        // Between the two medium searches a result within one step wins, then the one nearer
        // mid-scale. Out of range both ways, the smaller drift is kept for the record.
        if ((first_abs <= S_BITS'(FULL_STEP_S)) != (best_abs <= S_BITS'(FULL_STEP_S)))
            pick_second = best_abs <= S_BITS'(FULL_STEP_S);
        else if (best_abs <= S_BITS'(FULL_STEP_S))
            pick_second = off_centre(best_medium) < off_centre(first_medium);
        else
            pick_second = best_abs < first_abs;
    end

    // A result left over a step off the target fails only at the end of the range in the
    // direction of the drift. Elsewhere a large drift means a bank out of order or a ring
    // turning backwards, which the gain calibration reports.
    assign out_of_band = best_abs > S_BITS'(FULL_STEP_S) &&
                         ((best_fast && search_coarse == 3'd7 && best_medium == 4'd15) ||
                          (!best_fast && search_coarse == 3'd0 && best_medium == 4'd0));

    // ---- drift window --------------------------------------------------------

    // the window holds only the low bits of the unwrapped phase
    logic unused_ok;
    assign unused_ok = &{1'b0, phase[15:REL_BITS]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                   drift_sum <= '0;
        else if (step == MEDIUM_LOAD) drift_sum <= '0;
        else drift_sum <= drift_sum + $signed({{(S_BITS-REL_BITS){operand[REL_BITS-1]}}, operand})
                                    + S_BITS'(take && subtract);
    end

    // ---- sequence ----------------------------------------------------------

    // Coarse is a binary search on the sign of (count - 256). The trials found fast rise and
    // those found slow fall, so the last of each are the codes either side of the target, and
    // the nearer one is kept. Medium is a binary search on the sign of the drift, after which
    // the least |drift| among the codes measured is kept, since they include the codes either
    // side of the zero crossing. At medium 8 the drift can exceed the 8 LSB a cycle that the
    // unwrap follows, so the first medium bit takes its sign from the count, unless the count
    // lies within COUNT_TRUSTED of the target.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step            <= IDLE;
            busy            <= 1'b0;
            coarse_done     <= 1'b0;
            done            <= 1'b0;
            fail            <= 1'b0;
            load            <= 1'b0;
            load_coarse     <= '0;
            load_medium     <= 4'd8;
            result_coarse   <= '0;
            result_medium   <= 4'd8;
            guard           <= '0;
            windows         <= '0;
            count           <= '0;
            trial_coarse    <= '0;
            coarse_kept     <= '0;
            coarse_bit      <= '0;
            fast_valid      <= 1'b0;
            fast_code       <= '0;
            fast_distance   <= '0;
            slow_valid      <= 1'b0;
            slow_code       <= '0;
            slow_distance   <= '0;
            repeat_count    <= 1'b0;
            search_coarse   <= '0;
            search_distance <= '0;
            search_fast     <= 1'b0;
            pick_code       <= '0;
            pick_distance   <= '0;
            pick_was_fast   <= 1'b0;
            trial_medium    <= '0;
            medium_kept     <= '0;
            medium_bit      <= '0;
            best_medium     <= '0;
            best_abs        <= '0;
            best_fast       <= 1'b0;
            best_valid      <= 1'b0;
            first_done      <= 1'b0;
            first_coarse    <= '0;
            first_medium    <= '0;
            first_abs       <= '0;
            first_fast      <= 1'b0;
            second_better   <= 1'b0;
            try_neighbour   <= 1'b0;
            settle          <= '0;
            sample          <= '0;
            phase_start     <= '0;
            relative        <= '0;
            subtract        <= 1'b0;
            take            <= 1'b0;
        end else if (abort) begin
            take        <= 1'b0;
            step        <= IDLE;
            busy        <= 1'b0;
            load        <= 1'b0;
            coarse_done <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            load        <= 1'b0;
            coarse_done <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            take        <= 1'b0;

            case (step)
                IDLE: if (start) begin
                    busy         <= 1'b1;
                    fast_valid   <= 1'b0;
                    slow_valid   <= 1'b0;
                    repeat_count <= 1'b0;
                    first_done   <= 1'b0;
                    coarse_kept  <= '0;
                    coarse_bit   <= 2'd3;
                    trial_coarse <= 3'd4;
                    step         <= COUNT_LOAD;
                end

                // ---- divider count at medium 8 ---------------------------------

                COUNT_LOAD: begin
                    load        <= 1'b1;
                    load_coarse <= trial_coarse;
                    load_medium <= 4'd8;
                    guard       <= 3'(DIV_GUARD);
                    step        <= COUNT_GUARD;
                end

                // the first window to end after the guard opens the count
                COUNT_GUARD: begin
                    if (guard != 0) begin
                        guard <= guard - 1'b1;
                    end else if (window_done) begin
                        windows <= '0;
                        count   <= '0;
                        step    <= COUNT_RUN;
                    end
                end

                COUNT_RUN: if (window_done) begin
                    count   <= count + SUM_BITS'(window_sum);
                    windows <= windows + 1'b1;
                    if (windows == 3'(COUNT_WINDOWS - 1)) step <= COARSE_DECIDE;
                end

                COARSE_DECIDE: begin
                    if (repeat_count) begin
                        search_distance <= distance(count);
                        search_fast     <= count_fast;
                        medium_kept     <= '0;
                        medium_bit      <= 3'd4;
                        trial_medium    <= 4'd8;
                        best_valid      <= 1'b0;
                        step            <= MEDIUM_LOAD;
                    end else begin
                        if (count_fast) begin
                            fast_valid    <= 1'b1;
                            fast_code     <= trial_coarse;
                            fast_distance <= distance(count);
                        end else begin
                            slow_valid    <= 1'b1;
                            slow_code     <= trial_coarse;
                            slow_distance <= distance(count);
                        end
                        coarse_kept <= count_fast ? trial_coarse : coarse_kept;
                        if (coarse_bit > 2'd1) begin
                            coarse_bit   <= coarse_bit - 1'b1;
                            trial_coarse <= (count_fast ? trial_coarse : coarse_kept) |
                                            (3'd1 << (coarse_bit - 2'd2));
                            step         <= COUNT_LOAD;
                        end else if (coarse_bit == 2'd1 && !count_fast && coarse_kept == 3'd0) begin
                            coarse_bit   <= 2'd0;  // code 0 is no trial of the bits
                            trial_coarse <= 3'd0;
                            step         <= COUNT_LOAD;
                        end else begin
                            step <= COARSE_COMPARE;
                        end
                    end
                end

                COARSE_COMPARE: begin
                    pick_code     <= pick_fast ? fast_code : slow_code;
                    pick_distance <= pick_fast ? fast_distance : slow_distance;
                    pick_was_fast <= pick_fast;
                    step          <= COARSE_PICK;
                end

                COARSE_PICK: begin
                    search_coarse   <= pick_code;
                    search_distance <= pick_distance;
                    search_fast     <= pick_was_fast;
                    medium_kept     <= '0;
                    medium_bit      <= 3'd4;
                    trial_medium    <= 4'd8;
                    best_valid      <= 1'b0;
                    if (pick_distance > SUM_BITS'(COUNT_LIMIT)) begin
                        fail <= 1'b1;
                        busy <= 1'b0;
                        step <= IDLE;
                    end else begin
                        coarse_done <= 1'b1;
                        step        <= MEDIUM_LOAD;
                    end
                end

                // ---- medium drift ----------------------------------------------

                MEDIUM_LOAD: begin
                    if (medium_bit == 3'd4 && search_distance >= SUM_BITS'(COUNT_TRUSTED)) begin
                        medium_kept  <= search_fast ? 4'd8 : 4'd0;
                        medium_bit   <= 3'd3;
                        trial_medium <= search_fast ? 4'd12 : 4'd4;
                    end else begin
                        load        <= 1'b1;
                        load_coarse <= search_coarse;
                        load_medium <= trial_medium;
                        settle      <= 3'(LATENCY + 1);
                        sample      <= '0;
                        step        <= MEDIUM_RUN;
                    end
                end

                // Every cycle is sampled. The unwrapped phase holds while no code is valid, so
                // a TDC that gives no codes reads as zero drift, which calibration rejects.
                MEDIUM_RUN: begin
                    if (settle != 0) begin
                        settle <= settle - 1'b1;
                    end else begin
                        if (sample == 0) phase_start <= phase[REL_BITS-1:0];
                        relative <= (sample == 0) ? '0 : phase[REL_BITS-1:0] - phase_start;
                        subtract <= sample < N_BITS'(HALF);
                        take     <= 1'b1;
                        sample   <= sample + 1'b1;
                        if (sample == N_BITS'(DRIFT_CYCLES - 1)) step <= MEDIUM_FLUSH;
                    end
                end

                // the last sample reaches the sum
                MEDIUM_FLUSH: step <= MEDIUM_DECIDE;

                MEDIUM_DECIDE: begin
                    if (!best_valid || drift_abs < best_abs) begin
                        best_valid  <= 1'b1;
                        best_medium <= trial_medium;
                        best_abs    <= drift_abs;
                        best_fast   <= drift_sum > 0;
                    end
                    medium_kept <= medium_next;
                    if (medium_bit > 3'd1) begin
                        medium_bit   <= medium_bit - 1'b1;
                        trial_medium <= medium_next | (4'd1 << (medium_bit - 3'd2));
                        step         <= MEDIUM_LOAD;
                    end else if (medium_bit == 3'd1 && medium_next == 4'd0) begin
                        medium_bit   <= 3'd0;
                        trial_medium <= 4'd0;
                        step         <= MEDIUM_LOAD;
                    end else begin
                        step <= MEDIUM_COMPARE;
                    end
                end

                // A code within two of a rail, or more than half a step of drift left, tries
                // the neighbouring coarse code in the direction that brings the medium code
                // toward mid-scale.
                MEDIUM_COMPARE: begin
                    try_neighbour <= (best_medium <= 4'd1 || best_medium >= 4'd14 ||
                                      best_abs > S_BITS'(HALF_STEP_S)) &&
                                     (best_medium >= 4'd8 ? search_coarse != 3'd7
                                                          : search_coarse != 3'd0);
                    second_better <= pick_second;
                    step          <= MEDIUM_RESULT;
                end

                MEDIUM_RESULT: begin
                    if (!first_done) begin
                        first_done   <= 1'b1;
                        first_coarse <= search_coarse;
                        first_medium <= best_medium;
                        first_abs    <= best_abs;
                        first_fast   <= best_fast;
                        if (try_neighbour) begin
                            search_coarse <= (best_medium >= 4'd8) ? search_coarse + 1'b1
                                                                    : search_coarse - 1'b1;
                            trial_coarse  <= (best_medium >= 4'd8) ? search_coarse + 1'b1
                                                                    : search_coarse - 1'b1;
                            repeat_count  <= 1'b1;
                            step          <= COUNT_LOAD;
                        end else begin
                            step <= OUTCOME;
                        end
                    end else begin
                        if (!second_better) begin
                            search_coarse <= first_coarse;
                            best_medium   <= first_medium;
                            best_abs      <= first_abs;
                            best_fast     <= first_fast;
                        end
                        step <= OUTCOME;
                    end
                end

                OUTCOME: begin
                    load          <= 1'b1;
                    load_coarse   <= search_coarse;
                    load_medium   <= best_medium;
                    result_coarse <= search_coarse;
                    result_medium <= best_medium;
                    busy          <= 1'b0;
                    if (out_of_band) fail <= 1'b1;
                    else             done <= 1'b1;
                    step          <= IDLE;
                end

                default: step <= IDLE;
            endcase
        end
    end
endmodule
