# Filter design code

The design code in southtile/design turns the 6.6 MHz -3 dB frequency into the element values of the fifth-order Butterworth cascade: S1, a lossy integrator, then S2 and S3, two fully differential Tow-Thomas biquads behind 16 pF coupling capacitors. You give it the OTA's unity-gain spread and DC gain, and it returns every R and C, the damping strings in half units of R/8 and the trim bank's fixed part and unit. An lcapy model of the same circuit checks it.

## Using it

```python
from southtile.design.elements import OtaSpread, design, report

filter_design = design(ota=OtaSpread(slowest=70e6, spread=1.7, gain_db=43))
print("\n".join(report(filter_design)))
```

| Command | What it does |
|---|---|
| `make check-design` | Designs the filter with the unit from the kit model, prints the element values and compares the design code's poles, Q and figures with lcapy. Part of `make test` |
| `make study` | The cascade study below, about 2.5 minutes on one core |

`design()` takes these inputs.

| Input | Default | Meaning |
|---|---|---|
| frequency | 6.6 MHz | -3 dB frequency |
| order | 5 | Butterworth order |
| ota | OtaSpread(70 MHz, 1.7, 43 dB, 5 dB) | unity-gain frequency at the slowest corner, fastest over slowest, lowest loaded DC gain, and how far the highest lies above it |
| unit_ohms | from the kit model | one 1.41 by 1.66 um res_xhigh_po unit, heads included, from `unit_resistance` at tt |
| topologies | lossy_integrator, tow_thomas, tow_thomas | one per section, by rising Q |
| coupling | 16 pF | coupling capacitor ahead of each biquad |
| bits | 5 | trim bits |
| rc_range | 0.643 to 1.497 | RC product over nominal at the two ends of process and temperature |
| unit_spread | 15 % | extra spread of the small bank units from the MiM edge term |

The OTA figures are the architecture's stand-in figures until the OTA benches measure them.

## How it works

Each OTA is a voltage amplifier of gain A(s) = A0 wp / (s + wp), with A0 wp the unity-gain frequency, or an ideal one. The model writes each section's gain as a ratio of polynomials from the nodal equations of its half circuit, in which the crossing of the loop wires is an inversion. The Q of a section is that of its two poles nearest the ideal pole frequency 1/(2 pi R C).

1. R is 8 units and C is 1 / (2 pi f R).
2. The damping of S2 and S3 is predistorted by bisection until an OTA at the geometric centre of the spread, with the lowest DC gain, gives each section its Butterworth Q.
3. Each damping is rounded to the half unit below or above, whichever has the smaller worst Q error at the four ends of the spread (slowest and fastest, lowest and highest gain).
4. At each end of the spread and each end of the RC range, the integrating capacitance that puts f3db at 6.6 MHz is found by bisection. The fixed part and the unit are set so that the least need lands at code 1.5 with units 15 % too large, and the greatest at code 29.5 with units 15 % too small. A need less than one code inside 0 or 31 fails.
5. The calibration, as the ac bench will run it, takes the code whose f3db lies nearest 6.6 MHz.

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
| Bank fixed part | 0.5156 C, 0.6216 pF |
| Bank unit | 0.03580 C, 43.16 fF |

| Section | Butterworth Q | Damping for that Q with ideal OTAs | Predistorted | Built | Q error at the centre | Q error over the spread |
|---|---|---|---|---|---|---|
| S2 | 0.6180 | 4.944 units | 4.459 units | 4.5 units | +0.95 % | -1.69 to +5.17 % |
| S3 | 1.6180 | 12.944 units | 10.768 units | 10.5 units | -2.86 % | -7.32 to +5.04 % |

S3 misses the 2 % rounding. Its predistorted damping of 10.768 units lies near the middle of two half units, and 11 units, at +2.49 % from the centre Q, reaches +11.2 % at the slowest corner with 48 dB. The design keeps 10.5 units, which holds 10 % over the spread. tests/test_design.py keeps the 2 % case as a listed miss.

The centre OTA needs code 10 at nominal RC, and the two ends of the RC range need codes 2 to 30 over the spread.

## Checks against lcapy

`make check-design` draws each section on both sides in lcapy, with each OTA as two voltage sources of half the differential gain, and compares.

