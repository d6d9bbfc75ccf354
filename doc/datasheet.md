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

The figures come from the benches of `signoff/kusari.toml` run on the circuits of commit
df815ed at each corner: the model bench by `scripts/gen_fits.sh`, the logic bench on the fits
that those runs wrote (commit 5964d0c), and every other bench in one `signoff sim` run. The ring
rows come from `signoff sim signoff/ring_active.toml ring` on the same circuits. The flow's
figures come from the clean-clone CI run of commit 9e3de47; the logic has not changed since.
Every bench that holds the ring simulates the extracted ring_active (Magic, capacitance only,
parallel MOS and MIM devices merged, every poly resistor apart), with the other blocks as
hand-written schematics (junction areas, estimated wire loads) and the coils as pi models. Model
figures come from the C++ loop model fitted in the model bench's runs to the extracted ring at
each corner.

The model's figures are noiseless except random jitter. Random jitter and phase noise are
estimates from the ring's impulse sensitivity function (charge kicks in transients) and .noise at
the cycle's bias points, fed to the model with the saff's and ref_rx's noise. The reference
source is taken as noiseless, and the tap buffers' own noise is not included.

The table holds every row of the specification with its limit and its figure at each corner.
Each figure is in the unit of its limit. An empty cell is a corner at which the row is not run.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| lowest DCO frequency (dco_low) | ≤ 3.12 GHz | 2.900 | 2.790 | 3.000 | dco bench, extracted ring |
| highest DCO frequency (dco_high) | ≥ 3.28 GHz | 3.413 | 3.364 | 3.444 | dco bench, extracted ring |
| coarse band overlap (dco_coarse_overlap) | ≥ 0 % | 0.579 | 0.463 | 0.838 | dco bench, extracted ring |
| medium band overlap (dco_medium_overlap) | ≥ 0 % | 0.072 | 0.075 | 0.074 | dco bench, extracted ring |
| tracking step (dco_track_step, project row) | ≤ 0.025 % | 0.0174 | 0.0181 | 0.0172 | dco bench, extracted ring |
| medium step over tracking step (dco_medium_ratio, project row) | 9 to 11 | 10.23 | 10.37 | 10.08 | dco bench, extracted ring |
| largest tracking step error, codes at a common vr (dco_track_dnl, project row) | ≤ 5 % | 1.89 | 2.41 | 3.73 | dco bench, extracted ring |
| largest medium step error (dco_medium_dnl, project row) | ≤ 20 % | 8.74 | 5.73 | 10.86 | dco bench, extracted ring |
| header margin, Vds - Vdsat (header_margin, project row) | ≥ 0.1 V | 0.359 | 0.159 | 0.533 | dco bench, extracted ring |
| bank node above the supply or below ground (dco_bank_excursion, project row) | ≤ 0 V | 0.053 (missed) | 0.051 (missed) | 0.051 (missed) | dco bench, extracted ring |
| ring's lowest and highest frequency (ring_low, ring_high) | ≤ 3.12, ≥ 3.28 GHz | 2.894, 3.425 | 2.785, 3.372 | 2.993, 3.457 | ring bench, extracted ring with tap loads (ring_active.toml) |
| reference spur (ref_spur) | ≤ -42 dBc | -73.2 | -74.2 | -83.0 | dco_tdc bench, extracted ring, ideal VDD |
| divide-by-32 up to (div_margin) | ≥ 3.77 GHz | ≥ 6.0 (top of sweep) | 4.8 | ≥ 6.0 (top of sweep) | div bench, extracted ring as its source, smp0 without the TDC's 10 fF wire estimate |
| worst tap-spacing error, ten mismatch samples (tap_spacing) | ≤ 3.0 ps | | 2.274 | | taps bench, extracted ring, schematic buffers |
| start-up, worse of 20 and 500 ns ramps (startup) | ≤ 1000 ns | 22.3 | 25.6 | 13.9 | startup bench, extracted ring |
| TDC missing codes (tdc_missing) | 0 | 0 | 0 | 0 | tdc bench, extracted ring |
| TDC DNL (tdc_dnl) | ≤ 0.5 LSB | 0.257 | 0.203 | 0.192 | tdc bench, extracted ring |
| bad cycles of ten on transistors (lock_tt, lock_corners) | 0 | 0 | 0 | 0 | loop bench, whole transistor deck with the extracted ring, logic in d_cosim |
| power in the ten cycles (power) | ≤ 60 mW | 37.3 | | | loop bench |
| settling, largest error in the last 50 cycles (settle_tt, settle_corners) | ≤ 1 LSB | 0.5 | 0.5 | 0.5 | settle bench, behavioural oscillator fitted to the extracted ring |
| model against transistors, largest phase difference as a share of the 5 LSB step (model_agreement) | ≤ 20 % | 5.18 | 1.92 | 4.55 | loop bench, model from the same start |
| model against transistors, phase moved in the ten cycles (model_moved_share, project row) | ≤ 20 % | 17.04 | 2.93 | 15.93 | loop bench |
| cold start, reset to lock (cold_start) | ≤ 50 us | 40.9 | 39.7 | 35.1 | model fitted to the extracted ring |
| loop bandwidth after calibration, 4 LSB modulation (loop_bw) | 0.7 to 1.3 MHz | 1.013 | 1.006 | 0.965 | model |
| jitter-transfer peaking (peaking) | ≤ 1 dB | 0.06 | 0.09 | 0.08 | model |
| TIE p-p over 2,000 locked cycles through medium hops driven by a temperature ramp, noiseless (det_jitter) | ≤ 25 ps | 7.70 | 7.98 | 7.32 | model |
| integrated random jitter, 10 kHz to 50 MHz (random_jitter) | ≤ 1.5 ps rms | 1.18 | 1.37 | 1.37 | estimate: model with noise from the ISF and .noise (noiseless share 0.91, 1.33, 1.37) |
| monitor's worst-spacing reading error (monitor) | ≤ 0.5 ps | 0.005 | 0.004 | 0.004 | model with the Verilated monitor |
| oscillator phase noise at 1 MHz (phase_noise_1mhz, stretch) | ≤ -115 dBc/Hz | -97.6 (missed) | -100.1 (missed) | -96.1 (missed) | estimate from the ISF and .noise, model bench |
| flicker phase noise at 100 kHz below the zero-offset ring (flicker_gain, stretch) | ≥ 6 dB | 4.7 (missed) | 4.6 (missed) | 4.6 (missed) | estimate from the ISF and .noise, model bench |
| logic bench, failed checks and cases (logic_bench, logic_cases) | 0, ≥ 8 | 0, 15 | | | logic bench, closed around the model with every corner's committed fit |
| reset, unknown outputs (reset_unknowns) | 0 | 0 | | | reset test, Icarus |
| routing and antenna violations, setup and hold slack after the stock OpenROAD flow (flow_drc, flow_antenna, flow_setup, flow_hold) | 0, 0, ≥ 0 ns, ≥ 0 ns | 0, 0, +0.397, +0.136 | | | flow bench, sky130_fd_sc_hd ss_100C_1v60 and ff_n40C_1v95, 5% derate |

