# Filter design code

The design code in southtile/design turns the 6.6 MHz -3 dB frequency into the element values of the fifth-order Butterworth cascade: S1, a lossy integrator, then S2 and S3, two fully differential Tow-Thomas biquads behind 16 pF coupling capacitors. You give it the OTA's unity-gain spread and DC gain and the load on each OTA's summing node, and it returns every R and C, the damping strings in half units of R/8 and the trim bank's fixed part and unit. An lcapy model of the same circuit and an ngspice run of one section check it.

## Using it

```python
from southtile.design.elements import OtaSpread, design, report

filter_design = design(ota=OtaSpread(slowest=81.6e6, spread=2.090, gain_db=45.1, gain_spread_db=10.9))
print("\n".join(report(filter_design)))
```

| Command | What it does |
|---|---|
| `make check-design` | Designs the filter with the unit from the kit model, prints the element values and compares the design code's poles, Q and figures with lcapy, and S3's Q with a load with an ngspice macromodel. Part of `make test` |
| `make study` | The cascade study below, about 2 minutes on one core |
| `python -m southtile.design.needs` | Prints the bank's rows of each corner and the string's rows at ss_cold, ff_hot, ss_low_rc and ff_high_rc, which signoff/if_filter.toml holds |

`design()` takes these inputs.

| Input | Default | Meaning |
|---|---|---|
| frequency | 6.6 MHz | -3 dB frequency |
| order | 5 | Butterworth order |
| ota | OtaSpread(81.6 MHz, 2.090, 45.1 dB, 10.9 dB) | the OTA's own unity-gain frequency at its slowest corner, fastest over slowest, lowest loaded DC gain, and how far the highest lies above it |
| unit_ohms | from the kit model | one 1.41 by 1.66 um res_xhigh_po unit, heads included, from `unit_resistance` at tt |
| topologies | lossy_integrator, tow_thomas, tow_thomas | one per section, by rising Q |
| coupling | 16 pF | coupling capacitor ahead of each biquad |
| bits | 5 | trim bits |
| rc_range | 0.643 to 1.497 | RC product over nominal at the two ends of process and temperature |
| unit_spread | 15 % | extra spread of the small bank units from the MiM edge term |
| load | SummingLoad(161.4 fF, top plate 56.6, 133.9 and 272.7 fF at codes 0, 11 and 31) | capacitance to ground on each summing node, the OTA's input and the trim bank's top-plate load, linear between the codes |

The OTA figures are the extracted OTA's rows ota_*_ft and ota_*_gain_* from `signoff run signoff/if_filter.toml`, over its five positions, both summing-node loads and the seven corners: 81.6 MHz in S3's lossless integrator at ss and 170.5 MHz in S2's damped integrator at ff_high_rc, and 45.1 to 56.0 dB. ota_*_ft is the OTA's own gain in its network, so the loop crossing that ota_*_loop_fu measures is lower by the feedback factor that the load takes. The OTA's input is c_inp of `signoff sim signoff/if_filter.toml ota_balance --corner tt` on the extracted OTA, and the top-plate load is top_code0, top_nominal and top_code31 of `signoff sim signoff/if_filter.toml cap_code --corner tt` on the extracted bank. ota_balance holds the first-stage outputs at AC ground, so its input capacitance leaves out the Miller multiplication of the pair's gate-drain capacitance, which the OTA's own gain carries.

## How it works

Each OTA is a voltage amplifier of gain A(s) = A0 wp / (s + wp), with A0 wp the unity-gain frequency, or an ideal one. The model writes each section's gain as a ratio of polynomials from the nodal equations of its half circuit, in which the crossing of the loop wires is an inversion. Each summing node carries its load to ground, which draws s Cs v, where v is the output over -A. With an ideal OTA the load has no effect. The Q of a section is that of its two poles nearest the ideal pole frequency 1/(2 pi R C).

1. R is 8 units and C is 1 / (2 pi f R).
2. The trimmed points are the centre of the OTA's spread at nominal RC, and each end of the spread (slowest and fastest, lowest and highest gain) at RC 0.643, 1 and 1.497. At each point the section has R scaled by the RC factor, the integrating capacitance that the trim needs there and the load at the code where that capacitance lands.
3. The damping of S2 and S3 is predistorted by bisection until the section has its Butterworth Q at the centre point.
4. Each damping is rounded to the half unit below or above, whichever has the smaller worst Q error over the other twelve points.
5. At each point, the integrating capacitance that puts f3db at 6.6 MHz is found by regula falsi. The fixed part and the unit are set so that the least need lands at code 1.5 with units 15 % too large, and the greatest at code 29.5 with units 15 % too small.
6. Steps 2 to 5 repeat from the last bank, since the load follows the code and the code follows the bank, until the bank moves by less than 1e-5 and the dampings stay. It settles in five rounds.
7. The calibration, as the ac bench will run it, takes the code whose f3db lies nearest 6.6 MHz, with the load of each code.

