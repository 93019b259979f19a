# south-tile

south-tile is a Python library of typed layout primitives for the SKY130 kit. You describe a device group once, as a frozen dataclass, and the same description writes its SPICE subcircuit, its GDS cell (drawn with klayout.db) and its LEF macro. The library is meant for the fully differential fifth-order Butterworth second-IF filter of a low-IF GPS receiver. The filter's netlist is built, S1, S2 and S3 and the top cell composed from the library's cells, and its benches hold it on the schematic at every corner. Its layout is not drawn yet. Today the library also holds the transistor primitives, the guard ring, the res_xhigh_po resistor string, the common-centroid cap_mim_m3_1 array with the switched trim bank and the coupling capacitor built on it, two demo cells, a gallery of each primitive at its edge sizes, the design code that computes the filter's element values, and the filter's OTA, laid out from the primitives and signed off after extraction with its benches.

## Getting started

On a fresh clone you run two commands.

```sh
make
make test
```

`make` creates a virtual environment in .venv with the package and its test dependencies on first use, reuses it after, and writes the GDS, SPICE and LEF views of every cell into build/, and the SPICE views of the filter and its sections, which have no layout yet. `make test` does the same set-up, then runs the unit tests spread over the cores that the process may use, the whole design check against lcapy and ngspice among them, the pattern, wiring and guard-ring checks and `signoff run signoff/if_filter.toml` on the views just built. doc/ci_cost.md gives the time that each part takes on 2 cores.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Sets up .venv when it is missing, then writes the views of every cell into build/ and prints how long it took |
| `make test` | Unit tests with the design check, pattern, wiring and guard-ring checks, then the sign-off run |
| `make check-design` | Prints the filter's element values and compares the design code with an lcapy model, S3's Q with an ngspice macromodel, and S3's Q with the switches against ngspice on the extracted OTA and trim bank (signoff extract and signoff sim of S3's two loop benches, about 2 minutes). tests/test_lcapy_check.py and tests/test_s3_extracted.py run the same check inside `make test` |
| `make study` | Trims the cascade with one-pole OTAs over the OTA's spread and prints the slowest OTA that keeps every row with 20 % margin |
| `make check-patterns` | Compares the fingers drawn in every built cell with its primitive's pattern |
| `make check-wiring` | Compares the drawn wiring of the two nets of each pair in every built cell |
| `make check-rings` | Requires a closed, contacted tap ring of the right kind around every gate of every built cell |
| `make views-commit` | Copies the SPICE and LEF views just built into views/ |
| `python -m southtile.bench.costs build/signoff/if_filter` | After a sign-off run, prints the seconds of each check and the runs and seconds of each bench |

## Tools you need

| Tool | Used for |
|---|---|
| Python 3.11 or newer with its venv module, and make | Setting up .venv, drawing the views, unit tests |
| lcapy 1.26 and pytest-xdist from PyPI, which `make` installs into .venv | The design check, and the unit tests on several cores |
| The SKY130 kit under `$PDK_ROOT` (default /opt/pdk) | Layer numbers, design rules and device model ranges, read from the kit's KLayout deck, Magic tech file and ngspice models |
| ngspice | Benches |
| Magic and Netgen | Extraction and LVS, run by signoff |
| KLayout | DRC, run by signoff |
| `signoff` | The project's sign-off: DRC, LVS, extraction, LEF, the specification rows and the locked limits |

## Primitives

| Primitive | Parameters | Ports |
|---|---|---|
| `Mosfet` | device, w, l, fingers | d g s b |
| `Dummies` | device, w, l, count | b |
| `DiffPair` | device, w, l, fingers, pattern (`interdigitated` or `common_centroid`), dummies | da db ga gb s b |
| `CurrentMirror` | device, w, l, ratios (reference first), dummies | ref out1 ... s b |
| `GuardRing` | kind (`ptap` or `ntap`), box (inner edge in um, 0.63 um or more a side) | tap |
| `ResistorString` | width, length, units, group, taps, dummies | a b tap1 ... body |
| `Switches` | device, w, l, bits, sides (suffixes, one or two), dummies | s d0 ... g0 ... b, each s and d with its side's suffix |
| `MimArray` | width, length, groups (unit counts), dummies (rings of dummy units, 0 or 1) | top1 bottom1 top2 bottom2 ... dummy |

Devices are `nfet_01v8_lvt` and `pfet_01v8_lvt`, with w of 0.42 um or more per finger and l of 0.35 um or more. A size must also lie in a bin of the device's model at every process corner of the kit (tt, ss, ff, sf and fs), which today bounds w and l at 100 um. Every size is a finite number on the kit's 5 nm grid, and counts and ratios are whole numbers (Python or NumPy integers, not booleans) up to the bounds below. A bad parameter raises a ValueError that names the parameter, its value and the rule. A cell's name carries every field that changes its views, so two primitives of one name have the same views.

