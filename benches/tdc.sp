* ----------------------------------------------------------------------------
* tdc.sp   TDC transfer on the transistor ring
* ----------------------------------------------------------------------------
* The reference period is 3T + T/64, T measured on the running ring, so the edge steps T/64 a
* cycle through just over one period. Each sample's phase is read from the ring's own tap 0
* crossings. Code k means flop k read 1 and flop k+1 read 0, the pattern's only 1-to-0
* boundary. A code's width is the phase between its two boundaries, each placed midway between
* the samples beside it (resolution 1/4 LSB), and DNL is the width in LSB less one.

* ---- include -----------------------------------------------------------------
.include ../circuits/ring.sp
.include ../circuits/tdc.sp

* ---- options -----------------------------------------------------------------
.options method=trap klu

* ---- parameters --------------------------------------------------------------
.param redge = 150p     $ REF_IN source edge

* ---- supplies ----------------------------------------------------------------
Vdd  vdd  0 {vdd}
Ven  en_s 0 {vdd}
Ren  en_s en 1k         $ enable from the logic

* ---- bank codes: centre code (coarse 4, medium 8, tracking 8) through 1 kohm -
Vc0 c0_s 0 0
Rc0 c0_s c0 1k
Vc1 c1_s 0 0
Rc1 c1_s c1 1k
Vc2 c2_s 0 {vdd}
Rc2 c2_s c2 1k
Vm0 m0_s 0 0
Rm0 m0_s m0 1k
Vm1 m1_s 0 0
Rm1 m1_s m1 1k
Vm2 m2_s 0 0
Rm2 m2_s m2 1k
Vm3 m3_s 0 {vdd}
Rm3 m3_s m3 1k
Vt0 t0_s 0 0
Rt0 t0_s t0 1k
Vt1 t1_s 0 0
Rt1 t1_s t1 1k
Vt2 t2_s 0 0
Rt2 t2_s t2 1k
Vt3 t3_s 0 {vdd}
Rt3 t3_s t3 1k

* ---- REF_IN through 50 ohm ---------------------------------------------------
* Period (vtr) and first edge (vfirst) are in ns and are set once the ring's period is known;
* the source stays low until the first edge.
Vtr    trn    0 1.25
Vfirst firstn 0 1000
Bref rsrc 0 V = {vdd}*u(time*1e9 - v(firstn))*max(0, min(1, min(
+   ((time*1e9 - v(firstn))/v(trn) - floor((time*1e9 - v(firstn))/v(trn)))*v(trn)/(redge*1e9),
+   (0.5 + redge*1e9/v(trn) - ((time*1e9 - v(firstn))/v(trn) - floor((time*1e9 - v(firstn))/v(trn))))*v(trn)/(redge*1e9))))
Rref rsrc refin 50
Cpad refin 0 0.5p       $ estimate: pad and bond

* ---- start-up kick across tap 0 ----------------------------------------------
IKICK b0 a0 pulse(0 0.5m 0.1n 20p 20p 60p 1)

* ---- ring --------------------------------------------------------------------
XBIAS en vdd 0 vr bias_beta
XRING a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vr vdd 0 c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring

* ---- device under test: tap buffers, TDC, divider, receiver -----------------
Xb0 a0 lane0 smp0 vdd 0 tap_buf
Xb1 a1 lane1 smp1 vdd 0 tap_buf
Xb2 a2 lane2 smp2 vdd 0 tap_buf
Xb3 a3 lane3 smp3 vdd 0 tap_buf
Xb4 a4 lane4 smp4 vdd 0 tap_buf
Xb5 a5 lane5 smp5 vdd 0 tap_buf
Xb6 a6 lane6 smp6 vdd 0 tap_buf
Xb7 a7 lane7 smp7 vdd 0 tap_buf
Xb8 b0 lane8 smp8 vdd 0 tap_buf
Xb9 b1 lane9 smp9 vdd 0 tap_buf
Xb10 b2 lane10 smp10 vdd 0 tap_buf
Xb11 b3 lane11 smp11 vdd 0 tap_buf
Xb12 b4 lane12 smp12 vdd 0 tap_buf
Xb13 b5 lane13 smp13 vdd 0 tap_buf
Xb14 b6 lane14 smp14 vdd 0 tap_buf
Xb15 b7 lane15 smp15 vdd 0 tap_buf
Xl0 lane0 vdd 0 lane_load
Xl1 lane1 vdd 0 lane_load
Xl2 lane2 vdd 0 lane_load
Xl3 lane3 vdd 0 lane_load
Xl4 lane4 vdd 0 lane_load
Xl5 lane5 vdd 0 lane_load
Xl6 lane6 vdd 0 lane_load
Xl7 lane7 vdd 0 lane_load
Xl8 lane8 vdd 0 lane_load
Xl9 lane9 vdd 0 lane_load
Xl10 lane10 vdd 0 lane_load
Xl11 lane11 vdd 0 lane_load
Xl12 lane12 vdd 0 lane_load
Xl13 lane13 vdd 0 lane_load
Xl14 lane14 vdd 0 lane_load
Xl15 lane15 vdd 0 lane_load
Xdiv smp0 divclk vdd 0 div32
Cdivclk divclk 0 5f         $ estimate: div_clk wire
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