Step 5 meets its needs for any input, so no check there can fail. The spare check belongs to the bank as drawn: `drawn_bank(design, fixed_units, unit, wiring)` fails unless every need lies one whole code inside the drawn bank with units 15 % off.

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
| Bank fixed part | 0.5371 C, 0.6474 pF |
| Bank unit | 0.03632 C, 43.78 fF |
| Nominal code, centre of the spread at nominal RC | 10.37, with 290.8 fF on each summing node |

| Section | Butterworth Q | Damping for that Q with ideal OTAs | Predistorted | Built | Q error at the centre | Q error over the spread and the RC range |
|---|---|---|---|---|---|---|
| S2 | 0.6180 | 4.944 units | 4.490 units | 4.5 units | +0.23 % | -3.06 to +6.44 % |
| S3 | 1.6180 | 12.944 units | 10.616 units | 10.5 units | -1.29 % | -7.93 to +12.71 % |

The Q error of the built sections at both ends of the RC range and of the OTA's spread, trimmed with the load at each code:

| Section | RC | 81.6 MHz, 45.1 dB | 81.6 MHz, 56.0 dB | 170.5 MHz, 45.1 dB | 170.5 MHz, 56.0 dB |
|---|---|---|---|---|---|
| S2 | 0.643 | +5.42 % | +6.37 % | -3.06 % | -2.30 % |
| S2 | 1.497 | +5.51 % | +6.44 % | -2.99 % | -2.25 % |
| S3 | 0.643 | +8.62 % | +11.38 % | -7.93 % | -6.01 % |
| S3 | 1.497 | +9.90 % | +12.71 % | -7.30 % | -5.39 % |

Both sections round within 2 % of the Butterworth Q at the centre. S2 holds 10 % over the spread and the RC range, and S3 does not, +12.71 % at the slowest OTA with the highest gain, because the OTA's spread over its five positions and the seven corners is 2.09 to 1 (a listed miss in tests/test_design.py). The two RC ends differ little, because the trimmed capacitance and the load grow together with the code. For the architecture's first OTA spread (70 MHz, 1.7, 43 dB and 5 dB) the same code predistorts S3 to 10.112 units and builds 10 units, which reach -7.63 to +10.28 %. That spread is just too wide for half units once the load is in the model.

## Needs at the corners

The bank rows of signoff/if_filter.toml take their limits from the capacitance that the filter needs at each corner. `python -m southtile.design.needs` designs the filter, takes the unit's resistance at each corner from `card_resistance`, and finds the least and the greatest integrating capacitance that puts f3db at 6.6 MHz over the four ends of the OTA's spread. Row cap_reach_low_CORNER holds code 1 of side p at or below the least need, and cap_reach_high_CORNER holds code 30 at or above the greatest. The bank is measured at the corner's own passives, so its MiM spread is in the figure and not in the need. tests/test_needs.py compares the rows in the configuration with the command's output.

`card_resistance(width, length, process, passives, temp)` in southtile/tech/resistance.py gives a unit's resistance with its model card's temperature coefficients applied. The combined library that signoff loads draws the body as a behavioural resistor, and ngspice drops the tc1 and tc2 of its card (row P10 of doc/design_review.rst). The function reads the coefficients of the cards resbody and reshead from the kit's model file, takes the heads at tnom and the sheet resistance from an ngspice run, and applies the coefficients itself.

| Corner | Unit served by ngspice (ohm) | Unit by its card (ohm) | RC factor of R | Least need (pF) | Code 1 of the bank (pF) | Greatest need (pF) | Code 30 of the bank (pF) |
|---|---|---|---|---|---|---|---|
| tt | 2500.6 | 2488.9 | 0.9953 | 1.0862 | 0.7113 | 1.1200 | 2.0073 |
| ss | 2861.3 | 2460.3 | 0.9839 | 1.0989 | 0.8159 | 1.1332 | 2.3139 |
| ff | 2125.8 | 2451.8 | 0.9805 | 1.1027 | 0.6163 | 1.1371 | 1.7292 |
| ss_cold | 2868.3 | 3362.4 | 1.3446 | 0.8045 | 0.8160 | 0.8274 | 2.3139 |
| ff_hot | 2120.4 | 1860.1 | 0.7439 | 1.4547 | 0.6162 | 1.5044 | 1.7292 |
| ss_low_rc | 2120.4 | 1860.1 | 0.7439 | 1.4547 | 0.6161 | 1.5044 | 1.7291 |
| ff_high_rc | 2868.3 | 3362.4 | 1.3446 | 0.8045 | 0.8161 | 0.8274 | 2.3140 |

