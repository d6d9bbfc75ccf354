* ----------------------------------------------------------------------------
* ref_rx.sp   REF_IN to CKREF receiver
* ----------------------------------------------------------------------------
* Diffusion: stages 3 and 4 in four fingers with two shared drain strips (ad = W*0.145,
* pd = W+1.16, as = W*0.22, ps = 1.5W+1.74); stages 1 and 2 in one finger (ad = as = W*0.29,
* pd = ps = 2W+0.58). Strips are 0.29 um long.
.subckt ref_rx in out vdd vss

* four inverters, taper about 2.3
XMN1  n1   in  vss  vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58  ps=3.58   $ about 8 fF on REF_IN, wider than minimum for noise on the slow edge
XMP1  n1   in  vdd  vdd  sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.02 as=1.02 pd=7.58  ps=7.58   $ Wp = 2.3 Wn, mid-rail threshold
XMN2  n2   n1  vss  vss  sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ taper 2
XMP2  n2   n1  vdd  vdd  sky130_fd_pr__pfet_01v8 w=7.5  l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58  $ Wp = 2.5 Wn
XMN3  n3   n2  vss  vss  sky130_fd_pr__nfet_01v8 w=6.0  l=0.15 ad=0.87 as=1.32 pd=7.16  ps=10.74  $ taper 2
XMP3  n3   n2  vdd  vdd  sky130_fd_pr__pfet_01v8 w=15.0 l=0.15 ad=2.18 as=3.30 pd=16.16 ps=24.24  $ Wp = 2.5 Wn
XMN4  out  n3  vss  vss  sky130_fd_pr__nfet_01v8 w=14.0 l=0.15 ad=2.03 as=3.08 pd=15.16 ps=22.74  $ 16 saff clocks, wire and logic pin (about 180 fF), edge under 50 ps at tt
XMP4  out  n3  vdd  vdd  sky130_fd_pr__pfet_01v8 w=35.0 l=0.15 ad=5.08 as=7.70 pd=36.16 ps=54.24  $ Wp = 2.5 Wn, rise about equal to fall
.ends ref_rx
