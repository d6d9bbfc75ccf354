* ----------------------------------------------------------------------------
* fit.sp   Tap 0 waveform of the loaded ring, for the div stimulus
* ----------------------------------------------------------------------------

* ---- include -----------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/ring.sp
.include @ROOT@/circuits/tdc.sp

* ---- options -----------------------------------------------------------------
.options method=trap klu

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

* ---- start-up kick across tap 0 ----------------------------------------------
IKICK b0 a0 pulse(0 0.5m 0.1n 20p 20p 60p 1)

* ---- ring --------------------------------------------------------------------
XBIAS en vdd 0 vr bias_beta
XRING a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vr vdd 0 c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring

* ---- loads: tap buffers, lanes, TDC with its clock idle ----------------------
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
Vck ck_s 0 0
Rck ck_s ck 50           $ CKREF idle
Xtdc smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 ck q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 tdc

* ---- control -----------------------------------------------------------------
.control
set num_threads=1
save v(a0) v(b0)
let tstep = 312.5e-12/50
let tpoll = 2e-9
let tlimit = 20e-9
let tsettle = 6e-9
let ok = 1

* ring start-up, polled until tap 0 swings 0.5 V
let tend = tpoll
stop when time > $&tend
tran $&tstep 60n 0 $&tstep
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
      echo FITERROR the ring did not start within 20 ns
      let ok = 0
      break
    end
    let tend = tend + tpoll
  end
  stop when time > $&tend
  resume
end

* eight whole periods from a rising crossing of tap 0 against tap 8
if ok = 1
  delete all
  let tfrom = tend - 3e-9
  let za = -1
  let zb = -1
  meas tran za when v(a0)=v(b0) rise=1 td=$&tfrom > /dev/null
  meas tran zb when v(a0)=v(b0) rise=9 td=$&tfrom > /dev/null
  if za < tfrom | zb < za
    echo FITERROR no eight whole periods of tap 0
    let ok = 0
  end
end

* Fourier coefficients of tap 0, phase zero at the crossing
if ok = 1
  let tp = (zb - za)/8
  let tt = time
  let np = length(tt)
  let ta = tt[0,np-2]
  let tb = tt[1,np-1]
  let vv = v(a0)
  let va = vv[0,np-2]
  let vb = vv[1,np-1]
  let inw = (ta ge za) and (tb le zb)
  let dt = (tb - ta)*inw
  let tw = mean(dt)*length(dt)
  let xa = 2*pi*(ta - za)/tp
  let xb = 2*pi*(tb - za)/tp
  let dc = mean((va + vb)/2*dt)*length(dt)/tw
  echo FIT period $&tp
  echo FIT dc $&dc
  let n = 1
  while n < 6
    let cn = mean((va*cos(n*xa) + vb*cos(n*xb))*dt)*length(dt)/tw
    let sn = mean((va*sin(n*xa) + vb*sin(n*xb))*dt)*length(dt)/tw
    echo FIT c$&n $&cn
    echo FIT s$&n $&sn
    let n = n + 1
  end
  meas tran vhigh max v(a0) from=$&za to=$&zb > /dev/null
  meas tran vlow min v(a0) from=$&za to=$&zb > /dev/null
  echo FIT high $&vhigh
  echo FIT low $&vlow
end
.endc
.end
