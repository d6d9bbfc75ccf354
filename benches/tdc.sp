* tdc bench: TDC transfer, the sampling edge swept over one DCO period
*
* What it is: the sixteen ring taps are modelled as 3.2 GHz sine sources (1.6 V swing about
* 0.9 V: a sine has no breakpoints, which keeps the run short) behind the taps' 40-ohm lines, tap
* k delayed by k*T0/16 (rotation order); each drives a tap_buf whose lane branch drives a lane_load and whose smp branch drives
* its saff in the tdc and the auxiliary gate (div32 on tap 0, div32_dummy on the others). REF_IN
* is driven through 50 ohm with 150 ps edges and feeds ref_rx, whose CKREF clocks the tdc and a
* logic clock pin. The reference period is 4*T0 + T0/64 (1.255 ns, shorter than the product's
* 10 ns to keep the run short; each q is read 1.25 ns after its edge, against the 0.6 ns the
* saff bench measures at ss for a 20 mV input), so each sampling edge lands T0/64 later in the
* DCO cycle than the one before, and 64 edges (ns in the control section) sweep one period. The tap spacing is
* therefore ideal here: this bench judges the buffers, the flops and the receiver, not the ring's
* own spacing.
* The code of a sample is the position of the pattern's 1-to-0 boundary: code = k where
* q[k] = 1 and q[k+1 mod 16] = 0; a pattern with other than one such boundary is a bubble.
* Figures:
*   missing_codes  codes (of 16) that no sample produced
*   dnl_lsb        worst |width/mean width - 1| of the sixteen code widths, widths counted in
*                  samples (resolution 1/4 LSB: a width is known to +-1 sample at each end)
*   bubbles        samples whose pattern has other than one 1-to-0 boundary

* ---- include ------------------------------------------------------------------------------
.include ../circuits/tdc.sp

* ---- parameters --------------------------------------------------------------------------
.param t0=312.5p              $ DCO period (3.2 GHz)
.param tref={4*t0 + t0/64}    $ reference period: the edge steps T0/64 a cycle
.param tfirst=3n              $ first REF_IN edge, after the tap buffers settle
.param redge=150p             $ REF_IN source edge time

* ---- supplies ----------------------------------------------------------------------------
Vdd vdd 0 {vdd}

