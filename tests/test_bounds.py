"""Count bounds of the primitives"""

import re
import reprlib

import pytest

from southtile.cells.capacitors import SWITCH, CapBank, CouplingCap
from southtile.cells.gallery import SIX_BIT_UNIT
from southtile.primitives import params
from southtile.primitives.guard_ring import GuardRing
from southtile.primitives.mim import MimArray
from southtile.primitives.mos import CurrentMirror, DiffPair, Dummies, Mosfet, Switches
from southtile.primitives.resistor import ResistorString

DEVICE = "nfet_01v8_lvt"


def row(primitive, **changes):
    return primitive(**{"device": DEVICE, "w": 0.42, "l": 0.35, **changes})


def string(**changes):
    return ResistorString(**{"width": 0.35, "length": 0.51, "units": 8, **changes})


def mim(**changes):
    return MimArray(**{"width": 2.0, "length": 2.0, "groups": (4, 4), **changes})


def bank(**changes):
    return CapBank(**{"name": "bank", "fixed": 6.2157e-13, "unit": 4.3155e-14, **changes})


def past_bound(name, value, bound):
    return re.escape(f"{name} = {value!r}: rule 'maximum': {name} must be {bound.most} or less, as {bound.reason}")


def build_views(primitive, folder):
    """Write the three views and return the SPICE device count."""
    primitive.write_gds(folder / "cell.gds")
    assert (folder / "cell.gds").stat().st_size > 0
    assert f"MACRO {primitive.name}" in primitive.lef()
    return sum(1 for line in primitive.spice().splitlines() if line.startswith("X"))


ROW_COUNTS = [
    (Mosfet, "fingers", params.ROW_FINGERS, {}),
    (Dummies, "count", params.ROW_FINGERS, {}),
    (DiffPair, "fingers", params.PAIR_FINGERS, {"pattern": "common_centroid"}),
    (DiffPair, "dummies", params.END_DUMMIES, {}),
    (CurrentMirror, "dummies", params.END_DUMMIES, {}),
]
ROW_IDS = [f"{primitive.__name__}.{name}" for primitive, name, _, _ in ROW_COUNTS]

STRING_COUNTS = [
    ("units", params.STRING_UNITS, {}),
    ("group", params.STRING_GROUP, {"units": params.STRING_UNITS.most}),
    ("dummies", params.END_DUMMIES, {}),
]


# rows

@pytest.mark.parametrize("primitive, name, bound, extra", ROW_COUNTS, ids=ROW_IDS)
def test_row_count_at_bound_builds(tmp_path, primitive, name, bound, extra):
    print(f"building {primitive.__name__} with {name} = {bound.most}")
    device = row(primitive, **extra, **{name: bound.most})
    assert getattr(device, name) == bound.most
    assert build_views(device, tmp_path) >= bound.most


@pytest.mark.parametrize("primitive, name, bound, extra", ROW_COUNTS, ids=ROW_IDS)
@pytest.mark.parametrize("past", [1, 10 ** 7])
def test_row_count_past_bound_fails(primitive, name, bound, extra, past):
    value = bound.most + past
    with pytest.raises(ValueError, match=past_bound(name, value, bound)):
        row(primitive, **extra, **{name: value})


def test_pair_bound_fills_a_row():
    assert 2 * params.PAIR_FINGERS.most == params.ROW_FINGERS.most


# mirror ratios

def test_mirror_ratio_at_bound_builds(tmp_path):
    most = params.MIRROR_RATIO.most
    mirror = row(CurrentMirror, ratios=(most, most))
    assert build_views(mirror, tmp_path) == 4 * most + 2 * mirror.dummies


@pytest.mark.parametrize("ratios", [(1, 65), (65, 1), (1, 2, 10 ** 7)])
def test_mirror_ratio_past_bound_fails(ratios):
    bound = params.MIRROR_RATIO
    with pytest.raises(ValueError, match=re.escape(f"ratios = {ratios!r}: rule 'maximum': each ratio must be "
                                                   f"{bound.most} or less, as {bound.reason}")):
        row(CurrentMirror, ratios=ratios)


def test_mirror_outputs_at_bound_builds(tmp_path):
    mirror = row(CurrentMirror, ratios=(1,) * (params.MIRROR_OUTPUTS.most + 1))
    assert mirror.ports()[-3] == f"out{params.MIRROR_OUTPUTS.most}"
    assert build_views(mirror, tmp_path) == 2 * (params.MIRROR_OUTPUTS.most + 1) + 2


