* saff d ck q vdd vss
* Sense-amplifier flop: a StrongARM latch, two inverters and an SR latch of NOR gates.
*   d   full-swing CMOS input from a tap buffer's smp branch (about 2 fF)
*   ck  sampling clock (CKREF): samples on the rising edge
*   q   output: q = 1 when d was high at the rising ck edge, held until the next rising ck edge
* While ck is low the latch's outputs on/op and its inner nodes x1/x2 are precharged high, the
* inverters hold ion/iop low and the SR latch holds. On the rising edge the clocked tail pulls the
* NMOS pair's common source down; the side whose gate is higher (d against vref) discharges first
* and the cross-coupled inverters regenerate: d > vref pulls on low, ion goes high and sets the SR
* latch (q = 1); d < vref pulls op low and resets it. An input near vref is metastable only in the
* StrongARM, whose regeneration resolves it before ion or iop crosses the NOR gates' threshold;
* until then the SR latch keeps its old state. The inverters give on and op a load that does not
* depend on the SR latch's state, so the flop has no memory of its last decision.
* The reference vref is the logic threshold (mid-swing of d), made by a self-biased inverter with
* long channels (a static current of about 3 uA at tt) and held by a kit MIM capacitor against
* the latch's kickback.
* Diffusion: 0.29 um source/drain length (ad = as = W*0.29, pd = ps = 2*(W+0.29)).
.subckt saff d ck q vdd vss
* reference at the logic threshold
XMRN vref vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ self-biased inverter: long L keeps its static current near 3 uA at tt
XMRP vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt PMOS: with a standard one vref sat near 0.7 V; this puts it at 0.90 V (tt), mid-swing of d
XCR vref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF: holds vref against kickback from the input pair
* StrongARM latch
XMT t ck vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail: strong, for a short aperture
XM1 x1 d t vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input device: about 2 fF on d; W for offset
XM2 x2 vref t vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference device, matched to XM1
XM3 on op x1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled NMOS: regeneration
XM4 op on x2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM3
XM5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled PMOS: restores the high side
XM6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XM5
XM7 on ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ precharge of on while ck is low
XM8 op ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ precharge of op
XM9 x1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge of x1: no memory left from the last decision
XM10 x2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge of x2
* buffers on on/op: the SR latch's input load depends on its state, which would leave a memory
* of the last decision on on/op (about 20 mV of hysteresis seen without them); an inverter's input does not
XM11 ion on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: light, state-independent load on on
XM12 ion on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ Wp = 2 Wn
XM13 iop op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to XM11
XM14 iop op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to XM12
* NOR SR latch: ion high sets qi, iop high resets it; both low (precharge) holds
XM15 qb ion vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ qb = NOR(ion, qi)
XM16 qb qi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ qb = NOR(ion, qi)
XM17 qb ion s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two PMOS in series: twice minimum
XM18 s1 qi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ qb = NOR(ion, qi)
XM19 qi iop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ qi = NOR(iop, qb): mirror of XM15
XM20 qi qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ qi = NOR(iop, qb)
XM21 qi iop s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ qi = NOR(iop, qb)
XM22 s2 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ qi = NOR(iop, qb)
* output inverter from qb: q = qi, and the load on q never unbalances the latch
XM23 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one logic input (a few fF)
XM24 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ Wp = 2 Wn
.ends saff
