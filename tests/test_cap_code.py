"""Trim bank bench against hand calculation"""

import math
import re

import pytest
from bench_decks import run_on
from signoff_runs import figures

from southtile.cells.gallery import BANK_WIRING
from southtile.design.butterworth import checked_count, checked_positive
from southtile.design.elements import design, drawn_bank
from southtile.tech.capacitance import hand_capacitance, unit_capacitance

UNIT_WIDTH = 7.5
UNIT_LENGTH = 2.915
FIXED_UNITS = 12
NOMINAL_UNITS = FIXED_UNITS + 11
TRIM_STEP_AIM = 5.0
NOMINAL_CODE = 11

# The hand figure lies 1.7 % above the kit model, whose side growth stands in for Magic's edge term,
# and the wiring that extraction adds moves with the code. 6 % still catches bit 1 lost or doubled
# (2 units in 23, 8.7 %) and a factor of 2.
HAND_TOLERANCE = 0.06

# The differential figure is side p alone less the coupling from bottom_n, by superposition, within the
# side mismatch of 0.4 % at most. A coupling taken with the wrong sign moves it by twice the coupling.
SUPERPOSITION_TOLERANCE = 0.006


def hand_bank(units, width=UNIT_WIDTH, length=UNIT_LENGTH, wiring=0.0):
    """Capacitance in pF of `units` MiM units of `width` by `length` um, from Magic's area and edge
    capacitance, and `wiring` farads more."""
    units = checked_count("units", units)
    width = checked_positive("width", width, "um")
    length = checked_positive("length", length, "um")
    wiring = checked_positive("wiring", wiring, "F") if wiring else 0.0
    return (units * hand_capacitance(width, length) + wiring) * 1e12


# hand figure

def test_hand_unit():
    # 2.0 fF/um2 x 7.5 x 2.915 + 0.19 fF/um x 2 x (7.5 + 2.915)
    assert hand_bank(1) == pytest.approx(0.0476827, rel=1e-9)


def test_hand_unit_against_model():
    hand = hand_bank(1)
    model = unit_capacitance(UNIT_WIDTH, UNIT_LENGTH) * 1e12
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
    with pytest.raises(ValueError, match=f"width = .*rule '{rule}'"):
        hand_bank(NOMINAL_UNITS, side)
    with pytest.raises(ValueError, match=f"length = .*rule '{rule}'"):
        hand_bank(NOMINAL_UNITS, UNIT_WIDTH, side)


def superposition_error(differential, side, coupling):
    """The differential figure over side p alone less the coupling, less one."""
    return differential / (side - coupling) - 1


def test_superposition_tolerance_catches_a_coupling_that_adds():
    # side p alone and the coupling at code 11 at tt on the extracted bank, in pF
    side, coupling = 1.2078, 0.0090
    assert abs(superposition_error(side - coupling, side, coupling)) < 1e-12
    assert abs(superposition_error(side + coupling, side, coupling)) > SUPERPOSITION_TOLERANCE
    assert abs(superposition_error(side, side, coupling)) > SUPERPOSITION_TOLERANCE / 2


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


@pytest.mark.xfail(strict=True, reason="listed miss: the largest step is 8.96 % of a side's differential "
                                       "capacitance at tt, where a trimmed f3db within 2.5 % of 6.6 MHz needs "
                                       "steps of 5 % or less")
def test_bench_steps_meet_the_trim_aim(tt):
    assert tt["largest_step"] <= TRIM_STEP_AIM


def test_bench_differential_matches_hand_calculation_at_tt(tt):
    measured = tt["diff_nominal"]
    expected = hand_bank(NOMINAL_UNITS, wiring=BANK_WIRING)
    print(f"code 11: differential {measured:.4f} pF, hand {expected:.4f} pF", flush=True)
    assert abs(measured / expected - 1) < HAND_TOLERANCE


