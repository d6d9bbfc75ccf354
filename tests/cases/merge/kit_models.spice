* every kit model of the extracted ring_active, each as a group of parallel devices on its own pin
* (written for layout/test_merge_parallel.py: the group merged must draw what the devices apart draw)
.subckt group n nl p pl cap rx rh vdd vss
X0 n n vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 vss n n vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 nl nl vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.2
X3 nl nl vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.2
X4 p p vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 p p vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 pl pl vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.35
X7 pl pl vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.35
X8 cap vss sky130_fd_pr__cap_mim_m3_1 l=3.4 w=2.5
X9 cap vss sky130_fd_pr__cap_mim_m3_1 l=3.4 w=2.5
X10 rx vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8
X11 rx vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8
X12 rh vss vss sky130_fd_pr__res_high_po_5p73 l=0.51
X13 rh vss vss sky130_fd_pr__res_high_po_5p73 l=0.51
X14 rh vss vss sky130_fd_pr__res_high_po_5p73 l=0.51
.ends group
