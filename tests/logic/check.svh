// ----------------------------------------------------------------------------
// check.svh   Pass and fail counters for the logic unit tests
// ----------------------------------------------------------------------------

// counters
int n_passed = 0;
int n_failed = 0;
int n_listed_misses = 0;

// Icarus 13's $isunknown reported unknown bits in a concatenation of nets that had none, so
// the XOR reduction is used instead.
function automatic bit all_known(input logic [255:0] v);
    return (^v) !== 1'bx;
endfunction

task automatic check(input bit ok, input string what);
    if (ok === 1'b1) begin
        n_passed++;
    end else begin
        n_failed++;
        $display("FAIL: %s", what);
    end
endtask

// A listed miss is a case known to fail. It is printed on every run and does not fail it.
task automatic check_listed_miss(input bit ok, input string what, input string why);
    if (ok === 1'b1) begin
        n_passed++;
    end else begin
        n_listed_misses++;
        $display("listed miss: %s (%s)", what, why);
    end
endtask

// The Makefile reads the last line printed. A failure ends the run through $stop, which
// vvp -N turns into exit status 1.
task automatic finish_test;
    if (n_listed_misses > 0) $display("%0d listed misses (not counted as failures)", n_listed_misses);
    $display("%0d passed, %0d failed", n_passed, n_failed);
    if (n_failed > 0) $stop(0);
    $finish(0);
endtask
