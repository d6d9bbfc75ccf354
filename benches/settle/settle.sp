* settle: closed-loop settling from preset codes and a phase error
* run.sh replaces @HEADER@, @NETLIST@, @ROOT@, @DIR@, @TSTOP@ and @TMAX@ and runs this deck after
* the fit (fit.sp, fit.py), which writes @DIR@/settle_params.sp.
* Behavioural: the oscillator (ring, tap buffers' smp branch) and the divider (osc_beh.sp),
* fitted at this corner. Transistors: ref_rx, the TDC (sixteen saff) and the div32_dummy loads.
* The logic: rtl/kusari_cosim.sv through d_cosim (Verilator), built by run.sh with the target.
* Digital to analog and back: adc_bridge and dac_bridge, every delay set here.
* Time step: trapezoidal, at most @TMAX@. The oscillator's phase is an integrated state, exact
* under the trapezoidal rule for the piecewise-linear tracking ramps, so the step does not set
* its frequency. Within 250 ps of each sampling edge the taps run free and the truncation error
* of the flops' input nodes holds the step near 7 ps (about 45 steps a DCO period); between the
* windows the taps are parked (osc_beh.sp) and nothing faster than the 1 ns tracking ramps and
* the flops' precharge moves. A 30-cycle run with free-running taps throughout (park = 0, 14
* times slower) gave the same error sequence and the same phase within 0.002 LSB.

* ---- models, cells, the levels above them, fitted parameters
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/tdc.sp
.include @ROOT@/benches/settle/osc_beh.sp
.include @DIR@/settle_params.sp
.options method=trap

* ---- supply
Vdd vdd 0 {vdd}

* ---- reference: 100 MHz, 100 ps edges (0 to 100%), through 50 ohm into ref_rx
Vref refs 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref refs refin 50
Xrx refin ckref vdd 0 ref_rx
Cckl ckref 0 5f $ estimate: the logic's clock pin

* ---- behavioural oscillator and divider (fitted), its taps through 300 ohm into the TDC
Xosc tb0 tb1 tb2 tb3 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 div pdev osc_beh
+ f0={f0} fc={fc} kdco={kdco} tcen={tcen} phi0={phi0} atap={atap} adiv={adiv} tdiv={tdiv}
+ divoff={divoff} park={park} tw0={tw0} tref={tref} wh={wh} rr={rr} mg={mg}
R0 s0 smp0 300 $ source resistance of the smp branch (its edge time is in atap)
R1 s1 smp1 300
R2 s2 smp2 300
R3 s3 smp3 300
R4 s4 smp4 300
R5 s5 smp5 300
R6 s6 smp6 300
R7 s7 smp7 300
R8 s8 smp8 300
R9 s9 smp9 300
R10 s10 smp10 300
R11 s11 smp11 300
R12 s12 smp12 300
R13 s13 smp13 300
R14 s14 smp14 300
R15 s15 smp15 300
Xtdc smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 ckref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 tdc
* each smp also drives one auxiliary gate: div32's clock pin on tap 0 (div32_dummy copies it)
Xd0 smp0 vdd 0 div32_dummy
Xd1 smp1 vdd 0 div32_dummy
Xd2 smp2 vdd 0 div32_dummy
Xd3 smp3 vdd 0 div32_dummy
Xd4 smp4 vdd 0 div32_dummy
Xd5 smp5 vdd 0 div32_dummy
Xd6 smp6 vdd 0 div32_dummy
Xd7 smp7 vdd 0 div32_dummy
Xd8 smp8 vdd 0 div32_dummy
Xd9 smp9 vdd 0 div32_dummy
Xd10 smp10 vdd 0 div32_dummy
Xd11 smp11 vdd 0 div32_dummy
Xd12 smp12 vdd 0 div32_dummy
Xd13 smp13 vdd 0 div32_dummy
Xd14 smp14 vdd 0 div32_dummy
Xd15 smp15 vdd 0 div32_dummy
Cq0 q0 0 2f $ estimate: a logic input pin and its wire, each q
Cq1 q1 0 2f
Cq2 q2 0 2f
Cq3 q3 0 2f
Cq4 q4 0 2f
Cq5 q5 0 2f
Cq6 q6 0 2f
Cq7 q7 0 2f
Cq8 q8 0 2f
Cq9 q9 0 2f
Cq10 q10 0 2f
Cq11 q11 0 2f
Cq12 q12 0 2f
Cq13 q13 0 2f
Cq14 q14 0 2f
Cq15 q15 0 2f

* ---- the logic's static inputs: presets from the fit, loop enabled, reset released at 15 ns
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
Ven en 0 {vdd}
Vrst rstn 0 pwl(0 0 15n 0 15.1n {vdd})

* ---- analog to the logic: every bridge switches at vdd/2 after 1 ps
Aclk [ckref div] [d_clk d_div] adc_fast
Aq [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] adc_fast
Apre [res pm3 pm2 pm1 pm0 pc2 pc1 pc0 pt3 pt2 pt1 pt0 en rstn]
+ [d_res d_pm3 d_pm2 d_pm1 d_pm0 d_pc2 d_pc1 d_pc0 d_pt3 d_pt2 d_pt1 d_pt0 d_en d_rstn] adc_fast
.model adc_fast adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* ---- the logic (bit map in rtl/kusari_cosim.sv: first node of a list is bit 31)
Alogic [d_res d_pm3 d_pm2 d_pm1 d_pm0 d_pc2 d_pc1 d_pc0 d_pt3 d_pt2 d_pt1 d_pt0
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_en d_div d_rstn d_clk]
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
tran 10p @TSTOP@ 0 @TMAX@
rusage time
wrdata @DIR@/settle_wave.txt v(ckref) v(pdev) v(eh) v(code) v(trk) v(cm) v(oslip)
quit
.endc
.end
