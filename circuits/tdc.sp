* tdc smp0 smp1 ... smp15 ck q0 q1 ... q15 vdd vss
* Time-to-digital converter: sixteen sense-amplifier flops (saff) on one clock. Flop k samples
* tap k's smp output (tap k = a_k for k < 8, b_(k-8) for k >= 8, in rotation order) on the
* rising ck (CKREF) edge.
* Polarity: q[k] = 1 when tap k was high at the rising ck edge (smp is in phase with the tap and
* saff q = 1 when d was high). The pattern is a rotation of eight ones and eight zeros; the logic
* retimes q on the falling ck edge.
* Wire estimates: the sixteen flops sit in one row on a 10 um pitch beside the tap buffers; the
* clock runs 160 um along the row plus about 100 um from ref_rx, 260 um of metal at about
* 0.2 fF/um; each smp net runs about 50 um from its tap buffer.
.subckt tdc smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 ck q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss
XS0 smp0 ck q0 vdd vss saff $ flop for tap 0
XS1 smp1 ck q1 vdd vss saff $ flop for tap 1
XS2 smp2 ck q2 vdd vss saff $ flop for tap 2
XS3 smp3 ck q3 vdd vss saff $ flop for tap 3
XS4 smp4 ck q4 vdd vss saff $ flop for tap 4
XS5 smp5 ck q5 vdd vss saff $ flop for tap 5
XS6 smp6 ck q6 vdd vss saff $ flop for tap 6
XS7 smp7 ck q7 vdd vss saff $ flop for tap 7
XS8 smp8 ck q8 vdd vss saff $ flop for tap 8
XS9 smp9 ck q9 vdd vss saff $ flop for tap 9
XS10 smp10 ck q10 vdd vss saff $ flop for tap 10
XS11 smp11 ck q11 vdd vss saff $ flop for tap 11
XS12 smp12 ck q12 vdd vss saff $ flop for tap 12
XS13 smp13 ck q13 vdd vss saff $ flop for tap 13
XS14 smp14 ck q14 vdd vss saff $ flop for tap 14
XS15 smp15 ck q15 vdd vss saff $ flop for tap 15
Cck ck vss 52f $ estimate: clock wire, 260 um at 0.2 fF/um
Csmp0 smp0 vss 10f $ estimate: smp0 wire, 50 um at 0.2 fF/um
Csmp1 smp1 vss 10f $ estimate: smp1 wire, 50 um at 0.2 fF/um
Csmp2 smp2 vss 10f $ estimate: smp2 wire, 50 um at 0.2 fF/um
Csmp3 smp3 vss 10f $ estimate: smp3 wire, 50 um at 0.2 fF/um
Csmp4 smp4 vss 10f $ estimate: smp4 wire, 50 um at 0.2 fF/um
Csmp5 smp5 vss 10f $ estimate: smp5 wire, 50 um at 0.2 fF/um
Csmp6 smp6 vss 10f $ estimate: smp6 wire, 50 um at 0.2 fF/um
Csmp7 smp7 vss 10f $ estimate: smp7 wire, 50 um at 0.2 fF/um
Csmp8 smp8 vss 10f $ estimate: smp8 wire, 50 um at 0.2 fF/um
Csmp9 smp9 vss 10f $ estimate: smp9 wire, 50 um at 0.2 fF/um
Csmp10 smp10 vss 10f $ estimate: smp10 wire, 50 um at 0.2 fF/um
Csmp11 smp11 vss 10f $ estimate: smp11 wire, 50 um at 0.2 fF/um
Csmp12 smp12 vss 10f $ estimate: smp12 wire, 50 um at 0.2 fF/um
Csmp13 smp13 vss 10f $ estimate: smp13 wire, 50 um at 0.2 fF/um
Csmp14 smp14 vss 10f $ estimate: smp14 wire, 50 um at 0.2 fF/um
Csmp15 smp15 vss 10f $ estimate: smp15 wire, 50 um at 0.2 fF/um
.ends tdc
