# Kusari-Ring datasheet

## 1 Description

Kusari-Ring is an all-digital PLL IP on SKY130 that delivers sixteen clock phases at 3.2 GHz,
19.53 ps apart, to the receivers of a four-lane serial-link macro. It locks to a 100 MHz
reference (CKREF) with a divide ratio of 32, and it runs from 1.8 V ±5% between -40 and 125 °C.

The oscillator is a rotary traveling-wave ring of eight lumped sections closed with one
crossover. The cross-coupled inverter pair of every section takes its gates half a section
upstream of its drains (the gate offset). This favours the forward wave and keeps the
amplifier's delay, which upconverts flicker noise, out of the zero crossings. The coils are pi
models with a Q of 10 outside the drawn block, and a beta-multiplier sets the header current.

The ring is tuned by differential switched-capacitor banks: a three-bit MIM coarse bank and a
four-bit MOS medium bank in every section, and a four-bit MOS tracking bank in sections 0 and 4.
A higher code lowers the frequency on every bank. The sixteen taps are also the time-to-digital
converter. Sixteen sense-amplifier flops sample them on the CKREF edge, so one TDC LSB is T0/16
and the TDC gain is fixed by the ring. A TSPC divide-by-32 on tap 0 counts whole cycles.

The logic is synthesisable SystemVerilog in the CKREF domain. It holds the start-up sequencer,
the coarse and medium band search, the DCO-gain calibration that scales both loop gains, the
proportional-integral filter with first-order delta-sigma dither on the tracking code, medium
and coarse hops at the rails, lock detection, a tap-spacing monitor and the register block.

## 2 Block diagram

The analog macro (kusari_analog) and the logic (kusari_logic) are connected as shown below.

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

## 3 Ports

The analog macro has the following signals. Every signal is referred to VDD.

| signal | direction | description |
|---|---|---|
| REF_IN | in | 100 MHz reference, driven through 50 Ω |
| CKREF | out | output of ref_rx, clocks the TDC and the logic |
| PH0..PH15 | out | lane phases in rotation order, tap k = a_k for k < 8 and b_(k-8) for k ≥ 8 |
| div_clk | out | output of div32, about 100 MHz, to the logic's cycle counter |
| tdc_q0..tdc_q15 | out | TDC flops, q[k] = 1 when tap k was high at the CKREF edge |
| c0..c2 | in | coarse code |
| m0..m3 | in | medium code |
| t0..t3 | in | tracking code |
| en | in | bias enable, low stops the ring |
| VDD, VSS | supply | 1.8 V ±5% |

The logic has the following ports. All of them are synchronous to clk (CKREF) except rst_n and
div_clk.

| port | direction | width | description |
|---|---|---|---|
| clk | in | 1 | CKREF from ref_rx |
| rst_n | in | 1 | asynchronous reset, active low, synchronised inside |
| tdc_q | in | 16 | TDC flop outputs in tap order |
| div_clk | in | 1 | div32 output, asynchronous to clk |
| preset_start | in | 1 | high at reset release: start from the preset codes with the reset gains |
| preset_coarse | in | 3 | preset coarse code |
| preset_medium | in | 4 | preset medium code |
| preset_track_word | in | 24 | preset tracking word, integer 0 to 15 in [23:20], fraction in [19:0] |
| target | in | 4 | TDC code of the lock point |
| reg_we | in | 1 | register write enable |
| reg_addr | in | 6 | register address |
| reg_wdata | in | 18 | register write data |
| reg_rdata | out | 18 | word at the reg_addr of the previous rising edge |
| coarse_code | out | 3 | to c0..c2 |
| medium_code | out | 4 | to m0..m3 |
| track_code | out | 4 | to t0..t3, dithered every cycle while dither_en is set |
| bias_en | out | 1 | to en, low stops the ring |
| locked | out | 1 | sequencer in LOCK |
| lock_lost | out | 1 | sticky until the next acquisition |
| cal_fail | out | 1 | sticky until reset or a register restart |
| code | out | 4 | decoded TDC code, registered |
| e | out | 12 | phase error 2 × (phase - target) + 1 in half LSB, signed |
| slip | out | 1 | divider count of a 64-cycle window off by 2 or more, held until the next window ends |
| div_window_sum | out | 10 | div_clk edges in the last complete 64-cycle window (64 in lock) |
| seq_state | out | 4 | sequencer state, as in STATUS[3:0] |
| band_busy | out | 1 | band search running |
| cal_busy | out | 1 | calibration running |
| mon_active | out | 1 | monitor running, loop frozen and dither off |

