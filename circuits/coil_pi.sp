* coil_pi  --  half-section coil of the rotary line (pi model)
* Ports, in order: a b
*   a  one end of the half coil (a main node a_k, or the mid node am_k)
*   b  the other end
* How it works: one half of a section's line inductance, 0.4 nH, written as a pi model. The kit has
* no inductor, so the inductance is an ideal L; the coil is never drawn in the active block and is
* re-centred with its value after extraction. Its loss is a series resistor R = wL/Q with Q = 10
* at 3.2 GHz (2*pi*3.2e9*0.4e-9/10 = 0.80 ohm). The coil's own capacitance to the substrate is
* split between its two ends; it is counted in the line's node capacitance Cn.
.subckt coil_pi a b
L1 a n1 0.4n        $ ideal half-section inductance: two halves give Ls = 0.8 nH per section and line
R1 n1 b 0.80        $ wL/Q at 3.2 GHz, Q = 10: the coil's series loss
C_coil_a a 0 8f     $ estimate: coil capacitance to substrate, half at this end (wide top-metal trace)
C_coil_b b 0 8f     $ estimate: coil capacitance to substrate, half at this end
.ends coil_pi