The needs are those of the design code with the retuned OTA's spread, and the bank's figures are from `signoff run signoff/if_filter.toml -j 6` on the extracted bank. The crossing corners share their passives and temperature with ss_cold and ff_hot, so their needs are the same. At ss_cold and ff_high_rc code 1 lies 11.5 fF, a quarter of a code, above the least need, so cap_reach_low_ss_cold and cap_reach_low_ff_high_rc stand open in signoff/pending, and at ff_hot and ss_low_rc code 30 lies 225 fF, 5 codes, above the greatest. The retuned OTA's wider spread moved the least need at ss_cold from 0.8140 to 0.8045 pF. The design code spreads the switched units by 15 % but keeps the fixed part at the RC factor alone, while the fixed part is made of the same small units, which the kit's edge term moves by 3.5 % more than large units at high passives. The bank therefore sits high at the low end, and the 14 fixed units and 60.3 fF of wiring add 17.0 fF more over the fixed part that the design code asks for with the retuned OTA. At the high end the 15 % counts the MiM corner a second time, since RC 0.643 already holds it, so the model leaves less room there than the drawn bank has. The fault extra_fixed_unit draws one fixed unit more and is caught by cap_code0 at ss and ss_cold, where code 0 then lies over 0.801 pF.

The string rows string_r8_card_ss_cold and string_r8_card_ff_hot hold the 8-unit string within 2 % of its card's value at those corners, 26.90 and 14.88 kohm, and string_r8_card_ff_high_rc and string_r8_card_ss_low_rc the same at the crossings. ngspice serves 22.96 and 16.98 kohm, so all four rows fail and stand in signoff/pending with a 'tool:' reason. No route within the kit's model files puts the coefficient into the corners. A corner's params and a .param of sw_sky130_fd_pr__res_xhigh_po_rs after the library leave the unit unchanged. corner_factor reaches the sheet resistance, but it scales every resistor, capacitor and transistor parameter of the corner with it. The libs.ref model of res_xhigh_po carries its coefficients on the instance (tc1 of -1.47e-3 only, not the card's -2.62e-3 at ss), but ngspice ignores it as a second definition of the subcircuit and it reads parameters that the combined library does not set. The project's corners ss_cold and ff_hot therefore trim like ss and ff, and the bank rows at those corners take the card's value all the same.

## Checks against lcapy and ngspice

`make check-design` draws each section on both sides in lcapy, with each OTA as two voltage sources of half the differential gain and the load as a capacitor to ground on each summing node, and compares.

| Check | Tolerance |
|---|---|
| Ideal OTAs, Butterworth damping. Each section holds its Butterworth pole, and the design code's poles match lcapy's | 1e-6 |
| Ideal OTAs without coupling capacitors. f3db against (10^0.3 - 1)^(1/10) x 6.6 MHz, which is 6.5969 MHz | 1e-4 |
| Ideal OTAs with coupling capacitors. f3db against 6.6 MHz (it is 6.631 MHz, because the high-pass lowers the peak) | 1 % |
| One-pole OTAs at the centre, trimmed at the nominal code with its load. Predistorted and built sections, poles against the design code | 1e-6 |
| One-pole OTAs at the centre, trimmed. Q of the predistorted and of the built sections | 2 % |
| One-pole OTAs at the centre, trimmed at code 10. f3db, atten_13m2, droop_4m7 and gain_4m7 from lcapy against the design code | 1e-4 |
| S3 built, one-pole OTAs of 70 MHz and 48 dB, 0.43 pF on each summing node. Poles against lcapy | 1e-6 |
| The same S3. Q from the design code against Q from an ngspice ac run of the section with the same one-pole macromodel | 2 % |

The macromodel deck is written by southtile/design/macromodel.py from the same netlist as lcapy's, and belongs to the design check alone. ngspice sweeps it from 0.1 MHz to 1 GHz, and a least-squares fit of a rational function of the model's degrees to the gain gives the poles, from which the Q of the dominant pair follows. The run gives 1.8511 where the design code gives 1.8511, a Q error of +14.41 % from 1.618 with the load and +5.04 % without it. tests/test_macromodel.py shows that the same run with the load doubled lies outside the 2 %. tests/test_design.py compares the rise of Q with OTAs 100 times faster than the pole with the first-order hand figure (2 Q + 1/2) w0/wt, and with a load Cs with (2 Q (1 + Cs/C) + 1/2) w0/wt for S3.

