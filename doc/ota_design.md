# OTA design

The OTA is the amplifier of every section of the filter. It is a two-stage, fully differential amplifier with Miller compensation, a common-mode loop for each stage and a start-up path, built only from nfet_01v8_lvt, pfet_01v8_lvt, res_xhigh_po and cap_mim_m3_1. `Ota` in southtile/cells/ota.py composes it from the library's primitives, so its SPICE view and its layout come from one description, and signoff judges its rows on the netlist extracted from the layout.

```python
from pathlib import Path

from southtile.cells.ota import Ota

print(Ota().spice())
Ota().write(Path("build"))   # build/spice/ota.spice, build/gds/ota.gds, build/lef/ota.lef
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground and substrate |
| inp, inn | input | differential input, common mode set by the section's network |
| outp, outn | output | differential output, outp follows inp |
| vcm | input | common-mode reference, vdd/2 |
| ibias | input | 10 uA into the pin, into a diode-connected nfet |

## Circuit

An nfet pair drives pfet loads. The loads' gates sit at first_cm, the middle of a res_xhigh_po string across the two first-stage outputs, so the loads are diodes for the common mode and current sources for the difference. This is the first stage's own common-mode loop. A 33 fF MiM capacitor across each half of the string keeps that loop's phase. Each first-stage output drives a common-source pfet, compensated by a MiM capacitor in series with a res_xhigh_po resistor. A second string senses the output common mode, and an nfet pair compares it with vcm. The sense side's current, mirrored once in pfets, sets the nfet sinks of the second stage, so the sinks carry no fixed part and nothing holds the outputs low once the loop has no current.

| Instance | Primitive | Size | Role |
|---|---|---|---|
| input_pair | DiffPair nfet, common centroid | 12 fingers of 3.2/1.0 um a side | first stage |
| first_load | DiffPair pfet, common centroid | 4 fingers of 4.0/1.0 um a side | first-stage loads |
| first_cm_string | ResistorString | 16 units of 0.35 by 17 um (125.2 kohm each), tap after unit 8 | first-stage common-mode sense |
| second_pair | DiffPair pfet, common centroid | 12 fingers of 3.0/0.7 um a side | second stage |
| sinks | CurrentMirror nfet | 1.0/0.5 um, ratios 1 : 17 : 17 | second-stage sinks |
| miller_resistor_p, _n | ResistorString | one unit of 1.41 by 3.6 um (5.37 kohm) | nulling resistor |
| miller_capacitors | MimArray | two units of 10.1 um a side (420 fF) | Miller capacitor |
| bypass_capacitors | MimArray | one unit of 3.9 um a side (33 fF) for each half of both strings | bypass of the sense strings |
| sense_string | ResistorString | 8 units of 0.35 by 17 um, tap after unit 4 | output common-mode sense |
| cmfb_pair | DiffPair nfet, common centroid | 8 fingers of 2.0/1.0 um a side | output common-mode amplifier |
| cmfb_mirror, cmfb_reference_load | CurrentMirror and Mosfet pfet | 2.0/1.0 um, 4 fingers each | its loads |
| bias | CurrentMirror nfet | 1.0/1.0 um, ratios 4 : 22 : 4 : 1 : 1 | 55 uA tail, 10 uA CMFB tail, two 2.5 uA start-up units |
| detector, hysteresis_switch, start and release inverters, injectors | DiffPair and Mosfet | 0.8/1.0 um detectors, 0.42/1.0 um logic and injectors | start-up path |

The second pair has a shorter gate than the loads, for a smaller first-stage node. Its current is therefore not an exact mirror of the loads' current, and it moves from 92 to 112 uA a side over the corners. That is more than the 17 sink units carry at the CMFB pair's balance, so the pair sits off centre and the output common mode lies 12 to 15 mV above vcm.

## Start-up path

From all nodes at 0 V an AC-coupled section gets its input common mode only from its own outputs, and an OTA whose pair is off has no current that could lift them. Two pfets at the loads' gate length sense both first-stage outputs and pull the node detect up, against one bias unit and, while start is high, a second one through the hysteresis switch. Since the detectors see the loads' gate voltage, their current is a fixed fraction of the pair's current. While the pair carries too little of its tail, detect is low, start is high, release is low, and two pfets inject current into both inputs. The first-stage outputs reach the detectors only at their gates, so the path adds no pole to either common-mode loop, and the hysteresis acts on detect alone.

| Figure, extracted | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Release, tail current over its value at vdd/2 | 0.719 | 0.811 | 0.630 | 0.797 | 0.668 |
| Hysteresis, release less re-engage | 0.409 | 0.446 | 0.377 | 0.441 | 0.396 |

The detectors are 0.8 um wide, so that their current against the 2.5 uA units puts the release near the middle of its row for the 55 uA tail.

While the S1 input is held at 0 V, no live state exists. The path then lets go and takes hold again about every 0.11 us until the input comes up. This does no harm at power-up.

## Layout

`Ota.layout()` draws the OTA from the same instances as its netlist, with southtile/cells/floorplan.py placing them. Each row primitive sits in a guard ring of its own, a p tap ring on vss around the nfets and an n tap ring on vdd around the pfets, and each resistor string in a p tap ring on vss. The two MiM arrays stand without a ring. vss is the only net on the substrate. The cell is 108.585 by 194.635 um.

The blocks sit in bands stacked upwards, each band right-aligned against one routing channel at the right of the cell.

| Bands, from the bottom | Blocks |
|---|---|
| 1 | miller_capacitors and bypass_capacitors, side by side |
| 2 | sense_string, miller_resistor_p, miller_resistor_n and first_cm_string, side by side |
| 3 to 6 | sinks, second_pair, first_load, input_pair, one a band |
| 7 to 13 | detector, injectors, start_pull_up, release_pull_up, hysteresis_switch, start_pull_down, release_pull_down, one a band |
| 14 to 17 | cmfb_pair, cmfb_mirror, cmfb_reference_load, bias, one a band |

The blocks on the first-stage outputs sit in the lowest six bands, next to the capacitors and strings, so that first_p and first_n are short. The cell is wider than most of its blocks because the bias mirror's row of 30 units is 86.9 um long, and every band is right-aligned against the channel.

The channel holds one met1 vertical for each net, and vss verticals between the nets of every pair.

| Verticals, from the left | Purpose |
|---|---|
| vss, first_p, vss, first_n, vss, miller_p, vss, miller_n, vss, outp, vss, outn, vss, inp, vss, inn, vss | the pairs, each net between two shields, nearest the blocks so that their runs are shortest |
| first_cm, sense, tail, sink_gate, cmfb_sense, cmfb_reference, cmfb_tail, detect, hysteresis, start, release | the other inner nets, each labelled on its vertical |
| ibias, vcm, vdd | ports |

A row's met2 tracks run out to the right over its ring, and each lands by via1 on every vertical of its net, so every vss track also joins the shields. A resistor string takes its port heads, and a MiM array the ends of its buses, down in met2 to levels below the band, and each level runs out to the channel. The rightmost drop takes the highest level, so no level crosses another drop. A ring with no track on its own net drops from its bottom right corner.

Inside every pair row the two nets of a pair lie on tracks with a shield track on each side, so both see the same neighbours and never run side by side. The sinks pair their two outputs in the same way, since CurrentMirror pairs outputs of equal ratio.

Every port is pinned on its met1 vertical in the top cell, vss on each of its nine. The LEF puts each pin on met1 and all other metal under OBS. views/spice/ota.spice and views/lef/ota.lef are the committed views, and `signoff run` compares them with the build.

### Wiring and balance

Magic extracts 1056 fF of wiring in the whole cell. ota_balance gives each net of the three pairs at tt, and the difference from the schematic is what the layout adds. For the inputs, whose devices are gates and two small drains, that difference is wiring, and `python -m southtile.bench.wiring_estimate build/gds/ota.gds NET` estimates it from the drawn metal. The outputs and first-stage outputs add drain junctions and the MiM plates' own capacitance, which the estimate leaves out.

| Net | Schematic (fF) | Extracted (fF) | Layout adds (fF) | Hand estimate of the wiring (fF) |
|---|---|---|---|---|
| inp | 122.46 | 153.42 | 30.96 | 25.17 |
| inn | 122.46 | 153.74 | 31.28 | 25.58 |
| first_p | 607.68 | 700.82 | 93.14 | 68.66 |
| first_n | 607.68 | 700.58 | 92.90 | 68.11 |
| outp | 613.33 | 769.05 | 155.72 | 67.16 |
| outn | 613.33 | 769.05 | 155.72 | 67.63 |

From `signoff sim signoff/if_filter.toml ota_balance --corner tt`, with and without `--schematic`. The hand estimate of each input is 0.81 times the bench's, since it counts each wire's area, its free edges and its nearest neighbour on the same layer and leaves out crossings of other layers. tests/test_ota_balance.py holds that ratio between 0.7 and 1.3, so a factor of 2 either way fails. The estimate puts 0.41 fF more on inn than on inp, a mismatch of -0.27 %, where the bench reads -0.206 %.

| Pair | Mismatch at tt, extracted | Over the corners |
|---|---|---|
| inp over inn | -0.206 % | -0.208 % to -0.197 % |
| first_p over first_n | 0.035 % | 0.032 % to 0.038 % |
| outp over outn | 0.001 % | 0.000 % to 0.001 % |

## Hand calculation at tt

The inputs are the operating point of the OTA in the S3 network at tt from ngspice: the pair 0.4885 mS and 171 kohm at 26.0 uA a side with 172 fF at its gate, the loads 0.198 mS and 299 kohm, the second stage 0.730 mS and 58 kohm at 104.8 uA with 125 fF at its gate, and the sinks 75.7 kohm. The second stage drives the damping string and the second integrator's resistor, 26.26 kohm and 20.0 kohm, in parallel with half of each sense string.

| Figure | Hand formula | Hand | Bench, schematic |
|---|---|---|---|
| First-stage gain | gm1 (ro1 // ro3 // 1.0 Mohm) | 33.6 dB | |
| Second-stage gain | gm5 (11.35 kohm // ro5 // ro6 // 0.50 Mohm) | 15.6 dB | |
| Loaded DC gain | sum of the two | 49.3 dB | 50.5 dB |
| Unity-gain frequency of the OTA | gm1 / (2 pi Cc), Cc 420 fF | 185 MHz | 146 MHz |
| Feedback factor | C / (C + 0.43 pF + 172 fF) | 0.667 | |
| Loop crossing | feedback factor times gm1 / (2 pi Cc) | 123 MHz | 103 MHz |
| Second pole | gm5 Cc / (C1 CL + Cc (C1 + CL)), C1 168 fF, CL 929 fF | 79 MHz | |
| Nulling zero and third pole | 1 / (2 pi Cc (Rz - 1/gm5)) and 1 / (2 pi Rz C1) | 95 and 177 MHz | |
| Phase margin | 90 degrees less the second and third poles, plus the zero, at the crossing | 50 degrees | 70 degrees |
| Supply current | 55 uA tail, 2 x 88 uA second stage by W/L, 15 uA CMFB, 2.5 uA detector | 249 uA | 280 uA |
| Offset, 3 sigma | 3 sqrt(2) sqrt(sigma1^2 + (gm3/gm1)^2 sigma3^2), sigma 5.456 and 10.89 mV um over the root of each device's area | 6.0 mV | 5.6 mV |

The bench figures are from `signoff sim signoff/if_filter.toml BENCH --corner tt --schematic` (ota_ac, ota_dc), and the offset from its 30 samples at ss, the worst of tt, ss and ff. C1 is the second stage's gate, the bypass capacitor and the detector's gate. The mismatch constants are the kit's sw_mm_vth0 for each lvt device, per finger. The hand phase margin is 20 degrees short of the bench's, because the hand model leaves the pair's drains and the network's resistors out. The rows rest on the benches. tests/test_ota_bench.py compares the bench's unity-gain frequency and loop crossing at tt with the first two hand figures, within -35 % and +10 %, and the loaded gain within 3 dB.

The input devices are 38.4 um2 each, larger than the 26 um2 that the offset target first assumed, because the loads add about 1.6 mV of input-referred sigma, more than the pair's 1.2 mV.

## Benches

Every bench but ota_balance puts the OTA in the network of S3's damped integrator, with the design code's elements: 20.005 kohm from the input through the 16 pF coupling capacitor, 20.005 kohm from the second integrator's output at vcm, 26.256 kohm and 1.2054 pF from the opposite output, 0.43 pF on each summing node for the trim bank at code 31, and 20.005 kohm and 0.5 pF on each output. Each resistor is one res_xhigh_po body of the string's resistance at tt. The trim bank as now drawn on shared plates (14 fixed units of 4.495 um) puts 272.7 fF on its top plate at code 31 at tt, 157 fF less than the benches carry. At ff_hot, where the OTA is slowest, the trim lands near code 20 with the kit's models and near code 25 with the resistor's card value (doc/filter_design.md), where the design code's load of the bank is 196 and 231 fF.

ota_ac, ota_dc, ota_release, ota_startup_held and ota_balance are commands, `.venv/bin/python -m southtile.bench.probe DECK`. The probe flattens the netlist that signoff hands over, schematic or extracted, and writes two copies of it. In ota_probe the gates on sense and first_cm and the drains on outp, outn and tail move onto nets of their own, which the deck closes with a source. A drain moves only on a device whose other channel terminal is its body net, in whichever order the netlist lists the two, since Magic lists a device's source or drain first as it finds them. ota_nodes brings first_p, first_n, first_cm and sense out as ports.

| Bench | What it does | Prints |
|---|---|---|
| ota_ac | Loop gain of the differential loop at the inputs and of each common-mode loop at the gates it drives, from a voltage and a current injection (Middlebrook) | gain (dB), ft, loop_fu, output_cm_fu, first_cm_fu (MHz), loop_pm, output_cm_pm, first_cm_pm (degrees) |
| ota_dc | The S3 network at DC, and the S1 network driven to 0.8 V peak to peak, reached by a transient that ramps the supply in 1 us and steps the drive through four plateaus of 3 us or more, each read at its end | idd (uA), second_least, second_most (uA), cm_error, offset (mV), compression (dB) |
| ota_release | Both inputs ramped from 0.3 V to vdd/2 and back in 8 us | release, reengage, hysteresis (fractions of the tail) |
| ota_cm_step | A 100 mV common-mode step through the coupling capacitors | ripple from 3 to 5 us after the step, excursion (mV) |
| ota_startup_s3 | The S3 network from all nodes at 0 V, its inputs fed only through the damping strings, vdd ramped in 1 us or 100 us | cm_error, diff_error (mV, largest over the last 5 us of 25 us), settle (us after the ramp) |
| ota_startup_s1 | The S1 network from all nodes at 0 V, its input common mode at 0 V until vdd is up | as ota_startup_s3 |
| ota_startup_held | The S3 network at full vdd, from an operating point with the outputs and inputs clamped at 0 V and the first-stage outputs and first_cm at vdd, the clamps opening 1 ns into the run | as ota_startup_s3, settle from the start |
| ota_balance | Six copies of the OTA at their operating point, each driven by 1 A at 1 MHz into one net of a pair while the inputs, outputs, first-stage outputs, first_cm and sense are held at AC ground by 1 uF | each net's capacitance (fF), and the mismatch of each pair (%) |

The held case is the one that shows a dead start here. Because the sinks have no fixed part, the OTA without its start-up path starts in the ramped cases. It has a dead state all the same, outputs near 0 V with the first stage starved, which the held case reaches from its clamps and keeps at every corner. The fault dead_start in signoff/if_filter.toml removes the path from the description and from the layout, and row ota_startup_held_cm catches it on the extracted netlist with 774.5 to 989.9 mV of common-mode error.

In ota_balance no gain acts on the driven net, since every net that could feed it back is held, so the imaginary part of its admittance is its capacitance. The mismatch of a pair is the capacitance of its p net over that of its n net, less one. On the schematic each pair reads zero to within 1e-9 %, so the extracted figure is the layout's alone.

## Figures over the corners

Each cell gives the schematic figure and then the extracted one. The extracted figures are from `signoff run signoff/if_filter.toml` (build/signoff/if_filter/spec/values.csv), and the schematic ones from `signoff sim signoff/if_filter.toml BENCH --corner CORNER --schematic`. The mismatch rows take 30 samples at tt, ss and ff.

| Row | Limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| ota_gain (dB) | 43 or more | 50.50 / 50.50 | 50.44 / 50.44 | 50.57 / 50.57 | 51.95 / 51.95 | 46.74 / 46.74 |
| ota_loop_fu (MHz) | 70 or more | 103.5 / 87.8 | 89.0 / 75.6 | 125.9 / 106.5 | 139.0 / 110.9 | 80.8 / 70.3 |
| ota_loop_pm (degrees) | 55 or more | 69.8 / 60.5 | 74.3 / 64.5 | 65.0 / 56.1 | 64.1 / 55.3 | 66.9 / 60.0 |
| ota_output_cm_pm (degrees) | 55 or more | 99.5 / 86.9 | 102.4 / 90.6 | 94.9 / 81.5 | 103.1 / 91.4 | 93.3 / 80.1 |
| ota_first_cm_pm (degrees) | 55 or more | 74.8 / 65.5 | 80.1 / 71.0 | 68.8 / 59.5 | 84.5 / 74.9 | 67.6 / 59.0 |
| ota_ft (MHz) | stretch | 146.4 / 119.3 | 128.7 / 104.2 | 174.5 / 142.8 | 189.2 / 145.8 | 110.6 / 95.0 |
| ota_idd (uA) | 300 or less | 280.2 / 280.2 | 263.7 / 263.7 | 296.2 / 296.2 | 250.2 / 250.2 | 285.6 / 285.6 |
| ota_second_least, ota_second_most (uA) | 60 to 130 | 104.9 / 104.9 | 97.3 / 97.3 | 112.5 / 112.5 | 92.4 / 92.4 | 107.3 / 107.3 |
| ota_second_least_samples, _most_samples (uA) | 60 to 130 | 97.7 to 114.9 / 93.0 to 112.7 | 91.2 to 105.7 / 87.1 to 103.9 | 103.8 to 124.9 / 98.1 to 122.1 | | |
| ota_cm_error (mV) | -30 to 30 | 13.2 / 13.2 | 11.8 / 11.8 | 13.5 / 13.5 | 12.8 / 12.8 | 14.8 / 14.8 |
| ota_offset (mV), mean +/- 3 sigma | -6 to 6 | -5.4 to 5.0 / -5.3 to 5.5 | -5.6 to 5.2 / -5.4 to 5.7 | -5.3 to 4.9 / -5.2 to 5.4 | | |
| ota_compression (dB) | -1 or more | -0.0005 / -0.0005 | -0.0009 / -0.0009 | -0.0003 / -0.0003 | -0.0005 / -0.0005 | -0.0021 / -0.0021 |
| ota_release | 0.55 to 0.9 | 0.694 / 0.719 | 0.791 / 0.811 | 0.598 / 0.630 | 0.777 / 0.797 | 0.641 / 0.668 |
| ota_release_hysteresis | 0.2 or more | 0.347 / 0.409 | 0.393 / 0.446 | 0.307 / 0.377 | 0.390 / 0.441 | 0.337 / 0.396 |
| ota_cm_step (mV) | 1 or less | 0.005 / 0.005 | 0.012 / 0.012 | 0.002 / 0.002 | 0.012 / 0.012 | 0.002 / 0.002 |
| ota_startup_s3_cm, _held_cm (mV) | 100 or less | 14.44 / 14.44 | 12.98 / 12.98 | 14.71 / 14.71 | 13.98 / 13.98 | 16.56 / 16.56 |
| ota_startup_s1_cm (mV) | 100 or less | see below / 13.18 | 11.80 / 11.80 | 13.43 / 13.43 | 12.83 / 12.83 | 14.76 / 14.76 |
| ota_startup_s1_settle (us) | 20 or less | see below / 0.58 | 0.49 / 0.69 | 0.29 / 0.52 | 0.64 / 0.82 | 0.47 / 0.63 |
| ota_startup_held_settle (us) | 20 or less | 0.52 / 0.75 | 0.81 / 0.98 | 0.35 / 0.52 | 0.99 / 1.12 | 0.49 / 0.71 |
| ota_startup_s3_slow_cm, _s1_slow_cm (mV) | 100 or less | | | | 13.98, 12.83 / 13.98, 12.83 | 16.56, 14.76 / 16.56, 14.76 |
| ota_input_balance (%) | -3 to 3 | 0.000 / -0.206 | 0.000 / -0.207 | 0.000 / -0.202 | 0.000 / -0.197 | 0.000 / -0.208 |
| ota_first_balance (%) | -3 to 3 | 0.000 / 0.035 | 0.000 / 0.032 | 0.000 / 0.038 | 0.000 / 0.032 | 0.000 / 0.038 |
| ota_output_balance (%) | -3 to 3 | 0.000 / 0.001 | 0.000 / 0.000 | 0.000 / 0.001 | 0.000 / 0.000 | 0.000 / 0.001 |

The differential errors of the start-up cases are zero to within solver noise, and the S3 cases settle during the ramp. The DC rows read the same on both netlists, since wiring adds no path at DC.

Five rows pass by a small margin after extraction: ota_loop_fu by 0.31 MHz at ff_hot, ota_loop_pm by 0.31 degrees at ss_cold, ota_idd by 3.8 uA at ff, ota_offset by 0.29 mV at ss, and ota_loop_pm at ff by 1.1 degrees. The layout's wiring costs the loop 13 to 20 % of its crossing, mostly through the capacitance on the first-stage outputs (row P12 of doc/design_review.rst). The values of the circuit were set against the extracted netlist: more tail current and a wider second stage for the crossing at ff_hot, against the supply row at ff, and a larger Miller capacitor with a smaller nulling resistor for the phase at ss_cold and ff. The loop crossing spreads 1.58 to 1 over the corners after extraction, and the OTA's own unity-gain frequency 1.53 to 1.

On the schematic the S1 case at tt stopped with the_outputs_left_the_supplies with both ramps, its outputs at -0.88 V, a false solution of the kind described under Simulation, and gave no figure. The extracted netlist, which signoff judges, passes there.

## Simulation

ngspice's relative tolerance is held at 1e-4 for every run of the configuration. At the default of 1e-3, one mismatch sample's operating point and a 100 us ramp of the S1 case each landed on a state with nodes far outside the supplies, and ngspice reported no error. In the ramp, the node between a Miller capacitor and its nulling resistor reached 620 kV, where the kit's res_xhigh_po body, an expression of its own voltage, turns negative. On the extracted netlist the same happened to cold operating points: the held case's seeded operating point put the summing nodes megavolts below ground, and ota_dc's operating points did so in a few mismatch samples whichever solver options were tried (itl1, gmin, rshunt and a seed of every inner node each mended some samples and broke others). The held case therefore clamps its nodes for the operating point and lets go 1 ns into the run, and ota_dc reaches each of its points by a transient from 0 V. The operating-point benches stop with an error naming the_operating_point_left_the_supplies, and the start-up benches with one naming the_outputs_left_the_supplies, so a false solution can never pass or fail a row quietly. tests/test_ota_standins.py runs every bench on stand-in cells, among them a dead one, one whose common mode rings and one whose output sits at 3 V.

## What the benches leave out

- The OTA is benched in S3's network alone. S2's damped integrator loads it with 11.25 kohm of damping and so about 7.2 kohm a side, which lowers the second stage's gain.
- The start-up benches hold one OTA in its network. Whether a whole section or the filter starts is the filter's startup bench.
- The crossings (ss at -40 C, ff at 85 C and 1.62 V, and each process with the opposite passives) are not run.
- Wire resistance is not extracted (parasitics "c"). The longest wire, a met1 vertical of about 190 um, is about 90 ohm, against the 5.37 kohm nulling resistor.