* ---- sources: sixteen taps (sine, phase -22.5 degrees a tap) through their 40-ohm lines, REF_IN through 50 ohm --------------
Vtap0 tsrc0 0 sin(0.9 0.8 {1/t0} 0 0 -0.0) $ tap 0: 0*T0/16 behind tap 0
Rtap0 tsrc0 tap0 40 $ tap 0's line
Vtap1 tsrc1 0 sin(0.9 0.8 {1/t0} 0 0 -22.5) $ tap 1: 1*T0/16 behind tap 0
Rtap1 tsrc1 tap1 40 $ tap 1's line
Vtap2 tsrc2 0 sin(0.9 0.8 {1/t0} 0 0 -45.0) $ tap 2: 2*T0/16 behind tap 0
Rtap2 tsrc2 tap2 40 $ tap 2's line
Vtap3 tsrc3 0 sin(0.9 0.8 {1/t0} 0 0 -67.5) $ tap 3: 3*T0/16 behind tap 0
Rtap3 tsrc3 tap3 40 $ tap 3's line
Vtap4 tsrc4 0 sin(0.9 0.8 {1/t0} 0 0 -90.0) $ tap 4: 4*T0/16 behind tap 0
Rtap4 tsrc4 tap4 40 $ tap 4's line
Vtap5 tsrc5 0 sin(0.9 0.8 {1/t0} 0 0 -112.5) $ tap 5: 5*T0/16 behind tap 0
Rtap5 tsrc5 tap5 40 $ tap 5's line
Vtap6 tsrc6 0 sin(0.9 0.8 {1/t0} 0 0 -135.0) $ tap 6: 6*T0/16 behind tap 0
Rtap6 tsrc6 tap6 40 $ tap 6's line
Vtap7 tsrc7 0 sin(0.9 0.8 {1/t0} 0 0 -157.5) $ tap 7: 7*T0/16 behind tap 0
Rtap7 tsrc7 tap7 40 $ tap 7's line
Vtap8 tsrc8 0 sin(0.9 0.8 {1/t0} 0 0 -180.0) $ tap 8: 8*T0/16 behind tap 0
Rtap8 tsrc8 tap8 40 $ tap 8's line
Vtap9 tsrc9 0 sin(0.9 0.8 {1/t0} 0 0 -202.5) $ tap 9: 9*T0/16 behind tap 0
Rtap9 tsrc9 tap9 40 $ tap 9's line
Vtap10 tsrc10 0 sin(0.9 0.8 {1/t0} 0 0 -225.0) $ tap 10: 10*T0/16 behind tap 0
Rtap10 tsrc10 tap10 40 $ tap 10's line
Vtap11 tsrc11 0 sin(0.9 0.8 {1/t0} 0 0 -247.5) $ tap 11: 11*T0/16 behind tap 0
Rtap11 tsrc11 tap11 40 $ tap 11's line
Vtap12 tsrc12 0 sin(0.9 0.8 {1/t0} 0 0 -270.0) $ tap 12: 12*T0/16 behind tap 0
Rtap12 tsrc12 tap12 40 $ tap 12's line
Vtap13 tsrc13 0 sin(0.9 0.8 {1/t0} 0 0 -292.5) $ tap 13: 13*T0/16 behind tap 0
Rtap13 tsrc13 tap13 40 $ tap 13's line
Vtap14 tsrc14 0 sin(0.9 0.8 {1/t0} 0 0 -315.0) $ tap 14: 14*T0/16 behind tap 0
Rtap14 tsrc14 tap14 40 $ tap 14's line
Vtap15 tsrc15 0 sin(0.9 0.8 {1/t0} 0 0 -337.5) $ tap 15: 15*T0/16 behind tap 0
Rtap15 tsrc15 tap15 40 $ tap 15's line
Vref rsrc 0 pulse(0 {vdd} {tfirst-redge/2} {redge} {redge} {tref/2-redge} {tref})
Rref rsrc refin 50 $ source impedance
Cpad refin 0 0.5p $ estimate: input pad and bond

* ---- device under test: tap buffers, lane loads, auxiliary gates, tdc, ref_rx --------------
Xb0 tap0 lane0 smp0 vdd 0 tap_buf
Xl0 lane0 vdd 0 lane_load
Xb1 tap1 lane1 smp1 vdd 0 tap_buf
Xl1 lane1 vdd 0 lane_load
Xb2 tap2 lane2 smp2 vdd 0 tap_buf
Xl2 lane2 vdd 0 lane_load
Xb3 tap3 lane3 smp3 vdd 0 tap_buf
Xl3 lane3 vdd 0 lane_load
Xb4 tap4 lane4 smp4 vdd 0 tap_buf
Xl4 lane4 vdd 0 lane_load
Xb5 tap5 lane5 smp5 vdd 0 tap_buf
Xl5 lane5 vdd 0 lane_load
Xb6 tap6 lane6 smp6 vdd 0 tap_buf
Xl6 lane6 vdd 0 lane_load
Xb7 tap7 lane7 smp7 vdd 0 tap_buf
Xl7 lane7 vdd 0 lane_load
Xb8 tap8 lane8 smp8 vdd 0 tap_buf
Xl8 lane8 vdd 0 lane_load
Xb9 tap9 lane9 smp9 vdd 0 tap_buf
Xl9 lane9 vdd 0 lane_load
Xb10 tap10 lane10 smp10 vdd 0 tap_buf
Xl10 lane10 vdd 0 lane_load
Xb11 tap11 lane11 smp11 vdd 0 tap_buf
Xl11 lane11 vdd 0 lane_load
Xb12 tap12 lane12 smp12 vdd 0 tap_buf
Xl12 lane12 vdd 0 lane_load
Xb13 tap13 lane13 smp13 vdd 0 tap_buf
Xl13 lane13 vdd 0 lane_load
Xb14 tap14 lane14 smp14 vdd 0 tap_buf
Xl14 lane14 vdd 0 lane_load
Xb15 tap15 lane15 smp15 vdd 0 tap_buf
Xl15 lane15 vdd 0 lane_load
Xdiv smp0 divclk vdd 0 div32 $ divider on tap 0's sampling branch
Cdivclk divclk 0 5f $ estimate: div_clk wire to the logic
Xdum1 smp1 vdd 0 div32_dummy
Xdum2 smp2 vdd 0 div32_dummy
Xdum3 smp3 vdd 0 div32_dummy
Xdum4 smp4 vdd 0 div32_dummy
Xdum5 smp5 vdd 0 div32_dummy
Xdum6 smp6 vdd 0 div32_dummy
Xdum7 smp7 vdd 0 div32_dummy
Xdum8 smp8 vdd 0 div32_dummy
Xdum9 smp9 vdd 0 div32_dummy
Xdum10 smp10 vdd 0 div32_dummy
Xdum11 smp11 vdd 0 div32_dummy
Xdum12 smp12 vdd 0 div32_dummy
Xdum13 smp13 vdd 0 div32_dummy
Xdum14 smp14 vdd 0 div32_dummy
Xdum15 smp15 vdd 0 div32_dummy
Xrx refin ckref vdd 0 ref_rx
Xtdc smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 ckref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 tdc

