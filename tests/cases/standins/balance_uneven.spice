* Stand-in for the balance bench: inp 3.1 % over inn, first_n over first_p, outp coupled to first_p
.subckt ota_nodes vdd vss inp inn outp outn vcm ibias first_p first_n first_cm sense
Rbias ibias vss 10k
Cinp inp vss 103.41f
Cinn inn vss 100f
Ccouple inp inn 10f
Cfirst_p first_p vss 500f
Cfirst_n first_n vss 515f
Coutp outp vss 300f
Coutn outn vss 300f
Cfirst_out outp first_p 5f
Rinp inp vss 1meg
Rinn inn vss 1meg
Rfirst_p first_p vss 1meg
Rfirst_n first_n vss 1meg
Rfirst_cm first_cm vss 1meg
Rsense sense vss 1meg
Routp outp vss 1meg
Routn outn vss 1meg
.ends
