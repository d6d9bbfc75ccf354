* osc_beh t0 t1 t2 t3 tap0 tap1 ... tap15 div pdev
* Behavioural oscillator and divide-by-32, for the settling bench only. They stand in for the
* ring with its tap buffers' smp branch, and for div32, and take their parameters from a fit to
* those blocks on transistors at the same corner (benches/settle/fit.sp).
*   t0..t3  tracking code bits as numbers, 0 or 1 (V). The bench's dac_bridges ramp them in
*           about 1 ns, as bank_drv slows the tracking switch gates.
*   tapK    smp branch of tap K (0..15): a smooth square wave from 0 to vdd that lags tap 0 by
*           K/16 of a period. The bench drives the TDC from it through a source resistance.
*   div     div32's output: a square wave at 1/32 of the phase. It rises tdiv after a rising
*           edge of tap 0.
*   pdev    the phase integrator's state, in cycles (see below)
*
* Phase equation (cycles):  phi(t) = f0*t + pdev(t) + phi0, with
*     d(pdev)/dt = f(track) - f0,    f(track) = fc - kdco*(track - tcen).
* f0 is 32 times the reference frequency, so at the CKREF edges pdev + phi0 is the phase
* against the ideal reference phase. kdco > 0: a higher tracking code lowers f. The capacitor
* integrates a current that is piecewise linear in time (the dac ramps), which the trapezoidal
* rule integrates exactly, so the phase does not depend on the time step.
*
* Taps: v_k = vdd/2 + vdd/2*tanh(atap*sin(2*pi*(phw - k/16)))/tanh(atap). Tap k is high for
* frac(phw - k/16) in (0, 1/2): eight ones, the last at k = floor(16*phw) mod 16, so the TDC
* code is 16 times the phase. atap sets the 20-80% edge time at frequency fc (the fit solves
* for it).
* Parked taps (park = 1): phw = phi - nw(t), where nw is an integer inside a window of half
* width wh around every sampling edge (tw0 + n*tref), so in the windows the taps are exactly
* those of phi. Between windows nw climbs by the integer mg, at a rate that first ramps up
* (over a share rr of the gap), holds near f0, and ramps down, so phw, and the taps, stay
* almost still there. The sense-amplifier flops are in precharge between sampling edges and do
* not look at their inputs; parking saves the time steps of 32 tap edges per 312 ps. park = 0
* gives free-running taps (nw = 0). The phase itself, pdev, is never parked.
*
* Divider: phid = phi - f0*tdiv (f moves by far less than 1e-3 cycles over tdiv);
* div = vdd/2 + vdd/2*tanh(adiv*sin(2*pi*(phid - divoff)/32))/tanh(adiv): it rises at
* phid = 32 n + divoff, i.e. tdiv after a rising edge of tap 0 (divoff: the divider's start
* state, an integer).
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
