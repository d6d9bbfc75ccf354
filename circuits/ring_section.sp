* ------------------------------------------------------------------------------
* ring_section.sp   One section of the rotary line, no tracking bank
* ------------------------------------------------------------------------------
.subckt ring_section a b am_up bm_up vr vdd vss c0 c1 c2 m0 m1 m2 m3

* ---- line amplifiers ----------------------------------------------------------
* Gate resistors of about 100 ohm: without them the half coils and the mid nodes
* oscillate near 45 GHz at ss_125C_1v71.
XRGA  bm_up ga    vss sky130_fd_pr__res_high_po_5p73 l=0.51                                         $ 5.73 um wide: narrower heads alone are 200 to 700 ohm; l=0.51, the shortest body Magic passes (P+ poly.1a)
XRGB  am_up gb    vss sky130_fd_pr__res_high_po_5p73 l=0.51                                         $ as XRGA
XMNA  a     ga    vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3  ad=2.9 as=2.9 pd=20.58 ps=20.58   $ low Vt for gain at vr; L twice minimum, flicker
XMPA  a     ga    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ lvt minimum L; 2x NMOS, mid-rail crossing
XMNB  b     gb    vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3  ad=2.9 as=2.9 pd=20.58 ps=20.58   $ as XMNA
XMPB  b     gb    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ as XMPA

* ---- coarse bank ---------------------------------------------------------------
* Bit n is 2^n coarse cells; the cells of one bit share x and y.
XC0_0 a b c0 xc0 yc0 vss coarse_cell
XC1_0 a b c1 xc1 yc1 vss coarse_cell
XC1_1 a b c1 xc1 yc1 vss coarse_cell
XC2_0 a b c2 xc2 yc2 vss coarse_cell
XC2_1 a b c2 xc2 yc2 vss coarse_cell
XC2_2 a b c2 xc2 yc2 vss coarse_cell
XC2_3 a b c2 xc2 yc2 vss coarse_cell

* ---- medium bank ---------------------------------------------------------------
* Bit n is 2^n groups of five unit cells (bank_cell.sp), so every step is made of the same
* cell and the medium LSB is 10 tracking LSB by construction.
XM0_0 a b m0 xm0 vdd vss bank_five
XM1_0 a b m1 xm1 vdd vss bank_five
XM1_1 a b m1 xm1 vdd vss bank_five
XM2_0 a b m2 xm2 vdd vss bank_five
XM2_1 a b m2 xm2 vdd vss bank_five
XM2_2 a b m2 xm2 vdd vss bank_five
XM2_3 a b m2 xm2 vdd vss bank_five
XM3_0 a b m3 xm3 vdd vss bank_five
XM3_1 a b m3 xm3 vdd vss bank_five
XM3_2 a b m3 xm3 vdd vss bank_five
XM3_3 a b m3 xm3 vdd vss bank_five
XM3_4 a b m3 xm3 vdd vss bank_five
XM3_5 a b m3 xm3 vdd vss bank_five
XM3_6 a b m3 xm3 vdd vss bank_five
XM3_7 a b m3 xm3 vdd vss bank_five

.ends ring_section

* ---- coarse unit cell ----------------------------------------------------------
* With c high the switch joins x and y and the pull-downs hold both at ground. With c low, x and
* y follow the lines through the MIM, and each resistor from its own line sets the node's DC
* level to that line's mean, so an off node stays inside the line's swing, away from both rails.
* A node turned off starts at ground and rises with the resistor: 3 ns after a turn-off a bit-0
* coarse node still read 0.053 V below ground (dco bench, extracted, tt).
.subckt coarse_cell a b c x y vss
XCA a   x   sky130_fd_pr__cap_mim_m3_1 w=2.5 l=3.4                                               $ 18.9 fF; 2.5 um across keeps the section pitch; 3.0 um long read a 1.83% step (dco bench, extracted, tt)
XCB y   b   sky130_fd_pr__cap_mim_m3_1 w=2.5 l=3.4
XMS x   c   y   vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58     $ about 140 ohm, unit Q near 28
XMDX x  c   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum: holds the resistor's 13 uA near ground
XMDY y  c   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRA a   x   vss sky130_fd_pr__res_xhigh_po_0p35 l=8                                             $ 46 kohm: faster settling after turn-off costs on-state loss (1/R on the line) and DC current
XRB b   y   vss sky130_fd_pr__res_xhigh_po_0p35 l=8
.ends coarse_cell
