"""Design code against lcapy"""

import dataclasses
import math

import numpy as np
import pytest

from southtile.design import cascade, lcapy_check, netlist
from southtile.design.cascade import Ota, Section
from southtile.design.lcapy_check import CheckError, Comparison, assess, matched, transfer, transfer_poles

UNIT_OHMS = 2500.6
RESISTANCE = 20e3
CAPACITANCE = 1 / (2 * math.pi * 6.6e6 * RESISTANCE)


@pytest.fixture(scope="module")
def whole_check():
    print("running the lcapy check", flush=True)
    return lcapy_check.measure(UNIT_OHMS)


def test_whole_check_passes(whole_check):
    failures, _ = assess(whole_check)
    assert failures == []


@pytest.mark.xfail(strict=True, reason="listed miss: S3 rounds to 10.5 units and holds Q 3.52 % under 1.618 at the "
                   "centre of the OTA's spread")
def test_whole_check_has_no_miss(whole_check):
    _, misses = assess(whole_check)
    assert misses == []


def test_check_fails_when_the_macromodel_q_is_off(whole_check):
    changed = [dataclasses.replace(item, found=1.03 * item.found) if "ngspice macromodel" in item.name else item
               for item in whole_check]
    assert changed != whole_check
    failures, _ = assess(changed)
    assert len(failures) == 1 and "ngspice macromodel" in failures[0]


def test_check_fails_when_the_design_code_poles_are_off(whole_check):
    changed = [dataclasses.replace(item, found=2 * np.asarray(item.found)) if "design code's poles" in item.name
               else item for item in whole_check]
    failures, _ = assess(changed)
    print(f"{len(failures)} failures with the design code's poles doubled", flush=True)
    assert failures and all("match lcapy's" in text for text in failures)
    assert len(failures) == sum("design code's poles" in item.name for item in whole_check)


# the judgement on given figures

@pytest.mark.parametrize("found, holds", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_ratio_just_inside_and_past_the_tolerance(found, holds):
    comparison = Comparison("Q", "ratio", found, 1.0, 0.02)
    print(comparison.text(), flush=True)
    assert comparison.holds() == holds
    assert assess([comparison]) == (([] if holds else [comparison.text()]), [])


@pytest.mark.parametrize("found, expected", [(30.0001, 30.0), (30.0, 30.0001)])
def test_difference_in_both_orders(found, expected):
    assert Comparison("atten_13m2", "difference", found, expected, 1e-4 * 1.01).holds()
    assert not Comparison("atten_13m2", "difference", found, expected, 1e-4 * 0.99).holds()


def test_poles_of_another_order_and_sign_of_imaginary_part_hold():
    poles = [complex(-1e7, 3e7), complex(-1e7, -3e7), complex(-4e7, 0)]
    assert Comparison("poles", "poles", poles[::-1], poles, 1e-6).holds()
    assert not Comparison("poles", "poles", [2 * pole for pole in poles], poles, 1e-6).holds()
    assert not Comparison("poles", "poles", [pole.conjugate() * -1 for pole in poles], poles, 1e-6).holds()


def test_poles_just_past_the_tolerance():
    pole = complex(-1e7, 3e7)
    near = [pole * (1 + 0.9e-6), pole.conjugate()]
    far = [pole * (1 + 1.1e-6), pole.conjugate()]
    assert Comparison("poles", "poles", near, [pole], 1e-6).holds()
    assert not Comparison("poles", "poles", far, [pole], 1e-6).holds()


def test_listed_miss_is_kept_apart_from_failures():
    failures, misses = assess([Comparison("S3 rounded Q", "ratio", 0.96, 1.0, 0.02, miss=True),
                               Comparison("S2 rounded Q", "ratio", 1.0, 1.0, 0.02, miss=True)])
    assert failures == [] and len(misses) == 1 and "S3 rounded Q" in misses[0]


@pytest.mark.parametrize("found", [math.nan, math.inf, -math.inf])
def test_figure_that_is_not_finite_fails(found):
    failures, _ = assess([Comparison("f3db", "ratio", found, 6.6, 0.01)])
    assert len(failures) == 1


def test_unknown_kind_and_empty_check_fail():
    with pytest.raises(CheckError, match="unknown kind"):
        Comparison("f3db", "percent", 6.6, 6.6, 0.01).holds()
    with pytest.raises(CheckError, match="no comparison"):
        assess([])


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
