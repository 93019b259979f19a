"""Unit resistance against hand calculation and the string bench"""

import math
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest
from signoff_runs import figures

from southtile.cells.library import CELLS
from southtile.tech import resistance, sky130
from southtile.tech.resistance import SimulationError, hand_resistance, parse_resistance, unit_resistance

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "resistor"
HAND_TOLERANCE = 0.10


def cell_named(name):
    return next(cell for cell in CELLS if cell.name == name)


# model against hand

def test_integrator_unit_model_against_hand():
    print("simulating one 1.41 by 1.66 um unit at tt", flush=True)
    model = unit_resistance(1.41, 1.66)
    hand = hand_resistance(1.41, 1.66)
    print(f"model {model:.1f} ohm, hand {hand:.1f} ohm", flush=True)

    # (2 x 188.2 + 2000 x 1.66) / 1.41
    assert hand == pytest.approx(2621.56, abs=0.01)
    assert abs(model / hand - 1) < HAND_TOLERANCE


def test_hand_tolerance_catches_factor_two():
    model = unit_resistance(1.41, 1.66)
    for wrong in (hand_resistance(1.41, 3.32), hand_resistance(2.85, 1.66), hand_resistance(1.41, 1.66) / 2):
        assert abs(model / wrong - 1) > HAND_TOLERANCE


def test_eight_units_make_20k_at_tt():
    assert 8 * unit_resistance(1.41, 1.66) == pytest.approx(20000, rel=0.005)


@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_passive_corners_order(temp):
    low = unit_resistance(1.41, 1.66, "ff", "low", temp)
    typical = unit_resistance(1.41, 1.66, "tt", "typical", temp)
    high = unit_resistance(1.41, 1.66, "ss", "high", temp)
    print(f"{temp} C: low {low:.1f}, typical {typical:.1f}, high {high:.1f} ohm", flush=True)
    assert low < typical < high


def test_body_temperature_coefficient_absent_in_ngspice():
    # The kit's body resistor is an expression of its own voltage, and ngspice leaves
    # out the model's tc1 of about -2470 ppm/K there. Only the heads move with temperature.
    cold = unit_resistance(1.41, 1.66, "tt", "typical", -40)
    hot = unit_resistance(1.41, 1.66, "tt", "typical", 85)
    print(f"tt: {cold:.1f} ohm at -40 C, {hot:.1f} ohm at 85 C", flush=True)
    assert abs(hot / cold - 1) < 0.01


def test_ngspice_leaves_out_model_tc_of_expression_resistor(tmp_path):
    deck = tmp_path / "tc.sp"
    deck.write_text("""* plain and expression resistor of one model card
.model card r tc1=-2.5e-3 tnom=27
Rplain a 0 card r=1000
Rexpression b 0 card r={1000*(1+0*abs(v(b)))}
Va a 0 1
Vb b 0 1
.control
set num_threads=1
set temp=87
op
let plain = -1 / i(va)
let expression = -1 / i(vb)
print plain expression
.endc
.end
""")
    print("running ngspice on a plain and an expression resistor at 87 C", flush=True)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(r"^(plain|expression)\s*=\s*(\S+)", run.stdout, re.M))
    assert float(found["plain"]) == pytest.approx(850, rel=1e-3)
    assert float(found["expression"]) == pytest.approx(1000, rel=1e-3)


def test_longer_unit_is_larger():
    assert unit_resistance(1.41, 3.32) > unit_resistance(1.41, 1.66)


# refused inputs

@pytest.mark.parametrize("kwargs, match", [
    ({"process": "nokit"}, "rule 'corner'"),
    ({"passives": "nominal"}, "rule 'corner'"),
    ({"temp": math.nan}, "rule 'number'"),
    ({"temp": True}, "rule 'number'"),
    ({"temp": "27"}, "rule 'number'"),
])
def test_bad_corner(kwargs, match):
    with pytest.raises(ValueError, match=match):
        unit_resistance(1.41, 1.66, **kwargs)


