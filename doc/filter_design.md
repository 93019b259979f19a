# Filter design code

The design code in southtile/design turns the 6.6 MHz -3 dB frequency into the element values of the fifth-order Butterworth cascade: S1, a lossy integrator, then S2 and S3, two fully differential Tow-Thomas biquads behind 16 pF coupling capacitors. You give it the OTA's gain-bandwidth, delay and DC gain over its spread, the load on each OTA's summing node and the resistance behind each switched unit of the trim bank, and it returns every R and C, the damping strings in half units of R/8 and the trim bank's fixed part and unit. An lcapy model of the same circuit, an ngspice run of one section and an ngspice run of S3 on the extracted OTA and bank check it.

## Using it

```python
from southtile.design.elements import OtaSpread, design, report

filter_design = design(ota=OtaSpread(slowest=101.05e6, spread=1.830, gain_db=45.1, gain_spread_db=10.9,
                                     delay_least=-0.468e-9, delay_greatest=2.824e-9))
print("\n".join(report(filter_design)))
```

| Command | What it does |
|---|---|
| `make check-design` | Designs the filter with the unit from the kit model, prints the element values, compares the design code's poles, Q and figures with lcapy and S3's Q with a load with an ngspice macromodel, and compares S3's Q with the switches against ngspice on the extracted OTA and bank. `make test` runs the same check once, in tests/test_lcapy_check.py and tests/test_s3_extracted.py |
| `make study` | The cascade study below, about 6 minutes on one core |
| `python -m southtile.design.needs` | Prints the bank's rows of each corner and the string's rows at ss_cold, ff_hot, ss_low_rc and ff_high_rc, which signoff/if_filter.toml holds |

`design()` takes these inputs.

| Input | Default | Meaning |
|---|---|---|
| frequency | 6.6 MHz | -3 dB frequency |
| order | 5 | Butterworth order |
| ota | OtaSpread(101.05 MHz, 1.830, 45.1 dB, 10.9 dB, -0.468 ns, 2.824 ns) | the OTA's own gain-bandwidth at the design frequency at its slowest corner, fastest over slowest, lowest loaded DC gain, how far the highest lies above it, and the least and greatest excess delay |
| unit_ohms | from the kit model | one 1.41 by 1.66 um res_xhigh_po unit, heads included, from `unit_resistance` at tt |
| topologies | lossy_integrator, tow_thomas, tow_thomas | one per section, by rising Q |
| coupling | 16 pF | coupling capacitor ahead of each biquad |
| bits | 5 | trim bits |
| rc_range | 0.643 to 1.497 | RC product over nominal at the two ends of process and temperature |
| unit_spread | 15 % | extra spread of the switched units at the ends of the RC range |
| edge_spread | 3.7 % | extra spread of the fixed part, drawn from the same small units, from the MiM edge term |
| load | SummingLoad(280.2 fF, top plate 47.6, 127.8 and 270.0 fF at codes 0, 11 and 31) | capacitance to ground on each summing node, the OTA's input and the trim bank's top-plate load, linear between the codes |
| switch_resistance | 4888.7 ohm | series resistance behind one switched unit, its switch and its lanes |

The OTA figures are gbw, delay and gain of the loop benches, `signoff sim signoff/if_filter.toml ota_ac_POSITION --corner CORNER --at code=5,31` on the extracted OTA, over its five positions, both summing-node loads and the seven corners. gbw is the gain-bandwidth of a one-pole amplifier with the OTA's DC gain whose gain at 6.6 MHz meets the OTA's, and delay is the phase by which the OTA then lags it at 6.6 MHz, over 2 pi 6.6 MHz. gbw runs from 101.05 MHz (S2's lossless integrator at ss) to 184.94 MHz (S3's lossless integrator at ff), the delay from -0.468 ns (S1 at ff_high_rc, a lead) to 2.824 ns (S3's lossless integrator at ss_low_rc, which drives the filter's 0.5 pF), and the gain from 45.1 to 56.0 dB. The OTA's own unity-gain frequency, ota_*_ft, lies between 0.61 and 1.16 times gbw, because the second stage bends the gain away from a one-pole line above 6.6 MHz, and it overstated the integrators' lag when the model took it as a one-pole OTA's (Checks against lcapy and ngspice). The OTA's input is the mean of c_in of the same loop benches at tt, 266.9 to 298.3 fF over the five positions and both loads: the imaginary part of the current into the OTA's input over its voltage at 6.6 MHz, the Miller multiplication of the input pair's gate-drain capacitance included. The top-plate load and the switch resistance are top_code0, top_nominal, top_code31 and switch_unit of `signoff sim signoff/if_filter.toml cap_code --corner tt` on the extracted bank. switch_unit is the rise of side p's series resistance from code 0 to 31, seen through the switched units' share of the capacitance and multiplied by the 31 units, 4.89 kohm at tt and 8.6 kohm at ss. One unit's two fingers, simulated apart from the bank with the source at the common mode, give 3.4 kohm at tt. ota_balance holds the first-stage outputs at AC ground, so its input capacitance, 161.4 fF at tt, leaves that multiplication out, and the design code took it until the extracted S3 showed the difference.

