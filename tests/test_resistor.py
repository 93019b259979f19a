"""Resistor string primitive"""

import math

import klayout.db as kdb
import numpy
import pytest

from gds_edits import contact_stack
from southtile.cells.compose import RingedString
from southtile.checks.patterns import flat_region
from southtile.primitives.resistor import ResistorString
from southtile.tech import sky130

HEAD = 2080


def bad(match, *args, **kwargs):
    with pytest.raises(ValueError, match=match):
        ResistorString(*args, **kwargs)


# refused sizes and counts

@pytest.mark.parametrize("width", [1.0, 0.36, 1.405, 1.415, 5.74])
def test_width_outside_kit_set(width):
    bad(rf"width = {width}: rule 'width': res_xhigh_po comes in the widths 0.35, 0.69, 1.41, 2.85, 5.73 um",
        width, 1.66, units=8)


def test_length_just_under_kit_minimum():
    bad(r"length = 0.505: rule 'minimum': the kit's shortest sky130_fd_pr__res_xhigh_po_0p35 is 0.51 um",
        0.35, 0.505, units=1)


def test_length_at_kit_minimum():
    assert ResistorString(0.35, 0.51, units=1).length_nm == 510


@pytest.mark.parametrize("name, args, rule", [
    ("width", (math.nan, 1.66), "finite"),
    ("width", (math.inf, 1.66), "finite"),
    ("length", (1.41, math.nan), "finite"),
    ("length", (1.41, math.inf), "finite"),
    ("length", (1.41, 1.662), "grid"),
    ("width", (1.4105, 1.66), "grid"),
    ("length", (1.41, "1.66"), "number"),
    ("width", (True, 1.66), "number"),
    ("length", (1.41, None), "number"),
])
def test_size_rules(name, args, rule):
    bad(rf"{name} = .*: rule '{rule}'", *args, units=8)


@pytest.mark.parametrize("units, rule", [(0, "minimum"), (-1, "minimum"), (True, "integer"), (False, "integer"),
                                         (2.0, "integer"), ("8", "integer"), (None, "integer")])
def test_unit_count_rules(units, rule):
    bad(rf"units = .*: rule '{rule}'", 1.41, 1.66, units=units)


def test_numpy_unit_count_accepted():
    string = ResistorString(1.41, 1.66, units=numpy.int64(8), group=numpy.int32(2))
    assert (type(string.units), string.units, type(string.group), string.group) == (int, 8, int, 2)


@pytest.mark.parametrize("group", [3, 5, 16])
def test_group_that_does_not_divide(group):
    bad(rf"group = {group}: rule 'divides': the group must divide the 8 units", 1.41, 1.66, units=8, group=group)


@pytest.mark.parametrize("group, rule", [(0, "minimum"), (True, "integer")])
def test_group_rules(group, rule):
    bad(rf"group = .*: rule '{rule}'", 1.41, 1.66, units=8, group=group)


@pytest.mark.parametrize("taps, groups", [((0,), 8), ((8,), 8), ((4,), 4), ((-1,), 8)])
def test_tap_outside_string(taps, groups):
    units = 8
    group = units // groups
    rule = "minimum" if taps[0] < 0 else "inside"
    bad(rf"tap = {taps[0]}: rule '{rule}'", 1.41, 1.66, units=units, group=group, taps=taps)


def test_tap_just_inside_string():
    assert ResistorString(1.41, 1.66, units=8, taps=(1, 7)).ports() == ("a", "b", "tap1", "tap7", "body")


@pytest.mark.parametrize("taps, rule", [((3, 3), "order"), ((5, 3), "order"), ([3], "taps"), ((True,), "integer"),
                                        ((2.0,), "integer")])
def test_tap_rules(taps, rule):
    bad(rf"rule '{rule}'", 1.41, 1.66, units=8, taps=taps)


def test_dummies_rules():
    bad(r"dummies = -1: rule 'minimum'", 1.41, 1.66, units=8, dummies=-1)
    bad(r"dummies = True: rule 'integer'", 1.41, 1.66, units=8, dummies=True)


def test_wrong_kit():
    bad(r"kit = 'nokit': rule 'kit'", 1.41, 1.66, units=8, kit="nokit")


# netlist

def devices(string):
    return [line.split() for line in string.spice().splitlines() if line.startswith("XR")]


def test_series_string_netlist():
    string = ResistorString(1.41, 1.66, units=3)
    assert [words[1:4] for words in devices(string)] == [
        ["body", "body", "body"], ["a", "n1", "body"], ["n1", "n2", "body"], ["n2", "b", "body"],
        ["body", "body", "body"]]
    assert {words[4] for words in devices(string)} == {"sky130_fd_pr__res_xhigh_po_1p41"}
    assert {words[5] for words in devices(string)} == {"l=1.66"}
    assert " m=" not in string.spice()