def test_bad_size():
    with pytest.raises(ValueError, match="rule 'width'"):
        unit_resistance(1.4, 1.66)
    with pytest.raises(ValueError, match="rule 'minimum'"):
        hand_resistance(1.41, 0.505)


def test_missing_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        unit_resistance(1.41, 1.66)


@pytest.mark.parametrize("name, match", [
    ("no_figure.txt", "printed the resistance 0 times"),
    ("two_figures.txt", "printed the resistance 2 times"),
    ("not_a_number.txt", "which is not a number"),
    ("negative.txt", "positive finite"),
    ("nan.txt", "positive finite"),
])
def test_garbled_ngspice_output(name, match):
    with pytest.raises(SimulationError, match=match):
        parse_resistance((CASES / name).read_text())


def test_ngspice_output_read():
    assert parse_resistance((CASES / "good.txt").read_text()) == 2500.599


# kit files

def test_widths_read_from_kit():
    assert sorted(sky130.resistor_cells()) == [350, 690, 1410, 2850, 5730]


@pytest.mark.parametrize("name, match", [
    ("widths_none.spice", "no sky130_fd_pr__res_xhigh_po subcircuit"),
    ("widths_mismatch.spice", "which its name does not"),
    ("widths_no_w.spice", "gives no width"),
])
def test_garbled_model_file(name, match):
    with pytest.raises(sky130.TechError, match=match):
        sky130.parse_resistor_widths((CASES / name).read_text())


@pytest.mark.parametrize("name, match", [
    ("defaults_missing.tcl", "no defaults for sky130_fd_pr__res_xhigh_po_1p41"),
    ("defaults_no_lmin.tcl", "give no lmin"),
    ("defaults_garbled.tcl", "give rho with no number"),
])
def test_garbled_magic_defaults(name, match):
    with pytest.raises(sky130.TechError, match=match):
        sky130.parse_resistor_defaults((CASES / name).read_text(), {1410: "sky130_fd_pr__res_xhigh_po_1p41"})


def test_magic_defaults_read():
    cells = sky130.parse_resistor_defaults((CASES / "defaults_good.tcl").read_text(),
                                           {1410: "sky130_fd_pr__res_xhigh_po_1p41"})
    assert cells == {1410: sky130.ResistorCell("sky130_fd_pr__res_xhigh_po_1p41", 500, 2000.0, 188.2)}


# string bench against the unit and the drawn squares

def drawn_unit(name):
    """Width and length in um of the marked bodies in a built cell's GDS, all of one size."""
    path = ROOT / "build" / "gds" / f"{name}.gds"
    print(f"reading the resistor bodies of {path.name}", flush=True)
    layout = kdb.Layout()
    layout.read(str(path))
    (top,) = layout.top_cells()
    index = layout.find_layer(*sky130.LAYERS["polyres"])
    assert index is not None, f"no resistor marker in {path.name}"
    sizes = {(box.width(), box.height()) for box in kdb.Region(top.begin_shapes_rec(index)).merged().each()
             for box in [box.bbox()]}
    assert len(sizes) == 1, f"bodies of {len(sizes)} sizes in {path.name}"
    (width, length), = sizes
    return width * layout.dbu, length * layout.dbu


def test_string_bench_against_unit_and_drawn_squares():
    cell = cell_named("gallery_string_20k")
    values = figures("res_string", "tt")
    print(f"res_string at tt: {values}", flush=True)
    width, length = drawn_unit(cell.name)
    model = cell.primitive.units * unit_resistance(width, length) / 1000
    hand = cell.primitive.units * hand_resistance(width, length) / 1000
    assert values["r8"] == pytest.approx(model, rel=0.002)
    assert abs(values["r8"] / hand - 1) < HAND_TOLERANCE
    assert values["ratio_13_8"] == pytest.approx(13 / 8, rel=0.005)
    assert values["tap_fraction"] == pytest.approx(7 / 13, rel=0.005)


