# Design failures

Each entry: what failed, its cause, its fix (or that it is still open). Newest last within a
block. Figures name the run that showed them.

## Ring (ring_section, ring, bias_beta) and the dco bench

- **Tracking devices at m = 0.** Setting the multiplier to 0 in the sections without the
  tracking bank stopped ngspice ("multiplier = 0 is not positive"); with `.if` it evaluated
  unused kit capacitor models ("Undefined parameter crdlm2"). Cause: the kit's models keep
  internal nodes that float at m = 0. Fix: the tracking devices carry `m = max(track, 1e-3)`, a
  near-nothing stand-in that still costs simulation time.
- **Standard-Vt amplifiers never started.** With vr about 1.55 V the inverters' trip point sat
  at 0.63 V with both devices near threshold (70 uA for the whole ring), too little gain to grow
  a kick (scratch runs at tt). Cause: Vtn + |Vtp| is close to the supply. Fix: the line
  inverters are nfet_01v8_lvt and pfet_01v8_lvt.
- **Common-mode mode near 24 GHz.** Standard-Vt inverters with a kick on one line locked into a
  mode with a0 = b0. Cause: a high-frequency mode of the lumped line fed by a one-sided kick.
  Fix: low-Vt amplifiers and a differential kick across tap 0.
- **Medium and tracking steps half of plan.** First cut gave 0.108% and 0.0081% steps and
  negative overlaps (-1.13% and -0.012%, dco bench at tt). Cause: a MOS gate capacitor conducts
  only over part of the swing. Fix: medium W 0.5 to 1.0 um, tracking L 0.2 to 0.55 um, coarse
  MIM 3.6 to 3.3 um.
- **dco bench printed nothing.** The crossing count `mean()*length()` came out 2.9999 against a
  limit of 3. Fix: `floor(x + 0.5)`.
- **dco bench too long.** 110 ns simulated took 15 min. Fix: windows of 0.8 ns to settle and
  1.0 ns to measure: 9 min at tt.
- **A 45 GHz mode at ss.** At ss_125C_1v71 the ring ran a few ns at its fundamental and then
  jumped into a mode at 45 to 46 GHz (dco bench, ngspice copy at ss). Cause, most likely: the
  0.4 nH half coils resonate with the small mid-node capacitance while the low-Vt inverters still
  have gain there. The bench first printed plausible figures from that mode; fix of the bench:
  any window outside 2.2 to 4.5 GHz suppresses every figure. Fix of the circuit: a kit poly
  resistor (res_high_po_5p73, l = 0.5, about 100 ohm at tt) in series with each inverter's gate,
  a low-pass near 18 GHz with the gate; at ss all 40 code windows then lie between 2.84 and
  3.51 GHz (dco bench at ss, scratch folder). A narrower 190 ohm resistor also stopped the mode
  but halved the start-up speed; narrower poly is ruled out by its contact resistance.
- **Centre frequency after the gate resistors.** Their delay (about 9 ps) lowered the centre
  code from 3.184 to 3.144 GHz at tt. Fix found, not yet taken: fixed MIM 6.05 to 5.65 um gives
  3.209 GHz (dco bench at tt); the committed ring keeps 6.05 um because the CI run that judged
  it used that size.
- **Medium overlap at ss (open).** -0.18% at ss_125C_1v71 (dco bench at ss, with the gate
  resistors and the 5.65 um MIM): the tracking step falls to 0.0157% at ss against 0.0268% at
  tt, so the tracking range no longer spans a medium step. With the committed 6.05 um MIM the
  dco bench at ss gives -0.099% (tracking step 0.0135%, largest medium step about 0.30%). Fix
  not taken yet: a tracking unit out of the narrow-width region, or a smaller medium unit.
- **A dco window with two crossings hides every figure.** A 1.0 ns window below 3 GHz may hold
  only two rising crossings, and the bench then prints nothing (seen at ss in a scratch run and
  again in the CI run, whose 40 logged code frequencies all lie between 2.79 and 3.41 GHz).
  Fix: windows of 1.5 ns (at least four crossings down to 2.7 GHz); the dco bench at ss then
  printed its figures (f_min 2.789, f_max 3.411 GHz, coarse overlap 0.69%, medium overlap
  -0.099%) in 12 minutes instead of 9.
- **Bias start-up from a supply ramp (open).** With the supply and `en` ramped from 0 in 2 ns,
  bias_beta's `vr` stayed at 0.07 to 0.12 V for 100 to 200 ns (settle fit deck at tt; a scratch
  deck with 120 ohm standing for the ring gave vr 0.12 V, pb 0.77 V, st 1.53 V): the start-up leg
  still injects and the loop sits in a low-current state. With a slower ramp and 240 ohm the
  header reached 1.40 V only 355 ns after the ramp. Benches that are not about power-up start
  from the operating point; the startup bench (not written) is where this must be fixed.

- **Tracking step at ss read as half of tt (a dco bench fault).** medium_overlap_pct -0.099% at
  ss_125C_1v71 with a tracking step of 0.0135% against 0.026% at tt. Cause: at ss the ring's
  start-up lasts until about 9 ns (vr falls from 1.567 to 1.542 V as the amplitude builds and the
  frequency dips by up to 11 MHz), and the bench measured tracking codes 0 and 15 at 5.8 to 9.6
  ns. Held 8 ns each after a 20 ns start, the committed tracking unit steps 0.0257% at ss and
  0.0255% at tt, and wider units (0.84 x 0.30 and 1.0 x 0.25 um) show the same ss/tt ratio when
  measured early, so the minimum-width unit was not at fault (scratch decks and dco runs at ss
  and tt). Fix: a 12 ns start-up window; with the old bias the dco bench at ss then gave +0.068%.
