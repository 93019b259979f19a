"""Trim bank needs at the corners"""

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from southtile.design import needs
from southtile.design.elements import OtaSpread
from southtile.design.needs import Corner, NeedsError, corner_need, read_corners

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "needs"
CONFIG = ROOT / "signoff" / "if_filter.toml"
LIMITS = ROOT / "signoff" / "if_filter.limits.toml"


# corners

def test_reads_the_locked_and_the_own_corners():
    assert read_corners(LIMITS, CONFIG) == [
        Corner("tt", "tt", 27.0, "typical"), Corner("ss", "ss", 85.0, "high"), Corner("ff", "ff", -40.0, "low"),
        Corner("ss_cold", "ss", -40.0, "high"), Corner("ff_hot", "ff", 85.0, "low"),
        Corner("ss_low_rc", "ss", 85.0, "low"), Corner("ff_high_rc", "ff", -40.0, "high")]


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "the configuration is missing"), ("garbled.toml", "not a TOML table"),
    ("text_temperature.toml", "not a number"), ("unknown_passives.toml", "where high, low or none"),
    ("split_passives.toml", "res and cap at different corners"), ("no_corner.toml", "gives no corner"),
    ("no_name.toml", "no name or no process"),
])
def test_bad_corners(case, message):
    with pytest.raises(NeedsError, match=message):
        read_corners(CASES / case)


# least and greatest

@pytest.mark.parametrize("reverse", [False, True])
def test_corner_need_takes_the_least_and_greatest_in_both_orders(monkeypatch, reverse):
    values = [0.80, 0.74, 0.91, 0.86, 0.79, 0.75, 0.90, 0.87]
    if reverse:
        values = values[::-1]
    otas = OtaSpread().corners()
    found = {}

    def fake(sections, ota, rc_factor, frequency, summing=None, switched=None):
        found[ota] = rc_factor
        return values[otas.index(ota)]

    class Bank:
        def switched_of(self, factor):
            return 0.5

    class Design:
        unit_ohms = 2500.0
        capacitance = 1.2e-12
        frequency = 6.6e6
        ota = OtaSpread()
        bank = Bank()
        load = None

        def sections(self, which):
            return []

    monkeypatch.setattr(needs, "needed_capacitance", fake)
    need = corner_need(Design(), Corner("ss_cold", "ss", -40, "high"), lambda *arguments: 3000.0)
    assert need.rc_factor == pytest.approx(1.2)
    assert len(found) == 8 and all(value == pytest.approx(1.2) for value in found.values())
    assert (need.least, need.greatest) == pytest.approx((0.74 * 1.2e-12, 0.91 * 1.2e-12), rel=1e-9, abs=0)


# rows against the configuration

def test_rows_in_the_configuration_are_the_needs():
    print("computing the needs at each corner", flush=True)
    run = subprocess.run([sys.executable, "-m", "southtile.design.needs"], cwd=ROOT, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stderr
    printed = {row["name"]: row for row in tomllib.loads(run.stdout)["spec"]}
    config = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    assert len(printed) == 18
    for name, row in printed.items():
        assert name in config, f"{name} is not in the configuration"
        for key in ("figure", "cell", "corners", "min", "max", "unit"):
            assert config[name].get(key) == row.get(key), f"{name}: {key} differs"
