# Kusari-Ring

Kusari-Ring is a 3.2 GHz all-digital PLL IP on SKY130 (1.8 V +-5%, -40 to 125 C) that hands
sixteen clock phases, 19.53 ps apart, to the receivers of a four-lane serial-link macro. It
locks to a 100 MHz reference with a divide ratio of 32. Its oscillator is a rotary
traveling-wave ring of eight lumped sections with one crossover; each section's cross-coupled
inverter pair takes its gates half a section upstream (the gate offset), which favours the
forward wave and keeps the amplifier's delay out of the zero crossings. The sixteen taps are
also the time-to-digital converter: sixteen sense-amplifier flops sample them on the reference
edge, so the TDC's gain is fixed by the ring (one LSB = T0/16).

```
 REF_IN --50R--> ref_rx --CKREF--+-------------------------------> logic (SystemVerilog, CKREF domain)
                                 |                                   ^ tdc_q[15:0]     ^ div_clk
            +--- ring (8 sections, one crossover) ---+               |                 |
 bias_beta->|  coil_pi halves | ring_active:          |  tap_buf x16: lane branch --> PH[15:0] to the lanes
  (header,  |  ring_section x8, gate offset, banks:   |--------------> smp branch --> saff x16 (tdc)
   en)      |  coarse 3b MIM, medium 4b MOS,          |               tap 0's smp branch --> div32 (TSPC)
            |  tracking 4b MOS (sections 0 and 4)     |
            +-----------------^-----------------------+
                              +-- bank_drv <-- coarse[2:0] medium[3:0] track[3:0] (from the logic)
```

## Results

Figures from two kinds of run, both through `signoff` with the SKY130 models, on schematic
netlists (hand-written transistors with estimated wire loads); nothing here is extracted.
Corners: tt = tt_27C_1v80, ss = ss_125C_1v71, ff = ff_n40C_1v89.
- CI: one run of `.ci/run` on a clean clone with an empty HOME (`signoff run
  signoff/kusari.toml`), design and benches as committed here except the loop bench, whose
  first judged cycle has since moved one reference edge later (notes/design-failures.md, loop
  bench).
- loop: the loop bench as committed here, one `signoff sim` a corner.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest DCO frequency (dco_low) | <= 3.12 GHz | 2.925 | 2.789 | 3.059 | CI, dco bench |
| highest DCO frequency (dco_high) | >= 3.28 GHz | 3.525 | 3.411 | 3.638 | CI, dco bench |
| coarse band overlap (dco_coarse_overlap) | >= 0 % | 1.02 | 0.70 | 1.35 | CI, dco bench |
| medium band overlap (dco_medium_overlap) | >= 0 % | 0.127 | 0.063 | 0.122 | CI, dco bench |
| divide-by-32 up to (div_margin) | >= 3.77 GHz | >= 6.0 (top of sweep) | 5.4 | >= 6.0 (top of sweep) | CI, div bench |
| TDC missing codes (tdc_missing) | 0 | 0 | 0 | 0 | CI, tdc bench: transistor TDC, receiver and buffers; taps from ideal sine sources |
| TDC DNL (tdc_dnl) | <= 0.5 LSB | 0 | 0.25 | 0.25 | same; resolution 0.25 LSB (64 samples a period) |
| settling, largest error in the last 50 cycles (settle_tt, settle_corners) | <= 1 LSB | 0.5 | 0.5 | 0.5 | CI, settle bench: behavioural oscillator and divider fitted to transistors at the corner, transistor TDC and ref_rx, logic in d_cosim |
| ten transistor cycles, bad cycles (lock_tt, lock_corners) | 0 | 0 | 0 | 1 (c) | loop, whole transistor deck with the logic in d_cosim |
| power in the ten cycles (power) | <= 60 mW | 40.3 | 35.3 | 44.9 (c) | loop |
| reset: unknown outputs (reset_unknowns) | 0 | 0 | | | CI, reset test in Icarus |
| all other rows | | pending | | | see `signoff/pending` |

More figures of the same runs: DCO at the centre code (coarse 4, medium 8, tracking 8) 3.146
GHz at tt, 3.018 at ss, 3.274 at ff; coarse step 2.21%, medium step 0.220%, tracking step
0.0254% (0.80 MHz) at tt; ring power 12.6 mW at tt (CI, dco bench). The settling runs settle
within 34 cycles (tt), 32 (ss), 35 (ff) (CI, settle bench); divider delay 566 ps at tt (CI, div
bench). In the ten loop cycles the phase moved towards lock by 2.43 LSB at tt, 2.42 at ss and
3.12 (c) at ff from a start error of +6.5, -4.5 and -4.5 LSB (loop).