- **Bias drift spoiled the start in lock.** The loop bench at tt ended with bad_cycles 8: the
  logic raised the tracking code from 8 to 11 and 12 (the right way), yet the delay from CKREF
  to PH0 kept shrinking (moved_lsb -0.88). At a fixed code the DCO rose 0.06% between 12 and 47
  ns in the loop deck, and 0.04% between 7 and 112 ns in a scratch copy of the dco deck, while
  the header gate line pb crept from 0.5768 to 0.5805 V. Cause: pb carries the header's 7 pF of
  gate, and the 32 uA beta-multiplier core drives it through several kohm: a time constant of
  about 60 ns, kicked when the ring starts and vr falls by 15 mV. Pass 1 had measured the DCO
  over 12 to 22 ns, so the reference ran slow against the later DCO. Fix: eight core units (0.25
  mA a branch, the header now 25 times MP2; +0.9 mW). A first try with `m = 8` on the kit
  resistor left the resistor single (the kit's resistor ignores m): the header fell to 0.93 mA;
  R1 is now eight resistors in parallel (operating point at tt: vr and the header current as
  before, 0.5 mA more in the core).

- **Ghost tracking devices.** Six of eight sections carried the tracking bank at m = 0.001 (144
  stand-in FETs in the loop deck), which a drawn ring_active could never match in LVS. Fix: two
  hand-written cells, ring_section (no tracking bank, no t ports) and ring_section_track
  (sections 0 and 4); the section generator is gone.
- **Header in triode at ss.** Vds 0.169 V against Vdsat 0.278 V at ss_125C_1v71 (operating point
  with vr forced to 1.541 V, scratch): a 50 mV supply step moved vr by 33 mV. Cause: 200 header
  units at about 2 uA a square and 6.3 mA. Fix: mirror and header 6 and 3.4 times wider (680
  units) at 4.1 mA, Vdsat 0.09 to 0.15 V. Header margin (Vds - Vdsat) from the dco bench: 0.384 V
  at tt, 0.168 V at ss, 0.563 V at ff, 0.261 V at ss -40 C (runs r4_tt, r4_ss, r4_ff, r4_sc);
  vr now moves 0.13 V per volt of supply at tt (was 0.67, scratch dc with the ring as a fitted
  load). The ring and bias draw 8.4 mW at tt (was 12.6).
- **Bias core held in its low-current state at ss, -40 C.** The dco bench there printed no
  figures (st at 1.68 V, 10 mV across R1). Cause: the start-up leg ran from pb into n1 and, once
  n1 rose above pb, clamped the two together. Fix: the injector pulls pb to ground and the
  running core releases it, so it can only raise the current; 8 um injector and 35 fF from st to
  VDD so st rises with a fast ramp (a 2 um injector started the core 25 ns after a 20 ns ramp).
- **No start at ss without a kick (startup bench).** With no kick the ring grew from rounding
  error (1e-8 V at 40 ns, 3.3 times every 3 ns) under 100 ps steps, and tap 0 swung 1.7 mV 50
  ns after a 20 ns ramp (run st_ss, first try). Fix: one 6 fC differential kick across tap 0 once
  the bias is up, which launches both directions alike. The deck without it had started at
  29.45 ns at tt and 30.11 ns at ss, -40 C.
- **Step tolerance changed while paused was ignored** when `tran` ran from the control section
  (same step count for 0.5 and 7). Fix: `.tran` in the deck and `run`, so a changed option takes
  effect on `resume`.
- **Startup bench 23 to 26 minutes at ff.** The tight step tolerance (trtol 0.3) gave 112 steps
  a period once the ring ran, and at ff the ring starts on its own inside the 500 ns ramp, so
  about 195 ns of running ring are simulated before any figure is read. Fix: after the ramp the
  run goes in 2 ns chunks, the tolerance reset after each to aim at 64 steps a period, and each
  ramp stops once full amplitude is proven. 16.8 min at ff, 11.8 at tt, 8.8 at ss with the same
  start-up times (open: over the 15-minute budget at ff; the ring inside the ramp is the floor).
- **Settings made with `let` inside a run were lost.** A vector made while a run's plot is
  current is not seen by the next run, so the second ramp read the first ramp's proof time.
  Fix: the per-ramp settings live in the constant plot.
- **Coarse off-state above the supply.** An off coarse bit's nodes follow the line through the
  MIM, so with pull-ups to vr xc0 swung 0.80 to 2.03 V at ff_n40C_1v89: the pull-up's drain
  junction forward-biased and 2.03 V across three gate oxides. Fix: the pull-up's source goes to
  the line node itself, so the node's DC level sits inside the line's swing (0.28 to 1.12 V while
  a1 swings 0.15 to 1.14 V at tt, scratch probe_c). The dco bench's largest excursion above the
  supply in the settled windows is 0 V at every corner (row dco_bank_excursion).
- **Line-referenced pull-ups too slow for the MOS banks.** On the medium and tracking banks the
  same pull-up conducts only near the line's peaks, so a node left at 0 V by a turn-off took
  several ns to rise: medium step 7 to 8 of about 0.4% against 0.16% on average (dco bench at tt,
  run r2_tt). Fix: medium and tracking pull-ups back to vr, as low-Vt PMOS; their nodes see the
  line only through the gate overlap.
- **MOS banks collapse with the smaller swing.** With the 4.1 mA header (a1 swings 0.15 to
  1.11 V at tt) standard-Vt gate capacitors were inverted over less of the cycle: medium step
  0.164% and tracking step 0.0116% at tt, medium overlap -0.239% (run r2_tt); at ss, -40 C the
  tracking step fell to 0.0013% and both overlaps went negative (run r2_sc). Fix: low-Vt gate
  capacitors (nfet_01v8_lvt): medium overlap 0.165% at tt and 0.040% at ss, -40 C (runs r4).
- **Medium step 7 to 8 too large (open).** 8.37 MHz at tt and 8.50 MHz at ss_125C_1v71 against
  about 7 MHz for the others (runs r4_tt, r4_ss); building the medium bits of W = 1 um units did
  not cure it and cost range at ss, -40 C (overlaps 0.076% coarse and 0.040% medium there, run
  r4_sc, against 0.33% and 0.053% with one wide device a bit, run r3_sc). Cause not found.
- **Supply pushing larger, not smaller (open).** With the header saturated the dco bench reads
  -77 MHz/V at tt, -61 at ss and -94 at ff (runs r4); standard-Vt gate capacitors gave -12 MHz/V
  at tt (run r2_tt). A 50 mV step of both supplies at a fixed code (scratch push_both, tt) split
  about half through the tap buffers' supply and half through the ring, whose swing grows with
  vr so the low-Vt gate capacitors stay inverted longer. No row holds pushing.
- **Coarse nodes below ground after a turn-off (open).** The line-referenced pull-up is weak, so
  in the dco bench's windows 0.8 ns after a coarse change an off node is still below ground: a
  junction forward-biased by up to 0.48 V at tt, 0.44 V at ss, 0.50 V at ff and 0.56 V at ss,
  -40 C (runs r4). Settled, the nodes stay within the line's swing. A wider pull-up is the
  candidate fix, not tried.
- **A medium node above the supply at code edges (open).** Counting the bench's 50 ps code edges
  (through 1 kohm, faster than bank_drv's), a medium node rose 0.138 V above the supply at
  ss_125C_1v71 and 0.155 V at ff, 125 C, 1.71 V (runs r4_ss, r5_ffh).
- **The ring's frequency creeps after a code change.** The dco_tdc bench saw the ring rise 0.26%
  with a time constant near 12 ns after a change of coarse and medium code (run tt2, while every
  bank's pull-up still went to the line), and still about 50 ppm every 5.5 ns for 20 ns at ff on
  the final circuits (run ff8). Part of it is vr settling on its 18 pF as the ring's current
  changes with the code. The dco bench measures 0.8 ns after each change (open: its code
  frequencies can carry part of this creep); the dco_tdc bench waits until successive windows
  agree.
- **dco bench step error.** The same deck with a 3 ps largest step at tt (run r5_half_tt) read
  every window 0.057% to 0.227% higher than with 6 ps (centre code 3.1850 against 3.1816 GHz,
  overlaps 1.232% and 0.197% against 1.173% and 0.165%). Stated in the deck.
- **Centre code 0.57% low (open).** 3.1816 GHz at tt (run r4_tt). The fixed MIM stays at 6.05 um
  because ff keeps only 10 MHz on dco_low (f_min 3.1103 GHz, run r4_ff).

## Tap buffer, saff, tdc, ref_rx

- **saff reference too low.** A self-biased inverter of standard devices sat at 0.68 to 0.74 V.
  Cause: both devices in subthreshold, since Vtn + |Vtp| is about VDD. Fix: a low-Vt PMOS in the
  reference inverter: 0.90 V at 2.7 uA (tt).
- **saff hysteresis.** About 20 mV of decision memory with the NAND SR latch driven straight from
  the StrongARM outputs; at ff the saff bench read q = 1 on every edge. Cause: the NAND inputs'
  capacitance depends on the latch state. Fix: inverters on both outputs, then a NOR SR latch.
- **Tap-buffer delay sigma at ss.** 0.33 ps rising and 0.54 ps falling with a first stage of
  8/16 um at L = 0.18 (60 mismatch samples, ss). Cause: the lane driver NMOS and the loaded
  first-stage PMOS dominate, and at equal width sigma grows about as sqrt(L). Fix: minimum L,
  first stage 9/18 um, lane driver 6/12 um: 0.27 and 0.25 ps.
- **Lane edges too slow.** 91 ps rise at tt with a 3/6 um driver. Fix: 6/12 um, 47 ps.
- **ref_rx edge too slow.** 74 ps at tt with an 8/16 um last stage into about 180 fF. Fix:
  14/35 um, 37 ps, 0.095 mW.
- **tdc bench too slow.** Pulse-source taps with 30 ps edges doubled the run. Fix: sine sources.
- **TDC pattern duty cycle.** On the real ring at tt the flops read twelve ones and four zeros
  (loop bench, pass 1: 1111111000011111); the correlation decode then ties over a plateau and
  took the lowest code, so the code did not move by one for each sixteenth of a period. Fix: the
  decode's score carries a lowest bit set at the 1-to-0 boundary, so a plateau resolves to the
  falling boundary; tested with six to eleven ones at every rotation.

- **The 0.27 and 0.25 ps delay sigma above came from a 1.6 V pulse stimulus.** With the ring's
  own ss tap waveform through 20 ohm (30 mismatch samples, scratch tbm2_ss) the same buffer gives
  0.77 ps rising and 0.48 ps falling.
- **Tap buffer off the taps' mid-swing.** The first stage tripped at 0.833 V while the taps
  swing 0.143 to 1.136 V at tt and 0.281 to 1.141 V at ss with the 4.1 mA header (mid-swing
  0.64 and 0.71 V, div bench fits). A fixed trip (0.737 V tt, 0.754 V ss) gave lane duty 45.3%
  at tt and 48.6% at ss (runs div_tt1, div_ss1): mid-swing moves 70 mV from tt to ss, a trip
  about 20 mV. Fix: the tap reaches the first stage through a 290 fF MIM and a 30 kohm kit
  resistor from the first stage's output sets its input's mean at its own trip. Worst lane duty
  49.25% at tt, 50.28% at ss, 48.70% at ff (tdc bench runs tdc_*3).
- **Tap buffer delay sigma above budget at ss (open).** Self-biased buffer 0.60 ps rising and
  0.64 ps falling (30 samples, scratch tbm2_ss) against 0.35 ps; fixed-trip attempt 0.50 and
  0.38. Cause: the ring swings only about 0.82 V at ss, a slope of about 7 mV/ps at the trip, and
  the self-bias removes about 45% of the first stage's offset. Reaching 0.35 ps needs about three
  times the gate area.
- **Lane duty 46.2% at ss, -40 C (open).** The lane driver's standard PMOS trips near 0.75 V there
  against VDD/2 = 0.855 V (saff and tdc benches, runs saff_ssc3, tdc_ssc3). Candidate fix, not run
  at the corners: a low-Vt PMOS lane driver of about 11 um.
- **saff never resolved a low input at ss, -40 C.** The tdc bench there read 1 on all sixteen
  flops at every sample and then stopped on a division by zero (scratch run tdcx_cold). Cause:
  vref at 0.82 V, hardly above the standard NMOS threshold in the cold. Fix: low-Vt input pair
  and a weaker reference NMOS (L 6 um): vref 1.01 V at tt and 0.88 V cold, a low input decided in
  198 ps there. The bench now prints why it cannot form a figure and leaves it out.
- **tdc bench driven by ideal taps.** Sixteen 1.6 V sine sources stood for the ring, 1.65 times
  its ss swing. Fix: the transistor ring drives the bench, the reference period is set from the
  ring's own period and retuned between chunks of samples, and each sample's phase is read from
  tap 0's own crossings (DNL 0.198 LSB at tt, 0.314 LSB at ss, -40 C).
- **saff bench delays read negative.** The trig and targ searches both started at 25 ns
  (tapbuf_delay_ps -217, run saff_tt1). Fix: the second search starts at the first edge found.

## div32, div32_dummy, bank_drv and the div bench

- **Dummy mismatch.** Tied-off copies of the first flip-flop's clocked gates loaded their tap
  buffer about 1 ps more than div32 did, and div32's own load moved tap 0's edge by about 1 ps on
  alternate cycles. Cause: those gates sit in stacks with switching sources and drains, so their
  capacitance depends on state. Fix: a two-inverter input buffer in div32 and a dummy that
  copies it: within 45 fs at ss, no alternation; cost 0.1 mW, 70 ps of delay, f_max at ss from
  at least 6.0 to 5.4 GHz.
- **div bench too slow.** 0.1 GHz steps of 144 cycles: 8.5 min at tt. Fix: 0.2 GHz steps away
  from the 3.77 GHz bar, 136 cycles a step: 1.4 to 4.6 min.
- **Stray figures.** `meas` inside `.control` prints `name = value`, which the sign-off judges.
  Fix: each intermediate `meas` goes to /dev/null.
- **Tracking edges too slow and lopsided.** 3.4 to 4.2 ns with a 14.5 kohm resistor after a
  buf_1. Fix: buf_2, about 5 kohm and a 4x4 um MIM: 1.0 to 1.4 ns at tt.

- **div bench driven rail to rail.** Fix: each run fits tap 0 of the loaded ring at its corner
  (mean and five harmonics) and drives tap_buf with that waveform through about 20 ohm, swept in
  frequency. f_max at ss fell from 5.4 to 4.8 GHz with the self-biased tap buffer (run div_ss2).
- **Planted fault.** The last stage clocked from q3 in place of q4 (tests/faults) makes div32
  count 16: the div bench then prints f_max_ghz = 0 at tt and div_margin fails (copy of the
  tree, one `signoff sim` at tt).

- **The medium carry's bits move at unequal times (open).** Into the estimated gate loads (64 fF
  a bit-0 LSB to 510 fF at bit 3, plus 100 fF of wire), a carry from 7 to 8 takes bits 0, 1 and
  2 through mid-rail at 1.45, 1.57 and 1.81 ns and bit 3 at 2.72 ns, so the weighted code dips to
  4.7 on its way from 7 to 8 (scratch deck of bank_drv alone, tt). Resistors of 1.6, 1.1 and
  0.7 um length on bits 0 to 2 in place of 0.35 um brought the dip to 6.9 and the overshoot of
  the carry back from 8 to 7 from 8.75 to 8.12 (same scratch); not taken into bank_drv yet,
  because every medium wait of the fit and the benches would have to be read again.

## Logic

- **A port named `medium`** would not compile: it is a Verilog keyword (a charge strength).
  Fix: `coarse_code`, `medium_code`, `track_code`.
- **Decoder agreement count wrong.** A size cast widened 1-bit operands before the XNOR. Fix:
  zero-extension by concatenation (Verilator's WIDTHEXPAND warning found it).
- **First decoder took 15.5 ns at tt** (a serial chain of 16 compares). Fix: a balanced tree,
  5.8 ns at tt.
- **The half-cycle path was 5 to 9 times too slow.** From the falling-edge retiming to the
  rising-edge bank code: 23.7 ns at tt and 45.7 ns at ss_100C_1v60 against 5 ns. Cause: wide
  carry-ripple arithmetic after the decoder. Fix: the pipelined logic below.
- **vlnggen's output named ".so".** It names its product after the first `*.v` argument and the
  sources are `.sv`. Fix: build_cosim.sh removes old products and renames the result.
- **Icarus 13 `$isunknown` on a concatenation with a signed net** reported unknown bits where
  there were none. Fix: the tests check with an XOR reduction.
- **Registers stayed x under reset** when rst_n started at 0 (no falling edge at time zero). Fix:
  the benches drive rst_n from high to low after time zero; the loop deck does the same.

## Logic, pipelined (capture, decode, filter, sequencer)

- **Old decode not bubble-tolerant away from eight ones.** A correlation with eight-ones
  patterns failed 36, 19, 2, 14, 29 and 44 single-bubble cases at 5, 6, 7, 9, 10 and 11 ones
  (11 ones ending at tap 4, bubble on tap 1, read as 0). Fix: a three-tap majority vote, then
  the boundary search.
- **First error most of a period the wrong way.** First code 15 with target 0 gave e = +31.
  Fix: the first code is read against the target as a step of -8..7.
- **First rewrite of the filter missed timing by 5.3 ns at ss.** A rippled add costs about
  0.45 ns a bit at ss_100C_1v60, d's register drove about 100 loads through the table mux, and
  ABC leaves flop outputs unbuffered. Fix: one-hot table select with the dither added beside
  it, ki x e and the hop move as carry-save rows, the integral in two halves with a pending
  carry, d formed for every code before the code arrives.
- **ABC's ripple carries from three-input cells.** With `abc -D 9500` the integral's high half
  became a chain of six maj3 cells (5.4 ns at ss), which ABC's delay model reads 25% faster
  than STA. Fix: maj3, xor3 and xnor3 are kept out of the mapping (+0.19 ns at ss, was -1.67).
- **Reset fanout.** The synchronised reset (1,933 loads) came out of one flop, 62 ns of
  clock-to-output. Fix: the timing script buffers high-fanout nets with OpenROAD's
  repair_design (zero wire parasitics) before STA.
- **kdco_cal, band_search and the coarse-hop walk missed timing at ss** by 1.1 to 5.3 ns (wide
  differences, compares and their muxes in one cycle). Fix: sums accumulated in two parts with
  a late carry, operands inverted a cycle ahead, choices registered in states of their own,
  the divider's trial subtract over two cycles.
- **Monitor bin increment 0.18 ns short at ss** (16-way select of an 18-bit bin, saturation and
  add in one cycle). Fix: a one-hot hit register and an incrementer a bin.
- **Loss of lock taken from lock_lost.** lock_lost stays high until lock_det's enable falls, so
  LOCK fell back to ACQUIRE at every lock after the first loss. Fix: the loss is `locked`
  falling.
- **A backwards ring failed in the band search with no restart.** Fix: the band search fails
  only at its end bands or on counts, so a backwards ring reaches calibration and its restarts.
- **A dead TDC hung the cold start** (windows stalled on `valid`). Fix: every cycle is sampled
  and a held phase reads as zero drift.
- **Proportional table empty after a preset start.** The table's copy of kp reset to 0, so it
  was rebuilt over 17 cycles and a ten-cycle transistor run started in lock saw no correction
  (settle run: e at +5.5 LSB from cycle 5 to 24). Fix: the table resets filled for the reset kp.
- **A hop straight back read the wrong step.** At tt the 6 to 7 medium step is 12.9 tracking
  LSB, so a hop down from 7 landed the word at 13.9 and the filter hopped back two cycles
  later, reading STEP_UP[7] in place of STEP_UP[6]. Fix: hops held off for three cycles after
  one, and regs picks the neighbour's entry in the cycle the code changes.
- **Two dropped divider edges unflagged at 23 of 64 window phases (open, listed misses).** With
  the div_clk edge on the sampling edge each window reads its true sum +-1, so the one-edge
  tolerance at each window end can hide a second lost edge. A running deficit since the last
  slip would flag all 64 phases (scratch copy); not taken.
- **Testbench keywords.** `before`, `matches` and `medium` are SystemVerilog keywords, and
  Icarus reports the error several lines later. Renamed.
- **tb_monitor crashed vvp** instead of printing FAIL when a bin was wrong (Icarus 13, a string
  function returning `$sformatf` from a loop). Fix: one return at the end.

## Loop model, fit and logic bench

- **Tests first saw the reset gains.** The registers were written while the reset synchroniser
  still held regs. Fix: written from the third edge after release and read back.
- **Ramps sized for -50 ppm/C.** The fitted -111 to -264 ppm/C made the temperature ramps 3 to 5
  times too fast, so lock was lost from the ramp, not the hops. Fix: the ramp is set in
  frequency (5e-8 a cycle) and the temperature rate follows from tc.
- **The divider crept off the DCO** when a div_clk edge inside the synchroniser window was taken
  early and the divider's phase snapped to the boundary. Fix: the next boundary is counted,
  never derived.
- **The fit's coarse choice named the sweep index, not the code**, and the run paused again at
  once after the choice (the `stop when` stays set). Fix: a table by code; `delete all` before
  `resume`.
- **tc read 0.00 ppm/C at ss**: `.options temp` does not override the header's `.temp`. Fix: the
  second run includes the corner's header with its own `.temp`.
- **One sampling delay for both input directions left 2 to 3 wrong bits** (falling inputs sample
  about 9 ps later at tt). Fix: rising and falling inputs fitted apart.
- **Creep after large code jumps** made tracking 0 read 1 MHz high at tt. Fix: the tracking sweep
  is entered from medium 8 in the middle of the medium sweep, and large jumps get 6 ns.
- **A planted fault read as an error, not a failure.** With the tracking bits reversed the cold
  start never locked, the model exited 2 and the bench printed no lock time, so signoff found no
  row going from pass to fail (CI run of 81258ab, SIGNOFF FAIL on the faults item). Fix: a cold
  start that does not lock prints the run's length, 200 us, as a lower bound of the lock time
  and leaves out the figures that need lock.
- **The tracking bank is neither binary nor additive (open).** Bit weights 1, 1.96, 4.72 and 10.4
  tracking LSB at tt (1, 2.41, 6.04, 11.6 at ss), and bits 0 to 2 move the DCO 23% more with bit
  3 on. The fit file's separable model moves 15% less than the transistors at tracking code 11
  in the loop bench.
- **Medium 6 to 7 step 12.9 tracking LSB at tt, 16.4 at ss (open).** Larger than the tracking
  bank at ss, so a hop there loses lock in the model's drift run at ss.
- **A medium carry 7 to 8 shortens two ring periods (open).** About 300 ps against 304 ps at tt,
  13 ps of phase against the 9 ps a hop may cost. The medium bits' slow edges mended 8 to 7 only;
  bit 3's pull-ups and pull-down are the same width as bit 0's, so its nodes move eight times
  slower.

## Settling bench

- **Fit frequencies at one code differed by up to 1.4 MHz.** The flops' load on each smp node
  changes between sampling and precharge (about 0.9 ps at each CKREF edge), and tap 0's smp also
  carries div32's state-dependent load. Fix: measure on tap 4 with one shared slope and an
  intercept per segment between CKREF edges.
- **`resume` restarted the fit from t = 0** once the first `tran` had reached its stop time.
  Fix: the stop time lies beyond every stage and each stage pauses at a `stop`.
- **Settling run at about 6 s a reference cycle.** 32 tap edges a DCO period held the step near
  7 to 20 ps. Fix: the behavioural taps are parked outside the sampling windows; a 30-cycle run
  with free taps gave the same error sequence and the phase within 0.002 LSB.
- **Start error -7.5 and -10.5 LSB instead of about +5.** The TDC offset measured on the
  transistor smp does not carry over to the behavioural taps. Fix: a start run on the
  behavioural taps picks the target.
- **Cycles before the first valid code counted as settled** (e resets to +1 half-LSB). Fix: the
  first valid cycle is the first e other than +1.
- **wrdata columns misread** (a time and value pair per vector). Fix: `set wr_singlescale`.

- **The settle bench's transistor fit took 9.7 CPU minutes at tt** (418 s of it ngspice's
  analysis of 78.6 ns). Cause: the ring started from the operating point, polled every 5 ns for
  its swing, and searched the coarse and medium codes from the centre code. Fix: the ring starts
  from the running vr, the fit starts at the codes that an earlier search chose at that corner
  (a table in fit.py) and falls back to the search when they stand over 0.5% from 3.2 GHz or
  put the preset word outside 1 to 14, and every stage holds 10 periods after waits of 1.5 to
  3 ns. Settle bench at tt: 6.5 CPU minutes, 32.7 ns simulated, final_err_lsb 0.50 as before.
- **The first stage read 0.13% low** (settle, tt, codes 3 and 15). Cause: read 5 to 9 ns after
  the kick, the ring still follows the bias (3194.3 MHz 5 to 8 ns after it, 3196.2 MHz 22 to
  25 ns after). The same early reading put the preset word at 0.81. Fix: 10 ns of settling after
  the swing is seen.
- **An in-deck check of the preset word rejected good codes** (settle, tt). Cause: `meas`
  counted its periods across a CKREF edge, whose load step moves the smp edges by about 1 ps,
  and read T0 1.7 MHz low. Fix: fit.py decides (exit 4) and run.sh runs the fit again with the
  search.
- **Eight periods beside a CKREF edge left fewer than nine crossings** once the 450 ps round the
  edge were cut. Fix: 10 periods in every stage.
- **The shorter fit reads the TDC offset from one reference edge and the divider delay from two
  div32 edges** (settle, tt, against six and six before). The start code, the target and the
  divider delay agreed with the longer fit to 0.01 ps; noted, not mended.

- **The settle fit's centre-code window held too few periods at ss** ("no 10 periods of smp4",
  settle bench at ss on the ring with the coarse cells). Cause: a window was sized from 95% of the
  last stage's frequency, and the centre code after the first codes (coarse 2 to 4, two coarse
  steps of 2.4%) runs 4% slower. Fix: a stage that moves the coarse or medium code is sized at
  the lowest band (2.5 GHz), a tracking stage at 95% of the last one.
