* Stand-in for the balance bench, each pair of equal capacitance, inp and inn coupled by 10 fF
.subckt ota_nodes vdd vss inp inn outp outn vcm ibias first_p first_n first_cm sense
Rbias ibias vss 10k
Cinp inp vss 100f
Cinn inn vss 100f
Ccouple inp inn 10f
Cfirst_p first_p vss 500f
Cfirst_n first_n vss 500f
Coutp outp vss 300f
Coutn outn vss 300f
Rinp inp vss 1meg
Rinn inn vss 1meg
Rfirst_p first_p vss 1meg
Rfirst_n first_n vss 1meg
Rfirst_cm first_cm vss 1meg
Rsense sense vss 1meg
Routp outp vss 1meg
Routn outn vss 1meg
.ends
