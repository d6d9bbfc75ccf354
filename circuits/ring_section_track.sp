* ------------------------------------------------------------------------------
* ring_section_track.sp   One section of the rotary line, with tracking bank
* ------------------------------------------------------------------------------
.subckt ring_section_track a b am_up bm_up vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3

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
XCA0_0 a    xc0   sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3                                            $ unit: about 22 fF a line with the off parasitic
XCB0_0 yc0  b     sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XMSC0 xc0   c0    yc0 vss sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 5 um a unit: about 100 ohm, bank Q above 30
XMDC0x xc0  c0    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ holds DC only
XMDC0y yc0  c0    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMUC0x xc0  c0    a   vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off-state level from the line; low Vt, strong at its peaks
XMUC0y yc0  c0    b   vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

XCA1_0 a    xc1   sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCA1_1 a    xc1   sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCB1_0 yc1  b     sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCB1_1 yc1  b     sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XMSC1 xc1   c1    yc1 vss sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58 $ two units
XMDC1x xc1  c1    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMDC1y yc1  c1    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMUC1x xc1  c1    a   vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUC1y yc1  c1    b   vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

XCA2_0 a    xc2   sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCA2_1 a    xc2   sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCA2_2 a    xc2   sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCA2_3 a    xc2   sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCB2_0 yc2  b     sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCB2_1 yc2  b     sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCB2_2 yc2  b     sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XCB2_3 yc2  b     sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
XMSC2 xc2   c2    yc2 vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ four units
XMDC2x xc2  c2    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMDC2y yc2  c2    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMUC2x xc2  c2    a   vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUC2y yc2  c2    b   vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- medium bank ---------------------------------------------------------------
XMKM0a xm0  a     xm0 vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ gate cap unit; low Vt, inverted over most of the swing
XMKM0b ym0  b     ym0 vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSM0 xm0   m0    ym0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ switch width follows the bit
XMDM0x xm0  m0    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ y follows through the switch
XMUM0x xm0  m0    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off at vr; low Vt, fast at the lower vr
XMUM0y ym0  m0    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMKM1a xm1  a     xm1 vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ width doubles a bit; one finger, one extracted device
XMKM1b ym1  b     ym1 vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSM1 xm1   m1    ym1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMDM1x xm1  m1    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMUM1x xm1  m1    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUM1y ym1  m1    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMKM2a xm2  a     xm2 vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMKM2b ym2  b     ym2 vss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMSM2 xm2   m2    ym2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
XMDM2x xm2  m2    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMUM2x xm2  m2    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUM2y ym2  m2    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMKM3a xm3  a     xm3 vss sky130_fd_pr__nfet_01v8_lvt w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58
XMKM3b ym3  b     ym3 vss sky130_fd_pr__nfet_01v8_lvt w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58
XMSM3 xm3   m3    ym3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3   ps=7.3
XMDM3x xm3  m3    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMUM3x xm3  m3    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUM3y ym3  m3    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- tracking bank -------------------------------------------------------------
XMKT0a xt0  a     xt0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ gate cap unit, about 0.8 fF a line; low Vt; bit n is 2^n units, all in one width bin of the model
XMKT0b yt0  b     yt0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMST0 xt0   t0    yt0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ switch width follows the bit
XMDT0x xt0  t0    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ y follows through the switch
XMUT0x xt0  t0    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off at vr, as XMUM0x
XMUT0y yt0  t0    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMKT1a0 xt1  a     xt1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ 2 units
XMKT1a1 xt1  a     xt1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT1b0 yt1  b     yt1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT1b1 yt1  b     yt1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMST1 xt1   t1    yt1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMDT1x xt1  t1    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMUT1x xt1  t1    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUT1y yt1  t1    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMKT2a0 xt2  a     xt2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ 4 units
XMKT2a1 xt2  a     xt2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT2a2 xt2  a     xt2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT2a3 xt2  a     xt2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT2b0 yt2  b     yt2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT2b1 yt2  b     yt2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT2b2 yt2  b     yt2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT2b3 yt2  b     yt2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMST2 xt2   t2    yt2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
XMDT2x xt2  t2    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMUT2x xt2  t2    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUT2y yt2  t2    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

XMKT3a0 xt3  a     xt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ 8 units
XMKT3a1 xt3  a     xt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT3a2 xt3  a     xt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT3a3 xt3  a     xt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT3a4 xt3  a     xt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT3a5 xt3  a     xt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT3a6 xt3  a     xt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT3a7 xt3  a     xt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT3b0 yt3  b     yt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT3b1 yt3  b     yt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT3b2 yt3  b     yt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT3b3 yt3  b     yt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT3b4 yt3  b     yt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT3b5 yt3  b     yt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT3b6 yt3  b     yt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMKT3b7 yt3  b     yt3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.55 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMST3 xt3   t3    yt3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3   ps=7.3
XMDT3x xt3  t3    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMUT3x xt3  t3    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUT3y yt3  t3    vr  vr  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ring_section_track
