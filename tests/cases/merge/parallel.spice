* three parallel switches (one drawn with drain and source exchanged), one wider, two MIM units
.subckt cell a b g x vss
X0 x g vss vss sky130_fd_pr__nfet_01v8 ad=0.122 pd=1.42 as=0.2 ps=2 w=0.42 l=0.15
X1 vss g x vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.122 ps=1.42 w=0.42 l=0.15
X2 x g vss vss sky130_fd_pr__nfet_01v8 ad=0.122 pd=1.42 as=0.2 ps=2 w=0.42 l=0.15 m=2
X3 x g vss vss sky130_fd_pr__nfet_01v8 ad=0.122 pd=1.42 as=0.2 ps=2 w=0.84 l=0.15
X4 a x sky130_fd_pr__cap_mim_m3_1 l=3.3 w=3.3
X5 a x sky130_fd_pr__cap_mim_m3_1 l=3.3 w=3.3
X6 x a sky130_fd_pr__cap_mim_m3_1 l=3.3 w=3.3
Cw0 a vss 1.5e-15
.ends cell
