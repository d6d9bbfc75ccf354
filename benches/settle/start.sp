* ----------------------------------------------------------------------------
* start.sp   First TDC codes of the settling run, without the logic
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/tdc.sp
.include @ROOT@/benches/settle/osc_beh.sp
.include @DIR@/settle_params.sp
.options method=trap klu
.include @ROOT@/benches/settle/settle_core.sp
* the tracking code at the preset's integer part, as the logic holds it in reset
Vtb0 tb0 0 {p_t0}
Vtb1 tb1 0 {p_t1}
Vtb2 tb2 0 {p_t2}
Vtb3 tb3 0 {p_t3}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ckref) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 10p 14n 0 @TMAX@
wrdata @DIR@/start_wave.txt v(ckref) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
quit
.endc
.end
