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
* (one of 32), which the loop's counter does not need. out = not q5: it rises when the fifth
* stage's q falls, i.e. on the 16th, 48th, ... rising ck edge after q5 last rose.
* The first two stages use nfet_01v8_lvt (L = 0.15) for speed; the slow stages use standard
* devices to keep leakage off the dynamic nodes at 125 C (their clock is 950 MHz or less).
* Sizing: the ck pin sees XMP2, XMP3, XMN3 and XMN4 of the first stage (div32_dummy copies them).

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
XMP1 a q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ data pull-up, gate on the fed-back q; minimum: clocked at 1.9 GHz or less
XMP2 x ck a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked: x follows only while ck is low; minimum: clocked at 1.9 GHz or less
XMN1 x q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ data pull-down; minimum: clocked at 1.9 GHz or less
* dynamic stage: y precharged high while ck is low, y = not x after the rising edge
XMP3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked precharge of y; minimum: clocked at 1.9 GHz or less
XMN2 y x b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ evaluate: discharges y when x is high; minimum: clocked at 1.9 GHz or less
XMN3 b ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked foot; minimum: clocked at 1.9 GHz or less
* output: q = not y while ck is high, held while ck is low (q toggles on each rising ck edge)
XMP4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68   $ output pull-up; slightly over min: drives the next stage's clock or the output inverter
XMN4 q ck c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked output pull-down; minimum: clocked at 1.9 GHz or less
XMN5 c y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ output pull-down; minimum: clocked at 1.9 GHz or less
.ends div32_tspc_slow

.subckt div32 ck out vdd vss
X1 ck q1 vdd vss div32_tspc_fast   $ ck / 2, clocked at up to 3.77 GHz
X2 q1 q2 vdd vss div32_tspc_fast   $ ck / 4, clocked at up to 1.9 GHz: still lvt for margin at ss
X3 q2 q3 vdd vss div32_tspc_slow   $ ck / 8
X4 q3 q4 vdd vss div32_tspc_slow   $ ck / 16
X5 q4 q5 vdd vss div32_tspc_slow   $ ck / 32, dynamic output
* static output inverter: isolates the dynamic q5 from the div_clk wire and the logic input
XMPO out q5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 2x the nfet: balanced edges into 5 fF plus a logic input
XMNO out q5 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68   $ near minimum: 100 MHz output, edges of tens of ps are ample
.ends div32
