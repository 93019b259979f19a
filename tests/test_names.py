"""Cell name tests"""

import pytest

from southtile.primitives.guard_ring import GuardRing
from southtile.primitives.mos import CurrentMirror, DiffPair, Dummies, Mosfet
from southtile.primitives.resistor import ResistorString

BASE = {"device": "nfet_01v8_lvt", "w": 1.0, "l": 0.5}

# each primitive with a change of every field that alters its views
CHANGES = [
    (Mosfet, {"fingers": 2}, [("device", "pfet_01v8_lvt"), ("w", 1.005), ("l", 0.505), ("fingers", 3)]),
    (Dummies, {"count": 2}, [("device", "pfet_01v8_lvt"), ("w", 1.005), ("l", 0.505), ("count", 3)]),
    (DiffPair, {"fingers": 4, "pattern": "common_centroid", "dummies": 1},
     [("device", "pfet_01v8_lvt"), ("w", 1.005), ("l", 0.505), ("fingers", 8),
      ("pattern", "interdigitated"), ("dummies", 3)]),
    (CurrentMirror, {"ratios": (1, 2), "dummies": 1},
     [("device", "pfet_01v8_lvt"), ("w", 1.005), ("l", 0.505), ("ratios", (2, 1)), ("ratios", (1, 2, 1)),
      ("dummies", 3)]),
]


def cases():
    for primitive, extra, changes in CHANGES:
        for field, value in changes:
            yield pytest.param(primitive, extra, field, value, id=f"{primitive.__name__}-{field}-{value}")


@pytest.mark.parametrize("primitive, extra, field, value", list(cases()))
def test_one_field_changes_the_name(primitive, extra, field, value):
    first = primitive(**BASE, **extra)
    second = primitive(**{**BASE, **extra, field: value})
    print(f"{first.name} against {second.name}")
    assert first.spice().replace(first.name, "") != second.spice().replace(second.name, "")
    assert first.name != second.name


@pytest.mark.parametrize("first, second", [
    (DiffPair("nfet_01v8_lvt", w=1, l=0.5), DiffPair("nfet_01v8_lvt", w=1.0, l=0.50)),
    (CurrentMirror("nfet_01v8_lvt", w=2, l=1, ratios=(1, 2)), CurrentMirror("nfet_01v8_lvt", w=2.0, l=1.0, ratios=(1, 2))),
])
def test_equal_names_have_equal_views(first, second):
    assert first.name == second.name
    assert first.spice() == second.spice()
    assert first.lef() == second.lef()


@pytest.mark.parametrize("field, value", [("kind", "ntap"), ("box", (0, 0, 2.0, 1.5)), ("box", (0, 0, 1.5, 2.0))])
def test_ring_fields_change_the_name(field, value):
    first = GuardRing("ptap", (0, 0, 1.5, 1.5))
    second = GuardRing(**{"kind": "ptap", "box": (0, 0, 1.5, 1.5), field: value})
    assert first.name != second.name


@pytest.mark.parametrize("field, value", [("width", 2.85), ("length", 1.665), ("units", 6), ("group", 2),
                                          ("taps", (1,)), ("taps", (2,)), ("dummies", 2)])
def test_string_fields_change_the_name(field, value):
    base = {"width": 1.41, "length": 1.66, "units": 4}
    first = ResistorString(**base)
    second = ResistorString(**{**base, field: value})
    print(f"{first.name} against {second.name}")
    assert first.name != second.name
    assert first.spice().replace(first.name, "") != second.spice().replace(second.name, "")


def test_string_taps_one_and_two_differ_from_tap_twelve():
    assert ResistorString(1.41, 1.66, units=13, taps=(1, 2)).name != ResistorString(1.41, 1.66, units=13, taps=(12,)).name
