"""Trim bank as drawn against the design code"""

import dataclasses

import pytest

from southtile.cells.gallery import BANK_WIRING, GALLERY
from southtile.design.cascade import ModelError
from southtile.design.elements import calibrate, design, drawn_bank
from southtile.tech.capacitance import unit_capacitance

UNIT_OHMS = 2500.599


@pytest.fixture(scope="module")
def filter_design():
    print("designing the filter with a unit of 2500.599 ohm", flush=True)
    return design(unit_ohms=UNIT_OHMS)


@pytest.fixture(scope="module")
def bank():
    return next(cell for cell in GALLERY if cell.name == "gallery_cap_bank")


def drawn_of(filter_design, bank, fixed_units=None):
    unit = unit_capacitance(bank.side, bank.length)
    return drawn_bank(filter_design, bank.fixed_units if fixed_units is None else fixed_units, unit, BANK_WIRING)


def test_gallery_bank_takes_the_design_values(filter_design, bank):
    assert bank.fixed == pytest.approx(filter_design.bank.fixed * filter_design.capacitance, rel=1e-4, abs=0)
    assert bank.unit == pytest.approx(filter_design.bank.unit * filter_design.capacitance, rel=1e-4, abs=0)


def test_drawn_unit_and_fixed_part(bank):
    assert (bank.side, bank.length) == (7.5, 2.915)
    assert unit_capacitance(bank.side, bank.length) == pytest.approx(46.8945e-15, rel=1e-4, abs=0)
    assert bank.fixed_units == 12


def test_whole_units_without_wiring_leave_no_spare(filter_design, bank):
    # the wiring stands in for most of a unit at code 0, so the bank without it falls short at the top
    with pytest.raises(ModelError, match="RC 0.643 with an OTA of .* needs code 30.6.., less than 1 code inside 31"):
        drawn_bank(filter_design, 12, unit_capacitance(bank.side, bank.length))


def test_drawn_bank_keeps_a_code_to_spare(filter_design, bank):
    drawn = drawn_of(filter_design, bank)
    print(f"drawn bank needs codes {drawn.lowest_code:.2f} to {drawn.highest_code:.2f}", flush=True)
    assert 1 <= drawn.lowest_code < 2
    assert 29 < drawn.highest_code <= 30
    assert drawn.fixed * filter_design.capacitance == pytest.approx(12 * 46.8945e-15 + BANK_WIRING, rel=1e-4, abs=0)


def test_drawn_bank_nominal_code(filter_design, bank):
    built = dataclasses.replace(filter_design, bank=drawn_of(filter_design, bank))
    assert calibrate(built, filter_design.ota.centre_ota()).code == 11


@pytest.mark.parametrize("units, message", [
    (11, "RC 0.643 with an OTA of 101.0 MHz, 45.1 dB and 2.824 ns needs code 30.382"),
    (13, "RC 1.497 with an OTA of 101.0 MHz, 45.1 dB and -0.468 ns needs code 0.821"),
])
def test_one_unit_either_way_leaves_no_spare(filter_design, bank, units, message):
    with pytest.raises(ModelError, match=message):
        drawn_of(filter_design, bank, units)


def test_negative_wiring_refused(filter_design):
    with pytest.raises(ValueError, match="wiring = -1e-15: rule 'wiring'"):
        drawn_bank(filter_design, 13, 43e-15, -1e-15)


@pytest.mark.parametrize("units, unit, rule", [
    (0, 43e-15, "minimum"), (True, 43e-15, "integer"), (14.0, 43e-15, "integer"),
    (14, 0.0, "positive"), (14, float("nan"), "finite"), (14, -43e-15, "positive"), (14, "43e-15", "number"),
])
def test_drawn_bank_bad_input(filter_design, units, unit, rule):
    with pytest.raises(ValueError, match=f"rule '{rule}'"):
        drawn_bank(filter_design, units, unit)
