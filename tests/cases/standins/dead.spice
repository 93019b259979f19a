* Stand-in OTA whose outputs stay at 0 V
.subckt ota vdd vss inp inn outp outn vcm ibias
Bp outp vss v = 0
Bn outn vss v = 0
Rbias ibias vss 10k
Rfirst_p first_p vss 1meg
Rfirst_n first_n vss 1meg
Rfirst_cm first_cm vss 1meg
.ends
