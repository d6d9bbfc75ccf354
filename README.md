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

Every figure below but the flow's comes from the benches of `signoff/kusari.toml` run on the
circuits of commit df815ed at the three corners tt = tt_27C_1v80, ss = ss_125C_1v71 and
ff = ff_n40C_1v89: the model bench by `scripts/gen_fits.sh`, the logic bench on the fits that
those runs wrote (commit 5964d0c), and every other bench in one `signoff sim` run. The flow
rows come from the clean-clone CI run of commit 9e3de47 (`.ci/run`); the logic has not changed
since. The ring benches simulate the extracted ring_active (Magic, capacitance only, parallel
MOS and MIM devices merged, every poly resistor apart) with the other blocks as hand-written
schematics; signoff's own table calls such a run "schematic" because not every block is drawn.
The model rows come from the C++ loop model fitted in the model bench's runs to that extracted
ring. All of them but random jitter are
noiseless. Random jitter and phase noise are estimates from the impulse sensitivity function and
.noise (section Noise estimate), not simulated noise.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| bad cycles, ten transistor cycles in lock (lock_tt, lock_corners) | 0 | 0 | 0 | 0 | loop, transistors |
| settled error, behavioural oscillator fitted to the transistors (settle_tt, settle_corners) | <= 1 LSB | 0.5 | 0.5 | 0.5 | settle |
| model against transistors, phase step (model_agreement) | <= 20 % | 5.18 | 1.92 | 4.55 | loop |
| model against transistors, phase moved (model_moved_share, project row) | <= 20 % | 17.0 | 2.93 | 15.9 | loop |
| power, ten locked cycles (power) | <= 60 mW | 37.3 | | | loop |
| lowest DCO frequency (dco_low) | <= 3.12 GHz | 2.900 | 2.790 | 3.000 | dco |
| highest DCO frequency (dco_high) | >= 3.28 GHz | 3.413 | 3.364 | 3.444 | dco |
| coarse band overlap (dco_coarse_overlap) | >= 0 % | 0.58 | 0.46 | 0.84 | dco |
| medium band overlap (dco_medium_overlap) | >= 0 % | 0.072 | 0.075 | 0.074 | dco |
| tracking step (dco_track_step, project row) | <= 0.025 % | 0.0174 | 0.0181 | 0.0172 | dco |
| medium step over tracking step (dco_medium_ratio, project row) | 9 to 11 | 10.23 | 10.37 | 10.08 | dco |
| largest tracking step error at a common vr (dco_track_dnl, project row) | <= 5 % | 1.89 | 2.41 | 3.73 | dco |
| largest medium step error (dco_medium_dnl, project row) | <= 20 % | 8.74 | 5.73 | 10.86 | dco |
| bank node outside the rails (dco_bank_excursion, project row) | <= 0 V | 0.053 (missed) | 0.051 (missed) | 0.051 (missed) | dco |
| header margin, Vds - Vdsat (header_margin, project row) | >= 0.1 V | 0.359 | 0.159 | 0.533 | dco |
| reference spur on PH0 (ref_spur) | <= -42 dBc | -73.2 | -74.2 | -83.0 | dco_tdc, ideal VDD |
| worst tap spacing error, ten mismatch samples (tap_spacing) | <= 3.0 ps | | 2.27 | | taps |
| start-up, enable to full swing (startup) | <= 1000 ns | 22.3 | 25.6 | 13.9 | startup |
| divider's highest input frequency, smp0 without the TDC's 10 fF wire estimate (div_margin) | >= 3.77 GHz | >= 6.0 (top of sweep) | 4.8 | >= 6.0 (top of sweep) | div |
| TDC missing codes (tdc_missing) | 0 | 0 | 0 | 0 | tdc |
| TDC DNL (tdc_dnl) | <= 0.5 LSB | 0.257 | 0.203 | 0.192 | tdc |
| cold start, reset to lock (cold_start) | <= 50 us | 40.9 | 39.7 | 35.1 | model |
| loop bandwidth after calibration, 4 LSB modulation (loop_bw) | 0.7 to 1.3 MHz | 1.013 | 1.006 | 0.965 | model |
| jitter-transfer peaking (peaking) | <= 1 dB | 0.064 | 0.085 | 0.077 | model |
| TIE p-p over 2,000 locked cycles through medium hops driven by a temperature ramp, noiseless (det_jitter) | <= 25 ps | 7.70 | 7.98 | 7.32 | model |
| monitor's worst-spacing reading error (monitor) | <= 0.5 ps | 0.005 | 0.004 | 0.004 | model |
| integrated random jitter 10 kHz to 50 MHz, estimate (random_jitter) | <= 1.5 ps | 1.18 | 1.37 | 1.37 | model with noise from the ISF and .noise |
| the same, noiseless run alone: limit cycle and dither, no random jitter | | 0.91 | 1.33 | 1.37 | model |
| ring phase noise at 1 MHz, estimate (phase_noise_1mhz, stretch) | <= -115 dBc/Hz | -97.6 (missed) | -100.1 (missed) | -96.1 (missed) | model bench, ISF and .noise |
| flicker phase noise at 100 kHz, zero offset less this ring, estimate (flicker_gain, stretch) | >= 6 dB | 4.7 (missed) | 4.6 (missed) | 4.6 (missed) | model bench, ISF and .noise |
| logic bench failures and cases (logic_bench, logic_cases) | 0, >= 8 | 0, 15 | | | logic |
| unknown outputs after reset (reset_unknowns) | 0 | 0 | | | reset |
| routing and antenna violations of the routed logic (flow_drc, flow_antenna) | 0, 0 | 0, 0 | | | flow |
| worst setup and hold slack, slow and fast hd libraries, 5% derate (flow_setup, flow_hold) | >= 0 ns | +0.397, +0.136 | | | flow |

