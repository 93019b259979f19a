* An instance line with no nodes
.subckt amp vdd vss
X0 pair
.ends