## 4 Registers

The register port is synchronous. A write takes effect on the rising edge with reg_we high, and
reg_rdata holds the word at the address of the previous rising edge. Unused addresses (0x0A to
0x0F) and unused bits read 0. Where calibration and a register write reach the same register in
one cycle, the calibration result is kept.

| address | name | access | bits | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | rw | [3:0] | 0xC | bit 0 restart and bit 1 monitor_start act when written 1 and read 0, bit 2 dither_en, bit 3 hop_en (every write sets bits 2 and 3 as written) |
| 0x01 | STATUS | ro | [9:0] | 0 | [3:0] state, bit 4 locked, bit 5 lock_lost, bit 6 cal_fail, bit 7 mon_done (cleared by a write of monitor_start), [9:8] restarts used |
| 0x02 | CODES | ro | [10:0] | 0 | [2:0] coarse, [6:3] medium, [10:7] tracking |
| 0x03 | KDCO | ro | [17:0] | 0 | measured Kdco in TDC LSB a reference cycle per tracking LSB, Q2.16 (nominal 0.1024) |
| 0x04 | KP | rw | [17:0] | 61,341 | proportional gain in tracking LSB per half LSB of e, Q0.18 (0.234), written by calibration |
| 0x05 | KI | rw | [17:0] | 188 | integral gain in the same units, written by calibration, used up to 4,095 |
| 0x06 | MON_OFFSET | rw | [3:0] | 2 | signed medium-code offset applied while the monitor runs |
| 0x07 | MON_COUNT | ro | [17:0] | 0 | upper 18 bits of the monitor's 19-bit count of codes taken |
| 0x08 | SPAN_UP | rw | [16:0] | 25,600 | distance from (coarse, medium 0) to (coarse + 1, medium 0) in tracking LSB, Q9.8 (100.0), written by calibration |
| 0x09 | SPAN_DOWN | rw | [16:0] | 25,600 | distance from (coarse - 1, medium 0) to (coarse, medium 0), same format |
| 0x10 to 0x1F | STEP_UP[m] | rw | [11:0] | 2,560 | medium step from m to m + 1 in tracking LSB, Q4.8 (10.0), written by calibration |
| 0x20 to 0x2F | STEP_DOWN[m] | rw | [11:0] | 2,560 | medium step from m to m - 1, same format |
| 0x30 to 0x3F | MON_BIN[k] | ro | [17:0] | 0 | monitor histogram bin of TDC code k, saturating |

The sequencer reports its state in STATUS[3:0] with the codes below.

| code | state | action |
|---|---|---|
| 0 | RESET | in reset, and after a restart bias_en is held low for 20 cycles |
| 1 | BIAS_WAIT | bias_en high for 200 reference cycles |
| 2 | BAND_COARSE | coarse search by divider counts over 256 cycles, loop open |
| 3 | BAND_MEDIUM | medium search by TDC phase drift, loop open |
| 4 | CALIBRATE | Kdco, gains, medium steps and coarse spans, loop open |
| 5 | ACQUIRE | loop closed, lock declared when \|e\| ≤ 2 LSB for 128 cycles |
| 6 | LOCK | loss of lock (\|e\| > 6 LSB for 8 cycles, or a divider slip) returns to ACQUIRE |
| 7 | MONITOR | loop frozen, medium code offset by MON_OFFSET, 2^18 codes histogrammed, then codes restored, phase cleared and ACQUIRE |
| 8 | FAIL | cal_fail set, loop open at the last codes, left by reset or a register restart |

A Kdco below 0.5 or above 3 times nominal, a negative Kdco (a ring running backwards), or no
lock within 2,000 cycles of acquisition restarts the ring through bias_en. After three restarts
the sequencer enters FAIL.

## 5 Operating conditions

The IP is specified over the conditions below.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.71 | 1.80 | 1.89 | V |
| temperature | -40 | 27 | 125 | °C |
| reference frequency (REF_IN) | | 100 | | MHz |
| reference source impedance | | 50 | | Ω |
| divide ratio | | 32 | | |
| output frequency | | 3.2 | | GHz |
| load on each lane phase | | four 10 fF inputs and 20 fF of wire | | |

Results are given at three corners. The PDK moves its resistors and capacitors together, high
with the slow transistors and low with the fast ones.

