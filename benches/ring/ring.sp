ring: tuning extremes of the rotary ring with its tap loads
* ------------------------------------------------------------------------------
* ring.sp   Lowest and highest frequency of the ring with its tap loads
* ------------------------------------------------------------------------------
* Step error: this deck with the maximum step halved to 3.125 ps (tt_27C_1v80) read f_min
* 0.10% higher (2.9555 GHz) and f_max 0.24% higher (3.5664 GHz).

* ---- include -----------------------------------------------------------------
.include ../../circuits/ring.sp
.include ../../circuits/coil_pi.sp
.include ../../circuits/bias_beta.sp
.include ../../circuits/tap_buf.sp
.include ../../circuits/lane_load.sp
.include ../../circuits/saff.sp
.include ../../circuits/tdc.sp
.include ../../circuits/div32_dummy.sp

* ---- options -----------------------------------------------------------------
.option method=trap klu

* ---- supply ------------------------------------------------------------------
VDD  vdd  0 {vdd}
VEN  en_s 0 {vdd}
REN  en_s en 1k

* ---- bank codes through 1 kohm, 50 ps edges ----------------------------------
* Every bank bit is on (lowest frequency) until 17 ns, then every bit is off.
Vc0 c0_s 0 pwl(0 {vdd} 17.000n {vdd} 17.050n 0)
Rc0 c0_s c0 1k
Vc1 c1_s 0 pwl(0 {vdd} 17.000n {vdd} 17.050n 0)
Rc1 c1_s c1 1k
Vc2 c2_s 0 pwl(0 {vdd} 17.000n {vdd} 17.050n 0)
Rc2 c2_s c2 1k
Vm0 m0_s 0 pwl(0 {vdd} 17.000n {vdd} 17.050n 0)
Rm0 m0_s m0 1k
Vm1 m1_s 0 pwl(0 {vdd} 17.000n {vdd} 17.050n 0)
Rm1 m1_s m1 1k
Vm2 m2_s 0 pwl(0 {vdd} 17.000n {vdd} 17.050n 0)
Rm2 m2_s m2 1k
Vm3 m3_s 0 pwl(0 {vdd} 17.000n {vdd} 17.050n 0)
Rm3 m3_s m3 1k
Vt0 t0_s 0 pwl(0 {vdd} 17.000n {vdd} 17.050n 0)
Rt0 t0_s t0 1k
Vt1 t1_s 0 pwl(0 {vdd} 17.000n {vdd} 17.050n 0)
Rt1 t1_s t1 1k
Vt2 t2_s 0 pwl(0 {vdd} 17.000n {vdd} 17.050n 0)
Rt2 t2_s t2 1k
Vt3 t3_s 0 pwl(0 {vdd} 17.000n {vdd} 17.050n 0)
Rt3 t3_s t3 1k

* ---- start-up kick across tap 0 ----------------------------------------------
* vr settles for over 10 ns after the kick, so the first window opens at 14.5 ns. With every
* bit held on, f_min read there was 0.06% below its value at 35 ns (ff_n40C_1v89).
IKICK b0 a0 pulse(0 0.5m 0.1n 20p 20p 60p 1)

* ---- device under test -------------------------------------------------------
XBIAS en vdd 0 vr bias_beta
XRING a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vr vdd 0 c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring

* ---- tap buffers and lane loads ------------------------------------------------
XTB0  a0 lane0  smp0  vdd 0 tap_buf
XTB1  a1 lane1  smp1  vdd 0 tap_buf
XTB2  a2 lane2  smp2  vdd 0 tap_buf
XTB3  a3 lane3  smp3  vdd 0 tap_buf
XTB4  a4 lane4  smp4  vdd 0 tap_buf
XTB5  a5 lane5  smp5  vdd 0 tap_buf
XTB6  a6 lane6  smp6  vdd 0 tap_buf
XTB7  a7 lane7  smp7  vdd 0 tap_buf
XTB8  b0 lane8  smp8  vdd 0 tap_buf
XTB9  b1 lane9  smp9  vdd 0 tap_buf
XTB10 b2 lane10 smp10 vdd 0 tap_buf
XTB11 b3 lane11 smp11 vdd 0 tap_buf
XTB12 b4 lane12 smp12 vdd 0 tap_buf
XTB13 b5 lane13 smp13 vdd 0 tap_buf
XTB14 b6 lane14 smp14 vdd 0 tap_buf
XTB15 b7 lane15 smp15 vdd 0 tap_buf
XLL0  lane0  vdd 0 lane_load
XLL1  lane1  vdd 0 lane_load
XLL2  lane2  vdd 0 lane_load
XLL3  lane3  vdd 0 lane_load
XLL4  lane4  vdd 0 lane_load
XLL5  lane5  vdd 0 lane_load
XLL6  lane6  vdd 0 lane_load
XLL7  lane7  vdd 0 lane_load
XLL8  lane8  vdd 0 lane_load
XLL9  lane9  vdd 0 lane_load
XLL10 lane10 vdd 0 lane_load
XLL11 lane11 vdd 0 lane_load
XLL12 lane12 vdd 0 lane_load
XLL13 lane13 vdd 0 lane_load
XLL14 lane14 vdd 0 lane_load
XLL15 lane15 vdd 0 lane_load