def test_bench_differential_is_side_less_coupling_at_tt(tt):
    # the single-ended runs and the differential run measure the same plates under other drives
    coupling = tt["cross_nominal"] / 1e3
    error = superposition_error(tt["diff_nominal"], tt["c_nominal"], coupling)
    print(f"code 11: differential {tt['diff_nominal']:.4f} pF, side p {tt['c_nominal']:.4f} pF less "
          f"{coupling * 1e3:.2f} fF of coupling, {error * 100:+.3f} %", flush=True)
    assert abs(error) < SUPERPOSITION_TOLERANCE


# deck on stand-in banks

STANDIN_FIXED = 600e-15
STANDIN_UNIT = 40e-15
STANDIN_CROSS = 20e-15
STANDIN_TOP = 100e-15


def standin_bank(folder, units_p=None, units_n=None, cross=STANDIN_CROSS, open_side=None, bit4_cross=0.0):
    """Write a bank of ideal capacitors and switches, the fixed part and each bit's capacitance given
    as six farads a side, with cross farads from each bottom to the other side's top and bit4_cross
    from side p's bit 4 to bottom_n.

    ngspice 45 leaves its sw switch off in an ac analysis, so each switch is a conductance of 1 S
    or 1 pS that its trim pin sets.
    """
    lines = ["* Stand-in for gallery_cap_bank, ideal capacitors and switches",
             ".subckt gallery_cap_bank top_p bottom_p top_n bottom_n vss trim0 trim1 trim2 trim3 trim4"]
    default = [STANDIN_FIXED] + [2 ** bit * STANDIN_UNIT for bit in range(5)]
    for side, units in (("p", units_p or default), ("n", units_n or default)):
        if side == open_side:
            continue
        other = "n" if side == "p" else "p"
        lines += [f"Cfixed_{side} top_{side} bottom_{side} {units[0]}",
                  f"Ctop_{side} top_{side} vss {STANDIN_TOP}",
                  f"Ccross_{side} top_{side} bottom_{other} {cross}"]
        for bit in range(5):
            lines += [f"Cbit_{side}{bit} switched_{side}{bit} bottom_{side} {units[bit + 1]}",
                      f"Bswitch_{side}{bit} top_{side} switched_{side}{bit} "
                      f"i = v(top_{side}, switched_{side}{bit}) * (v(trim{bit}, vss) > 0.5 ? 1 : 1e-12)"]
    if bit4_cross:
        lines.append(f"Cbit4_cross switched_p4 bottom_n {bit4_cross}")
    path = folder / "standin_bank.spice"
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def side_codes(units):
    """A side's capacitance in farads at each code."""
    return [units[0] + sum(units[bit + 1] for bit in range(5) if code >> bit & 1) for code in range(32)]


def run_standin(folder, **changes):
    output, printed = run_on("cap_code.sp", standin_bank(folder, **changes), folder)
    assert not re.search(r"^\s*Error", output, re.M | re.I), output[-2000:]
    assert {"diff_nominal", "least_step", "largest_step", "side_mismatch"} <= set(printed), output[-2000:]
    return printed


def test_standin_differential_takes_the_coupling_off(tmp_path):
    printed = run_standin(tmp_path)
    side = STANDIN_FIXED + NOMINAL_CODE * STANDIN_UNIT
    print(f"differential {printed['diff_nominal']:.5f} pF, side p alone {printed['c_nominal']:.5f} pF", flush=True)
    assert printed["c_nominal"] == pytest.approx(side * 1e12, rel=1e-4)
    assert printed["diff_nominal"] == pytest.approx((side - STANDIN_CROSS) * 1e12, rel=1e-4)
    assert printed["cross_least"] == pytest.approx(STANDIN_CROSS * 1e15, rel=1e-4)
    assert printed["cross_most"] == pytest.approx(STANDIN_CROSS * 1e15, rel=1e-4)
    assert printed["least_step"] == pytest.approx(STANDIN_UNIT * 1e15, rel=1e-4)
    assert printed["largest_step"] == pytest.approx(100 * STANDIN_UNIT / (STANDIN_FIXED - STANDIN_CROSS), rel=1e-4)
    assert abs(printed["side_mismatch"]) < 1e-6


