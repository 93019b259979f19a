"""Demo cells"""

from southtile.cells.compose import RingedRow
from southtile.primitives.mos import CurrentMirror, DiffPair

NCC_PAIR = RingedRow(
    name="ncc_pair_demo",
    primitive=DiffPair("nfet_01v8_lvt", w=1.0, l=0.5, fingers=4, pattern="common_centroid"),
    nets=(("da", "da"), ("db", "db"), ("ga", "ga"), ("gb", "gb"), ("s", "s"), ("b", "vss")),
    ring_kind="ptap",
    ring_net="vss",
    ports=("da", "db", "ga", "gb", "s", "vss"),
)

PMIRROR = RingedRow(
    name="pmirror_demo",
    primitive=CurrentMirror("pfet_01v8_lvt", w=1.0, l=0.5, ratios=(1, 2)),
    nets=(("ref", "ref"), ("out1", "out"), ("s", "vdd"), ("b", "vdd")),
    ring_kind="ntap",
    ring_net="vdd",
    ports=("ref", "out", "vdd"),
)

CELLS = (NCC_PAIR, PMIRROR)