def test_deck_refers_to_unit_model(monkeypatch):
    deck = resistance.unit_deck("sky130_fd_pr__res_xhigh_po_1p41", 1660, "tt", "typical", 27)
    assert "Xunit a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=1.66" in deck
    assert "set num_threads=1" in deck


# model card's temperature coefficient

CARD_TEXT = """* part of a model file
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
rbody t1 t2 resbody r = {1}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""


def test_card_read_from_kit():
    cards = resistance.parse_card(sky130._read(resistance.card_models_file()))
    assert cards == {"body": (-1.47e-3, -5e-7, 2.7e-6, 25.0), "head": (-4.3e-4, 0.0, -1.3e-5, 25.0)}


def test_card_read_with_either_sign():
    assert resistance.parse_coefficient("{-1.47e-3+5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "x") == (-1.47e-3, 5e-7)
    assert resistance.parse_coefficient("{-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "x") == (-1.47e-3, -5e-7)
    assert resistance.parse_coefficient("-4.3e-4", "x") == (-4.3e-4, 0.0)


@pytest.mark.parametrize("text, match", [
    ("* nothing\n", "has no subcircuit"),
    (CARD_TEXT.replace(".model reshead", "* .model reshead"), "no card reshead"),
    (CARD_TEXT.replace("tnom = 25\n.model reshead", "\n.model reshead"), "no card resbody"),
    (CARD_TEXT.replace("{-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "{-1.47e-3*2}"),
     "neither a number nor"),
])
def test_garbled_card(text, match):
    with pytest.raises(resistance.CardError, match=match):
        resistance.parse_card(text)


def test_card_factor_against_hand():
    # 1 + (-1.47e-3 - 5e-7 x 2000) x -65 + 2.7e-6 x 65^2
    body = (-1.47e-3, -5e-7, 2.7e-6, 25.0)
    assert resistance.temperature_factor(body, 2000, -40) == pytest.approx(1.1719575, rel=1e-9)
    assert resistance.temperature_factor(body, 2000, 25) == 1.0


def test_card_value_at_tnom_is_the_served_one():
    served = unit_resistance(1.41, 1.66, "tt", "typical", 25)
    assert resistance.card_resistance(1.41, 1.66, "tt", "typical", 25) == pytest.approx(served, rel=1e-6)


@pytest.mark.parametrize("process, passives, temp, sheet", [
    ("ss", "high", -40, 2300), ("ff", "low", 85, 1700), ("tt", "typical", -40, 2000),
])
def test_card_value_against_hand(process, passives, temp, sheet):
    served = unit_resistance(1.41, 1.66, process, passives, 25)
    card = resistance.card_resistance(1.41, 1.66, process, passives, temp)

    # the body is about 95 % of the unit, so the unit moves by nearly the body's factor
    body = resistance.temperature_factor((-1.47e-3, -5e-7, 2.7e-6, 25.0), sheet, temp)
    print(f"{process} at {temp} C: card {card:.1f} ohm, {served:.1f} ohm served at 25 C, body factor {body:.4f}",
          flush=True)
    assert card / served == pytest.approx(body, rel=0.01)
    assert abs(card / served - 1) > 0.1


@pytest.mark.parametrize("name, value", [("sheet", "x"), ("heads", "nan"), ("resistance", "-3")])
def test_garbled_card_run(name, value):
    text = "resistance = 2868.3\nsheet = 2300\nheads = 153.2\n"
    with pytest.raises(SimulationError, match=name):
        resistance.parse_card_run(re.sub(rf"^{name} = \S+", f"{name} = {value}", text, flags=re.M))


def test_card_run_with_a_value_missing():
    with pytest.raises(SimulationError, match="printed heads 0 times"):
        resistance.parse_card_run("resistance = 2868.3\nsheet = 2300\n")