## Cascade study

The study holds the design above fixed and asks how slow the OTA may be. For each slowest-corner unity-gain frequency from the design's own down to 30 MHz in steps of 1 MHz, it trims the cascade at 54 points (the slowest, centre and fastest unity-gain frequency at the design's spread, the lowest and highest gain, RC 0.643, 1 and 1.497, units 15 % small, nominal and 15 % large), each code with its load, and prints the worst f3db, atten_13m2 and droop_4m7 and the codes used. `--ota SLOWEST SPREAD GAIN GAIN_SPREAD` designs for another spread.

A row keeps 20 % margin when its worst figure stays inside its limit moved 20 % of the way towards the ideal figure (ideal OTAs, Butterworth damping). Droop's lower limit stays at 0 dB, because a droop of 0 only means that the passband peaks at 4.7 MHz. The limits come from signoff/if_filter.limits.toml.

| Row | Limit | Ideal figure | With 20 % margin |
|---|---|---|---|
| f3db | 5.28 to 7.92 MHz | 6.631 MHz | 5.550 to 7.662 MHz |
| atten_13m2 | 25 dB or more | 29.88 dB | 25.98 dB or more |
| droop_4m7 | 0 to 1 dB | 0.078 dB | 0 to 0.816 dB |

These are rows of the output of `make study`, which designs for the measured OTA.

| Slowest unity-gain frequency | Worst f3db | Worst atten_13m2 | Worst droop_4m7 | Codes | 20 % margin |
|---|---|---|---|---|---|
| 81 MHz | 6.389 to 6.726 MHz | 27.91 dB | 0.343 dB | 2 to 30 | kept |
| 70 MHz | 6.450 to 6.773 MHz | 28.44 dB | 0.243 dB | 1 to 29 | kept |
| 55 MHz | 6.425 to 6.804 MHz | 29.57 dB | 0.271 dB | 1 to 29 | kept |
| 46 MHz | 6.453 to 6.767 MHz | 30.67 dB | 0.653 dB | 0 to 29 | kept |
| 42 MHz | 6.423 to 6.734 MHz | 31.33 dB | 0.813 dB | 0 to 29 | kept |
| 41 MHz | 6.414 to 6.708 MHz | 31.51 dB | 0.864 dB | 0 to 28 | lost on droop_4m7 |
| 40 MHz | 6.403 to 6.680 MHz | 31.71 dB | 0.872 dB | 0 to 28 | lost on droop_4m7 |

Every row keeps 20 % margin down to 42 MHz at the slowest corner, 51 % of the OTA's 81.6 MHz in S3's lossless integrator at ss. Below that the Q of S3 rises at the slowest corner and droop_4m7 is the first row to go. The trim reaches code 0 from 50 MHz down. The study takes the spread of 2.090 at every slowest frequency (`make study`, 76 s on one core).

`python -m southtile.design.study --ota 70 1.7 43 5` designs for the architecture's first spread with the load, and keeps every row down to 38 MHz (droop_4m7 0.672 dB), losing droop_4m7 at 37 MHz. Before the load was in the model the same spread kept its rows down to 34 MHz. The review's model gave about 42 to 45 MHz for that spread with a top-plate load of 95 to 428 fF and 0.12 pF of input pair. This model also predistorts and rounds the damping with the load.

At 81 MHz the trimmed f3db lies from -3.2 % to +1.9 % of 6.6 MHz, wider than the 2.5 % that the architecture aims at. With units 15 % large, one step at the bottom of the bank is 7.6 % of the capacitance.

## What the model leaves out

- The OTA's output resistance and second pole. The OTA benches measure the unity-gain frequency and gain in each section's own network.
- The spread of the load over the passive corners. The load is the extracted bank's at tt, 53.9 to 59.3 fF at code 0 and 265.9 to 274.7 fF at code 31 over the seven corners.
- The coupling of each top plate to the other side's bottom plate, 9.4 fF at most, which the load counts as a capacitance to ground.
- Mismatch between resistors and between capacitors. One RC factor moves every R C product together, the coupling capacitors' with it.
- The fixed part's share of the MiM edge term, which moves the drawn bank at ss_cold, and the MiM corner that the unit spread counts twice at the high end (Needs at the corners).
