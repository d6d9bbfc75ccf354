* kusari_analog: the analog top of Kusari-Ring, as one transistor netlist for the loop deck
* Ports, in order:
*   REF_IN            100 MHz reference input (the bench drives it through 50 ohm)
*   CKREF             ref_rx's output: clocks the sixteen saff and the logic (a port, so the
*                     logic is clocked by the receiver, never by the bench's source)
*   PH0..PH15         the sixteen lane phases (tap k = a_k for k < 8, b_(k-8) for k >= 8)
*   div_clk           div32's output (about 100 MHz) to the logic's cycle counter
*   tdc_q0..tdc_q15   the TDC's flop outputs to the logic (q[k] = 1: tap k was high)
*   c0 c1 c2 m0..m3 t0..t3  bank codes from the logic (coarse, medium, tracking)
*   en                bias enable (low stops the ring)
*   VDD VSS
* How it works: bias_beta feeds the ring's supply node vr; the ring (eight sections with the
* gate offset, 32 coil halves) runs at 3.2 GHz; each tap drives a tap_buf whose lane branch
* drives the lane's static load and whose smp branch drives one saff of the TDC and one
* auxiliary gate: div32's clock on tap 0, a matched div32_dummy on the others. bank_drv buffers
* the logic's codes onto the bank switch gates. ref_rx turns REF_IN into CKREF.
.subckt kusari_analog REF_IN CKREF PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14 PH15 div_clk tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 tdc_q8 tdc_q9 tdc_q10 tdc_q11 tdc_q12 tdc_q13 tdc_q14 tdc_q15 c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 en VDD VSS
Xrx REF_IN CKREF VDD VSS ref_rx $ reference receiver
Xbias en VDD VSS vr bias_beta $ header current for the ring
Xring a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vr VSS gc0 gc1 gc2 gm0 gm1 gm2 gm3 gt0 gt1 gt2 gt3 ring $ rotary ring with its banks
Xdrv c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 gc0 gc1 gc2 gm0 gm1 gm2 gm3 gt0 gt1 gt2 gt3 VDD VSS bank_drv $ bank switch drivers
Xbuf0 a0 PH0 smp0 VDD VSS tap_buf $ tap 0
Xbuf1 a1 PH1 smp1 VDD VSS tap_buf $ tap 1
Xbuf2 a2 PH2 smp2 VDD VSS tap_buf $ tap 2
Xbuf3 a3 PH3 smp3 VDD VSS tap_buf $ tap 3
Xbuf4 a4 PH4 smp4 VDD VSS tap_buf $ tap 4
Xbuf5 a5 PH5 smp5 VDD VSS tap_buf $ tap 5
Xbuf6 a6 PH6 smp6 VDD VSS tap_buf $ tap 6
Xbuf7 a7 PH7 smp7 VDD VSS tap_buf $ tap 7
Xbuf8 b0 PH8 smp8 VDD VSS tap_buf $ tap 8
Xbuf9 b1 PH9 smp9 VDD VSS tap_buf $ tap 9
Xbuf10 b2 PH10 smp10 VDD VSS tap_buf $ tap 10
Xbuf11 b3 PH11 smp11 VDD VSS tap_buf $ tap 11
Xbuf12 b4 PH12 smp12 VDD VSS tap_buf $ tap 12
Xbuf13 b5 PH13 smp13 VDD VSS tap_buf $ tap 13
Xbuf14 b6 PH14 smp14 VDD VSS tap_buf $ tap 14
Xbuf15 b7 PH15 smp15 VDD VSS tap_buf $ tap 15
Xlane0 PH0 VDD VSS lane_load $ lane 0's phase-select inputs and wire
Xlane1 PH1 VDD VSS lane_load $ lane 1's phase-select inputs and wire
Xlane2 PH2 VDD VSS lane_load $ lane 2's phase-select inputs and wire
Xlane3 PH3 VDD VSS lane_load $ lane 3's phase-select inputs and wire
Xlane4 PH4 VDD VSS lane_load $ lane 4's phase-select inputs and wire
Xlane5 PH5 VDD VSS lane_load $ lane 5's phase-select inputs and wire
Xlane6 PH6 VDD VSS lane_load $ lane 6's phase-select inputs and wire
Xlane7 PH7 VDD VSS lane_load $ lane 7's phase-select inputs and wire
Xlane8 PH8 VDD VSS lane_load $ lane 8's phase-select inputs and wire
Xlane9 PH9 VDD VSS lane_load $ lane 9's phase-select inputs and wire
Xlane10 PH10 VDD VSS lane_load $ lane 10's phase-select inputs and wire
Xlane11 PH11 VDD VSS lane_load $ lane 11's phase-select inputs and wire
Xlane12 PH12 VDD VSS lane_load $ lane 12's phase-select inputs and wire
Xlane13 PH13 VDD VSS lane_load $ lane 13's phase-select inputs and wire
Xlane14 PH14 VDD VSS lane_load $ lane 14's phase-select inputs and wire
Xlane15 PH15 VDD VSS lane_load $ lane 15's phase-select inputs and wire
Xtdc smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 CKREF tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 tdc_q8 tdc_q9 tdc_q10 tdc_q11 tdc_q12 tdc_q13 tdc_q14 tdc_q15 VDD VSS tdc $ sixteen sense-amplifier flops
Xdiv smp0 div_clk VDD VSS div32 $ divide by 32 on tap 0's sampling branch
Xdum1 smp1 VDD VSS div32_dummy $ matched load for tap 1's sampling branch
Xdum2 smp2 VDD VSS div32_dummy $ matched load for tap 2's sampling branch
Xdum3 smp3 VDD VSS div32_dummy $ matched load for tap 3's sampling branch
Xdum4 smp4 VDD VSS div32_dummy $ matched load for tap 4's sampling branch
Xdum5 smp5 VDD VSS div32_dummy $ matched load for tap 5's sampling branch
Xdum6 smp6 VDD VSS div32_dummy $ matched load for tap 6's sampling branch
Xdum7 smp7 VDD VSS div32_dummy $ matched load for tap 7's sampling branch
Xdum8 smp8 VDD VSS div32_dummy $ matched load for tap 8's sampling branch
Xdum9 smp9 VDD VSS div32_dummy $ matched load for tap 9's sampling branch
Xdum10 smp10 VDD VSS div32_dummy $ matched load for tap 10's sampling branch
Xdum11 smp11 VDD VSS div32_dummy $ matched load for tap 11's sampling branch
Xdum12 smp12 VDD VSS div32_dummy $ matched load for tap 12's sampling branch
Xdum13 smp13 VDD VSS div32_dummy $ matched load for tap 13's sampling branch
Xdum14 smp14 VDD VSS div32_dummy $ matched load for tap 14's sampling branch
Xdum15 smp15 VDD VSS div32_dummy $ matched load for tap 15's sampling branch
Cdivclk div_clk VSS 5f $ estimate: div_clk wire to the logic's input
* vr: bias_beta carries its own decoupling
.ends kusari_analog
