* Stand-in OTA of gain 1000 whose outputs sit at vcm
.subckt ota vdd vss inp inn outp outn vcm ibias
Bp outp vss v = v(vcm) + 500 * (v(inp) - v(inn))
Bn outn vss v = v(vcm) - 500 * (v(inp) - v(inn))
Rbias ibias vss 10k
Rfirst_p first_p vss 1meg
Rfirst_n first_n vss 1meg
Rfirst_cm first_cm vss 1meg
.ends
* The same with its inner nets brought out, as southtile.bench.probe writes ota_nodes
.subckt ota_nodes vdd vss inp inn outp outn vcm ibias first_p first_n first_cm sense
Bp outp vss v = v(vcm) + 500 * (v(inp) - v(inn))
Bn outn vss v = v(vcm) - 500 * (v(inp) - v(inn))
Rbias ibias vss 10k
Rfirst_p first_p vss 1meg
Rfirst_n first_n vss 1meg
Rfirst_cm first_cm vss 1meg
Rsense sense vss 1meg
.ends
