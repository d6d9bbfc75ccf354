* startup: power-up of bias and ring from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp   Power-up of bias and ring from a supply ramp
* ----------------------------------------------------------------------------

* ---- include -----------------------------------------------------------------
.include ../../circuits/ring.sp
.include ../../circuits/tdc.sp

* ---- options -----------------------------------------------------------------
.option method=trap klu

* ---- parameters --------------------------------------------------------------
.param tramp = 20n
.param tsave = 15n
.param tstop = 120n
.param tkick = 40n
.param tmax  = 100p
.tran 10p {tstop} {tsave} {tmax}

* ---- sources -----------------------------------------------------------------
* ring and bias on their own supply, for the bias current
VDDR  vddr_s 0    pwl(0 0 {tramp} {vdd})
RDDR  vddr_s vddr 0.2
VDDL  vddl_s 0    pwl(0 0 {tramp} {vdd})
RDDL  vddl_s vddl 0.2

* enable tied high, as the logic holds it
REN   vddl   en   1k

* centre code: coarse 4, medium 8, tracking 8
RCI0  ci0  0    1k
RCI1  ci1  0    1k
RCI2  ci2  vddl 1k
RMI0  mi0  0    1k
RMI1  mi1  0    1k
RMI2  mi2  0    1k
RMI3  mi3  vddl 1k
RTI0  ti0  0    1k
RTI1  ti1  0    1k
RTI2  ti2  0    1k
RTI3  ti3  vddl 1k

* reference clock idle
VCK   ck_s   0    0
RCK   ck_s   ck   50

* ---- device under test -------------------------------------------------------
* One kick across tap 0 launches both directions alike: 20 ns after a 20 ns ramp, when the bias
* is up at every corner, and 10 ns before the end of a 500 ns ramp. Without it the ring grows
* from rounding error alone, at a rate set by the step control (at ss it had not started 50 ns
* after a 20 ns ramp).
IKICK b0 a0 pulse(0 0.1m {tkick} 20p 20p 40p 1)
XBIAS en vddr 0 vr bias_beta
XRING a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vr vddr 0 c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring
XDRV  ci0 ci1 ci2 mi0 mi1 mi2 mi3 ti0 ti1 ti2 ti3 c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 vddl 0 bank_drv

* ---- loads -------------------------------------------------------------------
XTB0  a0  lane0  smp0  vddl 0 tap_buf
XLL0  lane0  vddl 0 lane_load
XDD0  smp0  vddl 0 div32_dummy
XTB1  a1  lane1  smp1  vddl 0 tap_buf
XLL1  lane1  vddl 0 lane_load
XDD1  smp1  vddl 0 div32_dummy
XTB2  a2  lane2  smp2  vddl 0 tap_buf
XLL2  lane2  vddl 0 lane_load
XDD2  smp2  vddl 0 div32_dummy
XTB3  a3  lane3  smp3  vddl 0 tap_buf
XLL3  lane3  vddl 0 lane_load
XDD3  smp3  vddl 0 div32_dummy
XTB4  a4  lane4  smp4  vddl 0 tap_buf
XLL4  lane4  vddl 0 lane_load
XDD4  smp4  vddl 0 div32_dummy
XTB5  a5  lane5  smp5  vddl 0 tap_buf
XLL5  lane5  vddl 0 lane_load
XDD5  smp5  vddl 0 div32_dummy
XTB6  a6  lane6  smp6  vddl 0 tap_buf
XLL6  lane6  vddl 0 lane_load
XDD6  smp6  vddl 0 div32_dummy
XTB7  a7  lane7  smp7  vddl 0 tap_buf
XLL7  lane7  vddl 0 lane_load
XDD7  smp7  vddl 0 div32_dummy
XTB8  b0  lane8  smp8  vddl 0 tap_buf
XLL8  lane8  vddl 0 lane_load
XDD8  smp8  vddl 0 div32_dummy
XTB9  b1  lane9  smp9  vddl 0 tap_buf
XLL9  lane9  vddl 0 lane_load
XDD9  smp9  vddl 0 div32_dummy
XTB10 b2  lane10 smp10 vddl 0 tap_buf
XLL10 lane10 vddl 0 lane_load
XDD10 smp10 vddl 0 div32_dummy
XTB11 b3  lane11 smp11 vddl 0 tap_buf
XLL11 lane11 vddl 0 lane_load
XDD11 smp11 vddl 0 div32_dummy
XTB12 b4  lane12 smp12 vddl 0 tap_buf
XLL12 lane12 vddl 0 lane_load
XDD12 smp12 vddl 0 div32_dummy
XTB13 b5  lane13 smp13 vddl 0 tap_buf
XLL13 lane13 vddl 0 lane_load
XDD13 smp13 vddl 0 div32_dummy
XTB14 b6  lane14 smp14 vddl 0 tap_buf
XLL14 lane14 vddl 0 lane_load
XDD14 smp14 vddl 0 div32_dummy
XTB15 b7  lane15 smp15 vddl 0 tap_buf
XLL15 lane15 vddl 0 lane_load
XDD15 smp15 vddl 0 div32_dummy
XTDC smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 ck
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddl 0 tdc

