Design review findings
======================

This table tracks each finding of the design review of the filter architecture (rows 1 to 9), of its second and third rounds (rows 10 to 21) of its fourth round on the design code and the trim bank (rows 22 to 27) and of its fifth round on the OTA in the filter's networks (rows 28 to 30 and 32), of its sixth round on the filter's netlist ahead of its layout (row 33), and the project's own findings (rows P1 and on), with the fix that the project made and the test or run that covers it. A row whose fix is not built yet says so and names its row in signoff/pending.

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
     - The fault mim_halved gives S3's damped integrator a bank of half the capacitance, fixed part and every unit on both sides (units narrowed to 4.26 by 2.51 um, as gallery_bank_half_units, which passes DRC and LVS). After the trim search the schematic gives atten_13m2 of 16.41 to 18.92 dB at the seven corners against 25 dB, and the fault entry names spec:atten_13m2/schematic until the filter has a layout (doc/filter.md, Fault)
   * - 2
     - Five OTAs cannot reach 300 MHz in the current budget
     - The S3 output OTA needs 440 to 600 uA for 300 MHz
     - high
     - Predistorted damping resistors, 150 MHz at ss, 300 uA per OTA
     - southtile/design predistorts the damping for the centre of the OTA's spread, and ``make check-design`` compares its model of the OTA, a one-pole amplifier of the OTA's gain-bandwidth at 6.6 MHz with its excess delay, with lcapy, and S3 with the switches with ngspice on the extracted OTA and bank (tests/test_design.py, tests/test_lcapy_check.py, row P17). The OTA (doc/ota_design.md) draws 233.2 to 280.0 uA over the seven corners and 292.0 uA at most in 30 samples at ff (rows ota_idd, ota_idd_samples after extraction). Its loop crosses at 65.1 MHz at least (S3's lossless integrator at ss) with 46.9 degrees at least (the same, at ff_hot) over its five positions (rows ota_*_loop_fu_*, ota_*_loop_pm_*, row 28). The filter rows hold on the schematic (doc/filter.md), and the design-code test of Q from 0.67 to 1.67 times the design frequency is not built. Pending rows unbuilt:cell:if_filter and the five open loop rows
   * - 3
     - Nothing sets the first-stage common mode of the OTA
     - Second-stage current from 44 to 170 uA across corners
     - high
     - A common-mode loop for the first stage
     - The first stage's loads take their gates from the middle of a res_xhigh_po string across its outputs, a common-mode loop of its own (ota_*_first_cm_pm_*, 62.4 degrees or more after extraction in every position). ota_dc prints the second-stage current of each side, 84.1 to 104.1 uA over the seven corners and 83.6 to 110.3 uA in 30 samples at tt, ss and ff, held at 60 to 130 uA by rows ota_second_least, ota_second_most and their _samples rows. The filter's five OTAs are in its netlist, and its layout is not built. Pending row unbuilt:cell:if_filter
   * - 4
     - The trim bank misstates its nominal code and has no spare code
     - Code 16 gives 1.115 C, and code 31 at the fast hot crossing has no margin
     - medium
     - Fixed part 0.60 C, C at code 13, corners ss_cold and ff_hot in signoff/if_filter.toml
     - Corners ss_cold and ff_hot are in signoff/if_filter.toml, and the bank gallery_cap_bank is built with the design code's values (row 20). The cap_code bench prints its capacitance over all 32 codes after extraction at every corner, with rows cap_code0, cap_nominal, cap_code31, cap_reach_low and cap_reach_high of each corner, cap_monotonic, cap_step and cap_side_match (README, Trim bank). The design code's trimmed model picks code 11 at tt for the bank as drawn. On the filter's schematic the ac bench trims to codes 12 at tt, 6 at ss, ss_cold and ff_high_rc and 21 at ff, ff_hot and ss_low_rc (stretch row trim_code, doc/filter.md), so CI exercises codes 6 to 21 and never the ends of the range (row 23). The extracted filter is not built. Pending row unbuilt:cell:if_filter
   * - 5
     - Primitive parameter checks accept NaN, off-grid sizes and booleans
     - w = NaN passes ``w < 0.42``, w = 0.4213 is drawn as 421 nm, True passes as a finger count
     - medium
     - Every size is checked as ``not (w >= minimum)``, must be finite and on the 5 nm grid, and counts reject booleans and floats and have an upper bound each (README, Primitives)
     - tests/test_params.py. NaN, infinity and off-grid values of w, l and each ring coordinate, 0.415 for w, 0.345 for l, "1.0", None and True as a size, True, 0, -1 and 1.0 as a count, an unknown device, pattern and kit (nokit), bad ratios, sizes past the kit model's range and a pair one finger short of its pattern each fail with a named rule. The edge sizes 0.42 and 0.35 are accepted. tests/test_bounds.py builds the three views of each count at its upper bound, and a count just past its bound or far past it fails under the rule 'maximum' ('row' for the sum of a mirror's ratios). A ring box and a resistor length have no upper bound yet, listed misses in tests/test_bounds.py
   * - 6
     - A tight OTA offset target breaks the Q target
     - 1 mV input sigma needs 105 um2 per device and 0.47 pF on each virtual ground
     - medium
     - OTA offset target 6 mV at 3 sigma
     - Row ota_offset, mean +/- 3 sigma of 30 samples at tt, ss and ff, -5.45 to 5.71 mV at worst (ss) after extraction. By the hand formula the loads add about 1.6 mV of input-referred sigma, so the input devices are 38.4 um2 each, not 26 um2, and load each summing node with 172 fF. The filter's vos row is not built. Pending row if_filter:spec:vos
   * - 7
     - Whole string units miss the 2 % Q rounding
     - 0.618 R rounds to 3/5 or 6/10 units, a Q error of -2.9 %
     - medium
     - R is 8 units, damping 5/8 and 13/8, and half units after predistortion (row 19)
     - tests/test_design.py. With ideal OTAs the damping is 4.944 and 12.944 units of R/8. The rounded, predistorted Q of S2 (4.5 units) lies +0.95 % from 0.618. S3 (10.5 units, -2.86 % from 1.618) is a listed miss in test_s3_rounded_q_within_two_percent
   * - 8
     - The sign-off run may not fit the CI limit on 2 cores
     - An estimate of 35 to 45 minutes on 2 cores
     - medium
     - Few large MiM units, few bank units, the run timed from the first filter layout on
     - The coupling capacitor is 9 units of 29.665 um a side and the bank 13 fixed and 31 switched units a side, and Magic extracts them in 1.1 s and 1.4 s on 2 cores (signoff extract). The whole run of the filter's layout is not timed yet: the run time is given in the closing note of each layout issue
   * - 9
     - The drawn integrator resistor is not 20 kOhm and the slow crossing runs out of trim
     - 10 squares give 25.6 kOhm at 0.35 um width
     - medium
     - Units 1.41 um wide or wider, resistance from the kit model with heads
     - ``unit_resistance`` in southtile/tech/resistance.py takes an ngspice operating point of one unit, heads included, and tests/test_resistance.py compares it with the hand figure (2500.6 against 2621.6 Ohm for 1.41 by 1.66 um at tt). Rows string_r8, string_r8_nominal and string_ratio_13_8 hold the gallery strings after extraction. ``design()`` in southtile/design/elements.py takes R as 8 of these units (tests/test_design.py, test_unit_from_the_kit_model) and sizes the bank against RC 0.643 and 1.497 (row 20). The crossing study at ss_cold is not done yet. Pending row unbuilt:study:crossings

   * - 10
     - S2 and S3 can stay dead after power-up, and no operating-point bench shows it
     - From all nodes at 0 V the AC-coupled sections see only their own outputs at 0 V, the input pairs stay off, and the ac and dc benches still pass from a solved operating point
     - high
     - Every OTA carries a start-up path, and a startup bench ramps vdd from 0 V in 1 us and in 100 us
     - Every OTA carries the path (doc/ota_design.md, Start-up path). ota_startup_s3, ota_startup_s1 and ota_startup_held hold cm_error, diff_error and settle at every corner, and the 100 us ramp at ss_cold and ff_hot (rows ota_startup_*). The fault dead_start removes the path from the description and the layout and is caught by ota_startup_held_cm on the extracted netlist at every corner (774.5 to 989.9 mV against 100 mV), where the OTA without it has a dead state. The filter's startup bench starts all five OTAs from 0 V with vdd ramped in 1 us, the input common mode early and late, and holds cm_error, diff_error and settle at every corner on the schematic (rows startup_* and startup_late_*, doc/filter.md). With vdd ramped in 100 us the runs take 50 to 90 minutes each, because every start-up path chatters from about 0.97 V up, so they run outside CI and have no row. Pending row unbuilt:bench:startup
   * - 11
     - A skewed inverter on the output common mode releases before the OTA can hold itself
     - The inverter trips at 0.39 to 0.51 V, where the input pair carries 10 to 15 % of its tail
     - high
     - The start-up path senses the starved first stage directly (both outputs within Vthp of vdd), with hysteresis and a buffered sense input
     - Two pfets at the loads' gate length sense both first-stage outputs at their gates, so their current is a fixed fraction of the pair's. ota_release ramps the inputs up and down: the path releases at 0.630 to 0.811 of the tail and takes hold again 0.377 to 0.446 lower after extraction (rows ota_release, 0.55 to 0.9, and ota_release_hysteresis, 0.2 or more)
   * - 12
     - The startup row passes outputs stuck at opposite rails
     - Outputs at 0 V and vdd give a common mode of vcm and an error of 0
     - medium
     - The differential output is held as well, and the ota_startup inputs get DC only through their own feedback resistors
     - The ota_startup benches print diff_error beside cm_error, and ota_startup_s3's inputs reach DC only through the damping strings (rows ota_startup_*_diff). tests/test_ota_standins.py runs them on a dead stand-in. The filter's startup bench prints the largest diff_error of its five OTAs beside cm_error, and tests/test_filter_standins.py shows it reading 1800 mV with a common-mode error under 1 mV from a stand-in whose outputs sit at opposite rails
   * - 13
     - The limiter misses 50 dB at ss
     - A fixed tail gives 52.8 dB at tt and 42.8 dB at ss
     - high
     - Constant-gm tail bias with a res_xhigh_po resistor matched to the loads
     - Not built yet: lim_gain at every corner and at the crossings. Pending row unbuilt:cell:limiter
   * - 14
     - The alias-bin row passes a broken comparator
     - 13 wrong decisions in 72 with the bin still at -0.21 dB against -1 dB
     - high
     - Wrong bits counted against the sign of the comparator input outside a 5 mV band, and a hysteresis row from up and down ramps
     - Not built yet: quant_errors and cmp_hysteresis at every corner and in 30 mismatch samples. Pending rows unbuilt:cell:comparator and unbuilt:cell:quantiser
   * - 15
     - The new benches break the CI time budget
     - 186 quantiser runs of 14 to 16 s each, and about 25 CPU minutes of filter startup runs
     - medium
     - 36 counted periods, the 100 uV case at the nominal corner only, the 100 us ramp at ss_cold and ff_hot only
     - The filter's benches on the schematic add about 20 minutes to ``signoff run`` on 2 cores and mim_halved about 7 (doc/filter.md, Run times). The 100 us ramp of the whole filter takes 50 to 90 minutes a run and stays out of CI. The quantiser is not built. Pending rows unbuilt:cell:quantiser and unbuilt:bench:startup
   * - 16
     - The comparator's NAND latch starts at its metastable point
     - q = qb = 0.846 V in the operating point at tt
     - low
     - Four settling periods before any measure, both edge directions measured, averages started late
     - Not built yet: the comparator and quantiser benches. Pending row unbuilt:cell:comparator
   * - 17
     - S1 has no start-up path and can stay dead
     - S1's virtual ground at vdd/4 leaves its input device 1 to 18 % of its half-tail
     - high
     - A start-up path in all five OTAs, and startup cases with the input common mode early and late
     - ota_startup_s1 starts the OTA in the S1 network with its input common mode at 0 V until vdd is up, at every corner and with the 100 us ramp at ss_cold and ff_hot (0.83 us to settle at worst after extraction). The path chatters about every 0.11 us while the input is held. The filter's startup bench holds the input common mode at 0 V until vdd is up as its late case, at every corner on the schematic, where the filter settles 0.31 to 0.66 us after the ramp (rows startup_late_*)
   * - 18
     - A common-mode oscillation passes every row
     - A CM swinging from 0.65 to 1.14 V falls within 100 mV of vcm in 29 % of single startup samples
     - high
     - Startup figures taken as maxima over the last 5 us, settle time held as a row, and a cm_step bench for each section
     - Row ota_cm_step holds the ripple 3 to 5 us after a 100 mV common-mode step to 1 mV, 0.012 mV at worst, and the startup figures are maxima over the last 5 us. tests/test_ota_standins.py shows that the bench reads 200 mV from a stand-in whose common mode rings. The filter's cm_step bench steps the input common mode of each section alone in its own network by 100 mV and holds the peak-to-peak common mode of every OTA from 3 to 5 us after the step to 1 mV (rows cm_step_s1, _s2 and _s3, 0.014 mV at worst on the schematic). tests/test_filter_standins.py shows that it reads 100 mV from a ring of 50 mV peak on any one OTA and nothing in the other sections. The sections have no layout yet. Pending rows if_filter:spec:cm_step_s1 to _s3
   * - 19
     - Predistorted damping cannot be built from whole units
     - S2 needs 4.60 units and S3 11.35 units of R/8, and five units give S2 a Q error of +6.4 to +12.1 %
     - medium
     - Half units (two in parallel) at the end of a string, rounding judged against the predistorted Q within 2 %
     - ResistorString joins units in parallel groups (tests/test_resistor.py), so a half unit is a group of two. The design code rounds each predistorted damping to the half unit with the smaller worst Q error over the spread and the RC range. For the measured OTA (95.0 to 145.8 MHz, 46.7 to 51.9 dB) and the summing-node load of row 22 it predistorts to 4.473 and 10.452 units and builds 4.5 (+0.66 %) and 10.5 (+0.56 %), both within 2 % and within 10 % over the spread (tests/test_design.py). Before the load, for 70 MHz, a spread of 1.7 and 43 dB, the S3 rounding missed 2 % (10.5 units, -2.86 %) and stood as a listed miss
   * - 20
     - The trim range is off centre once real OTAs are included
     - The nominal code falls to 10 or 11, and ss_cold needs code -0.15 to +0.34 with a fixed part of 0.60 C
     - medium
     - Fixed part and unit set by the design code from the trimmed cascade model, both extremes at least one code inside
     - The design code sets the fixed part and the unit so that the least need lands at code 1.5 with units 15 % too large and the greatest at 29.5 with units 15 % too small, 0.5475 C and 0.0360 C with the load of row 22. tests/test_design.py, test_codes_to_spare_at_each_rc_extreme, calibrates at both extremes over the spread and the unit spread. The bank is drawn with units of 7.5 by 2.915 um (46.89 fF at tt) and 12 fixed units, since the wiring adds about one unit at code 0 (row P18). From the cap_code bench at tt after extraction, ``drawn_bank`` finds that the needs lie one code inside the bank with units 15 % and the fixed part 3.7 % off (tests/test_cap_code.py, test_bench_bank_keeps_a_code_to_spare_at_each_rc_extreme). Eleven units would leave code 30.38 at the low RC end, and thirteen code 0.82 at the high end (tests/test_drawn_bank.py). The bank rows of each corner are row 26's. trim_code at ss_cold and ff_hot comes with the ac bench. Pending row unbuilt:cell:if_filter
   * - 21
     - The unity-gain target is higher than the rows need
     - Every row keeps 20 % margin down to about 40 MHz at the slowest corner, while 112 MHz cost the stand-in 255 to 300 uA
     - medium
     - 70 MHz or more at the slowest corner and 200 uA aimed per OTA, the current spent on start-up paths and CMFB loop gain
     - The cascade study in doc/filter_design.md (``make study``), with the summing-node load of row 22, keeps every row with 20 % margin down to 45 MHz of the OTA's own unity-gain frequency at the slowest corner. The OTA draws 280.2 uA at tt, 296.2 uA at most, and after extraction its own unity-gain frequency spreads from 95.0 MHz at ff_hot to 145.8 MHz, while its loop crosses at 70.3 MHz at ff_hot. The filter rows are not built. Pending row unbuilt:cell:if_filter
   * - 22
     - The bank's load on the virtual ground is missing from the design model
     - The extracted bank puts 95, 227 and 428 fF on each top plate at codes 0, 11 and 31 (tt). With it and 0.12 pF of input pair, S3's Q error with a 70 MHz, 48 dB OTA is +17.6 to +18.3 % where the model gives +8.4 to +9.6 %, and the OTA floor with 20 % margin rises from 34 MHz to about 42 to 45 MHz
     - high
     - Summing-node capacitance that follows the code in the cascade model, predistortion and rounding with it, Q checked at the RC extremes
     - Each section's summing nodes carry the OTA's input, 161.4 fF from ota_balance, and the bank's top-plate load, 47.6, 127.8 and 270.0 fF at codes 0, 11 and 31 from the cap_code figures top_code0, top_nominal and top_code31 at tt on the bank redrawn for row P18. The design code predistorts and rounds S2 and S3 at trimmed points with the load and the switched part of each code, and reports the Q error at both RC extremes and both ends of the OTA's spread and delay: -4.29 to +3.08 % for S2 and -10.62 to +7.34 % for S3 with the measured OTA spread (doc/filter_design.md). ``make check-design`` compares S3 with a 70 MHz, 48 dB OTA and 0.43 pF on each summing node with an ngspice ac run of its macromodel, Q 1.8511 from both, +14.41 % from 1.618 with the load and +5.04 % without (tests/test_macromodel.py, tests/test_design.py). ``make study`` keeps every row with 20 % margin down to a gain-bandwidth of 56 MHz at the slowest corner for the measured spread and 46 MHz for the first spread of 70 MHz and 1.7, both with the measured delay
   * - 23
     - ss_cold and ff_hot do not reach the ends of the trim range
     - The combined models drop res_xhigh_po's temperature coefficient, so one unit is 2868 Ohm at ss and both -40 C and 85 C. ss_cold trims to codes 4 to 5 like ss, ff_hot to 19 to 21 like ff, and codes 22 to 31 never run in CI
     - medium
     - The project's corners carry the model card's sheet resistance at their temperature, through a route within the kit's model files, or a 'tool:' row naming the codes CI exercises
     - No route within the kit's model files was found (doc/filter_design.md, Needs at the corners). Rows string_r8_card_ss_cold and string_r8_card_ff_hot hold the 8-unit string within 2 % of its card's value, 26.90 and 14.88 kohm, and fail at 22.96 and 16.98 kohm. They stand in signoff/pending with a 'tool:' reason. ``card_resistance`` applies the card's coefficients (tests/test_resistance.py), and the bank rows cap_reach_low and cap_reach_high at ss_cold and ff_hot take their needs from it. By the design code's model of the bank drawn before row 24's redraw, the served corners trim to codes 4 at ss and ss_cold and 19 to 20 at ff and ff_hot, where the card's values would need codes 1 and 24 to 25
   * - 24
     - The bank is 11 % capacitor, and its wiring is most of the load of row 22
     - 95.63 by 168.13 um for 1,778 um2 of working plate, and 240 of the 428 fF of top-plate load at code 31 is wiring
     - medium
     - Switched top nets away from the substrate, fewer channels, near-square arrays
     - ``PlateArray`` puts each side's units on the met3 bottom plates of its own columns, and each group's top plates join on a met4 lane over its own plate, down to a met3 bus (README, Shared plates). The gallery bank as now drawn (row P18) is 6,787 um2 (row cap_bank_area, 8,039 um2 or less) and puts 263.2 to 272.0 fF on each top plate at code 31, of which the switches are 183 to 198 fF on the schematic (row cap_top_load_code31, 318 fF or less). Its top-plate load is 47.6 and 127.8 fF at codes 0 and 11 at tt (stretch rows), and the design code takes the three figures again
   * - 25
     - cap_code does not see the coupling between the two sides
     - bottom_n to top_p is 15 to 21 fF, 1 to 3 % of a side, at ff_hot, and the differential steps range from 27 to 49 fF for a 36.9 fF unit
     - low
     - A differential figure in cap_code, bottoms in antiphase and tops at AC ground, with the steps and the side match judged on it
     - cap_code drives bottom_p at +1/2 V and bottom_n at -1/2 V with both tops held, and takes each side's differential capacitance from its top current. cap_monotonic and cap_step take the least and largest step of either side, and cap_side_match side n over side p at code 11 (README, Trim bank). On the bank before row 24's redraw the coupling from bottom_n to top_p reached 50.5 to 52.5 fF. On the bank as now drawn (row P18) it is 6.6 to 6.7 fF at most (cap_cross_coupling), the least step 29.1 fF (ff) to 42.3 fF (ss), the largest 8.87 to 9.06 % and the side match -0.51 to -0.40 %. tests/test_cap_code.py compares the differential figure at code 11 at tt with the hand figure of 23 units and the wiring, and with side p alone less the coupling from the single-ended runs, within 0.6 %, which a coupling of the wrong sign misses by 1.1 %. It runs the deck on stand-in banks for the sign of the coupling, either side weaker or stronger and a missing side
   * - 26
     - Checks that cannot fail
     - ``size_bank`` puts the needs at exactly codes 1.5 and 29.5 for any input, so the spare check in ``design()`` never fires. One test divides the deck's own figures by themselves. cap_range measures 3.16 to 3.21 against 2.448. One fixed unit too many would pass every cap row
     - medium
     - Spare check on the drawn bank only, limits taken from each corner's needs, and the extra fixed unit kept as a planted case
     - ``design()`` no longer checks its own bank, and ``drawn_bank`` checks every need against the bank as drawn (tests/test_design.py, test_check_spare_just_past_each_end in both orders and test_size_bank_meets_any_needs_so_the_drawn_bank_is_checked, tests/test_drawn_bank.py). The self-dividing test is now a comparison of codes 1 and 30 with a hand figure of units and wiring (tests/test_cap_code.py). cap_range gave way to cap_reach_low and cap_reach_high at each corner, from ``python -m southtile.design.needs`` (tests/test_needs.py). The fault extra_fixed_unit draws a fifteenth fixed unit and is caught by cap_code0 at ss and ss_cold, over 0.801 pF where the bank as drawn gives 0.7622 pF. On the redrawn bank cap_reach_low_ss_cold itself misses by 2.0 fF (0.8160 against 0.8140 pF), and by 11.5 fF against 0.8045 pF once the design code took the retuned OTA's spread, because the design code leaves the fixed part's edge spread out, and stands open in signoff/pending
   * - 27
     - The bank accepts what its layout cannot draw, and the array grid prefers no spare cells to a square shape
     - Banks of 1 to 3 bits, 4 bits with units of 12 to 20 um and two-sided 6-bit banks fail in layout with "no vss track ... lies over the ring". 94 units come out as 2 by 47 and the gallery bank's 88 as 4 by 22
     - medium
     - Every accepted bank draws or is refused under a named rule, and the grid is kept between 1:2 and 2:1 with spare cells as dummies
     - The redrawn bank takes vss from a met1 bus of the array, so no track has to lie over the ring. A unit too small for its side's met4 lanes is refused under rule 'lanes' with the least side. tests/test_plates.py draws every bits count from 1 to 6 with one and two sides at the smallest unit that holds the lanes and at 30 um, and refuses 5 nm less. gallery_bank_1_bit_2um, gallery_bank_6_bits_4p89um and gallery_bank_2_bits_30um pass DRC and LVS in ``signoff run``. ``MimArray`` and ``PlateArray`` take the fewest spare cells within 1:2 to 2:1 of the drawn units' extent. 86 and 94 units come out as 11 by 8 and 12 by 8 with spare dummies, the bank's array as 10 by 14 cells, and unequal counts in both orders keep their centroid (tests/test_mim.py, tests/test_plates.py)

   * - 28
     - The phase margin holds only in the position it was measured in
     - ota_ac in S3's damped integrator gave 55.3 to 64.5 degrees. As S1 the same OTA gave 51.3 degrees at ff, as a lossless integrator 52.0 to 54.9, and with the summing-node load of a light code S1 fell to 44.1 degrees at ss_cold
     - medium
     - One loop bench for each of the five networks the filter gives an OTA, with the design code's elements, the plates and wiring on each output, and the bank's top-plate load of code 5 and of code 31 on each summing node, each with its own rows. Compensation retuned (nulling resistor 4.02 kohm, second stage 2.7/0.7 um, bypass 41 fF) to balance the light positions at the fast corners against the heavy ones at the slow corners
     - Rows ota_s1_*, ota_s2_damped_*, ota_s2_lossless_*, ota_s3_damped_* and ota_s3_lossless_* at seven corners after extraction (doc/ota_design.md, Positions). Five rows stay open with three recorded attempts each (signoff/pending, doc/attempts): S1's loop phase margin at both loads, 51.4 degrees at worst, and S3's lossless integrator, 46.9 degrees and 64.9 MHz. The 41 fF bypass lifted the first-stage common-mode margins from 54.2 degrees to 62 degrees or more
   * - 29
     - The output common mode leaves 30 mV over mismatch
     - 30 samples of ota_dc reached +38.2 mV at tt, +36.0 at ss and +40.2 at ff, about 11 mV of it systematic
     - medium
     - ota_cm_error judged over the samples. The sink reference, a single unit of 1.0/0.5 um, set most of the spread, so the sinks are 1.4/0.7 um. The second stage narrowed to 2.7 um puts its current near the 17 sink units' share at the CMFB pair's balance
     - Row ota_cm_error_samples, 30 samples at tt, ss and ff, and ota_cm_error at seven corners
   * - 30
     - The OTA draws more than 300 uA in half of the ff samples
     - 15 of 30 samples at ff over 300 uA, up to 314.6 uA
     - medium
     - ota_idd judged over the samples. The bias mirror's units are 4.0/1.0 um, which narrows the spread of the tail that every branch follows, and the second stage is 10 % narrower
     - Row ota_idd_samples, 30 samples at tt, ss and ff
   * - 32
     - Two OTA rows miss at the crossings
     - At ss, 1.62 V, 85 C with low passives the loop crossed at 69.2 MHz, and at ff, 1.98 V, -40 C with high passives the phase margin was 50.6 degrees
     - medium
     - Both crossings are corners of signoff/if_filter.toml, ss_low_rc and ff_high_rc, where every row of the configuration runs
     - Every row at ss_low_rc and ff_high_rc in signoff run. The bank's reach rows and the string card rows take the two corners from python -m southtile.design.needs
   * - 33
     - CI runs past its hour once the filter is extracted
     - With the extracted OTA and bank in the schematic filter at tt, one startup run took 205.8 s against 90.1 s, one ac search 43.2 s against 11.7 s and one dc run 7.3 s against 4.9 s, which forecast about 70 minutes for ``.ci/run`` on 2 cores
     - high
     - The startup bench judges the last 5 us of a 10 us window with a 50 ns step limit, ota_dc reads the S3 network alone for its 97 runs and ota_swing takes the S1 network at seven corners, both on shorter plateaus, the OTA's start-up benches follow the startup bench, the unit tests run on every core with the design check once among them, and the section and filter cells are extracted without wire resistance, which S3 with the extracted bank showed within 0.434 % of rc extraction at ss_low_rc. The bank's own rows keep rc
     - doc/ci_cost.md gives the cost table before and after, the extraction-mode comparison and the forecast. ``.ci/run`` on a clean clone of e4ab7b3 on 2 cores took 29 min 55 s against 45 min 44 s at a201963, and the forecast once the sections and the filter are extracted is about 31 to 33 minutes. No item, corner, sample or fault was lost: the 350 items of report.json and the faults are the same, and the 362 run folders are all there beside the seven of the new ota_swing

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
     - The SPICE view carries the dummies, lvs of every gallery cell that holds a device
   * - P4
     - Matched nets get unequal wiring
     - ncc_pair_demo had 13 % more wiring on ga than gb and on da than db
     - Each net of a pair takes a track between two body tracks, every strap on that side runs to the last track, and a multiple of four units a side use ABBA BAAB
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
   * - P8
     - The kit's shortest res_xhigh_po breaks Magic's DRC
     - A body of 0.5 um, the lmin of the kit's Magic device script, leaves 0.34 um of resistor between the two contact regions that Magic reads 80 nm into it, under the 0.35 um of P+ poly.1a
     - ResistorString refuses a length under 0.51 um with rule 'minimum'
     - tests/test_resistor.py at 0.505 and 0.51 um, and gallery_string_smallest in drc
   * - P9
     - The resistor string's implant leaves a gap to its ring
     - psdm.1 at four places in each gallery string, between the string's psdm and the ring's
     - psdm fills the ring's hole
     - The three gallery strings in drc
   * - P10
     - ngspice moves res_xhigh_po by less than 1 % over temperature
     - One unit at tt is 2497.1 Ohm at -40 C and 2490.8 Ohm at 85 C, where the model's body tc1 of about -2470 ppm/K gives about 31 %. The body resistor is an expression of its own voltage, and ngspice leaves out the model's tc1 and tc2 for such a resistor, as a plain resistor with the same model card shows
     - None in the library. Every simulated corner spreads R only by the kit's 15 % sheet and 12.5 % head variation, while the architecture's RC range of 0.65 to 1.51 assumes the temperature coefficient. The design code and the trim bank must cover the architecture's range, which holds the simulated one
     - tests/test_resistance.py keeps the case, and fails once the kit or ngspice applies the coefficient. ``card_resistance`` applies the card's coefficients for the bank's rows, and rows string_r8_card_ss_cold and string_r8_card_ff_hot stand open with a 'tool:' reason (row 23)
   * - P11
     - ngspice lands on false solutions with res_xhigh_po in the OTA
     - At ngspice's default relative tolerance an operating point of mismatch sample 28 at ff put an input at -2e9 V, and a 100 us ramp of the S1 start-up case drove the node between a Miller capacitor and its nulling resistor to 620 kV, where the res_xhigh_po body, an expression of its own voltage, turns negative. ngspice reported no error in either
     - signoff/if_filter.toml holds the relative tolerance at 1e-4 for every run, the start-up cases run one to a deck, and the OTA's benches stop with a named error when a node leaves the supplies. On the extracted netlist cold operating points still went astray, so ota_dc reaches its points by a transient from 0 V and ota_startup_held clamps its nodes for the operating point and lets go 1 ns into the run
     - tests/test_ota_standins.py runs each bench on a stand-in whose output sits at 3 V and expects the error
   * - P12
     - The OTA's layout cost its loop a fifth of its crossing
     - With the netlist signed off on the schematic, the extracted OTA crossed at 64.2 MHz at ff_hot against 79.6 MHz, with 50.2 degrees at ss_cold against 59.1. Taking every parasitic capacitor off the first-stage outputs brought back 75.2 MHz. Those nets carried 105 fF of wiring, 27 fF of it to each other, which counts twice for a differential signal
     - A shield track on each side of each net of a pair in every row and in the channel, the pairs nearest the blocks in the channel, and the OTA retuned against the extracted netlist: 55 uA tail, second stage 3.0/0.7 um, Miller capacitor 420 fF with 5.37 kohm, bypass 33 fF and detector 0.8 um
     - Rows ota_loop_fu and ota_loop_pm after extraction, 70.3 MHz and 55.3 degrees at worst, and tests/test_rows.py for the track order
   * - P13
     - The filter's bias mirrors gave each OTA more than its 10 uA
     - With 1 um gates the pfet outputs sit about 0.6 V further from the supply than their reference, and the nfet turnaround the same, so each OTA got 12.3 uA at tt and 13.3 uA at ff, its tail and second stage followed, and the filter drew 1.77 mA at tt, up to 1.99 mA in 30 samples
     - Both mirrors with 4 um gates, unit ratios of 2.0/4.0 and 4.0/4.0 um, which hold each output within 3 % of 10 uA over the five corners
     - Row idd on the schematic, 1.22 to 1.50 mA over the seven corners and 1.57 mA at most in 30 samples at ff with the retuned OTA (doc/filter.md)
   * - P14
     - Cold operating points of the whole filter went astray
     - From guesses at the outputs alone, 2 of 95 dc runs at ff with mismatch drove a res_xhigh_po body's voltage term to overflow, and one did not finish in 30 minutes. Inner guesses taken at tt sent ss_cold into gmin and source stepping, with an overflow in the ac bench
     - benches/filter_nodesets.inc starts every OTA's outputs, summing nodes, start-up logic and inner analog nodes between their values at tt and at ss_cold, and the ac and dc benches include it
     - Every dc run at tt, ss and ff with 30 samples each and every ac run at the seven corners converges without gmin or source stepping on the schematic
   * - P15
     - The start-up paths chatter while a slow supply ramp passes through low voltage
     - With vdd ramped in 100 us at ss_cold, the release nodes of all five OTAs swing rail to rail and the output common mode moves 0.33 V peak to peak from about 0.97 V of vdd on, and ngspice takes over 1,300 time points a microsecond there. A run takes 50 to 90 minutes
     - None yet. The rows of the 100 us ramp have no place in CI, and its runs are recorded in doc/filter.md
     - Pending row unbuilt:bench:startup
   * - P16
     - The retuned OTA's networks reached false states that two benches passed
     - With the retuned OTA, cm_step at ss_cold took S3's operating point by ngspice's transient fallback into a state with its outputs at -0.62 V, and read 0.00003 mV. The filter's startup bench at ss_cold (early case) and ota_startup_s1 with the 100 us ramp at ss_cold ran into states with outputs outside the supplies, and ota_balance at ss_cold went through gmin and source stepping for four minutes and overflowed
     - cm_step stops with an error where an output leaves the supplies or ends more than 0.2 V from vcm, and starts every OTA near its live state (benches/section_nodesets.inc). startup and ota_startup_s1 integrate by Gear's method, which a 10 ns step or gmin of 1e-15 matched on the filter's case. ota_balance starts each copy near its operating point
     - tests/test_filter_standins.py (a section stuck 0.25 V from vcm or 1.2 V over it fails, 0.15 V passes), and every row of cm_step, startup, ota_startup_s1 and ota_balance at every corner in signoff run
   * - P17
     - The design model left out the trim switches and took the OTA's unity-gain frequency for its gain at 6.6 MHz
     - The switches sit in series with their units, so the extracted bank leads by 0.37 to 0.96 degrees at 6.6 MHz and takes 2.1 to 2.6 % off S3's Q. At ss_low_rc the OTA's unity-gain frequency, 82 to 94 MHz in S3's positions, lies 28 to 38 % under its gain-bandwidth at 6.6 MHz, and the model put S3's Q 6.9 % over ngspice on the extracted OTA and bank
     - The design code models each OTA as a one-pole amplifier of its gain-bandwidth at 6.6 MHz with the excess delay that meets its phase there (gbw and delay of the ota_ac benches), its input capacitance in the loop at 6.6 MHz (c_in, 280.2 fF at tt, where ota_balance gave 161.4 fF without the Miller multiplication), and the switched part of each integrating capacitor behind the switch resistance of the extracted bank (switch_unit of cap_code, 4.89 kohm a unit at tt). It predistorts, rounds and sizes the bank with them. southtile/design/netlist.py writes the section netlist that lcapy and the macromodel share, so lcapy_check and macromodel import one way
     - ``make check-design`` compares the poles of S3 with switches and a delayed OTA with lcapy (1e-6) and S3's Q with ngspice on the extracted OTA and bank at ss_low_rc, code 21, within 2 % (Q 1.5369 against 1.5518, doc/filter_design.md). tests/test_s3_check.py holds the switch time against a hand figure and the fall of Q against 2 Q w0 tau f
   * - P18
     - The bank's wiring bounds were eased when the bank was redrawn
     - cap_nominal and cap_code31 allowed 150 fF over the units at high passives, and cap_nominal measured 1.3832 pF at ss_cold against 1.352 pF for 100 fF
     - The bank is redrawn for the design code's fixed part and unit, 12 fixed units of 7.5 by 2.915 um. Each column spreads its lanes over the wider unit, the switches' drain tracks lie three least pitches apart, and the lanes cross each unit in the order bit 3, fixed part, bits 1, 0, 2 and 4, which a model of the lanes' coupling over all 720 orders picked for the least coupling at code 11. The upper limits allow 100 fF over the units at high passives at codes 11 and 31, and half a unit over the units and the wiring at code 0
     - Rows cap_nominal (1.3514 pF at ff_high_rc against 1.3553 pF) and cap_code31 (2.4266 pF against 2.4468 pF) after extraction at seven corners. The fault extra_fixed_unit is caught by cap_code0 at ss, ss_cold and ff_high_rc (0.7667 pF against 0.739 pF)
   * - P19
     - The design code left the fixed part out of the MiM edge spread
     - The fixed part is drawn from the same small units as the switched part, which the kit's edge term moves 3.7 % further than a large capacitor, so code 1 of the drawn bank lay 11.5 fF over the least need at ss_cold
     - ``size_bank``, ``check_spare`` and ``drawn_bank`` spread the fixed part, wiring included, by 3.7 % at either end of the RC range, and the bank is drawn again from the fixed part that follows
     - Rows cap_reach_low_ss_cold and cap_reach_low_ff_high_rc are met, code 1 43 fF under the least need (python -m southtile.design.needs, tests/test_needs.py). tests/test_design.py checks the edge spread against the kit's unit and a large capacitor, and check_spare just past each end in both orders
   * - P20
     - A test of the section netlists held only on the host where it was written
     - On another host's CPU and BLAS build the resistance of S2's damping string came out as 4.50048828125 units against 4.5, and S3's as 10.500244140625 against 10.5, with OPENBLAS_NUM_THREADS=1 S1's as well. Each section's strings form two networks, so the Laplacian has two singular values near zero, and ``np.linalg.pinv`` let one of them into the result
     - tests/test_filter.py solves the grounded Laplacian of the two nets' component exactly in fractions, and refuses a net outside the network or in another component. The other tight comparisons of tests/ were read against the computation behind each, and the suite was run with OpenBLAS's Haswell, Sandybridge, Nehalem and Prescott kernels and with glibc's FMA and AVX2 paths hidden
     - tests/test_filter.py, a two-component network of unequal strings in both orders and the nets it cannot join. Every emulated host passed the whole suite. None of them reproduced the 5e-4 error, and AVX-512 hosts could not be emulated here
   * - P21
     - The stand-in runner put its parameters ahead of the deck's own
     - The last .param wins in ngspice, and tests/bench_decks.py wrote the test's parameters before the deck's defaults, so test_startup_counts_settling_from_the_end_of_a_slow_ramp ran ota_startup_s3 with the deck's 1 us ramp and not its own 10 us
     - The runner writes the test's parameters after the deck, as signoff does
     - tests/test_filter_standins.py and tests/test_ota_standins.py, whose window and ramp cases set the deck's own parameters