* ---- loads: logic clock pin and data inputs ----------------------------------
XCKN ckl ckref 0   0   sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clock pin, about 5 fF
XCKP ckl ckref vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ clock pin
XQN0  ql0  q0  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP0  ql0  q0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN1  ql1  q1  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP1  ql1  q1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN2  ql2  q2  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP2  ql2  q2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN3  ql3  q3  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP3  ql3  q3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN4  ql4  q4  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP4  ql4  q4  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN5  ql5  q5  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP5  ql5  q5  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN6  ql6  q6  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP6  ql6  q6  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN7  ql7  q7  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP7  ql7  q7  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN8  ql8  q8  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP8  ql8  q8  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN9  ql9  q9  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP9  ql9  q9  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN10 ql10 q10 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP10 ql10 q10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN11 ql11 q11 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP11 ql11 q11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN12 ql12 q12 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP12 ql12 q12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN13 ql13 q13 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP13 ql13 q13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN14 ql14 q14 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP14 ql14 q14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
XQN15 ql15 q15 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XQP15 ql15 q15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input

* ---- control -----------------------------------------------------------------
.control
set num_threads=1
save v(a0) v(b0) v(ckref) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(lane0) v(lane1) v(lane2) v(lane3) v(lane4) v(lane5) v(lane6) v(lane7) v(lane8) v(lane9) v(lane10) v(lane11) v(lane12) v(lane13) v(lane14) v(lane15)

let nmax = 120
let nchunk = 12
let tstep = 312.5e-12/50
let tpoll = 2e-9
let tlimit = 20e-9
let tsettle = 8e-9
let ok = 1

* ring start-up, polled until tap 0 swings 0.5 V
let tend = tpoll
stop when time > $&tend
tran $&tstep 300n 0 $&tstep
let vh = v(vdd)[0]/2
let started = 0
while started = 0
  delete all
  let tfrom = tend - 1e-9
  let vmax = 0
  let vmin = 0
  meas tran vmax max v(a0) from=$&tfrom to=$&tend > /dev/null
  meas tran vmin min v(a0) from=$&tfrom to=$&tend > /dev/null
  if vmax - vmin > 0.5
    let started = 1
    let tend = tend + tsettle
  else
    if tend > tlimit
      echo tdc: the ring did not start within 20 ns and no figure is printed
      let ok = 0
      break
    end
    let tend = tend + tpoll
  end
  stop when time > $&tend
  resume
end

* ring period over the last 2 ns, then the reference
if ok = 1
  delete all
  let tfrom = tend - 2e-9
  let za = -1
  let zb = -1
  meas tran za when v(a0)=v(b0) rise=1 td=$&tfrom > /dev/null
  meas tran zb when v(a0)=v(b0) rise=5 td=$&tfrom > /dev/null
  if za < tfrom | zb < za
    echo tdc: no four whole periods of tap 0 after start-up and no figure is printed
    let ok = 0
  end
end
if ok = 1
  let tp = (zb - za)/4
  let dco_ghz = 1e-9/tp
  if dco_ghz < 2.2 | dco_ghz > 4.5
    echo tdc: the ring runs outside 2.2 to 4.5 GHz in a parasitic mode and no figure is printed
    let ok = 0
  end
end
if ok = 1
  let tr = 3*tp + tp/64
  let tfirst = tend + 0.3e-9
  let trns = tr*1e9
  let tfns = tfirst*1e9
  alter vtr dc = $&trns
  alter vfirst dc = $&tfns
end

* samples in chunks until the sweep spans 1.06 periods
* The ring keeps drifting after its period is taken (the step was 18% off T/64 at ss), so after
* each chunk the step is measured and the period retuned from the next edge on. Each chunk stops
* in the low phase before that edge and reads its last sample in the next chunk.
let code = vector(nmax)*0 - 1
let ph = vector(nmax)*0
let u = vector(nmax)*0
let te = vector(nmax + 1)*0
if ok = 1
  let te = vector(nmax + 1)*tr + tfirst
