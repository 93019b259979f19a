"""Design code against lcapy"""

import math

import numpy as np
import pytest

from southtile.design import cascade, lcapy_check, netlist
from southtile.design.cascade import Ota, Section
from southtile.design.lcapy_check import CheckError, matched, transfer, transfer_poles

UNIT_OHMS = 2500.6
RESISTANCE = 20e3
CAPACITANCE = 1 / (2 * math.pi * 6.6e6 * RESISTANCE)


@pytest.fixture(scope="module")
def whole_check():
    print("running the lcapy check", flush=True)
    return lcapy_check.run(UNIT_OHMS)


def test_whole_check_passes(whole_check):
    failures, _ = whole_check
    assert failures == []


@pytest.mark.xfail(strict=True, reason="listed miss: S3 rounds to 10.5 units and holds Q 3.52 % under 1.618 at the "
                   "centre of the OTA's spread")
def test_whole_check_has_no_miss(whole_check):
    _, misses = whole_check
    assert misses == []


def test_check_fails_when_the_macromodel_q_is_off(monkeypatch):
    from southtile.design import macromodel

    original = macromodel.section_quality
    monkeypatch.setattr(macromodel, "section_quality",
                        lambda *arguments: (1.03 * original(*arguments)[0], original(*arguments)[1]))
    failures, _ = lcapy_check.run(UNIT_OHMS)
    assert len(failures) == 1 and "ngspice macromodel" in failures[0]


def test_lossy_integrator_pole_against_hand():
    section = Section("lossy_integrator", RESISTANCE, RESISTANCE, CAPACITANCE)
    found = transfer_poles(*transfer(section, Ota()))
    assert len(found) == 1
    assert found[0] == pytest.approx(-1 / (RESISTANCE * CAPACITANCE), rel=1e-9)


def test_lossy_integrator_gain_is_one():
    section = Section("lossy_integrator", RESISTANCE, RESISTANCE, CAPACITANCE)
    expression, symbol = transfer(section, Ota())
    assert abs(complex(expression.subs(symbol, 0))) == pytest.approx(1.0)


def test_one_pole_biquad_matches_the_design_code():
    section = Section("tow_thomas", RESISTANCE, 1.618 * RESISTANCE, CAPACITANCE, 16e-12)
    ota = Ota(91.27e6, 43)
    found = transfer_poles(*transfer(section, ota))
    assert len(found) == 5
    assert matched(found, cascade.poles(section, ota)) < 1e-9


def test_crossed_loop_in_the_netlist():
    section = Section("tow_thomas", RESISTANCE, RESISTANCE, CAPACITANCE, 16e-12)
    lines = netlist.netlist(section, Ota()).splitlines()
    assert "R3p outn an 20000.0" in lines and "R3n outp ap 20000.0" in lines


def test_matched_catches_a_factor_of_two():
    poles = np.array([complex(-1e7, 3e7), complex(-1e7, -3e7)])
    assert matched(poles, poles) == 0
    assert matched(poles, 2 * poles) == pytest.approx(1.0)
    assert matched(poles, poles.conjugate()[::-1]) == 0


def test_matched_with_no_poles_fails():
    with pytest.raises(CheckError, match="no poles"):
        matched([complex(-1, 0)], [])


def test_check_fails_on_a_broken_netlist(monkeypatch, capsys):
    monkeypatch.setattr(netlist, "ota_lines", lambda *arguments: [])
    assert lcapy_check.main(UNIT_OHMS, extracted=False) == 1
    assert "design check failed" in capsys.readouterr().err


def test_check_fails_when_the_design_code_poles_are_off(monkeypatch):
    original = cascade.poles
    monkeypatch.setattr(lcapy_check.cascade, "poles", lambda *arguments: 2 * original(*arguments))
    failures, _ = lcapy_check.run(UNIT_OHMS)
    assert any("match lcapy's" in text for text in failures)
