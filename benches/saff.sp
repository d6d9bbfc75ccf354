* saff and tap_buf bench: sense-amplifier flop resolving a small input, tap buffer at 3.2 GHz
*
* Part 1, saff: d is held 20 mV below the flop's own reference for the first clock edge, 20 mV
* above it for the second and 20 mV below again for the third; ck is a 100 MHz clock through
* 50 ohm with 30 ps edges. The flop must give q = 0, then q = 1, then q = 0, each within 4 ns of
* its rising ck edge, and hold q until the next rising edge. q drives one logic input (an
* inverter of the kit's devices) plus a wire estimate.
* Part 2, tap_buf: a ring tap modelled as a 3.2 GHz near-square source of 1.6 V swing with 30 ps
* edges behind 40 ohm; lane drives lane_load, smp drives a saff d input, a div32_dummy and the
* smp wire estimate. Each block has its own supply source so that its power is read alone.
* Figures:
*   saff_resolve_ns   worst time from ck rising (50%) to q (50%) with |d - vref| = 20 mV
*   saff_hold_errors  cycles where q lost its value before the next rising ck edge (0 or more)
*   saff_vref_v       the flop's reference voltage (its decision threshold without offset)
*   tapbuf_delay_ps   tap rising through mid-swing to lane rising through vdd/2
*   tapbuf_delay_fall_ps  the same for falling edges
*   lane_rise_ps, lane_fall_ps   lane 20-80% edge times
*   lane_high_v, lane_low_v      lane extremes over the last cycles (full swing check)
*   tapbuf_power_mw   one tap buffer's supply power at 3.2 GHz (includes charging lane_load's
*                     inputs and the smp loads)
*   laneload_power_mw the supply power of one lane_load's own four inverters

* ---- parameters --------------------------------------------------------------------------
.param tck=10n       $ reference period (100 MHz)
.param t0=312.5p     $ DCO period (3.2 GHz)
.param tedge=30p     $ source edge time

* ---- supplies ----------------------------------------------------------------------------
Vdds vdds 0 {vdd}    $ saff under test
Vddl vddl 0 {vdd}    $ logic input load on q
Vddb vddb 0 {vdd}    $ tap_buf
Vddn vddn 0 {vdd}    $ lane_load's own inverters
Vddx vddx 0 {vdd}    $ smp loads (saff, div32_dummy)

* ---- part 1: saff with a small input -----------------------------------------------------
Vck cks 0 pulse(0 {vdd} 2n {tedge} {tedge} {tck/2-tedge} {tck}) $ rising edges at 2, 12, 22 ns
Rck cks ck 50 $ source impedance
Vd1 dsa 0 DC 0.9 $ set to vref - 20 mV in the control section
Vd2 dsb dsa pulse(0 0.04 7n 100p 100p {tck-100p} 40n) $ +40 mV for the second edge only
Rd dsb d 50 $ source impedance
Xs d ck q vdds 0 saff
* next stage: one logic input (kit inverter of minimum size) and its wire
XLN ql q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input load
XLP ql q vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input load
Cq q 0 5f $ estimate: wire from the flop to the logic

* ---- part 2: tap_buf into lane_load at 3.2 GHz -------------------------------------------
Vtap taps 0 pulse(0.1 1.7 0 {tedge} {tedge} {t0/2-tedge} {t0}) $ ring tap: 1.6 V swing about 0.9 V
Rtap taps tap 40 $ the tap's 40-ohm line
Xb tap lane smp vddb 0 tap_buf
Xl lane vddn 0 lane_load
Xsx smp ck qx vddx 0 saff $ the TDC flop on smp, clocked by ck
Xdx smp vddx 0 div32_dummy $ the auxiliary gate on smp
Csmp smp 0 10f $ estimate: smp wire to the TDC row
XQN qxl qx 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic input load on qx
XQP qxl qx vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic input load on qx

* ---- analysis (measures go to /dev/null: only the figures below are printed) -----------
.options method=trap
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
tran 1p 31n
* sentinels: a measure that fails leaves these values
let tckr2 = 1
let tckr3 = 1
let tqr = 0
let tqf = 0
* saff: q falls or stays low at edge 1, rises at edge 2, falls at edge 3
meas tran tckr2 when v(ck)=$vh rise=2 > /dev/null
meas tran tckr3 when v(ck)=$vh rise=3 > /dev/null
meas tran tqr when v(q)=$vh rise=1 from=12n to=22n > /dev/null
meas tran tqf when v(q)=$vh fall=1 from=22n to=31n > /dev/null
meas tran q1 find v(q) at=11.9n > /dev/null
meas tran q2 find v(q) at=21.9n > /dev/null
meas tran q3 find v(q) at=30.9n > /dev/null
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
let res_ok = 0
if tqr > tckr2
  if tqf > tckr3
    let res_ok = 1
  end
end
if res_ok > 0
  let trr = (tqr - tckr2)*1e9
  let trf = (tqf - tckr3)*1e9
  let saff_resolve_ns = trr
  if trf > trr
    let saff_resolve_ns = trf
  end
  print saff_resolve_ns
else
  echo "saff: no q edge after the second or third ck edge; saff_resolve_ns not printed"
end
let saff_hold_errors = herr
let saff_vref_v = $vr
print saff_hold_errors
print saff_vref_v
* tap_buf: edges and delay over cycles 40 to 80 (settled), powers over 32 whole periods
meas tran tdr trig v(tap) val=0.9 rise=60 targ v(lane) val=$vh rise=60 > /dev/null
meas tran tdf trig v(tap) val=0.9 fall=60 targ v(lane) val=$vh fall=60 > /dev/null
meas tran tlr trig v(lane) val=$vlo rise=60 targ v(lane) val=$vhi rise=60 > /dev/null
meas tran tlf trig v(lane) val=$vhi fall=60 targ v(lane) val=$vlo fall=60 > /dev/null
meas tran lmax max v(lane) from=20n to=30n > /dev/null
meas tran lmin min v(lane) from=20n to=30n > /dev/null
meas tran ib avg i(vddb) from=20n to=30n > /dev/null
meas tran il avg i(vddn) from=20n to=30n > /dev/null
let tapbuf_delay_ps = tdr*1e12
let tapbuf_delay_fall_ps = tdf*1e12
let lane_rise_ps = tlr*1e12
let lane_fall_ps = tlf*1e12
let lane_high_v = lmax
let lane_low_v = lmin
let tapbuf_power_mw = -ib*$vdv*1e3
let laneload_power_mw = -il*$vdv*1e3
print tapbuf_delay_ps tapbuf_delay_fall_ps lane_rise_ps lane_fall_ps
print lane_high_v lane_low_v tapbuf_power_mw laneload_power_mw
.endc
.end
