# OTA loop attempt 1, a triode nulling device

You find here the first of three attempts to hold the OTA's loop rows in S1's lossy integrator and S3's lossless integrator at every corner. The nulling resistor was replaced by a pfet in triode, so that the zero would follow the second stage's transconductance over the corners.

| Variant | S1, ff_high_rc, code 5 | S2 lossless, ss_low_rc, code 31 | S1, ss_cold, code 5 |
|---|---|---|---|
| pfet 2 x 2.0/0.5 um from the Miller node to the output, gate at vss | 55.1 degrees, 121.4 MHz | 42.1 degrees, 111.1 MHz | 5.0 degrees |
| pfet 2 x 3.0/1.0 um between first_p and the Miller capacitor, gate on two stacked pfet diodes (0.86/0.7 and 0.42/1.0 um) on one 2.5 uA bias unit | 29.2 degrees, 170.6 MHz | 41.6 degrees, 112.6 MHz | unstable |

At 1.62 V and -40 C the device has too little gate drive. The two diodes do not fit under vdd, so nulling_gate sat at 8 mV at ss_cold and 64 mV at ss_low_rc with first_p at 0.76 V, and the nulling pfet was barely on.

The figures are from the loop benches (`signoff sim signoff/if_filter.toml ota_ac_POSITION --corner CORNER --at code=CODE`) on the extracted OTA, with each output loaded by 0.5 pF and the OTA's wiring, before the plates were measured. The variants were not kept.