* ---- control -----------------------------------------------------------------
* Each ramp runs at the default step tolerance until 5 ns before its end and then in 2 ns
* chunks. Once tap 0 swings 0.5 V the tolerance is reset after every chunk for about 64 steps a
* period (0.3 to 7): measure.py needs 50 in every period it reads and rejects the run otherwise.
* A ramp stops once full amplitude is proven, no earlier than 8 ns after the kick (20 ns ramp) or
* 5 ns after the ramp (500 ns ramp): in two chunks in a row tap 0 swings at least 1 V, within 2%
* of its swing in the chunk before and at a frequency within 0.3% of it. With one such chunk the
* ss record ended less than 1 ns after the first point at which measure.py could read a start
* time. A ring that never gets there runs on to tstop. An option set while a run is paused takes
* effect only in a run started by `run` from .tran.
* The 500 ns ramp takes steps of up to 500 ps before its chunks. With 100 ps steps the ring grew
* from rounding error about 100 ns before the kick (tt), so the kick started nothing, and those
* 100 ns took half the steps before the chunks; with 500 ps it starts at the kick (tt, ss).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(vr) vddr#branch

let ramp = 0
while ramp lt 2

  * ramp settings, kept in the constant plot so that every run finds them
  if ramp eq 0
    set table = ramp_20ns.txt
    let tquiet = 15n
    let tproof = 48n
  else
    set table = ramp_500ns.txt
    alterparam tramp = 500n
    alterparam tsave = 495n
    alterparam tstop = 600n
    alterparam tkick = 490n
    alterparam tmax = 500p
    reset
    let tquiet = 495n
    let tproof = 505n
  end

  * supply ramp
  option trtol=7
  stop when time > $&tquiet
  run
  delete all

  * chunks to full amplitude
  let tol = 0.3
  option trtol=$&tol
  let tend = tquiet
  let swing1 = 0
  let freq1 = 0
  let steady1 = 0
  let proven = 0
  while proven eq 0
    let tnext = tend + 2n
    stop when time > $&tnext
    resume
    delete all
    let points = length(time)
    let tend = time[points-1]
    * tstop reached (a stop time prints to six digits, so it can land just short of tnext)
    if tend lt tnext - 10p
      break
    end

    * swing, rising edges and steps of the last chunk
    let inside = time gt (tend - 2n)
    let d0 = v(a0) - v(b0)
    let before = d0[0,points-2]
    let after = d0[1,points-1]
    let up = (before lt 0) and (after ge 0) and inside[1,points-1]
    let span = time[1,points-1] - time[0,points-2]
    let cross = time[0,points-2] - before * span / ((after - before) * up + 1 - up)
    let edges = floor(mean(up) * length(up) + 0.5)
    let swing = vecmax(d0 * inside) - vecmin(d0 * inside)
    let freq = 0
    if edges ge 3
      let first = vecmin(cross * up + 1 - up)
      let last = vecmax(cross * up)
      let freq = (edges - 1) / (last - first)
      let steps = floor(mean((time gt first) and (time le last)) * points + 0.5) / (edges - 1)
      if swing gt 0.5
        let gain = (steps / 64) ^ 2
        let gain = (gain gt 0.25) * gain + (gain le 0.25) * 0.25
        let gain = (gain lt 4) * gain + (gain ge 4) * 4
        let tol = tol * gain
        let tol = (tol gt 0.3) * tol + (tol le 0.3) * 0.3
        let tol = (tol lt 7) * tol + (tol ge 7) * 7
        option trtol=$&tol
      end
    end

    * full amplitude proven
    let steady = (swing ge 1) and (abs(swing - swing1) le 0.02 * swing) and (abs(freq - freq1) le 0.003 * freq)
    if (tend ge tproof) and steady and steady1
      let proven = 1
    end
    let steady1 = steady
    let swing1 = swing
    let freq1 = freq
  end

  * record
  let d0 = v(a0) - v(b0)
  let d1 = v(a1) - v(b1)
  let d2 = v(a2) - v(b2)
  let d3 = v(a3) - v(b3)
  let d4 = v(a4) - v(b4)
  let d5 = v(a5) - v(b5)
  let d6 = v(a6) - v(b6)
  let d7 = v(a7) - v(b7)
  let cm0 = v(a0) + v(b0)
  let ib = -i(VDDR)
  wrdata $table d0 d1 d2 d3 d4 d5 d6 d7 cm0 vr ib
  setplot const
  let ramp = ramp + 1
end
.endc
.end
