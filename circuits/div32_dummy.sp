* div32_dummy: the load of div32's ck pin, for the fifteen tap buffers that do not drive div32
* Ports: in vdd vss
* div32's ck pin sees only its input inverter (XMNI0, XMPI0), whose output drives a second inverter
* (XMNI1, XMPI1). This cell copies that input inverter, same types and sizes, so in sees the same
* gate capacitance and the same Miller coupling from the inverter's output. The inverter's output
* drives copies of the second inverter's gates, whose sources and drains are tied to the rail of
* their own well (pfet to vdd, nfet to vss): they present the same gate capacitance to that node
* but pass no current. The cell therefore draws only switching current (the input inverter's
* output node, about 4 fF, charged every cycle). Keep the sizes equal to div32's input buffer.
.subckt div32_dummy in vdd vss
XMNI0 nb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copy of div32 XMNI0 (input inverter)
XMPI0 nb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ copy of div32 XMPI0
XMNI1 vss nb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ gate copy of div32 XMNI1, channel tied to vss: load on nb only
XMPI1 vdd nb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ gate copy of div32 XMPI1, channel tied to vdd: load on nb only
.ends div32_dummy
