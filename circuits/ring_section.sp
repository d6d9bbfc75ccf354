* ring_section  --  one lumped section of the rotary traveling-wave line: amplifiers and banks
* Ports, in order: a b am_up bm_up vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3   (param track = 0|1)
*   a, b        the section's main nodes on line a and line b (drains of the two inverters)
*   am_up       mid node of line a half a section upstream (gate of the inverter that drives b)
*   bm_up       mid node of line b half a section upstream (gate of the inverter that drives a)
*   vr          ring supply from the bias header (PMOS sources and n-wells)
*   vss         ground
*   c0..c2      coarse bank code, bit 0 first (1 = unit switched in = lower frequency)
*   m0..m3      medium bank code, bit 0 first (1 = lower frequency)
*   t0..t3      tracking bank code, bit 0 first (1 = lower frequency); used only when track = 1
* How it works: two inverters supply the energy the line loses. The inverter driving a takes its
* gate from bm_up, the inverter driving b takes am_up: each gate sees the opposite line half a
* section upstream, so the inverted input leads the node it drives by about half a section delay
* (~10 ps), which cancels the inverter's own delay for a wave travelling forward (a_k to a_k+1)
* and doubles it for the backward wave. The forward wave therefore gets the larger loop gain and
* the amplifier does not shift the zero crossings (the gate offset). Between a and b sit three
* differential switched-capacitor banks, each bit a pair 'cap from a to x, NMOS switch x-y, cap
* from y to b': coarse with cap_mim_m3_1 units (binary 1, 2, 4), medium and tracking with NMOS
* gate capacitors (binary widths 1, 2, 4, 8). A code bit at VDD turns its switch on and pulls x
* and y to vss, so the cap is in circuit; at 0 a small PMOS pulls x and y to vr, which turns the
* switch hard off and leaves only the small series parasitic. A higher code therefore adds
* capacitance and LOWERS the frequency. The tracking bank is built only in sections 0 and 4
* (track = 1). A fixed differential MIM sets the centre frequency. Every size is in the comment
* beside its device; estimated wire loads are separate C lines.
.subckt ring_section a b am_up bm_up vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 track=0
* ---- line amplifiers (gate offset: a is driven from bm_up, b from am_up)
XMNA a bm_up vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ L = 0.30: twice minimum for flicker; W sets the negative conductance (~3x line loss at ss) and the current budget
XMPA a bm_up vr vr sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ L = 0.30: twice minimum for flicker; W = 2x NMOS for a balanced crossing at the line's mid level
XMNB b am_up vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as MNA, for line b
XMPB b am_up vr vr sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ as MPA, for line b
* ---- fixed differential capacitor: sets Cn (and so the centre frequency) with the banks at mid code
XCPAD a b sky130_fd_pr__cap_mim_m3_1 w=8 l=8   $ sized so the centre code runs at 3.2 GHz at tt with Ls = 0.8 nH
* ---- coarse bank: 3 bits, MIM unit pairs (bit i = 2^i units), one switch a bit
XCA0_0 a xc0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ coarse unit, 28.1 fF: about 22 fF a unit per line after the off-state parasitic
XCB0_0 yc0 b sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ its partner on line b
XMSC0 xc0 c0 yc0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ switch: W scales with the 1 unit(s), Ron keeps the unit's Q near 30; minimum L for Ron
XMDC0x xc0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-down of x when on: minimum, only holds DC
XMDC0y yc0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-down of y when on: minimum, only holds DC
XMUC0x xc0 c0 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up of x to vr when off: switch hard off, junction reverse biased; minimum
XMUC0y yc0 c0 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up of y to vr when off; minimum
XCA1_0 a xc1 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ coarse unit, 28.1 fF: about 22 fF a unit per line after the off-state parasitic
XCB1_0 yc1 b sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ its partner on line b
XCA1_1 a xc1 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ coarse unit, 28.1 fF: about 22 fF a unit per line after the off-state parasitic
XCB1_1 yc1 b sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ its partner on line b
XMSC1 xc1 c1 yc1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ switch: W scales with the 2 unit(s), Ron keeps the unit's Q near 30; minimum L for Ron
XMDC1x xc1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-down of x when on: minimum, only holds DC
XMDC1y yc1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-down of y when on: minimum, only holds DC
XMUC1x xc1 c1 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up of x to vr when off: switch hard off, junction reverse biased; minimum
XMUC1y yc1 c1 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up of y to vr when off; minimum
XCA2_0 a xc2 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ coarse unit, 28.1 fF: about 22 fF a unit per line after the off-state parasitic
XCB2_0 yc2 b sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ its partner on line b
XCA2_1 a xc2 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ coarse unit, 28.1 fF: about 22 fF a unit per line after the off-state parasitic
XCB2_1 yc2 b sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ its partner on line b
XCA2_2 a xc2 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ coarse unit, 28.1 fF: about 22 fF a unit per line after the off-state parasitic
XCB2_2 yc2 b sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ its partner on line b
XCA2_3 a xc2 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ coarse unit, 28.1 fF: about 22 fF a unit per line after the off-state parasitic
XCB2_3 yc2 b sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6   $ its partner on line b
XMSC2 xc2 c2 yc2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ switch: W scales with the 4 unit(s), Ron keeps the unit's Q near 30; minimum L for Ron
XMDC2x xc2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-down of x when on: minimum, only holds DC
XMDC2y yc2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-down of y when on: minimum, only holds DC
XMUC2x xc2 c2 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up of x to vr when off: switch hard off, junction reverse biased; minimum
XMUC2y yc2 c2 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up of y to vr when off; minimum
* ---- medium bank: 4 bits, NMOS gate caps (gate on the line, source/drain on x or y)
XMKm0a xm0 a xm0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ medium gate cap, 1 unit(s) of W = 0.50, L = 0.50 (about 2 fF a unit per line)
XMKm0b ym0 b ym0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ its partner on line b
XMSm0 xm0 m0 ym0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ switch: scales with the bit; Ron x cap far below one cycle
XMDm0x xm0 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-down when on: minimum
XMDm0y ym0 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-down when on: minimum
XMUm0x xm0 m0 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up to vr when off: minimum
XMUm0y ym0 m0 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up to vr when off: minimum
XMKm1a xm1 a xm1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ medium gate cap, 2 unit(s) of W = 0.50, L = 0.50 (about 2 fF a unit per line)
XMKm1b ym1 b ym1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ its partner on line b
XMSm1 xm1 m1 ym1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ switch: scales with the bit; Ron x cap far below one cycle
XMDm1x xm1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-down when on: minimum
XMDm1y ym1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-down when on: minimum
XMUm1x xm1 m1 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up to vr when off: minimum
XMUm1y ym1 m1 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up to vr when off: minimum
XMKm2a xm2 a xm2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ medium gate cap, 4 unit(s) of W = 0.50, L = 0.50 (about 2 fF a unit per line)
XMKm2b ym2 b ym2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ its partner on line b
XMSm2 xm2 m2 ym2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ switch: scales with the bit; Ron x cap far below one cycle
XMDm2x xm2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-down when on: minimum
XMDm2y ym2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-down when on: minimum
XMUm2x xm2 m2 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up to vr when off: minimum
XMUm2y ym2 m2 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up to vr when off: minimum
XMKm3a xm3 a xm3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ medium gate cap, 8 unit(s) of W = 0.50, L = 0.50 (about 2 fF a unit per line)
XMKm3b ym3 b ym3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ its partner on line b
XMSm3 xm3 m3 ym3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   $ switch: scales with the bit; Ron x cap far below one cycle
XMDm3x xm3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-down when on: minimum
XMDm3y ym3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-down when on: minimum
XMUm3x xm3 m3 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up to vr when off: minimum
XMUm3y ym3 m3 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ pull-up to vr when off: minimum
* ---- tracking bank: 4 bits, sections 0 and 4 only
* (m = track: the bank's devices exist only where track = 1, in sections 0 and 4)
XMKt0a xt0 a xt0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ tracking gate cap, 1 unit(s) of W = 0.42, L = 0.20 (about 0.8 fF a unit per line)
XMKt0b yt0 b yt0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ its partner on line b
XMSt0 xt0 t0 yt0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ switch: scales with the bit; Ron x cap far below one cycle
XMDt0x xt0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-down when on: minimum
XMDt0y yt0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-down when on: minimum
XMUt0x xt0 t0 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-up to vr when off: minimum
XMUt0y yt0 t0 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-up to vr when off: minimum
XMKt1a xt1 a xt1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={max(track,1e-3)}   $ tracking gate cap, 2 unit(s) of W = 0.42, L = 0.20 (about 0.8 fF a unit per line)
XMKt1b yt1 b yt1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={max(track,1e-3)}   $ its partner on line b
XMSt1 xt1 t1 yt1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={max(track,1e-3)}   $ switch: scales with the bit; Ron x cap far below one cycle
XMDt1x xt1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-down when on: minimum
XMDt1y yt1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-down when on: minimum
XMUt1x xt1 t1 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-up to vr when off: minimum
XMUt1y yt1 t1 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-up to vr when off: minimum
XMKt2a xt2 a xt2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={max(track,1e-3)}   $ tracking gate cap, 4 unit(s) of W = 0.42, L = 0.20 (about 0.8 fF a unit per line)
XMKt2b yt2 b yt2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={max(track,1e-3)}   $ its partner on line b
XMSt2 xt2 t2 yt2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m={max(track,1e-3)}   $ switch: scales with the bit; Ron x cap far below one cycle
XMDt2x xt2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-down when on: minimum
XMDt2y yt2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-down when on: minimum
XMUt2x xt2 t2 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-up to vr when off: minimum
XMUt2y yt2 t2 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-up to vr when off: minimum
XMKt3a xt3 a xt3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 m={max(track,1e-3)}   $ tracking gate cap, 8 unit(s) of W = 0.42, L = 0.20 (about 0.8 fF a unit per line)
XMKt3b yt3 b yt3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 m={max(track,1e-3)}   $ its partner on line b
XMSt3 xt3 t3 yt3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 m={max(track,1e-3)}   $ switch: scales with the bit; Ron x cap far below one cycle
XMDt3x xt3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-down when on: minimum
XMDt3y yt3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-down when on: minimum
XMUt3x xt3 t3 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-up to vr when off: minimum
XMUt3y yt3 t3 vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={max(track,1e-3)}   $ pull-up to vr when off: minimum
* ---- estimated wire loads
C_wire_a a vss 15f          $ estimate: section wiring on a (amplifier drains, bank and pad leads)
C_wire_b b vss 15f          $ estimate: section wiring on b
C_wire_am_up am_up vss 6f   $ estimate: gate lead from the upstream mid node
C_wire_bm_up bm_up vss 6f   $ estimate: gate lead from the upstream mid node
.ends ring_section
