"""Cost table of a sign-off run"""

import json
import os

import pytest

from southtile.bench import costs
from southtile.bench.costs import CostError


def write_run(folder, start, seconds, log="run.log"):
    """A run folder whose deck was written at start and whose log was last written seconds later."""
    folder.mkdir(parents=True)
    deck, finished = folder / "run.sp", folder / log
    deck.write_text("* deck\n")
    finished.write_text("done\n")
    os.utime(deck, (start, start))
    os.utime(finished, (start + seconds, start + seconds))


def write_report(folder, checks):
    (folder / "report.json").write_text(json.dumps({"checks": {name: {"seconds": seconds}
                                                               for name, seconds in checks.items()}}))


@pytest.mark.parametrize("slow", ["ac", "dc"])
def test_benches_come_greatest_total_first_in_either_order(tmp_path, slow):
    fast = "dc" if slow == "ac" else "ac"
    write_run(tmp_path / "spec" / slow / "tt", 1000, 30.0)
    write_run(tmp_path / "spec" / fast / "tt", 1000, 4.0)
    write_run(tmp_path / "spec" / fast / "ss", 2000, 5.0, log="command.log")
    found = costs.benches(tmp_path)
    print([(bench.name, bench.seconds) for bench in found], flush=True)
    assert [bench.name for bench in found] == [slow, fast]
    assert found[0].total == pytest.approx(30.0, abs=0.01)
    assert found[1].seconds == pytest.approx((5.0, 4.0), abs=0.01)
    assert found[1].mean == pytest.approx(4.5, abs=0.01)


def test_table_holds_the_checks_and_the_sum_of_the_benches(tmp_path):
    write_run(tmp_path / "spec" / "ac" / "tt", 1000, 12.0)
    write_run(tmp_path / "spec" / "dc" / "tt", 1000, 3.0)
    write_report(tmp_path, {"drc": 13.2, "spec": 2067.6})
    lines = costs.table(tmp_path)
    print("\n".join(lines), flush=True)
    assert "| drc | 13 |" in lines and "| spec | 2068 |" in lines
    assert "| ac | 1 | 12 | 12.0 |" in lines
    assert lines[-1] == "| all benches | 2 | 15 | |"


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(CostError, match="spec is missing"):
        costs.benches(tmp_path)


def test_empty_spec_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(CostError, match="holds no bench"):
        costs.benches(tmp_path)


@pytest.mark.parametrize("missing, message", [("run.log", "did not finish"),
                                              ("run.sp", "start of the run is not known")])
def test_run_without_its_log_or_deck_fails(tmp_path, missing, message):
    write_run(tmp_path / "spec" / "ac" / "tt", 1000, 12.0)
    (tmp_path / "spec" / "ac" / "tt" / missing).unlink()
    with pytest.raises(CostError, match=message):
        costs.benches(tmp_path)


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "ac").mkdir(parents=True)
    with pytest.raises(CostError, match="holds no run folder"):
        costs.benches(tmp_path)


@pytest.mark.parametrize("text, message", [(None, "report.json is missing"), ("{checks", "is not JSON"),
                                           ('{"checks": {"drc": {}}}', "no seconds"),
                                           ('{"checks": {"drc": {"seconds": "soon"}}}', "no seconds"),
                                           ('[]', "no seconds")])
def test_missing_or_garbled_report_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "report.json").write_text(text)
    with pytest.raises(CostError, match=message):
        costs.checks(tmp_path)


def test_command_line_fails_on_a_garbled_folder_and_without_one(tmp_path, capsys):
    assert costs.main(["costs", str(tmp_path)]) == 1
    assert "costs failed" in capsys.readouterr().err
    assert costs.main(["costs"]) == 2


def test_run_starts_at_its_deck_and_not_at_the_files_laid_out_before_it(tmp_path):
    folder = tmp_path / "spec" / "ota_dc" / "tt"
    write_run(folder, 1000, 7.0, log="command.log")
    cells = folder / "cells.spice"
    cells.write_text("* cells\n")
    os.utime(cells, (990, 990))
    assert costs.run_seconds(folder) == pytest.approx(7.0, abs=0.01)