- **The settle fit's search ended at coarse 2, medium 0 at ss, 3.189 GHz at its top** (preset
  word -8.6, same bench). Cause: the one medium correction clamped at medium 0, where the next
  coarse band was needed. Fix: up to three corrections, each moving the coarse code by one and
  the medium code by the estimated medium steps of a coarse step when it runs past either end
  of the medium bank; the search then found coarse 1, medium 11 (3.2010 GHz) and the bench met
  settle_corners at ss.

## Loop bench

- **Ring never started in the loop deck.** Pass 1 at tt: PH0 flat, 0.4 mA from the supply. The
  start was an initial condition on one line node, which every line node shares at DC (the
  coils short them), and `en` rose after the operating point. Fix: `en` up from the operating
  point and an initial condition across tap 0 (a0 and b0 apart).
- **Timestep too small at 21 ps** with a0 and b0 held 0.4 V apart. Fix: 0.2 V apart.
- **Logic outputs at 0 during the warm-up.** Its reset is asynchronous and Verilated registers
  see no edge when rst_n starts low. Fix: rst_n falls at 0.5 ns.
- **A loop run stopped by its 30-minute limit.** Pass 1 (25 ns) takes about 13 minutes and pass
  2 (about 125 ns) about an hour at tt on one core: 1,400 kit transistors whose subcircuit
  expansion alone takes 80 s a pass. Fix: the bench's limit is 110 minutes and it runs first.

