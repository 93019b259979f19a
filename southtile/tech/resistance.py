"""Unit resistance from the kit model"""

import math
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from southtile.tech import sizes, sky130

PROBE_VOLTS = 0.01
SECONDS = 60


class SimulationError(RuntimeError):
    pass


def checked_unit(width, length):
    """The kit's cell of a unit size, with the size in nm, or a ValueError naming the rule."""
    width_nm = sizes.size("width", width, 0)
    cells = sky130.resistor_cells()
    if width_nm not in cells:
        allowed = ", ".join(sizes.um(nm) for nm in sorted(cells))
        raise ValueError(f"width = {width!r}: rule 'width': res_xhigh_po comes in the widths {allowed} um")
    cell = cells[width_nm]
    length_nm = sizes.size("length", length, 0)
    shortest = max(cell.l_min, sky130.rule_nm("P+ poly.1a") + 2 * sky130.RESISTOR_MARKER_OVERLAP)
    if not (length_nm >= shortest):
        raise ValueError(f"length = {length!r}: rule 'minimum': the kit's shortest {cell.model} is "
                         f"{sizes.um(shortest)} um, the body of 0.35 um that Magic's P+ poly.1a asks "
                         f"and the two contact regions of {sky130.RESISTOR_MARKER_OVERLAP} nm that reach into it")
    return cell, width_nm, length_nm


def unit_deck(model, length_nm, process, passives, temp):
    """An operating point of one unit, heads included, with a small voltage across it."""
    return (f"* one {model} unit\n" + sky130.model_header(process, passives)
            + f".temp {temp}\n"
            + f"Xunit a 0 0 {model} l={sizes.um(length_nm)}\n"
            + f"Vprobe a 0 {PROBE_VOLTS}\n"
            + ".control\nset num_threads=1\nop\n"
            + f"let resistance = {PROBE_VOLTS} / (-i(vprobe))\nprint resistance\n.endc\n.end\n")


def parse_resistance(text):
    """The resistance that the deck printed, or a SimulationError."""
    found = re.findall(r"^resistance\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise SimulationError(f"ngspice printed the resistance {len(found)} times, where once is expected")
    try:
        value = float(found[0])
    except ValueError:
        raise SimulationError(f"ngspice printed the resistance as {found[0]!r}, which is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise SimulationError(f"ngspice gave a resistance of {value}, where a positive finite one is expected")
    return value


def unit_resistance(width, length, process="tt", passives="typical", temp=27):
    """The resistance in ohms of one res_xhigh_po unit, heads included, from an ngspice operating point."""
    cell, _, length_nm = checked_unit(width, length)
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise ValueError(f"temp = {temp!r}: rule 'number': the temperature is a finite number in degrees C")
    deck = unit_deck(cell.model, length_nm, process, passives, temp)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="unit_resistance_") as folder:
        path = Path(folder) / "unit.sp"
        path.write_text(deck)
        try:
            run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                 timeout=SECONDS, cwd=folder)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice did not finish within {SECONDS} s") from None
    output = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^\s*Error", output, re.M):
        raise SimulationError(f"ngspice failed (exit {run.returncode}): {output.strip()[-400:]}")
    return parse_resistance(run.stdout)


def hand_resistance(width, length):
    """The resistance in ohms from the sheet resistance, the drawn squares and two heads.

    This is the formula of the kit's Magic device script, (2 term + rho l) / w.
    """
    cell, width_nm, length_nm = checked_unit(width, length)
    return (2 * cell.term + cell.rho * length_nm / 1000) / (width_nm / 1000)
