* ----------------------------------------------------------------------------
* kusari_analog.sp   Analog top for the whole transistor deck
* ----------------------------------------------------------------------------
* CKREF is a port, so the logic is clocked by ref_rx, never by the bench's source.
.subckt kusari_analog REF_IN CKREF PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14 PH15 div_clk tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 tdc_q8 tdc_q9 tdc_q10 tdc_q11 tdc_q12 tdc_q13 tdc_q14 tdc_q15 c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 en VDD VSS

* ---- reference, bias, ring, bank drivers
Xrx REF_IN CKREF VDD VSS ref_rx
Xbias en VDD VSS vr bias_beta
Xring a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vr VDD VSS gc0 gc1 gc2 gm0 gm1 gm2 gm3 gt0 gt1 gt2 gt3 ring
Xdrv c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 gc0 gc1 gc2 gm0 gm1 gm2 gm3 gt0 gt1 gt2 gt3 VDD VSS bank_drv

* ---- tap buffers, tap k = a_k (k < 8), b_(k-8) (k >= 8)
Xbuf0 a0 PH0 smp0 VDD VSS tap_buf
Xbuf1 a1 PH1 smp1 VDD VSS tap_buf
Xbuf2 a2 PH2 smp2 VDD VSS tap_buf
Xbuf3 a3 PH3 smp3 VDD VSS tap_buf
Xbuf4 a4 PH4 smp4 VDD VSS tap_buf
Xbuf5 a5 PH5 smp5 VDD VSS tap_buf
Xbuf6 a6 PH6 smp6 VDD VSS tap_buf
Xbuf7 a7 PH7 smp7 VDD VSS tap_buf
Xbuf8 b0 PH8 smp8 VDD VSS tap_buf
Xbuf9 b1 PH9 smp9 VDD VSS tap_buf
Xbuf10 b2 PH10 smp10 VDD VSS tap_buf
Xbuf11 b3 PH11 smp11 VDD VSS tap_buf
Xbuf12 b4 PH12 smp12 VDD VSS tap_buf
Xbuf13 b5 PH13 smp13 VDD VSS tap_buf
Xbuf14 b6 PH14 smp14 VDD VSS tap_buf
Xbuf15 b7 PH15 smp15 VDD VSS tap_buf

* ---- lane loads
Xlane0 PH0 VDD VSS lane_load
Xlane1 PH1 VDD VSS lane_load
Xlane2 PH2 VDD VSS lane_load
Xlane3 PH3 VDD VSS lane_load
Xlane4 PH4 VDD VSS lane_load
Xlane5 PH5 VDD VSS lane_load
Xlane6 PH6 VDD VSS lane_load
Xlane7 PH7 VDD VSS lane_load
Xlane8 PH8 VDD VSS lane_load
Xlane9 PH9 VDD VSS lane_load
Xlane10 PH10 VDD VSS lane_load
Xlane11 PH11 VDD VSS lane_load
Xlane12 PH12 VDD VSS lane_load
Xlane13 PH13 VDD VSS lane_load
Xlane14 PH14 VDD VSS lane_load
Xlane15 PH15 VDD VSS lane_load

* ---- TDC, divider and its matched dummies
Xtdc smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 CKREF tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 tdc_q8 tdc_q9 tdc_q10 tdc_q11 tdc_q12 tdc_q13 tdc_q14 tdc_q15 VDD VSS tdc
Xdiv smp0 div_clk VDD VSS div32
Xdum1 smp1 VDD VSS div32_dummy
Xdum2 smp2 VDD VSS div32_dummy
Xdum3 smp3 VDD VSS div32_dummy
Xdum4 smp4 VDD VSS div32_dummy
Xdum5 smp5 VDD VSS div32_dummy
Xdum6 smp6 VDD VSS div32_dummy
Xdum7 smp7 VDD VSS div32_dummy
Xdum8 smp8 VDD VSS div32_dummy
Xdum9 smp9 VDD VSS div32_dummy
Xdum10 smp10 VDD VSS div32_dummy
Xdum11 smp11 VDD VSS div32_dummy
Xdum12 smp12 VDD VSS div32_dummy
Xdum13 smp13 VDD VSS div32_dummy
Xdum14 smp14 VDD VSS div32_dummy
Xdum15 smp15 VDD VSS div32_dummy
Cdivclk div_clk VSS 5f $ estimate: div_clk wire to the logic's input
.ends kusari_analog
