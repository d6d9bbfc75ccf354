* ----------------------------------------------------------------------------
* div32.sp   TSPC divide-by-32 on tap 0's sampling branch
* ----------------------------------------------------------------------------
* Each TSPC stage toggles on its rising clock and clocks the next. There is no reset: any
* power-up state of the dynamic nodes is overwritten on the next edge, so the chain cannot lock
* up, and out takes one of 32 phases. out = not q5, a 50% duty cycle.

.subckt div32_tspc_fast ck q vdd vss
* latch: x = not q while ck is low
XMP1  a  q   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x minimum: x rises within half a 3.77 GHz period at ss
XMP2  x  ck  a    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair with XMP1
XMN1  x  q   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one device, minimum

* dynamic stage: y precharged while ck is low
XMP3  y  ck  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ precharge within half a period
XMN2  y  x   b    vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ low Vt: the critical evaluate path
XMN3  b  ck  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ clocked foot, as XMN2

* output: q = not y while ck is high
XMP4  q  y   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ drives four clocked gates
XMN4  q  ck  c    vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ low Vt, series pair with XMN5
XMN5  c  y   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XMN4
.ends div32_tspc_fast

.subckt div32_tspc_slow ck q vdd vss
* Standard Vt at minimum size: clocked at 0.95 GHz or less, and low leakage on the dynamic
* nodes at 125 C.
XMP1  a  q   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ latch
XMP2  x  ck  a    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ latch
XMN1  x  q   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ latch
XMP3  y  ck  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ precharge
XMN2  y  x   b    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ evaluate
XMN3  b  ck  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clocked foot
XMP4  q  y   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68  $ drives the next clock or the output inverter
XMN4  q  ck  c    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output
XMN5  c  y   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output
.ends div32_tspc_slow

.subckt div32 ck out vdd vss

* input buffer
* Two inverters give the pin one small load that does not follow the flip-flops' state, which
* div32_dummy copies on the other fifteen taps.
XMNI0  ckb  ck   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 fF on smp with XMPI0
XMPI0  ckb  ck   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ Wp = 2 Wn
XMNI1  cki  ckb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fan-out 2: four clocked gates, about 6 fF
XMPI1  cki  ckb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ Wp = 2 Wn

* five divide-by-2 stages
X1  cki  q1  vdd  vss  div32_tspc_fast   $ up to 3.77 GHz
X2  q1   q2  vdd  vss  div32_tspc_fast   $ up to 1.9 GHz, low Vt for margin at ss
X3  q2   q3  vdd  vss  div32_tspc_slow
X4  q3   q4  vdd  vss  div32_tspc_slow
X5  q4   q5  vdd  vss  div32_tspc_slow

* output inverter
XMPO  out  q5  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ balanced edges into 5 fF and a logic input
XMNO  out  q5  vss  vss  sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68  $ 100 MHz output
.ends div32