* ---- loads: the logic's clock pin and sixteen data inputs (kit inverters) -------------------
XCKN ckl ckref 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic clock pin, about 5 fF with XCKP
XCKP ckl ckref vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic clock pin
XQN0 ql0 q0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP0 ql0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN1 ql1 q1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP1 ql1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN2 ql2 q2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP2 ql2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN3 ql3 q3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP3 ql3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN4 ql4 q4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP4 ql4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN5 ql5 q5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP5 ql5 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN6 ql6 q6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP6 ql6 q6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN7 ql7 q7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP7 ql7 q7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN8 ql8 q8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP8 ql8 q8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN9 ql9 q9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP9 ql9 q9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN10 ql10 q10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP10 ql10 q10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN11 ql11 q11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP11 ql11 q11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN12 ql12 q12 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP12 ql12 q12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN13 ql13 q13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP13 ql13 q13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN14 ql14 q14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP14 ql14 q14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input
XQN15 ql15 q15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input
XQP15 ql15 q15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input

* ---- analysis (measures go to /dev/null: only the figures below are printed) ------------
.options method=trap
.control
set num_threads=1
let t0v = 312.5e-12
let ns = 64
let trv = 4*t0v + t0v/64
let tstop = 3e-9 + (ns+1)*trv
let tstep = t0v/50
tran $&tstep $&tstop 0 $&tstep
let vh = v(vdd)[0]/2
let counts = vector(16)*0
let bub = 0
let k = 0
while k < ns
  * read q just before the next REF_IN edge (CKREF follows it by the receiver's delay)
  let tr = 3e-9 + (k+1)*trv - 20e-12
  let nb = 0
  let code = -1
  let j = 0
  while j < 16
    let jn = j + 1
    if jn > 15
      let jn = 0
    end
    meas tran qa find v(q$&j) at=$&tr > /dev/null
    meas tran qb find v(q$&jn) at=$&tr > /dev/null
    if qa > vh
      if qb < vh
        let nb = nb + 1
        let code = j
      end
    end
    let j = j + 1
  end
  if nb = 1
    let counts[code] = counts[code] + 1
  else
    let bub = bub + 1
  end
  let k = k + 1
end
let good = ns - bub
let missing_codes = 0
let dnl_lsb = 0
let m = 0
while m < 16
  if counts[m] = 0
    let missing_codes = missing_codes + 1
  end
  let e = abs(counts[m]/(good/16) - 1)
  if e > dnl_lsb
    let dnl_lsb = e
  end
  let m = m + 1
end
let bubbles = bub
echo "code widths in samples (code 0 to 15): $&counts"
print missing_codes dnl_lsb bubbles
.endc
.end
