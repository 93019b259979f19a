* Stand-in OTA and probe copy whose outputs drift from vcm, the probe copy's by {drift} V/s on both outputs
* and the OTA's by {drift_s1} V/s on each output in opposite senses
.subckt ota vdd vss inp inn outp outn vcm ibias
Bp outp vss v = v(vcm) + 500 * (v(inp) - v(inn)) + {drift_s1} * time
Bn outn vss v = v(vcm) - 500 * (v(inp) - v(inn)) - {drift_s1} * time
Rbias ibias vss 10k
.ends
.subckt ota_probe vdd vss inp inn outp outn vcm ibias sense sense__gate first_cm first_cm__gate outp__drain outn__drain tail tail__drain
Bp outp vss v = v(vcm) + 500 * (v(inp) - v(inn)) + {drift} * time
Bn outn vss v = v(vcm) - 500 * (v(inp) - v(inn)) + {drift} * time
Rbias ibias vss 10k
Rsense sense vss 1meg
Rgate sense__gate vss 1meg
Rfirst first_cm vss 1meg
Rfirst_gate first_cm__gate vss 1meg
Rtail tail vss 1meg
.ends
