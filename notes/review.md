# Review table: the plan's findings R1 to R15

Each finding of the plan review, the test or run in this project that covers it, and its state
now. "Not covered yet" means no test or run exists for it yet; the part is on `signoff/pending`.

| # | finding (short) | test or run that covers it | state |
|---|---|---|---|
| R1 | TDC dead zone in lock: lock on a code boundary, e = code - target + 1/2 | `rtl/phase_unwrap.sv` forms e in half-LSB units; `tests/logic/tb_phase_unwrap.sv` (e never zero or even, 20,000 random cycles); settle bench `settle.final_err_lsb` (0.5 LSB at tt, ss and ff in the CI run: the loop holds the boundary) | covered in the logic and the settle run; the model rows with and without the half-LSB offset are not built |
| R2 | per-cycle div_clk count ambiguous in lock | `rtl/div_count.sv`, slip on a 64-cycle sum off by 2 or more; `tests/logic/tb_div_count.sv` (edge at +-20 ps of CKREF: counts 0/1/2, no slip in 200 windows; two edges dropped or added: slip; one dropped: none) | covered (logic test) |
| R3 | the Gray count can't see 31 or 33 cycles in ten cycles | loop bench counts PH0 rising edges between CKREF edges with `kr_period`; `tools/tests` on 31-, 32- and 33-cycle records and a swapped edge | covered; in the CI run at ff it counted 33 edges in one interval as PH0 crossed the CKREF edge (see notes/design-failures.md, loop bench) |
| R4 | medium hops without hysteresis; medium step unmeasured | `rtl/loop_filter.sv` hops at the integral word's rails 0 and 14 (tested in `tb_loop_filter.sv`); the measured medium step and the TIE case are not built | partly covered |
| R5 | coarse/medium overlap at ss | dco bench `dco.coarse_overlap_pct` at every corner; band search not built | covered by the dco bench |
| R6 | power-up, reverse rotation, zero-current bias state | startup bench and kdco_cal restart not built | not covered yet |
| R7 | spur bench at a free-running code | dco_tdc bench not built | not covered yet |
| R8 | saff load on the lane tap | `circuits/tap_buf.sp`: the lane branch and the smp branch split after the first inverter (stated in its header) | covered by structure; the spur figure is not built |
| R9 | tap-buffer input mismatch | `circuits/tap_buf.sp` first stage sized for delay sigma <= 0.35 ps at ss (stated beside the devices); the taps bench with mismatch is not built | covered by sizing only |
| R10 | CI time | `.ci/run` prints each bench's time per corner | covered |
| R11 | leaving the monitor | monitor not built | not covered yet |
| R12 | Kp and bandwidth margin | `rtl/loop_filter.sv` default Kp 0.05 of phase a cycle; model bandwidth row not built | not covered yet |
| R13 | drift budget in lock | dco bench temperature coefficient and the model's drift case not built | not covered yet |
| R14 | Kdco scaling bounds | kdco_cal not built | not covered yet |
| R15 | kusari_analog's CKREF port | `circuits/kusari_analog.sp` has CKREF as a port; the loop deck clocks the logic from it through an adc_bridge | covered (lock_tt met at tt; lock_corners not met at ff, see signoff/pending) |
