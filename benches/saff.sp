* ----------------------------------------------------------------------------
* saff.sp   Sense-amplifier flop and tap buffer on the ring
* ----------------------------------------------------------------------------
* The flop must give q = 0, 1, 0 for d at 20 mV below, above and below its own reference on
* three rising ck edges, each within 4 ns, and hold q between edges. The tap buffers are driven
* by the transistor ring at its centre code, each with its lane and TDC loads.

* ---- include -----------------------------------------------------------------
.include ../circuits/ring.sp
.include ../circuits/tdc.sp

* ---- options -----------------------------------------------------------------
.options method=trap klu

* ---- parameters --------------------------------------------------------------
.param tck   = 10n      $ reference period
.param tedge = 30p      $ ck source edge

* ---- supplies ----------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vdds vdds 0 {vdd}       $ saff under test
Vddb vddb 0 {vdd}       $ tap 0 buffer alone
Vddn vddn 0 {vdd}       $ tap 0 lane_load's own inverters
Ven  en_s 0 {vdd}
Ren  en_s en 1k         $ enable from the logic

* ---- saff with a small input -------------------------------------------------
Vck  cks 0 pulse(0 {vdd} 2n {tedge} {tedge} {tck/2-tedge} {tck})
Rck  cks ck 50
Vd1  dsa 0 DC 0.9       $ set to vref - 20 mV in the control section
Vd2  dsb dsa pulse(0 0.04 7n 100p 100p {tck-100p} 40n)
Rd   dsb d 50
Xs   d ck q vdds 0 saff
XLN  ql q 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ logic input
XLP  ql q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ logic input
Cq   q 0 5f             $ estimate: wire to the logic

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

* ---- tap buffers with their lane, TDC and divider loads -----------------------
Xb0 a0 lane0 smp0 vddb 0 tap_buf
Xl0 lane0 vddn 0 lane_load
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
Cdivclk divclk 0 5f     $ estimate: div_clk wire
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
Xtdc smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 ck qt0 qt1 qt2 qt3 qt4 qt5 qt6 qt7 qt8 qt9 qt10 qt11 qt12 qt13 qt14 qt15 vdd 0 tdc

* ---- control -----------------------------------------------------------------
.control
set num_threads=1
op
let vrp = v(xs.vref) - 0.02
let vrf = v(xs.vref)
let vh = v(vdds)/2
let vlo = v(vdds)*0.2
let vhi = v(vdds)*0.8
let vdv = v(vdds)
set vm = $&vrp
set vr = $&vrf
set vh = $&vh
set vlo = $&vlo
set vhi = $&vhi
set vdv = $&vdv
alter vd1 dc = $vm
save v(ck) v(q) v(a0) v(vdds) i(vddb) i(vddn) v(lane0) v(lane1) v(lane2) v(lane3) v(lane4) v(lane5) v(lane6) v(lane7) v(lane8) v(lane9) v(lane10) v(lane11) v(lane12) v(lane13) v(lane14) v(lane15)
tran 6.25p 31n 0 6.25p

* saff: q low at edge 1, rises at edge 2, falls at edge 3
let tckr2 = 1
let tckr3 = 1
let tqr = 0
let tqf = 0
meas tran tckr2 when v(ck)=$vh rise=2 > /dev/null
meas tran tckr3 when v(ck)=$vh rise=3 > /dev/null
meas tran tqr when v(q)=$vh rise=1 from=12n to=22n > /dev/null
meas tran tqf when v(q)=$vh fall=1 from=22n to=31n > /dev/null
meas tran q1 find v(q) at=11.9n > /dev/null
meas tran q2min min v(q) from=16n to=21.9n > /dev/null
meas tran q3max max v(q) from=26n to=30.9n > /dev/null
let herr = 0
if q1 > $vlo
  let herr = herr + 1
end
if q2min < $vhi
  let herr = herr + 1
end
if q3max > $vlo
  let herr = herr + 1
end
if tqr > tckr2 & tqf > tckr3
  let saff_resolve_ns = (tqr - tckr2)*1e9
  if (tqf - tckr3)*1e9 > saff_resolve_ns
    let saff_resolve_ns = (tqf - tckr3)*1e9
  end
  print saff_resolve_ns
else
  echo saff: no q edge after the second or third ck edge and saff_resolve_ns is not printed
end
let saff_hold_errors = herr
let saff_vref_v = $vr
print saff_hold_errors saff_vref_v

* tap levels, tap 0 buffer edges and power over 20 to 30 ns
meas tran tap_high_v max v(a0) from=20n to=30n
meas tran tap_low_v min v(a0) from=20n to=30n
let vmid = (tap_high_v + tap_low_v)/2
meas tran tar when v(a0)=$&vmid rise=1 td=25n > /dev/null
meas tran tlr0 when v(lane0)=$vh rise=1 td=$&tar > /dev/null
meas tran taf when v(a0)=$&vmid fall=1 td=25n > /dev/null
meas tran tlf0 when v(lane0)=$vh fall=1 td=$&taf > /dev/null
meas tran tlra when v(lane0)=$vlo rise=1 td=25n > /dev/null
meas tran tlrb when v(lane0)=$vhi rise=1 td=$&tlra > /dev/null
meas tran tlfa when v(lane0)=$vhi fall=1 td=25n > /dev/null
meas tran tlfb when v(lane0)=$vlo fall=1 td=$&tlfa > /dev/null
meas tran lmax max v(lane0) from=20n to=30n > /dev/null
meas tran lmin min v(lane0) from=20n to=30n > /dev/null
meas tran ib avg i(vddb) from=20n to=30n > /dev/null
meas tran il avg i(vddn) from=20n to=30n > /dev/null
let tapbuf_delay_ps = (tlr0 - tar)*1e12
let tapbuf_delay_fall_ps = (tlf0 - taf)*1e12
let lane_rise_ps = (tlrb - tlra)*1e12
let lane_fall_ps = (tlfb - tlfa)*1e12
let lane_high_v = lmax
let lane_low_v = lmin
let tapbuf_power_mw = -ib*$vdv*1e3
let laneload_power_mw = -il*$vdv*1e3
print tapbuf_delay_ps tapbuf_delay_fall_ps lane_rise_ps lane_fall_ps
print lane_high_v lane_low_v tapbuf_power_mw laneload_power_mw

* lane duty, worst of sixteen, four periods from 26 ns
let lane_duty_pct = 50
let ok = 1
let ln = 0
while ln < 16
  let r1 = -1
  let r5 = -1
  meas tran r1 when v(lane$&ln)=$vh rise=1 td=26n > /dev/null
  meas tran r5 when v(lane$&ln)=$vh rise=5 td=26n > /dev/null
  if r1 < 26e-9 | r5 < r1
    echo saff: lane $&ln has no four whole periods after 26 ns and lane_duty_pct is not printed
    let ok = 0
    break
  end
  let hi = 0
  let n = 1
  while n < 5
    let ri = -1
    let fi = -1
    meas tran ri when v(lane$&ln)=$vh rise=$&n td=26n > /dev/null
    meas tran fi when v(lane$&ln)=$vh fall=1 td=$&ri > /dev/null
    let hi = hi + fi - ri
    let n = n + 1
  end
  let dt = 100*hi/(r5 - r1)
  if abs(dt - 50) > abs(lane_duty_pct - 50)
    let lane_duty_pct = dt
  end
  let ln = ln + 1
end
if ok = 1
  print lane_duty_pct
end
.endc
.end
