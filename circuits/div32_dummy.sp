* ----------------------------------------------------------------------------
* div32_dummy.sp   Copy of div32's clock-pin load
* ----------------------------------------------------------------------------
* Keep the sizes equal to div32's input buffer. The second inverter's gates are copied with
* their channels tied to their own rail, so they load nb and pass no current.
.subckt div32_dummy in vdd vss
XMNI0  nb   in  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of div32 XMNI0
XMPI0  nb   in  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ copy of div32 XMPI0
XMNI1  vss  nb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ gate copy of div32 XMNI1
XMPI1  vdd  nb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ gate copy of div32 XMPI1
.ends div32_dummy
