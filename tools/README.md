# Kusari-Ring measurement tools

Four command-line tools read the transient records that the benches write with ngspice and
measure the DCO's clocks: `kr_period` counts cycles per reference period and reads the phase
against the reference, `kr_tie` gives the time-interval error and the duty cycle, `kr_spur`
gives the reference spur by a windowed DFT, and `kr_spacing` gives the spacing error of the
sixteen taps. They are C++17 with no dependencies and share one
reader (`src/kr_wave.cpp`).

    make -C tools          # builds tools/build/kr_period, kr_tie, kr_spur and kr_spacing
    make -C tools test     # builds and runs the tests; ends with "N passed, N failed"

## 1. Input

A record is the table that ngspice `wrdata` writes after `set wr_singlescale` and
`set wr_vecnames`: a header of column names, the first of which is `time`, then rows of numbers
with time in seconds and uneven steps. Columns are picked by header name with case ignored, and
`clk` also matches `v(clk)`. Every row is checked. A wrong field count, a field that is not a
finite number or a time that goes backwards is an error.

An edge is a crossing of the threshold (0.9 V unless `--th` says otherwise), timed by linear
interpolation between the two samples around it. With `--hys V` an edge counts only once the
signal goes on to th + V (rising) or th - V (falling), and it is timed at the last crossing
before that, so glitches that do not reach th +- V are ignored.

## 2. kr_period

    kr_period FILE --sig NAME --ref NAME [--th V] [--ref-th V] [--hys V]
              [--sig-edge rise|fall] [--ref-edge rise|fall]
              [--from T] [--to T] [--expect N]
    kr_period FILE --sig NAME --ref NAME --phase [--period-ps P] [...]

In count mode one line `interval i t_start_s count` is printed for each reference interval
[ref edge i, ref edge i+1). Phase mode prints one line `phase i t_ref_s delay_ps phase_lsb` for
each reference edge, with the delay to the next sig edge and that delay in sixteenths of the sig
period (one TDC LSB). The period is `--period-ps` if given, else the measured mean. A phase close
to 0 may read close to 16 instead. The figures of both modes are listed below.

| mode | figure | meaning |
|---|---|---|
| count | `intervals` | reference intervals in the window |
| count | `bad_intervals` | intervals whose count differs from `--expect` (only with it) |
| count | `count_min`, `count_max` | fewest and most sig edges in an interval |
| count | `ref_period_ps`, `sig_period_ps`, `sig_freq_ghz` | mean periods, first to last edge |
| phase | `phases`, `period_used_ps` | reference edges with a phase, and the period used |
| phase | `sig_period_ps`, `sig_freq_ghz` | as in count mode |
| phase | `delay_mean_ps` | mean delay from a reference edge to the next sig edge |
| phase | `phase_mean_lsb`, `phase_min_lsb`, `phase_max_lsb` | that delay in LSB |

## 3. kr_tie

    kr_tie FILE --sig NAME [--th V] [--hys V] [--edge rise|fall]
           [--from T] [--to T] [--ideal-ps P] [--dump]

TIE_k = t_k - (a + b k) is positive when an edge is late. By default a and b are the
least-squares line through the edge times, so a constant frequency offset is removed and b is
the mean period. With `--ideal-ps P`, b = P and only a is fitted. `--dump` adds one line
`tie k t_edge_s tie_ps` for each edge. The figures are `edges`, `period_ps`, `freq_ghz`,
`tie_pp_ps`, `tie_rms_ps`, `tie_max_ps`, `tie_min_ps` and `duty_pct`. The duty cycle is the
share of each period from a rising edge to the next rising edge that the signal spends above the
threshold, averaged over the whole periods in the window, whichever edge `--edge` selects.

## 4. kr_spur

    kr_spur FILE --sig NAME [--sig NAME ...] --carrier-ghz F
            (--ref-mhz F | --ref-period-ps P) --from T --periods N

The window runs from T over N whole reference periods. Each signal is resampled in it by linear
interpolation at 256 points a carrier period, weighted by a Hann window, and transformed at the
carrier f_c and at f_c - f_ref and f_c + f_ref. A sideband's level is its magnitude over the
carrier's, in dBc. Because the window spans whole reference periods, both sidebands lie exactly
N bins from the carrier, where the Hann window's transform is zero, so the carrier does not leak
into them. That holds only for the carrier's true frequency. A carrier given 0.01% off over four
10 ns periods moves a -42 dBc spur by about 0.2 dB, so the measured DCO frequency should be
given rather than 32 times the reference.

