// Shared counters and checks for the logic unit tests (included inside a test module).
// Each test ends with finish_test: the last line printed is "N passed, N failed", and a
// failure stops the simulation through $stop, which vvp -N turns into exit status 1.
// A case known to fail stays in the test as a listed miss (check_listed_miss): it is printed
// on every run and does not fail the run.
int n_passed = 0;
int n_failed = 0;
int n_listed_misses = 0;

// True when no bit is x or z. (Icarus 13's $isunknown on a concatenation of nets reported
// unknown bits where there were none; the XOR reduction is exact.)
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

task automatic check_listed_miss(input bit ok, input string what, input string why);
    if (ok === 1'b1) begin
        n_passed++;
    end else begin
        n_listed_misses++;
        $display("listed miss: %s (%s)", what, why);
    end
endtask

task automatic finish_test;
    if (n_listed_misses > 0) $display("%0d listed misses (not counted as failures)", n_listed_misses);
    $display("%0d passed, %0d failed", n_passed, n_failed);
    if (n_failed > 0) $stop(0);
    $finish(0);
endtask
