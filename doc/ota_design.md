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

An nfet pair drives pfet loads. The loads' gates sit at first_cm, the middle of a res_xhigh_po string across the two first-stage outputs, so the loads are diodes for the common mode and current sources for the difference. This is the first stage's own common-mode loop. A 41 fF MiM capacitor across each half of the string keeps that loop's phase. Each first-stage output drives a common-source pfet, compensated by a MiM capacitor in series with a res_xhigh_po resistor. A second string senses the output common mode, and an nfet pair compares it with vcm. The sense side's current, mirrored once in pfets, sets the nfet sinks of the second stage, so the sinks carry no fixed part and nothing holds the outputs low once the loop has no current.

| Instance | Primitive | Size | Role |
|---|---|---|---|
| input_pair | DiffPair nfet, common centroid | 12 fingers of 3.4/1.0 um a side | first stage |
| first_load | DiffPair pfet, common centroid | 4 fingers of 4.0/1.0 um a side | first-stage loads |
| first_cm_string | ResistorString | 16 units of 0.35 by 17 um (125.2 kohm each), tap after unit 8 | first-stage common-mode sense |
| second_pair | DiffPair pfet, common centroid | 12 fingers of 2.7/0.7 um a side | second stage |
| sinks | CurrentMirror nfet | 1.4/0.7 um, ratios 1 : 17 : 17 | second-stage sinks |
| miller_resistor_p, _n | ResistorString | one unit of 1.41 by 2.7 um (4.02 kohm) | nulling resistor |
| miller_capacitors | MimArray | two units of 10.1 um a side (420 fF) | Miller capacitor |
| bypass_capacitors | MimArray | one unit of 4.4 um a side (41 fF) for each half of both strings | bypass of the sense strings |
| sense_string | ResistorString | 8 units of 0.35 by 17 um, tap after unit 4 | output common-mode sense |
| cmfb_pair | DiffPair nfet, common centroid | 8 fingers of 2.0/1.0 um a side | output common-mode amplifier |
| cmfb_mirror, cmfb_reference_load | CurrentMirror and Mosfet pfet | 2.0/1.0 um, 4 fingers each | its loads |
| bias | CurrentMirror nfet | 4.0/1.0 um, ratios 4 : 22 : 4 : 1 : 1 | 55 uA tail, 10 uA CMFB tail, two 2.5 uA start-up units |
| detector, hysteresis_switch, start and release inverters, injectors | DiffPair and Mosfet | 0.8/1.0 um detectors, 0.42/1.0 um logic and injectors | start-up path |

The second pair has a shorter gate than the loads, for a smaller first-stage node. Its current is therefore not an exact mirror of the loads' current, and it moves from 84 to 104 uA a side over the seven corners. The 17 sink units carry 85 uA at the CMFB pair's balance, so the pair sits a little off centre and the output common mode lies 0.3 to 3.6 mV above vcm.

## Start-up path

From all nodes at 0 V an AC-coupled section gets its input common mode only from its own outputs, and an OTA whose pair is off has no current that could lift them. Two pfets at the loads' gate length sense both first-stage outputs and pull the node detect up, against one bias unit and, while start is high, a second one through the hysteresis switch. Since the detectors see the loads' gate voltage, their current is a fixed fraction of the pair's current. While the pair carries too little of its tail, detect is low, start is high, release is low, and two pfets inject current into both inputs. The first-stage outputs reach the detectors only at their gates, so the path adds no pole to either common-mode loop, and the hysteresis acts on detect alone.

| Figure, extracted | tt | ss | ff | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|
| Release, tail current over its value at vdd/2 | 0.731 | 0.819 | 0.646 | 0.817 | 0.679 | 0.837 | 0.610 |
| Hysteresis, release less re-engage | 0.406 | 0.441 | 0.375 | 0.442 | 0.396 | 0.472 | 0.319 |

The detectors are 0.8 um wide, so that their current against the 2.5 uA units puts the release near the middle of its row for the 55 uA tail.

While the S1 input is held at 0 V, no live state exists. The path then lets go and takes hold again about every 0.11 us until the input comes up. This does no harm at power-up.

## Layout