| corner | name | process | VDD (V) | temperature (°C) | resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt_27C_1v80 | tt | 1.80 | 27 | typical |
| ss | ss_125C_1v71 | ss | 1.71 | 125 | high |
| ff | ff_n40C_1v89 | ff | 1.89 | -40 | low |

## 6 Characteristics

The figures in this section are of the design before its medium and tracking banks were
rebuilt of one unit cell (binary banks, Ls 1.16 nH). The dco and model rows of the unit-cell
banks, from the runs named there, are in the README's results; the other rows have not been
rerun on them. The figures come from one `signoff run signoff/kusari.toml --only spec` on commit 7b7b27a in the
work tree (not a clean clone, and the faults stage was not run). It ended SIGNOFF OPEN with 26
of its 32 items passed, and the six that failed stand on the pending list. The ring rows come
from `signoff run signoff/ring_active.toml` on the same drawn block, which ended SIGNOFF PASS.
Every bench that holds the ring simulates the extracted ring_active (Magic, capacitance only),
with the other blocks as hand-written schematics (junction areas, estimated wire loads) and the
coils as pi models. Model figures come from the C++ loop model fitted in the same run to the
extracted ring at each corner.

The model's figures are noiseless. Random jitter and phase noise are not estimated yet, and no
figure below is random jitter.

The table holds every row of the specification with its limit and its figure at each corner.
Each figure is in the unit of its limit. An empty cell is a corner at which the row is not run.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest DCO frequency (dco_low) | ≤ 3.12 GHz | 2.812 | 2.705 | 2.916 | dco bench, extracted ring |
| highest DCO frequency (dco_high) | ≥ 3.28 GHz | 3.562 | 3.498 | 3.600 | dco bench, extracted ring |
| coarse band overlap (dco_coarse_overlap) | ≥ 0 % | 1.874 | 1.203 | 2.115 | dco bench, extracted ring |
| medium band overlap (dco_medium_overlap) | ≥ 0 % | 0.251 | 0.226 | 0.275 | dco bench, extracted ring |
| header margin, Vds - Vdsat (header_margin, project row) | ≥ 0.1 V | 0.370 | 0.173 | 0.542 | dco bench, extracted ring |
| off bank node above the supply (dco_bank_excursion, project row) | ≤ 0 V | 0 | 0 | 0 | dco bench, extracted ring |
| ring's lowest and highest frequency (ring_low, ring_high) | ≤ 3.12, ≥ 3.28 GHz | 2.799, 3.572 | 2.687, 3.504 | 2.904, 3.615 | ring bench, extracted ring with tap loads (ring_active.toml) |
| reference spur, worst of 16 lanes (ref_spur) | ≤ -42 dBc | -73.6 | -73.9 | -76.2 | dco_tdc bench, extracted ring |
| divide-by-32 up to (div_margin) | ≥ 3.77 GHz | ≥ 6.0 (top of sweep) | 4.8 | ≥ 6.0 (top of sweep) | div bench, extracted ring as its source |
| worst tap-spacing error, ten mismatch samples (tap_spacing) | ≤ 3.0 ps | | 2.371 | | taps bench, extracted ring, schematic buffers |
| start-up, worse of 20 and 500 ns ramps (startup) | ≤ 1000 ns | 21.3 | 25.4 | 13.6 | startup bench, extracted ring |
| TDC missing codes (tdc_missing) | 0 | 0 | 0 | 0 | tdc bench, extracted ring |
| TDC DNL (tdc_dnl) | ≤ 0.5 LSB | 0.163 | 0.206 | 0.220 | tdc bench, extracted ring |
| bad cycles of ten on transistors (lock_tt, lock_corners) | 0 | 0 | 0 | 0 | loop bench, whole transistor deck with the extracted ring, logic in d_cosim |
| power in the ten cycles (power) | ≤ 60 mW | 37.5 | | | loop bench |
| settling, largest error in the last 50 cycles (settle_tt, settle_corners) | ≤ 1 LSB | 0.5 | 0.5 | 0.5 | settle bench, behavioural oscillator fitted to the extracted ring |
| model against transistors, largest phase difference as a share of the 5 LSB step (model_agreement) | ≤ 20 % | 5.70 | 5.65 | 3.93 | loop bench, model from the same start |
| model against transistors, phase moved in the ten cycles (model_moved_share, project row) | ≤ 20 % | 10.74 | 1.04 | 5.47 | loop bench |
| cold start, reset to lock (cold_start) | ≤ 50 us | 36.9 | 36.0 | 31.0 | model fitted to the extracted ring |
| loop bandwidth after calibration, 4 LSB modulation (loop_bw) | 0.7 to 1.3 MHz | 1.017 | 1.058 | 1.062 | model |
| jitter-transfer peaking (peaking) | ≤ 1 dB | 0.04 | 0.09 | 0.10 | model |
| TIE p-p over 2,000 locked cycles through medium hops, noiseless (det_jitter) | ≤ 25 ps | 134.0 (missed) | 26.6 (missed) | 1423.2 (lock lost) | model |
| integrated random jitter, 10 kHz to 50 MHz (random_jitter) | ≤ 1.5 ps rms | not built | not built | not built | estimate from the ISF and .noise, not built |
| monitor's worst-spacing reading error (monitor) | ≤ 0.5 ps | 0.009 | 0.006 | 0.020 | model with the Verilated monitor |
| oscillator phase noise at 1 MHz (phase_noise_1mhz, stretch) | ≤ -115 dBc/Hz | not built | not built | not built | estimate from the ISF and .noise, not built |
| flicker phase noise at 100 kHz below the zero-offset ring (flicker_gain, stretch) | ≥ 6 dB | not built | not built | not built | estimate from the ISF and .noise, not built |
| logic bench, failed checks and cases (logic_bench, logic_cases) | 0, ≥ 8 | 0, 15 | | | logic bench, closed around the model with every corner's committed fit |
| reset, unknown outputs (reset_unknowns) | 0 | 0 | | | reset test, Icarus |
| routing and antenna violations, setup and hold slack after the stock OpenROAD flow (flow_drc, flow_antenna, flow_setup, flow_hold) | 0, 0, ≥ 0 ns, ≥ 0 ns | not built | | | the logic's OpenROAD flow script is not built |

