"""Placement pattern check tests"""

import subprocess
import sys
from dataclasses import fields
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest
from gds_edits import drop_label, edit_gds, labels, with_top_cells, written

from southtile.cells.compose import RingedRow
from southtile.cells.demo import NCC_PAIR
from southtile.cells.library import CELLS
from southtile.checks import patterns
from southtile.primitives.guard_ring import GuardRing
from southtile.primitives.mos import CurrentMirror, DiffPair, Dummies, Mosfet
from southtile.tech import sky130

CASES = Path(__file__).parent / "cases"
NFET = "nfet_01v8_lvt"

GOOD = {
    "pair_cc4": DiffPair(NFET, w=1.0, l=0.5, fingers=4, pattern="common_centroid"),
    "pair_cc8": DiffPair(NFET, w=1.0, l=0.5, fingers=8, pattern="common_centroid", dummies=2),
    "pair_id4": DiffPair(NFET, w=1.0, l=0.5, fingers=4, pattern="interdigitated"),
    "mirror_2to5": CurrentMirror(NFET, w=1.0, l=0.5, ratios=(2, 5)),
    "mirror_1to2to4": CurrentMirror(NFET, w=1.0, l=0.5, ratios=(1, 2, 4)),
    "mosfet_f3": Mosfet(NFET, w=1.0, l=0.5, fingers=3),
    "dummies_n2": Dummies(NFET, w=1.0, l=0.5, count=2),
}


def ringed(name, primitive):
    """A primitive in a p-tap ring, its body on vss and other ports on nets of their own name.

    A lone Mosfet has no finger on its body, so its source is tied to vss to give
    the ring net a track.
    """
    tied = ("b", "s") if isinstance(primitive, Mosfet) else ("b",)
    nets = tuple((port, "vss" if port in tied else port) for port in primitive.ports())
    ports = tuple(dict.fromkeys(net for _, net in nets))
    return RingedRow(name=name, primitive=primitive, nets=nets, ring_kind="ptap", ring_net="vss", ports=ports)


def redrawn(primitive, change):
    """The same primitive drawn with its islands passed through change."""
    class Redrawn(type(primitive)):
        def islands(self):
            return change(super().islands())

    return Redrawn(**{item.name: getattr(primitive, item.name) for item in fields(primitive) if item.init})


def swap_units(first, second):
    """Swap the first unit around drain first with the first unit around drain second."""
    def change(islands):
        result = [(list(gates), list(regions)) for gates, regions in islands]
        for gates, regions in result:
            if first in regions and second in regions:
                i, j = regions.index(first), regions.index(second)
                regions[i], regions[j] = regions[j], regions[i]
                gates[i - 1:i + 1], gates[j - 1:j + 1] = gates[j - 1:j + 1], gates[i - 1:i + 1]
                return result
        raise AssertionError(f"no island holds both {first} and {second}")
    return change


def replace_unit(drain, new_drain, new_gate):
    """Give the first unit around drain to another device."""
    def change(islands):
        result = [(list(gates), list(regions)) for gates, regions in islands]
        for gates, regions in result:
            if drain in regions:
                i = regions.index(drain)
                regions[i] = new_drain
                gates[i - 1] = gates[i] = new_gate
                return result
        raise AssertionError(f"no island holds {drain}")
    return change


def finger_places(primitive, gate):
    """Places from the left of the fingers with a given gate port."""
    gates = [net for gate_nets, _ in primitive.islands() for net in gate_nets]
    return [index for index, net in enumerate(gates) if net == gate]


def trim_gates(places, depth):
    """Cut depth nm of diffusion from the bottom of the gates at the given places."""
    def edit(layout, top):
        diffusion_layer = layout.layer(*sky130.LAYERS["diff"])
        diffusion = kdb.Region(top.shapes(diffusion_layer))
        poly = kdb.Region(top.shapes(layout.layer(*sky130.LAYERS["poly"])))
        boxes = sorted((gate.bbox() for gate in (diffusion & poly).merged().each()), key=lambda box: box.left)
        cut = kdb.Region()
        for index in places:
            box = boxes[index]
            cut.insert(kdb.Box(box.left, box.bottom, box.right, box.bottom + depth))
        top.shapes(diffusion_layer).clear()
        top.shapes(diffusion_layer).insert(diffusion - cut)
    return edit