end
let counts = vector(16)*0
let bub = 0
let kbase = 0
let kdone = 0
let nnext = 0
let span = 0
while ok = 1
  if span > 1.06 | nnext > nmax - 1
    break
  end
  let nnext = nnext + nchunk
  if nnext > nmax
    let nnext = nmax
  end
  delete all
  let tend = te[nnext] - 0.2*tr
  stop when time > $&tend
  resume
  delete all
  let k = kdone
  while k < nnext - 1
    let tk = te[k]
    let tck = -1
    let tz = -1
    let tz2 = -1
    meas tran tck when v(ckref)=$&vh rise=1 td=$&tk > /dev/null
    if tck < tk
      echo tdc: CKREF edge $&k was not found and no figure is printed
      let ok = 0
      break
    end
    let tzs = tck - tp
    meas tran tz when v(a0)=v(b0) rise=1 td=$&tzs > /dev/null
    meas tran tz2 when v(a0)=v(b0) rise=2 td=$&tzs > /dev/null
    if tz < tzs | tz2 < tz
      echo tdc: tap 0 crossings around CKREF edge $&k were not found and no figure is printed
      let ok = 0
      break
    end
    let tloc = tz2 - tz
    let p = (tck - tz)/tloc
    let ph[k] = p - floor(p)
    if k > 0
      let dp = ph[k] - ph[k-1]
      let u[k] = u[k-1] + dp - floor(dp + 0.5)
    else
      let u[k] = ph[k]
    end
    let tq = te[k+1]
    let nb = 0
    let j = 0
    while j < 16
      let jn = j + 1 - 16*floor((j + 1)/16)
      meas tran qa find v(q$&j) at=$&tq > /dev/null
      meas tran qb find v(q$&jn) at=$&tq > /dev/null
      if qa > vh & qb < vh
        let nb = nb + 1
        let code[k] = j
      end
      let j = j + 1
    end
    if nb = 1
      let cd = code[k]
      let counts[cd] = counts[cd] + 1
    else
      let code[k] = -1
      let bub = bub + 1
    end
    let k = k + 1
  end
  let kdone = nnext - 1
  let span = u[kdone-1] - u[0]

  * retune from edge nnext on
  let nfit = kdone - 1 - kbase
  if ok = 1
    if nfit > 3
      if nnext < nmax
        let step = (u[kdone-1] - u[kbase])/nfit
        if step > 0.005
          if step < 0.05
            let tr = tr + (1/64 - step)*tloc
            let tb = te[nnext]
            let m = nnext
            while m < nmax + 1
              let te[m] = tb + (m - nnext)*tr
              let m = m + 1
            end
            let trns = tr*1e9
            let tfns = tb*1e9
            alter vtr dc = $&trns
            alter vfirst dc = $&tfns
            let kbase = nnext
          end
        end
      end
    end
  end
end
let nsamp = kdone

* code boundaries along the unwrapped phase
if ok = 1
  let thr = vector(16)*0
  let seen = vector(16)*0
  let reversals = 0
  let g = -1
  let k = 0
  while k < nsamp
    if code[k] > -1
      if g > -1
        let st = code[k] - code[g]
        let st = st - 16*floor(st/16)
        if st > 0 & st < 8
          let mid = (u[g] + u[k])/2
          let s = 1
          while s < st + 1
            let j = code[g] + s
            let j = j - 16*floor(j/16)
            if seen[j] = 0
              let thr[j] = mid
              let seen[j] = 1
            end
            let s = s + 1
          end
        end
        if st > 7
          let reversals = reversals + 1
        end
      end
      let g = k
    end
    let k = k + 1
  end
end

* figures
if ok = 1
  let missing_codes = 0
  let m = 0
  while m < 16
    if counts[m] = 0
      let missing_codes = missing_codes + 1
    end
    let m = m + 1
  end
  let bubbles = bub
  let sweep_periods = span
  let samples = nsamp
  echo samples per code from code 0 to 15: $&counts
  print missing_codes bubbles reversals sweep_periods samples dco_ghz
  if mean(seen) < 1
    echo tdc: the sweep did not cross every code boundary and dnl_lsb is not printed
  else
    let dnl_lsb = 0
    let m = 0
    while m < 16
      let mn = m + 1 - 16*floor((m + 1)/16)
      let wd = thr[mn] - thr[m]
      let wd = wd - floor(wd)
      let e = abs(16*wd - 1)
      if e > dnl_lsb
        let dnl_lsb = e
      end
      let m = m + 1
    end
    print dnl_lsb
  end
end

* tap levels and lane duty over the last 4 periods
if ok = 1
  let tw = tend - 5*tp
  meas tran tap_high_v max v(a0) from=$&tw to=$&tend
  meas tran tap_low_v min v(a0) from=$&tw to=$&tend
  let lane_duty_pct = 50
  let ln = 0
  while ln < 16
    let r1 = -1
    let r5 = -1
    meas tran r1 when v(lane$&ln)=$&vh rise=1 td=$&tw > /dev/null
    meas tran r5 when v(lane$&ln)=$&vh rise=5 td=$&tw > /dev/null
    if r1 < tw | r5 < r1
      echo tdc: lane $&ln has no four whole periods at the end and lane_duty_pct is not printed
      let ok = 0
      break
    end
    let hi = 0
    let n = 1
    while n < 5
      let ri = -1
      let fi = -1
      meas tran ri when v(lane$&ln)=$&vh rise=$&n td=$&tw > /dev/null
      meas tran fi when v(lane$&ln)=$&vh fall=1 td=$&ri > /dev/null
      let hi = hi + fi - ri
      let n = n + 1
    end
    let d = 100*hi/(r5 - r1)
    if abs(d - 50) > abs(lane_duty_pct - 50)
      let lane_duty_pct = d
    end
    let ln = ln + 1
  end
  if ok = 1
    print lane_duty_pct
  end
end
.endc
.end
