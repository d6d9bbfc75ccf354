* div32_dummy: the load of div32's ck pin, for the fifteen tap buffers that do not drive div32
* Ports: in vdd vss
* A copy of the four clocked devices of div32's first TSPC flip-flop (XMP2, XMP3, XMN3, XMN4 of
* div32_tspc_fast), same type and size, gates on in. Their source and drain are tied to the rail
* of their own well (pfet to vdd, nfet to vss), so they draw no current beyond charging their
* gates: each presents its gate capacitance, inverted when on and overlap-only when off, as the
* original does at the matching phase of the clock. Keep the sizes equal to div32's first stage.
.subckt div32_dummy in vdd vss
XMP2 vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ copy of div32 XMP2 (clocked latch pull-up)
XMP3 vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ copy of div32 XMP3 (clocked precharge)
XMN3 vss in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ copy of div32 XMN3 (clocked foot)
XMN4 vss in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ copy of div32 XMN4 (clocked output pull-down)
.ends div32_dummy
