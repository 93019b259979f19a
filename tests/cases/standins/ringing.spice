* Stand-in OTA of gain 1000 whose output common mode swings 100 mV at 5 MHz
.subckt ota vdd vss inp inn outp outn vcm ibias
Bp outp vss v = v(vcm) + 0.1 * sin(2 * pi * 5e6 * time) + 500 * (v(inp) - v(inn))
Bn outn vss v = v(vcm) + 0.1 * sin(2 * pi * 5e6 * time) - 500 * (v(inp) - v(inn))
Rbias ibias vss 10k
Rfirst_p first_p vss 1meg
Rfirst_n first_n vss 1meg
Rfirst_cm first_cm vss 1meg
.ends
