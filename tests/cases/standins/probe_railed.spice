* Stand-in OTA of gain 1000 and its probe copy, one output far above the supply
.subckt ota vdd vss inp inn outp outn vcm ibias
Bp outp vss v = v(vcm) + 500 * (v(inp) - v(inn))
Bn outn vss v = v(vcm) - 500 * (v(inp) - v(inn))
Rbias ibias vss 10k
.ends
.subckt ota_probe vdd vss inp inn outp outn vcm ibias sense sense__gate first_cm first_cm__gate outp__drain outn__drain tail tail__drain
Bp outp vss v = 3
Bn outn vss v = v(vcm) - 500 * (v(inp) - v(inn))
Rbias ibias vss 10k
Rsense sense vss 1meg
Rgate sense__gate vss 1meg
Rfirst first_cm vss 1meg
Rfirst_gate first_cm__gate vss 1meg
Rtail tail vss 1meg
* inner nets of the first stage, which the loop benches seed
Rfirst_p first_p vss 1meg
Rfirst_n first_n vss 1meg
.ends