## How it works

Each OTA is a voltage amplifier of gain A(s) = A0 wp / ((s + wp) (1 + s d)), with A0 wp the gain-bandwidth and d the delay, or an ideal one. A negative delay is a lead. The model writes each section's gain as a ratio of polynomials from the nodal equations of its half circuit, in which the crossing of the loop wires is an inversion. Each summing node carries its load to ground, which draws s Cs v, where v is the output over -A. With an ideal OTA the load has no effect. The part f of each integrating capacitor that sits behind the switches has the admittance s f C / (1 + s tau), where tau is the switch resistance times one unit. Every bit's switch has one unit of two fingers for each capacitor unit, so every bit has the same tau. The Q of a section is that of its two poles nearest the ideal pole frequency 1/(2 pi R C).

1. R is 8 units and C is 1 / (2 pi f R).
2. The trimmed points are the centre of the OTA's spread at nominal RC, with the middle of the delay, and each end of the spread (slowest and fastest, lowest and highest gain, least and greatest delay) at RC 0.643, 1 and 1.497. At each point the section has R scaled by the RC factor, the integrating capacitance that the trim needs there, and the load and the switched part at the code where that capacitance lands.
3. The damping of S2 and S3 is predistorted by bisection until the section has its Butterworth Q at the centre point.
4. Each damping is rounded to the half unit below or above, whichever has the smaller worst Q error over the other 24 points.
5. At each point, the integrating capacitance that puts f3db at 6.6 MHz is found by regula falsi. The fixed part and the unit are set so that the least need lands at code 1.5 with units 15 % and the fixed part 3.7 % too large, and the greatest at code 29.5 with both as much too small.
6. Steps 2 to 5 repeat from the last bank, since the load and the switched part follow the code and the code follows the bank, until the bank moves by less than 1e-5 and the dampings stay.
7. The calibration, as the ac bench will run it, takes the code whose f3db lies nearest 6.6 MHz at the operating temperature and supply, with the load and the switched part of each code.

Step 5 meets its needs for any input, so no check there can fail. The spare check belongs to the bank as drawn: `drawn_bank(design, fixed_units, unit, wiring)` fails unless every need lies one whole code inside the drawn bank with units 15 % and the fixed part, wiring included, 3.7 % off.

The edge spread is the kit's. A unit of the drawn bank, 7.5 by 2.915 um, grows by 16.39 % at high passives and shrinks by 14.83 % at low, where a 30 um capacitor grows by 12.20 % and shrinks by 11.56 %, so the small unit moves 3.7 % further at either end (tests/test_design.py). Before the fixed part took it, the 14 fixed units of the last bank and its wiring lay 11.5 fF over the least need at ss_cold.

The figures follow the ac bench's rows. The peak is the highest gain from 0.1 to 13.2 MHz, f3db is the first frequency above the peak where the gain falls 3 dB below it, atten_13m2 is the gain at 4.7 MHz less that at 13.2 MHz and droop_4m7 is the peak less the gain at 4.7 MHz.

## Element values

These come from `make check-design`, with the unit from the kit model at tt.

