* tap_buf in lane smp vdd vss
* Buffer between one ring tap and its lane and TDC loads.
*   in   ring tap (near-square, 1.4 to 1.8 V swing at 3.2 GHz, on a 40-ohm line)
*   lane lane phase output: drives one lane_load (four 10 fF phase-select inputs, 20 fF wire)
*   smp  sampling output: drives one saff d input and one auxiliary gate (div32's clock input on
*        tap 0, div32_dummy on the other fifteen taps)
* Polarity: two inversions from in to lane and two from in to smp, so both outputs are in phase
* with the tap (a rising tap gives a rising lane and a rising smp).
* A first inverter, sized by area for delay matching (Pelgrom) rather than for speed, is the only
* load the ring sees (34 fF of switching charge at tt). Its output n1 splits into two branches:
* the lane driver, whose load is fixed, and a small inverter for the sense-amplifier flop and the
* divider, so the flop's input capacitance, which changes as it samples, never reaches the lane
* output.
* Layout assumed in ad/as/pd/ps: the first stage and the lane driver in four fingers with two
* shared drain strips (ad = W*0.145, pd = W+1.16; three source strips, as = W*0.22,
* ps = 1.5W+1.74), which halves their drain capacitance; the smp inverter in one finger
* (ad = as = W*0.29, pd = ps = 2W+0.58). Diffusion strips are 0.29 um long.
.subckt tap_buf in lane smp vdd vss
* first stage: matching
XMN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=1.31 as=1.98 pd=10.16 ps=15.24 $ area for matching: 60-sample mismatch run at ss gives delay sigma 0.27 ps (rise), 0.25 ps (fall)
XMP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=18.0 l=0.15 ad=2.61 as=3.96 pd=19.16 ps=28.74 $ Wp = 2 Wn; with XMN1 34 fF input. Minimum L: delay sigma ~ t*sigma(Vt) ~ sqrt(L) at equal W
* lane branch: one inverter into the static lane load
XMN2 lane n1 vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=0.87 as=1.32 pd=7.16 ps=10.74 $ 60 fF lane load, 29 ps fall at tt, 37 ps at ss (20-80%); W also for its share of delay sigma
XMP2 lane n1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=1.74 as=2.64 pd=13.16 ps=19.74 $ Wp = 2 Wn: 47 ps rise at tt, 53 ps at ss; wider costs n1 load and power
* sampling branch: small inverter into saff d and the divider's (or dummy's) clock gate
XMN3 smp n1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: light load on n1; 50 ps fall into about 17 fF at tt
XMP3 smp n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ Wp = 2.5 Wn: 60 ps rise at tt
.ends tap_buf