@pytest.mark.parametrize("entries", [params.MIRROR_OUTPUTS.most + 2, 10 ** 6])
def test_mirror_outputs_past_bound_fails(entries):
    print(f"refusing a mirror of {entries} ratios")
    with pytest.raises(ValueError, match=r"rule 'maximum': a mirror has 16 outputs or less") as error:
        row(CurrentMirror, ratios=(1,) * entries)
    assert len(str(error.value)) < 300


@pytest.mark.parametrize("ratios", [(64, 64, 32), (32, 64, 64)])
def test_mirror_units_at_row_bound_build(tmp_path, ratios):
    assert sum(ratios) == params.MIRROR_UNITS.most
    assert build_views(row(CurrentMirror, ratios=ratios), tmp_path) == 2 * sum(ratios) + 2


@pytest.mark.parametrize("ratios", [(64, 64, 33), (33, 64, 64)])
def test_mirror_units_past_row_bound_fail(ratios):
    with pytest.raises(ValueError, match=re.escape(f"ratios = {ratios!r}: rule 'row': the ratios add up to 161 "
                                                   "units, where a row holds 160 or less")):
        row(CurrentMirror, ratios=ratios)


# resistor strings

@pytest.mark.parametrize("name, bound, extra", STRING_COUNTS, ids=[name for name, _, _ in STRING_COUNTS])
def test_string_count_at_bound_builds(tmp_path, name, bound, extra):
    print(f"building a resistor string with {name} = {bound.most}")
    resistor = string(**extra, **{name: bound.most})
    assert getattr(resistor, name) == bound.most
    assert build_views(resistor, tmp_path) >= resistor.units


@pytest.mark.parametrize("name, bound, extra", STRING_COUNTS, ids=[name for name, _, _ in STRING_COUNTS])
@pytest.mark.parametrize("past", [1, 10 ** 7])
def test_string_count_past_bound_fails(name, bound, extra, past):
    value = bound.most + past
    with pytest.raises(ValueError, match=past_bound(name, value, bound)):
        string(**extra, **{name: value})


def test_string_tap_at_bound_builds(tmp_path):
    most = params.STRING_TAP.most
    resistor = string(units=params.STRING_UNITS.most, taps=(most,))
    assert resistor.ports()[2] == f"tap{most}"
    assert build_views(resistor, tmp_path) == params.STRING_UNITS.most + 2 * resistor.dummies


@pytest.mark.parametrize("past", [1, 10 ** 7])
def test_string_tap_past_bound_fails(past):
    value = params.STRING_TAP.most + past
    with pytest.raises(ValueError, match=past_bound("tap", value, params.STRING_TAP)):
        string(units=params.STRING_UNITS.most, taps=(value,))


# MiM arrays, banks and coupling capacitors

def build_cell(cell, folder):
    """Write a cell's three views and return its SPICE text."""
    cell.write(folder)
    assert (folder / "gds" / f"{cell.name}.gds").stat().st_size > 0
    assert f"MACRO {cell.name}" in (folder / "lef" / f"{cell.name}.lef").read_text()
    return (folder / "spice" / f"{cell.name}.spice").read_text()


def test_mim_units_at_bound_build(tmp_path):
    half = params.MIM_UNITS.most // 2
    print(f"building a MiM array of {2 * half} units", flush=True)
    assert build_views(mim(groups=(half, half)), tmp_path) >= params.MIM_UNITS.most