| Element | Value |
|---|---|
| Unit, 1.41 by 1.66 um | 2500.6 ohm |
| R, 8 units | 20004.8 ohm |
| C | 1.2054 pF |
| Coupling capacitor | 16 pF |
| S1 feedback resistor | 8 units |
| Bank fixed part | 0.5233 C, 0.6308 pF |
| Bank unit | 0.03891 C, 46.90 fF |
| Switches | 229.3 ps behind each switched unit |
| Nominal code, centre of the spread at nominal RC | 10.45, with 404.1 fF on each summing node |

| Section | Butterworth Q | Damping for that Q with ideal OTAs | Predistorted | Built | Q error at the centre | Q error over the spread and the RC range |
|---|---|---|---|---|---|---|
| S2 | 0.6180 | 4.944 units | 4.566 units | 4.5 units | -1.54 % | -4.23 to +3.61 % |
| S3 | 1.6180 | 12.944 units | 10.826 units | 10.5 units | -3.52 % | -10.09 to +10.20 % |

The Q error of the built sections at both ends of the RC range and of the OTA's spread, trimmed with the load and the switched part at each code, with the least delay (-0.468 ns) and the greatest (2.824 ns):

| Section | RC | 101.05 MHz, 45.1 dB | 101.05 MHz, 56.0 dB | 184.94 MHz, 45.1 dB | 184.94 MHz, 56.0 dB |
|---|---|---|---|---|---|
| S2 | 0.643 | +2.13 / +1.20 % | +3.01 / +1.99 % | -3.71 / -4.23 % | -2.95 / -3.56 % |
| S2 | 1.497 | +2.72 / +1.65 % | +3.61 / +2.44 % | -3.35 / -3.96 % | -2.60 / -3.30 % |
| S3 | 0.643 | +1.11 / +3.91 % | +3.49 / +6.24 % | -10.09 / -8.89 % | -8.24 / -7.18 % |
| S3 | 1.497 | +4.92 / +7.72 % | +7.47 / +10.20 % | -7.70 / -6.59 % | -5.81 / -4.86 % |

S2 rounds within 2 % of the Butterworth Q at the centre and holds 10 % over the spread and the RC range. S3 does neither. Its predistorted damping of 10.826 units lies 0.326 over the half unit below, and 10.5 units keep the smaller worst error over the spread, -10.09 % at the fastest OTA with the lowest gain and the least delay and +10.20 % at the slowest with the highest gain and the greatest delay, where 11 units would reach further at the slow end. Both are listed misses in tests/test_design.py and tests/test_lcapy_check.py. The switches take 0.11 units off the predistortion (10.720 units without them) and do not move the rounding. With the one-pole model of the OTA's unity-gain frequency, 81.6 to 170.5 MHz, the same code predistorted S3 to 10.616 units and rounded it within 2 % at the centre, but a one-pole model of the OTA's own unity-gain frequency put S3's Q 6.9 % over ngspice at the point of the extracted run (Checks against lcapy and ngspice). The two RC ends differ little, because the trimmed capacitance and the load grow together with the code.

## Needs at the corners

The bank rows of signoff/if_filter.toml take their limits from the capacitance that the filter needs at each corner. `python -m southtile.design.needs` designs the filter, takes the unit's resistance at each corner from `card_resistance`, and finds the least and the greatest integrating capacitance that puts f3db at 6.6 MHz over the eight ends of the OTA's spread. Row cap_reach_low_CORNER holds code 1 of side p at or below the least need, and cap_reach_high_CORNER holds code 30 at or above the greatest. The bank is measured at the corner's own passives, so its MiM spread is in the figure and not in the need. tests/test_needs.py compares the rows in the configuration with the command's output.

`card_resistance(width, length, process, passives, temp)` in southtile/tech/resistance.py gives a unit's resistance with its model card's temperature coefficients applied. The combined library that signoff loads draws the body as a behavioural resistor, and ngspice drops the tc1 and tc2 of its card (row P10 of doc/design_review.rst). The function reads the coefficients of the cards resbody and reshead from the kit's model file, takes the heads at tnom and the sheet resistance from an ngspice run, and applies the coefficients itself.

