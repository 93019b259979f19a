"""MiM unit capacitance from the kit"""

import math
import re
from pathlib import Path

import pytest

from southtile.tech import capacitance, sky130
from southtile.tech.capacitance import (CapacitanceError, MimCell, MimModel, hand_capacitance, mim_cell, mim_model,
                                        parse_mim_defaults, parse_mim_model, square_side, unit_capacitance)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "capacitance"
MODEL = "sky130_fd_pr__cap_mim_m3_1"
FEMTO = 1e-15

# 2 fF/um2 over (4.495 + 0.15) um squared
UNIT_SIDE = 4.495
UNIT_FARADS = 43.15205 * FEMTO
MODEL_TOLERANCE = 1e-3
HAND_TOLERANCE = 0.03


def case(name):
    return (CASES / name).read_text()


# Magic's defaults

def test_kit_defaults_read():
    assert mim_cell() == MimCell(MODEL, 2000, 30000, 2000, 30000, 2.0, 0.19)


def test_defaults_read():
    assert parse_mim_defaults(case("defaults_good.tcl")) == MimCell(MODEL, 2000, 30000, 2000, 30000, 2.0, 0.19)


@pytest.mark.parametrize("name, match", [
    ("defaults_other_cell.tcl", f"no defaults for {MODEL}"),
    ("defaults_no_cperi.tcl", "give no cperi"),
    ("defaults_garbled.tcl", "give carea with no number"),
    ("defaults_zero.tcl", "give wmin = 0.0, not a positive number"),
    ("defaults_negative.tcl", "give carea = -2.0, not a positive number"),
    ("defaults_min_above_max.tcl", "give lmin = 2.0 above lmax = 1.5"),
])
def test_garbled_defaults(name, match):
    with pytest.raises(CapacitanceError, match=re.escape(match)):
        parse_mim_defaults(case(name))


# model parameters

@pytest.mark.parametrize("passives, level, farads, growth", [
    ("typical", "nom", 2e-15, 0.15),
    ("high", "high", 2.23e-15, 0.245),
    ("low", "low", 1.78e-15, 0.055),
])
def test_kit_model_read(passives, level, farads, growth):
    path = sky130.combined_models() / "continuous" / f"parameters_cap_{level}.spice"
    print(f"reading {path.name}", flush=True)
    model = mim_model(passives)
    assert model == parse_mim_model(path.read_text())
    assert model.farads_per_um2 == pytest.approx(farads, rel=1e-9)
    assert model.growth_um == pytest.approx(growth, rel=1e-9)


def test_model_read():
    model = parse_mim_model(case("model_good.spice"))
    assert model == MimModel(pytest.approx(2.23e-15, rel=1e-9, abs=0), pytest.approx(0.245, rel=1e-9))


@pytest.mark.parametrize("name, match", [
    ("model_no_dw.spice", "give no sw_cap_mim_dw"),
    ("model_word.spice", "give no sw_cap_mim_ca"),
    ("model_negative.spice", "give sw_cap_mim_ca = -1e-15"),
])
def test_garbled_model(name, match):
    with pytest.raises(CapacitanceError, match=re.escape(match)):
        parse_mim_model(case(name))


def test_model_with_two_points():
    with pytest.raises(CapacitanceError, match="sw_cap_mim_ca"):
        parse_mim_model(case("model_two_points.spice"))


def test_unknown_passive_corner():
    with pytest.raises(ValueError, match=re.escape("passives = 'nominal': rule 'corner'")):
        mim_model("nominal")


# unit capacitance

def test_unit_against_hand_figure():
    value = unit_capacitance(UNIT_SIDE, UNIT_SIDE)
    print(f"{UNIT_SIDE} um unit: {value / FEMTO:.3f} fF", flush=True)
    assert value == pytest.approx(UNIT_FARADS, rel=MODEL_TOLERANCE)


def test_oblong_unit_against_hand_figure():
    # 2 fF/um2 over 4.645 by 9.15 um
    assert unit_capacitance(UNIT_SIDE, 9.0) == pytest.approx(85.0035 * FEMTO, rel=MODEL_TOLERANCE)
    assert unit_capacitance(9.0, UNIT_SIDE) == pytest.approx(85.0035 * FEMTO, rel=MODEL_TOLERANCE)


@pytest.mark.parametrize("wrong", [
    2 * 2e-15 * (UNIT_SIDE + 0.15) * (9.0 + 0.15),
    2e-15 * (UNIT_SIDE + 0.15) * 9.0,
    2e-15 * UNIT_SIDE * (9.0 + 0.15),
    2e-15 * (UNIT_SIDE + 0.3) * 9.0,
    2e-15 * UNIT_SIDE * (9.0 + 0.3),
])
def test_tolerance_catches_wrong_formula(wrong):
    assert abs(unit_capacitance(UNIT_SIDE, 9.0) / wrong - 1) > MODEL_TOLERANCE


