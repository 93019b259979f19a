"""Bench decks run on stand-in cells"""

import re
import shutil
import subprocess
from pathlib import Path

from southtile.tech.sky130 import model_header

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "standins"
SECONDS = 300


def run_on(deck, standin, folder, vdd=1.8, temp=27, params=()):
    """Run a bench deck on a stand-in netlist at tt, the deck's own lines after the header and cells.

    Returns ngspice's output and the figures it printed.
    """
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    title, _, body = (ROOT / "benches" / deck).read_text().replace("$ROOT", str(ROOT)).partition("\n")
    header = model_header("tt", "typical") + f".temp {temp}\n.param vdd={vdd}\n.option reltol=1e-4\n"

    # Put the parameters after the deck's own, as signoff does, since the last .param wins
    body, end, _ = body.rpartition("\n.end")
    if not end:
        raise ValueError(f"{deck} has no .end line")
    overrides = "".join(f".param {name}={value}\n" for name, value in params)
    path = Path(folder) / "run.sp"
    path.write_text(f"{title}\n{header}{(CASES / standin).read_text()}\n{body}\n{overrides}.end\n")
    print(f"running {deck} on {standin}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            timeout=SECONDS)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return output, figures
