* A cell that holds a voltage source
.subckt amp vdd vss
Vx vdd vss 1.8
.ends