| Corner | Unit served by ngspice (ohm) | Unit by its card (ohm) | RC factor of R | Least need (pF) | Code 1 of the bank (pF) | Greatest need (pF) | Code 30 of the bank (pF) |
|---|---|---|---|---|---|---|---|
| tt | 2500.6 | 2488.9 | 0.9953 | 1.1018 | 0.6737 | 1.1477 | 2.0599 |
| ss | 2861.3 | 2460.3 | 0.9839 | 1.1146 | 0.7740 | 1.1611 | 2.3832 |
| ff | 2125.8 | 2451.8 | 0.9805 | 1.1184 | 0.5828 | 1.1651 | 1.7672 |
| ss_cold | 2868.3 | 3362.4 | 1.3446 | 0.8173 | 0.7740 | 0.8516 | 2.3832 |
| ff_hot | 2120.4 | 1860.1 | 0.7439 | 1.4742 | 0.5828 | 1.5386 | 1.7672 |
| ss_low_rc | 2120.4 | 1860.1 | 0.7439 | 1.4742 | 0.5826 | 1.5386 | 1.7671 |
| ff_high_rc | 2868.3 | 3362.4 | 1.3446 | 0.8173 | 0.7741 | 0.8516 | 2.3832 |

The needs are those of the design code with the OTA's gain-bandwidth, delay and input, the switches and the fixed part's edge spread, and the bank's figures are from `signoff run signoff/if_filter.toml -j 6` on the extracted bank. The crossing corners share their passives and temperature with ss_cold and ff_hot, so their needs are the same. At ss_cold and ff_high_rc code 1 lies 43 fF, about a code at high passives, under the least need, and at ff_hot and ss_low_rc code 30 lies 229 fF, 5.7 codes, over the greatest. At the high end the 15 % counts the MiM corner a second time, since RC 0.643 already holds it, so the model leaves less room there than the drawn bank has. The fault extra_fixed_unit draws one fixed unit more and is caught by cap_code0 at ss, ss_cold and ff_high_rc, where code 0 then lies at 0.7667 pF over 0.739 pF.

The string rows string_r8_card_ss_cold and string_r8_card_ff_hot hold the 8-unit string within 2 % of its card's value at those corners, 26.90 and 14.88 kohm, and string_r8_card_ff_high_rc and string_r8_card_ss_low_rc the same at the crossings. ngspice serves 22.96 and 16.98 kohm, so all four rows fail and stand in signoff/pending with a 'tool:' reason. No route within the kit's model files puts the coefficient into the corners. A corner's params and a .param of sw_sky130_fd_pr__res_xhigh_po_rs after the library leave the unit unchanged. corner_factor reaches the sheet resistance, but it scales every resistor, capacitor and transistor parameter of the corner with it. The libs.ref model of res_xhigh_po carries its coefficients on the instance (tc1 of -1.47e-3 only, not the card's -2.62e-3 at ss), but ngspice ignores it as a second definition of the subcircuit and it reads parameters that the combined library does not set. The project's corners ss_cold and ff_hot therefore trim like ss and ff, and the bank rows at those corners take the card's value all the same.

## Checks against lcapy and ngspice

`make check-design` draws each section on both sides in lcapy, with each OTA as two voltage sources of half the differential gain, each through an RC of its pole and, with a delay, a second RC of that delay, the load as a capacitor to ground on each summing node and the switched part of each integrating capacitor behind a resistor of the switch time over that part, and compares. southtile/design/netlist.py writes the section netlist that lcapy and the ngspice macromodel both take.

| Check | Tolerance |
|---|---|
| Ideal OTAs, Butterworth damping. Each section holds its Butterworth pole, and the design code's poles match lcapy's | 1e-6 |
| Ideal OTAs without coupling capacitors. f3db against (10^0.3 - 1)^(1/10) x 6.6 MHz, which is 6.5969 MHz | 1e-4 |
| Ideal OTAs with coupling capacitors. f3db against 6.6 MHz (it is 6.631 MHz, because the high-pass lowers the peak) | 1 % |
| OTAs at the centre with the middle delay, trimmed at the nominal code with its load. Predistorted and built sections, poles against the design code | 1e-6 |
| OTAs at the centre, trimmed. Q of the predistorted and of the built sections | 2 % |
| OTAs at the centre, trimmed at code 10. f3db, atten_13m2, droop_4m7 and gain_4m7 from lcapy against the design code | 1e-4 |
| S3 built, one-pole OTAs of 70 MHz and 48 dB, 0.43 pF on each summing node. Poles against lcapy | 1e-6 |
| The same S3. Q from the design code against Q from an ngspice ac run of the section with the same one-pole macromodel | 2 % |
| The same S3 with 60 % of C behind switches of 400 ps and an OTA delay of 2 ns. Poles against lcapy | 1e-6 |
| S3 on the extracted OTA and trim bank at ss_low_rc, code 22. Q from the design code against ngspice | 2 % |