- **Corrections of the wrong sign at ss and tt (a bench fault).** The first CI run's loop bench
  at ss read e = +5.5 LSB while the tracking code fell from 8 to 3 and the phase moved 0.6 LSB a
  cycle the other way (bad_cycles = 8). Cause: the bench set the target five codes below a first
  code of 2, across the wrap (13); the logic starts its unwrapped phase at the first code and
  does not wrap phase - target, so it saw -10.5 LSB and corrected that, rightly. Fix: the target
  stays in the first code's 0..15 frame (five codes above it when the first code is below 5),
  with a test over all sixteen first codes.
- **Not started in lock at ff (CI run).** With the TDC quiet during the warm-up, the bench
  measured 3.2756 GHz; once CKREF ran, the DCO sped up to 3.2773 GHz at the same code (about
  0.03%, 1.3 tracking LSB of phase a cycle) while the logic raised the tracking code from 8 to 12
  (the right way), so the phase error still grew from 5.5 to 6.5 LSB and six cycles counted as
  corrections of the wrong sign. Cause: the flops' input load changes between sampling and
  precharge, and through the tap buffers' first stage it loads the ring; a warm-up with CKREF
  held low is not the load of lock. Fix: two warm-up reference pulses at the nominal period, and
  the DCO period measured over the last whole reference period before the first loop edge. That
  cause was wrong: at tt the clocked and quiet measures agree within 0.001% (3.14246 and 3.14248
  GHz), and the next tt run failed the same way; the frequency was still rising as the bias
  settled (see "Bias drift spoiled the start in lock" above).

- **The first judged cycle came before the logic acted (a bench fault).** With the faster bias
  the loop bench gave bad_cycles 0 at ss and 1 at tt (local clean-clone run of `.ci/run`): the
  one wrong cycle at tt was the interval from edge 2 to edge 3, where the delay moved -0.13 LSB
  with the tracking code still at its preset (8); from edge 3 on, the code rose to 11 and 12 and
  the delay grew by 0.19 to 0.38 LSB a cycle. Cause: the bench took edge 1 as the first sample
  the logic uses, but the reset synchroniser takes edges 0 and 1, so the first edge out of reset
  is edge 2 and the codes first move just after edge 3 (as both runs show). Fix: the first
  sample is edge 2; the ten judged cycles and the run end one reference period later. With it:
  bad_cycles 0 at tt (phase moved 2.43 LSB towards lock) and 0 at ss (2.42 LSB), loop bench,
  one `signoff sim` a corner.

