* A netlist that opens with a continuation line
+ w=1 l=0.5
.subckt amp a b
.ends
