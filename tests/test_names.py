"""Cell name tests"""

import dataclasses
import re

import pytest

from southtile.cells.capacitors import CapBank, CouplingCap
from southtile.cells.compose import ArrayCell, RingCell, RingedRow, RingedString
from southtile.cells.demo import NCC_PAIR
from southtile.cells.gallery import GALLERY
from southtile.cells.ota import Ota
from southtile.primitives import params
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


# cell names

def gallery(name):
    return next(cell for cell in GALLERY if cell.name == name)


# each cell class, a cell of it and the longest name it takes, less what it adds to name its parts
MOST = 240
CELLS = [
    (RingedRow, NCC_PAIR, MOST),
    (RingedString, gallery("gallery_string_20k"), MOST),
    (ArrayCell, gallery("gallery_mim_4_4"), MOST),
    (RingCell, gallery("gallery_ring_ptap_smallest"), MOST),
    (CapBank, gallery("gallery_cap_bank"), MOST - len("_switches_p")),
    (CouplingCap, gallery("gallery_coupling_16p"), MOST),
    (Ota, Ota(), MOST - len("_cmfb_reference_load")),
]


def renamed(cell, name):
    return dataclasses.replace(cell, name=name)


def cell_cases(values):
    for kind, cell, most in CELLS:
        for value in values(most):
            label = f"{len(value)} characters" if isinstance(value, str) and len(value) > 20 else repr(value)
            yield pytest.param(cell, value, id=f"{kind.__name__}-{label}")


@pytest.mark.parametrize("cell, name", list(cell_cases(lambda most: ["cell", "Bank_2_p", "a" * most])))
def test_cell_takes_a_plain_name(cell, name):
    assert renamed(cell, name).name == name


BAD_NAMES = ["a b", "bank.p", "2bank", "_bank", "", "bank-p", "bank\n", 42, None, b"bank", ("bank",)]


@pytest.mark.parametrize("cell, name", list(cell_cases(lambda most: BAD_NAMES + ["a" * (most + 1), "a" * 10000])))
def test_cell_refuses_a_name(cell, name):
    with pytest.raises(ValueError, match=re.escape(f"name = {name!r}: rule 'name': ")):
        renamed(cell, name)


def test_cell_names_share_one_bound():
    assert params.CELL_NAME.most == MOST
    assert max(len(cell.name) for cell in GALLERY) <= params.CELL_NAME.most


def test_cell_takes_its_primitive_name():
    # the longest primitive names, such as a MiM array's, run past 40 characters
    bank = gallery("gallery_cap_bank")
    print(f"{bank.array().name}: {len(bank.array().name)} characters", flush=True)
    assert renamed(gallery("gallery_mim_4_4"), bank.array().name).name == bank.array().name


@pytest.mark.parametrize("name", ["ota", "a" * (MOST - len("_cmfb_reference_load"))])
def test_ota_blocks_take_the_longest_name(name):
    # every block of the OTA carries the OTA's name and its label
    print(f"drawing the OTA as {name}", flush=True)
    assert Ota(name).layout().bbox()


def test_bank_switch_rings_take_the_longest_name():
    bank = renamed(gallery("gallery_cap_bank"), "b" * (MOST - len("_switches_p")))
    assert [len(bank.ringed_switches(suffix).name) for suffix in bank.suffixes] == [MOST, MOST]


def test_name_rule_gives_its_reason():
    with pytest.raises(ValueError, match="240 characters at most, 229 here, as the cell adds up to 11 .* 255 bytes"):
        renamed(gallery("gallery_cap_bank"), "b" * 230)
