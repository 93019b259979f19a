* A subcircuit that opens inside another
.subckt amp vdd vss
.subckt pair a b
.ends
.ends