The tool stops with an error when N is below 3 (the spur would lie in the carrier's main lobe),
when the record's step in the window exceeds a tenth of the carrier period, and when a signal's
carrier is below 1% of its peak-to-peak swing (a wrong carrier or a dead signal).

One line `spur NAME carrier_v lower_dbc upper_dbc` is printed for each signal, followed by the
figures in this table.

| figure | meaning |
|---|---|
| `signals` | signals measured |
| `carrier_ghz`, `ref_mhz`, `window_ns` | the frequencies and window used |
| `carrier_v` | carrier amplitude of the signal with the worst spur, V |
| `spur_lower_dbc`, `spur_upper_dbc` | worst lower and worst upper sideband over the signals |
| `spur_dbc` | the worse of the two |

A -42 dBc sideband is a sinusoidal edge shift of 0.79 ps peak (1.6 ps peak to peak) at 3.2 GHz.

## 5. kr_spacing

    kr_spacing FILE [--sig NAME x16] [--th V] [--hys V] [--from T] [--to T]

The sixteen lanes are PH0 to PH15 unless `--sig` names all sixteen in tap order. Edges are found
at `--th` (the taps bench gives VDD/2 of its corner). A cycle runs from one edge of tap 0 to its
next edge of the same slope, and only cycles that lie wholly inside the window count, so the
window always spans a whole number of periods. Spacing k runs from tap k to tap k + 1, and
spacing 15 from tap 15 to tap 0 of the next cycle. Each spacing is averaged over the cycles, and
its error is that mean less the mean period over 16. The sixteen errors therefore sum to zero.

The figure is the worst absolute error of the mean spacings, taken for rising and for falling
edges, and the worse of the two. This is the untrimmed static error that a lane selecting two
neighbouring phases sees. Cycle-to-cycle jitter and the simulator's step noise average out of it
and are not reported. Every lane must have exactly one edge of each slope in every cycle of the
window. A lane with a missing edge, an extra edge or no edges at all stops the tool with an
error rather than losing that cycle, because such a lane is broken and its spacing means
nothing. Tap 0 needs at least 3 edges of each slope in the window.

The duty cycle of each lane is computed as in `kr_tie`. One line
`spacing EDGE k FROM TO mean_ps error_ps` is printed for each spacing and slope, and one line
`duty LANE duty_pct` for each lane, followed by the figures in this table.

| figure | meaning |
|---|---|
| `cycles_rise`, `cycles_fall` | whole cycles of tap 0 in the window |
| `spacing_err_rise_ps`, `spacing_err_fall_ps` | worst absolute spacing error of each slope |
| `spacing_err_ps` | the worse of the two |
| `duty_min_pct`, `duty_max_pct` | lowest and highest lane duty cycle |
| `period_ps` | mean period of tap 0's rising edges |

Two taps swapped in the record read as an error of two ideal spacings (39.06 ps at 3.2 GHz).

## 6. Output and errors

Figures are printed as `name = number` with the unit in the name. No other line contains ` = `,
and lines starting with `#` name the columns of the per-line output. On any error (a missing file
or column, a garbled line, time going backwards, too few edges, a window outside the record, a
bad option) a tool prints a message on stderr, prints no figures and exits with 2.

## 7. Tests

`tests/test_tools.cpp` writes synthetic records with known answers into `tools/build/test-data/`
and runs the tools on them. The small files in `tests/cases/tools/` are the bad inputs
(`garbled_line`, `short_line`, `time_backwards`, `nan_value`, `no_header`, `not_time`,
`few_edges`) and a valid three-edge record (`three_edges`: clk rises at 110, 430 and 750 ps, ref
at 185 and 665 ps). The cases are grouped as follows.

| tool | known answers | failures |
|---|---|---|
| kr_period | 31, 32 and 33 cycles an interval in both orders, half and double rate, a lock transient skipped with `--from`, glitches with and without `--hys`, a 3/16 phase and its mirror, falling-edge selection, thresholds, phases 5 then 2 and 2 then 5 | every bad input, missing columns, too few edges, bad options |
| kr_tie | a clean clock, 10 ps p-p phase modulation, a frequency offset with and without the fit, late and early edges in both orders, falling edges, half rate, duty cycles of 25, 50 and 70% | as kr_period |
| kr_spur | -42 dBc phase modulation on a sine (both sidebands, period or frequency given, carrier 0.01% off), a clock with a 1.58 ps p-p edge shift, a 40 ps-edge clock sampled at 4.1 to 6.25 ps, -40 and -60 dBc sidebands in both orders, the worst over two signals in both orders, a 100 MHz sideband beside a stronger 200 MHz one | a missing and a garbled record, a record shorter than the window, a missing column, a flat signal, two or 3.5 periods, both or neither reference option, no carrier, a reference above the carrier, a record stepped at 40 ps |
| kr_spacing | even taps, errors of 1.5 and -2.1 ps on taps 4 and 11 in both orders, rising against falling errors (1.0 and 2.4 ps) in both orders, an error on tap 0, taps 5 and 6 swapped, half rate, taps spread over half a period, duty cycles of 40 and 57%, a window of five cycles | a missing lane, a missing and a garbled record, 2 edges of tap 0 in the window, a lane that stops, a lane that misses one edge, 1 lane named, bad options |
