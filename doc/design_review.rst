.. ----------------------------------------------------------------------------
.. design_review.rst   Failing cases found by review, and their cover
.. ----------------------------------------------------------------------------

Kusari-Ring design review
=========================

1. Findings
-----------

The plan and each landed loop were read by reviewers who had no part in them, working concrete
cases through headroom, range, stability, start-up, the logic's sequences and the CPU time of the
longest run. Each finding below is a failing case that was shown, by hand arithmetic, a small
loop iteration or a short probe run. R1 to R15 are the findings on the plan and S1 to S4 the
cases of its second reading. F1 to F17 are those on the first transistor loop and the logic, P1
to P5 those on the pipelined logic, and G1 to G12 those on the corners, the logic and model, and
the layout. V1 to V5 are those on the plan for the banks, the medium ramps and the
deterministic-jitter run. H5 to H7 and W3 are those of the fourth review and of the changed plan
after it that bear on the noise estimate, the flow and CI time. E1 is a fault of the simulated
extracted netlist, E2 one of the div bench's load. Severity is high where the case breaks a
binding row or the sign-off, medium where it breaks a budget, and low otherwise. The table gives
the state of the work tree at the commit that carries it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 27 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - The TDC's 19.5 ps dead zone in lock lets the phase drift across the bin (15 to 22 ps TIE).
     - high
     - Error e = code - target + 1/2, so the loop locks on a code boundary.
     - tests/logic/tb_phase_unwrap.sv (e odd, never zero); settle bench final_err_lsb 0.5 at
       every corner. Model rows not built.
   * - R2
     - A per-cycle div_clk count is ambiguous when its edge sits on the sampling edge.
     - high
     - Slip judged on the 64-cycle sum, off by 2 or more.
     - tests/logic/tb_div_count.sv (edge within 20 ps of CKREF: no slip in 200 windows).
   * - R3
     - The Gray count cannot see 31 or 33 cycles in ten transistor cycles.
     - medium
     - PH0 rising edges counted between CKREF edges on the waveform.
     - loop bench bad_cycles (kr_period); tools tests on 31-, 32- and 33-cycle records.
   * - R4
     - Medium hops without hysteresis, and the medium step never measured.
     - medium
     - Hop at the integral word's rails 0 and 14; medium step measured in calibration.
     - tests/logic/tb_loop_filter.sv (hops). Measured step and TIE case not built
       (pending: medium_hop_tie).
   * - R5
     - Coarse and medium bands overlap by 8% of a step at ss.
     - high
     - Coarse step 2.2% at tt, coarse DNL within 5%.
     - dco bench coarse_overlap_pct and medium_overlap_pct at every corner.
   * - R6
     - Power-up never simulated, reverse rotation keeps 92% of the gain, the bias has a
       zero-current state.
     - high
     - startup bench and row; bias start-up leg; restart on a negative drift in calibration.
     - startup bench at every corner (see section 2); calibration restart not built.
   * - R7
     - A spur bench at a free-running code does not kick the ring as lock does.
     - high
     - Reference period set to 32 DCO periods within 0.01%; DFT over whole reference periods.
     - dco_tdc bench spur_dbc.
   * - R8
     - The saff's changing input load sits on the node that the spur row measures.
     - medium
     - tap_buf splits after its first inverter into a lane branch and a sampling branch.
     - dco_tdc bench spur_dbc on a lane tap.
   * - R9
     - A 10 fF tap-buffer input has about 1 ps of delay mismatch at ss.
     - medium
     - First stage sized for delay sigma within 0.35 ps at ss.
     - 60-sample mismatch run at ss (0.27 and 0.25 ps); taps bench, ten samples at ss on the
       extracted ring (row tap_spacing).
   * - R10
     - Benches re-measure the DCO many times; CI budgeted far too short.
     - medium
     - Fit only what the model needs, codes stepped in one transient, per-bench budgets.
     - .ci/run prints each bench's CPU minutes and their sum.
   * - R11
     - Leaving the monitor, the unwrapped phase has run on and the word can overflow.
     - medium
     - Offset through the medium code; on exit restore codes, clear the phase, re-acquire.
     - Monitor not built (pending: logic_seq).
   * - R12
     - Kp 0.06 with latency puts the bandwidth at the limit with +15% gain error.
     - medium
     - Kp set from the z-domain loop at the real latency.
     - Model bandwidth row not built (pending: loop_bw).
   * - R13
     - No drift budget in lock.
     - medium
     - Band search leaves the medium code nearest mid-scale.
     - Drift case not built (pending: drift_coarse_hop).
   * - R14
     - Kdco scaling without bounds.
     - medium
     - Outside 0.5 to 2 times nominal or negative: restart, then cal_fail.
     - Calibration not built (pending: logic_seq).
   * - R15
     - kusari_analog had no CKREF port, so the logic would be clocked by the ideal source.
     - high
     - CKREF is a port; the loop deck clocks the logic from it.
     - loop bench deck (lock_tt met at tt).
   * - S1
     - Drift held in lock: at ss a full -40 to 125 C drift takes the medium code to its rail.
     - high
     - Hop to the neighbouring coarse band with a matched coarse and medium pair.
     - Not built (pending: drift_coarse_hop).
   * - S2
     - Medium hops measured from end points can be 0.7 tracking LSB off (31 ps p-p).
     - high
     - Drifts from all codes of a window; every medium step measured.
     - Not built (pending: medium_hop_tie).
   * - S3
     - Coarse count of 0.39% a count against 0.45% overlap at ss keeps the wrong band.
     - high
     - Repeat the medium search on the neighbouring coarse code near a rail.
     - Not built (pending: band_search_neighbour).
   * - S4
     - A model with half the DCO gain passes a 20% comparison made on the step.
     - high
     - Project row on the phase moved, as a share of the transistors' move.
     - scripts/step_response_share.py (17.6% of the step, 44.9% of the move); model not built
       (pending: model_moved_share).
   * - F1
     - CI 97 min on 8 cores, the loop bench 90 min a corner at ff.
     - high
     - xtrtol 7, KLU, only the vectors read saved, one loop run that pauses after its warm-up, vr started at its running value; benches within their budgets.
     - .ci/run prints each run's minutes and the sum; loop bench 17 CPU minutes a corner (was 90 at ff).
   * - F2
     - At ss, -40 C, 1.71 V the dco bench printed no figures and the tdc bench found no clean
       pattern.
     - high
     - bias_beta's start-up leg pulls the header gate line down and is released by the running core; saff with a low-Vt input pair and vref near 1.0 V.
     - make crossings (notes/crossings.md).
   * - F3
     - The ring's header in triode at ss: -50 MHz/V supply pushing.
     - high
     - Header 680 units at 4.1 mA, Vdsat 0.09 to 0.15 V: margin 0.168 V at ss. Supply pushing is still -61 to -94 MHz/V, now from the tap buffers' supply and the low-Vt bank capacitors (open).
     - dco bench header_margin_v (project row, at least 0.1 V) and pushing_mhz_per_v.
   * - F4
     - tap_buf trips 90 mV above the taps' mid-swing (lanes at 44.6% duty); the tdc and div
       benches driven rail to rail.
     - high
     - tap_buf AC-coupled and self-biased at its own trip: worst lane duty 48.7 to 50.3% at the corners (46.2% at ss, -40 C, open). tdc bench driven by the transistor ring, div bench by a per-corner fit of the ring's tap through 20 ohm.
     - tdc bench lane_duty_pct, tdc_missing and tdc_dnl; div bench div_margin; dco_tdc bench lane_duty_pct.
   * - F5
     - 144 ghost tracking devices at m = 0.001: no drawn block could match in LVS.
     - medium
     - ring_section and ring_section_track, two hand-written subcircuits.
     - The netlists (ring_active.sp).
   * - F6
     - An off coarse bit's nodes swing to 2.03 V at ff: a forward-biased junction, 2.03 V on
       three oxides.
     - high
     - Coarse pull-ups take their level from the line; medium and tracking pull-ups to vr as low-Vt PMOS. Open: a coarse node below ground for some ns after a turn-off.
     - dco bench bank_excursion_v (project row dco_bank_excursion, at most 0).
   * - F7
     - The logic misses its half-cycle timing by a factor of 6 to 9.
     - high
     - Falling-edge capture with no logic, rising-edge retime, decode and a narrow unwrap in one cycle, the proportional term from a table of sixteen entries: the bank code three cycles after the sampling edge, the integral one cycle later.
     - make logic-timing: worst setup slack +0.19 ns at ss_100C_1v60 and +0.92 ns at ff_n40C_1v95, hold +0.65 and +0.20 ns (5% derate, ideal wires); tb_loop_filter counts the three cycles.
   * - F8
     - One bubble in eleven ones decodes 4 LSB off.
     - medium
     - Three-tap majority filter ahead of the boundary search.
     - tb_tdc_decode: every rotation of 5 to 11 ones with one bubble at every position within 1 LSB, the eleven-ones case by name.
   * - F9
     - A binary counter in place of the Gray counter passes every test.
     - medium
     - The first synchroniser flop takes the old or new value at random (fixed seed) when a Gray bit changes within 50 ps of CKREF.
     - tb_div_count; tests/logic/run_patched.sh applies the binary counter to a copy and passes only when tb_div_count fails.
   * - F10
     - The first error can be most of a period the wrong way (first code 15, target 0).
     - medium
     - The first code after reset or a phase clear sets the phase wrapped into -8..7 of the target.
     - tb_phase_unwrap: all 256 first-code and target pairs, first code 15 with target 0 gives e = -1.
   * - F11
     - Gains are compile-time constants, so calibration cannot scale them.
     - high
     - kp and ki are registers; the proportional entries and ki x e are formed in their own stages, and calibration scales both.
     - tb_loop_filter, tb_kdco_cal; model bench loop_bw after calibration.
   * - F12
     - The main command showed lock and then exited 2.
     - low
     - make lock-tt prints LOCK SHOWN and exits 0 when signoff reports lock_tt and settle_tt met.
     - make lock-tt.
   * - F13
     - At ff one loop-bench interval held 33 PH0 edges as the loop pulled PH0 across the CKREF
       edge.
     - high
     - The bench places its first loop edge from the warm-up record so that PH0 stays 1.5 LSB
       or more from the CKREF edge up to the lock point.
     - loop bench bad_cycles 0 at tt, ss and ff (lock_corners).
   * - F14
     - Source files opened with long summaries of ports and workings.
     - low
     - One ruled banner a file, short labels, sentences only for hazards and unusual values.
     - None (style is not checked).
   * - F15
     - Two dropped divider edges read 63 and no slip at some window phases.
     - low
     - The 64-cycle rule keeps a one-edge tolerance at each window end. Not changed: the cases stay as listed misses.
     - tb_div_count: the drop at each of the 64 window positions, 23 listed misses.
   * - F16
     - After a preset start the proportional table was empty for 17 cycles, so ten transistor cycles carried no correction.
     - high
     - The table resets filled for the reset kp.
     - loop bench (first correction after edge 3); tb_loop_filter.
   * - F17
     - The tracking bank is neither binary nor additive (bit weights 1, 1.96, 4.72 and 10.4 LSB at tt).
     - medium
     - Each bit built from 2^n fingers of one 0.42 um unit, so every finger sits in one width bin of the kit's models; the fit reads tracking windows 3 to 5 ns after each change. Settled steps 1.28 to 1.5 MHz a unit at tt (scratch deck, extracted ring); loop_bw 1.02 to 1.06 MHz, model_agreement 3.9 to 5.7% (signoff run --only spec of 7b7b27a).
     - loop bench model_err_pct and moved_share_pct; model bench bw_mhz; notes/design-failures.md.
   * - P1
     - Latency enlarges the bang-bang limit cycle (4.0 ps p-p at four cycles).
     - medium
     - Proportional path within three cycles; subtractive dither if over 1.2 ps.
     - Not built (pending: random_jitter).
   * - P2
     - A calibration window counted from the step reads Kdco 6 to 9% low.
     - medium
     - Each window opened latency + 1 cycles after its step, drift from every code of the window (second half's sum less the first's).
     - tb_kdco_cal (Kdco within 0.05% of a known drift); model bench bw_mhz.
   * - P3
     - A medium code changing one edge before its tracking code costs a whole medium step.
     - medium
     - The new medium code and the tracking code from the moved word on one edge; the medium bits through the kit resistor like the tracking bits. Open: a 7 to 8 carry still shortens two ring periods (about 13 ps of phase at tt).
     - tb_loop_filter (hop cases); notes/design-failures.md (medium carry).
   * - P4
     - A rising-edge capture of tdc_q races the saff's next sample.
     - high
     - Capture on the falling edge with no logic before the flops; tdc_q timed from the rising edge with 4.0 ns maximum and 0.1 ns minimum delay.
     - tb_tdc_decode (latency case); make logic-timing (rtl/timing/kusari_logic.sdc).
   * - P5
     - Ten transistor cycles with latency carry only about five corrections.
     - medium
     - The ten judged cycles start at the edge where the first correction reaches the DCO (ten plus the latency placed); the model is judged on the phase moved as a share of the transistors' move.
     - loop bench: model_err_pct (model_agreement) and moved_share_pct (project row model_moved_share).
   * - G1
     - Medium steps exceed the span between the hop rails (2 to 3 step 15.4 tracking LSB at tt against 13), so the loop hops back and forth (det_jitter 134 ps at tt, lock lost at ff).
     - high
     - Both MOS banks of one unit cell (circuits/bank_cell.sp), five cells a medium LSB in every section, so the medium step is 10 tracking LSB by construction.
     - dco bench, extracted ring with the coarse cells: medium step 0.178% (tt), 0.188% (ss), 0.173% (ff) with every step within 8.7%, 5.7% and 10.9% of the mean, medium-to-tracking ratio 10.1 to 10.4 (dco_medium_dnl, dco_medium_ratio). The medium ramps are not built.
   * - G2
     - Calibration stops its sweep about three codes from the band code and fills the other steps with the mean.
     - high
     - Open: each step learned at its first medium ramp, cold start measures the two neighbours.
     - Not yet shown (pending: det_jitter).
   * - G3
     - In the noiseless loop a hop landing 0.2 tracking LSB off costs a whole TDC bin (24 to 26 ps TIE).
     - high
     - Open: unit tracking cells, steps learned at the words a ramp uses.
     - Not yet shown (pending: det_jitter).
   * - G4
     - The tracking step is 0.040% against 0.02%, so first-order dither alone gives 1.17 ps rms.
     - high
     - Tracking LSB of two unit cells in each of sections 0 and 4.
     - dco bench, extracted ring with the coarse cells: 0.0174% at tt, 0.0181% at ss, 0.0172% at ff (dco_track_step, at most 0.025%); every step within 1.9%, 2.4% and 3.7% of the mean with each code referred to a common vr (dco_track_dnl, at most 5%; benches/dco_track.py and its test).
   * - G5
     - The det_jitter run ramps the frequency 10^4 times faster than any drift and counts back-and-forth hops.
     - medium
     - Open: one steady window and one window for each medium ramp in each direction.
     - Not yet shown (pending: det_jitter).
   * - G6
     - The logic bench runs on fits of the schematic ring before extraction.
     - medium
     - The logic bench's fit files are generated from the extracted ring at each corner by scripts/gen_fits.sh, with a digest of the sources they describe.
     - benches/model/test_fit.py fails when a committed fit's digest differs from the tree's (make test, suite fit).
   * - G7
     - An off MOS bank bit recharges its nodes from vr, so a code change takes about 5 ns to settle.
     - high
     - Off state from VDD through each cell's own pull-up (circuits/bank_cell.sp).
     - Partly: with each code referred to a common vr, a tracking step read 1 ns after the change is 0.987 (tt), 1.000 (ss) and 0.971 (ff) of the settled one (dco bench, track_settle_share); as read it is 0.822, 0.910 and 0.700, because vr moves after a change (pending: dco_settling).
   * - G8
     - The reference spur passes only on an ideal supply (10 mV of 100 MHz ripple gives -43.6 dBc at PH0).
     - high
     - Open: decoupling inside the IP and a package model in the dco_tdc bench.
     - Not yet shown.
   * - G9
     - The straight-row floorplan makes the crossover half-coils 259 and 274 um long against 8 to 52 um.
     - medium
     - Open: sections around the ring or folded.
     - Not yet shown.
   * - G10
     - CI takes 73 to 101 minutes on 8 cores and 381 to 694 CPU minutes.
     - high
     - Loop rows first (signoff/kusari.limits.toml); the ring benches simulate the extracted block with the parallel devices of each bank bit merged (3,096 devices as 480, every poly resistor apart); the fit's waits follow the units a change switches, and its second run at the other temperature repeats only the coarse sweep and six medium and tracking codes, side by side with the first run (model bench at tt: 14.9 CPU minutes and 9.9 minutes wall for the fit, against 19.0 and 19 for two full runs one after the other); the settle bench's fit starts from the running vr at the codes found before (6.5 against 9.7 CPU minutes at tt); the tests run beside sign-off.
     - CI's printed totals (pending: ci_time).
   * - G11
     - Lesser faults in tap_buf, bias_beta's comments, the pushing measure, CKREF's wire and the buffers with the ring stopped.
     - low
     - Open.
     - Not yet shown.
   * - G12
     - The model and loop decks name their script by the checkout's absolute path inside ngspice's backticks, which ngspice lowercases, so both fail in a folder whose path holds a capital letter.
     - high
     - The decks call the interpreter and the script through links in the run folder with lower-case names (benches/kusari_top.py, deck_command).
     - benches/model/test_fit.py runs the backtick call through ngspice from a folder named Run_Folder_*; the old form returned an empty value there (scratch run).
   * - V1
     - One tracking finger a section gives a medium-to-tracking ratio of 8 or 12, never 10, and the coarse overlap fails cold.
     - high
     - Two unit cells a tracking LSB in each of sections 0 and 4, five a medium LSB in every section; each coarse bit of 2^n coarse cells with their own devices. Open: the coarse step is 2.05 (tt), 2.39 (ss) and 1.68% (ff) against 2.0 to 2.4% (pending: coarse_step).
     - dco bench, extracted: ratio 10.23 (tt), 10.37 (ss), 10.08 (ff) (dco_medium_ratio, 9 to 11); coarse units equal within 3% from code 0 at tt.
   * - V2
     - Calibrating every reachable step cannot fit the 50 us cold start, and far steps drift past the unwrap's reach.
     - high
     - Open: medium moves as ramps, each step learned at its first use.
     - Not yet shown.
   * - V3
     - The det_jitter hop windows preset 0.1 LSB short of the rail held no hop.
     - medium
     - Open: preset 0.0125 LSB short, a window with no ramp start or two fails the run.
     - Not yet shown.
   * - V4
     - A coarse move cannot land after the temperature has moved, because the MOS and MIM banks part by about 0.15% a degree.
     - medium
     - Open: each bank fitted at two temperatures and interpolated apart; a coarse move re-measures its span.
     - Not yet shown (pending: drift_held).
   * - V5
     - An off coarse node can take its level from neither rail.
     - high
     - Each coarse cell's nodes take their off level from their own line through a 46 kohm kit resistor (circuits/ring_section.sp, coarse_cell), so a settled off node sits inside the line's swing; dco_bank_excursion judges below ground too. Open: read 3 ns after a turn-off, a coarse node is still 0.05 V below ground.
     - dco bench dco_bank_excursion (pending).
   * - H5
     - The noiseless loop takes most of the 1.2 ps random-jitter budget (the model's trace read 1.15 ps at tt, 1.08 at ss and 1.10 at ff from 10 kHz to 50 MHz).
     - high
     - The model carries seeded noise sized from the benches (white and flicker frequency noise of the ring, the TDC's threshold jitter, CKREF's edge jitter) and prints rj_ps with each source's share and the noiseless share. Open: the estimate (1.18, 1.37 and 1.37 ps, model bench runs on the circuits of df815ed) exceeds the budget at ss and ff; a latency of two cycles read about 0.19 ps less in a scratch copy but missed setup by 6.14 ns at the slowest library, so it is not taken (pending: rj_budget).
     - model bench rj_ps and its shares at every corner; model/tests/test_noise.cpp; the latency-two copy in notes/design-failures.md.
   * - H6
     - CI's time depends on the machine, and the noise benches and the flow must fit it.
     - high
     - The noise pieces run beside the model bench's fit (benches/model/run.sh). The routed logic is built once by flow/route.sh, which CI starts on four threads beside the tests and the benches, and the flow bench judges it; signoff runs one bench run more than the cores, so each planted fault runs its three corners side by side; the reversed tracking bus is caught on the dco bench, not by rerunning the model bench. Open: CI's goal of 45 minutes and 300 CPU minutes (pending: ci_time).
     - CI's printed minutes and CPU minutes.
   * - H7
     - The second-temperature fill of unmeasured codes is written twice, in the fit script and in the model's fit reader.
     - medium
     - The fit script writes the formed values into the fit file, and the model's reader requires a number on every table line; the committed fits are regenerated with their digest.
     - model/tests/test_fit.cpp (a "-" in a table fails); benches/model/test_fit.py; tests/cases/model/fit_*.txt from scripts/gen_fits.sh.
   * - W3
     - An impulse-sensitivity run of 20 to 50 kicks takes 30 minutes to 2 hours a corner, twice over with the zero-offset ring.
     - medium
     - CI runs a short form in parallel short runs (benches/noise/ring_noise.py); the full form runs once outside CI (make isf-full) and is compared with it in notes/noise.md.
     - model bench at every corner (short form); notes/noise.md (full form at tt).
   * - E1
     - The merged extraction held 48 of the 112 drawn coarse off-level resistors: ngspice ignores m on res_xhigh_po_0p35.
     - low
     - Only MOS and MIM devices are merged; every poly resistor is written out.
     - layout/test_merge_parallel.py simulates each kit model's merged group against its devices apart.
   * - E2
     - The div bench omits the TDC's 10 fF wire estimate on smp0; div_margin overstates the top level's margin.
     - low
     - README and datasheet state that condition.
     - none: no bench loads smp0 as the top level does.
