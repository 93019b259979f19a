"""Technology table tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from southtile.tech import sky130
from southtile.tech.sky130 import TechError, parse_klayout_layers, parse_klayout_rules, parse_magic_rules

ROOT = Path(__file__).resolve().parents[1]


def klayout_rule(name, value, unit="um"):
    return f'layer.width({value}).output("{name}", "{name} : min. width : {value}{unit}")\n'


def magic_text(*lines):
    return "tech\n  format 35\nend\n\ndrc\n" + "".join(f"  {line}\n" for line in lines) + "end\n"


@pytest.mark.parametrize("values", [(0.14, 0.17), (0.17, 0.14)])
def test_klayout_largest_value(values):
    text = "".join(klayout_rule("met1.2", value) for value in values)
    assert parse_klayout_rules(text) == {"met1.2": 0.17}


def test_klayout_area():
    assert parse_klayout_rules(klayout_rule("m1.6", "0.0676", "um²")) == {"m1.6": 0.0676}


def test_klayout_wildcard_layer():
    text = 'li_wildcard = "67/20"\nli = polygons(li_wildcard)\ndiff = input(65, 20)\n'
    assert parse_klayout_layers(text) == {"li": (67, 20), "diff": (65, 20)}


def test_magic_continued_line():
    text = magic_text('width diff 150 \\\n\t"Diffusion width < %d (difftap.1)"')
    assert parse_magic_rules(text) == {"difftap.1": 0.15}


def test_magic_area():
    text = magic_text('area allli 56100 170 "Local interconnect minimum area < %a (li.6)"')
    assert parse_magic_rules(text) == {"li.6": pytest.approx(0.0561)}


@pytest.mark.parametrize("values", [(140, 170), (170, 140)])
def test_magic_largest_value(values):
    lines = [f'spacing allm1 allm1 {value} touching_ok "Metal1 spacing < %d (met1.2)"' for value in values]
    assert parse_magic_rules(magic_text(*lines)) == {"met1.2": 0.17}


def test_magic_without_drc():
    with pytest.raises(TechError, match="no drc section"):
        parse_magic_rules("tech\n  format 35\nend\n")


def test_load_empty_kit(tmp_path):
    environment = {**os.environ, "PDK_ROOT": str(tmp_path)}
    result = subprocess.run([sys.executable, "-c", "import southtile.tech.sky130"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "TechError" in result.stderr


@pytest.mark.parametrize("name, value", [("poly.1a", 0.15), ("licon.14", 0.19), ("met1.2", 0.14), ("lvtn.4b", 0.18)])
def test_kit_rule(name, value):
    assert sky130.RULES[name] == pytest.approx(value)
