# Filter netlist and benches

The filter is the fifth-order Butterworth low-pass of the architecture: S1, a lossy integrator, then S2 and S3, two Tow-Thomas biquads, each behind a 16 pF coupling capacitor, with a trim bank in every integrator, a bias mirror and a vcm divider. southtile/cells/filter.py composes it from the library's cells with the element values of the design code (doc/filter_design.md). Its SPICE view is written today and its benches hold it on the schematic at every corner. Its layout is not drawn yet, so every filter row stands open in signoff/pending for its extracted figure.

```python
from pathlib import Path

from southtile.cells.filter import Filter

Filter().write(Path("build"))   # build/spice/if_filter.spice and its sections
```

## Cells

| Cell | Contents | Ports |
|---|---|---|
| if_filter_s1 | S1: one OTA, input and feedback resistors of 8 units each side, one trim bank | vdd vss inp inn outp outn vcm ibias trim0 ... trim4 |
| if_filter_s2 | S2: damped integrator (input 8 units, damping 4.5 units, bank), lossless integrator (8 units, bank) and the crossed loop resistors of 8 units | vdd vss inp inn outp outn vcm ibias_damped ibias_lossless trim0 ... trim4 |
| if_filter_s3 | S3: the same biquad with a damping of 10.5 units | as if_filter_s2 |
| if_filter | S1, the coupling capacitor of S2, S2, that of S3, S3, the bias mirrors, the vcm divider and its decoupling | vdd vss inp inn outp outn ibias trim0 ... trim4 |

A unit is one res_xhigh_po body of 1.41 by 1.66 um with its own heads, 2500.6 ohm at tt, so R is 8 units (20.0 kohm). A half unit is two units in parallel at the end of a string. Every integrating capacitor is the filter's trim bank (the gallery bank under the name if_filter_bank): 14 fixed units and five bits of 43.15 fF units, each side's top plates on the OTA's summing node and its bottom plates on the OTA output of the other sign. The coupling capacitor is 16 pF a side in 9 units, its top plates towards the biquad's input resistors and its bottom plates on the previous section's outputs.

S1 inverts and the biquads do not, so S1 takes its inputs crossed and outp follows inp.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground and substrate |
| inp, inn | input | differential input, common mode vdd/2 |
| outp, outn | output | differential output, common mode vdd/2 |
| ibias | input | 10 uA reference current into the block |
| trim0 to trim4 | input | capacitor trim code, trim4 the most significant bit, at vdd to switch a bit in, found at the operating temperature and supply (Rows) |

### Bias and reference

An nfet mirror takes the reference on ibias and turns it round into a pfet mirror with one 10 uA output for each of the five OTAs. Each mirror's output sits about 0.6 V from its reference in drain voltage, so both have 4 um gates (nfet units of 2.0/4.0 um, pfet units of 4.0/4.0 um). With 1 um gates the OTAs got 12.3 uA at tt and 13.3 uA at ff, and the filter drew 1.77 mA at tt. The divider is four res_xhigh_po units of 0.35 by 13.5 um (about 397 kohm), tapped in the middle for vcm, and vcm is decoupled by 1.6 pF to each rail, so it follows vdd/2 at every frequency.

## Benches

