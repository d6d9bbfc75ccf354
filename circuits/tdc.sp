* ----------------------------------------------------------------------------
* tdc.sp   Sixteen sense-amplifier flops on CKREF
* ----------------------------------------------------------------------------
* Wire estimates: flops in one row on a 10 um pitch beside the tap buffers, the clock 160 um
* along the row plus 100 um from ref_rx, each smp net 50 um, all at 0.2 fF/um.
.subckt tdc smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 ck q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss

* flops
XS0  smp0  ck q0  vdd vss saff
XS1  smp1  ck q1  vdd vss saff
XS2  smp2  ck q2  vdd vss saff
XS3  smp3  ck q3  vdd vss saff
XS4  smp4  ck q4  vdd vss saff
XS5  smp5  ck q5  vdd vss saff
XS6  smp6  ck q6  vdd vss saff
XS7  smp7  ck q7  vdd vss saff
XS8  smp8  ck q8  vdd vss saff
XS9  smp9  ck q9  vdd vss saff
XS10 smp10 ck q10 vdd vss saff
XS11 smp11 ck q11 vdd vss saff
XS12 smp12 ck q12 vdd vss saff
XS13 smp13 ck q13 vdd vss saff
XS14 smp14 ck q14 vdd vss saff
XS15 smp15 ck q15 vdd vss saff

* wires
Cck    ck    vss 52f   $ estimate: 260 um of clock
Csmp0  smp0  vss 10f   $ estimate: 50 um
Csmp1  smp1  vss 10f   $ estimate: 50 um
Csmp2  smp2  vss 10f   $ estimate: 50 um
Csmp3  smp3  vss 10f   $ estimate: 50 um
Csmp4  smp4  vss 10f   $ estimate: 50 um
Csmp5  smp5  vss 10f   $ estimate: 50 um
Csmp6  smp6  vss 10f   $ estimate: 50 um
Csmp7  smp7  vss 10f   $ estimate: 50 um
Csmp8  smp8  vss 10f   $ estimate: 50 um
Csmp9  smp9  vss 10f   $ estimate: 50 um
Csmp10 smp10 vss 10f   $ estimate: 50 um
Csmp11 smp11 vss 10f   $ estimate: 50 um
Csmp12 smp12 vss 10f   $ estimate: 50 um
Csmp13 smp13 vss 10f   $ estimate: 50 um
Csmp14 smp14 vss 10f   $ estimate: 50 um
Csmp15 smp15 vss 10f   $ estimate: 50 um
.ends tdc
