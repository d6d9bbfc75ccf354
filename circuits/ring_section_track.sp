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
* An off bit's x and y follow the line through the MIM almost fully. Their pull-ups
* take their DC level from the line itself, not from vr, to keep them inside the
* line's own swing, below the n-well and the supply.
XCA0_0 a    xc0   sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5                                            $ unit: 2.5 um gives a coarse step of 2.27% (schematic, tt)
XCB0_0 yc0  b     sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMSC0 xc0   c0    yc0 vss sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015 as=1.015 pd=7.58  ps=7.58  $ 3.5 um a unit: about 140 ohm, bank Q near 28
XMDC0x xc0  c0    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ holds DC only
XMDC0y yc0  c0    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMUC0x xc0  c0    a   vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off-state level from the line; low Vt, strong at its peaks
XMUC0y yc0  c0    b   vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

XCA1_0 a    xc1   sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCA1_1 a    xc1   sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCB1_0 yc1  b     sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCB1_1 yc1  b     sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMSC1 xc1   c1    yc1 vss sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58 $ two units
XMDC1x xc1  c1    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMDC1y yc1  c1    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMUC1x xc1  c1    a   vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUC1y yc1  c1    b   vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

XCA2_0 a    xc2   sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCA2_1 a    xc2   sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCA2_2 a    xc2   sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCA2_3 a    xc2   sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCB2_0 yc2  b     sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCB2_1 yc2  b     sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCB2_2 yc2  b     sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCB2_3 yc2  b     sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMSC2 xc2   c2    yc2 vss sky130_fd_pr__nfet_01v8 w=14   l=0.15 ad=4.06  as=4.06  pd=28.58 ps=28.58 $ four units
XMDC2x xc2  c2    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMDC2y yc2  c2    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMUC2x xc2  c2    a   vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUC2y yc2  c2    b   vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
