* ----------------------------------------------------------------------------
* osc_beh.sp   Behavioural oscillator and divider fitted to transistors
* ----------------------------------------------------------------------------
* Phase in cycles: phi = f0*t + pdev + phi0, d(pdev)/dt = fc - kdco*(track - tcen) - f0.
* Tap k: vdd/2*(1 + tanh(atap*sin(2*pi*(phw - k/16)))/tanh(atap)), so the TDC reads 16*phi.
* div rises tdiv after a rising edge of tap 0, every 32 cycles of phi.
* With park = 1 the taps follow phw = phi - nw(t): nw is an integer inside each sampling window
* (half width wh about tw0 + n*tref), where the taps are exactly those of phi, and climbs by mg
* between windows, where the flops are in precharge, so the taps stay almost still.
.subckt osc_beh t0 t1 t2 t3 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 div pdev
+ params: f0=3.2e9 fc=3.2e9 kdco=640e3 tcen=8 phi0=0 atap=2.3 adiv=40 tdiv=200e-12 divoff=0
+ park=0 tw0=1e-9 tref=10e-9 wh=0.5e-9 rr=0.05 mg=0
* ---- phase integrator: 1 nF, 1 nA per Hz, so pdev reads in cycles
Cint pdev 0 1n
Rleak pdev 0 1e9 $ DC path only: 1 s time constant, a 2.5e-6 share of the state over a 2.5 us run
* min(time/1p, 1) is 0 in the operating point, which therefore starts at pdev = 0
Bint 0 pdev I = {1e-9}*min(time/1e-12, 1)*({fc} - {f0} - {kdco}*(v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) - {tcen}))
* ---- parked tap phase phw (cycles)
.param lg = {tref - 2*wh}
.param cr = {1/(1 - rr)}
* rmp: the share of mg climbed at x, the position in the gap (0..1): zero slope at both ends
.func rmp(x) {x <= 0 ? 0 : (x < rr ? cr*x*x/(2*rr) : (x < 1 - rr ? cr*(x - rr/2) : (x < 1 ? 1 - cr*(1 - x)*(1 - x)/(2*rr) : 1)))}
Bpw phw 0 V = {f0}*time + v(pdev) + {phi0} - {park}*{mg}*(floor((time - {tw0})/{tref})
+ + rmp(((time - {tw0}) - {tref}*floor((time - {tw0})/{tref}) - {wh})/{lg}))
* ---- the sixteen taps
.param tw = {2*3.14159265358979}
.param tnorm = {vdd/2/tanh(atap)}
Btap0 tap0 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 0/16)))
Btap1 tap1 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 1/16)))
Btap2 tap2 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 2/16)))
Btap3 tap3 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 3/16)))
Btap4 tap4 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 4/16)))
Btap5 tap5 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 5/16)))
Btap6 tap6 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 6/16)))
Btap7 tap7 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 7/16)))
Btap8 tap8 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 8/16)))
Btap9 tap9 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 9/16)))
Btap10 tap10 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 10/16)))
Btap11 tap11 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 11/16)))
Btap12 tap12 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 12/16)))
Btap13 tap13 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 13/16)))
Btap14 tap14 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 14/16)))
Btap15 tap15 0 V = {vdd/2} + {tnorm}*tanh({atap}*sin({tw}*(v(phw) - 15/16)))
* ---- divide-by-32: whole cycles of the unparked phase, tdiv later
.param dnorm = {vdd/2/tanh(adiv)}
Bdiv div 0 V = {vdd/2} + {dnorm}*tanh({adiv}*sin({tw}*({f0}*(time - {tdiv}) + v(pdev) + {phi0} - {divoff})/32))
.ends osc_beh
