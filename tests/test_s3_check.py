"""Extracted S3 against the design code"""

import math

import pytest

from southtile.design import s3_check
from southtile.design.cascade import Ota, Section, section_quality
from southtile.design.s3_check import S3CheckError, compare, compose, model_ota, model_section, parse_figures, parse_ota

SECTION = """* section
.subckt ota vdd vss inp inn outp outn vcm ibias
R1 inp inn 1
.ends
.subckt if_filter_bank top_p bottom_p top_n bottom_n vss trim0 trim1 trim2 trim3 trim4
C1 top_p bottom_p 1p
.ends
.subckt if_filter_s3 vdd vss inp inn outp outn vcm ibias_damped ibias_lossless trim0 trim1 trim2 trim3 trim4
X0 vdd vss inp inn outp outn vcm ibias_damped ota
.ends
"""
OTA = "* extracted\n.subckt ota vdd vss inp inn outp outn vcm ibias\nX1 inp inn 0 0 nfet\n.ends ota\n"
BANK = ("* extracted\n.subckt gallery_cap_bank top_p bottom_p top_n bottom_n vss trim0 trim1 trim2 trim3 trim4\n"
        "X2 top_p bottom_p cap_mim\n.ends gallery_cap_bank\n")


def elements(capacitance=1.5e-12, fixed=0.5e-12, switch_time=0.4e-9):
    """The deck's figures of an ideal bank whose switched part lags by switch_time."""
    switched = capacitance - fixed
    return {"r8": 20e3, "c_side": capacitance, "c_total": capacitance + 0.2e-12, "c_side0": fixed,
            "series": 10.0 + switch_time * switched / capacitance ** 2, "series0": 10.0}


def test_compose_takes_the_extracted_cells():
    print("composing S3 with the extracted OTA and bank", flush=True)
    text = compose(SECTION, OTA, BANK)
    assert "R1 inp inn 1" not in text and "C1 top_p bottom_p 1p" not in text
    assert "X1 inp inn 0 0 nfet" in text and "X2 top_p bottom_p cap_mim" in text
    assert ".subckt if_filter_bank top_p" in text and "gallery_cap_bank" not in text.split(".ends")[-2]
    assert "X0 vdd vss inp inn outp outn vcm ibias_damped ota" in text


@pytest.mark.parametrize("section, ota, bank, missing", [
    (SECTION.replace(".subckt if_filter_s3", ".subckt other"), OTA, BANK, "if_filter_s3"),
    (SECTION, OTA.replace(".subckt ota", ".subckt amplifier"), BANK, "ota"),
    (SECTION, OTA, BANK.replace(".subckt gallery_cap_bank", ".subckt bank"), "gallery_cap_bank"),
    (SECTION, "", BANK, "ota"),
])
def test_compose_fails_without_a_cell(section, ota, bank, missing):
    with pytest.raises(S3CheckError, match=f"no subcircuit {missing}"):
        compose(section, ota, bank)


def test_figures_are_read_once_each():
    text = "r8 = 1.696e+04\nconst.c_side = 1.46e-12\nc_total = 1.83e-12\nc_side0 = 5.8e-13\nseries = 150\nseries0 = 9\n"
    found = parse_figures(text)
    assert found["r8"] == 16960.0 and found["c_side"] == 1.46e-12 and found["series0"] == 9.0


@pytest.mark.parametrize("text, rule", [
    ("r8 = 1\nc_side = 1\nc_total = 1\nc_side0 = 1\nseries = 1\n", "series0 0 times"),
    ("r8 = 1\nr8 = 2\nc_side = 1\nc_total = 1\nc_side0 = 1\nseries = 1\nseries0 = 1\n", "r8 2 times"),
    ("r8 = one\nc_side = 1\nc_total = 1\nc_side0 = 1\nseries = 1\nseries0 = 1\n", "not a number"),
    ("r8 = nan\nc_side = 1\nc_total = 1\nc_side0 = 1\nseries = 1\nseries0 = 1\n", "not finite"),
    ("", "r8 0 times"),
])
def test_figures_missing_or_garbled_fail(text, rule):
    with pytest.raises(S3CheckError, match=rule):
        parse_figures(text)


def test_ota_figures_from_the_loop_bench():
    text = "ota_ac_s3_damped ss_low_rc code=22.0: gain=47.406, ft=94.1, gbw=130.58, delay=0.95, c_in=273.4, loop_fu=78.9"
    assert parse_ota(text, "ota_ac_s3_damped") == {"gbw": 130.58, "delay": 0.95, "gain": 47.406, "c_in": 273.4}


