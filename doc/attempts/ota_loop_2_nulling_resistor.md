# OTA loop attempt 2, the nulling resistor and the Miller capacitor

You find here the second of three attempts to hold the OTA's loop rows in S1's lossy integrator and S3's lossless integrator at every corner. The nulling resistor (one res_xhigh_po unit 1.41 um wide) and the Miller units were swept on the extracted OTA.

| Nulling resistor length | Miller unit side | Least loop phase margin | Least loop crossing |
|---|---|---|---|
| 2.0 um | 10.1 um | 56.7 degrees (S1, ff_high_rc) | 67.3 MHz (S2 lossless, ss_low_rc) |
| 2.4 um | 9.6 um | 47.2 degrees (S1, ff_hot) | 62.9 MHz (S3 lossless, ss) |
| 2.7 um | 10.1 um | 47.7 degrees (S3 lossless, ff_hot) | 65.4 MHz (S3 lossless, ss) |
| 3.0 um | 9.8 um | 48.0 degrees (S1, ff_high_rc) | 66.5 MHz (S3 lossless, ss) |
| 3.6 um | 10.1 um | 39.4 degrees (S1, ff_high_rc) | 74.8 MHz (S2 lossless, ss_low_rc) |
| 6.0 um | 10.1 um | 22.0 degrees (S1, ff_high_rc) | 95.9 MHz (S2 lossless, ss_low_rc) |

The rows with 2.0, 3.6 and 6.0 um carry 0.5 pF on each output and take the least over six cases (S1 and S3's lossless integrator at ff_high_rc, S2's two integrators at ss_low_rc, S1 at ss_cold and S2's damped integrator at ff_hot). The others carry the plates and wiring of doc/ota_design.md (Positions) and take the least over all five positions and seven corners, with the 33 fF bypass and the 3.2 um input pair. The resistor is largest at the high passives, which ff_high_rc and ss_cold pair with cold and fast transistors, and smallest at the low passives, which ss_low_rc and ff_hot pair with hot and slow ones. A value that keeps the light positions stable at the fast corners leaves the heavy position's crossing short at the slow corners, and the reverse. 2.7 um was kept.

The figures are from the five loop benches over the seven corners at codes 5 and 31 (`signoff sim signoff/if_filter.toml ota_ac_POSITION --at code=5,31`).
