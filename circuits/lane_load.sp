* lane_load in vdd vss
* The static load that one tap buffer's lane branch drives: the four phase-select inputs of the
* four serial-link lanes (one each), each an inverter of the kit's devices sized for about
* 10 fF of switching input capacitance at 1.8 V, whose outputs carry an estimated 2 fF each,
* plus the lane wire as a plain capacitor (estimate). In total about 60 fF on `in`.
* Diffusion: 0.29 um source/drain length (ad = as = W*0.29, pd = ps = 2*(W+0.29)).
.subckt lane_load in vdd vss
* lane 0 phase-select input
XMN0 o0 in vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98 ps=5.98 $ Wn+Wp = 8.1 um of minimum length: 10.2 fF of switching charge per volt at tt
XMP0 o0 in vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.38 ps=11.38 $ Wp = 2 Wn: threshold near mid-rail
Co0 o0 vss 2f $ estimate: wire of lane 0's phase-select output
* lane 1 phase-select input
XMN1 o1 in vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98 ps=5.98 $ as lane 0
XMP1 o1 in vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.38 ps=11.38 $ as lane 0
Co1 o1 vss 2f $ estimate: wire of lane 1's phase-select output
* lane 2 phase-select input
XMN2 o2 in vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98 ps=5.98 $ as lane 0
XMP2 o2 in vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.38 ps=11.38 $ as lane 0
Co2 o2 vss 2f $ estimate: wire of lane 2's phase-select output
* lane 3 phase-select input
XMN3 o3 in vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98 ps=5.98 $ as lane 0
XMP3 o3 in vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.38 ps=11.38 $ as lane 0
Co3 o3 vss 2f $ estimate: wire of lane 3's phase-select output
* lane wire
Cin in vss 20f $ estimate: the lane wire from the tap buffer to the four lanes
.ends lane_load