The div bench loads smp0 with tap_buf's saff but not with the TDC's 10 fF wire estimate
(Csmp0 in circuits/tdc.sp), which smp0 carries in the top level. With that load div32 fails
at 4.0 GHz at ss and at 6.0 GHz at tt (a scratch deck outside the project's benches, not
kept), so the top level's margin is below the div_margin figures; no bench measures it at any
corner.

Transistor figures of the same dco runs beyond the rows: the centre code (coarse 4, medium 8,
tracking 8) runs at 3.087 GHz at tt, 2.997 at ss and 3.165 at ff; the coarse step is 2.05%,
2.39% and 1.68%, against the 2.0 to 2.4% range; the medium step is 0.178%, 0.188% and 0.173%;
Kdco is 0.54 MHz a tracking LSB at each corner; supply pushing is -73, -58 and -76 MHz/V; ring
and bias take 8.4 to 8.7 mW. With every code referred to a common vr, a tracking step read from
1 ns after its change is 0.987 (tt), 1.000 (ss) and 0.971 (ff) of the step read from 6 ns; as
read, 0.822, 0.910 and 0.700, because vr moves after a change. In the model runs a drift from
-40 to 125 C is held over 89, 76 and 88 C of the 165, with lock lost, and the bandwidth at 2 LSB
of modulation differs from the 4-LSB one by 9.4, 6.8 and 0.7%.

The noise pieces of the same model bench runs give the estimates behind the jitter row, listed
in the next table. Each rj share is a model run with that source alone; the shares do not add in
quadrature, because noise breaks up the bang-bang limit cycle.

| estimate | tt | ss | ff |
|---|---|---|---|
| ring frequency, code nearest 3.2 GHz (GHz) | 3.215 | 3.226 | 3.229 |
| Gamma_rms, Gamma_dc of a line node (q_max = section capacitance times half the swing) | 0.0389, -0.0109 | 0.0399, -0.0082 | 0.0383, -0.0137 |
| phase noise at 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | -70.1, -97.6, -123.7 | -72.9, -100.1, -125.7 | -68.3, -96.1, -122.5 |
| share of bias_beta's noise into vr at 1 MHz | 99.6% | 99.0% | 99.8% |
| flicker corner (MHz) | 4.2 | 2.6 | 6.2 |
| TDC threshold jitter, CKREF edge jitter (fs rms) | 35, 41 | 60, 53 | 27, 32 |
| rj with the ring's white, flicker, TDC, CKREF noise alone (ps) | 1.09, 1.08, 0.90, 0.91 | 1.34, 1.35, 1.31, 1.32 | 1.29, 1.31, 1.37, 1.37 |

