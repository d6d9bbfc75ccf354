* ----------------------------------------------------------------------------
* settle_core.sp   Analog part shared by the settle and start decks
* ----------------------------------------------------------------------------

* ---- supply
Vdd vdd 0 {vdd}

* ---- reference: 100 MHz, 100 ps edges (0 to 100%), through 50 ohm into ref_rx
Vref refs 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref refs refin 50
Xrx refin ckref vdd 0 ref_rx
Cckl ckref 0 5f $ estimate: the logic's clock pin

* ---- behavioural oscillator and divider (fitted), its taps through 300 ohm into the TDC
Xosc tb0 tb1 tb2 tb3 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 div pdev osc_beh
+ f0={f0} fc={fc} kdco={kdco} tcen={tcen} phi0={phi0} atap={atap} adiv={adiv} tdiv={tdiv}
+ divoff={divoff} park={park} tw0={tw0} tref={tref} wh={wh} rr={rr} mg={mg}
R0 s0 smp0 300 $ source resistance of the smp branch (its edge time is in atap)
R1 s1 smp1 300
R2 s2 smp2 300
R3 s3 smp3 300
R4 s4 smp4 300
R5 s5 smp5 300
R6 s6 smp6 300
R7 s7 smp7 300
R8 s8 smp8 300
R9 s9 smp9 300
R10 s10 smp10 300
R11 s11 smp11 300
R12 s12 smp12 300
R13 s13 smp13 300
R14 s14 smp14 300
R15 s15 smp15 300
Xtdc smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8 smp9 smp10 smp11 smp12 smp13 smp14 smp15 ckref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 tdc
* each smp also drives one auxiliary gate: div32's clock pin on tap 0 (div32_dummy copies it)
Xd0 smp0 vdd 0 div32_dummy
Xd1 smp1 vdd 0 div32_dummy
Xd2 smp2 vdd 0 div32_dummy
Xd3 smp3 vdd 0 div32_dummy
Xd4 smp4 vdd 0 div32_dummy
Xd5 smp5 vdd 0 div32_dummy
Xd6 smp6 vdd 0 div32_dummy
Xd7 smp7 vdd 0 div32_dummy
Xd8 smp8 vdd 0 div32_dummy
Xd9 smp9 vdd 0 div32_dummy
Xd10 smp10 vdd 0 div32_dummy
Xd11 smp11 vdd 0 div32_dummy
Xd12 smp12 vdd 0 div32_dummy
Xd13 smp13 vdd 0 div32_dummy
Xd14 smp14 vdd 0 div32_dummy
Xd15 smp15 vdd 0 div32_dummy
Cq0 q0 0 2f $ estimate: a logic input pin and its wire, each q
Cq1 q1 0 2f
Cq2 q2 0 2f
Cq3 q3 0 2f
Cq4 q4 0 2f
Cq5 q5 0 2f
Cq6 q6 0 2f
Cq7 q7 0 2f
Cq8 q8 0 2f
Cq9 q9 0 2f
Cq10 q10 0 2f
Cq11 q11 0 2f
Cq12 q12 0 2f
Cq13 q13 0 2f
Cq14 q14 0 2f
Cq15 q15 0 2f

