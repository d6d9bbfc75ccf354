* ----------------------------------------------------------------------------
* settle.sp   Closed-loop settling from preset codes and a phase error
* ----------------------------------------------------------------------------
* The oscillator's phase is an integrated state, exact under the trapezoidal rule for the
* piecewise-linear tracking ramps, so the step does not set its frequency. Its taps are parked
* between sampling windows; a 30-cycle run with free taps gave the same errors and the phase
* within 0.002 LSB.

* ---- models, cells, the levels above them, fitted parameters
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/tdc.sp
.include @ROOT@/benches/settle/osc_beh.sp
.include @DIR@/settle_params.sp
.options method=trap klu

* ---- the analog part: supply, reference, ref_rx, oscillator and divider, TDC, loads
.include @ROOT@/benches/settle/settle_core.sp

* ---- the logic's static inputs: presets from the fit, reset released at 15 ns (the logic
* starts from the presets at reset release; bit 3 of its input vector is reserved)
Vpm3 pm3 0 {p_m3*vdd}
Vpm2 pm2 0 {p_m2*vdd}
Vpm1 pm1 0 {p_m1*vdd}
Vpm0 pm0 0 {p_m0*vdd}
Vpc2 pc2 0 {p_c2*vdd}
Vpc1 pc1 0 {p_c1*vdd}
Vpc0 pc0 0 {p_c0*vdd}
Vpt3 pt3 0 {p_t3*vdd}
Vpt2 pt2 0 {p_t2*vdd}
Vpt1 pt1 0 {p_t1*vdd}
Vpt0 pt0 0 {p_t0*vdd}
Vres res 0 0
Vres3 res3 0 0
Vrst rstn 0 pwl(0 0 15n 0 15.1n {vdd})

* ---- analog to the logic: every bridge switches at vdd/2 after 1 ps
Aclk [ckref div] [d_clk d_div] adc_fast
Aq [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] adc_fast
Apre [res pm3 pm2 pm1 pm0 pc2 pc1 pc0 pt3 pt2 pt1 pt0 res3 rstn]
+ [d_res d_pm3 d_pm2 d_pm1 d_pm0 d_pc2 d_pc1 d_pc0 d_pt3 d_pt2 d_pt1 d_pt0 d_res3 d_rstn] adc_fast
.model adc_fast adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* ---- the logic (bit map in rtl/kusari_cosim.sv: first node of a list is bit 31)
Alogic [d_res d_pm3 d_pm2 d_pm1 d_pm0 d_pc2 d_pc1 d_pc0 d_pt3 d_pt2 d_pt1 d_pt0
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_res3 d_div d_rstn d_clk]
+ [d_z31 d_z30 d_z29 d_z28 d_z27 d_calfail d_locked d_biasen d_slip
+ d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_e0 d_k3 d_k2 d_k1 d_k0
+ d_t3 d_t2 d_t1 d_t0 d_m3 d_m2 d_m1 d_m0 d_c2 d_c1 d_c0] logic
.model logic d_cosim simulation="@DIR@/cosim/kusari_cosim.so" delay=10e-12

* ---- the logic to analog: tracking bits as numbers with bank_drv's 1 ns edges; the rest for
* the record (wrdata), as numbers with 10 ps edges
Atrk [d_t0 d_t1 d_t2 d_t3] [tb0 tb1 tb2 tb3] dac_track
.model dac_track dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1e-9 t_fall=1e-9)
Aobs [d_e0 d_e1 d_e2 d_e3 d_e4 d_e5 d_e6 d_e7 d_k0 d_k1 d_k2 d_k3
+ d_m0 d_m1 d_m2 d_m3 d_c0 d_c1 d_c2 d_slip]
+ [e0 e1 e2 e3 e4 e5 e6 e7 k0 k1 k2 k3 om0 om1 om2 om3 oc0 oc1 oc2 oslip] dac_obs
.model dac_obs dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10e-12 t_fall=10e-12)
* the words as numbers: e in half-LSB units (two's complement), the TDC code, the tracking
* code as the oscillator sees it, coarse + 8*medium
Beh eh 0 V = v(e0) + 2*v(e1) + 4*v(e2) + 8*v(e3) + 16*v(e4) + 32*v(e5) + 64*v(e6) - 128*v(e7)
Bcode code 0 V = v(k0) + 2*v(k1) + 4*v(k2) + 8*v(k3)
Btrk trk 0 V = v(tb0) + 2*v(tb1) + 4*v(tb2) + 8*v(tb3)
Bcm cm 0 V = v(oc0) + 2*v(oc1) + 4*v(oc2) + 8*(v(om0) + 2*v(om1) + 4*v(om2) + 8*v(om3))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* XSPICE devices cut the step-error tolerance to 1; 7 is the tolerance of the dco deck.
set xtrtol=7
save v(ckref) v(pdev) v(eh) v(code) v(trk) v(cm) v(oslip)
tran 10p @TSTOP@ 0 @TMAX@
rusage time
wrdata @DIR@/settle_wave.txt v(ckref) v(pdev) v(eh) v(code) v(trk) v(cm) v(oslip)
quit
.endc
.end
