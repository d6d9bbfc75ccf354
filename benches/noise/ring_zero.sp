* ------------------------------------------------------------------------------
* ring_zero.sp   Bench copy of the ring with zero gate offset
* ------------------------------------------------------------------------------
* Same ports, coils and ring_active as circuits/ring.sp. Each amplifier takes its gate from the
* opposite line at its own drains' position: the inverter driving a_k gets b_k and the one
* driving b_k gets a_k. ring_active takes the gates of section k from its ports bm_(k-1) (to the
* a_k inverter) and am_(k-1) (to the b_k inverter), section 0 from bm7 and am7, so the line
* nodes go into those ports and the coils' mid nodes are nodes of their own. The wiring
* capacitance that the extraction puts on am_k and bm_k then loads the line nodes instead.
.subckt ring_zero a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
+ vr vdd vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3

* ---- active block, gates across the line ----------------------------------------
XACT a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
+ a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 a0
+ vr vdd vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring_active

* ---- line a --------------------------------------------------------------------
XLA0p a0  am0 coil_pi
XLA0n am0 a1  coil_pi
XLA1p a1  am1 coil_pi
XLA1n am1 a2  coil_pi
XLA2p a2  am2 coil_pi
XLA2n am2 a3  coil_pi
XLA3p a3  am3 coil_pi
XLA3n am3 a4  coil_pi
XLA4p a4  am4 coil_pi
XLA4n am4 a5  coil_pi
XLA5p a5  am5 coil_pi
XLA5n am5 a6  coil_pi
XLA6p a6  am6 coil_pi
XLA6n am6 a7  coil_pi
XLA7p a7  am7 coil_pi
XLA7n am7 b0  coil_pi   $ crossover: line a runs on into b0

* ---- line b --------------------------------------------------------------------
XLB0p b0  bm0 coil_pi
XLB0n bm0 b1  coil_pi
XLB1p b1  bm1 coil_pi
XLB1n bm1 b2  coil_pi
XLB2p b2  bm2 coil_pi
XLB2n bm2 b3  coil_pi
XLB3p b3  bm3 coil_pi
XLB3n bm3 b4  coil_pi
XLB4p b4  bm4 coil_pi
XLB4n bm4 b5  coil_pi
XLB5p b5  bm5 coil_pi
XLB5n bm5 b6  coil_pi
XLB6p b6  bm6 coil_pi
XLB6n bm6 b7  coil_pi
XLB7p b7  bm7 coil_pi
XLB7n bm7 a0  coil_pi   $ crossover: line b runs on into a0

.ends ring_zero
