* ------------------------------------------------------------------------------
* ring_active.sp   Amplifiers, offset taps and banks of the ring
* ------------------------------------------------------------------------------
.subckt ring_active a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
+ am0 am1 am2 am3 am4 am5 am6 am7 bm0 bm1 bm2 bm3 bm4 bm5 bm6 bm7
+ vr vdd vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3

* ---- sections ------------------------------------------------------------------
* Section 0 takes its gates across the crossover (am_up = bm7, bm_up = am7).
* Sections 0 and 4, opposite on the ring, carry the tracking bank.
XS0 a0 b0 bm7 am7 vr vdd vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring_section_track
XS1 a1 b1 am0 bm0 vr vdd vss c0 c1 c2 m0 m1 m2 m3             ring_section
XS2 a2 b2 am1 bm1 vr vdd vss c0 c1 c2 m0 m1 m2 m3             ring_section
XS3 a3 b3 am2 bm2 vr vdd vss c0 c1 c2 m0 m1 m2 m3             ring_section
XS4 a4 b4 am3 bm3 vr vdd vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring_section_track
XS5 a5 b5 am4 bm4 vr vdd vss c0 c1 c2 m0 m1 m2 m3             ring_section
XS6 a6 b6 am5 bm5 vr vdd vss c0 c1 c2 m0 m1 m2 m3             ring_section
XS7 a7 b7 am6 bm6 vr vdd vss c0 c1 c2 m0 m1 m2 m3             ring_section

.ends ring_active