Each row primitive draws one row of fingers on one shared diffusion. Gates are contacted above the row and run on met2 tracks above it, sources and drains run on met2 tracks below it. A net that has both a gate and a diffusion track is joined by a met1 column at the right end. Fingers of a pair or mirror come in twos around a shared drain, so a differential pair has an even number of fingers per device, and a multiple of four for the common-centroid pattern. The common-centroid pattern is ABBA, or ABBA BAAB where a device has a multiple of eight fingers.

Dummy fingers sit at both ends of the same diffusion at the regular pitch, so every active gate has the same neighbours. Their gates are contacted below the row and tied in li to the body, and the innermost dummy shares its inner region with the active device, so it appears in the SPICE view and in LVS.

The two nets of a pair (ga and gb, da and db, and the outputs of a mirror whose ratios are equal) each take a track between two body tracks, after a body track that closes off the unpaired nets, and every strap on that side runs out to the last track. Both nets of a pair then carry the same metal and cuts, see the same neighbours and never run side by side, which would double their coupling for a differential signal. The row's contact-to-gate and poly-contact spaces are the kit's rules for the device drawn, which gives a finger pitch of l plus 0.28 um.

Every count of a row has an upper bound, so a mistyped count fails at once under the rule 'maximum' (or 'row' for the sum of a mirror's ratios) instead of drawing a row metres long. The bounds and their reasons are given in southtile/primitives/params.py.

| Count | Bound | Reason |
|---|---|---|
| Mosfet fingers, Dummies count | 320 | a row of 320 fingers at the shortest gate is 0.2 mm long, the side of the filter's 42,000 um2 of MiM |
| DiffPair fingers per device | 160 | the two devices share one row |
| dummies at each end of a row | 16 | 16 dummies span 10 um or more, past the few um over which edge effects act |
| each CurrentMirror ratio | 64 | 64 units give 640 uA from the filter's 10 uA reference, more than twice the most an OTA may draw |
| CurrentMirror outputs | 16 | more than three times the five OTAs that the filter's bias mirror feeds |
| sum of the CurrentMirror ratios | 160 | the units of two fingers share one row |

### Resistor string

`ResistorString` draws res_xhigh_po units of one size side by side, each with its own heads, so the string is a sum of whole units as the kit model computes them.

| Parameter | Meaning | Allowed |
|---|---|---|
| width | unit width in um | the kit's res_xhigh_po widths, 0.35, 0.69, 1.41, 2.85 and 5.73 |
| length | body length in um, between the heads | 0.51 um or more, on the 5 nm grid |
| units | active units | 1 to 320, twice the 160 units of 2.5 kohm in the filter's 400 kohm vcm divider |
| group | units in parallel in each group, the groups in series | divides units (default 1) |
| taps | nodes between groups brought out as tap1, tap2 and so on | 1 to units / group - 1, rising |
| dummies | dummy units at each end, both heads on body | 0 to 16 (default 1) |

Node k is the node after k groups, so a is node 0 and b is the last. The string folds, each group running up from its first node where its number is even and down where it is odd, and met1 joins the heads of each node. A half unit is a group of two, so a string that ends in a half unit is two strings in series.

The length is the length of the body marker, which is what Magic extracts and the model reads. The kit's Magic device script allows 0.5 um, but Magic reads each head's contact region 80 nm into the body, which leaves 0.34 um of resistor under the 0.35 um of its P+ poly.1a rule, so 0.51 um is the shortest.

`unit_resistance(width, length, process, passives, temp)` in southtile/tech/resistance.py gives one unit's resistance, heads included, from an ngspice operating point on the kit's combined models, which the sign-off runs load too. `hand_resistance(width, length)` gives the kit device script's formula, (2 x 188.2 + 2000 l) / w ohms with l and w in um. The integrator resistor's unit is 1.41 by 1.66 um.

| Corner | Unit at 1.41 by 1.66 um (ohm) | Unit at 0.35 by 0.51 um (ohm) |
|---|---|---|
| tt, 27 C | 2500.6 | 3548.8 |
| ss, high passives, 85 C | 2861.3 | 4057.4 |
| ff, low passives, -40 C | 2125.8 | 3016.9 |
| ss, high passives, -40 C | 2868.3 | 4068.9 |
| ff, low passives, 85 C | 2120.4 | 3008.0 |
| hand figure | 2621.6 | 3989.7 |

The figures come from `unit_resistance` at each corner. The hand figure is 4.8 % above the model at 1.41 um, because the model narrows the body by 0.056 um and adds smaller heads. ngspice leaves out the model's temperature coefficient of the body (row P10 of doc/design_review.rst), so a unit moves by less than 1 % from -40 to 85 C in simulation.

### MiM array

`MimArray` draws cap_mim_m3_1 units of one size in a common-centroid array. Each group is one capacitor of the given number of units, with its top plate on topg and its bottom plate on bottomg, numbered from 1. The SPICE view holds one kit capacitor for each unit, top plate first, and the dummy units have both plates on the port dummy.

| Parameter | Meaning | Allowed |
|---|---|---|
| width, length | capm side of one unit in um, on the 5 nm grid | 2 to 30 um, the limits of the kit's Magic device script |
| groups | unit count of each capacitor | a tuple of two or more counts of 1 or more, 14 groups and 256 units at most |
| dummies | rings of dummy units around the array | 0 or 1 (default 1) |

The array's units span between 1:2 and 2:1 in um, with as few spare cells as the groups allow within that, then as near square as they allow. The shape is taken from the pitch that the layout draws for each grid. A group of even count takes its cells in pairs mirrored through the centre, so its centroid is the array's centre. A group of odd count puts its extra unit on one of the central cells, so no more than four groups may have an odd count, and its centroid lies within half a pitch of the centre in each direction. The pairs are dealt from the centre outwards, each to the group furthest behind its share, and spare cells take the outermost pairs as dummy units.

Each unit is a capm square on its own met3 bottom plate. The plate reaches 0.425 um below the capm, where a via2 takes it down to met2. A column of via3 along the capm's right edge joins the top plate to met4, and a met4 strap takes it to a met3 pad 1.34 um right of the capm, where a via2 takes it down to met2. Met3 and met4 join nothing between units. Each net runs on a met2 track in the channel right of each column, met1 stubs join each unit's landings to its tracks, and every track ends on a met1 bus of its net below the array, which holds the port's pin. The clearance of 1.34 um between a capm and any met3 that does not surround it is Magic's capm.11 rule.

`unit_capacitance(width, length, passives)` in southtile/tech/capacitance.py gives one unit's capacitance as the kit model computes it, 2.0 fF/um2 over the capm grown by 0.15 um on each side at typical passives. `hand_capacitance(width, length)` gives the area and edge terms of the kit's Magic device script, 2.0 fF/um2 and 0.19 fF/um. `square_side(capacitance)` gives the side on the grid of the square unit nearest a capacitance.

| Unit | Model, typical (fF) | Model, high (fF) | Model, low (fF) | Hand figure (fF) |
|---|---|---|---|---|
| 7.5 by 2.915 um, trim bank | 46.89 | 54.58 | 39.94 | 47.68 |
| 29.665 by 29.665 um, coupling capacitor | 1777.9 | 1995.0 | 1572.2 | 1782.6 |

### Shared plates

`PlateArray` in southtile/primitives/plates.py draws cap_mim_m3_1 units in columns, each column on one met3 bottom plate, for the trim bank. `sides` gives one or two tuples of unit counts, one tuple for each bottom plate net. Group g, numbered from 1 over both sides, has the port topg, side s has bottoms, and the outer ring of dummy units has dummy.

| Parameter | Meaning | Allowed |
|---|---|---|
| width | capm side of one unit across its lanes in um | 2 to 30 um, and wide enough for the lanes below |
| sides | unit counts of the groups of each side | one or two tuples, 14 groups and 256 units at most, four odd counts a side at most |
| dummies | ring of dummy units | 0 or 1 (default 1) |
| least_width | width in um that the array should reach, such as the switch rings under a bank | 0 or more (default 0) |
| length | capm side of one unit along its column in um | 2 to 30 um, or None for a square unit (default) |
| lane_order | the groups of a side by their place in the side, in the order of their lanes across each unit | each group once, or None for the groups' own order (default) |

Every column holds one side. The columns of a side come in pairs mirrored through the centre, so two sides alternate in pairs from the edges inwards (p n n p p n n p ...), and each side's groups are placed common-centroid on that side's columns as in `MimArray`. The units of a column sit 0.84 um apart (capm.2a) on one plate, and neighbouring plates lie 1.2 um apart, so the capm keeps Magic's 1.34 um from any other met3. The grid takes the fewest spare cells within 1:2 to 2:1, then the smallest box at least least_width wide.

Each unit's top plate goes up by a column of via3 to the met4 lane of its group, which runs over the column's units and down to a met3 bus of its group below the array. A side's groups and its dummies need one lane each over a unit, at a pitch of 0.63 um, so a unit of side w holds (w - 0.48) / 0.63 + 1 lanes, and a side of six bits needs 4.89 um. A narrower unit is refused under rule 'lanes'. Each column spreads the lanes that it uses evenly over the unit's width, in the side's lane order, since two neighbouring lanes of groups that the code sets apart add their coupling to the bank. A unit of other length than width is named with its length, and its column of via3 cuts and its pitch along the column follow the length. The lanes run over their own side's bottom plate, so their capacitance goes to the bottom plate and not to the substrate. Spare cells and the end units of each column are dummies whose top plate is tied to their own plate by a via3 in the gap below them, and the outer columns are dummies on their own plate, on the port dummy. Each plate drops by via2 to a met1 bus of its net below the top-plate buses.

```python
from southtile.primitives.mos import DiffPair

pair = DiffPair("nfet_01v8_lvt", w=1.0, l=0.5, fingers=4, pattern="common_centroid")
print(pair.spice())
```

## Cells

| Cell | Contents | Ports |
|---|---|---|
| ncc_pair_demo | nfet_01v8_lvt common-centroid pair, 4 fingers of 1.0/0.5 um per side, in a p-tap ring | da db ga gb s vss |
| pmirror_demo | pfet_01v8_lvt 1:2 mirror, 1.0/0.5 um fingers, in an n-tap ring in nwell | ref out vdd |

A cell's name is a letter, then letters, digits and underscores, 240 characters at most, and every cell class (RingedRow, RingedString, ArrayCell, RingCell, CapBank, CouplingCap and Ota) refuses another under the rule 'name'. SPICE and LEF end a name at a space, ngspice reads a dot as a level of hierarchy and a Verilog name begins with a letter or underscore. Magic and signoff write a cell to files of its name and a suffix such as .res.ext, and Linux holds a file name to 255 bytes. A cell that names its parts after itself keeps room for them, so a CapBank takes 229 characters (its switch rings are NAME_switches_p and NAME_switches_n) and an Ota 220 (its blocks are NAME_LABEL, the longest NAME_cmfb_reference_load).

The OTA in southtile/cells/ota.py is laid out from the primitives, each device group in a ring of its own, beside one routing channel (doc/ota_design.md, Layout). The pattern and wiring checks read one primitive a cell, so they leave it out, and the guard-ring check reads it whole.

| Cell | Contents | Ports |
|---|---|---|
| ota | fully differential two-stage OTA with two common-mode loops and a start-up path (see OTA), 108.585 by 197.835 um | vdd vss inp inn outp outn vcm ibias |

The gallery in southtile/cells/gallery.py holds each primitive at its edge sizes, signed off on its own.

| Cell | Contents | Ports |
|---|---|---|
| gallery_pair_cc_smallest | nfet common-centroid pair, 4 fingers of 0.42/0.35 um per side | da db ga gb s vss |
| gallery_pair_id_odd_length | nfet interdigitated pair, 2 fingers of 0.42/0.355 um per side | da db ga gb s vss |
| gallery_pair_cc_16 | pfet common-centroid pair, 16 fingers of 1.0/0.5 um per side | da db ga gb s vdd |
| gallery_pair_id_16 | nfet interdigitated pair, 16 fingers of 0.42/0.355 um per side, 2 dummies a side | da db ga gb s vss |
| gallery_mirror_2_5 | nfet 2:5 mirror, 1.0/1.0 um fingers | ref out vss |
| gallery_mirror_1_2_4 | pfet 1:2:4 mirror, 2.0/0.5 um fingers | ref out1 out2 vdd |
| gallery_mosfet_source_pin | nfet Mosfet, 3 fingers of 2.0/0.5 um, its body on the ring alone | d g s vss |
| gallery_dummies | three pfet dummies of 0.42/0.35 um | vdd |
| gallery_ring_ptap_smallest | p-tap ring of the smallest box | vss |
| gallery_ring_ntap_smallest | n-tap ring in nwell of the smallest box | vdd |
| gallery_string_20k | 8 units of 1.41 by 1.66 um in series, 20 kOhm at tt, in a p-tap ring | a b vss |
| gallery_string_13_tap | 13 units of 1.41 by 1.66 um with a tap after unit 6 | a b tap vss |
| gallery_string_smallest | one unit of 0.35 by 0.51 um | a b vss |
| gallery_switches_2 | nfet trim switches of two bits, 0.42/0.35 um fingers, one unit of two fingers for bit 0 and two for bit 1 | s d0 d1 g0 g1 vss |
| gallery_mim_4_4 | MimArray of two groups of four 2 by 2 um units, with a ring of dummy units | top_a bottom_a top_b bottom_b vss |
| gallery_plates_3 | PlateArray of two sides, each of a group of three and a group of one 3 by 3 um unit | top_p bit_p bottom_p top_n bit_n bottom_n vss |
| gallery_cap_bank | the filter's switched integrator capacitor, both sides in one array (see Trim bank) | top_p bottom_p top_n bottom_n vss trim0 ... trim4 |
| gallery_bank_1_bit_2um | one-sided bank of one bit on the smallest unit, 2 um | top bottom vss trim0 |
| gallery_bank_6_bits_4p89um | two-sided bank of six bits on the smallest unit that holds its lanes, 4.89 um | top_p bottom_p top_n bottom_n vss trim0 ... trim5 |
| gallery_bank_2_bits_30um | two-sided bank of two bits on the largest unit, 30 um | top_p bottom_p top_n bottom_n vss trim0 trim1 |
| gallery_bank_half_units | the filter's bank at half its capacitance, 12 fixed units and five bits of 4.26 by 2.51 um, narrowed to the least width of their lanes | top_p bottom_p top_n bottom_n vss trim0 ... trim4 |
| gallery_coupling_16p | 16 pF a side as 9 units of 29.665 um, no dummies | a_p b_p a_n b_n |

Thirteen units have no whole-unit centre, so the tap of gallery_string_13_tap sits between units 6 and 7 and the bench prints the fraction of the string between it and b (7/13). The string and MiM cells are extracted with wire resistance (parasitics = "rc"). On the bank as it was drawn before the shared plates, every cap row lay within 0.003 % of the extraction with capacitance only.

| Cell | Extraction with "rc" |
|---|---|
| gallery_mim_4_4 | 1.8 s |
| gallery_plates_3 | 1.6 s |
| gallery_cap_bank | 2.6 s |
| gallery_bank_1_bit_2um | 1.7 s |
| gallery_bank_6_bits_4p89um | 4.3 s |
| gallery_bank_2_bits_30um | 1.9 s |
| gallery_coupling_16p | 1.6 s |

The times are for `signoff extract signoff/if_filter.toml CELL` on 2 cores of this machine.

A lone ring holds no device, and signoff's LVS refuses a schematic without one, so the two ring cells stand open in signoff/pending with a 'tool:' reason. tests/test_ring_cell.py checks them in its place.

The committed SPICE and LEF views in views/ are generated. After a change to a cell, run `make views-commit` and commit them, because signoff compares them with the ones just built.

## Trim bank

`CapBank` in southtile/cells/capacitors.py is the switched integrator capacitor of the filter. Both sides of a differential integrator share one common-centroid PlateArray, each side on the bottom plates of its own columns, and each side's units are switched by a row of nfet_01v8_lvt devices in a p-tap ring of its own. The two rings sit side by side under the array, and the array takes at least their width where its shape allows.

| Port | Meaning |
|---|---|
| top_p, top_n | top plates, the virtual-ground side, at the common mode |
| bottom_p, bottom_n | bottom plates, driven by the OTA output |
| vss | dummy units, switch bodies and rings |
| trim0 to trim4 | trim code, trim4 the most significant bit, at vdd to switch a bit in |

A one-sided bank (`sides=1`) has the ports top, bottom, vss and trim0 to trim4.

Each side holds a fixed part wired straight from bottom to top, and bit k of 2**k units whose top plates join a switched net on a met4 lane and a met3 bus. Each ring's source and drain tracks, three least pitches apart, rise in met2 beside it to the met3 bus of their net. Bit k's switch has 2**k units of two fingers of 1.0/0.35 um, one for each capacitor unit, so every bit switches with the same time constant. The switch sits on the virtual-ground side, where its source is at the common mode and its gate sees the whole supply.

`CapBank(name, fixed, unit, bits, sides, wiring, unit_width, lane_order)` takes the fixed part and the unit in farads. The unit is drawn as the square MiM unit nearest it, or with unit_width given as a unit that wide across its lanes and as long as its capacitance asks, and the fixed part as the whole number of those units nearest `fixed - wiring`, where wiring is what the layout adds at code 0. A square too narrow for the met4 lanes of its side gives way to a unit of the least width that holds them, shortened along its column to the unit's capacitance, and a unit whose length would then fall under the kit's 2 um is refused under rule 'lanes'. lane_order lists the groups of a side, 0 for the fixed part and k + 1 for bit k, in the order of their lanes across each unit. gallery_bank_half_units is the filter's bank at half its capacitance, units of 4.26 by 2.51 um (23.46 fF), which the fault mim_halved puts into S3. The gallery bank takes the design code's fixed part of 0.6246 pF and unit of 46.912 fF, and a wiring of 56.5 fF from the cap_code bench at tt, which gives 12 fixed units of 7.5 by 2.915 um, lanes in the order bit 3, fixed part, bits 1, 0, 2 and 4. It is 92.685 by 73.23 um (6,787 um2), its array 10 columns of 13 rows with the ring. `drawn_bank(design, fixed_units, unit, wiring)` in southtile/design/elements.py gives the codes that the RC extremes then need, and fails unless each lies one code inside the bank.

The bench cap_code drives 1 A at 1 MHz into each side's top plate in turn, at every code, and takes the capacitance from the current through the bottom plate's source over the top voltage. The rest of the capacitance at the top, the switches' channel and junctions to the trim pins and vss and the wiring of the switched nets, sits on the OTA's summing node and does not set the integrator's RC. The deck prints it apart as the top-plate load at codes 0, 11 and 31, and the design code takes those three figures at tt as the load on each summing node. It also prints switch_unit, the series resistance behind one switched unit in kohm: the rise of side p's series resistance from code 0 to 31, scaled by the square of the whole capacitance over the switched part and multiplied by the 31 units. The design code takes it at tt as the switch resistance. The nominal code is 11, the code at which the architecture gives the top-plate load. The design code's trimmed cascade model puts the centre of the OTA's spread at code 10.45 for the bank it sizes and at code 11 for the bank as drawn.

A differential signal also couples each bottom plate to the other side's top. The deck therefore drives bottom_p at +1/2 V and bottom_n at -1/2 V with both tops held at AC ground, at every code, and takes the currents out of the tops.

| Figure | Meaning |
|---|---|
| side p's differential capacitance | top_p's current over bottom_p's drive of 1/2 V, so the coupling from bottom_n lowers it |
| side n's differential capacitance | top_n's current over bottom_n's drive, with side p's sign |
| diff_code0, diff_nominal, diff_code31 | the bank's differential capacitance, the top currents in antiphase over the 1 V differential drive, which is the mean of the two sides |
| cross_least, cross_most | coupling from bottom_n alone to top_p, least and greatest over the codes |

The steps and the side match are judged on each side's differential capacitance. The mean of the sides would halve a bit lost on one side, so the least step is the least over both sides.

| Row | Figure | Limit | Over the seven corners |
|---|---|---|---|
| cap_code0 | side p at code 0 | 0.474 to 0.739 pF | 0.5352 (ss_low_rc) to 0.7119 (ff_high_rc) |
| cap_nominal | side p at code 11 | 0.909 to 1.3553 pF | 1.0128 (ss_low_rc) to 1.3514 (ff_high_rc) |
| cap_code31 | side p at code 31 | 1.700 to 2.4468 pF | 1.7972 (ss_low_rc) to 2.4266 (ff_high_rc) |
| cap_reach_low_CORNER | side p at code 1, at most the least need of the corner | 0.8173 pF at ss_cold and ff_high_rc to 1.4742 pF at ff_hot and ss_low_rc | 0.5826 (ss_low_rc) to 0.7741 (ff_high_rc) |
| cap_reach_high_CORNER | side p at code 30, at least the greatest need of the corner | 0.8516 pF at ss_cold and ff_high_rc to 1.5386 pF at ff_hot and ss_low_rc | 1.7671 (ss_low_rc) to 2.3832 (ff_high_rc) |
| cap_top_load_code0, _nominal | top-plate load at codes 0 and 11 (stretch) | none | 44.9 to 50.4 and 125.4 to 127.9 fF |
| cap_top_load_code31 | top-plate load at code 31 | 318 fF or less | 263.2 (ss_cold) to 272.0 fF (ff_high_rc) |
| cap_bank_area | area of gallery_cap_bank | 8,039 um2 or less | 6,787 um2 |
| cap_differential_nominal | differential capacitance at code 11 (stretch) | none | 1.0027 (ss_low_rc) to 1.3418 (ss_cold) |
| cap_cross_coupling | greatest coupling from bottom_n to top_p over the codes (stretch) | none | 6.58 (ss_low_rc) to 6.66 fF (ff_high_rc) |
| cap_monotonic | smallest rise of a side's differential capacitance from one code to the next, both sides | 20.0 fF or more | 29.10 (ff) to 42.28 (ss) |
| cap_step | largest rise of a side's differential capacitance over its value at the lower code, both sides | 10 % or less | 8.87 % (ss_cold) to 9.06 % (ff_hot) |
| cap_side_match | side n's differential capacitance over side p's less one at code 11 | -2 % to 2 % | -0.51 % (ff_hot) to -0.40 % (ss_cold) |

The figures are from `signoff run signoff/if_filter.toml -j 6` on the extracted bank (build/signoff/if_filter/spec/values.csv). Each cap_reach row holds one corner, with the need that `python -m southtile.design.needs` prints for it (doc/filter_design.md, Needs at the corners). The MiM model has no temperature term, so ss_cold repeats ss and ff_hot repeats ff. The reasons for the limits are written above the rows in signoff/if_filter.toml.

Every need lies inside the bank with a code to spare. At ss_cold and ff_high_rc code 1 lies 43.3 fF under the least need, since the design code now spreads the fixed part by the MiM edge term as well as the units (doc/filter_design.md, How it works), and at ff_hot and ss_low_rc code 30 lies 229 fF over the greatest. The upper limits of cap_code0, cap_nominal and cap_code31 allow 100 fF of wiring over the units at high passives at codes 11 and 31 (23 and 43 units of 54.58 fF), and half a unit over the 12 units and their 56.9 fF of wiring at code 0. cap_nominal holds 1.3514 pF at ff_high_rc against 1.3553 pF, 96.1 fF of wiring.

On the schematic the switches alone put 183 to 198 fF on each top plate at code 31, and the extracted bank 263.2 to 272.0 fF. The wiring adds 57 fF at code 0 and 95 fF at code 11 at tt. Most of it is coupling between nets that the code sets apart: neighbouring met4 lanes of two groups over a column, the drains of off switches to their sources, and the joins from the switch rings to the buses. Units 7.5 um wide spread each column's five or six lanes 1.1 to 1.4 um apart, the switches' drain tracks lie three least pitches apart, and the lanes cross each unit in the order bit 3, fixed part, bits 1, 0, 2 and 4. A model of the lanes' coupling over all 720 orders, calibrated on the extracted bank, put the least coupling at code 11 in that order, and the extracted bank gives 95.2 fF there against 100.5 fF in the groups' own order (tt). The coupling from bottom_n to top_p is 6.7 fF or less at every code. A switched net's coupling to the bottom plate joins its bit when the bit is on, and its coupling to the top leaks past the switch when it is off, so the least step is 29.1 fF at ff, 0.73 of a unit. The bank stays monotonic at every corner. The largest step is 8.96 % at tt, so a trimmed f3db lies within 4.5 % of 6.6 MHz at worst, not within the 2.5 % that the architecture aims at. tests/test_cap_code.py keeps this as a listed miss. With the extracted bank at tt (47.65 fF a code, code 0 0.6192 pF), the RC extremes need codes 1.58 and 29.17 in the design code's model (test_bench_bank_keeps_a_code_to_spare_at_each_rc_extreme).

tests/test_cap_code.py compares the figures at tt with a hand figure from Magic's area and edge capacitance (47.68 fF a unit) and the 56.5 fF of wiring, within 6 %. Code 11 gives 1.1738 pF against 1.1532 pF for 23 units, code 1 gives 0.6737 pF against 0.6764 pF and code 30 gives 2.0599 pF against 2.0592 pF. The differential capacitance at code 11, 1.1639 pF, lies within 6 % of the same hand figure, and within 0.6 % of side p alone less the coupling at code 11 (6.39 fF), which the single-ended runs measure under another drive (-0.30 %). A coupling of the wrong sign would miss that by 1.1 %. The same file runs the deck on stand-in banks of ideal capacitors, which check the sign of the coupling, the least and largest step with the weaker or stronger side on either side, the sign of the side match and a missing side, which ngspice refuses with an error.

## Guard-ring check

`make check-rings` checks that every MOS gate in each built cell lies in a closed, contacted tap ring of its kind. An nfet needs a p tap ring outside nwell, and a pfet an n tap ring on its own nwell. A ring is closed when one hole of the tap holds the whole gate, and contacted when each of its four sides has a licon cut on the tap under li. Cells whose description draws no MOS device, such as lone rings and resistor strings, are listed and not counted. A failure names the cell, the device kind, the gate's position in um and its gate net.

The fault missing_guard_ring in signoff/if_filter.toml applies tests/faults/missing_guard_ring.patch, which leaves out the ring around the OTA's input pair, and expects `make check-rings` to fail on it. The check reads a cell composed of several primitives, such as the OTA, when any of its instances describes fingers. The command passes `--old-file=.venv/installed` to make, so the copy that signoff patches reuses .venv instead of installing it again.

## OTA

`Ota` composes the filter's amplifier from the library's primitives: an nfet pair with pfet loads whose gates sit at the middle of a res_xhigh_po string across the first-stage outputs, a common-source pfet second stage with Miller capacitors and nulling resistors, output common-mode feedback through a sense string onto the second stage's nfet sinks, and a start-up path that pulls both inputs up while the pair carries too little of its tail. Its layout places each instance as a block in a ring of its own, in bands beside one routing channel. doc/ota_design.md gives the circuit, the layout, the hand calculation at tt and the figures of every OTA row over the corners, on the schematic and after extraction.

Its loop benches put it in each of the five networks that the filter gives it, S1's lossy integrator and the damped and lossless integrators of S2 and S3, with the design code's resistors and capacitors, the plates and wiring on its outputs, and the trim bank's top-plate load at the row's code on each summing node. Its other benches put it in the network of S3's damped integrator.

| Bench | Rows |
|---|---|
| ota_ac_s1, ota_ac_s2_damped, ota_ac_s2_lossless, ota_ac_s3_damped, ota_ac_s3_lossless | For each position, _gain, _loop_fu, _loop_pm, _output_cm_pm and _first_cm_pm at code 5 (_light) and code 31 (_code31), and _ft (stretch), as ota_s1_loop_pm_light. Each also prints gbw, delay and c_in, the OTA's figures at 6.6 MHz that the design code takes, which no row judges |
| ota_dc | ota_idd, ota_second_least, ota_second_most, ota_cm_error and their _samples rows, ota_offset |
| ota_swing | ota_compression |
| ota_release | ota_release, ota_release_hysteresis |
| ota_cm_step | ota_cm_step |
| ota_startup_s3, ota_startup_s1, ota_startup_held | ota_startup_*_cm, ota_startup_*_diff, ota_startup_*_settle, and the slow rows at a 100 us ramp |
| ota_balance | ota_input_balance, ota_first_balance, ota_output_balance, each pair's capacitance mismatch within 3 % |

The ota_ac benches, ota_dc, ota_release, ota_startup_held and ota_balance are commands, `.venv/bin/python -m southtile.bench.probe DECK`. The probe flattens the cell's netlist from signoff, schematic or extracted, and writes two copies. ota_probe moves the gates on sense and first_cm and the drains on outp, outn and tail onto nets of their own, where the deck breaks each loop with a voltage and a current injection or reads a current through a source. ota_nodes brings first_p, first_n, first_cm and sense out as ports. Seven loop rows of S1 and of S3's lossless integrator, and two first-stage common-mode rows, stay open in signoff/pending with three recorded attempts each. Every other OTA row is met after extraction at every corner, in the benches' networks (OTA design, Positions).

The fault dead_start applies tests/faults/dead_start.patch, which removes the start-up path from the description and the layout, and row ota_startup_held_cm catches it on the extracted netlist.

signoff/if_filter.toml holds ngspice's relative tolerance at 1e-4 for every run, because at the default the OTA's networks reached false solutions that ngspice did not report (row P11 of doc/design_review.rst).

`python -m southtile.bench.wiring_estimate GDS NET ...` estimates each net's wiring capacitance from its drawn poly, li, met1 and met2, with the kit's area, edge and side-by-side coefficients from Magic's technology file. tests/test_ota_balance.py compares it with the wiring that the balance bench finds on the OTA's inputs at tt.

## Filter

`Filter` in southtile/cells/filter.py composes the fifth-order Butterworth filter from the library's cells: S1, a lossy integrator (`LossySection`), then S2 and S3, two Tow-Thomas biquads (`Biquad`) with dampings of 4.5 and 10.5 units of R/8, each behind a 16 pF coupling capacitor, with the trim bank in every integrator, bias mirrors that give each OTA 10 uA from the reference on ibias, and a res_xhigh_po divider that holds vcm at vdd/2. The element values are the design code's. The sections and the filter write their SPICE views today, and their layout is the next step, so signoff holds their rows on the schematic (the items ROW/schematic) and lists each row's extracted item in signoff/pending.

| Cell | Ports |
|---|---|
| if_filter_s1 | vdd vss inp inn outp outn vcm ibias trim0 ... trim4 |
| if_filter_s2, if_filter_s3 | vdd vss inp inn outp outn vcm ibias_damped ibias_lossless trim0 ... trim4 |
| if_filter | vdd vss inp inn outp outn ibias trim0 ... trim4 |

| Bench | Rows |
|---|---|
| ac | f3db, atten_13m2, droop_4m7, and the stretch rows gain_4m7 and trim_code, at the code that the search inside one run finds nearest 6.6 MHz |
| dc | idd, and vos over 30 mismatch samples at tt, ss and ff |
| startup | startup_cm, _diff, _settle, and the same rows with the input common mode late, vdd ramped in 1 us |
| cm_step | cm_step_s1, _s2 and _s3, each section alone in its own network |

Every row holds on the schematic at every corner where it runs. The fault mim_halved gives S3's damped integrator a bank of half the capacitance, and row atten_13m2 catches it. doc/filter.md gives the cells, the benches, every figure with the run that made it, the 100 us ramp, which runs outside CI, and the run times.

## Design code

southtile/design computes the Butterworth poles, the Q of each section and every R and C of the cascade from the 6.6 MHz -3 dB frequency, with the unit resistance from the kit model. It predistorts the damping strings for the OTA's spread with the load on each summing node, rounds them to half units and sizes the trim bank from a trimmed model of the cascade with one-pole OTAs. doc/filter_design.md gives its inputs, the element values, the needs at each corner, the checks against lcapy and ngspice and the cascade study.

## Rows of the project's own

Each row holds at every corner on the extracted netlist, unless it names fewer corners. The figures are from `signoff run signoff/if_filter.toml -j 6` on the extracted netlists at the seven corners (build/signoff/if_filter/spec/values.csv). The ratio of the strings departs from 13/8 only by their wiring, since both are made of one unit.

| Row | Bench | Limit | Figures over the seven corners |
|---|---|---|---|
| mirror_ratio | mirror, pmirror_demo output over reference current | 1.9 to 2.1 | 2.00 |
| pair_gate_match | pair_caps, capacitance of ga over gb less one, ncc_pair_demo biased in saturation | -3 % to 3 % | 1.65 % to 1.94 % |
| pair_drain_match | pair_caps, capacitance of da over db less one | -3 % to 3 % | -0.33 % to -0.32 % |
| string_r8 | res_string, resistance of gallery_string_20k | 16.8 to 23.2 kOhm | 16.978 (ff_hot, ss_low_rc) to 22.961 (ss_cold, ff_high_rc) |
| string_r8_nominal | res_string, the same at tt only | 19.9 to 20.1 kOhm | 20.020 |
| string_ratio_13_8 | res_string, gallery_string_13_tap over gallery_string_20k | 1.616875 to 1.633125 (13/8 within 0.5 %) | 1.62501 |

The wiring alone of ncc_pair_demo, from Magic's extracted netlist at tt, is 4.71 fF on ga against 4.47 fF on gb (5.3 %) and 4.27 fF on da against 4.29 fF on db. An ABBA pair of two units a side puts device A at both ends of the row, and that gate difference stays. Common-centroid pairs of a multiple of four units a side (ABBA BAAB) and interdigitated pairs keep the wiring of both nets within 0.5 %. tests/test_pair_caps_bench.py keeps the ABBA gate case as a listed miss.

## Folders

| Folder | Contents |
|---|---|
| southtile/tech | SKY130 layers, rules, resistor and MiM sizes read from the kit, and the unit resistance and capacitance from its models |
| southtile/primitives | the primitives |
| southtile/cells | cells composed from primitives, the floorplan of bands beside a routing channel, the demo cells, the gallery, the OTA and the filter |
| southtile/checks | the placement pattern check, the paired-net wiring check and the guard-ring check |
| southtile/design | Butterworth poles, element values, the cascade model, the cascade study, the needs at each corner, the lcapy check and the ngspice macromodel |
| southtile/bench | the probe that breaks a cell's loops and brings out its inner nets for its benches, the hand estimate of a net's wiring capacitance and the cost table of a sign-off run |
| benches | ngspice decks |
| signoff | sign-off configuration, the locked limits and the open items |
| tests | unit tests, with their own inputs in tests/cases and the fault patches in tests/faults |
| views | committed SPICE and LEF views, generated |
| doc | the design review table, the guide to the design code, the OTA's design note, the filter's netlist and benches, and the cost of a CI run |
