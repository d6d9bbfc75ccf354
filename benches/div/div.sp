* ----------------------------------------------------------------------------
* div.sp   Divide-by-32 against input frequency, ring-fitted taps
* ----------------------------------------------------------------------------
* The input frequency steps 2.8, 3.2, 3.6, then 3.7 to 4.0 GHz by 0.1 GHz and on to 6.0 GHz by
* 0.2 GHz, 136 input cycles a step after a 64-cycle pre-roll. A step passes when every div_clk
* period holds 32 input cycles (within half a cycle) and at least three were counted.

* ---- include -----------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @DIR@/fit.param

* ---- options -----------------------------------------------------------------
.options method=trap

* ---- stimulus ----------------------------------------------------------------
* The tap's own waveform, five harmonics fitted to the loaded ring at this corner, swept in
* phase (cycles, piecewise linear) and driven through half the line impedance 16 Ls f, as a tap
* sees the line both ways (Ls = 0.8 nH a section).
Vphi phi 0 pwl(
+ 0 0 22.857143n 64 71.428571n 200 113.928571n 336 151.706349n 472 188.463106n 608
+ 224.252580n 744 259.124375n 880 293.124375n 1016 325.505327n 1152 356.414418n 1288 385.979635n 1424
+ 414.312969n 1560 441.512969n 1696 467.666815n 1832 492.852000n 1968 517.137714n 2104 540.585990n 2240
+ 563.252657n 2376 595.252657n 2472 )
Btap src 0 V = {fdc}
+ + {fc1}*cos(2*pi*v(phi)) + {fs1}*sin(2*pi*v(phi)) + {fc2}*cos(4*pi*v(phi)) + {fs2}*sin(4*pi*v(phi))
+ + {fc3}*cos(6*pi*v(phi)) + {fs3}*sin(6*pi*v(phi)) + {fc4}*cos(8*pi*v(phi)) + {fs4}*sin(8*pi*v(phi))
+ + {fc5}*cos(10*pi*v(phi)) + {fs5}*sin(10*pi*v(phi))
Rsrc src ckin {8*0.8n/fperiod}

* ---- supplies ----------------------------------------------------------------
Vdrv vdd  0 {vdd}
Vdiv vddd 0 {vdd}       $ div32 alone, for its power

* ---- driver: tap buffer with its lane and saff loads -------------------------
xtb  ckin lane ck vdd 0 tap_buf
xll  lane vdd 0 lane_load
xsa  ck cks sq vdd 0 saff
Vcks cksrc 0 pulse(0 {vdd} 1n 30p 30p 4.97n 10n)
Rcks cksrc cks 50

* ---- device under test -------------------------------------------------------
xdut ck out vddd 0 div32

* ---- loads -------------------------------------------------------------------
Cw_out out 0 5f         $ estimate: div_clk wire
XLN  outb out 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XLP  outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input

* ---- control -----------------------------------------------------------------
.control
set num_threads=1
save v(ck) v(out) v(vdd) v(lane) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) i(vdiv)