| Bench | Cell | What it does | Prints |
|---|---|---|---|
| ac | if_filter | 1 V differential at vdd/2, 0.5 pF on each output. Bisects the trim code for the highest code whose f3db lies at or above 6.6 MHz, runs both codes around the crossing and takes the nearer, all in one run. Stops with a named error when an OTA output lies more than 200 mV from vdd/2 | f3db (MHz), atten_13m2, droop_4m7, gain_4m7 (dB), code |
| dc | if_filter | Operating point with the inputs at vdd/2 and the code at 10, idd through a source on the block's vdd pin | idd (mA), vos (mV) |
| startup | if_filter | All nodes at 0 V, vdd ramped in 1 us, input common mode coming up with vdd or, with late = 1, held at 0 V until vdd is up. Figures over the last 5 us of a 10 us window after the ramp, over all five OTAs, with time steps of 50 ns or less | cm_error, diff_error (mV), settle (us) |
| cm_step | if_filter_s1, _s2, _s3 | Each section alone in its own network (S1 and S2 into the next section's coupling capacitor and input resistor, S3 into 0.5 pF), a 100 mV common-mode step at 1 us on its input | s1, s2, s3: the larger peak-to-peak common mode of a section's OTAs from 4 to 6 us (mV) |

The ac sweep runs from 0.1 to 30 MHz at 50 points a decade. The search needs 5 to 7 sweeps, and one mismatch sample keeps its devices over them, since the trim pins are set by `alter` inside one run. At code 0 or 31 the bench prints the figures of that code.

The ac and dc benches include benches/filter_nodesets.inc, which starts Newton with every OTA near its live state. From a cold start, 2 of 95 dc runs at ff with mismatch went astray until the res_xhigh_po body's voltage term overflowed, and one of them did not finish in 30 minutes. With the nodesets every run converges directly.

## Rows

| Row | Figure | Limit | Corners |
|---|---|---|---|
| f3db | ac.f3db | 5.28 to 7.92 MHz | every corner |
| atten_13m2 | ac.atten_13m2 | 25 dB or more | every corner |
| droop_4m7 | ac.droop_4m7 | 0 to 1 dB | every corner |
| idd | dc.idd | 2 mA or less | every corner |
| vos | dc.vos | within 20 mV, mean and 3 sigma of 30 samples | tt, ss, ff |
| startup_cm, startup_late_cm | startup.cm_error | 100 mV or less | tt, ss, ff, ss_cold, ff_hot |
| startup_diff, startup_late_diff | startup.diff_error | 100 mV or less | tt, ss, ff, ss_cold, ff_hot |
| startup_settle, startup_late_settle | startup.settle | 20 us or less | tt, ss, ff, ss_cold, ff_hot |
| cm_step_s1, cm_step_s2, cm_step_s3 | cm_step.s1, s2, s3 | 1 mV or less | every corner |

gain_4m7 and trim_code are stretch rows.

Every row holds on the schematic at every corner where it runs, the two crossing corners ss_low_rc and ff_high_rc among them. The rows hold with the trim code that the ac bench's search finds at the corner itself. On a chip you find the code in the same way at power-up, at the operating temperature and supply, and again after the temperature has moved, because f3db follows the temperature coefficient of res_xhigh_po, which nothing on the chip tracks and the served models leave out. A code found at 27 C and held at 85 C fails atten_13m2. The start-up rows run at the five corners of the RC range, and the whole filter's start-up at the crossings runs outside CI, since each run takes 50 to 180 s on one core and CI holds an hour on two cores. The figures are from `signoff run signoff/if_filter.toml -j 6` on the schematic with the retuned OTA and the redrawn bank (build/signoff/if_filter/spec/values.csv). The bank moved only the ac rows, since the dc, start-up and common-mode rows read the same to the digits shown. The start-up rows are from `.ci/run` at e4ab7b3 (build/signoff/if_filter/spec/values.csv), with the 10 us window, which moved the late settle by 0.008 us at most.

| Row | tt | ss | ff | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|
| f3db (MHz) | 6.573 | 6.544 | 6.622 | 6.482 | 6.650 | 6.639 | 6.524 |
| atten_13m2 (dB) | 29.23 | 30.29 | 28.18 | 29.86 | 28.62 | 28.69 | 29.45 |
| droop_4m7 (dB) | 0.139 | 0.067 | 0.189 | 0.209 | 0.080 | 0.081 | 0.223 |
| gain_4m7 (dB), stretch | -0.510 | -0.141 | -0.865 | -0.518 | -0.600 | -0.560 | -0.558 |
| trim_code, stretch | 12 | 6 | 21 | 6 | 21 | 21 | 6 |
| idd (mA) | 1.402 | 1.310 | 1.503 | 1.219 | 1.433 | 1.311 | 1.501 |
| vos, mean -/+ 3 sigma (mV) | -9.79 to 6.37 | -10.01 to 6.48 | -9.64 to 6.29 |  |  |  |  |
| startup_cm (mV) | 2.55 | 0.55 | 3.71 | 3.86 | 4.09 |  |  |
| startup_late_cm (mV) | 2.55 | 0.55 | 3.71 | 3.86 | 4.09 |  |  |
| startup_diff (mV) | below 1e-7 | below 1e-7 | below 1e-7 | below 1e-7 | below 1e-7 |  |  |
| startup_late_diff (mV) | below 1e-7 | below 1e-7 | below 1e-7 | below 1e-7 | below 1e-7 |  |  |
| startup_settle (us) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |  |  |
| startup_late_settle (us) | 0.352 | 0.479 | 0.283 | 0.592 | 0.412 |  |  |
| cm_step_s1 (mV) | 0.0001 | 0.0002 | 0.0001 | 0.0002 | 0.0001 | 0.0001 | 0.0002 |
| cm_step_s2 (mV) | 0.0034 | 0.0081 | 0.0011 | 0.0074 | 0.0014 | 0.0015 | 0.0061 |
| cm_step_s3 (mV) | 0.0060 | 0.0129 | 0.0022 | 0.0126 | 0.0027 | 0.0029 | 0.0102 |

idd ranges from 1.340 to 1.455 mA over the 30 samples at tt and up to 1.569 mA at ff (`signoff sim signoff/if_filter.toml dc --corner tt,ss,ff --schematic`). The early start-up case settles during the 1 us ramp, which counts as 0. The step reaches each section, whose common mode moves 7.2 to 8.2 mV peak to peak after it at tt and ss (step_s1 to step_s3 of the same run), and is settled to a few uV by the window. cm_step stops with an error where an OTA output leaves the supplies or ends more than 0.2 V from vcm, and starts each OTA near its live state from benches/section_nodesets.inc. Without them S3's operating point at ss_cold converged only by ngspice's transient fallback, into a state with its outputs at -0.62 V, and the row read 0.00003 mV.

The trim search reaches codes 6 to 21 only, since the served models leave res_xhigh_po without its temperature coefficient (doc/filter_design.md, Needs at the corners), so ss_cold and ff_high_rc trim like ss, and ff_hot and ss_low_rc like ff. Between neighbouring codes near code 12 the bank's capacitance, and f3db with it, moves by about 4 % at tt (cap_code).

## Run times

| Run | Time |
|---|---|
| ac, one corner | 13 to 27 s on one core, 5 sweeps |
| dc, one run | about 5.5 s on one core, 3 to 6 s of it expanding the kit's device subcircuits |
| startup, one run with the 1 us ramp | 50 to 70 s on one core for the early case and 120 to 180 s for the late case, by Gear's method |
| cm_step, one corner | about 35 s on one core |

The figures are from the run folders of `.ci/run` on a clean clone on 2 cores (`python -m southtile.bench.costs`). doc/ci_cost.md gives every bench and check, the run in all and the forecast once the filter is extracted.

## The 100 us ramp

The architecture asks for the start-up bench with vdd ramped in 100 us at ss_cold and ff_hot as well. Those runs have no row and do not run in CI, which signoff/pending says under unbuilt:bench:startup. With a slow ramp at ss_cold the start-up paths of all five OTAs chatter from about 0.97 V of vdd on, until the supply is high enough for a live state, and ngspice then takes 1,300 or more time points a microsecond. A run with Gear integration reached 70 us of its 125 us after 28 minutes. You run them with

```sh
signoff sim signoff/if_filter.toml startup --corner ss_cold,ff_hot --schematic --at ramp=1e-4 --at late=0,1
```

These runs were made with ngspice on the decks that signoff writes for `--at ramp=1e-4` and `--at late=1`, on the schematic, with the relative tolerance of 1e-4, one core each, with the OTA before its retune for the five positions and with the trapezoidal rule. They have not been repeated on the retuned OTA.

| Case | Corner | Result | Time |
|---|---|---|---|
| input common mode with vdd | ss_cold | cm_error 14.18 mV, diff_error below 1e-7 mV, settle 0 | 50 min |
| input common mode with vdd | ff_hot | cm_error 16.68 mV, diff_error below 1e-7 mV, settle 0 | 53 min |
| input common mode late | ss_cold | no figure: at 87.7 us, with vdd at 1.42 V, S1's outn reached 2.06 V and S2's damped output -0.61 V, and the deck stopped with the_outputs_left_the_supplies | 39 min |
| input common mode late | ff_hot | no figure: the deck stopped with the_outputs_left_the_supplies | 92 min |

Both late cases leave the supplies and stay there, with S1's outputs 0.7 V over vdd for the rest of the run, which no device of the OTA can hold. This looks like the false solutions of row P11 of doc/design_review.rst, but it is not settled which. It stands in signoff/pending.

## Fault

The fault mim_halved applies tests/faults/mim_halved.patch, which gives S3's damped integrator a bank of half the capacitance, its fixed part and every unit on both sides (if_filter_bank_halved, as gallery_bank_half_units). The trim search brings f3db back near 6.6 MHz and the attenuation falls below 25 dB, so row atten_13m2 catches it.

| Corner | f3db (MHz) | atten_13m2 (dB) | droop_4m7 (dB) | code |
|---|---|---|---|---|
| tt | 6.758 | 17.19 | 0.993 | 9 |
| ss | 6.809 | 18.79 | 0.970 | 4 |
| ff | 6.693 | 16.41 | 0.971 | 17 |
| ss_cold | 6.478 | 18.51 | 1.195 | 4 |
| ff_hot | 6.496 | 18.84 | 1.044 | 19 |
| ss_low_rc | 6.501 | 18.92 | 1.036 | 19 |
| ff_high_rc | 6.424 | 18.12 | 1.242 | 4 |

The figures are from the fault's run in `signoff run signoff/if_filter.toml -j 6` (build/signoff/if_filter/faults/mim_halved). droop_4m7 misses as well at ss_cold, ff_hot, ss_low_rc and ff_high_rc. The filter has no layout, so the fault entry names the row's schematic item, spec:atten_13m2/schematic, and `signoff run` finds it caught.

## Checks of the benches

| Test | What it holds |
|---|---|
| tests/test_filter.py | Each section's strings, banks and OTAs against the design check's netlist of the same section: the resistance between each pair of nets in units of R/8 from the unit resistors of the view, each bank side's top and bottom, each OTA's inputs and output. The damping and bank values against the design code, the instances that the benches probe, the crossing at S1, one bias output for each OTA and no m= on a subcircuit of the project |
| tests/test_filter_standins.py | The benches on stand-in cells: the ac search on a one-pole stand-in takes the nearer code with 6.6 MHz a quarter and three quarters of the way between two codes, near the bottom and the top of the range, prints the end code's figures when the range runs out, and its attenuation, droop and gain match the pole's. dc reads a known supply current and an offset of either sign, and stops just past 200 mV from vcm. startup takes the largest error whichever OTA carries it, catches outputs at opposite rails, a ringing OTA and outputs outside the supplies, counts settling from the end of the ramp, reads a ring of 100 mV at 5 and 15 MHz within 5 % where a ring 1 % under the row's limit passes and one 1 % over it fails, and takes a filter that comes up later than 5 us after the ramp as an error. cm_step reads a ring on each OTA in its own section and nothing in the others |
| tests/test_filter_bench.py | The ac bench's f3db at tt on the schematic against lcapy's cascade with one-pole OTAs of the schematic OTA's own ft and gain (ota_ac_s3_damped at tt and code 31), at the bench's code, within 5 %. A bank off by a factor of 2 either way falls outside |

At tt on the schematic the bench trims to code 12 and gives 6.5569 MHz, where lcapy gives 6.5083 MHz with one-pole OTAs of 146.4 MHz and 50.50 dB, the schematic's summing-node load and the schematic's bank at code 12, 0.75 % apart. With the bank halved or doubled lcapy gives 12.735 and 3.297 MHz (`make test`, tests/test_filter_bench.py).
