* amp, in the form Magic extracts it
.subckt amp vdd vss inp inn outp outn
X0 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X1 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X2 outn bias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X3 outp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
Cw0 outp bias 1.1e-15
Cw1 bias untied_substrate 2e-16
Rsubstrate untied_substrate 0 1m
.ends amp
