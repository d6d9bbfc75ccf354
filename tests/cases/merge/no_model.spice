* a device line with no kit model
.subckt cell a b
X0 a b nfet w=1 l=1
.ends cell