(c) ff figures are from the CI run, whose loop bench still judged one cycle before the logic
acts (no run of the committed bench at ff is entered here). Every
cycle there moved the phase the right way, but PH0 rose 0.3 ps after a CKREF edge and, as the
loop pulled the lag in, crossed it, so one reference interval held 33 PH0 edges: a bad cycle by
the row's count, on the pending list with the bench fix it needs. The tt and ss runs of the
committed bench start at phase errors of +6.5 and -4.5 LSB (the sign the logic reads: positive
is the DCO ahead) and judge the ten cycles from the first edge out of reset.

Every figure names its run: the bench (a deck in `benches/`), the corner, and whether it is from
the schematic (transistors, hand-written netlists with estimated wire loads), a behavioural
stand-in fitted to transistors, or the model. Nothing here is extracted: no block is drawn yet.
Random jitter and phase noise are not estimated yet; no figure here is random jitter.

## Sign-off

The project's sign-off is the `signoff` command (installed on the machine; `signoff help`). It
runs the benches at the three corners of `signoff/kusari.limits.toml` and holds each figure to
the specification. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands on the pending list,
`signoff/pending`, which holds every row, part and fault not yet met or built, each with its
reason. The project is not signed off.

## Two commands

On a fresh machine with the EDA tools and the SKY130 kit (`PDK_ROOT`):

    make lock-tt     # the main job: settling run and ten transistor cycles of lock at the typical corner
    make test        # the project's own tests (measurement tools, logic); builds what they need

CI runs `bash .ci/run`: it installs the Debian packages it uses, runs `make test`, then
`signoff run` on each configuration in `signoff/`, prints the pending list and each bench's time.

## Signal interface (kusari_analog)

| signal | direction | domain | description |
|---|---|---|---|
| REF_IN | in | VDD | 100 MHz reference, driven through 50 ohm |
| CKREF | out | VDD | ref_rx's output; clocks the TDC and the logic |
| PH0..PH15 | out | VDD | the sixteen lane phases, tap k = a_k (k < 8), b_(k-8) (k >= 8), in rotation order |
| div_clk | out | VDD | div32's output, about 100 MHz, to the logic's cycle counter |
| tdc_q0..tdc_q15 | out | VDD | the TDC flops; q[k] = 1 when tap k was high at the CKREF edge |
| c0..c2, m0..m3, t0..t3 | in | VDD | coarse, medium and tracking codes from the logic; a higher code lowers the frequency |
| en | in | VDD | bias enable; low stops the ring |
| VDD, VSS | supply | | 1.8 V +-5% |

## Layout of the work tree

| folder | what |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, sizes explained beside each device |
| `benches/` | ngspice decks (dco, div, tdc, saff) and command benches (settle, loop, reset) |
| `rtl/` | the logic in SystemVerilog and its d_cosim wrapper |
| `tools/` | C++ measurement tools (period and phase, TIE) with their tests |
| `tests/` | the logic's unit tests, tool test inputs (`tests/cases/`) |
| `signoff/` | the sign-off configuration, the locked limits (a copy) and the pending list |
| `notes/` | design failures, the review table |
| `doc/` | design review cases |
| `scripts/` | the d_cosim build script and small analysis scripts |

## Status

| stage | state | comment |
|---|---|---|
| specification | locked | `signoff/kusari.limits.toml`, a copy of the locked limits |
| schematic | first cut | every block of the analog top as hand-written transistors; works at tt, ss and ff in the benches above except where the pending list says otherwise |
| logic | first cut | TDC decode, unwrap, PI filter with delta-sigma dither and medium hops, divider count with the 64-cycle slip rule; sequencer, band search, calibration, lock detection, monitor and register block not built; too slow for its half-cycle path (see notes) |
| model | not built | the C++ loop model and every row that it judges are pending |
| layout | not built | ring_active is not drawn; no DRC, LVS or extraction |
| extracted simulation | not built | |
| logic flow | not built | OpenROAD flow rows are pending |
| faults | not built | the four [[fault]] entries are pending |

What does not work: bias_beta does not start from a 2 ns supply ramp (benches start from the
operating point; the startup bench is not written); the loop bench at ff counts one reference
interval with 33 PH0 edges as PH0 crosses the CKREF edge (lock_corners); the logic's half-cycle
path is far too slow for a one-cycle latency. Each is in `notes/design-failures.md` and on the
pending list.