The built S3 at the centre misses the 2 % by -4.68 % and is a listed miss (Element values). The macromodel deck is written by southtile/design/macromodel.py and belongs to the design check alone. ngspice sweeps it from 0.1 MHz to 1 GHz, and a least-squares fit of a rational function of the model's degrees to the gain gives the poles, from which the Q of the dominant pair follows. The run gives 1.8511 where the design code gives 1.8511, a Q error of +14.41 % from 1.618 with the load and +5.04 % without it. tests/test_macromodel.py shows that the same run with the load doubled lies outside the 2 %. tests/test_design.py compares the rise of Q with OTAs 100 times faster than the pole with the first-order hand figure (2 Q + 1/2) w0/wt, and with a load Cs with (2 Q (1 + Cs/C) + 1/2) w0/wt for S3. tests/test_s3_check.py compares the fall of Q that the switches give with ideal OTAs with the hand figure 2 Q w0 tau f, where f of C sits behind the switches, within 15 %.

### S3 on the extracted OTA and bank

southtile/design/s3_check.py extracts the OTA and gallery_cap_bank with `signoff extract`, puts them into S3's netlist in place of the schematic's OTA and bank, and runs S3 at ss_low_rc (ss, 1.62 V, 85 C, low passives) at code 21, the code to which the filter trims there, in ngspice, with its input driven differentially, from 0.1 to 200 MHz. The same deck holds a copy of the bank at code 21 and at code 0 and one 8-unit string, which give the elements that the design code takes. A rational function of degrees 1 over 4 fitted to the gain gives the Q. The OTA is the mean of gbw, delay, gain and c_in that `signoff sim signoff/if_filter.toml ota_ac_s3_damped` and `ota_ac_s3_lossless` print at ss_low_rc and code 21. The run takes about 50 s, and `make check-design` 1 min 47 s in all.

| Element at ss_low_rc, code 21 | Value |
|---|---|
| R, the 8-unit string | 16963.0 ohm |
| C, side p of the bank | 1.4255 pF |
| Switched part of C | 62.5 % |
| Switch time, from the rise of the series resistance over code 0 | 407 ps |
| Summing-node load, the bank's top plate and the OTA's input of 286.0 fF | 483.7 fF |
| OTA, mean of S3's two positions | 132.60 MHz, 48.49 dB, 2.234 ns |

| S3 at ss_low_rc, code 21 | Q | Pole frequency |
|---|---|---|
| ngspice on the extracted OTA and bank | 1.5518 | 6.1799 MHz |
| Design code with the switches | 1.5369 (-0.96 %) | 6.1298 MHz |
| Design code without the switches | 1.5784 | |

The extracted run lies 0.97 % over the design code, inside the 2 % (`make check-design`). With the OTA's input taken without the Miller multiplication, 161.4 fF from ota_balance, the same comparison gave +2.02 %. With the OTA taken as a one-pole amplifier of its own unity-gain frequency at that point, 94.1 MHz in the damped and 82.4 MHz in the lossless integrator, and no switches, the design code gave Q 1.651 against 1.544 from ngspice on the bank as it was drawn before (14 fixed units of 4.495 um), 6.9 % over. The OTA's second stage bends its gain away from a one-pole line above 6.6 MHz, so at that point its unity-gain frequency lies 28 and 38 % under its gbw. The same run with ideal capacitors of that bank's value gave Q 1.578, so its switches took 2.2 % off S3's Q in ngspice.

## Cascade study

The study holds the design above fixed and asks how slow the OTA may be. For each slowest-corner gain-bandwidth from the design's own down to 30 MHz in steps of 1 MHz, it trims the cascade at 108 points (the slowest, centre and fastest gain-bandwidth at the design's spread, the lowest and highest gain, the least and greatest delay, RC 0.643, 1 and 1.497, units 15 % small, nominal and 15 % large), each code with its load and its switched part, and prints the worst f3db, atten_13m2 and droop_4m7 and the codes used. `--ota SLOWEST SPREAD GAIN GAIN_SPREAD` designs for another spread with the measured delay.

