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

RESULTS_TABLE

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

STATUS_TABLE
