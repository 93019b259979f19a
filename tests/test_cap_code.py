"""Trim bank bench against hand calculation"""

import math

import pytest
from signoff_runs import figures

from southtile.design.butterworth import checked_count, checked_positive
from southtile.tech.capacitance import hand_capacitance, unit_capacitance

UNIT_SIDE = 4.495
NOMINAL_UNITS = 14 + 10

# The hand figure lies 1.6 % above the kit model, whose side growth stands in for Magic's edge term,
# and extraction adds the wiring between the plates. 6 % still catches bit 1 lost or doubled (2 units
# in 24, 8 %) and a factor of 2.
HAND_TOLERANCE = 0.06


def hand_bank(units, side=UNIT_SIDE):
    """Capacitance in pF of `units` square MiM units of `side` um, from Magic's area and edge capacitance."""
    units = checked_count("units", units)
    side = checked_positive("side", side, "um")
    return units * hand_capacitance(side, side) * 1e12


# hand figure

def test_hand_unit():
    # 2.0 fF/um2 x 4.495^2 + 0.19 fF/um x 4 x 4.495
    assert hand_bank(1) == pytest.approx(0.04382625, rel=1e-9)


def test_hand_unit_against_model():
    hand = hand_bank(1)
    model = unit_capacitance(UNIT_SIDE, UNIT_SIDE) * 1e12
    print(f"hand {hand * 1e3:.3f} fF, model {model * 1e3:.3f} fF", flush=True)
    assert abs(hand / model - 1) < 0.02


@pytest.mark.parametrize("units, rule", [
    (math.nan, "integer"), (-3, "minimum"), (0, "minimum"), (True, "integer"), ("24", "integer"), (24.0, "integer"),
])
def test_hand_refuses_garbled_units(units, rule):
    with pytest.raises(ValueError, match=f"units = .*rule '{rule}'"):
        hand_bank(units)


@pytest.mark.parametrize("side, rule", [
    (math.nan, "finite"), (math.inf, "finite"), (-4.495, "positive"), (0, "positive"), (False, "number"),
    ("4.495", "number"),
])
def test_hand_refuses_garbled_side(side, rule):
    with pytest.raises(ValueError, match=f"side = .*rule '{rule}'"):
        hand_bank(NOMINAL_UNITS, side)


def test_hand_tolerance_catches_wrong_bits():
    model = NOMINAL_UNITS * unit_capacitance(UNIT_SIDE, UNIT_SIDE) * 1e12
    for wrong in (NOMINAL_UNITS // 2, NOMINAL_UNITS * 2, NOMINAL_UNITS - 2, NOMINAL_UNITS + 2):
        assert abs(model / hand_bank(wrong) - 1) > HAND_TOLERANCE, f"{wrong} units pass"


# bench against hand

@pytest.fixture(scope="module")
def tt():
    return figures("cap_code", "tt")


def test_bench_nominal_matches_hand_calculation_at_tt(tt):
    measured = tt["c_nominal"]
    expected = hand_bank(NOMINAL_UNITS)
    print(f"code 10: bench {measured:.4f} pF, hand {expected:.4f} pF", flush=True)
    assert abs(measured / expected - 1) < HAND_TOLERANCE


def test_bench_range_is_code31_over_code0(tt):
    assert tt["range_ratio"] == pytest.approx(tt["c_code31"] / tt["c_code0"], rel=1e-4)
