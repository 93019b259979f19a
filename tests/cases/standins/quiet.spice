* Stand-in OTA of gain 1000 whose outputs sit at vcm
.subckt ota vdd vss inp inn outp outn vcm ibias
Bp outp vss v = v(vcm) + 500 * (v(inp) - v(inn))
Bn outn vss v = v(vcm) - 500 * (v(inp) - v(inn))
Rbias ibias vss 10k
Rfirst_p first_p vss 1meg
Rfirst_n first_n vss 1meg
Rfirst_cm first_cm vss 1meg
.ends
