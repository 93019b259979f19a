* A subcircuit that holds itself
.subckt amp vdd vss
X0 vdd vss amp
.ends
