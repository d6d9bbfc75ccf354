* ----------------------------------------------------------------------------
* fit.sp   Ring on transistors for the behavioural oscillator's fit
* ----------------------------------------------------------------------------
* Stages: S5, T0, T15 and T8 again at the codes the fit chose before at this corner; where the
* corner has none, or they are over 0.5% from 3.2 GHz, S0 the centre code; S1 to S4 (only when
* S0 is over 0.1% from 3.2 GHz) the coarse and medium codes nearest 3.2 GHz, S4 up to three
* times; then T0, T15 and T8 again, the tracking points, the last for the ring's drift. Tap 4
* is timed because tap 0's smp also clocks div32, whose state moves its edges by about 1 ps
* from cycle to cycle.

* ---- models and cells
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/ring.sp
.include @ROOT@/circuits/tdc.sp
.options method=trap klu

* ---- supply, and the bias enable through the bench's 1 kohm, both up from the operating point
* with the ring's supply vr at its running value where the corner has one
Vdd vdd 0 {vdd}
Ven ven 0 {vdd}
Ren ven en 1k

* ---- bank codes: DC levels set by the control section, each through 10 kohm (bench drive)
Vc0 vc0 0 dc 0
Vc1 vc1 0 dc 0
Vc2 vc2 0 dc 0
Vm0 vm0 0 dc 0
Vm1 vm1 0 dc 0
Vm2 vm2 0 dc 0
Vm3 vm3 0 dc 0
Vt0 vt0 0 dc 0
Vt1 vt1 0 dc 0
Vt2 vt2 0 dc 0
Vt3 vt3 0 dc 0
Rc0 vc0 c0 10k
Rc1 vc1 c1 10k
Rc2 vc2 c2 10k
Rm0 vm0 m0 10k
Rm1 vm1 m1 10k
Rm2 vm2 m2 10k
Rm3 vm3 m3 10k
Rt0 vt0 t0 10k
Rt1 vt1 t1 10k
Rt2 vt2 t2 10k
Rt3 vt3 t3 10k

* ---- the ring, its bias and its bank drivers
Xbias en vdd 0 vr bias_beta
Xring a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vr vdd 0 gc0 gc1 gc2 gm0 gm1 gm2 gm3 gt0 gt1 gt2 gt3 ring
Xdrv c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 gc0 gc1 gc2 gm0 gm1 gm2 gm3 gt0 gt1 gt2 gt3 vdd 0 bank_drv
* one small differential kick across tap 0 (30 fC) starts the ring; it launches both
* directions alike and the offset gates make the ring turn forward
Ikick b0 a0 pulse(0 0.5m 0.1n 20p 20p 40p 1)
@VR_IC@

* ---- tap buffers, each with its lane load (tap k = a_k, k < 8; b_(k-8), k >= 8)
Xb0 a0 ph0 smp0 vdd 0 tap_buf
Xb1 a1 ph1 smp1 vdd 0 tap_buf
Xb2 a2 ph2 smp2 vdd 0 tap_buf
Xb3 a3 ph3 smp3 vdd 0 tap_buf
Xb4 a4 ph4 smp4 vdd 0 tap_buf
Xb5 a5 ph5 smp5 vdd 0 tap_buf
Xb6 a6 ph6 smp6 vdd 0 tap_buf
Xb7 a7 ph7 smp7 vdd 0 tap_buf
Xb8 b0 ph8 smp8 vdd 0 tap_buf
Xb9 b1 ph9 smp9 vdd 0 tap_buf
Xb10 b2 ph10 smp10 vdd 0 tap_buf
Xb11 b3 ph11 smp11 vdd 0 tap_buf
Xb12 b4 ph12 smp12 vdd 0 tap_buf
Xb13 b5 ph13 smp13 vdd 0 tap_buf
Xb14 b6 ph14 smp14 vdd 0 tap_buf
Xb15 b7 ph15 smp15 vdd 0 tap_buf
Xl0 ph0 vdd 0 lane_load
Xl1 ph1 vdd 0 lane_load
Xl2 ph2 vdd 0 lane_load
Xl3 ph3 vdd 0 lane_load
Xl4 ph4 vdd 0 lane_load
Xl5 ph5 vdd 0 lane_load
Xl6 ph6 vdd 0 lane_load
Xl7 ph7 vdd 0 lane_load
Xl8 ph8 vdd 0 lane_load
Xl9 ph9 vdd 0 lane_load
Xl10 ph10 vdd 0 lane_load
Xl11 ph11 vdd 0 lane_load
Xl12 ph12 vdd 0 lane_load
Xl13 ph13 vdd 0 lane_load
Xl14 ph14 vdd 0 lane_load
Xl15 ph15 vdd 0 lane_load

