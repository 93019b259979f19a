"""Trim bank bench against hand calculation"""

import math

import pytest
from signoff_runs import figures

from southtile.cells.gallery import BANK_WIRING
from southtile.design.butterworth import checked_count, checked_positive
from southtile.design.elements import design, drawn_bank
from southtile.tech.capacitance import hand_capacitance, unit_capacitance

UNIT_SIDE = 4.495
FIXED_UNITS = 14
NOMINAL_UNITS = FIXED_UNITS + 11
TRIM_STEP_AIM = 5.0

# The hand figure lies 1.6 % above the kit model, whose side growth stands in for Magic's edge term,
# and the wiring that extraction adds moves with the code. 6 % still catches bit 1 lost or doubled
# (2 units in 25, 8 %) and a factor of 2.
HAND_TOLERANCE = 0.06


def hand_bank(units, side=UNIT_SIDE, wiring=0.0):
    """Capacitance in pF of `units` square MiM units of `side` um, from Magic's area and edge capacitance,
    and `wiring` farads more."""
    units = checked_count("units", units)
    side = checked_positive("side", side, "um")
    wiring = checked_positive("wiring", wiring, "F") if wiring else 0.0
    return (units * hand_capacitance(side, side) + wiring) * 1e12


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
    expected = hand_bank(NOMINAL_UNITS, wiring=BANK_WIRING)
    print(f"code 11: bench {measured:.4f} pF, hand {expected:.4f} pF", flush=True)
    assert abs(measured / expected - 1) < HAND_TOLERANCE


@pytest.mark.parametrize("figure, units", [("c_code1", FIXED_UNITS + 1), ("c_code30", FIXED_UNITS + 30)])
def test_bench_reach_codes_match_hand_calculation_at_tt(tt, figure, units):
    # codes 1 and 30 are the figures of the rows that hold each corner's need
    expected = hand_bank(units, wiring=BANK_WIRING)
    print(f"{figure}: bench {tt[figure]:.4f} pF, hand {expected:.4f} pF", flush=True)
    assert abs(tt[figure] / expected - 1) < HAND_TOLERANCE


def test_bench_bank_keeps_a_code_to_spare_at_each_rc_extreme(tt):
    # take the fixed part and the unit as the extracted bank gives them at tt
    unit = (tt["c_code31"] - tt["c_code0"]) / 31 * 1e-12
    wiring = tt["c_code0"] * 1e-12 - FIXED_UNITS * unit
    print(f"extracted bank at tt: unit {unit * 1e15:.2f} fF, code 0 {tt['c_code0']:.4f} pF", flush=True)
    bank = drawn_bank(design(unit_ohms=2500.599), FIXED_UNITS, unit, wiring)
    print(f"RC extremes need codes {bank.lowest_code:.2f} and {bank.highest_code:.2f}", flush=True)
    assert 1 <= bank.lowest_code and bank.highest_code <= 30


@pytest.mark.xfail(strict=True, reason="listed miss: the first codes step by 8.2 % at tt, where a trimmed f3db "
                                       "within 2.5 % of 6.6 MHz needs steps of 5 % or less")
def test_bench_steps_meet_the_trim_aim(tt):
    assert tt["largest_step"] <= TRIM_STEP_AIM
