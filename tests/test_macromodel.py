"""Section against an ngspice macromodel"""

import dataclasses
import math

import numpy as np
import pytest

from southtile.design import macromodel
from southtile.design.cascade import Ota, Section, section_quality, transfer
from southtile.design.macromodel import MacromodelError, fit_poles, parse_data

RESISTANCE = 20004.8
CAPACITANCE = 1 / (2 * math.pi * 6.6e6 * RESISTANCE)
S3 = Section("tow_thomas", RESISTANCE, 10.5 * RESISTANCE / 8, CAPACITANCE, 16e-12, 0.43e-12)
SLOW = Ota(70e6, 48.0)


# fit

@pytest.mark.parametrize("ota", [SLOW, Ota(146e6, 52.0)])
def test_fit_recovers_the_model_poles(ota):
    numerator, denominator = transfer(S3, ota)
    frequencies = np.geomspace(1e5, 1e9, 401)
    variable = 2j * math.pi * frequencies / 1e9
    gain = numerator(variable) / denominator(variable)
    found = fit_poles(frequencies, gain, numerator.degree(), denominator.degree(), 2 * math.pi * S3.centre)
    wanted = np.sort_complex(denominator.roots() * 1e9)
    assert np.max(np.abs(found - wanted) / np.abs(wanted)) < 1e-6


def test_fit_needs_enough_points():
    with pytest.raises(MacromodelError, match="3 points of gain for 7 coefficients"):
        fit_poles([1e6, 2e6, 3e6], [1, 1, 1], 1, 5, 4e7)


# data

def test_data_of_three_columns():
    frequencies, gain = parse_data("1e5 0.5 -0.25\n2e5 0.4 -0.5\n\n")
    assert list(frequencies) == [1e5, 2e5]
    assert gain[1] == complex(0.4, -0.5)


@pytest.mark.parametrize("text, message", [
    ("", "holds 0 row"),
    ("1e5 0.5 -0.25\n", "holds 1 row"),
    ("1e5 0.5 -0.25\n2e5 0.4\n", "line 2 of the gain data is not three finite numbers"),
    ("1e5 0.5 -0.25\n2e5 0.4 x\n", "line 2 of the gain data is not three numbers"),
    ("1e5 0.5 -0.25\n2e5 nan 0.1\n", "not three finite numbers"),
    ("2e5 0.5 -0.25\n1e5 0.4 -0.5\n", "do not rise"),
])
def test_garbled_data_fails(text, message):
    with pytest.raises(MacromodelError, match=message):
        parse_data(text)


def test_ideal_ota_refused():
    with pytest.raises(ValueError, match="rule 'ota'"):
        macromodel.deck(S3, Ota())


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setattr(macromodel.shutil, "which", lambda name: None)
    with pytest.raises(MacromodelError, match="not on PATH"):
        macromodel.simulate(S3, SLOW)


# against ngspice

def test_loaded_s3_against_ngspice():
    print("running the S3 macromodel in ngspice", flush=True)
    ours = section_quality(S3, SLOW)[0]
    theirs = macromodel.section_quality(S3, SLOW)[0]
    print(f"Q {ours:.5f} from the model, {theirs:.5f} from ngspice", flush=True)
    assert theirs == pytest.approx(ours, rel=0.02)


def test_two_percent_catches_a_doubled_load():
    # the loaded S3 with twice the load lies well outside 2 % of the model's Q with the load once
    doubled = dataclasses.replace(S3, summing=2 * S3.summing)
    ours = section_quality(S3, SLOW)[0]
    theirs = macromodel.section_quality(doubled, SLOW)[0]
    print(f"Q {ours:.4f} with 0.43 pF, {theirs:.4f} in ngspice with 0.86 pF", flush=True)
    assert abs(theirs / ours - 1) > 0.02
