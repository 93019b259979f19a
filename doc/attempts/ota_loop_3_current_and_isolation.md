# OTA loop attempt 3, the second stage's current and an output isolation resistor

You find here the third of three attempts to hold the OTA's loop rows in S1's lossy integrator and S3's lossless integrator at every corner.

The second pole rises with the second stage's current, and ota_idd holds 300 uA over 30 mismatch samples at ff. With the second stage 2.7/0.7 um and the bias units enlarged, the samples reach 292.0 uA, so the second stage has 3 % left, worth about 1 degree.

A 2 kohm res_xhigh_po resistor between S3's lossless OTA and the filter's 0.5 pF output load, tried on the bench with the 33 fF bypass, lifts that position's loop phase margin to 54.4 degrees or more, but its loop crossing falls to 62.4 MHz at ss, against 65.6 MHz without it. It was not kept, and the filter's netlist has no such resistor.

The figures are from `signoff sim signoff/if_filter.toml ota_ac_s3_lossless --at code=5,31` over the seven corners and from `signoff sim signoff/if_filter.toml ota_dc` over its samples.
