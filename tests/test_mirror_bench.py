"""Mirror bench against hand calculation"""

from collections import Counter
from pathlib import Path

import pytest
from signoff_runs import figures

from southtile.cells.library import CELLS
from southtile.checks.patterns import UnreadableLayout, device_of, extract, read_top

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def cell_named(name):
    return next(cell for cell in CELLS if cell.name == name)


def drawn_ratios(cell, path=None):
    """Summed W/L of each output over that of the reference, from the fingers drawn in the GDS."""
    path = path or ROOT / "build" / "gds" / f"{cell.name}.gds"
    print(f"reading the fingers of {path.name}", flush=True)
    layout, top = read_top(path)
    fingers, _, _, failures = extract(layout, top)
    assert not failures, failures
    nets = cell.net_map()
    reference, sources = nets["ref"], {nets[port] for port in cell.primitive.sources()}

    # sum W/L over the fingers of each drain, leaving out the dummies
    strength = Counter()
    for finger in fingers:
        if finger.gate != reference:
            continue
        _, drain = device_of(finger, sources)
        strength[drain] += finger.width / finger.length
    assert strength[reference] > 0, f"no reference finger is drawn in {path.name}"
    return {drain: value / strength[reference] for drain, value in strength.items() if drain != reference}


def test_finger_size_read_from_layout():
    layout, top = read_top(ROOT / "build" / "gds" / "pmirror_demo.gds")
    fingers, _, _, _ = extract(layout, top)
    assert {(finger.width, finger.length) for finger in fingers} == {(1000, 500)}


@pytest.mark.parametrize("name, expected", [
    ("pmirror_demo", {"out": 2.0}),
    ("gallery_mirror_2_5", {"out": 2.5}),
    ("gallery_mirror_1_2_4", {"out1": 2.0, "out2": 4.0}),
])
def test_drawn_ratios(name, expected):
    assert drawn_ratios(cell_named(name)) == pytest.approx(expected, rel=1e-9)


def test_drawn_ratios_of_garbled_layout():
    with pytest.raises(UnreadableLayout, match="not a GDS file"):
        drawn_ratios(cell_named("pmirror_demo"), CASES / "not_gds.txt")


def test_drawn_ratios_of_missing_layout(tmp_path):
    with pytest.raises(UnreadableLayout, match="does not exist"):
        drawn_ratios(cell_named("pmirror_demo"), tmp_path / "pmirror_demo.gds")


def test_bench_ratio_matches_hand_calculation_at_tt():
    measured = figures("mirror", "tt")["ratio"]
    expected = drawn_ratios(cell_named("pmirror_demo"))["out"]
    assert abs(measured / expected - 1) < 0.02, f"bench {measured} against hand {expected}"