@pytest.mark.parametrize("text, rule", [
    ("gain=47.4, ft=94.1, delay=0.95, c_in=273", "gbw 0 times"),
    ("gain=47.4, gbw=130, gbw=131, delay=0.95, c_in=273", "gbw 2 times"),
    ("gain=47.4, gbw=-130, delay=0.95, c_in=273", "all are positive"),
    ("gain=47.4, gbw=130, delay=0.95", "c_in 0 times"),
    ("gain=47.4, gbw=130, delay=0.95, c_in=0", "all are positive"),
    ("", "gbw 0 times"),
])
def test_ota_figures_missing_or_garbled_fail(text, rule):
    with pytest.raises(S3CheckError, match=rule):
        parse_ota(text, "ota_ac_s3_damped")


@pytest.mark.parametrize("first, second", [
    ({"gbw": 130.0, "delay": 1.0, "gain": 47.0, "c_in": 270.0}, {"gbw": 134.0, "delay": 3.0, "gain": 50.0, "c_in": 290.0}),
    ({"gbw": 134.0, "delay": 3.0, "gain": 50.0, "c_in": 290.0}, {"gbw": 130.0, "delay": 1.0, "gain": 47.0, "c_in": 270.0}),
])
def test_model_ota_is_the_mean_in_either_order(first, second):
    ota = model_ota([first, second])
    assert ota.unity_gain == pytest.approx(132e6, rel=1e-12)
    assert ota.delay == pytest.approx(2e-9, rel=1e-12)
    assert ota.gain_db == pytest.approx(48.5, rel=1e-12)
    assert s3_check.input_capacitance([first, second]) == pytest.approx(280e-15, rel=1e-12, abs=0)


def test_switch_time_from_the_series_resistance_by_hand():
    # an ideal bank of 1.5 pF with 1 pF behind 0.4 ns reads 0.4e-9 * 1e-12 / (1.5e-12)^2 ohm over code 0
    section = model_section(elements(), 0.28e-12)
    assert section.switched == pytest.approx(2 / 3, rel=1e-12)
    assert section.switch_time == pytest.approx(0.4e-9, rel=1e-9)
    assert section.summing == pytest.approx(0.48e-12, rel=1e-9, abs=0)
    assert section.damping == pytest.approx(10.5 / 8 * 20e3, rel=1e-12)


@pytest.mark.parametrize("changed, rule", [
    ({"series": 5.0}, "series resistance falls"),
    ({"c_side0": 1.5e-12}, "switched part of 0"),
    ({"r8": 0.0}, "the deck gave R 0"),
])
def test_model_section_refuses_a_bad_deck(changed, rule):
    with pytest.raises(S3CheckError, match=rule):
        model_section({**elements(), **changed})


@pytest.mark.parametrize("bench, ok", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_comparison_just_inside_and_past_two_percent(bench, ok):
    error, within = compare(1.0, bench)
    assert within is ok
    assert error == pytest.approx(bench - 1, rel=1e-12)


def test_switches_lower_q_as_the_hand_figure():
    # Each integrator leads by about w0 tau f, where f of C sits behind the switches, and a biquad's Q
    # falls by about 2 Q of that lead with ideal OTAs
    resistance, capacitance = 20e3, 1.2e-12
    switch_time, switched = 0.4e-9, 0.6
    bare = Section("tow_thomas", resistance, 1.618 * resistance, capacitance)
    lagged = Section("tow_thomas", resistance, 1.618 * resistance, capacitance, 0.0, 0.0, switched, switch_time)
    quality, frequency = section_quality(bare, Ota())
    found = section_quality(lagged, Ota())[0] / quality - 1
    hand = -2 * quality * 2 * math.pi * frequency * switch_time * switched
    print(f"switches move Q by {found * 100:+.2f} %, {hand * 100:+.2f} % by hand", flush=True)
    assert found == pytest.approx(hand, rel=0.15)


def test_command_that_cannot_run_fails():
    with pytest.raises(S3CheckError, match="nokit_tool is not on PATH"):
        s3_check.run_command(["nokit_tool"], "the probe")


@pytest.mark.parametrize("script, allowed, rule", [
    ("exit 2", (0, 1), "failed \\(exit 2\\)"),
    ("echo 'Error: no such vector'; exit 0", (0,), "failed \\(exit 0\\)"),
])
def test_command_exit_or_error_line_fails(script, allowed, rule):
    with pytest.raises(S3CheckError, match=rule):
        s3_check.run_command(["sh", "-c", script], "the probe", allowed)


def test_allowed_exit_hands_over_the_output(tmp_path):
    output = s3_check.run_command(["sh", "-c", "pwd; echo gbw=130; exit 1"], "the probe", (0, 1), tmp_path)
    assert str(tmp_path) in output and "gbw=130" in output