def test_passive_corners_order():
    low, typical, high = (unit_capacitance(UNIT_SIDE, UNIT_SIDE, passives) for passives in ("low", "typical", "high"))
    print(f"low {low / FEMTO:.2f}, typical {typical / FEMTO:.2f}, high {high / FEMTO:.2f} fF", flush=True)
    assert low < typical < high


def test_hand_against_model():
    model = unit_capacitance(UNIT_SIDE, UNIT_SIDE)
    hand = hand_capacitance(UNIT_SIDE, UNIT_SIDE)
    print(f"model {model / FEMTO:.2f} fF, hand {hand / FEMTO:.2f} fF", flush=True)

    # 2 x 4.495 squared + 0.19 x 4 x 4.495
    assert hand == pytest.approx(43.8263 * FEMTO, rel=1e-4)
    assert abs(model / hand - 1) < HAND_TOLERANCE


def test_hand_tolerance_catches_factor_two():
    model = unit_capacitance(UNIT_SIDE, UNIT_SIDE)
    for wrong in (2 * hand_capacitance(UNIT_SIDE, UNIT_SIDE), hand_capacitance(UNIT_SIDE, 2 * UNIT_SIDE)):
        assert abs(model / wrong - 1) > HAND_TOLERANCE


@pytest.mark.parametrize("function", [unit_capacitance, hand_capacitance])
@pytest.mark.parametrize("side", [-1.0, 1.995])
def test_unit_size_outside_kit_fails(function, side):
    with pytest.raises(ValueError, match=r"rule '"):
        function(side, 2.0)


# square side

def test_square_side_of_unit():
    assert square_side(43.16 * FEMTO) == UNIT_SIDE


@pytest.mark.parametrize("side", [2.0, UNIT_SIDE, 29.665, 30.0])
def test_square_side_round_trip(side):
    assert square_side(unit_capacitance(side, side)) == side


@pytest.mark.parametrize("side", [1.995, 30.005])
def test_square_side_past_kit_fails(side):
    model = mim_model("typical")
    value = model.farads_per_um2 * (side + model.growth_um) ** 2
    print(f"{value / FEMTO:.2f} fF asks for a side of {side} um", flush=True)
    with pytest.raises(ValueError, match=re.escape(f"rule 'kit': a square unit of this capacitance has a side of "
                                                   f"{side:.3f} um, outside the kit's 2 to 30 um")):
        square_side(value)


def test_square_side_of_a_tiny_capacitance_fails_for_the_kit():
    with pytest.raises(ValueError, match="capacitance = 1e-18: rule 'kit'"):
        square_side(1e-18)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0, -1, True, "1e-15"])
def test_square_side_refuses(value):
    with pytest.raises(ValueError, match=re.escape(f"capacitance = {value!r}: rule 'positive'")):
        square_side(value)


# size check

@pytest.mark.parametrize("value, rule", [(1.995, "kit"), (30.005, "kit"), (2.001, "grid"), (math.nan, "finite"),
                                         (True, "number")])
def test_checked_side_refuses(value, rule):
    with pytest.raises(ValueError, match=re.escape(f"width = {value!r}: rule '{rule}'")):
        capacitance.checked_side("width", value, 2000, 30000)


def test_checked_side_at_limits():
    assert capacitance.checked_side("width", 2.0, 2000, 30000) == 2000
    assert capacitance.checked_side("width", 30.0, 2000, 30000) == 30000


# length of a unit of given width

@pytest.mark.parametrize("width, length", [(4.26, 2.295), (4.26, 2.0), (4.26, 30.0), (10.0, 3.0)])
def test_length_for_round_trip(width, length):
    assert capacitance.length_for(capacitance.unit_capacitance(width, length), width) == pytest.approx(length)


def test_length_for_half_the_filter_unit():
    # 21.57 fF at 4.26 um wide, from 2.0 fF/um2 over the capm with 0.15 um added to each dimension
    length = capacitance.length_for(4.3147e-14 / 2, 4.26)
    print(f"length {length} um", flush=True)
    assert length == pytest.approx(21.5735 / (2.0 * 4.41) - 0.15, abs=0.005)


@pytest.mark.parametrize("length", [1.995, 30.005])
def test_length_for_past_the_kit_fails(length):
    model = mim_model()
    farads = model.farads_per_um2 * (4.26 + model.growth_um) * (length + model.growth_um)
    with pytest.raises(ValueError, match="rule 'kit'"):
        capacitance.length_for(farads, 4.26)


@pytest.mark.parametrize("value", [math.nan, 0, -1e-15, True, "2e-14", None])
def test_length_for_refuses(value):
    with pytest.raises(ValueError, match="rule 'positive'"):
        capacitance.length_for(value, 4.26)
