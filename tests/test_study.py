"""Cascade study"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from southtile.design import study
from southtile.design.cascade import Figures
from southtile.design.study import Point, StudyError, margined, misses, read_limits, smallest_passing, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "design"
LIMITS = ROOT / "signoff" / "if_filter.limits.toml"
IDEAL = Figures(f3db=6.6e6, atten_13m2=30.0, droop_4m7=0.1, gain_4m7=0.0)


def point(f3db=6.6e6, atten=29.0, droop=0.2, code=10):
    return Point(70e6, 43.0, 1.0, 1.0, code, Figures(f3db, atten, droop, 0.0))


# limits

def test_reads_the_locked_limits():
    limits = read_limits(LIMITS)
    assert limits == {"f3db": (5.28e6, 7.92e6), "atten_13m2": (25, None), "droop_4m7": (0, 1)}


def test_missing_limits_file(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        read_limits(tmp_path / "none.toml")


@pytest.mark.parametrize("case, message", [("garbled.toml", "not a TOML table"),
                                           ("no_droop.toml", "row droop_4m7 is missing"),
                                           ("text_limit.toml", "not a number"),
                                           ("no_bounds.toml", "neither a min nor a max")])
def test_bad_limits_file(case, message):
    with pytest.raises(StudyError, match=message):
        read_limits(CASES / case)


# margin

def test_margined_limits():
    moved = margined({"f3db": (5.28e6, 7.92e6), "atten_13m2": (25, None), "droop_4m7": (0, 1)}, IDEAL)
    assert moved["f3db"] == pytest.approx((5.544e6, 7.656e6))
    assert moved["atten_13m2"][0] == pytest.approx(26.0)
    assert moved["atten_13m2"][1] is None
    assert moved["droop_4m7"] == pytest.approx((0, 0.82))


@pytest.mark.parametrize("margin", [-0.1, 1.0, True, "0.2"])
def test_bad_margin(margin):
    with pytest.raises(ValueError, match="margin"):
        margined({"f3db": (5.28e6, 7.92e6)}, IDEAL, margin)


@pytest.mark.parametrize("figure, value, side", [("f3db", 5.5439e6, "low"), ("f3db", 7.6561e6, "high"),
                                                 ("atten_13m2", 25.999, "low"), ("droop_4m7", 0.8201, "high")])
def test_just_past_each_margined_limit(figure, value, side):
    moved = margined({"f3db": (5.28e6, 7.92e6), "atten_13m2": (25, None), "droop_4m7": (0, 1)}, IDEAL)
    good = {"f3db": 6.6e6, "atten_13m2": 29.0, "droop_4m7": 0.2}
    inside = {"f3db": (5.5441e6, 7.6559e6), "atten_13m2": (26.001, None), "droop_4m7": (None, 0.8199)}
    bad = dict(good, **{figure: value})
    failed = misses(worst([point(bad["f3db"], bad["atten_13m2"], bad["droop_4m7"])]), moved)
    assert len(failed) == 1 and failed[0].startswith(figure)
    edge = inside[figure][0 if side == "low" else 1]
    kept = dict(good, **{figure: edge})
    assert misses(worst([point(kept["f3db"], kept["atten_13m2"], kept["droop_4m7"])]), moved) == []


# worst point

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_picks_each_extreme_in_both_orders(reverse):
    low_f3db = point(f3db=6.3e6, atten=29.5, droop=0.30, code=2)
    high_f3db = point(f3db=6.9e6, atten=28.1, droop=0.10, code=30)
    found = [low_f3db, high_f3db][::-1] if reverse else [low_f3db, high_f3db]
    extremes = worst(found)
    assert extremes["f3db low"] is low_f3db
    assert extremes["f3db high"] is high_f3db
    assert extremes["atten_13m2 low"] is high_f3db
    assert extremes["droop_4m7 high"] is low_f3db
    assert extremes["droop_4m7 low"] is high_f3db


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError, match="no points"):
        worst([])


@pytest.mark.parametrize("reverse", [False, True])
def test_smallest_passing_stops_at_the_first_loss(reverse):
    results = [(70, []), (50, []), (40, ["droop"]), (36, [])]
    assert smallest_passing(results[::-1] if reverse else results) == 50


def test_smallest_passing_none_when_the_top_fails():
    assert smallest_passing([(70, ["f3db"]), (60, [])]) is None


# grid and command

def test_grid_covers_the_spread(monkeypatch):
    seen = []

    def fake(filter_design, ota, rc_factor, unit_factor):
        seen.append((ota.unity_gain, ota.gain_db, rc_factor, unit_factor, ota.delay))
        return SimpleNamespace(code=0, figures=IDEAL)

    monkeypatch.setattr(study, "calibrate", fake)
    filter_design = SimpleNamespace(ota=study.OtaSpread(), rc_range=(0.643, 1.497), unit_spread=0.15)
    found = study.points(filter_design, 40e6)
    assert len(found) == 3 * 2 * 2 * 3 * 3
    assert min(item[0] for item in seen) == pytest.approx(40e6)
    spread = study.OtaSpread()
    assert max(item[0] for item in seen) == pytest.approx(40e6 * spread.spread)
    assert {item[1] for item in seen} == {spread.gain_db, spread.gain_db + spread.gain_spread_db}
    assert {item[2] for item in seen} == {0.643, 1.0, 1.497}
    assert {item[3] for item in seen} == {0.85, 1.0, 1.15}
    assert {item[4] for item in seen} == {spread.delay_least, spread.delay_greatest}


def test_study_at_seventy_megahertz(capsys):
    print("studying the trimmed cascade at 70 MHz", flush=True)
    assert study.main(["--unit-ohms", "2500.6", "--slowest", "70", "--limits", str(LIMITS)]) == 0
    output = capsys.readouterr().out
    assert " 70.0 " in output and "kept" in output
    assert "smallest slowest-corner unity-gain frequency keeping every row with 20 % margin: 70 MHz" in output


def test_study_fails_without_limits(tmp_path, capsys):
    assert study.main(["--unit-ohms", "2500.6", "--slowest", "70", "--limits", str(tmp_path / "none.toml")]) == 1
    assert "limits file is missing" in capsys.readouterr().err
