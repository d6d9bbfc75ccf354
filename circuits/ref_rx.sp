* ref_rx in out vdd vss
* Reference receiver: REF_IN (100 MHz, driven through 50 ohm with 100 to 200 ps edges) to CKREF.
*   in   REF_IN
*   out  CKREF: drives the sixteen saff clock pins (the tdc's ck, with its wire) and the logic's
*        clock pin (about 5 fF)
* Four inverters tapered by about 2.2 a stage: the first turns the slow input edge into a fast
* one with little input capacitance; the last drives about 160 fF with an edge well under 50 ps at
* tt, which keeps the sampling edge's aperture jitter low. Four inversions: out is in phase with
* in (CKREF rises when REF_IN rises).
* Diffusion: 0.29 um source/drain length (ad = as = W*0.29, pd = ps = 2*(W+0.29)).
.subckt ref_rx in out vdd vss
XMN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ first stage: about 4 fF on REF_IN; short crowbar on a 150 ps edge
XMP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ Wp = 2 Wn: threshold near mid-rail
XMN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ taper x2
XMP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ Wp = 2 Wn
XMN3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78 $ taper x2.2
XMP3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=14.98 ps=14.98 $ Wp = 2 Wn
XMN4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ final driver: about 160 fF with a sub-50 ps edge at tt
XMP4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ Wp = 2 Wn: equal rise and fall
.ends ref_rx
