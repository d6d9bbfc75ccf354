* ring_active  --  the eight sections of the rotary ring: amplifiers, offset taps and banks
* Ports, in order: a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 am0 am1 am2 am3 am4 am5 am6 am7 bm0 bm1 bm2 bm3 bm4 bm5 bm6 bm7 vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3
*   a0..a7, b0..b7     main nodes of lines a and b (drains of the section amplifiers; the taps)
*   am0..am7, bm0..bm7 mid nodes: am_k lies on line a between a_k and a_k+1 (bm_k likewise on b)
*   vr                 ring supply from the bias header;  vss  ground
*   c0..c2 m0..m3 t0..t3  bank codes, bit 0 first; a 1 switches capacitance in and lowers f
* How it works: the active part of the ring, the one block that is drawn; the coils live outside
* it (see ring). Section k drives a_k and b_k. Its amplifier gates take the mid nodes half a
* section upstream: am_up = am_(k-1), bm_up = bm_(k-1). Section 0's upstream mid nodes lie across
* the crossover (line a's last half-section ends on b0 and line b's on a0), so section 0 takes
* am_up = bm7 and bm_up = am7. Coarse and medium banks are driven alike in all sections; the
* tracking bank is built in sections 0 and 4 only (track = 1), opposite each other on the ring.
.subckt ring_active a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 am0 am1 am2 am3 am4 am5 am6 am7 bm0 bm1 bm2 bm3 bm4 bm5 bm6 bm7 vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3
XS0 a0 b0 bm7 am7 vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring_section track=1   $ section 0: tracking bank built here; upstream mid nodes across the crossover
XS1 a1 b1 am0 bm0 vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring_section track=0   $ section 1: no tracking bank
XS2 a2 b2 am1 bm1 vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring_section track=0   $ section 2: no tracking bank
XS3 a3 b3 am2 bm2 vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring_section track=0   $ section 3: no tracking bank
XS4 a4 b4 am3 bm3 vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring_section track=1   $ section 4: tracking bank built here
XS5 a5 b5 am4 bm4 vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring_section track=0   $ section 5: no tracking bank
XS6 a6 b6 am5 bm5 vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring_section track=0   $ section 6: no tracking bank
XS7 a7 b7 am6 bm6 vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring_section track=0   $ section 7: no tracking bank
.ends ring_active
