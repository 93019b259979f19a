"""Bench runs through signoff"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/if_filter.toml"


def figures(bench, corner, schematic=False, at=None):
    """Run one bench at one corner, and at one value of each parameter in at, and return the figures it printed."""
    assert shutil.which("signoff"), "the signoff command is not on PATH"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner] + (["--schematic"] if schematic else [])
    for name, value in (at or {}).items():
        command += ["--at", f"{name}={value}"]
    print(f"running {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)

    # signoff sim judges every row of the bench at the corner it runs, rows of other corners too, and
    # exits with 1 when one misses, so a run counts when it printed the corner's figures
    assert result.returncode in (0, 1), result.stdout + result.stderr
    match = re.search(rf"^{bench} {corner}(?: \S+=\S+)*: (.*)$", result.stdout, re.M)
    assert match, f"no figures in the bench output:\n{result.stdout}"
    # a name printed more than once, as the steps of a search print theirs, comes as low..high
    values = {}
    for item in match.group(1).split(", "):
        name, _, number = item.partition("=")
        low, dots, high = number.partition("..")
        values[name] = (float(low), float(high)) if dots else float(number)
    return values


def extracted_wiring(cell):
    """Total wiring capacitance of each net in fF, from Magic's extracted netlist."""
    assert shutil.which("signoff"), "the signoff command is not on PATH"
    print(f"extracting {cell}", flush=True)
    result = subprocess.run(["signoff", "extract", CONFIG, cell], cwd=ROOT, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    totals = {}
    for line in (ROOT / "build" / "extracted" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C"):
            assert len(words) >= 4, f"unparsed capacitor line: {line}"
            value = float(words[3]) * 1e15
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + value
    assert totals, f"no capacitor in the extracted netlist of {cell}"
    return totals
