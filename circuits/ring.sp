* ring  --  rotary traveling-wave oscillator: ring_active and its 32 half-section coils
* Ports, in order: a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3
*   a0..a7, b0..b7  the sixteen taps: tap k = a_k for k < 8 and b_(k-8) for k >= 8, in the order of
*                   rotation, 19.53 ps apart at 3.2 GHz
*   vr              ring supply from bias_beta's header;  vss  ground
*   c0..c2          coarse code (MIM bank), bit 0 first
*   m0..m3          medium code (MOS bank), bit 0 first
*   t0..t3          tracking code (MOS bank, sections 0 and 4), bit 0 first
* Code direction: a HIGHER code (more capacitance switched in) LOWERS the frequency, in every bank.
* How it works: a differential line of eight lumped sections closed on itself with one crossover
* (a7 runs on into b0, b7 into a0), so a wave travels twice round the ring, once on each line,
* per period: T = 16 x sqrt(Ls x Cn) = 312.5 ps with Ls = 0.8 nH and Cn about 0.5 pF per line and
* section at the centre code (coarse 4, medium 8, tracking 8), Z0 about 40 ohm. Each section's
* line is two coil_pi halves with the mid node between them (a_k - am_k - a_k+1); the amplifier
* of each section takes its gates from the opposite line's mid node half a section upstream, so
* the forward rotation (a0, a1, ... a7, b0, ... b7) has the higher loop gain. The coils are ideal
* inductors with their Q = 10 loss; they stay outside the drawn block, and after extraction the
* ring is re-centred with Ls. Frequency falls with each bank's code; the coarse code sets the band,
* the medium code the sub-band, and the tracking code is the loop's fine control.
.subckt ring a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3
XACT a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 am0 am1 am2 am3 am4 am5 am6 am7 bm0 bm1 bm2 bm3 bm4 bm5 bm6 bm7 vr vss c0 c1 c2 m0 m1 m2 m3 t0 t1 t2 t3 ring_active   $ amplifiers, offset taps and banks (the drawn block)
XLA0p a0 am0 coil_pi   $ line a, section 0, first half
XLA0n am0 a1 coil_pi   $ line a, section 0, second half
XLA1p a1 am1 coil_pi   $ line a, section 1, first half
XLA1n am1 a2 coil_pi   $ line a, section 1, second half
XLA2p a2 am2 coil_pi   $ line a, section 2, first half
XLA2n am2 a3 coil_pi   $ line a, section 2, second half
XLA3p a3 am3 coil_pi   $ line a, section 3, first half
XLA3n am3 a4 coil_pi   $ line a, section 3, second half
XLA4p a4 am4 coil_pi   $ line a, section 4, first half
XLA4n am4 a5 coil_pi   $ line a, section 4, second half
XLA5p a5 am5 coil_pi   $ line a, section 5, first half
XLA5n am5 a6 coil_pi   $ line a, section 5, second half
XLA6p a6 am6 coil_pi   $ line a, section 6, first half
XLA6n am6 a7 coil_pi   $ line a, section 6, second half
XLA7p a7 am7 coil_pi   $ line a, section 7, first half
XLA7n am7 b0 coil_pi   $ line a, section 7, second half (crossover: line a continues on b0)
XLB0p b0 bm0 coil_pi   $ line b, section 0, first half
XLB0n bm0 b1 coil_pi   $ line b, section 0, second half
XLB1p b1 bm1 coil_pi   $ line b, section 1, first half
XLB1n bm1 b2 coil_pi   $ line b, section 1, second half
XLB2p b2 bm2 coil_pi   $ line b, section 2, first half
XLB2n bm2 b3 coil_pi   $ line b, section 2, second half
XLB3p b3 bm3 coil_pi   $ line b, section 3, first half
XLB3n bm3 b4 coil_pi   $ line b, section 3, second half
XLB4p b4 bm4 coil_pi   $ line b, section 4, first half
XLB4n bm4 b5 coil_pi   $ line b, section 4, second half
XLB5p b5 bm5 coil_pi   $ line b, section 5, first half
XLB5n bm5 b6 coil_pi   $ line b, section 5, second half
XLB6p b6 bm6 coil_pi   $ line b, section 6, first half
XLB6n bm6 b7 coil_pi   $ line b, section 6, second half
XLB7p b7 bm7 coil_pi   $ line b, section 7, first half
XLB7n bm7 a0 coil_pi   $ line b, section 7, second half (crossover: line b continues on a0)
.ends ring
