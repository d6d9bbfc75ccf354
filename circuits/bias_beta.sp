* bias_beta  --  beta-multiplier bias with start-up, enable and the ring's PMOS header
* Ports, in order: en vdd vss vr
*   en   enable (VDD = run); low turns the bias and the header off and stops the ring
*   vdd  supply;  vss  ground
*   vr   the ring's supply node, fed by the header PMOS
* How it works: MN1 (diode) and MN2 (four times wider, with the kit resistor R1 in its source)
* and the PMOS mirror MP1/MP2 form a beta multiplier: its current, I = 2/(un Cox (W/L)1 R1^2)
* (1 - 1/sqrt(4))^2, is set by R1 and the NMOS, not by the supply: about 32 uA a unit at tt.
* The core is eight such units (MOS m = 8, R1 eight resistors in parallel): 0.25 mA a branch,
* so that pb, which carries the header's 7 pF of gate, settles in about 10 ns instead of 60.
* The header MPH (200 units, 25 times MP2) feeds the ring's supply node vr with about
* 6.5 mA. The ring settles at the vr where it draws that current, about 0.25 V below VDD, so the
* header stays at the edge of saturation (Vds >= 0.2 V) and the ring is lightly starved: its
* amplitude follows the bias current more than the supply. The start-up leg (MSU pulled up weakly, MSD pulled down
* by the running bias) injects current through MSI only while the loop sits in its zero-current
* state. en low pulls the PMOS gate line pb to VDD (MPE) and the NMOS gate line n1 to vss (MNE), so
* every branch and the header are off and vr discharges through the ring; when en rises the
* start-up leg restarts the loop. MIM capacitors decouple vr to vss and pb to VDD.
.subckt bias_beta en vdd vss vr
* ---- enable inverter
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ en inverter: minimum, drives only three gates
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ en inverter: 2x NMOS for a mid-rail trip point
* ---- beta multiplier core (L = 1: long for matching and output resistance, and flicker)
XMP1 n1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8   $ mirror into the diode MN1: the header's unit (W/L = 16), L = 0.5 for output resistance and flicker; m = 8 (see XMP2)
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8   $ diode, the header's reference: same as MP1; m = 8 sets pb's resistance low against the header's 7 pF of gate, so pb settles in about 10 ns, not 60
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8   $ W/L = 8 a unit: with K = 4 and R1 sets about 32 uA a unit at tt; m = 8 with the core
XMN2 pb n1 rs vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8   $ K = 4 times MN1 (same L): the (1 - 1/sqrt(K))^2 = 1/4 point; m = 8 with the core
XR1_0 rs vss vss sky130_fd_pr__res_high_po_0p35 l=1.6   $ kit high-resistance poly, about 2.96 kohm each (1.1 kohm/um of body and 0.59 kohm a contact end): sets the current (I ~ 1/R^2); eight in parallel, one a core unit (the kit's resistor ignores m)
XR1_1 rs vss vss sky130_fd_pr__res_high_po_0p35 l=1.6   $ as XR1_0
XR1_2 rs vss vss sky130_fd_pr__res_high_po_0p35 l=1.6   $ as XR1_0
XR1_3 rs vss vss sky130_fd_pr__res_high_po_0p35 l=1.6   $ as XR1_0
XR1_4 rs vss vss sky130_fd_pr__res_high_po_0p35 l=1.6   $ as XR1_0
XR1_5 rs vss vss sky130_fd_pr__res_high_po_0p35 l=1.6   $ as XR1_0
XR1_6 rs vss vss sky130_fd_pr__res_high_po_0p35 l=1.6   $ as XR1_0
XR1_7 rs vss vss sky130_fd_pr__res_high_po_0p35 l=1.6   $ as XR1_0
* ---- start-up: a weak pull-up, released once the loop carries current
XMSU st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-up (L = 4): a few uA, far below MSD's pull when running
XMSD st n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls st low once n1 carries the bias
XMSE st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds st low while disabled: minimum
XMSI pb st n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ injects current from the PMOS diode into MN1 while st is high
* ---- enable: force every branch off
XMPE pb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pulls pb (and the header gate) to VDD when en is low; W for a fast stop of the header
XMNE n1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls n1 to vss when en is low
* ---- header: the ring's supply
XMPH vr pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=200   $ 200 units of MP2's unit (25 times MP2): about 6.5 mA into the ring at tt; saturated down to Vds = 0.25 V
* ---- kit decoupling
XCVR vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10   $ 18 pF on vr: holds the ring supply over a period and filters the header's noise
XCPB pb vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=2    $ 0.9 pF gate-to-source on the mirror line: supply noise moves pb with VDD
C_wire_pb pb vss 20f   $ estimate: the mirror gate line across the header array
C_wire_vr vr vss 50f   $ estimate: the ring supply grid to the eight sections
.ends bias_beta
