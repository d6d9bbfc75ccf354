# Measurement tools

Two command-line tools that read ngspice transient waveforms and measure the
DCO clock: `kr_period` (cycles per reference period, phase against the
reference) and `kr_tie` (time-interval error). C++17, no dependencies.

    make -C tools          # builds tools/build/kr_period, tools/build/kr_tie
    make -C tools test     # builds and runs the tests; ends with "N passed, N failed"
    make -C tools clean

## Input

The table ngspice `wrdata` writes after `set wr_singlescale` and
`set wr_vecnames`: a header of column names (first `time`), then rows of
numbers, time in seconds, steps not uniform. Columns are picked by header name
(case ignored; `clk` also matches `v(clk)`). Every row is checked: a wrong
field count, a non-numeric or non-finite field, or a time going backwards is
an error.

An edge is a crossing of the threshold (default 0.9 V), timed by linear
interpolation between the two samples around it. With `--hys V` an edge
counts only once the signal goes on to th + V (rising) or th - V (falling),
and is timed at the last crossing before that, so glitches that do not
reach th +- V are ignored.

## kr_period

    kr_period FILE --sig NAME --ref NAME [--th V] [--ref-th V] [--hys V]
              [--sig-edge rise|fall] [--ref-edge rise|fall]
              [--from T] [--to T] [--expect N]
    kr_period FILE --sig NAME --ref NAME --phase [--period-ps P] [...]

Count mode: one line `interval i t_start_s count` per reference interval
[ref edge i, ref edge i+1), then `intervals`, `bad_intervals` (with
`--expect N`: counts other than N), `count_min`, `count_max`,
`ref_period_ps`, `sig_period_ps`, `sig_freq_ghz`.

Phase mode: one line `phase i t_ref_s delay_ps phase_lsb` per reference edge,
the delay to the next sig edge and that delay in sixteenths of the sig period
(one TDC LSB); the period is `--period-ps` if given, else the measured mean.
Then `phases`, `period_used_ps`, `sig_period_ps`, `sig_freq_ghz`,
`delay_mean_ps`, `phase_mean_lsb`, `phase_min_lsb`, `phase_max_lsb`.

Example (lock check after 2 us): `kr_period tran.txt --sig clk --ref ref --expect 32 --from 2e-6`

## kr_tie

    kr_tie FILE --sig NAME [--th V] [--hys V] [--edge rise|fall]
           [--from T] [--to T] [--ideal-ps P] [--dump]

TIE_k = t_k - (a + b k), positive when an edge is late. By default a and b are
the least-squares line through the edge times (a constant frequency offset is
removed, b is the mean period); with `--ideal-ps P`, b = P and a is fitted.
Prints `edges`, `period_ps`, `freq_ghz`, `tie_pp_ps`, `tie_rms_ps`,
`tie_max_ps`, `tie_min_ps`; `--dump` adds one line `tie k t_edge_s tie_ps`
per edge.

## Output and errors

Figures are `name = number`, units in the name; no other line contains
` = `, and lines starting with `#` describe the per-line columns. On any error
(missing file or column, garbled line, time going backwards, too few edges,
bad option) a tool prints a message on stderr, no figures, and exits with 2.

## Tests

`tests/test_tools.cpp` writes synthetic waveforms with known answers into
`tools/build/test-data/` (piecewise linear clocks with exact crossing times,
and sampled sines) and runs both tools on them: 31/32/33 cycles per interval
in both orders, half and double rate, lock transient skipped with `--from`,
glitches with and without `--hys`, a 3/16 phase (3.0 LSB) and its mirror
(13.0 LSB), falling-edge selection, thresholds, a 10 ps p-p phase modulation,
a frequency offset with and without the fit, late and early edges in both
orders. The small files in `tests/cases/tools/` are the bad inputs
(`garbled_line`, `short_line`, `time_backwards`, `nan_value`, `no_header`,
`not_time`, `few_edges`) and a valid three-edge record (`three_edges`: clk
rises at 110, 430, 750 ps, ref at 185, 665 ps).