def uneven(bit, farads):
    units = [STANDIN_FIXED] + [2 ** number * STANDIN_UNIT for number in range(5)]
    units[bit + 1] = farads
    return units


@pytest.mark.parametrize("side", ["p", "n"])
def test_standin_least_step_takes_the_weaker_side(tmp_path, side):
    # bit 0 at a quarter unit on one side gives a step of 10 fF there and 25 fF in the mean of the sides
    weak = uneven(0, STANDIN_UNIT / 4)
    printed = run_standin(tmp_path, **{f"units_{side}": weak})
    print(f"bit 0 weak on side {side}: least step {printed['least_step']:.3f} fF", flush=True)
    assert printed["least_step"] == pytest.approx(STANDIN_UNIT / 4 * 1e15, rel=1e-4)


@pytest.mark.parametrize("side", ["p", "n"])
def test_standin_largest_step_takes_the_stronger_side(tmp_path, side):
    # bit 4 two units over on one side steps 3 units from code 15 to 16 there, just past cap_step's 10 %
    strong = uneven(4, 18 * STANDIN_UNIT)
    printed = run_standin(tmp_path, **{f"units_{side}": strong})
    codes = [farads - STANDIN_CROSS for farads in side_codes(strong)]
    expected = 100 * (codes[16] - codes[15]) / codes[15]
    print(f"bit 4 strong on side {side}: largest step {printed['largest_step']:.3f} %, expected {expected:.3f} %",
          flush=True)
    assert printed["largest_step"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("bit4_cross", [10e-15, -10e-15])
def test_standin_cross_takes_the_least_and_most_over_the_codes(tmp_path, bit4_cross):
    # bit 4 adds its coupling from code 16 on, so the greater coupling comes last or first
    printed = run_standin(tmp_path, bit4_cross=bit4_cross)
    both = sorted((STANDIN_CROSS * 1e15, (STANDIN_CROSS + bit4_cross) * 1e15))
    print(f"bit 4 coupling {bit4_cross * 1e15:+.0f} fF: cross {printed['cross_least']:.3f} to "
          f"{printed['cross_most']:.3f} fF", flush=True)
    assert [printed["cross_least"], printed["cross_most"]] == pytest.approx(both, rel=1e-4)


@pytest.mark.parametrize("side, sign", [("n", 1), ("p", -1)])
def test_standin_side_match_is_side_n_over_side_p(tmp_path, side, sign):
    # 2.5 % more on every unit and the fixed part of one side
    larger = [1.025 * STANDIN_FIXED] + [1.025 * 2 ** bit * STANDIN_UNIT for bit in range(5)]
    printed = run_standin(tmp_path, **{f"units_{side}": larger})
    nominal = STANDIN_FIXED + NOMINAL_CODE * STANDIN_UNIT - STANDIN_CROSS
    ratio = (1.025 * (STANDIN_FIXED + NOMINAL_CODE * STANDIN_UNIT) - STANDIN_CROSS) / nominal
    expected = 100 * (ratio - 1) if sign > 0 else 100 * (1 / ratio - 1)
    print(f"side {side} larger: side mismatch {printed['side_mismatch']:.4f} %, expected {expected:.4f} %", flush=True)
    assert printed["side_mismatch"] == pytest.approx(expected, rel=1e-3)
    assert math.copysign(1, printed["side_mismatch"]) == sign


@pytest.mark.parametrize("side", ["p", "n"])
def test_standin_missing_side_stops_the_run(tmp_path, side):
    # a side with no capacitor reads 0, and the step over it is an ngspice error, which voids the run
    output, printed = run_on("cap_code.sp", standin_bank(tmp_path, open_side=side), tmp_path)
    errors = re.findall(r"^\s*Error: .*$", output, re.M)
    print(f"side {side} open: {errors[:1]}", flush=True)
    assert errors
    assert not {"least_step", "largest_step", "side_mismatch"} & set(printed)
