"""Filter ac bench against the lcapy model"""

import pytest
from signoff_runs import figures

from southtile.cells.filter import Filter
from southtile.design.cascade import Ota, figures_of
from southtile.design.elements import SummingLoad, design
from southtile.design.lcapy_check import lcapy_gain, scaled
from southtile.tech.capacitance import unit_capacitance

# The OTA's input on the schematic, c_inp of signoff sim signoff/if_filter.toml ota_balance --corner tt
# --schematic. The switches' load on the top plates comes from a cap_code run on the schematic.
SCHEMATIC_INPUT = 130.35e-15
F3DB_TOLERANCE = 0.05


@pytest.fixture(scope="module")
def bench():
    return figures("ac", "tt", schematic=True)


@pytest.fixture(scope="module")
def ota():
    found = figures("ota_ac_s3_damped", "tt", schematic=True, at={"code": 31})
    print(f"OTA at tt on the schematic: ft {found['ft']:.1f} MHz, gain {found['gain']:.2f} dB", flush=True)
    return Ota(found["ft"] * 1e6, found["gain"])


@pytest.fixture(scope="module")
def top_load():
    found = figures("cap_code", "tt", schematic=True)
    return ((0, found["top_code0"] * 1e-15), (11, found["top_nominal"] * 1e-15), (31, found["top_code31"] * 1e-15))


@pytest.fixture(scope="module")
def schematic_design(top_load):
    print("designing the filter with the schematic's summing-node load", flush=True)
    return design(load=SummingLoad(SCHEMATIC_INPUT, top_load))


def model_f3db(filter_design, ota, code, factor=1.0):
    """f3db in MHz of lcapy's cascade with one-pole OTAs at a code of the schematic's bank, scaled by factor."""
    bank = Filter().s1.bank
    drawn = factor * (bank.fixed_units + code) * unit_capacitance(bank.side, bank.length)
    sections = [scaled(section, 1.0, drawn / filter_design.capacitance)
                for section in filter_design.sections("rounded", code)]
    return figures_of(lcapy_gain(sections, ota)).f3db / 1e6


def test_f3db_against_the_lcapy_model(bench, ota, schematic_design):
    code = int(bench["code"])
    model = model_f3db(schematic_design, ota, code)
    print(f"code {code}: f3db {bench['f3db']:.4f} MHz from the bench, {model:.4f} MHz from lcapy with "
          f"{ota.unity_gain / 1e6:.1f} MHz, {ota.gain_db:.2f} dB OTAs", flush=True)
    assert bench["f3db"] == pytest.approx(model, rel=F3DB_TOLERANCE)


def test_a_bank_off_by_a_factor_of_2_falls_outside_the_tolerance(bench, ota, schematic_design):
    code = int(bench["code"])
    for factor in (0.5, 2.0):
        model = model_f3db(schematic_design, ota, code, factor)
        print(f"bank times {factor:g}: {model:.4f} MHz from lcapy", flush=True)
        assert not (bench["f3db"] == pytest.approx(model, rel=F3DB_TOLERANCE))
