* ----------------------------------------------------------------------------
* bias_beta.sp   Beta-multiplier bias and the ring's supply header
* ----------------------------------------------------------------------------
.subckt bias_beta en vdd vss vr

* enable inverter
XMIN  enb en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42         $ minimum, three gates of load
XMIP  enb en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26         $ 2x NMOS, trip near mid-rail

* beta-multiplier core, eight units
XMP1  n1  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58 m=48   $ header unit, 0.7 uA a square, so Vdsat near 0.1 V
XMP2  pb  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58 m=48   $ diode and header reference, as XMP1
XMN1  n1  n1  vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=8    $ W/L 8 a unit, about 32 uA a unit at tt
XMN2  pb  n1  rs  vss sky130_fd_pr__nfet_01v8 w=16   l=0.5  ad=4.64   as=4.64   pd=32.58 ps=32.58 m=8    $ K = 4, same L as XMN1
* Eight resistors in parallel: the kit's poly resistor ignores m.
XR1_0 rs  vss vss sky130_fd_pr__res_high_po_0p35 l=1.6                                                   $ about 2.96 kohm, sets the current
XR1_1 rs  vss vss sky130_fd_pr__res_high_po_0p35 l=1.6                                                   $ as XR1_0
XR1_2 rs  vss vss sky130_fd_pr__res_high_po_0p35 l=1.6                                                   $ as XR1_0
XR1_3 rs  vss vss sky130_fd_pr__res_high_po_0p35 l=1.6                                                   $ as XR1_0
XR1_4 rs  vss vss sky130_fd_pr__res_high_po_0p35 l=1.6                                                   $ as XR1_0
XR1_5 rs  vss vss sky130_fd_pr__res_high_po_0p35 l=1.6                                                   $ as XR1_0
XR1_6 rs  vss vss sky130_fd_pr__res_high_po_0p35 l=1.6                                                   $ as XR1_0
XR1_7 rs  vss vss sky130_fd_pr__res_high_po_0p35 l=1.6                                                   $ as XR1_0

* start-up
* The injector pulls the PMOS gate line to ground and never joins pb to n1: a leg from pb into n1
* clamped n1 to pb and held the core in its low-current state at ss, -40 C.
XMSU  st  enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42         $ weak pull-up, a few uA
XCST  st  vdd     sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                     $ 35 fF, st follows a fast supply ramp
XMSD  st  n1  vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58         $ W/L 4, far stronger than XMSU once n1 runs
XMSE  st  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42         $ holds st low while disabled
XMSI  pb  st  vss vss sky130_fd_pr__nfet_01v8 w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58        $ about 2 mA, pulls the 25 pF gate line down in 10 ns

* disable
XMPE  pb  en  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58         $ pb to VDD, fast stop of the header
XMNE  n1  enb vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58         $ n1 to vss

* ring supply header
XMPH  vr  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=8    l=0.5  ad=2.32   as=2.32   pd=16.58 ps=16.58 m=680  $ 14.2x XMP2, about 4 mA at tt, L 0.5 for flicker

* decoupling and wire
XCVR  vr  vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10                                              $ 18 pF, holds vr over a period
XCPB  pb  vdd     sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=2                                               $ 0.9 pF, pb follows VDD
Cwpb  pb  vss     40f                                                                                    $ estimate, gate line across the header
Cwvr  vr  vss     50f                                                                                    $ estimate, supply grid to eight sections
.ends bias_beta
