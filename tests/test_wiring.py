"""Paired net wiring check tests"""

import itertools
import math
from pathlib import Path

import klayout.db as kdb
import pytest
from gds_edits import drop_label, edit_gds, written

from southtile.cells.compose import RingedRow
from southtile.cells.demo import NCC_PAIR, PMIRROR
from southtile.cells.library import CELLS
from southtile.checks import patterns, wiring
from southtile.primitives.mos import DiffPair
from southtile.primitives.row import RULES
from southtile.tech import sky130

CASES = Path(__file__).parent / "cases"

SHAPES = (("common_centroid", 4), ("common_centroid", 8), ("interdigitated", 2), ("interdigitated", 4))
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
LENGTHS = (0.35, 0.355)


def ringed(primitive):
    """A pair in a tap ring of its polarity, its body on the rail and other ports on nets of their own name."""
    rail, ring = ("vss", "ptap") if primitive.device.startswith("n") else ("vdd", "ntap")
    nets = tuple((port, rail if port == "b" else port) for port in primitive.ports())
    ports = tuple(dict.fromkeys(net for _, net in nets))
    return RingedRow(name=primitive.name, primitive=primitive, nets=nets, ring_kind=ring, ring_net=rail, ports=ports)


def net_shapes(path, name, layer):
    """The merged shapes of a labelled net on one layer."""
    layout, top = patterns.read_top(path)
    traced = patterns.trace(layout, top)
    for net in traced.nets():
        if traced.names.get(net.cluster_id) == name:
            return traced.shapes(net, layer)
    raise AssertionError(f"no net is labelled {name}")


def grow_met1(path, name, percent):
    """Add met1 beside the widest strap of a net to make its met1 area percent larger."""
    area_nm2 = wiring.measure(path).nets[name].areas["met1"] * 1e6
    strap = max(net_shapes(path, name, "met1").each(), key=lambda polygon: polygon.area()).bbox()
    width = 50
    height = math.ceil(area_nm2 * percent / 100 / width)
    y = strap.center().y - height // 2
    edit_gds(path, lambda layout, top: top.shapes(layout.layer(*sky130.LAYERS["met1"])).insert(
        kdb.Box(strap.left - width, y, strap.left, y + height)))


def add_via(path, name):
    """Add a via cut on the met2 track of a net, clear of every met1."""
    track = net_shapes(path, name, "met2")
    layout, top = patterns.read_top(path)
    metal = kdb.Region(top.begin_shapes_rec(layout.find_layer(*sky130.LAYERS["met1"])))
    free = (track - metal.sized(RULES.via)).merged()
    room = next(box for box in (polygon.bbox() for polygon in free.each())
                if box.width() > RULES.via and box.height() >= RULES.via)
    centre = room.center()
    half = RULES.via // 2
    edit_gds(path, lambda layout, top: top.shapes(layout.layer(*sky130.LAYERS["via"])).insert(
        kdb.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half)))


def test_demo_pair_balanced(tmp_path):
    path = written(NCC_PAIR, tmp_path)
    measured = wiring.measure(path).nets
    assert measured["ga"] == measured["gb"]
    assert measured["da"] == measured["db"]
    assert wiring.check_cell(path, NCC_PAIR) == []


@pytest.mark.parametrize("shape, device, length", list(itertools.product(SHAPES, DEVICES, LENGTHS)),
                         ids=lambda value: "_".join(map(str, value)) if isinstance(value, tuple) else str(value))
def test_pairs_balanced(shape, device, length, tmp_path):
    pattern, fingers = shape
    cell = ringed(DiffPair(device, w=0.42, l=length, fingers=fingers, pattern=pattern))
    assert wiring.check_cell(written(cell, tmp_path), cell) == []


@pytest.mark.parametrize("percent, passes", [(0.5, True), (1.5, False)])
def test_met1_limit(percent, passes, tmp_path):
    path = written(NCC_PAIR, tmp_path)
    grow_met1(path, "da", percent)
    measured = wiring.measure(path).nets
    assert measured["da"].areas["met1"] / measured["db"].areas["met1"] == pytest.approx(1 + percent / 100, abs=1e-4)
    failures = wiring.check_cell(path, NCC_PAIR)
    assert (failures == []) == passes, failures


