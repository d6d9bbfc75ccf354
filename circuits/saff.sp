* ----------------------------------------------------------------------------
* saff.sp   Sense-amplifier flop of the TDC
* ----------------------------------------------------------------------------
* Diffusion: 0.29 um strips (ad = as = W*0.29, pd = ps = 2*(W+0.29)).
.subckt saff d ck q vdd vss

* reference
* A weak NMOS lifts vref to about 1.0 V (0.88 V at ss, -40 C): near 0.8 V the reference device
* of a full-swing input barely conducts in the cold, and a low input was never resolved.
XMRN  vref vref vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=6.0  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long L: small static current, vref above mid-rail
XMRP  vref vref vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1.0  l=2.0  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low Vt: a standard PMOS leaves vref near 0.7 V
XCR   vref vss  sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                    $ 50 fF against kickback

* StrongARM latch
XMT   t    ck   vss  vss  sky130_fd_pr__nfet_01v8     w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong tail, short aperture
XM1   x1   d    t    vss  sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low Vt: resolves a low input within 0.2 ns at ss, -40 C
XM2   x2   vref t    vss  sky130_fd_pr__nfet_01v8_lvt w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to XM1
XM3   on   op   x1   vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration
XM4   op   on   x2   vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to XM3
XM5   on   op   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the high side
XM6   op   on   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to XM5
XM7   on   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ precharge
XM8   op   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ precharge
XM9   x1   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ clears the last decision
XM10  x2   ck   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ clears the last decision

* output buffers
* Inverters sit between the latch and the SR latch, whose input load follows its state and left
* about 20 mV of decision memory without them.
XM11  ion  on   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum load on on
XM12  ion  on   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ Wp = 2 Wn
XM13  iop  op   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matched to XM11
XM14  iop  op   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matched to XM12

* NOR SR latch
XM15  qb   ion  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ set
XM16  qb   qi   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ hold
XM17  qb   ion  s1   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, twice minimum
XM18  s1   qi   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, twice minimum
XM19  qi   iop  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ reset
XM20  qi   qb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ hold
XM21  qi   iop  s2   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, twice minimum
XM22  s2   qb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, twice minimum

* output inverter
XM23  q    qb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ one logic input
XM24  q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ Wp = 2 Wn
.ends saff