- **33 PH0 edges in one reference interval at ff (open).** With the faster bias the loop bench
  at ff moved the phase the right way in every cycle (3.1 LSB towards lock in ten cycles, CI
  run), but kr_period counted 33 PH0 edges in the interval after the first loop edge, so
  bad_cycles was 1. Cause: in that run PH0 rose 2.2 ps and then 0.3 ps after the CKREF edge,
  and as the loop pulled the -4.5 LSB lag in, PH0 moved ahead of the CKREF edge: the count
  window then held one edge at each end. The first code was 3, so the bench had to put the
  target above it (8), the direction that carries PH0 across the edge. Fix not yet made: place
  the first loop edge (from pass 1's PH0 timing) so that the ten cycles' phase excursion keeps
  PH0 clear of the CKREF edge.

- **Loop bench 90 minutes a corner (CI).** Cause: XSPICE devices made ngspice cut its step
  tolerance to 1 (3.4 ps steps at ff), two passes simulated the warm-up twice, and pass 1
  measured a bias still settling. Fix: `set xtrtol=7`, KLU, only the vectors read saved, one run
  that pauses after the warm-up, places the loop edges and resumes, and vr started at its running
  value: 16.8 to 17.5 CPU minutes a corner (one `signoff sim` a corner, three side by side),
  14 to 18 minutes in the CI run of commit 1da6ee4. The whole `.ci/run` went from 97 to 44
  minutes on 8 cores (234 CPU minutes of every process it started, 217 of bench runs); settle 8
  to 10 minutes a corner (120 cycles instead of 150, the same levers).
- **lock_corners at ff: 33 PH0 edges in one interval.** Every start ends at the same lock point,
  PH0 (15.5 - target + x) LSB after the CKREF edge (x the TDC's offset less PH0's lead on smp0),
  and with the target chosen from the first code PH0 crossed the CKREF edge as the loop pulled in.
  Fix: the bench measures the period, the TDC's offset and PH0's lag from the warm-up record and
  places the first loop edge so that PH0 stays at least 1.5 LSB from the CKREF edge from the
  start to the lock point, with the first code five codes from a fixed target (9).
- **The main command ended in an error.** `make lock-tt` showed lock_tt met, then exited 2 on the
  unmeasured model_agreement. `signoff run --only` takes whole check groups, so it cannot narrow
  a run to two rows. Fix: `make lock-tt` runs `signoff sim` on the settle and loop benches at tt
  and prints LOCK SHOWN, exit 0, when signoff's own lines give lock_tt and settle_tt met.

## Measurement tools

- **`--expect -1` read as "not given".** -1 was the marker. Fix: a separate flag, with a test.
- **Reading slow** (4.4 s for 2 million rows). Fix: numbers read in place: 2.6 s.

## dco_tdc bench and kr_spur

- **Reference period 193 ppm, then 984 ppm off.** The period was taken 2.5 ns, then 10 ns, after
  the last code change while the ring still crept (0.26% with a time constant near 12 ns at tt,
  run tt2). Fix: back-to-back 16-period windows until two agree within 10 ppm, the tail
  extrapolated as a geometric series: 1.4 to 57.9 ppm over the window (runs ss7, ff8, tt9).
- **Bench too slow.** 16.5 minutes of wall time (run tt3). Fix: shorter search stages, three
  reference periods in the window after half a period, the settling tail extrapolated: 9.0 to
  11.5 CPU minutes a corner.

## Layout of ring_active and the extracted ring

- **Resistor length refused by Magic.** XRGA and XRGB at l = 0.5 um gave 16 errors of Magic's
  P+ poly.1a (xhrpoly width < 0.35 um). Cause: Magic reads a precision resistor's body 0.08 um
  short at each head. Fix: l = 0.51 um in the layout and the schematic (about 0.6 ohm more).
- **nsdm.1 at the n-well islands.** 144 errors of nsdm spacing at the corners between an
  island's n+ tap implant and the nsdm of the NMOS beside it, 0.275 um apart diagonally. Fix:
  the island's tap starts 0.3 um inside the well.
- **rpm.2 between the gate resistors** (0.2 um apart, rule 0.84). Fix: rpm, psdm and npc closer
  than their spacing merged into one shape.
- **met4.5a on the MIM top plates.** 0.8 um met4 links across the gaps between units made
  notches beside large met4. Fix: top plates reached by small via3 clusters and short links.
- **The first layout loaded the lines heavily:** 54 fF on a and 67 fF on b in a plain section,
  11.5 fF of it a to b (Magic, capacitance only). Cause: a and b tracks side by side in every
  channel, and full met4 over every MIM, which Magic counts as plate-to-plate capacitance beside
  the device (1.4 fF a unit). Fix: caps on a at the left and on b at the right, a and b at
  opposite ends of the channels, straps only to the rows that use them, via3 clusters near
  each group's middle: 26.6 fF on a and 36.9 fF on b, against the 15 fF the schematic assumed.
- **Supply fed from one end.** About 140 ohm of met2 from the spine to section 7. Fix: met3
  straps in every section and met4 buses under the rows (about 3.9 ohm end to end).
- **yc nets open after a contact move** (LVS). A single unit on b had its contact at the edge
  away from its lead. Fix: contact at the edge facing the lead.
- **The extracted ring ran 6.7% slow at the centre code and lost range.** dco bench at tt on the
  first clean extraction, XCPAD still in: f_min 2.805 and f_max 3.244 GHz against 2.961 and
  3.556 on the schematic, a span of 15.7% against 20.1%. Estimated from the schematic's
  figures, ss and ff would then leave a window of 0.5% for Ls. Cause: 20 to 30 fF of fixed wire
  more per line node than estimated, which also dilutes every bank. Fix: XCPAD removed (it was
  146 fF of differential load a line) and Ls raised to re-centre. With XCPAD gone and Ls at
  0.944 nH (dco bench, extracted, scratch): ss 3.011 to 3.886 GHz, ff 3.243 to 3.990, so Ls of
  1.16 nH a section centres the bands between ss's top and ff's bottom.
- **The dco bench read the medium overlap negative at ss on the extracted ring** (-0.227%; steps
  m7 to m8 -8.1 MHz and m8 to m9 +27.9 MHz against about 10.5 MHz for the rest). Cause: the m8
  window is read 0.8 ns after the change that switches all four medium bits, and the extracted
  bank nodes settle more slowly. The same codes with 3 ns of settling (scratch deck, ss) read
  steps of 11.5, 10.0, 9.8 and 11.4 MHz from m5 to m9, a tracking range of 17 to 21 MHz, so
  the overlap is positive and the carry 7 to 8 is an ordinary step once settled. Fix: the
  windows after a change of a four- or eight-unit medium bit or of tracking bit 3 (m0, m4, m8,
  m12, t0, t15) settle 3 ns. The same settling explains the 5.89 and 8.37 MHz steps around m8
  that set the medium overlap at tt on the schematic.
- **The model's cold start never locked on the extracted ring** (CI run of 5be4480, model bench at
  tt: no lock within 200 us). Cause: without XCPAD every bank step is about 1.5 times larger
  relative to f0, so the calibration read Kdco at about 0.21 TDC LSB a cycle per tracking LSB,
  over twice the logic's nominal 0.1024, and stopped with cal_fail. A nominal of 0.1536 with the
  reset kp and ki scaled alike moved the logic's worst setup slack at ss_100C_1v60 from +0.645
  to -0.551 ns (make logic-timing; the decode-to-unwrap path, which these constants do not
  touch, so the synthesis mapped it differently). Fix: the nominal and the reset gains stay,
  the upper bound is 3 times nominal (the divisor one bit wider), and the logic's slack is
  +0.060 ns there. The reset gains then give the transistor loop, started from them, about
  twice the designed Kp on the extracted ring.
- **The fit failed at ss on the extracted ring** ("fewer than two edges of a tap" in a coarse
  window). Cause: the 0.7 ns coarse window held one rising edge of a tap at the lowest bands.
  Fix: 0.85 ns, two periods at 2.35 GHz.
- **The settling bench's fit failed at ss on the extracted ring** ("no 16 periods of smp4" in
  stage 0, signoff run of bc64247). Cause: its stage windows were 16 periods at 3.2 GHz, and the
  centre code runs at 2.96 GHz there. Fix: the windows hold 16 periods at 2.5 GHz; stage 0 then
  read 2.960 GHz at ss, and the run settled in 19 cycles with a final error of 0.5 LSB (signoff sim
  of fea74ec at ss).
- **loop_bw missed at tt (1.487 MHz) and ff (1.309 MHz) on the extracted ring.** The model
  fitted to the extracted ring saw tracking bits 2 and 3 at 6.3 and 12.3 times bit 0 (tt), and
  lock sits near word 8, where the step from 7 was about 2.8 times bit 0, while calibration reads
  the mean slope over words 4 to 12; the loop gain near lock was then above the calibrated one.
  Cause: the bits' gate capacitors were one device each, 0.42, 0.84, 1.68 and 3.36 um wide, and
  the kit's models are binned by width, so each bit sat in its own bin with its own threshold and
  capacitance per um (the schematic read 1, 1.96, 4.72 and 10.4 LSB). Fix: bit n is 2^n fingers
  of the 0.42 um unit (schematic: 2^n devices), bit 3 in a row of its own. A scratch deck on the
  extracted ring at tt, each code held 9 ns, then read settled steps of 1.35 MHz (8 to 9), 1.37
  (0 to 1), 1.28 a unit (0 to 4) and 4.4 MHz (8 to 11). With the fit below, `signoff sim` of the
  model bench gave loop_bw 1.017, 1.058 and 1.062 MHz at tt, ss and ff.