`Ota.layout()` draws the OTA from the same instances as its netlist, with southtile/cells/floorplan.py placing them. Each row primitive sits in a guard ring of its own, a p tap ring on vss around the nfets and an n tap ring on vdd around the pfets, and each resistor string in a p tap ring on vss. The two MiM arrays stand without a ring. vss is the only net on the substrate. The cell is 108.585 by 197.835 um.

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

Magic extracts 1104 fF of wiring in the whole cell. ota_balance gives each net of the three pairs at tt, and the difference from the schematic is what the layout adds. For the inputs, whose devices are gates and two small drains, that difference is wiring, and `python -m southtile.bench.wiring_estimate build/gds/ota.gds NET` estimates it from the drawn metal. The outputs and first-stage outputs add drain junctions and the MiM plates' own capacitance, which the estimate leaves out.

| Net | Schematic (fF) | Extracted (fF) | Layout adds (fF) | Hand estimate of the wiring (fF) |
|---|---|---|---|---|
| inp | 130.35 | 161.38 | 31.03 | 25.17 |
| inn | 130.35 | 161.69 | 31.34 | 25.58 |
| first_p | 604.36 | 697.65 | 93.29 | 68.95 |
| first_n | 604.36 | 697.41 | 93.05 | 68.41 |
| outp | 686.54 | 863.88 | 177.34 | 69.39 |
| outn | 686.54 | 863.95 | 177.41 | 69.93 |

From `signoff sim signoff/if_filter.toml ota_balance --corner tt`, with and without `--schematic`. The hand estimate of each input is 0.81 times the bench's, since it counts each wire's area, its free edges and its nearest neighbour on the same layer and leaves out crossings of other layers. tests/test_ota_balance.py holds that ratio between 0.7 and 1.3, so a factor of 2 either way fails. The estimate puts 0.41 fF more on inn than on inp, a mismatch of -0.25 %, where the bench reads -0.195 %. ota_balance holds the first-stage outputs still, so it leaves out the Miller multiplication of the input pair's gate-drain capacitance. In its loop at 6.6 MHz each input reads 266.9 to 298.3 fF at tt over the five positions (c_in of the ota_ac benches), and the design code takes their mean as the OTA's input (doc/filter_design.md).

| Pair | Mismatch at tt, extracted | Over the seven corners |
|---|---|---|
| inp over inn | -0.195 % | -0.197 % to -0.187 % |
| first_p over first_n | 0.034 % | 0.031 % to 0.037 % |
| outp over outn | -0.009 % | -0.010 % to -0.007 % |

## Hand calculation at tt

The inputs are the operating point of the OTA in the S3 network at tt from ngspice: the pair 0.4994 mS and 167 kohm at 26.2 uA a side with 183 fF at its gate, the loads 0.199 mS and 297 kohm, the second stage 0.665 mS and 63.3 kohm at 96.7 uA with 114 fF at its gate, and the sinks 62.1 kohm. The second stage drives the damping string and the second integrator's resistor, 26.26 kohm and 20.0 kohm, in parallel with half of each sense string.

