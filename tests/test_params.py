"""Parameter check tests"""

import re

import numpy
import pytest

from southtile.primitives.guard_ring import GuardRing
from southtile.primitives.mos import CurrentMirror, DiffPair, Dummies, Mosfet
from southtile.tech import sky130
from southtile.tech.sky130 import Bin

ROWS = (Mosfet, Dummies, DiffPair, CurrentMirror)
DEVICE = "nfet_01v8_lvt"


def build(primitive, **changes):
    return primitive(**{"device": DEVICE, "w": 1.0, "l": 0.5, **changes})


def message(name, value, rule):
    return re.escape(f"{name} = {value!r}: rule '{rule}'")


def ring(**changes):
    return GuardRing(**{"kind": "ptap", "box": (0, 0, 1.0, 1.0), **changes})


@pytest.mark.parametrize("primitive", ROWS)
@pytest.mark.parametrize("name, value, rule", [
    ("w", 0.415, "minimum"),
    ("l", 0.345, "minimum"),
    ("w", float("nan"), "finite"),
    ("w", float("inf"), "finite"),
    ("w", -float("inf"), "finite"),
    ("w", 0.4213, "grid"),
])
def test_size_rejected(primitive, name, value, rule):
    with pytest.raises(ValueError, match=message(name, value, rule)):
        build(primitive, **{name: value})


@pytest.mark.parametrize("primitive", ROWS)
@pytest.mark.parametrize("name, value, expected", [("w", 0.42, 420), ("l", 0.35, 350), ("w", 0.425, 425)])
def test_size_accepted(primitive, name, value, expected):
    assert getattr(build(primitive, **{name: value}), f"{name}_nm") == expected


@pytest.mark.parametrize("primitive, name", [
    (Mosfet, "fingers"), (DiffPair, "fingers"), (Dummies, "count"), (DiffPair, "dummies"), (CurrentMirror, "dummies"),
])
@pytest.mark.parametrize("value, rule", [(True, "integer"), (0, "minimum"), (-1, "minimum"), (1.0, "integer")])
def test_count_rejected(primitive, name, value, rule):
    with pytest.raises(ValueError, match=message(name, value, rule)):
        build(primitive, **{name: value})


@pytest.mark.parametrize("primitive", ROWS)
@pytest.mark.parametrize("device", ["nfet_01v8", "nokit_fet"])
def test_unknown_device(primitive, device):
    with pytest.raises(ValueError, match=message("device", device, "device")):
        build(primitive, device=device)


@pytest.mark.parametrize("primitive, arguments", [
    *((row, {"device": DEVICE, "w": 1.0, "l": 0.5}) for row in ROWS),
    (GuardRing, {"kind": "ptap", "box": (0, 0, 1.0, 1.0)}),
], ids=[*(row.__name__ for row in ROWS), "GuardRing"])
def test_unknown_kit(primitive, arguments):
    with pytest.raises(ValueError, match=message("kit", "nokit", "kit")):
        primitive(**arguments, kit="nokit")


def test_unknown_pattern():
    with pytest.raises(ValueError, match=message("pattern", "spiral", "pattern")):
        build(DiffPair, pattern="spiral")


@pytest.mark.parametrize("pattern, fingers", [
    ("common_centroid", 2), ("common_centroid", 6), ("interdigitated", 3), ("interdigitated", 5),
])
def test_pattern_fingers_rejected(pattern, fingers):
    with pytest.raises(ValueError, match=message("fingers", fingers, "pattern")):
        build(DiffPair, pattern=pattern, fingers=fingers)


@pytest.mark.parametrize("pattern, fingers", [("common_centroid", 4), ("common_centroid", 8), ("interdigitated", 2)])
def test_pattern_fingers_accepted(pattern, fingers):
    assert build(DiffPair, pattern=pattern, fingers=fingers).fingers == fingers


@pytest.mark.parametrize("ratios, rule", [
    ((1, 0), "ratio"), ((1, -2), "ratio"), ((1, 1.5), "ratio"), ((1, True), "ratio"),
    ([1, 2], "ratios"), ((1,), "ratios"), ((1, numpy.float64(2.0)), "ratio"),
])
def test_mirror_ratios_rejected(ratios, rule):
    with pytest.raises(ValueError, match=message("ratios", ratios, rule)):
        build(CurrentMirror, ratios=ratios)


def test_mirror_ratios_accepted():
    assert build(CurrentMirror, ratios=(1, 2, 3)).ports() == ("ref", "out1", "out2", "s", "b")


def test_ring_unknown_kind():
    with pytest.raises(ValueError, match=message("kind", "ptub", "kind")):
        ring(kind="ptub")


@pytest.mark.parametrize("box, name, value, rule", [
    ((float("nan"), 0, 1.0, 1.0), "x0", float("nan"), "finite"),
    ((0, 0, 1.0013, 1.0), "x1", 1.0013, "grid"),
    ((0, 0, 0.405, 1.0), "box", (0, 0, 0.405, 1.0), "box"),
    ((0, 0, 1.0, 0.2), "box", (0, 0, 1.0, 0.2), "box"),
    ([0, 0, 1.0, 1.0], "box", [0, 0, 1.0, 1.0], "box"),
])
def test_ring_box_rejected(box, name, value, rule):
    with pytest.raises(ValueError, match=message(name, value, rule)):
        ring(box=box)


