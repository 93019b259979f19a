# south-tile

south-tile is a Python library of typed layout primitives for the SKY130 kit. You describe a device group once, as a frozen dataclass, and the same description writes its SPICE subcircuit, its GDS cell (drawn with klayout.db) and its LEF macro. The library is built for the fully differential fifth-order Butterworth second-IF filter of a low-IF GPS receiver, which is composed entirely from these primitives.

## Commands

| Command | What it does |
|---|---|
| `make` | Writes the GDS, SPICE and LEF views of every cell into build/ and prints how long it took |
| `make test` | Runs the unit tests, then `signoff run signoff/if_filter.toml` on the views just built |

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending.

## Tools you need

| Tool | Used for |
|---|---|
| Python 3.10 or newer with klayout (`pip install ".[test]"`) | Drawing the views, unit tests |
| The SKY130 kit under `$PDK_ROOT` (default /opt/pdk) | Layer numbers and design rules, read from the kit's KLayout deck and Magic tech file |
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
| `GuardRing` | kind (`ptap` or `ntap`), box (inner edge in um) | tap |

Devices are `nfet_01v8_lvt` and `pfet_01v8_lvt`, with w of 0.42 um or more per finger and l of 0.35 um or more. Every size is a finite number on the kit's 5 nm grid, and counts are whole numbers. A bad parameter raises a ValueError that names the parameter, its value and the rule.

Each row primitive draws one row of fingers with shared diffusion. Gates are contacted above the row and run on met2 tracks above it, sources and drains run on met2 tracks below it. A net that has both a gate and a diffusion track is joined by a met1 column at the right end. Fingers of a pair or mirror come in twos around a shared drain, so a differential pair has an even number of fingers per device, and a multiple of four for the common-centroid pattern. Dummies sit on their own diffusion at both ends, with gate, source and drain tied to the body rail.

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

The committed SPICE and LEF views in views/ are generated. After a change to a cell, run `make views-commit` and commit them, because signoff compares them with the ones just built.

## Folders

| Folder | Contents |
|---|---|
| southtile/tech | SKY130 layers and rules, read from the kit |
| southtile/primitives | the primitives |
| southtile/cells | cells composed from primitives |
| benches | ngspice decks |
| signoff | sign-off configuration, the locked limits and the open items |
| tests | unit tests, tests/cases (own inputs), tests/fixtures (files from elsewhere), tests/faults (fault patches) |
| doc | design review table and design notes |
