* ------------------------------------------------------------------------------
* ring_section_track.sp   One section of the rotary line, with tracking bank
* ------------------------------------------------------------------------------
.subckt ring_section_track a b am_up bm_up vr vdd vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3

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

* ---- tracking bank -------------------------------------------------------------
* Bit n is 2^n pairs of unit cells; sections 0 and 4 together give a tracking LSB of four cells.
XT0_0 a b t0 xt0 vdd vss bank_two
XT1_0 a b t1 xt1 vdd vss bank_two
XT1_1 a b t1 xt1 vdd vss bank_two
XT2_0 a b t2 xt2 vdd vss bank_two
XT2_1 a b t2 xt2 vdd vss bank_two
XT2_2 a b t2 xt2 vdd vss bank_two
XT2_3 a b t2 xt2 vdd vss bank_two
XT3_0 a b t3 xt3 vdd vss bank_two
XT3_1 a b t3 xt3 vdd vss bank_two
XT3_2 a b t3 xt3 vdd vss bank_two
XT3_3 a b t3 xt3 vdd vss bank_two
XT3_4 a b t3 xt3 vdd vss bank_two
XT3_5 a b t3 xt3 vdd vss bank_two
XT3_6 a b t3 xt3 vdd vss bank_two
XT3_7 a b t3 xt3 vdd vss bank_two

.ends ring_section_track