A row keeps 20 % margin when its worst figure stays inside its limit moved 20 % of the way towards the ideal figure (ideal OTAs, Butterworth damping). Droop's lower limit stays at 0 dB, because a droop of 0 only means that the passband peaks at 4.7 MHz. The limits come from signoff/if_filter.limits.toml.

| Row | Limit | Ideal figure | With 20 % margin |
|---|---|---|---|
| f3db | 5.28 to 7.92 MHz | 6.631 MHz | 5.550 to 7.662 MHz |
| atten_13m2 | 25 dB or more | 29.88 dB | 25.98 dB or more |
| droop_4m7 | 0 to 1 dB | 0.078 dB | 0 to 0.816 dB |

These are rows of the output of `make study`, which designs for the measured OTA.

| Slowest gain-bandwidth | Worst f3db | Worst atten_13m2 | Worst droop_4m7 | Codes | 20 % margin |
|---|---|---|---|---|---|
| 101 MHz | 6.367 to 6.829 MHz | 27.22 dB | 0.385 dB | 2 to 29 | kept |
| 81 MHz | 6.374 to 6.803 MHz | 27.90 dB | 0.227 dB | 2 to 29 | kept |
| 70 MHz | 6.385 to 6.815 MHz | 28.36 dB | 0.350 dB | 2 to 29 | kept |
| 60 MHz | 6.379 to 6.796 MHz | 28.99 dB | 0.664 dB | 1 to 29 | kept |
| 56 MHz | 6.370 to 6.784 MHz | 29.33 dB | 0.756 dB | 1 to 29 | kept |
| 55 MHz | 6.366 to 6.809 MHz | 29.43 dB | 0.933 dB | 1 to 29 | lost on droop_4m7 |
| 50 MHz | 6.399 to 6.802 MHz | 29.94 dB | 1.428 dB | 1 to 28 | lost on droop_4m7 |

Every row keeps 20 % margin down to 56 MHz at the slowest corner, 55 % of the OTA's 101.05 MHz in S2's lossless integrator at ss. Below that the Q of S3 rises at the slowest corner with the greatest delay, and droop_4m7 is the first row to go. The study takes the spread of 1.830 and the delay of -0.468 to 2.824 ns at every slowest gain-bandwidth (`make study`, 6 min on one core).

`python -m southtile.design.study --ota 70 1.7 43 5` designs for the architecture's first spread with the measured delay, predistorts S3 to 9.919 units and builds 9.5, and keeps every row down to 46 MHz, losing droop_4m7 at 45 MHz. The review's model gave about 42 to 45 MHz for that spread with a top-plate load of 95 to 428 fF and 0.12 pF of input pair, without a delay.

At 101 MHz the trimmed f3db lies from -3.5 % to +3.5 % of 6.6 MHz, wider than the 2.5 % that the architecture aims at. With units 15 % large, one step at the bottom of the bank is 8.6 % of the capacitance.

## What the model leaves out

- The OTA's gain away from 6.6 MHz. The model meets its gain and phase there, with one delay for both of a section's OTAs, the mean of their figures in the extracted S3 run, and one OTA over the whole spread in the design.
- The spread of the load and of the switch resistance over the corners. The design takes both at tt. The load is 44.9 to 50.4 fF at code 0 and 263.2 to 272.0 fF at code 31 over the seven corners, and the switch resistance 4.89 kohm a unit at tt and 8.6 kohm at ss.
- The bits' own switch times. Every bit has the same switches per unit, but on the bank as drawn before, bit 0's unit lagged about 1.5 times as long as bit 4's at ss_low_rc after extraction, and the model takes one time for the whole switched part.
- The coupling of each top plate to the other side's bottom plate, 6.7 fF at most, which the load counts as a capacitance to ground, and the conductance of the OTA's input, 2.7 uS at 6.6 MHz in S3's damped position at ss_low_rc.
- Mismatch between resistors and between capacitors. One RC factor moves every R C product together, the coupling capacitors' with it.
- The MiM corner that the unit spread counts twice at the high end (Needs at the corners).