@pytest.mark.parametrize("grown, first, second", [
    ("da", "da", "db"), ("db", "da", "db"), ("ga", "ga", "gb"), ("gb", "ga", "gb"),
])
def test_extra_met1_fails_on_either_side(grown, first, second, tmp_path):
    path = written(NCC_PAIR, tmp_path)
    grow_met1(path, grown, 1.5)
    failures = wiring.check_cell(path, NCC_PAIR)
    assert len(failures) == 1, failures
    assert failures[0].startswith(f"met1 of {first} is ") and failures[0].endswith("1.50 % apart, more than 1 %")


@pytest.mark.parametrize("net, other", [("da", "db"), ("gb", "ga")])
def test_extra_via_fails(net, other, tmp_path):
    path = written(NCC_PAIR, tmp_path)
    before = wiring.measure(path).nets[net].cuts["via"]
    add_via(path, net)
    failures = wiring.check_cell(path, NCC_PAIR)
    first, second = sorted((net, other))
    counts = {net: before + 1, other: before}
    assert failures == [f"{first} has {counts[first]} via cuts and {second} has {counts[second]}, "
                        "where the counts should agree"]


def test_unlabelled_net_fails(tmp_path):
    path = written(NCC_PAIR, tmp_path)

    edit_gds(path, drop_label("gb"))
    failures = wiring.check_cell(path, NCC_PAIR)
    assert "net gb has no label on met1 or met2 in ncc_pair_demo.gds" in failures
    assert any(failure.endswith("is on a net with no label on met1 or met2") for failure in failures), failures


def test_shorted_pair_fails(tmp_path):
    path = written(NCC_PAIR, tmp_path)
    centres = sorted(net_shapes(path, name, "met2").bbox().center().y for name in ("ga", "gb"))
    x = net_shapes(path, "ga", "met2").bbox().right - 100
    edit_gds(path, lambda layout, top: top.shapes(layout.layer(*sky130.LAYERS["met2"])).insert(
        kdb.Box(x, centres[0], x + 50, centres[1])))
    failures = wiring.check_cell(path, NCC_PAIR)

    # The strip also crosses the vss shield between the two tracks
    assert "the labels ga, gb, vss are on one net" in failures
    assert "net ga has no label on met1 or met2 in ncc_pair_demo.gds" in failures


def test_wrong_top_cell_fails(tmp_path):
    path = written(NCC_PAIR, tmp_path).rename(tmp_path / "other.gds")
    other = RingedRow(name="other", primitive=NCC_PAIR.primitive, nets=NCC_PAIR.nets, ring_kind="ptap",
                      ring_net="vss", ports=NCC_PAIR.ports)
    assert wiring.check_cell(path, other) == ["the top cell of other.gds is ncc_pair_demo, where other is expected"]


def test_no_pairs_fails(tmp_path):
    assert wiring.check_cell(written(PMIRROR, tmp_path), PMIRROR) == ["CurrentMirror has no port pairs to compare"]


def test_missing_file_fails(tmp_path):
    path = tmp_path / "gds" / "ncc_pair_demo.gds"
    assert wiring.check_cell(path, NCC_PAIR) == [f"GDS file {path} does not exist"]


def test_text_file_fails(tmp_path):
    # Copy the text under a .gds name here, since the repository ignores *.gds files
    path = tmp_path / "ncc_pair_demo.gds"
    path.write_bytes((CASES / "not_gds.txt").read_bytes())
    assert wiring.check_cell(path, NCC_PAIR) == [
        f"{path} is not a GDS file, since it does not begin with a GDS header record"]


def test_command_line(tmp_path, capsys):
    for cell in CELLS:
        cell.write(tmp_path)
    assert wiring.main(["wiring", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "ncc_pair_demo: pairs ga/gb, da/db, pass" in lines
    paired = sum(bool(wiring.pairs_of(cell)) for cell in CELLS)
    assert lines[-1] == f"wiring pass, {paired} cells checked, 0 failed"


def test_command_line_fails_on_missing_files(tmp_path, capsys):
    assert wiring.main(["wiring", str(tmp_path)]) == 1
    paired = sum(bool(wiring.pairs_of(cell)) for cell in CELLS)
    assert capsys.readouterr().out.splitlines()[-1] == f"wiring FAIL, {paired} cells checked, {paired} failed"
