"""Mirror bench against hand calculation"""

import re
import shutil
import subprocess
from pathlib import Path

from southtile.cells.demo import PMIRROR

ROOT = Path(__file__).resolve().parents[1]


def hand_ratio(mirror):
    """Output over reference current from the summed W/L of each device."""
    unit = mirror.w / mirror.l
    reference = mirror.ratios[0] * 2 * unit
    output = mirror.ratios[1] * 2 * unit
    return output / reference


def bench_ratio(corner):
    """Run the mirror bench on the extracted netlist and read its ratio."""
    assert shutil.which("signoff"), "the signoff command is not on PATH"
    print(f"running the mirror bench at {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", "signoff/if_filter.toml", "mirror", "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(rf"^mirror {corner}: .*\bratio=([-+0-9.eE]+)", result.stdout, re.M)
    assert match, f"no ratio in the bench output:\n{result.stdout}"
    return float(match.group(1))


def test_hand_ratio_is_two():
    assert hand_ratio(PMIRROR.primitive) == 2.0


def test_bench_ratio_matches_hand_calculation_at_tt():
    measured = bench_ratio("tt")
    expected = hand_ratio(PMIRROR.primitive)
    assert abs(measured / expected - 1) < 0.02, f"bench {measured} against hand {expected}"