The deterministic-jitter row is missed at every corner. Most of the TIE comes at the medium hops
(11.0 ps between hops at tt, 9.8 ps at ss), and the suspected cause, not tried, is the medium
bank's bits, each still one device in its own width bin of the PDK's models. The random-jitter
and phase-noise rows wait for the ISF and .noise estimate, and until then the model's noise
hooks are at zero. The four flow rows wait for the logic's OpenROAD flow script. Before
placement the logic meets timing (`make logic-timing` on the logic of commit bc64247, unchanged
since, with ideal wires and a 5% derate): worst setup slack is +0.060 ns at
sky130_fd_sc_hd__ss_100C_1v60 and +0.923 ns at ff_n40C_1v95, and worst hold slack is +0.648 and
+0.195 ns.

The same run gives the further figures below.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| centre code (coarse 4, medium 8, tracking 8) | 3.060 GHz | 2.960 GHz | 3.146 GHz | dco bench, extracted ring |
| coarse, medium and tracking step | 2.93, 0.320, 0.0404 % | | | dco bench, extracted ring |
| supply pushing | -114 MHz/V | -93 MHz/V | -128 MHz/V | dco bench, extracted ring |
| ring and bias power | 8.4 mW | | | dco bench, extracted ring |
| loop bandwidth at 2 LSB of modulation | 0.74 MHz | 1.17 MHz | 0.99 MHz | model |
| temperature drift held, of -40 to 125 °C | 66 °C | 24 °C | 37 °C | model |
| tap-spacing error at the lanes, ten samples | | 1.115 to 2.371 ps | | taps bench |
| tap-spacing error at the bare taps, ten samples | | 0.467 to 0.601 ps | | taps bench |
| lane duty cycle, ten samples | | 49.67 to 51.57 % | | taps bench, at 2.948 to 2.969 GHz |

The tuning curves below are the tables of the model bench's fit at each corner. The coarse panel
holds the eight coarse codes at medium 8 and tracking 8. The medium panel holds the sixteen
medium codes at the coarse code that the fit chose nearest 3.2 GHz, and the tracking panel the
measured tracking codes at that coarse code and medium 8, drawn as the change from tracking code
0. Note that the ss table rises by 13.6 MHz from medium 11 to 12, where bit 2 of the medium bank
replaces bits 0 and 1. The same step is 4.6 MHz at tt, against 18.2 and 10.5 MHz for the steps
on either side.

![Tuning curves](tuning_curves.png)

*Tuning curves: model bench fit files of the extracted ring, signoff run --only spec of 7b7b27a.*