@pytest.mark.parametrize("cell", [cell for cell in CELLS if patterns.checkable(cell)], ids=lambda cell: cell.name)
def test_library_cells_pass(cell, tmp_path):
    assert patterns.check_cell(written(cell, tmp_path), cell) == []


@pytest.mark.parametrize("name", GOOD)
def test_good_patterns_pass(name, tmp_path):
    cell = ringed(name, GOOD[name])
    assert patterns.check_cell(written(cell, tmp_path), cell) == []


def test_centroid_summary(tmp_path):
    result = patterns.examine(written(NCC_PAIR, tmp_path), NCC_PAIR)
    assert (result.pattern, result.summary) == ("common_centroid", "centroids 0 nm apart in x and 0 nm in y")


@pytest.mark.parametrize("name, first, second", [
    ("pair_cc4", "da", "db"), ("pair_cc8", "da", "db"), ("pair_id4", "da", "db"),
    ("mirror_2to5", "ref", "out1"), ("mirror_1to2to4", "ref", "out2"),
])
def test_swapped_units_fail(name, first, second, tmp_path):
    primitive = GOOD[name]
    drawn = ringed(name, redrawn(primitive, swap_units(first, second)))
    failures = patterns.check_cell(written(drawn, tmp_path), ringed(name, primitive))
    assert failures
    if primitive.__class__.__name__ == "DiffPair" and primitive.pattern == "common_centroid":
        assert any("apart in x" in failure for failure in failures), failures
        assert not any("apart in y" in failure for failure in failures), failures
    else:
        assert any("finger order differs" in failure for failure in failures), failures
    assert not any("fingers drawn where" in failure for failure in failures), failures


@pytest.mark.parametrize("drain, new_drain, new_gate, more, fewer", [
    ("db", "da", "ga", "ga/da", "gb/db"),
    ("da", "db", "gb", "gb/db", "ga/da"),
])
def test_unequal_fingers_fail(drain, new_drain, new_gate, more, fewer, tmp_path):
    primitive = GOOD["pair_cc4"]
    drawn = ringed("pair_cc4", redrawn(primitive, replace_unit(drain, new_drain, new_gate)))
    failures = patterns.check_cell(written(drawn, tmp_path), ringed("pair_cc4", primitive))
    assert f"device {more} has 6 fingers drawn where the description gives 4" in failures
    assert f"device {fewer} has 2 fingers drawn where the description gives 4" in failures


def test_extra_dummy_fails(tmp_path):
    drawn = ringed("dummies", Dummies(NFET, w=1.0, l=0.5, count=3))
    failures = patterns.check_cell(written(drawn, tmp_path), ringed("dummies", Dummies(NFET, w=1.0, l=0.5, count=2)))
    assert "device vss/vss has 3 fingers drawn where the description gives 2" in failures


@pytest.mark.parametrize("depth, passes", [(10, True), (20, False)])
def test_centroid_apart_in_y(depth, passes, tmp_path):
    path = written(NCC_PAIR, tmp_path)
    edit_gds(path, trim_gates(finger_places(NCC_PAIR.primitive, "ga"), depth))
    result = patterns.examine(path, NCC_PAIR)
    assert result.summary == f"centroids 0 nm apart in x and {depth // 2} nm in y"
    assert (result.failures == []) == passes, result.failures
    assert not any("apart in x" in failure for failure in result.failures)


def test_no_gates_fail(tmp_path):
    path = written(NCC_PAIR, tmp_path)
    edit_gds(path, lambda layout, top: top.shapes(layout.layer(*sky130.LAYERS["poly"])).clear())
    failures = patterns.check_cell(path, NCC_PAIR)
    assert "no gates, the top cell ncc_pair_demo has no poly over diffusion" in failures


def test_unlabelled_net_fails(tmp_path):
    path = written(NCC_PAIR, tmp_path)

    edit_gds(path, drop_label("gb"))
    failures = patterns.check_cell(path, NCC_PAIR)
    assert "net gb of the description has no label on met1 or met2 in ncc_pair_demo.gds" in failures
    assert any("is on a net with no label" in failure for failure in failures), failures


def test_floating_label_fails(tmp_path):
    path = written(NCC_PAIR, tmp_path)

    def lift_gb(layout, top):
        for _, shape in labels(layout, top, "gb"):
            shape.text = kdb.Text("gb", kdb.Trans(-5000, -5000))

    edit_gds(path, lift_gb)
    failures = patterns.check_cell(path, NCC_PAIR)
    assert any(failure.startswith("net gb of the description has no label") and "lies on no met2" in failure
               for failure in failures), failures