@pytest.mark.parametrize("past", [1, 10 ** 7])
def test_mim_units_past_bound_fail(past):
    bound = params.MIM_UNITS
    groups = (bound.most // 2, bound.most // 2 + past)
    with pytest.raises(ValueError, match=re.escape(f"groups = {groups!r}: rule 'maximum': the groups add up to "
                                                   f"{sum(groups)} units, where an array holds {bound.most} or "
                                                   f"less, as {bound.reason}")):
        mim(groups=groups)


def test_mim_groups_at_bound_build(tmp_path):
    groups = (2,) * params.MIM_GROUPS.most
    print(f"building a MiM array of {len(groups)} groups", flush=True)
    primitive = mim(groups=groups)
    assert primitive.ports()[-2] == f"bottom{params.MIM_GROUPS.most}"
    assert build_views(primitive, tmp_path) >= sum(groups)


@pytest.mark.parametrize("entries", [params.MIM_GROUPS.most + 1, 10 ** 6])
def test_mim_groups_past_bound_fail(entries):
    bound = params.MIM_GROUPS
    groups = (2,) * entries
    print(f"refusing a MiM array of {entries} groups", flush=True)
    with pytest.raises(ValueError, match=re.escape(f"groups = {reprlib.repr(groups)}: rule 'maximum': an array has "
                                                   f"{bound.most} groups or less, as {bound.reason}")) as error:
        mim(groups=groups)
    assert len(str(error.value)) < 300


def test_mim_dummy_rings_at_bound_build(tmp_path):
    primitive = mim(dummies=params.MIM_DUMMY_RINGS.most)
    rows, columns = primitive.grid()
    ring = params.MIM_DUMMY_RINGS.most
    assert build_views(primitive, tmp_path) == (rows + 2 * ring) * (columns + 2 * ring)


@pytest.mark.parametrize("past", [1, 10 ** 7])
def test_mim_dummy_rings_past_bound_fail(past):
    value = params.MIM_DUMMY_RINGS.most + past
    with pytest.raises(ValueError, match=past_bound("dummies", value, params.MIM_DUMMY_RINGS)):
        mim(dummies=value)


def test_bank_bits_at_bound_build(tmp_path):
    most = params.BANK_BITS.most
    print(f"building a trim bank of {most} bits", flush=True)
    cell = bank(bits=most, unit=SIX_BIT_UNIT)
    assert cell.ports[-1] == f"trim{most - 1}"
    assert sum(len(side) for side in cell.array().sides) == params.MIM_GROUPS.most
    text = build_cell(cell, tmp_path)
    fingers = [line for line in text.splitlines() if line.startswith("XM") and f" g{most - 1} " in line]
    assert len(fingers) == 2 * 2 * 2 ** (most - 1)


@pytest.mark.parametrize("past", [1, 10 ** 7])
def test_bank_bits_past_bound_fail(past):
    value = params.BANK_BITS.most + past
    with pytest.raises(ValueError, match=past_bound("bits", value, params.BANK_BITS)):
        bank(bits=value)


def test_switch_bits_at_bound_build(tmp_path):
    most = params.BANK_BITS.most
    switches = Switches(SWITCH, 1.0, 0.35, most, ("_p", "_n"))
    assert build_views(switches, tmp_path) >= 2 * 2 * (2 ** most - 1)


@pytest.mark.parametrize("past", [1, 10 ** 7])
def test_switch_bits_past_bound_fail(past):
    value = params.BANK_BITS.most + past
    with pytest.raises(ValueError, match=past_bound("bits", value, params.BANK_BITS)):
        Switches(SWITCH, 1.0, 0.35, value)


def test_coupling_units_at_bound_build(tmp_path):
    most = params.COUPLING_UNITS.most
    print(f"building a coupling capacitor of {most} units a side", flush=True)
    cell = CouplingCap("coupling", 16e-12, most)
    assert build_cell(cell, tmp_path).count("sky130_fd_pr__cap_mim_m3_1 ") == 2 * most


@pytest.mark.parametrize("past", [1, 10 ** 7])
def test_coupling_units_past_bound_fail(past):
    value = params.COUPLING_UNITS.most + past
    with pytest.raises(ValueError, match=past_bound("units", value, params.COUPLING_UNITS)):
        CouplingCap("coupling", 16e-12, value)


# the check itself

@pytest.mark.parametrize("value, rule", [(11, "maximum"), (True, "integer"), ("10", "integer"), (None, "integer"),
                                         (0, "minimum")])
def test_count_refuses(value, rule):
    bound = params.Bound(10, "ten is the test's bound")
    with pytest.raises(ValueError, match=re.escape(f"width = {value!r}: rule '{rule}'")):
        params.count("width", value, 1, bound)


def test_count_at_bound():
    assert params.count("width", 10, 1, params.Bound(10, "ten is the test's bound")) == 10


# sizes without an upper bound, listed misses

@pytest.mark.xfail(strict=True, reason="listed miss: a ring box has no upper bound, and a side of 10 mm "
                                       "takes about 3 s to draw, a time that grows with the side")
def test_ring_box_far_past_a_block_fails():
    with pytest.raises(ValueError, match=r"rule 'maximum'"):
        GuardRing("ptap", (0, 0, 1e5, 1e5))


@pytest.mark.xfail(strict=True, reason="listed miss: a resistor length has no upper bound, and 1e7 um "
                                       "fails only in klayout.db with a TypeError")
def test_string_length_past_the_database_fails():
    with pytest.raises(ValueError, match=r"length = 10000000.0: rule 'maximum'"):
        string(length=1e7)
