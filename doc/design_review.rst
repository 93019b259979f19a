Design review findings
======================

This table tracks each finding of the design review of the filter architecture, with the fix that the project made and the test or run that covers it. A row whose fix is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 7 22 23

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The calibration search hides a fault that halves only the lossless capacitor or the switched units
     - Halving the second capacitor of S3 moves the tt code from 12 to 23 or 24 and every row still passes but droop
     - high
     - The fault halves the whole first (damped) capacitor of S3, fixed part and units on both sides
     - Not built yet: fault mim_halved comes with the filter netlist and its benches
   * - 2
     - Five OTAs cannot reach 300 MHz in the current budget
     - The S3 output OTA needs 440 to 600 uA for 300 MHz
     - high
     - Predistorted damping resistors, 150 MHz at ss, 300 uA per OTA
     - Not built yet: comes with the OTA and the design code
   * - 3
     - Nothing sets the first-stage common mode of the OTA
     - Second-stage current from 44 to 170 uA across corners
     - high
     - A common-mode loop for the first stage
     - Not built yet: comes with the OTA and its ota_dc bench
   * - 4
     - The trim bank misstates its nominal code and has no spare code
     - Code 16 gives 1.115 C, and code 31 at the fast hot crossing has no margin
     - medium
     - Fixed part 0.60 C, C at code 13, corners ss_cold and ff_hot in signoff/if_filter.toml
     - Corners ss_cold and ff_hot are in signoff/if_filter.toml. The bank and its bench are not built yet
   * - 5
     - Primitive parameter checks accept NaN, off-grid sizes and booleans
     - w = NaN passes ``w < 0.42``, w = 0.4213 is drawn as 421 nm, True passes as a finger count
     - medium
     - Every size is checked as ``not (w >= minimum)``, must be finite and on the 5 nm grid, and counts reject booleans and floats
     - tests/test_params.py: NaN, infinity, 0.4213, 0.415 and 0.42, 0.345 and 0.35, True, 0, -1, 1.0, an unknown device, pattern and kit (nokit), bad ratios, each failing with a named rule
   * - 6
     - A tight OTA offset target breaks the Q target
     - 1 mV input sigma needs 105 um2 per device and 0.47 pF on each virtual ground
     - medium
     - OTA offset target 6 mV at 3 sigma
     - Not built yet: comes with the OTA and its ota_dc bench
   * - 7
     - Whole string units miss the 2 % Q rounding
     - 0.618 R rounds to 3/5 or 6/10 units, a Q error of -2.9 %
     - medium
     - R is 8 units, damping 5/8 and 13/8
     - Not built yet: comes with the design code
   * - 8
     - The sign-off run may not fit the CI limit on 2 cores
     - An estimate of 35 to 45 minutes on 2 cores
     - medium
     - Few large MiM units, few bank units, the run timed from the first filter layout on
     - Not built yet: the run time is given in the closing note of each layout issue
   * - 9
     - The drawn integrator resistor is not 20 kOhm and the slow crossing runs out of trim
     - 10 squares give 25.6 kOhm at 0.35 um width
     - medium
     - Units 1.41 um wide or wider, resistance from the kit model with heads
     - Not built yet: comes with the resistor string and the design code

Primitive review
----------------

These faults were found by running the landed primitives before the OTA composes them.

.. list-table::
   :header-rows: 1
   :widths: 4 24 24 24 24

   * - #
     - Finding
     - Failing case
     - Fix
     - Test or run that covers it
   * - P1
     - Cell names collide
     - A DiffPair with 1 and with 3 dummies both named ``diffpair_nfet_w1_l0p5_f4_id``
     - Each name is built from every field that changes the views, the device name in full
     - tests/test_names.py, one changed field at a time for each primitive
   * - P2
     - The smallest guard ring breaks DRC
     - An inner side from 0.41 to 0.625 um draws a psdm.1 or nsdm.1 error
     - A box under 0.63 um a side is refused with rule psdm.1 or nsdm.1
     - tests/test_params.py at 0.625 and 0.63 um, and the gallery rings in drc
   * - P3
     - Dummies sit on their own diffusion
     - The end gate saw 0.88 um of poly space against 0.32 um inside
     - Dummy fingers share the diffusion at the regular pitch, gates tied in li to the body below the row
     - The SPICE view carries the dummies, lvs of every gallery cell
   * - P4
     - Matched nets get unequal wiring
     - ncc_pair_demo had 13 % more wiring on ga than gb and on da than db
     - Pairs take neighbouring tracks between two body tracks, every strap on that side runs to the last track, and a multiple of four units a side use ABBA BAAB
     - tests/test_wiring.py (drawn area and cuts within 1 %), rows pair_gate_match and pair_drain_match (3 %), tests/test_pair_caps_bench.py
   * - P5
     - The finger pitch is wider than the FET rules need
     - licon.11 took the SONOS value, nfet rows the p-diffusion contact space
     - Front-end rules are taken for the device they apply to
     - tests/test_tech.py, unequal values in both orders
   * - P6
     - A Mosfet with its own source pin cannot be ringed
     - ``port vss ... has no track``
     - The ring carries the body port where no finger sits on it
     - gallery_mosfet_source_pin in drc, lvs, pex and lef
   * - P7
     - Nothing checks the placement pattern
     - ABAB drawn for ABBA passes LVS
     - southtile/checks/patterns.py compares the drawn fingers with the description
     - tests/test_patterns.py and ``make check-patterns``

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 24 24 24

   * - #
     - Case
     - Failing case
     - Rule for the part
     - Test or run that covers it
   * - R1
     - S2 and S3 can stay dead after power-up
     - From all nodes at 0 V the AC-coupled sections see only their own outputs at 0 V, the input pairs stay off, and the ac and dc benches still pass from a solved operating point
     - Every OTA carries a start-up path that holds while both first-stage outputs sit near vdd and releases with hysteresis, and a transient bench ramps vdd from 0 V at every corner
     - Not built yet: the OTA, its ota_startup bench and the filter's startup bench. Pending row unbuilt:bench:startup
