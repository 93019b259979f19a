* Two levels of subcircuits with kit devices, a resistor and a continued line
.subckt pair d1 d2 g1 g2 s b
XM0 d1 g1 s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XM1 d2 g2 s b sky130_fd_pr__nfet_01v8_lvt
+ w=1 l=0.5
.ends
.subckt load d1 d2 g s
XM0 d1 g s s sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
XM1 d2 g s s sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
.ends
.subckt amp vdd vss inp inn outp outn
X0 outn outp inp inn tail vss pair
X1 outn outp bias vdd load
Rbias bias 0 1e6
Cload outp outn 1e-15
XR0 tail vss vss sky130_fd_pr__res_xhigh_po_1p41 l=1.66
.ends