- **The fit read the tracking steps too early.** A tracking step overshoots and settles over about
  5 ns (the scratch deck above: 8 to 11 read 12% beyond its settled step 1.5 ns after the change,
  11 to 10 about 50%), and the fit read its windows 1.5 to 2.7 ns after each change, in an order
  whose entering steps differ, so the fitted bits differed from the loop's steps. Fix: windows
  read 3 to 5 ns after the change, near the mean over the reference period for which the loop
  holds a code; a 2 ns pause and the reference's first edge at 0.75 ns keep every CKREF edge out
  of the tracking and loop-code medium windows. The fit's deck runs 87 ns against 72.
- **model_agreement missed at every corner on the extracted ring:** 41.0, 67.3 and 30.8% against
  20, with model_moved_share 41 to 66% (signoff run --only spec of bc64247). Causes: the loop
  bench there ran the model from a kr_model binary built before the last logic change (the work
  tree's build was stale; the transistor deck builds its logic afresh), so with the same TDC
  codes the model's logic set tracking code 10 where the transistors' set 11; and the fit's
  tracking table (previous two entries). Fix: `make build` before signoff in the work tree (CI
  builds from a clean clone), the binary bank and the later fit windows. `signoff sim` of the loop bench
  then gave model_agreement 5.70, 5.65 and 3.93% and model_moved_share 10.7, 1.0 and 5.5% at tt,
  ss and ff, with 0 bad cycles at each.
- **det_jitter rose at tt with the binary tracking bank (open):** 134.0 ps over 2,000 cycles with
  12 medium hops, against 25.8 ps before, and lock lost at ff (1423.2 ps); between hops the TIE
  stays within 11.0 ps at tt (signoff run --only spec of 7b7b27a). Not traced. Suspected: the
  medium bank's bits are one device each of 1, 2, 4 and 8 um in four width bins of the kit's
  models, so the medium steps differ from each other and from the fit's medium table, and a hop
  lands off by several tracking LSB. The ss fit's medium table rises by 13.6 MHz from medium 11
  to 12, where bit 2 replaces bits 0 and 1 (4.6 MHz at tt, against 18.2 and 10.5 MHz for the
  steps on either side); both codes are measured there, not formed.
- **The extracted ring simulates 1.75 times slower.** An 8 ns transient of the dco deck at ss
  took 128 s of CPU with the extracted block against 73 s with the schematic (870 extracted
  devices and 1,671 capacitors; ngspice, scratch). Merging the parallel devices into one with
  m (592 devices) took 93 s; dropping the 455 capacitors under 0.1 fF saved nothing. Fix: each
  medium bit's gate-capacitor units drawn as one device and fewer, wider fingers.
  Extracted devices 870 before, 574 after (amplifiers one NMOS finger of 10 um and two PMOS
  fingers of 10 um, coarse switches in 5 um fingers); the taller rows cost area (22,863 um2
  against 18,542 with only the pad removed).
- **The am ports shorted together in LVS after the amplifier row narrowed.** The gate resistors
  moved left and one resistor's landing fell on the vr strap. Fix: the first resistor is placed
  at a fixed x.
- **b carries about 10.7 fF more wire than a (open).** The b-side MIM units' bottom plates form
  one met3 plate on b, as the schematic's terminal order puts it. One plate a unit saved 0.4 fF
  and broke capm.2b and capm.11; turning the b-side units over (b on the top plate) is a change
  of the bank's off state, not tried.
- **The simulated ring held 48 of the 112 drawn coarse off-level resistors.** layout/merge_parallel.py
  wrote each group of parallel kit devices as one device with m, and ngspice ignores m on the
  kit's res_xhigh_po_0p35 (its nested subcircuit passes m on as mult, which scales only the
  mismatch): a merged pair (l = 8 um, 1 V, tt) drew 21.6 uA against 43.2 uA for the two devices
  (layout/test_merge_parallel.py, before the fix). Coarse bits 1 and 2 therefore ran every
  extracted bench with twice and four times their drawn off-level resistance, and the figures of
  the coarse off state, the bank excursion included, came from a circuit that is not the layout.
  Cause: the merge's tests checked only the text it wrote, and LVS compares the unmerged
  extraction. Fix: only the MOS and MIM models, whose m ngspice honours, are merged; every other
  kit device is written out once for each device it stands for (3,096 devices as 480), and a test
  simulates a merged group of every kit model of the extraction against its devices apart.
  res_high_po_5p73 honoured m in that test; it is written out too. On the netlist with every
  resistor (signoff sim on the circuits of df815ed, dco bench), a bit-0 node is the lowest after
  a turn-off, 0.053 (tt), 0.051 (ss) and 0.051 V (ff) below ground against 0.178, 0.199 and
  0.119 V for a bit-2 node before; the medium step error rose to 8.7, 5.7 and 10.9% (from 5.8,
  4.0 and 7.4%) and the tracking step error at a common vr to 1.9, 2.4 and 3.7% (from 1.2, 1.5
  and 2.6%); the tracking step read 1 ns after a change is 0.82, 0.91 and 0.70 of the settled one
  as read, against 1.00, 1.02 and 1.12; the random-jitter estimate reads 1.18, 1.37 and 1.37 ps
  (model bench by scripts/gen_fits.sh) against 1.37, 1.17 and 1.27. At the cold crossings with
  high passives the tracking step error now misses (14.4 and 16.4%, make crossings). The 98 and
  46 kohm comparison and the 15 kohm estimate in the entry above came from the netlist without
  these resistors.

## Taps bench and kr_spacing

- **The taps bench rejected its first good run.** Its log check matched "failed" in "Dynamic
  gmin stepping failed", a warning before true gmin stepping succeeds. Fix: the log is searched
  for specific errors only.
- **A configuration with ring_active alone could not find the sections.** signoff stopped on the
  schematic of ring_active with no .subckt ring_section_track. Fix: the cell's schematic is a
  list of the three files.
- **The ring bench voided its own run** by counting edges with `meas` until one failed, and
  signoff voids a run on any failed measure. Fix: a fixed count of five periods, with the window
  ends checked.
- **Most of the spacing error is the tap buffers' own mismatch.** Schematic ring at ss, ten
  samples: worst 2.136 ps at the lanes against 0.41 ps at the bare taps; with mismatch on the
  tap buffers alone one sample read 1.37 ps, with mismatch everywhere else 0.23 ps (different
  draws, so a split of sources, not of amounts).

## CI time of the benches and the fit

- **The 500 ns ramp was started by rounding error, not by the kick** (startup bench). With 100 ps
  steps the ring grew to full swing about 90 ns before the kick at tt and ran at 13 steps a
  period for half the run. Fix: steps of up to 500 ps before the chunks; the ring then starts at
  the kick at tt and ss. At ff on the 20 ns ramp it still starts before the kick (open).
- **One steady chunk ended the ss start-up record too early**, less than 1 ns after the first
  point where a start time can be read. Fix: two steady chunks in a row.
- **Tracking steps 6 to 20% larger at ss with the fit's tracking sweep 16 ns after the coarse
  step.** vr still creeps then. Fix: medium 0 and 4 measured first, so the sweep starts 23 ns
  after the step.
- **Two wrong bits in the falling sampling fit** with a CKREF edge inside tracking windows. Fix:
  the first edge placed so that none falls in a tracking window or a medium window from 4 to 12.
- **The fit's medium 7 window read a carry of 22 tracking LSB at ss.** It was read 1.3 ns after
  the change from 8, which moves all four bits (see the layout section: settled, the carry is an
  ordinary step). Fix: that window waits 3 ns.
- **Medium 4 entered from 0 (open).** Its step to 5 reads 5.6 tracking LSB at ss against 10.9
  before, and medium 4 is the lock code at ss.
- **CI rose from 73 to 87 minutes on 8 cores (open).** The clean-clone run of 9629a04 took 464 CPU
  minutes of child processes against 390, with the spec check at 58 minutes and the faults at 24.
  Causes: the extracted block with the tracking bank's unit fingers (614 devices and 1,608
  capacitors against 574 and about 1,400) slows every ring bench by about 10%, and the fit's
  longer tracking windows (87 ns against 72) add about 2 minutes to each model and loop run.
  Running the two configurations and the logic timing side by side saved less than that. Not
  yet fixed.

- **CI took 103 minutes (clean clone of 5889c56).** Its spec runs took 55 minutes and its faults
  about 40, the reversed tracking bus rerunning the model bench (19 to 20 minutes a corner) at
  every corner. Fixes: the model fit's second run shorter and beside the first, the settle fit
  from the running vr at the codes found before, and `make test` beside sign-off. The clean-clone
  run of the next commit took 73 minutes and 429 CPU minutes (spec runs 51, faults 22), still
  over the 45 minutes and 300 CPU minutes (open, ci_time).

