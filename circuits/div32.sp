* div32: TSPC divide-by-32
* Ports: ck out vdd vss
*   ck  : clock in, full-swing CMOS (tap 0's sampler branch of the tap buffer), up to 3.77 GHz
*   out : div_clk, ck / 32 (about 100 MHz), full-swing CMOS from a static inverter
*   vdd, vss : 1.8 V supply and ground (also the wells)
* Five true single-phase clock (TSPC) flip-flops in a ripple chain. Each takes its own inverted
* output back as data, so it toggles on every rising edge of its clock; its output clocks the next
* stage. A flip-flop holds one bit of state and has no illegal state: whatever state the dynamic
* nodes power up in, the next rising clock edge writes x and y from q, so the chain counts from
* any start state and cannot lock up. There is no reset; the phase of out at power-up is arbitrary
* (one of 32), which the loop's counter does not need. From a supply ramp every node starts low,
* so q5 = 0 and out comes up high with the supply; its next rising edge follows within 32 ck
* cycles. Transients from a supply ramp (1 ns and 20 ns) and from four forced start states of
* x, y and q in every stage divided by exactly 32 from the third output edge on, at ss, tt and ff.
* out = not q5: it rises once every 32 rising ck edges (when q5 falls) and falls 16 edges later,
* so its duty cycle is 50%.
* The first two stages use nfet_01v8_lvt (L = 0.15) for speed; the slow stages use standard
* devices to keep leakage off the dynamic nodes at 125 C (their clock is 950 MHz or less).
* Speed (div bench): divides by exactly 32 at every step from 2.8 GHz to 5.4 GHz at ss_125C_1v71
* (fails from 5.6 GHz) and to 6.0 GHz, the top of the sweep, at tt and ff. At 3.2 GHz ck rising
* to out rising takes 0.43 (ff) to 0.77 ns (ss), and the cell draws 0.21 to 0.25 mW.
* Input: two small inverters buffer ck, so the pin sees one small gate load that does not depend
* on the flip-flops' state and that div32_dummy copies; the first flip-flop toggles on ck's rising edge.

.subckt div32_tspc_fast ck q vdd vss
* divide-by-2 for the first two stages (clock up to 3.77 GHz and 1.9 GHz): nfet_01v8_lvt for speed
* latch: x = not q while ck is low
XMP1 a q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ data pull-up, gate on the fed-back q; 2x min: x must rise within half a 3.77 GHz period at ss
XMP2 x ck a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ clocked: x follows only while ck is low; as XMP1 (series pair)
XMN1 x q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ data pull-down; minimum: x falls through one device
* dynamic stage: y precharged high while ck is low, y = not x after the rising edge
XMP3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ clocked precharge of y; 2x min: y precharged within half a period
XMN2 y x b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ evaluate: discharges y when x is high; lvt, 2x min: the critical evaluate path
XMN3 b ck vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ clocked foot; lvt, as XMN2 (series pair)
* output: q = not y while ck is high, held while ck is low (q toggles on each rising ck edge)
XMP4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ output pull-up; drives the next stage's clock (4 gates)
XMN4 q ck c vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ clocked output pull-down; lvt, 2x min: series pair with XMN5
XMN5 c y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ output pull-down; lvt, as XMN4
.ends div32_tspc_fast

.subckt div32_tspc_slow ck q vdd vss
* divide-by-2 for stages 3 to 5 (clock 0.95 GHz or less): standard-threshold, minimum size, low leakage
* latch: x = not q while ck is low
XMP1 a q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ data pull-up, gate on the fed-back q; minimum: clocked at 0.95 GHz or less
XMP2 x ck a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked: x follows only while ck is low; minimum: clocked at 0.95 GHz or less
XMN1 x q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ data pull-down; minimum: clocked at 0.95 GHz or less
* dynamic stage: y precharged high while ck is low, y = not x after the rising edge
XMP3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked precharge of y; minimum: clocked at 0.95 GHz or less
XMN2 y x b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ evaluate: discharges y when x is high; minimum: clocked at 0.95 GHz or less
XMN3 b ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked foot; minimum: clocked at 0.95 GHz or less
* output: q = not y while ck is high, held while ck is low (q toggles on each rising ck edge)
XMP4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68   $ output pull-up; slightly over min: drives the next stage's clock or the output inverter
XMN4 q ck c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked output pull-down; minimum: clocked at 0.95 GHz or less
XMN5 c y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ output pull-down; minimum: clocked at 0.95 GHz or less
.ends div32_tspc_slow

.subckt div32 ck out vdd vss
* input buffer: two inverters, so the ck pin sees one small, state-independent gate load that
* div32_dummy copies exactly (the flip-flop's clocked gates change their capacitance with its state)
XMNI0 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum: light load on the tap buffer's smp branch (about 2 fF with XMPI0)
XMPI0 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the nfet: threshold near mid-rail
XMNI1 cki ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x XMNI0 (fan-out 2): drives the four clocked gates of X1, about 6 fF
XMPI1 cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ 2x the nfet
X1 cki q1 vdd vss div32_tspc_fast   $ ck / 2, clocked at up to 3.77 GHz
X2 q1 q2 vdd vss div32_tspc_fast   $ ck / 4, clocked at up to 1.9 GHz: still lvt for margin at ss
X3 q2 q3 vdd vss div32_tspc_slow   $ ck / 8
X4 q3 q4 vdd vss div32_tspc_slow   $ ck / 16
X5 q4 q5 vdd vss div32_tspc_slow   $ ck / 32, dynamic output
* static output inverter: isolates the dynamic q5 from the div_clk wire and the logic input
XMPO out q5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 2x the nfet: balanced edges into 5 fF plus a logic input
XMNO out q5 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68   $ near minimum: 100 MHz output, edges of tens of ps are ample
.ends div32