def test_parallel_groups_netlist():
    string = ResistorString(0.69, 2.0, units=4, group=2, taps=(1,), dummies=2)
    assert [words[1:3] for words in devices(string)] == [
        ["body", "body"], ["body", "body"], ["a", "tap1"], ["a", "tap1"], ["tap1", "b"], ["tap1", "b"],
        ["body", "body"], ["body", "body"]]


def test_no_dummies():
    assert len(devices(ResistorString(1.41, 1.66, units=2, dummies=0))) == 2


# layout

def boxes(drawing, layer):
    return [box for name, box in drawing.shapes if name == layer]


@pytest.mark.parametrize("string", [ResistorString(1.41, 1.66, units=8), ResistorString(0.35, 0.51, units=1),
                                    ResistorString(5.73, 3.0, units=4, group=2, dummies=2)])
def test_units_drawn_with_marker_and_heads(string):
    print(f"drawing {string.name}", flush=True)
    drawing = string.layout().drawing
    count = string.units + 2 * string.dummies
    markers = boxes(drawing, "polyres")
    assert len(markers) == count
    assert {(box.width, box.height) for box in markers} == {(string.width_nm, string.length_nm)}

    # one poly stripe a unit, with a head at each end
    poly = boxes(drawing, "poly")
    assert {(box.width, box.height) for box in poly} == {(string.width_nm, string.length_nm + 2 * HEAD)}

    # slots of 0.19 by 2 um on both heads of every unit
    slots = boxes(drawing, "licon")
    assert {(box.width, box.height) for box in slots} == {(190, 2000)}
    per_head = (string.width_nm - 160 + 520) // 710
    assert len(slots) == 2 * count * per_head


def test_implants_cover_every_unit():
    drawing = ResistorString(1.41, 1.66, units=8).layout().drawing
    poly = drawing.bbox(("poly",))
    for layer, enclosure in (("urpm", 200), ("npc", 95), ("psdm", 110)):
        (box,) = boxes(drawing, layer)
        assert (box.x0, box.y0, box.x1, box.y1) == (poly.x0 - enclosure, poly.y0 - enclosure,
                                                    poly.x1 + enclosure, poly.y1 + enclosure), layer


def test_urpm_grown_to_kit_width():
    drawing = ResistorString(0.35, 0.51, units=1, dummies=0).layout().drawing
    (box,) = boxes(drawing, "urpm")
    assert box.width == 1270


def connected_heads(path):
    """Labelled nets of the met1 heads, each as the sorted list of head x centres in nm."""
    layout = kdb.Layout()
    layout.read(str(path))
    (top,) = layout.top_cells()

    heads = flat_region(layout, top, "poly") - flat_region(layout, top, "polyres")
    extractor, layers = contact_stack(layout, top, "head", heads)
    nets = {}
    index = layout.find_layer(sky130.LAYERS["met1"][0], sky130.LABEL_PURPOSE)
    for text in kdb.Texts(top.begin_shapes_rec(index)).each():
        net = extractor.probe_net(layers["met1"], text.position())
        assert net is not None, f"label {text.string} lies on no met1"
        pieces = extractor.shapes_of_net(net, layers["head"], True)
        nets[text.string] = sorted(piece.bbox().center().x for piece in pieces.each())
    return nets


def test_string_folds_between_groups(tmp_path):
    cell = RingedString("fold", ResistorString(1.41, 1.66, units=4, group=2, taps=(1,)),
                        (("a", "a"), ("b", "b"), ("tap1", "t")), "vss")
    print("writing the folded string", flush=True)
    cell.write(tmp_path)
    nets = connected_heads(tmp_path / "gds" / "fold.gds")
    pitch = 1410 + 480
    centre = [1410 // 2 + (index + 1) * pitch for index in range(4)]
    offset = nets["a"][0] - centre[0]
    shifted = {net: [x - offset for x in xs] for net, xs in nets.items()}

    # a at the bottom of units 1 and 2, tap1 across the top of all four, b at the bottom of units 3 and 4
    assert shifted["a"] == centre[:2]
    assert shifted["t"] == centre
    assert shifted["b"] == centre[2:]
    assert len(shifted["vss"]) == 4


def test_primitive_writes_gds_and_lef(tmp_path):
    string = ResistorString(1.41, 1.66, units=4, taps=(2,))
    path = tmp_path / "string.gds"
    print(f"writing {string.name}", flush=True)
    string.write_gds(path)
    layout = kdb.Layout()
    layout.read(str(path))
    assert [top.name for top in layout.top_cells()] == [string.name]
    lef = string.lef()
    assert lef.splitlines()[0] == "# generated by southtile.primitives"
    for pin in ("a", "b", "tap2"):
        assert f"  PIN {pin}\n" in lef
    assert "  PIN body\n" not in lef
    assert "    LAYER li1 ;" in lef.split("  OBS")[1]
