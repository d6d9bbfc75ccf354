* ----------------------------------------------------------------------------
* lane_load.sp   Four lane phase-select inputs and their wire
* ----------------------------------------------------------------------------
* Diffusion: 0.29 um strips (ad = as = W*0.29, pd = ps = 2*(W+0.29)).
.subckt lane_load in vdd vss

* lane 0
XMN0  o0  in  vss  vss  sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98  ps=5.98   $ 8.1 um of gate with XMP0: about 10 fF switching input
XMP0  o0  in  vdd  vdd  sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.38 ps=11.38  $ Wp = 2 Wn
Co0   o0  vss 2f                                                                                 $ estimate: output wire

* lane 1
XMN1  o1  in  vss  vss  sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98  ps=5.98   $ as lane 0
XMP1  o1  in  vdd  vdd  sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.38 ps=11.38  $ as lane 0
Co1   o1  vss 2f                                                                                 $ estimate: output wire

* lane 2
XMN2  o2  in  vss  vss  sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98  ps=5.98   $ as lane 0
XMP2  o2  in  vdd  vdd  sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.38 ps=11.38  $ as lane 0
Co2   o2  vss 2f                                                                                 $ estimate: output wire

* lane 3
XMN3  o3  in  vss  vss  sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 ad=0.78 as=0.78 pd=5.98  ps=5.98   $ as lane 0
XMP3  o3  in  vdd  vdd  sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.38 ps=11.38  $ as lane 0
Co3   o3  vss 2f                                                                                 $ estimate: output wire

* lane wire
Cin   in  vss 20f                                                                                $ estimate: tap buffer to the four lanes
.ends lane_load
