# OTA design

The OTA is the amplifier of every section of the filter. It is a two-stage, fully differential amplifier with Miller compensation, a common-mode loop for each stage and a start-up path, built only from nfet_01v8_lvt, pfet_01v8_lvt, res_xhigh_po and cap_mim_m3_1. `Ota` in southtile/cells/ota.py composes it from the library's primitives, so its SPICE view comes from the description that its layout will use. The layout is not drawn yet, so signoff judges its rows on the schematic.

```python
from southtile.cells.ota import Ota

print(Ota().spice())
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

An nfet pair drives pfet loads. The loads' gates sit at first_cm, the middle of a res_xhigh_po string across the two first-stage outputs, so the loads are diodes for the common mode and current sources for the difference. This is the first stage's own common-mode loop. A 28 fF MiM capacitor across each half of the string keeps that loop's phase. Each first-stage output drives a common-source pfet, compensated by a MiM capacitor in series with a res_xhigh_po resistor. A second string senses the output common mode, and an nfet pair compares it with vcm. The sense side's current, mirrored once in pfets, sets the nfet sinks of the second stage, so the sinks carry no fixed part and nothing holds the outputs low once the loop has no current.

| Instance | Primitive | Size | Role |
|---|---|---|---|
| input_pair | DiffPair nfet, common centroid | 12 fingers of 3.2/1.0 um a side | first stage |
| first_load | DiffPair pfet, common centroid | 4 fingers of 4.0/1.0 um a side | first-stage loads |
| first_cm_string | ResistorString | 16 units of 0.35 by 17 um (125.2 kohm each), tap after unit 8 | first-stage common-mode sense |
| second_pair | DiffPair pfet, common centroid | 12 fingers of 2.8/0.7 um a side | second stage |
| sinks | CurrentMirror nfet | 1.0/0.5 um, ratios 1 : 17 : 17 | second-stage sinks |
| miller_resistor_p, _n | ResistorString | one unit of 1.41 by 4.4 um (6.55 kohm) | nulling resistor |
| miller_capacitors | MimArray | two units of 9.7 um a side (388 fF) | Miller capacitor |
| bypass_capacitors | MimArray | one unit of 3.6 um a side (28 fF) for each half of both strings | bypass of the sense strings |
| sense_string | ResistorString | 8 units of 0.35 by 17 um, tap after unit 4 | output common-mode sense |
| cmfb_pair | DiffPair nfet, common centroid | 8 fingers of 2.0/1.0 um a side | output common-mode amplifier |
| cmfb_mirror, cmfb_reference_load | CurrentMirror and Mosfet pfet | 2.0/1.0 um, 4 fingers each | its loads |
| bias | CurrentMirror nfet | 1.0/1.0 um, ratios 4 : 20 : 4 : 1 : 1 | 50 uA tail, 10 uA CMFB tail, two 2.5 uA start-up units |
| detector, hysteresis_switch, start and release inverters, injectors | DiffPair and Mosfet | 0.9/1.0 um detectors, 0.42/1.0 um logic and injectors | start-up path |

The second pair has a shorter gate than the loads, for a smaller first-stage node. Its current is therefore not an exact mirror of the loads' current, and it moves from 80 to 98 uA a side over the corners.

## Start-up path

From all nodes at 0 V an AC-coupled section gets its input common mode only from its own outputs, and an OTA whose pair is off has no current that could lift them. Two pfets at the loads' gate length sense both first-stage outputs and pull the node detect up, against one bias unit and, while start is high, a second one through the hysteresis switch. Since the detectors see the loads' gate voltage, their current is a fixed fraction of the pair's current. While the pair carries too little of its tail, detect is low, start is high, release is low, and two pfets inject current into both inputs. The first-stage outputs reach the detectors only at their gates, so the path adds no pole to either common-mode loop, and the hysteresis acts on detect alone.

| Figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Release, tail current over its value at vdd/2 | 0.659 | 0.736 | 0.584 | 0.731 | 0.617 |
| Hysteresis, release less re-engage | 0.338 | 0.368 | 0.307 | 0.366 | 0.333 |

While the S1 input is held at 0 V, no live state exists. The path then lets go and takes hold again about every 0.11 us until the input comes up. This does no harm at power-up.

## Hand calculation at tt

The inputs are the operating point of the OTA in the S3 network at tt from ngspice: the pair 0.452 mS and 184 kohm at 23.6 uA a side with 171 fF at its gate, the loads 0.187 mS and 318 kohm, the second stage 0.650 mS and 66 kohm at 90.9 uA, and the sinks 83 kohm. The second stage drives the damping string and the second integrator's resistor, 26.26 kohm and 20.0 kohm, in parallel with half of each sense string.

| Figure | Hand formula | Hand | Bench |
|---|---|---|---|
| First-stage gain | gm1 (ro1 // ro3 // 1.0 Mohm) | 33.5 dB | |
| Second-stage gain | gm5 (11.35 kohm // ro5 // ro6 // 0.50 Mohm) | 14.9 dB | |
| Loaded DC gain | sum of the two | 48.4 dB | 49.6 dB |
| Unity-gain frequency of the OTA | gm1 / (2 pi Cc), Cc 388 fF | 185 MHz | 146 MHz |
| Feedback factor | C / (C + 0.43 pF + 171 fF) | 0.667 | |
| Loop crossing | feedback factor times gm1 / (2 pi Cc) | 124 MHz | 105 MHz |
| Second pole | gm5 Cc / (C1 CL + Cc (C1 + CL)), C1 163 fF, CL 929 fF | 70 MHz | |
| Nulling zero and third pole | 1 / (2 pi Cc (Rz - 1/gm5)) and 1 / (2 pi Rz C1) | 82 and 149 MHz | |
| Phase margin | 90 degrees less the second and third poles, plus the zero, at the crossing | 46 degrees | 67 degrees |
| Supply current | 50 uA tail, 2 x 75 uA second stage by W/L, 15 uA CMFB, 2.5 uA detector | 218 uA | 247 uA |
| Output common-mode loop gain | gm_cmfb / 2 x 17 x (ro5 // ro6 // 20 kohm // 36 kohm) | 18.2 dB | 19.9 dB |
| Offset, 3 sigma | 3 sqrt(2) sqrt(sigma1^2 + (gm3/gm1)^2 sigma3^2), sigma 5.456 and 10.89 mV um over the root of each device's area | 6.1 mV | 5.6 mV |

The bench figures are from `signoff run signoff/if_filter.toml` at tt (ota_ac, ota_dc), and the offset from its 30 samples at ss, the worst of tt, ss and ff. The mismatch constants are the kit's sw_mm_vth0 for each lvt device, per finger. The hand phase margin is 20 degrees short of the bench's, because the hand model leaves the pair's drains and the network's resistors out. The rows rest on the benches. tests/test_ota_bench.py compares the bench's unity-gain frequency and loop crossing at tt with the first two hand figures, within -35 % and +10 %, and the loaded gain within 3 dB.

The input devices are 38.4 um2 each, larger than the 26 um2 that the offset target first assumed, because the loads add about 1.6 mV of input-referred sigma, more than the pair's 1.2 mV.

## Benches

Every bench puts the OTA in the network of S3's damped integrator, with the design code's elements: 20.005 kohm from the input through the 16 pF coupling capacitor, 20.005 kohm from the second integrator's output at vcm, 26.256 kohm and 1.2054 pF from the opposite output, 0.43 pF on each summing node for the trim bank at code 31, and 20.005 kohm and 0.5 pF on each output. Each resistor is one res_xhigh_po body of the string's resistance at tt. ota_ac, ota_dc and ota_release run on a copy of the netlist in which southtile.bench.probe moves the gates on sense and first_cm and the drains on outp, outn and tail onto nets of their own, which the deck closes with a source. The same copy can be made from the extracted netlist.

| Bench | What it does | Prints |
|---|---|---|
| ota_ac | Loop gain of the differential loop at the inputs and of each common-mode loop at the gates it drives, from a voltage and a current injection (Middlebrook) | gain (dB), ft, loop_fu, output_cm_fu, first_cm_fu (MHz), loop_pm, output_cm_pm, first_cm_pm (degrees) |
| ota_dc | Operating point in the S3 network, and the S1 network driven to 0.8 V peak to peak | idd (uA), second_least, second_most (uA), cm_error, offset (mV), compression (dB) |
| ota_release | Both inputs ramped from 0.3 V to vdd/2 and back in 8 us | release, reengage, hysteresis (fractions of the tail) |
| ota_cm_step | A 100 mV common-mode step through the coupling capacitors | ripple from 3 to 5 us after the step, excursion (mV) |
| ota_startup_s3 | The S3 network from all nodes at 0 V, its inputs fed only through the damping strings, vdd ramped in 1 us or 100 us | cm_error, diff_error (mV, largest over the last 5 us of 25 us), settle (us after the ramp) |
| ota_startup_s1 | The S1 network from all nodes at 0 V, its input common mode at 0 V until vdd is up | as ota_startup_s3 |
| ota_startup_held | The S3 network at full vdd, started from an operating point seeded with the outputs and inputs at 0 V and the first-stage outputs at vdd | as ota_startup_s3, settle from the start |

The held case is the one that shows a dead start here. Because the sinks have no fixed part, the OTA without its start-up path starts in the ramped cases too, at every corner and with both ramps, but for the S1 case with the 100 us ramp at ss_cold, where the solver reached a false state and the bench stopped. At ff_hot it has a dead state all the same, outputs near 40 mV with the first stage starved, which the held case seeds and keeps (768.6 mV of common-mode error). The fault dead_start in signoff/if_filter.toml removes the path from the description, and row ota_startup_held_cm catches it.

## Figures over the corners

From `signoff run signoff/if_filter.toml` on the schematic. The mismatch rows take 30 samples at tt, ss and ff.

| Row | Limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| ota_gain (dB) | 43 or more | 49.63 | 49.58 | 49.71 | 51.11 | 45.86 |
| ota_loop_fu (MHz) | 70 or more | 104.7 | 91.0 | 126.1 | 139.7 | 79.6 |
| ota_loop_pm (degrees) | 55 or more | 67.3 | 70.9 | 63.1 | 59.1 | 66.9 |
| ota_output_cm_pm (degrees) | 55 or more | 95.6 | 98.9 | 90.7 | 99.9 | 89.0 |
| ota_first_cm_pm (degrees) | 55 or more | 71.2 | 77.1 | 64.9 | 81.8 | 63.8 |
| ota_ft (MHz) | stretch | 146.1 | 128.7 | 173.4 | 185.6 | 109.4 |
| ota_idd (uA) | 300 or less | 246.8 | 232.0 | 261.8 | 220.6 | 252.1 |
| ota_second_least, ota_second_most (uA) | 60 to 130 | 90.95 | 84.13 | 97.99 | 80.07 | 93.27 |
| ota_second_least_samples, _most_samples (uA) | 60 to 130 | 81.7 to 99.4 | 76.2 to 91.3 | 86.8 to 108.4 | | |
| ota_cm_error (mV) | -30 to 30 | -1.00 | -3.75 | 0.99 | 0.41 | -0.59 |
| ota_offset (mV), mean +/- 3 sigma | -6 to 6 | -5.38 to 5.08 | -5.57 to 5.27 | -5.26 to 4.95 | | |
| ota_compression (dB) | -1 or more | -0.0005 | -0.0009 | -0.0003 | -0.0005 | -0.0022 |
| ota_release | 0.55 to 0.9 | 0.659 | 0.736 | 0.584 | 0.731 | 0.617 |
| ota_release_hysteresis | 0.2 or more | 0.338 | 0.368 | 0.307 | 0.366 | 0.333 |
| ota_cm_step (mV) | 1 or less | 0.005 | 0.012 | 0.002 | 0.011 | 0.002 |
| ota_startup_s3_cm, _s1_cm, _held_cm (mV) | 100 or less | 1.09, 1.00, 1.09 | 4.10, 3.74, 4.10 | 1.08, 0.99, 1.08 | 0.44, 0.40, 0.44 | 0.66, 0.59, 0.66 |
| ota_startup_s1_settle (us) | 20 or less | 0.39 | 0.56 | 0.34 | 0.63 | 0.45 |
| ota_startup_s3_slow_cm, _s1_slow_cm (mV) | 100 or less | | | | 0.44, 0.40 | 0.66, 0.59 |

The differential errors are zero to within solver noise, and the S3 and held cases settle during the ramp or from the start. The slowest corner of the loop is ff_hot, and the loop crossing spreads 1.75 to 1 over the corners, from 79.6 to 139.7 MHz. The OTA's own unity-gain frequency spreads from 109.4 to 185.6 MHz.

## Simulation

ngspice's relative tolerance is held at 1e-4 for every run of the configuration. At the default of 1e-3, one mismatch sample's operating point and a 100 us ramp of the S1 case each landed on a state with nodes far outside the supplies, and ngspice reported no error. In the ramp, the node between a Miller capacitor and its nulling resistor reached 620 kV, where the kit's res_xhigh_po body, an expression of its own voltage, turns negative. The tighter tolerance keeps the solver out of that region in every run of the configuration, but not everywhere. In the copy without the start-up path, the S1 case with the 100 us ramp at ss_cold still reached outputs beyond the supplies. The operating-point benches stop with an error naming the_operating_point_left_the_supplies, and the start-up benches with one naming the_outputs_left_the_supplies, so a false solution can never pass or fail a row quietly. tests/test_ota_standins.py runs every bench on stand-in cells, among them a dead one, one whose common mode rings and one whose output sits at 3 V.

## What the benches leave out

- The OTA is benched in S3's network alone. S2's damped integrator loads it with 11.25 kohm of damping and so about 7.2 kohm a side, which lowers the second stage's gain.
- The start-up benches hold one OTA in its network. Whether a whole section or the filter starts is the filter's startup bench.
- The crossings (ss at -40 C, ff at 85 C and 1.62 V, and each process with the opposite passives) are not run.
- The figures are on the schematic. The layout and its extracted rows come next.