* ---- sampling loads ------------------------------------------------------------
* div32's clock pin is copied by div32_dummy on every smp net, smp0 included, so nothing
* switches behind the buffers. CKREF is held low, so the flops stay in precharge.
XDD0  smp0  vdd 0 div32_dummy
XDD1  smp1  vdd 0 div32_dummy
XDD2  smp2  vdd 0 div32_dummy
XDD3  smp3  vdd 0 div32_dummy
XDD4  smp4  vdd 0 div32_dummy
XDD5  smp5  vdd 0 div32_dummy
XDD6  smp6  vdd 0 div32_dummy
XDD7  smp7  vdd 0 div32_dummy
XDD8  smp8  vdd 0 div32_dummy
XDD9  smp9  vdd 0 div32_dummy
XDD10 smp10 vdd 0 div32_dummy
XDD11 smp11 vdd 0 div32_dummy
XDD12 smp12 vdd 0 div32_dummy
XDD13 smp13 vdd 0 div32_dummy
XDD14 smp14 vdd 0 div32_dummy
XDD15 smp15 vdd 0 div32_dummy
VCK  ck_s 0 0
RCK  ck_s ck 50
XTDC smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 ck q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 tdc
CQ0  q0  0 5f $ estimate: the logic's capture flop and wire
CQ1  q1  0 5f $ estimate: the logic's capture flop and wire
CQ2  q2  0 5f $ estimate: the logic's capture flop and wire
CQ3  q3  0 5f $ estimate: the logic's capture flop and wire
CQ4  q4  0 5f $ estimate: the logic's capture flop and wire
CQ5  q5  0 5f $ estimate: the logic's capture flop and wire
CQ6  q6  0 5f $ estimate: the logic's capture flop and wire
CQ7  q7  0 5f $ estimate: the logic's capture flop and wire
CQ8  q8  0 5f $ estimate: the logic's capture flop and wire
CQ9  q9  0 5f $ estimate: the logic's capture flop and wire
CQ10 q10 0 5f $ estimate: the logic's capture flop and wire
CQ11 q11 0 5f $ estimate: the logic's capture flop and wire
CQ12 q12 0 5f $ estimate: the logic's capture flop and wire
CQ13 q13 0 5f $ estimate: the logic's capture flop and wire
CQ14 q14 0 5f $ estimate: the logic's capture flop and wire
CQ15 q15 0 5f $ estimate: the logic's capture flop and wire

* ---- control -------------------------------------------------------------------
.control
set num_threads=1
save v(lane0) v(en_s) v(a0) v(b0) v(a1) v(b1)
tran 6.25p 21.050n 0 6.25p

let half = v(en_s)[0]/2
let bad = 0
let freq = vector(2)
compose begin_ns values 14.5 19.0
compose end_ns   values 17.0 21.0
let i = 0
while i < 2
  let t_from = begin_ns[i]*1e-9
  let first = -1
  let last = -1
  meas tran first when v(lane0)=$&half rise=1 td=$&t_from
  meas tran last when v(lane0)=$&half rise=6 td=$&t_from
  if (first < 0) | (last <= first) | (last > end_ns[i]*1e-9)
    let bad = bad + 1
  else
    let freq[i] = 5/(last - first)/1e9
    let bad = bad + (freq[i] lt 2.2) + (freq[i] gt 4.5)
  end
  let i = i + 1
end

* direction: tap 1 between 0.02 and 0.25 of a period after tap 0
let za = -1
let zb = -1
meas tran za when v(a0)=v(b0) rise=1 td=14.5n
if za > 0
  meas tran zb when v(a1)=v(b1) rise=1 td=$&za
end
if (za < 0) | (zb < 0)
  let bad = bad + 1
else
  let direction = (zb - za)*freq[0]*1e9
  let bad = bad + (direction gt 0.25) + (direction lt 0.02)
end

if bad > 0
  echo ring: a window without 5 periods of lane 0, outside 2.2 to 4.5 GHz, or the ring backwards
else
  let figure = freq[0]
  echo "f_min_ghz = $&figure"
  let figure = freq[1]
  echo "f_max_ghz = $&figure"
end
.endc
.end
