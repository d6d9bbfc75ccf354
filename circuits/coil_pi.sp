* ------------------------------------------------------------------------------
* coil_pi.sp   Half-section coil of the rotary line
* ------------------------------------------------------------------------------
.subckt coil_pi a b

* The kit has no inductor, so the half coil is an ideal L with its loss in series.
* It is never drawn, and Ls re-centres the ring after extraction.
L1       a  n1 0.595n $ two halves make Ls = 1.19 nH a section and line: 2.5% above 1.16 nH, whose lowest band read 3.136 GHz at ff_n40C_1v89 (extracted ring)
R1       n1 b  1.20   $ wL/Q at 3.2 GHz, Q = 10
C_coil_a a  0  8f     $ estimate: top-metal trace to substrate, half at each end
C_coil_b b  0  8f

.ends coil_pi
