# south-tile

south-tile is a Python library of typed layout primitives for the SKY130 kit. You describe a device group once, as a frozen dataclass, and the same description writes its SPICE subcircuit, its GDS cell (drawn with klayout.db) and its LEF macro. The library is meant for the fully differential fifth-order Butterworth second-IF filter of a low-IF GPS receiver. The filter is not built yet. Today the library holds the transistor primitives and the guard ring, two demo cells and a gallery of each primitive at its edge sizes.

## Getting started

On a fresh clone you run two commands.

```sh
make
make test
```

`make` creates a virtual environment in .venv with the package and its test dependencies on first use, reuses it after, and writes the GDS, SPICE and LEF views of every cell into build/. `make test` does the same set-up, then runs the unit tests, the pattern and wiring checks and `signoff run signoff/if_filter.toml` on the views just built.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | Sets up .venv when it is missing, then writes the views of every cell into build/ and prints how long it took |
| `make test` | Unit tests, pattern and wiring checks, then the sign-off run |
| `make check-patterns` | Compares the fingers drawn in every built cell with its primitive's pattern |
| `make check-wiring` | Compares the drawn wiring of the two nets of each pair in every built cell |
| `make views-commit` | Copies the SPICE and LEF views just built into views/ |

## Tools you need

| Tool | Used for |
|---|---|
| Python 3.10 or newer with its venv module, and make | Setting up .venv, drawing the views, unit tests |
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

Devices are `nfet_01v8_lvt` and `pfet_01v8_lvt`, with w of 0.42 um or more per finger and l of 0.35 um or more. A size must also lie in a bin of the device's model at every process corner of the kit (tt, ss, ff, sf and fs), which today bounds w and l at 100 um. Every size is a finite number on the kit's 5 nm grid, and counts and ratios are whole numbers (Python or NumPy integers, not booleans). A bad parameter raises a ValueError that names the parameter, its value and the rule. A cell's name carries every field that changes its views, so two primitives of one name have the same views.

Each row primitive draws one row of fingers on one shared diffusion. Gates are contacted above the row and run on met2 tracks above it, sources and drains run on met2 tracks below it. A net that has both a gate and a diffusion track is joined by a met1 column at the right end. Fingers of a pair or mirror come in twos around a shared drain, so a differential pair has an even number of fingers per device, and a multiple of four for the common-centroid pattern. The common-centroid pattern is ABBA, or ABBA BAAB where a device has a multiple of eight fingers.

Dummy fingers sit at both ends of the same diffusion at the regular pitch, so every active gate has the same neighbours. Their gates are contacted below the row and tied in li to the body, and the innermost dummy shares its inner region with the active device, so it appears in the SPICE view and in LVS.

The two nets of a pair (ga and gb, da and db) take neighbouring tracks between two body tracks, and every strap on that side runs out to the last track, so both nets carry the same metal and cuts. The row's contact-to-gate and poly-contact spaces are the kit's rules for the device drawn, which gives a finger pitch of l plus 0.28 um.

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

A lone ring holds no device, and signoff's LVS refuses a schematic without one, so the two ring cells stand open in signoff/pending with a 'tool:' reason. tests/test_ring_cell.py checks them in its place.

The committed SPICE and LEF views in views/ are generated. After a change to a cell, run `make views-commit` and commit them, because signoff compares them with the ones just built.

## Rows of the project's own

Each row holds at every corner on the extracted netlist. The figures are from `signoff sim signoff/if_filter.toml BENCH` on the extracted netlists at the five corners.

| Row | Bench | Limit | Figures over the five corners |
|---|---|---|---|
| mirror_ratio | mirror, pmirror_demo output over reference current | 1.9 to 2.1 | 2.00 |
| pair_gate_match | pair_caps, capacitance of ga over gb less one, ncc_pair_demo biased in saturation | -3 % to 3 % | 1.48 % to 1.74 % |
| pair_drain_match | pair_caps, capacitance of da over db less one | -3 % to 3 % | -0.24 % to -0.22 % |

The wiring alone of ncc_pair_demo, from Magic's extracted netlist at tt, is 4.48 fF on ga against 4.27 fF on gb (4.9 %) and 3.94 fF on da against 3.95 fF on db. An ABBA pair of two units a side puts device A at both ends of the row, and that gate difference stays. Common-centroid pairs of a multiple of four units a side (ABBA BAAB) and interdigitated pairs keep the wiring of both nets within 0.4 %. tests/test_pair_caps_bench.py keeps the ABBA gate case as a listed miss.

## Folders

| Folder | Contents |
|---|---|
| southtile/tech | SKY130 layers and rules, read from the kit |
| southtile/primitives | the primitives |
| southtile/cells | cells composed from primitives, the demo cells and the gallery |
| southtile/checks | the placement pattern check and the paired-net wiring check |
| benches | ngspice decks |
| signoff | sign-off configuration, the locked limits and the open items |
| tests | unit tests, with their own inputs in tests/cases |
| views | committed SPICE and LEF views, generated |
| doc | the design review table |
