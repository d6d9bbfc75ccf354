* ------------------------------------------------------------------------------
* bank_cell.sp   Unit cell of the medium and tracking banks
* ------------------------------------------------------------------------------
* With g high the switch holds x at ground and both fingers are inverted. With g low the
* pull-up takes x to VDD and both fingers are depleted. The off state comes from VDD, never from
* vr, so a bit that turns off draws no charge from the ring's own supply. The two fingers carry
* the line's differential current in series through x, so the switch carries only the common
* part. The cells of one bit in one section share x, and parallel devices merge in simulation.
.subckt bank_cell a b g x vdd vss
XFA x a x   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrowest lvt bin; l=0.2 gives 0.019% a tracking LSB of four cells (schematic, tt)
XFB x b x   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XFA, on line b
XSW x g vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: carries only the common-mode charge
XPU x g vdd vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: off level from VDD
.ends bank_cell

* ---- medium LSB of one section -------------------------------------------------
* Five cells; eight sections give 40 cells, ten times the tracking LSB of four.
.subckt bank_five a b g x vdd vss
X0 a b g x vdd vss bank_cell
X1 a b g x vdd vss bank_cell
X2 a b g x vdd vss bank_cell
X3 a b g x vdd vss bank_cell
X4 a b g x vdd vss bank_cell
.ends bank_five

* ---- tracking LSB of one section -----------------------------------------------
.subckt bank_two a b g x vdd vss
X0 a b g x vdd vss bank_cell
X1 a b g x vdd vss bank_cell
.ends bank_two