@pytest.mark.parametrize("kind, implant", [("ptap", "psdm"), ("ntap", "nsdm")])
@pytest.mark.parametrize("box", [(0, 0, 0.625, 0.63), (0, 0, 0.63, 0.625), (0, 0, 0.41, 0.41)])
def test_ring_below_implant_minimum_rejected(kind, implant, box):
    with pytest.raises(ValueError, match=message("box", box, f"{implant}.1")):
        ring(kind=kind, box=box)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_smallest_box_accepted(kind):
    assert ring(kind=kind, box=(0, 0, 0.63, 0.63)).name == f"guardring_{kind}_0p63x0p63"


@pytest.mark.parametrize("primitive", ROWS)
@pytest.mark.parametrize("name, value, rule", [
    ("l", float("nan"), "finite"),
    ("l", float("inf"), "finite"),
    ("l", -float("inf"), "finite"),
    ("l", 0.3513, "grid"),
    ("w", "1.0", "number"),
    ("w", None, "number"),
    ("w", True, "number"),
    ("l", "0.5", "number"),
    ("l", None, "number"),
    ("l", True, "number"),
])
def test_size_garbled(primitive, name, value, rule):
    with pytest.raises(ValueError, match=message(name, value, rule)):
        build(primitive, **{name: value})


@pytest.mark.parametrize("index, name", list(enumerate(("x0", "y0", "x1", "y1"))))
@pytest.mark.parametrize("value, rule", [
    (float("nan"), "finite"), (float("inf"), "finite"), (-float("inf"), "finite"), (0.0013, "grid"),
    ("0", "number"), (None, "number"), (True, "number"),
])
def test_ring_coordinate_rejected(index, name, value, rule):
    box = [-1.0, -1.0, 1.0, 1.0]
    box[index] = value
    with pytest.raises(ValueError, match=message(name, value, rule)):
        ring(box=tuple(box))


@pytest.mark.parametrize("pattern, fingers, rule", [("common_centroid", 3, "pattern"), ("interdigitated", 1, "minimum")])
def test_pair_one_finger_below_pattern_minimum(pattern, fingers, rule):
    with pytest.raises(ValueError, match=message("fingers", fingers, rule)):
        build(DiffPair, pattern=pattern, fingers=fingers)


@pytest.mark.parametrize("primitive", ROWS)
@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("name, value", [("w", 100.005), ("l", 100.005)])
def test_size_beyond_model_rejected(primitive, device, name, value):
    model = f"sky130_fd_pr__{device}"
    with pytest.raises(ValueError, match=message(name, value, "model") + f".*{model}.* from 0.*to 100 um"):
        build(primitive, device=device, **{name: value})


@pytest.mark.parametrize("primitive", ROWS)
@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("name, value", [("w", 100.0), ("l", 100.0)])
def test_size_at_model_edge_accepted(primitive, device, name, value):
    assert getattr(build(primitive, device=device, **{name: value}), f"{name}_nm") == round(value * 1000)


@pytest.mark.parametrize("kind", ["int64", "int32", "uint8"])
def test_mirror_numpy_ratios_accepted(kind):
    ratios = (numpy.dtype(kind).type(1), numpy.dtype(kind).type(3))
    mirror = build(CurrentMirror, ratios=ratios)
    assert mirror.ratios == (1, 3)
    assert mirror.name == build(CurrentMirror, ratios=(1, 3)).name


@pytest.mark.parametrize("primitive, name", [(Mosfet, "fingers"), (DiffPair, "fingers"), (Dummies, "count")])
def test_numpy_counts_accepted(primitive, name):
    assert getattr(build(primitive, **{name: numpy.int64(4)}), name) == 4


NARROW = Bin(l_min=350, l_max=1000, w_min=420, w_max=1000)
WIDE = Bin(l_min=1000, l_max=2000, w_min=1000, w_max=5000)


@pytest.mark.parametrize("bins", [[NARROW, WIDE], [WIDE, NARROW]], ids=["narrow first", "wide first"])
@pytest.mark.parametrize("w, l, rule_on", [
    (5.0, 2.0, None), (0.42, 0.35, None), (5.005, 2.0, "w"), (1.0, 2.005, "l"), (3.0, 0.5, "w, l"),
])
def test_model_bins_bound_the_size(monkeypatch, bins, w, l, rule_on):
    monkeypatch.setattr(sky130, "model_bins", lambda device: {"tt": bins})
    if rule_on is None:
        assert build(Mosfet, w=w, l=l).w_nm == round(w * 1000)
        return
    expected = {"w": f"w = {w!r}", "l": f"l = {l!r}", "w, l": f"w = {w!r}, l = {l!r}"}[rule_on]
    with pytest.raises(ValueError, match=re.escape(f"{expected}: rule 'model'")):
        build(Mosfet, w=w, l=l)