The div bench leaves out the TDC's 10 fF wire estimate on smp0 (Csmp0 in circuits/tdc.sp),
which the top level carries. With it div32 fails at 4.0 GHz at ss and at 6.0 GHz at tt (a
scratch deck outside the project's benches, not kept), so the top level's divider margin is
below the div_margin figures and is measured by no bench at any corner.

The deterministic-jitter run still drives its medium hops by a temperature ramp; the medium
moves as ramps are not built. A coarse node turned off sits below ground for some ns, and the
coarse step (2.05%, 2.39% and 1.68%) misses its 2.0 to 2.4% range at ff. The
ring's phase noise is set by bias_beta's mirror noise into vr and misses its stretch row, and
the random-jitter estimate exceeds its 1.2 ps budget at ss and ff while it meets the limit.
Before placement the logic meets timing (`make logic-timing` in the CI run of 9e3de47, logic unchanged
since commit bc64247, with ideal wires and a 5% derate): worst setup slack is +0.060 ns at
sky130_fd_sc_hd__ss_100C_1v60 and +0.923 ns at ff_n40C_1v95, and worst hold slack is +0.648 and
+0.195 ns.

The same runs give the further figures below.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| centre code (coarse 4, medium 8, tracking 8) | 3.087 GHz | 2.997 GHz | 3.165 GHz | dco bench, extracted ring |
| coarse, medium and tracking step | 2.05, 0.178, 0.0174 % | 2.39, 0.188, 0.0181 % | 1.68, 0.173, 0.0172 % | dco bench, extracted ring |
| supply pushing | -73 MHz/V | -58 MHz/V | -76 MHz/V | dco bench, extracted ring |
| ring and bias power | 8.4 mW | 8.4 mW | 8.7 mW | dco bench, extracted ring |
| loop bandwidth at 2 LSB of modulation | 0.92 MHz | 0.94 MHz | 0.96 MHz | model |
| temperature drift held, of -40 to 125 °C | 89 °C | 76 °C | 88 °C | model |
| tap-spacing error at the lanes, ten samples | | 1.317 to 2.274 ps | | taps bench |
| tap-spacing error at the bare taps, ten samples | | 0.212 to 0.328 ps | | taps bench |
| lane duty cycle, ten samples | | 49.06 to 51.38 % | | taps bench, at 2.987 to 3.010 GHz |

The tuning curves below are the tables of the model bench's fit at each corner. The coarse panel
holds the eight coarse codes at medium 8 and tracking 8. The medium panel holds the sixteen
medium codes at the coarse code that the fit chose nearest 3.2 GHz, and the tracking panel the
measured tracking codes at that coarse code and medium 8, drawn as the change from tracking code
0.

![Tuning curves](tuning_curves.png)

*Tuning curves: model bench fit files of the extracted ring, scripts/gen_fits.sh runs on the circuits of df815ed.*

The lock transient is a cold start of the model at tt over 5,000 reference cycles (`kr_model
--fit MODEL.FIT trace --cycles 5000`, with the model bench's fit at tt that
tests/cases/model/fit_tt_27C_1v80.txt holds). The lower panel shows the logic's error e/2 in TDC
LSB, which is pinned at the clip while the loop is open. The lock flag rises at 40.90 us, and the
error then keeps settling toward ±0.5 LSB.

![Lock transient](lock_transient.png)

*Lock transient: model fitted to the extracted ring at tt, noiseless.*

Both plots are written by `doc/plots.py` from a spec run's folder and the model binary. The
phase noise by source below is written by `doc/plot_phase_noise.py` from a ring_noise run at tt
(`make ring-noise-tt`, extracted ring, estimate).

![Phase noise by source](phase_noise.png)

## 7 Layout

ring_active contains the ring's amplifiers with their gate taps and the three banks, and it is
the one drawn block. It is drawn by `layout/ring_active.py` with klayout.db, and `make layout`
writes its GDS. The eight sections are placed side by side at a 32.3 um pitch. The medium and
tracking banks are columns of one unit cell (a finger on each line, a switch and a pull-up from
VDD) in three mirrored rows, and the coarse row holds seven coarse cells a section (a MIM pair,
a switch, two pull-downs and two resistors from the lines) with a row of their off-level
resistors under the MIM units. The coils stay outside the cell as pi models. a_k and b_k land on
met3 straps, am_k and bm_k on met4 over the input of each gate resistor, and vr, vdd and vss
reach every section on met3 straps and met4 buses. The other blocks are schematics.

![ring_active](ring_active_layout.png)

The drawn block of commit 4a2de34 gives the figures below (`signoff run
signoff/ring_active.toml --only drawn` in the work tree, Magic extraction, capacitance only).
DRC is clean with the PDK's KLayout deck and Magic's full rules, and LVS matches in netgen.

| figure | value |
|---|---|
| area | 16,471 um² (258.9 × 63.6 um) |
| extracted devices | 3,096, simulated as 480 after parallel MOS and MIM devices merge (LVS: 3,080 devices, 46 ports) |
| wiring capacitance, all nets | 2,136 fF |

The coils' inductance is 1.19 nH a section.

## 8 Open items

The IP is not signed off. The items below are open, and each row or part not yet met or built
stands in `signoff/pending` with its reason.

- The medium moves as ramps, the steps learned in lock and a coarse move that re-measures its span are not built, and a temperature drift from -40 to 125 °C is held over only 76 to 89 °C in the model's drift run.
- The ring's phase noise (-96 to -100 dBc/Hz at 1 MHz, estimate) comes from the flicker noise of bias_beta's NMOS mirror reaching vr, so it misses -115 dBc/Hz and the flicker comparison (4.6 to 4.7 dB) misses 6 dB. The random-jitter estimate meets 1.5 ps but not its 1.2 ps budget at ss and ff. The tap buffers' own noise is in no estimate.
- The routed logic draws 22.0 mW at typical (flow bench, lock-state activity), which no power row counts.
- Only ring_active is drawn, and the other blocks are simulated as schematics with estimated wire loads.
- An off coarse node sits 0.05 V below ground 3 ns after its bit turns off, and the coarse step spreads by 1.42 between ss and ff.
- A tracking step read 1 ns after its change is 70% (ff) to 91% (ss) of the settled step as read, through vr's move after the change; with the codes referred to a common vr it is within 2.9%.
- The medium carry's bits reach mid-rail at unequal times (1.45 to 2.72 ns, scratch run of bank_drv alone).
- The worst lane duty cycle is 46.6% at ss, -40 °C and 1.71 V (tdc bench, extracted ring, make crossings), and a low-Vt lane driver is not run at the corners.
- Two dropped divider edges read as a window count of 63 with no slip flagged at 23 of 64 window phases.
- At the crossings with high passives and -40 °C the coarse overlap is negative (-0.747% and -0.302%), the medium step error is 34 to 36% and the tracking step error 14 to 16%, and with low passives at ss the header leaves saturation (margin -0.049 V); the coarse step follows the PDK's MIM corner (1.59 to 2.65%).
- CI takes longer than its 45 minutes (101 minutes on 8 cores and 694 CPU minutes for the clean-clone run of e463c53).
