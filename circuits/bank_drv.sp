* bank_drv: drivers from the logic's code bits to the DCO bank switch gates
* Ports: ci0 ci1 ci2 mi0 mi1 mi2 mi3 ti0 ti1 ti2 ti3 co0 co1 co2 mo0 mo1 mo2 mo3 to0 to1 to2 to3 vdd vss
*   ci0..ci2 : coarse code in (from the logic), bit 0 first   co0..co2 : to the ring's c0..c2
*   mi0..mi3 : medium code in                                  mo0..mo3 : to the ring's m0..m3
*   ti0..ti3 : tracking code in                                to0..to3 : to the ring's t0..t3
*   vdd, vss : 1.8 V supply and ground (cell VPWR/VPB and VGND/VNB)
* Non-inverting kit buffers (sky130_fd_sc_hd, transistor netlists supplied by name).
* Coarse and medium bits each run to the switch gates of all eight ring sections. Load estimate
* per line (gate capacitance about 1.8 fF per um of width at L = 0.15, taken from the ring
* section's switch sizes): coarse bit 2 has 21.7 um of gate per section, about 40 fF, so 8 x 40 fF
* = 320 fF; medium bit 3 has 5 um, about 9 fF, so 75 fF; plus about 100 fF of wire around the ring
* on every line (the C lines below; the gates are in the ring). buf_4 (coarse) and buf_2 (medium)
* give 10-90% edges of 1.1 to 1.5 ns into that (ss to ff, largest bits, gate loads modelled as
* kit nfet gates), which is enough: these codes change only during the band search and at medium
* hops, once in many 10 ns reference cycles.
* Tracking bits run to sections 0 and 4 only. Their edges are slowed to about 1 ns (10-90%) so the
* tracking switch moves its charge gradually and does not kick the ring: each buf_2 drives the
* line through a kit xhigh_po resistor (about 5 kOhm) into a kit MIM capacitor (4 x 4 um, about
* 32 fF) plus the wire (about 40 fF) and the switch gates of sections 0 and 4 (2 to 18 fF). The
* resistor, not the cell, sets most of the edge: 10-90% edges of 0.75 to 1.8 ns over ss, tt and ff
* and bits 0 to 3 (1.0 to 1.4 ns at tt; rise slower than fall by about 30%, the cell's pull-up).
.subckt bank_drv ci0 ci1 ci2 mi0 mi1 mi2 mi3 ti0 ti1 ti2 ti3 co0 co1 co2 mo0 mo1 mo2 mo3 to0 to1 to2 to3 vdd vss
* ---- coarse: buf_4, 8 sections' switch gates (up to about 320 fF) plus wire
xc0 ci0 vss vss vdd vdd co0 sky130_fd_sc_hd__buf_4   $ coarse bit 0
xc1 ci1 vss vss vdd vdd co1 sky130_fd_sc_hd__buf_4   $ coarse bit 1
xc2 ci2 vss vss vdd vdd co2 sky130_fd_sc_hd__buf_4   $ coarse bit 2 (largest switches)
Cw_co0 co0 vss 100f   $ estimate: wire to the eight sections
Cw_co1 co1 vss 100f   $ estimate: wire to the eight sections
Cw_co2 co2 vss 100f   $ estimate: wire to the eight sections
* ---- medium: buf_2, 8 sections' switch gates (smaller MOS-cap switches) plus wire
xm0 mi0 vss vss vdd vdd mo0 sky130_fd_sc_hd__buf_2   $ medium bit 0
xm1 mi1 vss vss vdd vdd mo1 sky130_fd_sc_hd__buf_2   $ medium bit 1
xm2 mi2 vss vss vdd vdd mo2 sky130_fd_sc_hd__buf_2   $ medium bit 2
xm3 mi3 vss vss vdd vdd mo3 sky130_fd_sc_hd__buf_2   $ medium bit 3
Cw_mo0 mo0 vss 100f   $ estimate: wire to the eight sections
Cw_mo1 mo1 vss 100f   $ estimate: wire to the eight sections
Cw_mo2 mo2 vss 100f   $ estimate: wire to the eight sections
Cw_mo3 mo3 vss 100f   $ estimate: wire to the eight sections
* ---- tracking: buf_2 + R + MIM, edges about 1 ns into sections 0 and 4
xt0 ti0 vss vss vdd vdd tb0 sky130_fd_sc_hd__buf_2   $ tracking bit 0: strong enough that R sets the edge
xt1 ti1 vss vss vdd vdd tb1 sky130_fd_sc_hd__buf_2   $ tracking bit 1
xt2 ti2 vss vss vdd vdd tb2 sky130_fd_sc_hd__buf_2   $ tracking bit 2
xt3 ti3 vss vss vdd vdd tb3 sky130_fd_sc_hd__buf_2   $ tracking bit 3
XR0 tb0 to0 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.7   $ about 5 kOhm: with the cap below, 10-90% about 1 ns
XR1 tb1 to1 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.7   $ as XR0
XR2 tb2 to2 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.7   $ as XR0
XR3 tb3 to3 vss sky130_fd_pr__res_xhigh_po_0p35 l=0.7   $ as XR0
XC0 to0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ about 32 fF edge-shaping cap
XC1 to1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ as XC0
XC2 to2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ as XC0
XC3 to3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ as XC0
Cw_to0 to0 vss 40f   $ estimate: wire to sections 0 and 4
Cw_to1 to1 vss 40f   $ estimate: wire to sections 0 and 4
Cw_to2 to2 vss 40f   $ estimate: wire to sections 0 and 4
Cw_to3 to3 vss 40f   $ estimate: wire to sections 0 and 4
.ends bank_drv