* ---- smp loads: the TDC (clocked by ref_rx from a 100 MHz reference through 50 ohm, 100 ps
* edges), div32 on tap 0 and div32_dummy on the others
Vref refs 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref refs refin 50
Xrx refin ckref vdd 0 ref_rx
Cckl ckref 0 5f $ estimate: the logic's clock pin
Xtdc smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 ckref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 tdc
Xdiv smp0 divclk vdd 0 div32
Cdivclk divclk 0 5f $ estimate: div_clk wire to the logic's input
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(smp0) v(smp4) v(divclk) v(ckref) v(refin) v(xdiv.q1) v(xdiv.q2) v(xdiv.q3) v(xdiv.q4) v(xdiv.q5) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let vd = @VDD@
let f0 = 3.2e9
* A stage that moves the coarse or medium code holds its periods at the lowest band (2.69 GHz
* at ss, extracted ring); a tracking stage at 95% of the last stage's frequency. Sized from the
* last stage, the centre code's window after the first codes at ss (coarse 2 to 4, two coarse
* steps of 2.4%) held too few periods.
let flow = 2.5e9
let tstep = 312.5e-12/50
let tpoll = 1e-9
let tlimit = 30e-9
* Started from the running vr, the ring at tt read 3194.3 MHz 5 to 8 ns after the kick, and
* 3196.1 MHz 12 to 15 and 29 to 32 ns after it (this bench's fit at tt, extracted ring), so the
* first stage waits 10 ns.
let tsettle = 10e-9
let c = @COARSE@
let m = @MEDIUM@
let t = 8
let stage = @STAGE@
let fprev = flow
let ncorr = 0
let ok = 1

* ---- stages
* 0 S0, 1 S1, 2 S2, 3 S3, 4 S4, 5 S5, 6 T0, 7 T15, 8 T8 again (drift), 9 done; T8 is the last
* of S5, S0, S3, S4 before T0
let first = 1
while ok = 1
  if stage > 8
    break
  end

  * ---- bank code bits to the sources
  let i = 0
  foreach s vc0 vc1 vc2
    let vb = vd*(floor(c/2^i) - 2*floor(c/2^(i+1)))
    alter $s dc = $&vb
    let i = i + 1
  end
  let i = 0
  foreach s vm0 vm1 vm2 vm3
    let vb = vd*(floor(m/2^i) - 2*floor(m/2^(i+1)))
    alter $s dc = $&vb
    let i = i + 1
  end
  let i = 0
  foreach s vt0 vt1 vt2 vt3
    let vb = vd*(floor(t/2^i) - 2*floor(t/2^(i+1)))
    alter $s dc = $&vb
    let i = i + 1
  end

  * ---- start-up: run in steps of tpoll until smp0 swings rail to rail, then tsettle more
  if first = 1
    let tend = tpoll
    stop when time > $&tend
    * tstop lies beyond every stage: each stage pauses at its stop, and the last stays paused
    tran $&tstep 1u 0 $&tstep
    let started = 0
    while started = 0
      delete all
      let tfrom = tend - tpoll
      let vmax = 0
      let vmin = 0
      meas tran vmax max v(smp0) from=$&tfrom to=$&tend
      meas tran vmin min v(smp0) from=$&tfrom to=$&tend
      if vmax - vmin > 0.8*vd
        let started = 1
        let tend = tend + tsettle
      else
        if tend > tlimit
          echo FITERROR the ring did not start within $&tlimit s of the kick
          let ok = 0
          break
        end
        let tend = tend + tpoll
      end
      stop when time > $&tend
      resume
    end
    if ok = 0
      break
    end
    echo FITSTART $&tend
  end

  * ---- run the stage: wait twait after the code change, then count np periods
  * Waits from the stage windows of this bench's fit at tt run with 9.5 ns stages (extracted
  * ring), each read again over 10 periods from twait on: the search stages S1 and S2 read
  * within 0.1 and 1.2 MHz of their whole windows after 1.5 ns, the medium jump into S3 within
  * 0.7 MHz after 3 ns, and S4, T0, T15 and T8 within 0.1 MHz after 2 ns. Fewer than 10 periods
  * can leave fit.py too few edges beside a CKREF edge.
  let twait = 2e-9
  let np = 10
  if first = 1
    let twait = 0
  end
  if stage = 1 | stage = 2
    let twait = 1.5e-9
  end
  if stage = 3 | (stage = 0 & first = 0)
    let twait = 3e-9
  end
  let fwin = flow
  if stage > 5 & first = 0
    let fwin = 0.95*fprev
  end
  let first = 0
  let tbeg = tend
  let tend = tbeg + twait + np/fwin + 0.2e-9
  let rlast = np + 1
  delete all
  stop when time > $&tend
  resume
  delete all
  let tms = tbeg + twait
  let ta = -1
  let tb = -1
  meas tran ta when v(smp4)=$&vd/2 rise=1 td=$&tms
  meas tran tb when v(smp4)=$&vd/2 rise=$&rlast td=$&tms
  if tb < 0
    echo FITERROR stage $&stage: no $&np periods of smp4 between $&tms and $&tend
    let ok = 0
    break
  end
  let f = np/(tb - ta)
  let fprev = f
  echo FITSTAGE $&stage $&c $&m $&t $&tms $&tend $&f

  * ---- next stage's codes
  if stage = 5
    if abs(f/f0 - 1) < 5e-3
      let stage = 6
      let t = 0
    else
      let stage = 0
      let c = 4
      let m = 8
    end
    continue
  end
  if stage = 0
    let f_s0 = f
    if abs(f/f0 - 1) < 1e-3
      let stage = 6
      let t = 0
    else
      let stage = 1
      if f < f0
        let c = 3
      else
        let c = 5
      end
    end
    continue
  end
  if stage = 1
    let dc = (1/(f*f) - 1/(f_s0*f_s0))/(c - 4)
    let c = 4
    if f_s0 < f0
      let m = 0
    else
      let m = 15
    end
    let stage = 2
    continue
  end
  if stage = 2
    let dm = (1/(f*f) - 1/(f_s0*f_s0))/(m - 8)
    * the pair (c, m) whose 1/f^2 lies nearest that of 3.2 GHz
    let y = 1/(f0*f0) - 1/(f_s0*f_s0)
    let best = 1
    let cc = 0
    while cc < 8
      let mm = 8 + nint((y - (cc - 4)*dc)/dm)
      if mm < 0
        let mm = 0
      end
      if mm > 15
        let mm = 15
      end
      let err = abs((cc - 4)*dc + (mm - 8)*dm - y)*f0*f0
      if err < best
        let best = err
        let c = cc
        let m = mm
      end
      let cc = cc + 1
    end
    let stage = 3
    continue
  end
  if stage = 3 | stage = 4
    * up to three medium corrections while the codes miss 3.2 GHz by over 0.6 of a medium step; past
    * either end of the medium bank the coarse code moves by one, and the medium code by the
    * estimated medium steps of a coarse step (at ss the first pick, coarse 2 and medium 3, read
    * 3.165 GHz, and medium 0 only 3.189 GHz)
    let nm = (1/(f0*f0) - 1/(f*f))/dm
    if abs(nm) > 0.6 & ncorr < 3
      let ncorr = ncorr + 1
      let mt = m + nm
      let m = nint(mt)
      if mt < -0.5 & c > 0
        let c = c - 1
        let m = nint(mt + dc/dm)
      end
      if mt > 15.5 & c < 7
        let c = c + 1
        let m = nint(mt - dc/dm)
      end
      if m < 0
        let m = 0
      end
      if m > 15
        let m = 15
      end
      let stage = 4
    else
      let stage = 6
      let t = 0
    end
    continue
  end
  if stage = 6
    let stage = 7
    let t = 15
    continue
  end
  if stage = 7
    let stage = 8
    let t = 8
    continue
  end
  if stage = 8
    let stage = 9
  end
end
if ok = 1
  echo FITDONE
end
wrdata @DIR@/fit_wave.txt v(smp0) v(smp4) v(divclk) v(ckref) v(refin) v(xdiv.q1) v(xdiv.q2) v(xdiv.q3) v(xdiv.q4) v(xdiv.q5) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
rusage time
quit
.endc
.end