The lock transient is a cold start of the model at tt over 4,000 reference cycles (`kr_model
--fit build/signoff/kusari/spec/model/tt_27C_1v80/model.fit trace --cycles 4000`). The lower
panel shows the logic's error e/2 in TDC LSB, which is pinned at the clip while the loop is
open. The lock flag rises at 36.94 us, and the error then keeps settling toward ±0.5 LSB.

![Lock transient](lock_transient.png)

*Lock transient: model fitted to the extracted ring at tt, noiseless.*

Both plots are written by `doc/plots.py` from a spec run's folder and the model binary. The
phase-noise-by-source plot is not built, because the noise estimate that it would show is not
built.

## 7 Layout

ring_active contains the ring's amplifiers with their gate taps and the three banks, and it is
the one drawn block. It is drawn by `layout/ring_active.py` with klayout.db, and `make layout`
writes its GDS. The eight sections are placed side by side at a 38.1 um pitch, each with six
rows of devices under one row of MIM units. The tracking bank's bit n is 2^n fingers of one 0.42
um unit, with bit 3 in a row of its own. Caps on line a are placed at the left of each row and
caps on b at the right, so the two lines never share a channel. The coils stay outside the cell
as pi models. a_k and b_k land on met3 straps, am_k and bm_k on met4 over the input of each gate
resistor, and vr and vss reach every section on met3 straps and met4 buses under the rows. The
other blocks are schematics.

![ring_active](ring_active_layout.png)

The drawn block of commit 7b7b27a gives the figures below (`signoff run
signoff/ring_active.toml`, Magic extraction, capacitance only). DRC is clean with the PDK's
KLayout deck and Magic's full rules, and LVS matches in netgen.

| figure | value |
|---|---|
| area | 24,370 um² (305.6 × 79.7 um) |
| extracted devices | 614 (LVS: 501 after parallel devices merge, 45 ports) |
| wiring capacitance, all nets | 2,517.1 fF |
| wire on a, plain and tracking sections | 26.6 and 36.2 fF |
| wire on b, plain and tracking sections | 37.3 and 51.9 fF |
| wire on am_k and bm_k | 2.6 fF |

The extracted ring first ran 6.7% slower than its schematic at the centre code, and its tuning
span shrank from 20.1% to 15.7% (dco bench at tt). The fixed MIM capacitor across the lines was
removed and the coils' inductance raised from 0.8 to 1.16 nH a section, which centres the bands
between the top of the slow corner and the bottom of the fast one.

## 8 Open items

The IP is not signed off. The items below are open, and each row or part not yet met or built
stands in `signoff/pending` with its reason.

- The deterministic jitter through medium hops misses at every corner (134.0 ps at tt, 26.6 ps at ss, lock lost at ff), and medium bits built from 2^n one-micron fingers are not tried.
- Random jitter, oscillator phase noise and the flicker comparison are not estimated, because the ISF from charge kicks and the .noise runs at the cycle's bias points are not built.
- The logic's OpenROAD flow script is not built, so the routed logic has no DRC, antenna or slack figures.
- Only ring_active is drawn, and the other blocks are simulated as schematics with estimated wire loads.
- A tracking step overshoots its settled value by 12 to 50% and settles over about 5 ns, and the medium bank nodes of a four- or eight-unit bit take over 2 ns.
- The model's bandwidth at 2 LSB of modulation differs from the 4 LSB figure by 27.2% at tt, 10.6% at ss and 6.9% at ff, against the 10% that shows a linear regime.
- The medium carry from 7 to 8 shortens two ring periods by about 4 ps (schematic ring at tt, not rerun on the extracted ring).
- A temperature drift from -40 to 125 °C is held over only 24 to 66 °C in the model's drift run, and the logic bench's drift cases (held 103.6 to 150.7 °C) are listed misses.
- Supply pushing is -93 to -128 MHz/V.
- The worst lane duty cycle is 46.2% at ss, -40 °C and 1.71 V (schematic), and a low-Vt lane driver is not run at the corners.
- At ss transistors with low resistors and capacitors the header leaves saturation (margin -0.037 V) and an off bank node rises 0.065 V above the supply (schematic).
- An off coarse bank node sits below ground for some nanoseconds after its bit turns off, and a wider coarse pull-up is not tried.
- Two dropped divider edges read as a window count of 63 with no slip flagged at 23 of 64 window phases.
- The crossings of the specification's ranges were run on the schematic ring only and are not rerun on the extracted ring.
- CI takes longer than its 45 minutes (87 minutes on 8 cores for the clean-clone run of 9629a04).
