* ----------------------------------------------------------------------------
* bank_drv.sp   Kit buffers from the logic to the bank switches
* ----------------------------------------------------------------------------
.subckt bank_drv ci0 ci1 ci2 mi0 mi1 mi2 mi3 ti0 ti1 ti2 ti3 co0 co1 co2 mo0 mo1 mo2 mo3 to0 to1 to2 to3 vdd vss

* ---- coarse, eight sections' switch gates (up to 320 fF)
xc0 ci0 vss vss vdd vdd co0 sky130_fd_sc_hd__buf_4   $ 1.1 to 1.5 ns edges into 420 fF
xc1 ci1 vss vss vdd vdd co1 sky130_fd_sc_hd__buf_4
xc2 ci2 vss vss vdd vdd co2 sky130_fd_sc_hd__buf_4
Cw_co0 co0 vss 100f   $ estimate: wire round the ring
Cw_co1 co1 vss 100f   $ estimate: wire round the ring
Cw_co2 co2 vss 100f   $ estimate: wire round the ring

* ---- medium, eight sections' cell gates (about 64 fF a bit-0 LSB of 40 cells, 510 fF at bit 3)
* Medium edges are slowed to about 1 ns by the kit resistor, as the tracking edges are, so a hop
* moves its charge gradually and the ring never sees a fast medium edge.
xm0 mi0 vss vss vdd vdd mb0 sky130_fd_sc_hd__buf_4   $ ten times the tracking load a bit
xm1 mi1 vss vss vdd vdd mb1 sky130_fd_sc_hd__buf_4
xm2 mi2 vss vss vdd vdd mb2 sky130_fd_sc_hd__buf_4
xm3 mi3 vss vss vdd vdd mb3 sky130_fd_sc_hd__buf_4
XRM0 mb0 mo0 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.35   $ about 2.3 kohm: time constant 0.4 ns at bit 0, 1.4 ns at bit 3 (estimated loads)
XRM1 mb1 mo1 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.35
XRM2 mb2 mo2 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.35
XRM3 mb3 mo3 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.35
Cw_mo0 mo0 vss 100f   $ estimate: wire round the ring
Cw_mo1 mo1 vss 100f   $ estimate: wire round the ring
Cw_mo2 mo2 vss 100f   $ estimate: wire round the ring
Cw_mo3 mo3 vss 100f   $ estimate: wire round the ring

* ---- tracking, sections 0 and 4
* Tracking edges are slowed to about 1 ns by the kit resistor and MIM so the switch moves its
* charge gradually and does not kick the ring.
xt0 ti0 vss vss vdd vdd tb0 sky130_fd_sc_hd__buf_2   $ strong enough that R sets the edge
xt1 ti1 vss vss vdd vdd tb1 sky130_fd_sc_hd__buf_2
xt2 ti2 vss vss vdd vdd tb2 sky130_fd_sc_hd__buf_2
xt3 ti3 vss vss vdd vdd tb3 sky130_fd_sc_hd__buf_2
XR0 tb0 to0 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.7   $ about 5 kohm, 1.0 to 1.4 ns at tt
XR1 tb1 to1 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.7
XR2 tb2 to2 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.7
XR3 tb3 to3 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.7
XC0 to0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ about 32 fF
XC1 to1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC2 to2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC3 to3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cw_to0 to0 vss 40f   $ estimate: wire to two sections
Cw_to1 to1 vss 40f   $ estimate: wire to two sections
Cw_to2 to2 vss 40f   $ estimate: wire to two sections
Cw_to3 to3 vss 40f   $ estimate: wire to two sections
.ends bank_drv