* step ends, then the end of the tail
* A step is judged once the next one has run, because its last edge search reaches past its own
* end. The run stops there after the first failed step, since no later step can raise f_max.
compose ends values 71.428571e-9 113.928571e-9 151.706349e-9 188.463106e-9 224.252580e-9 259.124375e-9 293.124375e-9 325.505327e-9 356.414418e-9 385.979635e-9 414.312969e-9 441.512969e-9 467.666815e-9 492.852000e-9 517.137714e-9 540.585990e-9 563.252657e-9 595.252657e-9
let k = 0
let tnext = ends[1]
stop when time > $&tnext
tran 1p 595.252657n 0 3.33p
let vth = v(vdd)[0]/2
let vsup = v(vdd)[0]
let ts = 22.857143e-9
let fmax = 0
let failed = 0
let p32 = -1
let d32 = -1
let duty = -1
foreach fg 2.8 3.2 3.6 3.7 3.8 3.9 4 4.2 4.4 4.6 4.8 5 5.2 5.4 5.6 5.8 6
  let f = $fg*1e9
  let te = ts + 136/f
  let t = ts + 8/f
  let nint = 0
  let bad = 0
  let tfirst = -1
  let tprev = -1
  let go = 1
  while go > 0
    let edge_out = -1
    meas tran edge_out when v(out)=$&vth rise=1 td=$&t > /dev/null
    if edge_out < t
      let bad = 1
      let go = 0
    else
      if edge_out > te
        let go = 0
      else
        if tprev > 0
          let ncyc = (edge_out - tprev)*f
          if abs(ncyc - 32) > 0.5
            let bad = 1
          end
          let nint = nint + 1
        else
          let tfirst = edge_out
        end
        let tprev = edge_out
        let t = edge_out + 1/f
      end
    end
  end
  if nint < 3
    let bad = 1
  end
  if bad > 0
    let failed = 1
  end
  if failed < 1
    let fmax = f/1e9
  end
  echo step at $fg GHz: $&nint output periods counted, failed if 1: $&bad
  if abs(f - 3.2e9) < 1e6
    if bad < 1
      let idiv = 0
      meas tran idiv avg i(vdiv) from=$&tfirst to=$&tprev > /dev/null
      let p32 = -idiv*vsup*1000
      let tq5 = -1
      let tq4 = -1
      let tq3 = -1
      let tq2 = -1
      let tq1 = -1
      let tck = -1
      let td5 = tprev - 32/f
      meas tran tq5 when v(xdut.q5)=$&vth fall=1 td=$&td5 > /dev/null
      let td4 = tq5 - 16/f
      meas tran tq4 when v(xdut.q4)=$&vth rise=1 td=$&td4 > /dev/null
      let td3 = tq4 - 8/f
      meas tran tq3 when v(xdut.q3)=$&vth rise=1 td=$&td3 > /dev/null
      let td2 = tq3 - 4/f
      meas tran tq2 when v(xdut.q2)=$&vth rise=1 td=$&td2 > /dev/null
      let td1 = tq2 - 2/f
      meas tran tq1 when v(xdut.q1)=$&vth rise=1 td=$&td1 > /dev/null
      let tdc = tq1 - 1/f
      meas tran tck when v(ck)=$&vth rise=1 td=$&tdc > /dev/null
      if (tq5 > td5) & (tq4 > td4) & (tq3 > td3) & (tq2 > td2) & (tq1 > td1) & (tck > tdc) & (tq5 < tprev)
        let d32 = (tprev - tck)*1e12
      end
      let hi = 0
      let lr1 = -1
      let lr5 = -1
      meas tran lr1 when v(lane)=$&vth rise=1 td=$&tfirst > /dev/null
      meas tran lr5 when v(lane)=$&vth rise=5 td=$&tfirst > /dev/null
      let n = 1
      while n < 5
        let lri = -1
        let lfi = -1
        meas tran lri when v(lane)=$&vth rise=$&n td=$&tfirst > /dev/null
        meas tran lfi when v(lane)=$&vth fall=1 td=$&lri > /dev/null
        let hi = hi + lfi - lri
        let n = n + 1
      end
      if (lr1 > tfirst) & (lr5 > lr1)
        let duty = 100*hi/(lr5 - lr1)
      end
    end
  end
  let ts = te

  * next step, or none after a failure
  if failed > 0
    echo note: the sweep stopped after the step at $fg GHz failed
    break
  end
  let k = k + 1
  if k < 17
    delete all
    let tnext = ends[k+1]
    stop when time > $&tnext
    resume
  end
end
let f_max_ghz = fmax
print f_max_ghz
if failed < 1
  echo note: no step failed up to 6.0 GHz, so f_max_ghz is the top of the sweep
end
if p32 > 0
  let div_power_mw = p32
  print div_power_mw
else
  echo note: the 3.2 GHz step did not divide by 32, no power figure
end
if d32 > 0
  let div_delay_ps = d32
  print div_delay_ps
else
  echo note: the ck-to-out delay at 3.2 GHz was not found
end
if duty > 0
  let lane_duty_pct = duty
  print lane_duty_pct
else
  echo note: no lane duty cycle at 3.2 GHz
end
.endc
.end
