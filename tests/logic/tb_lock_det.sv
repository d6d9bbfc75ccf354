// ----------------------------------------------------------------------------
// tb_lock_det.sv   Unit test of the lock detector
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module tb_lock_det;
    localparam real TCK_NS      = 10.0;
    localparam int  LOCK_CYCLES = 128;
    localparam int  LOSS_CYCLES = 8;

    logic              clk = 1'b0;
    logic              rst_n;
    logic              enable = 1'b0;
    logic              valid = 1'b0;
    logic signed [11:0] e = 12'sd1;
    logic              slip = 1'b0;
    logic              locked;
    logic              lock_lost;

    `include "check.svh"

    lock_det dut (.clk(clk), .rst_n(rst_n), .enable(enable), .valid(valid), .e(e), .slip(slip),
                  .locked(locked), .lock_lost(lock_lost));

    always #(TCK_NS / 2) clk = ~clk;

    // ---- stimulus ----------------------------------------------------------

    // n cycles at one error, outputs read after the last edge
    task automatic run(input int n, input int e_half, input bit is_valid = 1'b1,
                       input bit is_slip = 1'b0);
        for (int i = 0; i < n; i++) begin
            @(negedge clk);
            e = 12'(e_half);
            valid = is_valid;
            slip = is_slip;
            @(posedge clk);
        end
        #1;
    endtask

    // enable low for two cycles, then high from the next sample on
    task automatic restart;
        @(negedge clk);
        enable = 1'b0;
        run(2, 1);
        @(negedge clk);
        enable = 1'b1;
        valid = 1'b0;
    endtask

    // acquire from a cleared detector and check the exact cycle of lock
    task automatic acquire(input int e_half, input string what);
        run(LOCK_CYCLES - 1, e_half);
        check(!locked, $sformatf("%s: no lock after %0d cycles", what, LOCK_CYCLES - 1));
        run(1, e_half);
        check(locked, $sformatf("%s: lock after %0d cycles", what, LOCK_CYCLES));
    endtask

    // ---- cases -------------------------------------------------------------

    initial begin
        rst_n = 1'b0;
        #(2.5 * TCK_NS) rst_n = 1'b1;
        check(all_known({locked, lock_lost}) && !locked && !lock_lost, "outputs low after reset");

        // enable low
        run(2 * LOCK_CYCLES, 1);
        check(!locked && !lock_lost, "no lock while enable is low");

        // lock count edges
        restart;
        run(LOCK_CYCLES - 1, 1);
        run(1, 5);
        run(LOCK_CYCLES - 1, -1);
        check(!locked, "127 cycles, an error of 5, 127 cycles: no lock");
        run(1, -1);
        check(locked && !lock_lost, "128th cycle after the break: lock");

        restart;
        check(!locked, "enable low clears lock");
        acquire(4, "error +4");
        restart;
        acquire(-4, "error -4");
        restart;
        acquire(3, "error +3");

        restart;
        run(LOCK_CYCLES / 2, 4);
        run(1, -5);
        run(LOCK_CYCLES - 1, 1);
        check(!locked, "error -5 breaks the run");
        restart;
        run(LOCK_CYCLES / 2, -4);
        run(1, 5);
        run(LOCK_CYCLES - 1, 1);
        check(!locked, "error +5 breaks the run");

        // invalid cycles neither count nor break
        restart;
        run(LOCK_CYCLES / 2, 1);
        run(20, 100, 1'b0);
        run(LOCK_CYCLES / 2 - 1, 1);
        check(!locked, "invalid cycles do not count");
        run(1, 1);
        check(locked, "invalid cycles do not break the run");

        // loss count edges, positive errors
        restart;
        acquire(1, "before loss");
        run(LOSS_CYCLES - 1, 13);
        run(1, 12);
        run(LOSS_CYCLES - 1, 13);
        check(locked && !lock_lost, "7 at +13, one at +12, 7 at +13: still locked");
        run(200, 12);
        check(locked && !lock_lost, "error +12 held: still locked");
        run(LOSS_CYCLES - 1, 13);
        check(locked, "7 cycles at +13: still locked");
        run(1, 13);
        check(!locked && lock_lost, "8th cycle at +13: lock lost");

        // loss count edges, negative errors
        restart;
        acquire(-1, "before negative loss");
        run(LOSS_CYCLES - 1, -13);
        run(1, -12);
        run(LOSS_CYCLES - 1, -13);
        check(locked, "7 at -13, one at -12, 7 at -13: still locked");
        run(3, -13, 1'b0);
        check(locked, "invalid cycles at -13: still locked");
        run(1, -13);
        check(!locked && lock_lost, "8th valid cycle at -13: lock lost");

        // most negative error
        restart;
        acquire(1, "before the most negative error");
        run(LOSS_CYCLES, -2048);
        check(!locked && lock_lost, "error -2048 counts as outside");

        // slip
        restart;
        acquire(1, "before a slip");
        run(1, 1, 1'b1, 1'b1);
        check(!locked && lock_lost, "slip while locked: lock lost on the next edge");

        // sticky loss, re-acquisition
        run(LOCK_CYCLES, 1, 1'b1, 1'b1);
        check(!locked, "no lock while the slip flag is held");
        acquire(1, "re-acquisition");
        check(lock_lost, "lock_lost stays high after re-acquisition");
        restart;
        check(!locked && !lock_lost, "enable low clears lock_lost");

        // slip in acquisition clears the run
        run(LOCK_CYCLES - 1, 1);
        run(1, 1, 1'b1, 1'b1);
        run(LOCK_CYCLES - 1, 1);
        check(!locked && !lock_lost, "slip before lock: run cleared, no loss claimed");
        run(1, 1);
        check(locked, "lock 128 cycles after the slip");

        // reset
        #2 rst_n = 1'b0;
        #1 check(!locked && !lock_lost, "asynchronous reset clears the outputs");
        finish_test;
    end

    // time-out
    initial begin
        #(100000 * TCK_NS);
        $display("FAIL: time-out");
        n_failed++;
        finish_test;
    end
endmodule
