"""Technology table tests"""

import ast
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from southtile.tech import sky130
from southtile.tech.sky130 import (TechError, device_rule, parse_klayout_layers, parse_klayout_rules,
                                  parse_magic_rule_lines, parse_magic_rules)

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


def aliased_text(*lines):
    aliases = "tech\n  format 35\nend\n\naliases\n  allnfets nfet,nfetlvt,nsonos\n  allpdifflv *pdif,pfetlvt\nend\n\n"
    return aliases + magic_text(*lines)


LOGIC_GATE = 'spacing ndc,pdc nfet,nfetlvt,pfetlvt 55 touching_illegal "Diffusion contact to gate < %d (licon.11)"'
SONOS_GATE = 'spacing ndc,pdc nsonos 75 touching_illegal "Diffusion contact to SONOS gate < %d (licon.11)"'


@pytest.mark.parametrize("order", [(LOGIC_GATE, SONOS_GATE), (SONOS_GATE, LOGIC_GATE)])
def test_device_rule_ignores_other_devices(order):
    lines = parse_magic_rule_lines(aliased_text(*order))
    assert device_rule("licon.11", "nfet_01v8_lvt", lines) == pytest.approx(0.055)
    assert parse_magic_rules(aliased_text(*order)) == {"licon.11": pytest.approx(0.075)}


@pytest.mark.parametrize("values", [(55, 60), (60, 55)])
def test_device_rule_largest_that_applies(values):
    text = aliased_text(*(f'spacing ndc allnfets {value} touching_illegal "gate < %d (licon.11)"' for value in values))
    assert device_rule("licon.11", "nfet_01v8_lvt", parse_magic_rule_lines(text)) == pytest.approx(0.06)


def test_device_rule_through_alias():
    text = aliased_text('spacing pc allpdifflv 235 touching_illegal "poly contact to P-diffusion < %d (licon.9 + psdm.5a)"')
    lines = parse_magic_rule_lines(text)
    assert device_rule("licon.9 + psdm.5a", "pfet_01v8_lvt", lines) == pytest.approx(0.235)
    assert device_rule("licon.9 + psdm.5a", "nfet_01v8_lvt", lines) is None


def test_device_rule_unknown_name():
    with pytest.raises(TechError, match="no rule licon.99"):
        device_rule("licon.99", "nfet_01v8_lvt", parse_magic_rule_lines(aliased_text(LOGIC_GATE)))


@pytest.mark.parametrize("device, name, value", [
    ("nfet_01v8_lvt", "licon.11", 0.055), ("pfet_01v8_lvt", "licon.11", 0.055),
    ("pfet_01v8_lvt", "licon.9 + psdm.5a", 0.235), ("nfet_01v8_lvt", "licon.9 + psdm.5a", None),
])
def test_kit_device_rule(device, name, value):
    found = device_rule(name, device)
    assert found == (None if value is None else pytest.approx(value))


def model_card(name, **values):
    keys = " ".join(f"{key} = {value}" for key, value in values.items())
    return f".model {name} nmos\n+ level = 54\n+ {keys}\n+ rdswmin = 0.0\n"


def test_model_bins():
    text = (".subckt device d g s b\n" + model_card("m.0", lmin="1.5e-07", lmax="1e-06", wmin="4.2e-07", wmax="1.0e-4")
            + model_card("m.1", lmin="1e-06", lmax="1.0e-04", wmin="4.2e-07", wmax="1.0e-4") + ".ends\n")
    assert sky130.parse_model_bins(text) == [sky130.Bin(150, 1000, 420, 100000), sky130.Bin(1000, 100000, 420, 100000)]


@pytest.mark.parametrize("text, error", [
    (".subckt device d g s b\n.ends\n", "no .model card"),
    (model_card("m.0", lmin="1e-6", lmax="2e-6", wmin="1e-6"), "m.0 lacks wmax"),
    (model_card("m.0", lmin="1e-6", lmax="{lbig}", wmin="1e-6", wmax="2e-6"), "lmax = {lbig}, which is not a number"),
    (model_card("m.0", lmin="1e-6", lmax="2e-6", wmin="1e-6", wmax="2e-6") + "+ lmin = 3e-6\n", "gives lmin twice"),
])
def test_model_bins_garbled(text, error):
    with pytest.raises(TechError, match=re.escape(error)):
        sky130.parse_model_bins(text)


def test_model_file_missing(tmp_path):
    with pytest.raises(TechError, match="cannot read the kit file"):
        sky130.read_model_bins(tmp_path / "nokit.pm3.spice")


@pytest.mark.parametrize("device, l_min", [("nfet_01v8_lvt", 150), ("pfet_01v8_lvt", 350)])
def test_kit_model_range(device, l_min):
    for corner, bins in sky130.model_bins(device).items():
        assert min(item.l_min for item in bins) == l_min, corner
        assert max(item.l_max for item in bins) == 100000, corner
        assert (min(item.w_min for item in bins), max(item.w_max for item in bins)) == (420, 100000), corner


# layers

def imported_modules(path, package="southtile.tech"):
    """The modules that a source file of the package imports, by their full names."""
    names = []
    parts = package.split(".")
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parent = ".".join(parts[:len(parts) + 1 - node.level])
                base = ".".join(part for part in (parent, node.module) if part)
            names += [f"{base}.{alias.name}" for alias in node.names]
    return names


def upper_layer_imports(path):
    """Imports of southtile modules outside southtile.tech."""
    found = []
    for name in imported_modules(path):
        parts = name.split(".")
        if parts[0] == "southtile" and len(parts) > 1 and parts[1] != "tech":
            found.append(name)
    return found


@pytest.mark.parametrize("path", sorted((ROOT / "southtile" / "tech").glob("*.py")), ids=lambda path: path.name)
def test_tech_imports_only_tech(path):
    assert upper_layer_imports(path) == []


@pytest.mark.parametrize("line, found", [
    ("from southtile.primitives import params", ["southtile.primitives.params"]),
    ("import southtile.cells.compose", ["southtile.cells.compose"]),
    ("from southtile import primitives", ["southtile.primitives"]),
    ("from .. import design", ["southtile.design"]),
    ("from southtile import tech", []),
    ("from . import sky130", []),
    ("import math", []),
])
def test_upper_layer_import_found(tmp_path, line, found):
    source = tmp_path / "module.py"
    source.write_text(f"{line}\nfrom southtile.tech import sky130\n")
    assert upper_layer_imports(source) == found


def test_garbled_source_fails(tmp_path):
    source = tmp_path / "module.py"
    source.write_text("from southtile.tech import (\n")
    with pytest.raises(SyntaxError):
        upper_layer_imports(source)


def test_tech_loads_without_primitives():
    program = ("import sys, southtile.tech.resistance, southtile.tech.sizes\n"
               "print(sorted(name for name in sys.modules if name.startswith('southtile.') "
               "and not name.startswith('southtile.tech')))\n")
    run = subprocess.run([sys.executable, "-c", program], capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "[]"