- **CI ran past its two hours on the CI machine (commits 2fc869f and 14de8d6).** The clean-clone
  run of 2fc869f took 80.3 minutes and 477 CPU minutes here (8 cores), and on the CI machine it
  did not end within its 120 minutes, nor did that of 14de8d6, whose flow ran on one thread
  (below). Causes: the reversed tracking bus was aimed at cold_start, so the faults stage reran
  the whole model bench, noise pieces included, at every corner (23 minutes), and signoff gives
  each of the three faults a third of its runs (two of eight), so a fault's three corners ran in
  two waves; the flow, the last job that signoff starts, held the spec stage open alone for its
  last 18 minutes; and eight runs at a time left the last dco run to start 32 minutes in. Fixes: the fault is aimed at dco_track_dnl on the dco bench's tracking
  sweep, the row that reads the bus's order (a patched copy read 1,399.6% at tt_27C_1v80
  against 5%, `signoff sim` of the dco bench); the noise bench's coarse sweep runs codes 4, 3, 2
  and 1 with a bracket check instead of all eight (39 s of ngspice at ss; `make ring-noise-ss`
  read coarse 1, 3.2315 GHz, Gamma_rms 0.0398 and -100.0 dBc/Hz at 1 MHz, as in the CI run of
  2fc869f, in 27.4 CPU minutes); the flow's routing step is shorter, and the route is built
  beside the benches (Flow of the logic); signoff runs one bench run more than the cores, so
  each fault gets three; and the loop and model benches' time-outs are raised from 50 minutes,
  since they took 31 to 37 minutes on eight shared cores in the stopped run of 7230703. The
  clean-clone run of 9e3de47 then took 73 minutes and 512 CPU minutes: spec runs 64 minutes,
  faults 9 (541 s, each fault's three corners side by side). The routed logic took 3,806 s on
  four threads beside the benches, and the flow bench 5.0 minutes, most of it waiting for it.
  With nine runs and the route at once, the loop bench took 43 to 46 minutes a corner and the
  model bench 49 to 52, past its old 50-minute time-out, so both time-outs are now 100 minutes
  (a guard against a hung run). Open (ci_time): the machine runs more processes than cores for
  the first 40 minutes, so the spec runs' CPU minutes set the time.
- **The dco bench timed out in CI with every coarse resistor apart.** In the clean-clone CI
  run of 4eafd71 the dco bench at tt and ss had not ended after its 35-minute time-out, so its
  rows gave no value there and the reversed-tracking-bus fault could not be judged (SIGNOFF FAIL).
  Cause: the 64 more res_xhigh_po_0p35 subcircuits slow the deck (30 minutes at tt and ss beside
  five other runs, signoff sim on the circuits of df815ed), and CI runs more processes than
  cores. Fix: the dco bench's time-out is 80 minutes and the settle
  bench's 60 (its ff run spanned about 34 of 35 minutes in that CI run); both are guards, not
  limits. The clean-clone run of e463c53 then passed in 101 minutes and 694 CPU minutes: spec
  runs 83 minutes (dco bench 38 to 44 a corner), faults 18, still over the 45 minutes (open,
  ci_time).

## Benches in any folder

- **The model and loop benches failed in a folder whose path holds a capital letter.** Their
  decks called Python by the checkout's absolute path inside ngspice's backticks, and ngspice
  lowercases that text, so the call named no file and the fit ended in 'RHS "" invalid'. Fix:
  the interpreter and the script are linked into the run folder under lower-case names and
  called by those. benches/model/test_fit.py runs the call through ngspice from a folder named
  Run_Folder_*. The model bench at tt gave the same figures after the change (cold start 36.94
  us, det_jitter 134.0 ps).

## Banks of one unit cell

- **Unit cells, one extracted device each, made every ring bench about four times slower.** The
  660 cells of four devices are 2,640 transistor instances against about 500 in the whole block
  before; a 34 ns scratch deck of the schematic ring had not finished after 19 minutes against
  5.2 minutes for the old banks (tt). Fix: the cells of one bit in one section share their node
  x, so their devices are parallel, and layout/merge_parallel.py writes Magic's extraction with
  each group of parallel devices as one device with m, as LVS merges them, and every wiring
  capacitor kept (2,968 devices as 424). The same scratch deck with the bits merged took 3.6
  minutes. The dco bench on the merged extracted ring took 12.8 minutes at tt, as before.
- **The coarse step grew to 3.75% (scratch, schematic, tt).** The unit-cell medium bank holds
  less capacitance than the old fingers of 1 to 8 um (a medium step of 0.21% against 0.37%), so
  every coarse unit weighs more. Fix: MIM unit from 3.3 to 2.5 um and switch from 5 to 3.5 um a
  unit, which read 2.27% in the schematic scratch.
- **On the extracted ring the coarse step is 1.69% at tt and its bits are unequal (open).** The
  steps from coarse 0 to 7 at medium 0 read 58, 69, 49, 73, 44, 50 and 37 MHz (dco bench,
  extracted, tt): bit 0 weighs about 20% less a unit than bits 1 and 2. At ss, -40 C, 1.71 V the
  step from coarse 3 to 4 outruns the medium span, and the coarse overlap falls to -0.22%. Cause:
  each coarse bit has the same two pull-downs, two pull-ups and node wiring whatever its width,
  and against the smaller MIM unit they weigh most on bit 0. Not yet built: a coarse unit with
  its own switch, pull-downs and pull-ups, repeated for each bit as in the MOS banks.
- **A jump of seven medium steps before the tracking sweep moved its steps by up to 40%.** vr's
  slow tail after the jump from medium 15 to 8 made the steps read in the next 20 ns grow from
  0.40 to 0.87 MHz (scratch, tt). Fix: the tracking sweep runs at medium 15, where the medium
  sweep ends, and its frequency is the mean over the sixteen edge sets of the eight line pairs.
- **A coarse node below ground.** With every window read 1 ns after its change, a coarse node
  read 0.46 V below ground (dco bench, extracted, tt): an off coarse node is left at ground and
  its pull-up from the line lifts it over some ns. The bench now reads a coarse window 3 ns after
  its change. A wider coarse pull-up is not tried.
- **Tracking steps not resolved by the dco bench (31% DNL at tt).** Read as they were, the steps
  spread by 28 to 39% wherever the window sat in an 8-ns hold (scratch deck of the tracking sweep,
  tt, extracted). Cause: vr moves by 1 to 3 mV after each tracking change and keeps moving for
  longer than 8 ns, and the ring follows it at -0.22 MHz/mV (tt), so 0.15 mV of vr is 5% of a
  0.63 MHz step. The time step and the crossing estimator were not the limit: the solver runs
  at its 6 ps maximum everywhere, and a least-squares frequency agreed with the first-to-last
  reading to about 5 kHz. Fix: the post script benches/dco_track.py splits each tracking
  window into 1-ns slices, fits df/dvr inside the windows and refers every code to the windows'
  mean vr, and reads crossings by a cubic through four samples (a straight line between 6 ps
  samples left 4.2% on equal steps, the cubic 2.0%). Equal bit-0 steps then read within 1.7%
  (tt) and 2.7% (ss), and the DNL 1.73% (tt) and 1.82% (ss). Rerun at a 3 ps step, every step
  agreed within 1.25%. The as-read figures stay printed beside them.
- **A least-squares slice frequency against a time-mean vr read equal steps 0.9% apart** (the
  post's synthetic test). Cause: a least-squares period weights a slice's middle periods more
  than the mean vr does. Fix: each edge set is read from its first to its last crossing in the
  slice, with vr averaged over the same span.
- **Linear referring fails on large vr moves.** With the start-up windows included (vr moving
  14 mV) the referred DNL read 9.1% (scratch, tt). The bench's sweep sees 2.9 mV (tt) and 1.6 mV
  (ss), where the misfit is 2 kHz; the post prints track_vr_span_mv and track_vr_misfit_khz.
- **The tracking step read 1 ns after a change is vr's dip, not the bank's settling.** At a
  common vr the step 7 to 8 read 1 ns and 8 ns after the change agrees within 0.05% (tt) and
  0.15% (ss); as read, the 1-ns slices sit 0.25 MHz above the settled frequency while vr sits
  1.13 mV below its settled level (tt). Open: the ring's own step as read at 1 ns is 0.72 (tt)
  and 0.87 (ss) of the settled one, and the loop sees that.

- **Coarse units with their own devices.** Each coarse bit is now 2^n coarse cells, each with its
  MIM pair, switch, two pull-downs and two resistors from its own line, so the units read equal
  within 3% from code 0 (74.1, 71.7 and 72.7 MHz a unit for bits 0, 1 and 2, dco bench,
  extracted, tt; within 1% with 2.5 by 3.0 um MIM). The PMOS pull-ups from the lines are gone,
  and a settled off node sits inside the line's swing (0.32 V at its lowest against a line of
  0.10 to 1.11 V, scratch copy of the dco deck at tt).
- **An off coarse node still falls below ground after a turn-off (open).** Read 3 ns after a
  coarse bit turns off, a bit-2 node reads 0.273 V below ground with 98 kohm and 0.178 (tt),
  0.199 (ss) and 0.119 V (ff) with 46 kohm (dco bench, extracted). Cause: with the bit on the node
  sits at ground, so it starts about 0.6 V below its off level and rises with R times about
  22 fF. Scaling from the two runs, about 15 kohm would be needed, drawing 4.6 mA with every coarse
  bit on and loading the line about as much as the coil. Not tried: a device that conducts only
  in the first ns after a turn-off, or an on-state level near the line's mean.
- **The coarse step spreads by 1.41 between ss and ff (open).** With 2.5 by 3.0 um MIM it read
  1.83, 2.13 and 1.51% (tt, ss, ff), with 2.5 by 3.4 um 2.10, 2.44 and 1.74% (dco bench,
  extracted), the same ss to ff ratio as the bank with shared devices (1.98 to 1.38%). Cause: the
  step follows the kit's MIM corner, which the MOS cells of the line do not follow. At the four
  crossings it read 2.69 and 2.63% with high capacitors and 1.65 and 1.66% with low ones,
  whatever the transistors and the temperature (make crossings, extracted ring), and the ss and
  ff corners carry high and low passives. So no MIM unit size puts all three corners inside 2.0
  to 2.4% (open). With high capacitors and cold, the step outran the medium span: coarse overlap
  -0.655% at ss, -40 C, 1.71 V and -0.367% at ff, -40 C, 1.89 V.
- **The resistor row adds 14 um to every section.** ring_active grew from 12,718 to 16,471 um2
  (section 32.30 by 63.53 um, pitch unchanged); resistors under the MIM were not tried.

## Model fit at two temperatures
- **The model bench's fit took 19.4 CPU and wall minutes at tt.** Cause: the second
  temperature's run repeated the whole schedule (90.5 ns) after the first run. Fix: the second
  run starts once the first has chosen its coarse code and runs beside it, and measures the
  coarse sweep, medium 0, 4, 12 and 8 and tracking 0 and 15 (50.5 ns); the other codes are
  formed from their ratio to the corner's table, linear in frequency between measured codes.
  Model bench at tt: 10.2 wall and 15.2 CPU minutes; every figure as before within 0.1 C of
  drift held, TIE 7.68 against 7.96 ps.
- **A coarse table cut down at the second temperature moved drift held from 60.4 to 52.5 to
  58.8 C** (edited copies of the baseline fit file, tt). Cause: the drift figure rests on the
  coarse moves. Fix: the second run keeps the full coarse sweep.
- **Formed medium 5 to 7 sit 1.2 to 1.9 MHz off the measured ones** (tt), and medium 6 is where
  the drift run starts, so the first run still measures them.
- **The first coarse window reads during the start-up creep (open).** Coarse 4 reads 3.4 MHz
  high at 27 C and 5.5 MHz high at 77 C against the settled windows later in the run (model
  bench, tt), so the drift at the lock code reads -241 ppm/C against about -255. Both runs
  repeat the same sweep, so the error mostly cancels; with the settled ratio drift held would
  read 56.9 against 60.4 C.

## Noise estimates

- **Receiver switching point by DC sweep too slow.** Finding ref_rx's switching point with a DC
  sweep took 464 s of CPU at ff_n40C_1v89 under signoff's `.spiceinit` (`ngbehavior=hsa`), about
  200 iterations a sweep point, against 19 s in plain ngspice (sampler_noise bench). Fix: a
  bisection of 28 operating points; the receiver deck now takes 13 to 18 s of CPU a corner.
- **Random jitter over its budget at tt.** The estimate (model bench, ring and sampler noise
  from their benches, committed fits, seed 1) reads 1.37 ps rms at tt, 1.17 at ss and 1.24 at ff
  against the 1.2 ps budget (limit 1.5 ps); the noiseless limit cycle and dither alone read
  1.15, 1.08 and 1.09 ps. Cause: the bang-bang limit cycle at a latency of three cycles, plus
  the ring's frequency noise, which the header's noise into vr dominates. Tried: a latency of
  two cycles in a scratch copy of the logic (the rising-edge retime of tdc_q removed, so the
  decode and the unwrap run in the half cycle after the falling-edge capture; Kp reset 64874
  and Ki reset 210 for 1.0 MHz at damping 2 in the z-domain loop). The model read 1.18 ps at tt
  (1.175 +- 0.031 over eight seeds, two above 1.2), 1.03 at ss and 1.02 at ff, TIE 7.1, 6.7 and
  7.3 ps, bandwidth 1.06, 1.04 and 0.93 MHz (tt noise file at every corner), but the logic
  missed setup by 6.14 ns at ss_100C_1v60 (run_timing.sh on the copy: the decode and unwrap
  need 11.0 ns against 4.8 ns). Not taken: the decode and unwrap would have to fit half a cycle
  at the slowest library.
- **Ring phase noise far above its stretch row.** The estimate reads -97.4 dBc/Hz at 1 MHz at
  tt, -100.0 at ss and -95.9 at ff against -115 (ring_noise, extracted ring). Cause: the 1/f
  noise of bias_beta's NMOS mirror (XMN1, XMN2), multiplied by the header's 680:48 ratio
  (14.2 times) onto vr, whose sensitivity is about -0.15 rad/pC; it is 92% of the bias block's
  part at 100 kHz and 75% at 1 MHz, and the header device itself under 0.5%. The line devices'
  own part is under 1% at 1 MHz. Open: a larger or longer mirror, an RC filter between the
  mirror and the header's gate, or a lower ratio. The same cause sets the flicker comparison:
  the zero-offset copy's amplifiers upconvert 2 to 6.5 dB less flicker than this ring's, and
  flicker_gain's 4.4 to 4.6 dB comes from vr's sensitivity.

- **Ring latched at the start of a kick run.** Started from the usual initial condition across
  tap 0 at coarse 1, the ring at ss_125C_1v71 latched with a1 - b1 held at 0.1 V, and the
  zero-offset copy ran backwards at ss (ring_noise bench). Fix in the bench: both rings start at
  coarse 4, launched forward by a current between the lines pulsed at the ring's frequency with
  the taps' delays for four cycles, and step to the chosen code at 1.5 ns. The startup bench does
  not check the low coarse codes at ss, so whether the product can latch there is not known.
- **Kicks read without vr's tail.** A line kick's charge partly reaches vr and shifts the phase
  for 2 to 5 ns after the kick, as much as the immediate shift (ring_noise, tt). Fix: the bench
  fits vr's relaxation after each kick and adds its phase to the settled shift.
- **ISF less linear at ff.** A doubled 5 fC kick reads 0.889 of twice the single one at
  ff_n40C_1v89 (0.987 at tt, 1.014 at ss). Open: a smaller kick at ff is not tried.

## Flow of the logic

- **Routing did not converge at 46% density.** A first run of the stock flow stopped in the
  third detailed-routing pass with 4,822 violations left. Fix: 35% utilisation and a placement
  density of 0.48; the routed logic then has no violation (flow bench).
- **Ripple carries from the adder map.** The platform's adder map built fa_1 chains that missed
  setup by 2.7 ns at the slow library. Fix: ADDER_MAP_FILE cleared, and ABC_CLOCK_PERIOD_IN_PS
  set, because the flow read the SDC's 10.0 as 10 ps for ABC.
- **Antenna repair costs a second routing pass.** The router leaves 7 to 17 antenna violations
  and the flow's repair routes again (about 5 minutes). Diodes placed after global routing with
  a 30% margin (149 or 275 diodes) did not avoid it and were slower (28.0 and 27.3 minutes), so
  the stock repair is kept.
- **Detailed routing, the flow's longest step, was slow to converge.** On four threads the
  routing step took 16.8 minutes and 53 CPU minutes of the flow's 23 (1,382 s wall and 64.5 CPU
  minutes in all); its first pass left 11,871 violations, 6,615 of them shorts on met1, where the
  global route had put 274 mm of the 618 mm of wire. Placement density 0.40 at 30% utilisation
  left 10,272, took as many passes and routed three times more for antennas; that run was
  stopped before it ended. Fix: flow/fastroute.tcl holds half of met1 back from the global
  route (20% of every other layer, as the platform does): 8,846 violations after the first pass,
  a routing step of 14.6 minutes, setup slack 0.397 ns at the slow library, no DRC or antenna
  violation. 70% held back took 12.8 minutes but left 0.026 ns of setup slack. Each of these runs
  shared the machine with one other flow run of four threads (flow/run.sh with NUM_CORES=4).
- **The flow ran on one thread under signoff.** flow/run.sh took its threads from nproc, but
  signoff sets OMP_NUM_THREADS=1 (and OPENBLAS_NUM_THREADS=1) for the commands it runs, and
  nproc honours OMP_NUM_THREADS. In a clean-clone CI run of 7230703 the flow bench was still in
  detailed routing on one thread 33 minutes after it started, and that run was stopped there.
  Fix: the cores are counted with OMP_NUM_THREADS and OMP_THREAD_LIMIT removed, and the routed
  design is built by flow/route.sh, once for the same inputs; .ci/run starts it on four threads
  beside the tests and the benches, and the flow bench finds it built, or waits for it, and
  judges it (40 s). On eight threads with about four other jobs on the machine, the flow before
  fastroute.tcl took 1,206 s and about 90 CPU minutes (detailed routing at 582%), against
  1,382 s and 64.5 CPU minutes on four.