def test_shorted_labels_fail(tmp_path):
    path = written(NCC_PAIR, tmp_path)

    def short_tracks(layout, top):
        box = top.bbox()
        top.shapes(layout.layer(*sky130.LAYERS["met2"])).insert(kdb.Box(box.center().x - 100, box.bottom, box.center().x + 100, box.top))

    edit_gds(path, short_tracks)
    failures = patterns.check_cell(path, NCC_PAIR)
    assert any(failure.startswith("the labels da, db, ga, gb, s, vss are on one net") for failure in failures), failures


def test_text_file_fails(tmp_path):
    # Copy the text under a .gds name here, since the repository ignores *.gds files
    path = tmp_path / "ncc_pair_demo.gds"
    path.write_bytes((CASES / "not_gds.txt").read_bytes())
    failures = patterns.check_cell(path, NCC_PAIR)
    assert failures == [f"{path} is not a GDS file, since it does not begin with a GDS header record"]


def test_truncated_gds_fails(tmp_path):
    path = written(NCC_PAIR, tmp_path)
    path.write_bytes(path.read_bytes()[:100])
    failures = patterns.check_cell(path, NCC_PAIR)
    assert len(failures) == 1 and failures[0].startswith(f"cannot read {path}"), failures


def test_missing_file_fails(tmp_path):
    path = tmp_path / "gds" / "ncc_pair_demo.gds"
    assert patterns.check_cell(path, NCC_PAIR) == [f"GDS file {path} does not exist"]


@pytest.mark.parametrize("names", [(), ("one", "two")])
def test_top_cell_count_fails(names, tmp_path):
    path = with_top_cells(names, tmp_path / "tops.gds")
    failures = patterns.check_cell(path, NCC_PAIR)
    assert len(failures) == 1 and f"has {len(names)} top cells" in failures[0], failures


def test_wrong_top_cell_fails(tmp_path):
    path = written(ringed("ncc_pair_demo", GOOD["pair_cc4"]), tmp_path)
    path.rename(tmp_path / "other.gds")
    failures = patterns.check_cell(tmp_path / "other.gds", ringed("other", GOOD["pair_cc4"]))
    assert failures == ["the top cell of other.gds is ncc_pair_demo, where other is expected"]


def test_command_line_passes(tmp_path, capsys):
    for cell in CELLS:
        cell.write(tmp_path)
    ring = SimpleNamespace(name="ring_only", primitive=GuardRing("ptap", (0.0, 0.0, 1.0, 1.0)))
    assert patterns.main(["patterns", str(tmp_path)], cells=CELLS + (ring,)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "ncc_pair_demo: common_centroid, centroids 0 nm apart in x and 0 nm in y, pass" in lines
    assert "ring_only: no placement pattern to check, since GuardRing has no finger islands" in lines
    checked = sum(patterns.checkable(cell) for cell in CELLS)
    assert lines[-1] == f"patterns pass, {checked} cells checked, 0 failed"


def test_command_line_fails_on_missing_files(tmp_path, capsys):
    assert patterns.main(["patterns", str(tmp_path)]) == 1
    checked = sum(patterns.checkable(cell) for cell in CELLS)
    assert capsys.readouterr().out.splitlines()[-1] == f"patterns FAIL, {checked} cells checked, {checked} failed"


def test_command_line_fails_with_nothing_to_check(tmp_path, capsys):
    ring = SimpleNamespace(name="ring_only", primitive=GuardRing("ptap", (0.0, 0.0, 1.0, 1.0)))
    assert patterns.main(["patterns", str(tmp_path)], cells=(ring,)) == 1
    assert "no cell had a placement pattern" in capsys.readouterr().out


def test_command_line_fails_on_crash(tmp_path, capsys):
    def crash(islands):
        raise RuntimeError("islands unavailable")

    cell = ringed("crash", redrawn(GOOD["pair_cc4"], crash))
    assert patterns.main(["patterns", str(tmp_path)], cells=(cell,)) == 1
    out = capsys.readouterr().out
    assert "crash: common_centroid, not checked, FAIL" in out
    assert "the check crashed with RuntimeError: islands unavailable" in out


def test_command_line_usage():
    result = subprocess.run([sys.executable, "-m", "southtile.checks.patterns"], capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage" in result.stderr
