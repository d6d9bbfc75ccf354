* ----------------------------------------------------------------------------
* tap_buf.sp   Ring tap to lane phase and TDC sample
* ----------------------------------------------------------------------------
* Diffusion: first stage and lane driver in four fingers with two shared drain strips
* (ad = W*0.145, pd = W+1.16, as = W*0.22, ps = 1.5W+1.74); smp inverter in one finger
* (ad = as = W*0.29, pd = ps = 2W+0.58). Strips are 0.29 um long.
.subckt tap_buf in lane smp vdd vss

* input coupling and self-bias
* The tap is AC-coupled and the first stage biases its own input through XRF, so its output
* averages to the input's mean and the edges sit on the tap's mid-swing whatever the ring's
* levels. A fixed trip point cannot follow them: they move from 0.64 V (tt) to 0.71 V (ss).
XCC   in   g    sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                                    $ about 290 fF, seven times the gate; bottom plate on the tap
XRF   n1   g    vss  sky130_fd_pr__res_high_po_0p35 l=26                                                 $ about 30 kohm: g settles in a few ns, small ripple from n1

* first stage
XMN1  n1   g    vss  vss  sky130_fd_pr__nfet_01v8     w=7.0  l=0.15 ad=1.02 as=1.54 pd=8.16  ps=12.24  $ area for matching; with XMP1 about 42 fF of gate
XMP1  n1   g    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=11.5 l=0.35 ad=1.67 as=2.53 pd=12.66 ps=18.99  $ low Vt: trip within 60 mV of VDD/2 from -40 to 125 C

* lane branch
XMN2  lane n1   vss  vss  sky130_fd_pr__nfet_01v8     w=6.0  l=0.15 ad=0.87 as=1.32 pd=7.16  ps=10.74  $ 60 fF lane load, about 30 ps fall
XMP2  lane n1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=12.0 l=0.15 ad=1.74 as=2.64 pd=13.16 ps=19.74  $ Wp = 2 Wn: lane duty 49.4% (tt) to 50.4% (ss); 2 um more adds 1.7%

* sampling branch
XMN3  smp  n1   vss  vss  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ small: saff d and one auxiliary gate
XMP3  smp  n1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2.5  l=0.15 ad=0.73 as=0.73 pd=5.58  ps=5.58   $ Wp = 2.5 Wn
.ends tap_buf