| Figure | Hand formula | Hand | Bench, schematic |
|---|---|---|---|
| First-stage gain | gm1 (ro1 // ro3 // 1.0 Mohm) | 33.7 dB | |
| Second-stage gain | gm5 (11.35 kohm // ro5 // ro6 // 0.50 Mohm) | 14.7 dB | |
| Loaded DC gain | sum of the two | 48.4 dB | 49.6 dB |
| Unity-gain frequency of the OTA | gm1 / (2 pi Cc), Cc 420 fF | 189 MHz | 138 MHz |
| Feedback factor | C / (C + 272.7 fF + 183 fF) | 0.726 | |
| Loop crossing | feedback factor times gm1 / (2 pi Cc) | 137 MHz | 108 MHz |
| Second pole | gm5 Cc / (C1 CL + Cc (C1 + CL)), C1 166 fF, CL 592 fF | 107 MHz | |
| Nulling zero and third pole | 1 / (2 pi Cc (Rz - 1/gm5)) and 1 / (2 pi Rz C1), Rz 4.02 kohm | 151 and 239 MHz | |
| Phase margin | 90 degrees less the second and third poles, plus the zero, at the crossing | 50 degrees | 76 degrees |
| Supply current | 55 uA tail, 2 x 80 uA second stage by W/L, 15 uA CMFB, 2.5 uA detector | 232 uA | 264 uA |
| Offset, 3 sigma | 3 sqrt(2) sqrt(sigma1^2 + (gm3/gm1)^2 sigma3^2), sigma 5.456 and 10.89 mV um over the root of each device's area | 5.9 mV | 5.3 mV |

The bench figures are from `signoff sim signoff/if_filter.toml BENCH --corner tt --schematic`, ota_ac_s3_damped with `--at code=31` and ota_dc, and the offset from its 30 samples at ss, the worst of tt, ss and ff. C1 is the second stage's gate, the 41 fF bypass capacitor and the detector's gate. CL is the bench's 139 fF, the integrating capacitor in series with the summing node, the sense bypass and the drains. The mismatch constants are the kit's sw_mm_vth0 for each lvt device, per finger. The hand phase margin is 26 degrees short of the bench's, because the hand model leaves the pair's drains and the network's resistors out. The rows rest on the benches. tests/test_ota_bench.py compares the bench's unity-gain frequency and loop crossing at tt with the first two hand figures, within -35 % and +10 %, and the loaded gain within 3 dB.

The input devices are 40.8 um2 each, larger than the 26 um2 that the offset target first assumed, because the loads add about 1.6 mV of input-referred sigma, more than the pair's 1.2 mV.

## Benches

The loop benches put the OTA in each of the five networks that the filter gives it (Positions below). Every other bench but ota_balance puts it in the network of S3's damped integrator, with the design code's elements: 20.005 kohm from the input through the 16 pF coupling capacitor, 20.005 kohm from the second integrator's output at vcm, 26.256 kohm and 1.2054 pF from the opposite output, and 20.005 kohm on each output. Each resistor is one res_xhigh_po body of the string's resistance at tt.

The ota_ac benches, ota_dc, ota_release, ota_startup_held and ota_balance are commands, `.venv/bin/python -m southtile.bench.probe DECK`. The probe flattens the netlist that signoff hands over, schematic or extracted, and writes two copies of it. In ota_probe the gates on sense and first_cm and the drains on outp, outn and tail move onto nets of their own, which the deck closes with a source. A drain moves only on a device whose other channel terminal is its body net, in whichever order the netlist lists the two, since Magic lists a device's source or drain first as it finds them. ota_nodes brings first_p, first_n, first_cm and sense out as ports.

| Bench | What it does | Prints |
|---|---|---|
| ota_ac_s1, _s2_damped, _s2_lossless, _s3_damped, _s3_lossless | Loop gain of the differential loop at the inputs and of each common-mode loop at the gates it drives, from a voltage and a current injection (Middlebrook), at the code that the row gives | gain (dB), ft, loop_fu, output_cm_fu, first_cm_fu (MHz), loop_pm, output_cm_pm, first_cm_pm (degrees), cm_error (mV), top_load (fF) |
| ota_dc | The S3 network at DC, reached by a transient that ramps the supply in 1 us and read 3 us in. The run stops with an error naming the_network_had_not_settled where an output moved more than 10 uV in the last 0.5 us | idd (uA), second_least, second_most (uA), cm_error, offset (mV) |
| ota_swing | The S1 network at DC driven to 0.8 V peak to peak, reached by the same ramp and a drive that steps through four plateaus, the first of 3 us and the others of 1.5 us, each read at its end. The run stops with an error naming a_plateau_had_not_settled where a reading moved more than 10 uV in the last 0.5 us of its plateau | compression (dB) |
| ota_release | Both inputs ramped from 0.3 V to vdd/2 and back in 8 us | release, reengage, hysteresis (fractions of the tail) |
| ota_cm_step | A 100 mV common-mode step through the coupling capacitors | ripple from 3 to 5 us after the step, excursion (mV) |
| ota_startup_s3 | The S3 network from all nodes at 0 V, its inputs fed only through the damping strings, vdd ramped in 1 us or 100 us | cm_error, diff_error (mV, largest over the last 5 us of 10 us), settle (us after the ramp) |
| ota_startup_s1 | The S1 network from all nodes at 0 V, its input common mode at 0 V until vdd is up | as ota_startup_s3 |
| ota_startup_held | The S3 network at full vdd, from an operating point with the outputs and inputs clamped at 0 V and the first-stage outputs and first_cm at vdd, the clamps opening 1 ns into the run | as ota_startup_s3, settle from the start |
| ota_balance | Six copies of the OTA at their operating point, each driven by 1 A at 1 MHz into one net of a pair while the inputs, outputs, first-stage outputs, first_cm and sense are held at AC ground by 1 uF | each net's capacitance (fF), and the mismatch of each pair (%) |

The held case is the one that shows a dead start here. Because the sinks have no fixed part, the OTA without its start-up path starts in the ramped cases. It has a dead state all the same, outputs near 0 V with the first stage starved, which the held case reaches from its clamps and keeps at every corner. The fault dead_start in signoff/if_filter.toml removes the path from the description and from the layout, and row ota_startup_held_cm catches it on the extracted netlist with 778.3 to 989.9 mV of common-mode error.

In ota_balance no gain acts on the driven net, since every net that could feed it back is held, so the imaginary part of its admittance is its capacitance. The mismatch of a pair is the capacitance of its p net over that of its n net, less one. On the schematic each pair reads zero to within 1e-9 %, so the extracted figure is the layout's alone.

## Positions

Each loop bench is one deck, benches/ota_ac_POSITION.sp, with the parts that every position shares in benches/ota_network.inc. The integrating capacitor is the design code's C, 1.2054 pF, from the opposite output. Each summing node carries the trim bank's top-plate load at the row's code, linear between 47.6, 127.8 and 270.0 fF at codes 0, 11 and 31 as in the design code: 84.1 fF at code 5 and 270.0 fF at code 31. Code 5 is one code under the lightest code that the served models trim to (6 at ss, ss_cold and ff_high_rc). With the resistor's card coefficient the cold corners trim lower. Each output carries the plates to ground of what it drives, from `signoff extract` of gallery_cap_bank (bottom_p, 35.8 fF) and gallery_coupling_16p (b_p, 162.1 fF), and 100 fF for the wiring of the sections, which are not drawn yet.

| Bench | Network | Each output drives |
|---|---|---|
| ota_ac_s1 | R from the filter's input, R and C from the opposite output | the 16 pF coupling capacitor into S2's input R, 301 fF |
| ota_ac_s2_damped | R through the 16 pF coupling capacitor, the loop R from the lossless output, 4.5 units and C from the opposite output | the lossless integrator's input R, 139 fF |
| ota_ac_s2_lossless | R from the damped output, C from the opposite output | the loop R into the damped summing node, the 16 pF coupling capacitor into S3's input R, 301 fF |
| ota_ac_s3_damped | as S2's, with 10.5 units | as S2's |
| ota_ac_s3_lossless | as S2's | the loop R and the filter's 0.5 pF output load, 639 fF |

The least figure of each position over the seven corners after extraction, with its corner, from `signoff run signoff/if_filter.toml -j 6` (build/signoff/if_filter/spec/values.csv). Every limit is that of the row, 70 MHz, 55 degrees and 43 dB.

| Position | Load | Loop crossing, least (MHz) | Loop phase margin, least (degrees) | Gain, least (dB) | Output CM margin, least (degrees) | First-stage CM margin, least (degrees) |
|---|---|---|---|---|---|---|
| S1, lossy | code 5 | 84.5 (ss_low_rc) | 52.0 (ff_hot) | 51.5 (ff_hot) | 70.8 (ss_low_rc) | 63.5 (ss_low_rc) |
| S1, lossy | code 31 | 74.2 (ss) | 51.4 (ff_hot) | 51.5 (ff_hot) | 69.3 (ss_low_rc) | 62.4 (ss_low_rc) |
| S2, damped | code 5 | 85.2 (ss_low_rc) | 58.1 (ff_high_rc) | 45.1 (ff_hot) | 75.9 (ss_low_rc) | 63.6 (ss_low_rc) |
| S2, damped | code 31 | 75.7 (ss_low_rc) | 60.4 (ff) | 45.1 (ff_hot) | 74.7 (ss_low_rc) | 63.1 (ss_low_rc) |
| S2, lossless | code 5 | 79.9 (ss_low_rc) | 57.1 (ff) | 48.1 (ff_hot) | 80.5 (ss_low_rc) | 71.6 (ss_low_rc) |
| S2, lossless | code 31 | 70.6 (ss) | 57.5 (ff) | 48.1 (ff_hot) | 78.7 (ss_low_rc) | 70.1 (ss_low_rc) |
| S3, damped | code 5 | 85.7 (ss_low_rc) | 58.3 (ff_high_rc) | 46.0 (ff_hot) | 76.7 (ss_low_rc) | 65.9 (ss_low_rc) |
| S3, damped | code 31 | 76.2 (ss_low_rc) | 61.0 (ff) | 46.0 (ff_hot) | 75.4 (ss_low_rc) | 65.2 (ss_low_rc) |
| S3, lossless | code 5 | 73.7 (ss) | 46.9 (ff_hot) | 48.1 (ff_hot) | 70.5 (ss_low_rc) | 70.2 (ss_low_rc) |
| S3, lossless | code 31 | 65.1 (ss) | 47.3 (ss_low_rc) | 48.1 (ff_hot) | 69.0 (ss_low_rc) | 68.4 (ss_low_rc) |

These figures are for the benches' networks, with C at 1.2054 pF at every code and the nulling resistor without its temperature coefficient. In the filter itself, with the bank's own capacitance at the code and the resistor's card coefficient, the damped and lossless positions of S2 and S3 fall under 55 degrees at the cold corners and the lossless positions under 70 MHz at the hot ones, while every loop stays stable.

Five rows miss and stand in signoff/pending with three recorded attempts each, doc/attempts/ota_loop_1_triode_nulling.md, ota_loop_2_nulling_resistor.md and ota_loop_3_current_and_isolation.md, which their out_of_reach names: the loop phase margin of S1 at both loads, 51.4 degrees at worst, and of S3's lossless integrator, 46.9 degrees, and its loop crossing at code 31, 65.1 MHz at ss. The nulling resistor is a res_xhigh_po body, so it is largest at the high passives, which ff_high_rc and ss_cold pair with cold and fast transistors, and smallest at the low passives, which ss_low_rc and ff_hot pair with hot and slow ones. A smaller resistor keeps the light positions stable at the fast corners, and a larger one lifts the heavy position's crossing at the slow corners. S3's lossless integrator drives the filter's 0.5 pF as well, which puts its second pole lowest of the five.

## Figures over the corners

The figures after extraction, from `signoff run signoff/if_filter.toml -j 6` (build/signoff/if_filter/spec/values.csv). The mismatch rows take 30 samples at tt, ss and ff. The ota_startup_s1 rows are from `signoff sim signoff/if_filter.toml ota_startup_s1`, run again after that deck went over to Gear's method. The DC rows read the same on the schematic, since wiring adds no path at DC.

| Row | Limit | tt | ss | ff | ss_cold | ff_hot | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|---|---|---|
| ota_idd (uA) | 300 or less | 264.2 | 249.0 | 280.0 | 233.2 | 270.4 | 249.0 | 280.0 |
| ota_idd_samples (uA), 30 samples | 300 or less | 248.8 to 274.3 | 235.6 to 257.7 | 261.8 to 292.0 |  |  |  |  |
| ota_second_least, ota_second_most (uA) | 60 to 130 | 96.7 | 89.7 | 104.1 | 84.1 | 99.4 | 89.7 | 104.1 |
| ota_second_least_samples, _most_samples (uA) | 60 to 130 | 89.6 to 101.8 | 83.6 to 94.1 | 95.6 to 110.3 |  |  |  |  |
| ota_cm_error (mV) | -30 to 30 | 2.2 | 0.4 | 3.2 | 3.4 | 3.6 | 0.3 | 3.3 |
| ota_cm_error_samples (mV), 30 samples | -30 to 30 | -16.4 to 19.9 | -18.4 to 18.1 | -15.5 to 21.3 |  |  |  |  |
| ota_offset (mV), mean +/- 3 sigma | -6 to 6 | -4.4 to 4.9 | -4.5 to 5.1 | -4.2 to 4.8 |  |  |  |  |
| ota_compression (dB) | -1 or more | -0.0005 | -0.0009 | -0.0003 | -0.0005 | -0.0023 | -0.0013 | -0.0002 |
| ota_release | 0.55 to 0.9 | 0.731 | 0.819 | 0.646 | 0.817 | 0.679 | 0.837 | 0.610 |
| ota_release_hysteresis | 0.2 or more | 0.406 | 0.441 | 0.375 | 0.442 | 0.396 | 0.472 | 0.319 |
| ota_cm_step (mV) | 1 or less | 0.005 | 0.012 | 0.002 | 0.011 | 0.002 | 0.002 | 0.009 |
| ota_startup_s3_cm (mV) | 100 or less | 2.39 | 0.39 | 3.54 | 3.65 | 3.98 | 0.39 | 3.54 |
| ota_startup_s1_cm (mV) | 100 or less | 2.18 | 0.36 | 3.24 | 3.36 | 3.56 | 0.35 | 3.30 |
| ota_startup_held_cm (mV) | 100 or less | 2.39 | 0.39 | 3.54 | 3.65 | 3.98 | 0.39 | 3.54 |
| ota_startup_s1_settle (us) | 20 or less | 0.52 | 0.53 | 0.47 | 0.69 | 0.50 | 0.69 | 0.26 |
| ota_startup_held_settle (us) | 20 or less | 0.60 | 0.88 | 0.44 | 0.98 | 0.64 | 0.89 | 0.46 |
| ota_startup_s3_slow_cm (mV) | 100 or less |  |  |  | 3.65 | 3.98 |  |  |
| ota_startup_s1_slow_cm (mV) | 100 or less |  |  |  | 3.36 | 3.56 |  |  |
| ota_input_balance (%) | -3 to 3 | -0.195 | -0.197 | -0.191 | -0.187 | -0.197 | -0.197 | -0.191 |
| ota_first_balance (%) | -3 to 3 | 0.034 | 0.031 | 0.037 | 0.032 | 0.037 | 0.037 | 0.031 |
| ota_output_balance (%) | -3 to 3 | -0.009 | -0.008 | -0.009 | -0.008 | -0.009 | -0.010 | -0.007 |

The differential errors of the start-up cases are zero to within solver noise, and the S3 cases settle during the ramp.

The crossing corners move the OTA's own unity-gain frequency over 81.7 to 171.1 MHz in its five positions, 2.09 to 1, against 1.53 to 1 over the five corners in S3's damped integrator alone. The second stage's 2.7 um fingers carry 96.7 uA a side at tt, so the supply current holds 300 uA over the samples (292.0 uA at most, at ff), and the output common mode lies 0.3 to 3.6 mV above vcm with 17 sink units at the CMFB pair's balance.

## Simulation

ngspice's relative tolerance is held at 1e-4 for every run of the configuration. At the default of 1e-3, one mismatch sample's operating point and a 100 us ramp of the S1 case each landed on a state with nodes far outside the supplies, and ngspice reported no error. In the ramp, the node between a Miller capacitor and its nulling resistor reached 620 kV, where the kit's res_xhigh_po body, an expression of its own voltage, turns negative. On the extracted netlist the same happened to cold operating points: the held case's seeded operating point put the summing nodes megavolts below ground, and ota_dc's operating points did so in a few mismatch samples whichever solver options were tried (itl1, gmin, rshunt and a seed of every inner node each mended some samples and broke others). The held case therefore clamps its nodes for the operating point and lets go 1 ns into the run, and ota_dc reaches each of its points by a transient from 0 V. The operating-point benches stop with an error naming the_operating_point_left_the_supplies, and the start-up benches with one naming the_outputs_left_the_supplies, so a false solution can never pass or fail a row quietly. tests/test_ota_standins.py runs every bench on stand-in cells, among them a dead one, one whose common mode rings and one whose output sits at 3 V.

ota_startup_s1 integrates by Gear's method, since with the trapezoidal rule the retuned OTA's 100 us ramp at ss_cold ran into a state with the outputs outside the supplies. The loop benches and ota_balance start Newton from the first-stage outputs at vdd less 0.75 V and the outputs at vcm, since without these guesses S2's damped network at ff and the balance bench at ss_cold did not reach the live state.

## What the benches leave out

- The loop benches carry the design code's integrating capacitor at every code and corner, where the trimmed bank's capacitance at a corner is the design value scaled by the corner's RC. The plates on each output come from the extracted gallery cells, and 100 fF stands for the wiring of sections that are not drawn yet.
- The start-up benches hold one OTA in its network. Whether a whole section or the filter starts is the filter's startup bench, which runs at the five corners of the RC range in CI and at the crossing corners outside it.
- Wire resistance is not extracted (parasitics "c"). The longest wire, a met1 vertical of about 190 um, is about 90 ohm, against the 4.02 kohm nulling resistor.