The ring's noise comes almost entirely from the flicker noise of bias_beta's NMOS mirror,
multiplied 14.2 times into the header and onto vr; the line devices' own share is under 1% at
1 MHz (notes/noise.md). For the same reason the zero-offset copy's 4.6 to 4.7 dB comes from its
larger sensitivity to vr, and its amplifiers alone upconvert less flicker than this ring's. The
tap buffers' own noise is in no estimate.

The flow bench (clean-clone CI run of 9e3de47) routes 17,593 cells in a 651.8 by 650.1 um core at 39.9%
utilisation. With the activity of 1,000 locked cycles from a gate-level simulation of the routed
netlist, the logic draws 22.0 mW at typical (switching 5.2 mW), which the power row, a figure of
the transistor deck alone, does not count.

`make logic-timing` on the logic of commit bc64247, unchanged since (yosys and OpenSTA, ideal
wires, 5% derate, its own constraints): worst setup slack +0.060 ns at sky130_fd_sc_hd__ss_100C_1v60 and +0.923 ns
at ff_n40C_1v95, worst hold slack +0.648 and +0.195 ns.

The crossings of the specification's ranges were run once on this extracted ring (`make
crossings`, outside CI, circuits of commit df815ed; `notes/crossings.md`). With high passives
and cold the coarse overlap is negative (-0.747% at ss, -40 C, 1.71 V and -0.302% at ff, -40 C,
1.89 V), the medium step error is 34 to 36% and the tracking step error 14 to 16%, and with low
passives at ss the header leaves saturation (-0.049 V); each is on `signoff/pending`.

## Sign-off

The project's sign-off is the `signoff` command (installed on the machine; `signoff help`), a
tool that the project needs. It
runs the benches at the three corners of `signoff/kusari.limits.toml` and holds each figure to
the specification. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands on the pending list,
`signoff/pending`, which holds every row, part and fault not yet met or built, each with its
reason. The project is not signed off.

## Two commands

On a fresh machine with the EDA tools, the SKY130 kit (`PDK_ROOT`) and `signoff`:

    make lock-tt            # the main job: settling run and ten transistor cycles of lock at tt
    make -j"$(nproc)" test  # the project's own tests (measurement tools, logic, model, benches' measurements)

`make lock-tt` runs the settle and loop benches at tt through `signoff sim` and ends with `LOCK
SHOWN` and exit 0 when signoff reports both lock_tt and settle_tt met, or `LOCK NOT SHOWN` and
exit 1. The loop bench runs its block fit beside the transistor deck, so the target takes about
25 minutes on three cores. signoff's own lines above the verdict also show the loop bench's
comparison with the model (model_agreement and model_moved_share).

Both build the GDS of ring_active from its script first (`make layout`). CI runs `bash .ci/run`:
it installs the Debian packages it uses, runs `make build`, then `make -j"$(nproc)" test`, `make
logic-timing` (which fails CI on a negative slack), `make flow-route` (the routed logic, on four
threads, which the flow bench then judges) and `signoff run -j` (one more than the cores) on
each configuration in `signoff/` side by side, prints their logs, the pending list, each bench run's minutes and their
sum, and the CPU minutes of every process it started.

## Logic

The logic runs in the CKREF domain (100 MHz). The sixteen TDC flops sample the taps on the rising
CKREF edge; their outputs are captured on the falling edge with no logic before the capture
flops, retimed on the next rising edge, decoded (a three-tap majority vote, then the 1-to-0
boundary) and unwrapped. The proportional term is selected from sixteen precomputed entries of
kp x e, so the tracking code carries the correction of a sample three reference cycles after its
sampling edge; the integral (ki x e in its own stage) lands one cycle later. A first-order
delta-sigma on the word's fraction dithers the tracking code every cycle. At the word's rails the
medium code hops by its measured step, registered on the same edge as the tracking code from the
moved word; at the medium code's rails the coarse code hops to the neighbouring band, landing on
the medium code and word that the calibrated spans give.

After reset the sequencer runs the cold start: bias wait, coarse band search by div_clk counts
over 256 cycles, medium search by TDC phase drift (repeated on the neighbouring coarse code when
the medium code ends within two of a rail), DCO-gain calibration, acquisition and lock. The
calibration steps the tracking word to 4 and 12 (two 128-cycle windows, each opened four cycles
after its step) and scales kp and ki by Kdco,nominal / Kdco; it then measures the medium step at
every code within five of the band code (128-cycle windows) and the spans to the neighbouring
coarse bands. A Kdco below 0.5 or above 3 times nominal, a negative one (a ring turning
backwards), or no lock within 2,000 cycles of acquisition restarts the ring through bias_en, at
most three times, and then sets cal_fail. With preset_start high at reset release the loop starts
from the preset codes with the reset gains (the transistor benches).

The sequencer's states read in STATUS[3:0]:

| code | state | what happens |
|---|---|---|
| 0 | RESET | in reset; after a restart, bias_en low for 20 cycles |
| 1 | BIAS_WAIT | bias_en high, 200 reference cycles for the ring and its supply |
| 2 | BAND_COARSE | coarse search by divider counts, loop open |
| 3 | BAND_MEDIUM | medium search by drift, loop open |
| 4 | CALIBRATE | Kdco, gains, medium steps and coarse spans, loop open |
| 5 | ACQUIRE | loop closed; lock when \|e\| <= 2 LSB for 128 cycles |
| 6 | LOCK | locked; loss (\|e\| > 6 LSB for 8 cycles, or a divider slip) goes back to ACQUIRE |
| 7 | MONITOR | loop frozen, medium code offset by MON_OFFSET, 2^18 codes histogrammed, then codes restored, phase cleared and ACQUIRE |
| 8 | FAIL | cal_fail set, loop open at the last codes; left by reset or a register restart |

The register block has a synchronous port (reg_we, reg_addr[5:0], reg_wdata[17:0]); reg_rdata
holds the word at the address of the previous rising edge. Unused addresses and bits read 0.

| address | name | access | contents |
|---|---|---|---|
| 0x00 | CONTROL | rw | bit 0 restart (write 1), bit 1 monitor_start (write 1, acted on in LOCK), bit 2 dither_en (reset 1), bit 3 hop_en (reset 1); a write sets bits 2 and 3 as written |
| 0x01 | STATUS | ro | [3:0] state, bit 4 locked, bit 5 lock_lost, bit 6 cal_fail, bit 7 mon_done, [9:8] restarts used |
| 0x02 | CODES | ro | [2:0] coarse, [6:3] medium, [10:7] tracking |
| 0x03 | KDCO | ro | measured Kdco, TDC LSB a reference cycle per tracking LSB, Q2.16 (nominal 0.1024) |
| 0x04 | KP | rw | proportional gain, tracking LSB per half-LSB of error, Q0.18, reset 61,341 (0.234) |
| 0x05 | KI | rw | integral gain, same units, reset 188 |
| 0x06 | MON_OFFSET | rw | [3:0] signed medium-code offset of the monitor, reset +2 |
| 0x07 | MON_COUNT | ro | top 18 bits of the monitor's 19-bit edge count |
| 0x08 | SPAN_UP | rw | frequency distance from (coarse, medium 0) to (coarse + 1, medium 0), tracking LSB, Q9.8 |
| 0x09 | SPAN_DOWN | rw | the same from (coarse - 1, medium 0), Q9.8 |
| 0x10-0x1F | STEP_UP[m] | rw | medium step from m to m + 1, tracking LSB, Q4.8, reset 10.0; written by calibration |
| 0x20-0x2F | STEP_DOWN[m] | rw | medium step from m to m - 1, same format |
| 0x30-0x3F | MON_BIN[k] | ro | monitor histogram bin k, 18 bits, saturating |

## Loop model

The model (model/, C++) is event-driven on reference edges, div_clk edges and code changes. The
DCO phase integrates f(codes) from the tables that the fit at the corner measures on the
transistors (eight coarse codes, the medium and tracking banks, each code change arriving after
the measured bank-driver delay); the TDC compares the phase with the sixteen measured tap
thresholds at the measured sampling instant; the Verilated kusari_logic closes the loop. Its
lock, bandwidth, TIE, monitor and drift figures are noiseless. The random-jitter figure alone
runs it with seeded noise: the ring's white frequency noise as a period jitter a DCO cycle, its
flicker frequency noise as a sum of first-order filters, the TDC's threshold jitter on each flop's
sample and the CKREF edge jitter, each sized at the corner by the model bench's noise pieces. The
reference source itself is taken as noiseless. It takes about 4 us of CPU a reference cycle
(model bench at tt, extracted ring), against about 81 s a cycle for the transistor deck.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter
and phase noise are estimates. The model bench runs three pieces side by side
(`benches/model/run.sh`): the block fit, `benches/noise/ring_noise.py` and
`benches/noise/sampler_noise.py`. The ring piece reads the impulse sensitivity function of a line
node and of vr from small charge kicks in transients of the extracted ring with its loads (a short
form of twelve kicks in parallel runs), and the devices' thermal and flicker densities from
`.noise` on small decks held at sixteen bias points of the cycle. It joins them as in Hajimiri
and Lee, "A general theory of phase noise in electrical oscillators", for this ring and for a copy
with zero gate offset (the normal connection of Chen, "A Low Phase Noise Oscillator: Rotary
Traveling Wave Oscillator", section 4.4), which the bench holds itself. The sampler piece reads
the saff's input-referred noise over the tap's slope and ref_rx's edge jitter (with the 50 ohm
source) from `.noise`. `notes/noise.md` compares the short form with the full form of 32 kicks
(`make isf-full`). The tap buffers' own noise is in neither piece.

![phase noise by source](doc/phase_noise.png)

## Layout of ring_active

ring_active, the ring's amplifiers with their gate taps and the three banks, is the one drawn
block. `layout/ring_active.py` draws it with klayout.db from hand-placed shapes, and `make
layout` writes `build/layout/ring_active.gds` (never committed). The eight sections stand side
by side at a 32.3 um pitch. The medium and tracking banks are columns of one unit cell
(`circuits/bank_cell.sp`: a finger on each line, a switch and a pull-up from VDD) in three
mirrored rows: tracking (sections 0 and 4), medium bit 3, and medium bits 2 to 0. The cells of
one bit in one section share their node x. The coarse row holds seven coarse cells a section
(`coarse_cell` in `circuits/ring_section.sp`: a MIM pair, a switch, two pull-downs and two
resistors from the lines), with a row of their off-level resistors between it and the MIM units.
Line a runs on met1 and line b on met2 through the cells. The coils stay outside the cell as pi
models: a_k and b_k land on met3 straps, am_k and bm_k on met4 over each gate resistor's input.
vr, vdd and vss reach every section on met3 straps and met4 buses.

![ring_active](doc/ring_active_layout.png)

`make netlist` writes the netlist that every bench simulates: `signoff extract` runs Magic's
extraction (capacitance only) and matches it to the schematic, and `layout/merge_parallel.py`
writes each group of parallel MOS or MIM devices as one device with m, as LVS merges them, and
every poly resistor as its own device (ngspice ignores m on the kit's xhigh_po resistor), keeping
every wiring capacitor. Both configurations name it as the extracted ring_active. The figures below
come from `signoff run signoff/ring_active.toml --only drawn` on the layout of this design (work
tree), which passed DRC, LVS and extraction.

| figure | value |
|---|---|
| area | 16,471 um2 (258.9 x 63.6 um) |
| extracted devices | 3,096, simulated as 480 (LVS: 3,080 devices, 46 ports) |
| wiring capacitance, all nets | 2,136 fF |

The coils' Ls is 1.19 nH a section.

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
| `layout/` | the klayout.db script that draws ring_active, the parallel-device merge of its extraction with its tests, and the generator of its PNG |
| `benches/` | ngspice decks (dco, tdc, saff, startup, ring) and command benches (div, dco_tdc, settle, taps, model and loop from one fit script, logic, reset); the noise pieces of the model bench (`noise/`, with `noise.toml` to run them alone); `crossings.toml` |
| `flow/` | the logic through the kit's stock OpenROAD flow: the script, its settings, constraints and hooks, the lock-state activity bench for power, and the reading of its reports with its tests |
| `rtl/` | the logic in SystemVerilog, its d_cosim wrapper and its timing script (`rtl/timing/`) |
| `model/` | the event-driven C++ loop model around the Verilated logic, with its tests |
| `tools/` | C++ measurement tools (period and phase, TIE and duty cycle, spur by DFT, tap spacing) with their tests |
| `tests/` | the logic's unit tests and test patches, test inputs (`tests/cases/`, with the fit files that `scripts/gen_fits.sh` generated from the model bench at each corner), planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations (`kusari.toml` for the IP, `ring_active.toml` for the drawn block), the locked limits (a copy) and the pending list |
| `notes/` | design failures, crossings, the noise estimate's short and full forms |
| `doc/` | the datasheet (`doc/datasheet.md`), its plots with their generators (`doc/plots.py`, `doc/plot_phase_noise.py`), the design review table and the layout plot |
| `scripts/` | the d_cosim build script, the generators of the dco bench and of the logic bench's fit files, and small analysis scripts |

## Status

| stage | state | comment |
|---|---|---|
| specification | locked | `signoff/kusari.limits.toml`, a copy of the locked limits |
| schematic | second cut | every block of the analog top as hand-written transistors |
| layout | third cut | ring_active (amplifiers, gate taps, unit-cell MOS banks and coarse cells) drawn by `layout/ring_active.py`; the other blocks are schematics |
| extraction | done | Magic, capacitance only, through `signoff extract`, with parallel MOS and MIM devices merged (`make netlist`) |
| extracted simulation | done | every bench that holds the ring runs the extracted ring_active |
| DRC | clean | the kit's KLayout deck and Magic's full rules (`signoff run signoff/ring_active.toml`) |
| LVS | match | netgen, 3,080 devices and 46 ports |
| logic | second cut | pipelined datapath, sequencer, band search, DCO-gain calibration with every reachable medium step and the coarse spans, coarse hops, lock detection, monitor, register block; meets timing at the slowest and fastest hd libraries before placement (make logic-timing) |
| model | second cut | fitted at each corner by the model bench; seeded noise from the ISF and .noise for the random-jitter estimate |
| logic flow | routed | the kit's stock OpenROAD flow on sky130hd (`flow/route.sh` builds the routed design, once for the same inputs; `flow/run.sh`, bench flow, judges it): no routing or antenna violation, slack met at the slow and fast hd libraries; the flow's `make lvs` fails as installed and is left out |
| faults | four | div32's last stage clocked from the wrong stage (div_margin), the tracking bits wired in reverse order (dco_track_dnl), the calibration's Kdco bound check dropped (logic_bench), a section's gate resistors drawn from the downstream mid nodes (LVS, in ring_active.toml) |

What does not work or is open: an off coarse node falls about 0.05 V below ground in the
first ns after a turn-off; the coarse step follows the PDK's MIM corner (2.05, 2.39 and 1.68%
against 2.0 to 2.4%, with equal units), and with high passives and cold the coarse overlap is
negative and the medium and tracking step errors reach 36% and 16% (crossings); the tracking
step read 1 ns after a change is 70 to 91% of the settled one as read, through vr's move; the
medium ramps and the steps learned in lock are not built, and a drift from -40 to 125 C is held
over only 76 to 89 C; the medium carry's bits move at unequal times; the worst lane duty cycle
is 46.6% at ss, -40 C; at ss transistors with low
resistors and capacitors the header leaves saturation; the ring's phase noise (about -96 to -100
dBc/Hz at 1 MHz) is set by bias_beta's mirror noise into vr and misses its stretch row, as does
the flicker comparison; the random-jitter estimate meets its limit but not its 1.2 ps budget at
ss and ff; the routed logic's 22 mW is in no power row; CI takes longer than its 45 minutes.
Each is in `notes/design-failures.md` and, where it is not a row once met, on the pending list.