| Check | Tolerance |
|---|---|
| Ideal OTAs, Butterworth damping. Each section holds its Butterworth pole, and the design code's poles match lcapy's | 1e-6 |
| Ideal OTAs without coupling capacitors. f3db against (10^0.3 - 1)^(1/10) x 6.6 MHz, which is 6.5969 MHz | 1e-4 |
| Ideal OTAs with coupling capacitors. f3db against 6.6 MHz (it is 6.631 MHz, because the high-pass lowers the peak) | 1 % |
| One-pole OTAs at the centre. Predistorted and built sections, poles against the design code | 1e-6 |
| One-pole OTAs at the centre. Q of the predistorted sections | 2 % |
| One-pole OTAs at the centre, trimmed. f3db, atten_13m2, droop_4m7 and gain_4m7 from lcapy against the design code | 1e-4 |

The Q of the built S3 is printed as a listed miss and does not fail the check. tests/test_design.py also compares the rise of Q with OTAs 100 times faster than the pole with the first-order hand figure (2 Q + 1/2) w0/wt.

## Cascade study

The study holds the design above fixed and asks how slow the OTA may be. For each slowest-corner unity-gain frequency from 70 MHz down to 30 MHz in steps of 1 MHz, it trims the cascade at 54 points (the slowest, centre and fastest unity-gain frequency, 43 and 48 dB, RC 0.643, 1 and 1.497, units 15 % small, nominal and 15 % large) and prints the worst f3db, atten_13m2 and droop_4m7 and the codes used.

A row keeps 20 % margin when its worst figure stays inside its limit moved 20 % of the way towards the ideal figure (ideal OTAs, Butterworth damping). Droop's lower limit stays at 0 dB, because a droop of 0 only means that the passband peaks at 4.7 MHz. The limits come from signoff/if_filter.limits.toml.

| Row | Limit | Ideal figure | With 20 % margin |
|---|---|---|---|
| f3db | 5.28 to 7.92 MHz | 6.631 MHz | 5.550 to 7.662 MHz |
| atten_13m2 | 25 dB or more | 29.88 dB | 25.98 dB or more |
| droop_4m7 | 0 to 1 dB | 0.078 dB | 0 to 0.816 dB |

These are rows of the output of `make study`.

| Slowest unity-gain frequency | Worst f3db | Worst atten_13m2 | Worst droop_4m7 | Codes | 20 % margin |
|---|---|---|---|---|---|
| 70 MHz | 6.396 to 6.748 MHz | 28.59 dB | 0.257 dB | 2 to 30 | kept |
| 50 MHz | 6.452 to 6.790 MHz | 29.93 dB | 0.161 dB | 1 to 29 | kept |
| 46 MHz | 6.411 to 6.791 MHz | 30.57 dB | 0.228 dB | 0 to 28 | kept |
| 40 MHz | 6.408 to 6.795 MHz | 30.56 dB | 0.399 dB | 0 to 28 | kept |
| 34 MHz | 6.283 to 6.752 MHz | 31.93 dB | 0.685 dB | 0 to 26 | kept |
| 33 MHz | 6.227 to 6.730 MHz | 31.94 dB | 0.838 dB | 0 to 26 | lost on droop_4m7 |
| 30 MHz | 6.042 to 6.723 MHz | 32.54 dB | 1.033 dB | 0 to 25 | lost on droop_4m7 |

Every row keeps 20 % margin down to 34 MHz at the slowest corner. Below that the Q of S3 rises at the slowest corner and droop_4m7 is the first row to go. The trim reaches code 0 from 46 MHz down, and f3db then falls with the OTA, but it stays inside its margin down to 30 MHz. The review model found about 40 MHz, failing at 36 MHz where the trim ran out, which lies 6 MHz from this figure.

At 70 MHz the trimmed f3db lies from -3.1 % to +2.2 % of 6.6 MHz, wider than the 2.5 % that the architecture aims at. With units 15 % large, one step at the bottom of the bank is 7.4 % of the capacitance.

## What the model leaves out

- The OTA's input capacitance, output resistance and second pole. The OTA benches measure the unity-gain frequency and gain in each section's own network.
- Mismatch between resistors and between capacitors. One RC factor moves every R C product together, the coupling capacitors' with it.
- The temperature coefficient that ngspice drops from res_xhigh_po (row P10 of doc/design_review.rst). The RC range is the architecture's, which holds the simulated one.
