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
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"
HEADS = ("rend1", "rend2")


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
    return parse_resistance(run_deck(unit_deck(cell.model, length_nm, process, passives, temp)))


def run_deck(deck):
    """Run an ngspice deck in a folder of its own and return what it printed."""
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
    return run.stdout


def hand_resistance(width, length):
    """The resistance in ohms from the sheet resistance, the drawn squares and two heads.

    This is the formula of the kit's Magic device script, (2 term + rho l) / w.
    """
    cell, width_nm, length_nm = checked_unit(width, length)
    return (2 * cell.term + cell.rho * length_nm / 1000) / (width_nm / 1000)


class CardError(RuntimeError):
    pass


def card_models_file():
    return sky130.combined_models() / "continuous/models_resistors.spice"


def parse_coefficient(text, model):
    """tc1 as (constant, per ohm of sheet resistance) from a number or {a-b*sheet} or {a+b*sheet}."""
    text = text.strip()
    if re.fullmatch(NUMBER, text):
        return float(text), 0.0
    match = re.fullmatch(rf"\{{\s*({NUMBER})\s*([-+])\s*({NUMBER})\s*\*\s*{SHEET_PARAMETER}\s*\}}", text)
    if not match:
        raise CardError(f"the kit's {model} card gives tc1 = {text!r}, which is neither a number nor "
                        f"a number plus a multiple of {SHEET_PARAMETER}")
    constant, sign, slope = match.groups()
    return float(constant), (-1.0 if sign == "-" else 1.0) * float(slope)


def parse_card(text):
    """The temperature coefficients of res_xhigh_po's body and heads from the kit's combined model file.

    Each is (tc1, tc1 per ohm of sheet resistance, tc2, tnom), read from the cards resbody and reshead
    inside the subcircuit sky130_fd_pr__res_xhigh_po.
    """
    block = re.search(rf"^\.subckt\s+{sky130.RESISTOR_MODEL}\s(.*?)^\.ends", text, re.M | re.S)
    if not block:
        raise CardError(f"the model file has no subcircuit {sky130.RESISTOR_MODEL}")
    cards = {}
    for kind, model in (("body", "resbody"), ("head", "reshead")):
        match = re.search(rf"^\.model\s+{model}\s+r\s+tc1\s*=\s*(\{{[^}}]*\}}|{NUMBER})\s+tc2\s*=\s*({NUMBER})"
                          rf"\s+tnom\s*=\s*({NUMBER})\s*$", block.group(1), re.M)
        if not match:
            raise CardError(f"the subcircuit {sky130.RESISTOR_MODEL} has no card {model} with tc1, tc2 and tnom")
        constant, slope = parse_coefficient(match.group(1), model)
        cards[kind] = (constant, slope, float(match.group(2)), float(match.group(3)))
    return cards


def temperature_factor(card, sheet, temp):
    """A card's resistance at temp over its resistance at tnom."""
    constant, slope, tc2, tnom = card
    delta = temp - tnom
    return 1 + (constant + slope * sheet) * delta + tc2 * delta * delta


def card_deck(model, length_nm, process, passives, temp):
    """The unit deck, which also prints the sheet resistance and the heads at tnom."""
    heads = " + ".join(f"@r.xunit.x0.{head}[resistance]" for head in HEADS)
    return (unit_deck(model, length_nm, process, passives, temp).replace(".control\n", (
        f"Rsheet sheet 0 {{{SHEET_PARAMETER}}}\nVsheet sheet 0 1\n.control\n"))
        .replace("print resistance\n", f"let sheet = 1 / (-i(vsheet))\nlet heads = {heads}\n"
                                       "print resistance sheet heads\n"))


def parse_card_run(text):
    """The unit's resistance, the sheet resistance and the heads that the card deck printed."""
    values = {}
    for name in ("resistance", "sheet", "heads"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise SimulationError(f"ngspice printed {name} {len(found)} times, where once is expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SimulationError(f"ngspice printed {name} as {found[0]!r}, which is not a number") from None
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise SimulationError(f"ngspice gave {name} = {values[name]}, where a positive finite number is expected")
    return values


def card_resistance(width, length, process="tt", passives="typical", temp=27):
    """The resistance in ohms of one res_xhigh_po unit at temp with the model card's temperature coefficient
    on its body.

    The combined library draws the body as a behavioural resistor, and ngspice drops the tc1 and tc2 of
    its card, so unit_resistance holds the body at its tnom value at every temperature while the heads
    follow theirs. This takes the heads at tnom and the body from an ngspice run, and applies each
    card's coefficients itself.
    """
    cell, _, length_nm = checked_unit(width, length)
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise ValueError(f"temp = {temp!r}: rule 'number': the temperature is a finite number in degrees C")
    cards = parse_card(sky130._read(card_models_file()))
    output = run_deck(card_deck(cell.model, length_nm, process, passives, temp))
    values = parse_card_run(output)
    heads = values["heads"] * temperature_factor(cards["head"], values["sheet"], temp)
    body = values["resistance"] - heads
    if not (body > 0):
        raise SimulationError(f"the heads ({heads:.1f} ohm) leave no body in {values['resistance']:.1f} ohm")
    return heads + body * temperature_factor(cards["body"], values["sheet"], temp)
