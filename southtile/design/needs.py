"""Trim bank needs at the corners"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from southtile.design.cascade import ModelError
from southtile.design.elements import UNIT_LENGTH, UNIT_WIDTH, design, needed_capacitance
from southtile.design.study import read_table
from southtile.tech.resistance import CardError, SimulationError, card_resistance

CONFIG = Path("signoff/if_filter.toml")
LIMITS = Path("signoff/if_filter.limits.toml")
PASSIVES = {"high": "high", "low": "low", "typical": "typical"}
BANK = "gallery_cap_bank"
STRING = "gallery_string_20k"
STRING_UNITS = 8
STRING_TOLERANCE = 0.02


class NeedsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    passives: str


@dataclass(frozen=True)
class CornerNeed:
    """The least and the greatest integrating capacitance in farads that the filter needs at a corner,
    over the ends of the OTA's spread, with the resistor at rc_factor of the design's."""

    corner: Corner
    rc_factor: float
    least: float
    greatest: float


def read_corners(*paths):
    """The corners of the configuration files, in the order that they give them."""
    corners = []
    for path in paths:
        table = read_table(path, NeedsError, "configuration")
        for entry in table.get("corner", []):
            if not isinstance(entry, dict):
                raise NeedsError(f"{path}: a corner is not a table")
            name, process, temp = entry.get("name"), entry.get("process"), entry.get("temp")
            passives = entry.get("res", "typical")
            if not isinstance(name, str) or not isinstance(process, str):
                raise NeedsError(f"{path}: the corner {name!r} has no name or no process")
            if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
                raise NeedsError(f"{path}: the corner {name} has the temperature {temp!r}, not a number")
            if passives not in PASSIVES:
                raise NeedsError(f"{path}: the corner {name} has res = {passives!r}, where high, low or none "
                                 "is expected")
            if entry.get("cap", passives) != passives:
                raise NeedsError(f"{path}: the corner {name} has res and cap at different corners")
            corners.append(Corner(name, process, float(temp), PASSIVES[passives]))
    if not corners:
        raise NeedsError("the configuration gives no corner")
    return corners


def corner_need(filter_design, corner, resistance=card_resistance):
    """The needs at one corner, with the unit's resistance from its model card at the corner's temperature.

    The bank that the capacitance is measured on carries the corner's MiM spread itself, so the need is
    the capacitance that the corner's resistor asks for, and the load follows the design's bank.
    """
    ohms = resistance(UNIT_WIDTH, UNIT_LENGTH, corner.process, corner.passives, corner.temp)
    rc_factor = ohms / filter_design.unit_ohms
    sections = filter_design.sections("rounded")
    bank, load = filter_design.bank, filter_design.load

    def summing(factor):
        return load.at(bank.code_of(factor))

    found = [needed_capacitance(sections, ota, rc_factor, filter_design.frequency, summing, bank.switched_of)
             for ota in filter_design.ota.corners()]
    return CornerNeed(corner, rc_factor, min(found) * filter_design.capacitance,
                      max(found) * filter_design.capacitance)


def rows(needs):
    """The bank's rows of each corner as lines of TOML."""
    lines = []
    for need in needs:
        name = need.corner.name
        where = (f"at {name}, with res_xhigh_po at {need.rc_factor:.4f} of the design's unit by its model card "
                 f"at {need.corner.temp:g} C")
        lines += ["[[spec]]", f'name = "cap_reach_low_{name}"', f'cell = "{BANK}"', 'figure = "cap_code.c_code1"',
                  f"max = {need.least * 1e12:.4f}", 'unit = "pF"', f'corners = ["{name}"]',
                  f'reason = "the need is the corner\'s own"',
                  f'about = "Capacitance of side p at code 1, at most the least that the filter needs {where}"', ""]
        lines += ["[[spec]]", f'name = "cap_reach_high_{name}"', f'cell = "{BANK}"', 'figure = "cap_code.c_code30"',
                  f"min = {need.greatest * 1e12:.4f}", 'unit = "pF"', f'corners = ["{name}"]',
                  f'reason = "the need is the corner\'s own"',
                  f'about = "Capacitance of side p at code 30, at least the greatest that the filter needs {where}"',
                  ""]
    return lines


def string_rows(corners, resistance=card_resistance):
    """Rows that hold the 8-unit string within 2 % of its model card's value at each corner, in kohm."""
    lines = []
    for corner in corners:
        ohms = STRING_UNITS * resistance(UNIT_WIDTH, UNIT_LENGTH, corner.process, corner.passives, corner.temp)
        lines += ["[[spec]]", f'name = "string_r8_card_{corner.name}"', f'cell = "{STRING}"',
                  'figure = "res_string.r8"', f"min = {ohms * (1 - STRING_TOLERANCE) / 1e3:.3f}",
                  f"max = {ohms * (1 + STRING_TOLERANCE) / 1e3:.3f}", 'unit = "kΩ"', f'corners = ["{corner.name}"]',
                  'reason = "the model card\'s temperature coefficient at an end of the RC range"',
                  f'about = "Resistance of the 8-unit string within 2 % of {ohms / 1e3:.2f} kΩ, its model card\'s '
                  f'value at {corner.temp:g} C with the body\'s tc1 and tc2"', ""]
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Rows of the bank from the capacitance that the filter needs at each "
                                                 "corner, and rows of the string from its model card at the "
                                                 "project's own corners")
    parser.add_argument("--config", default=str(CONFIG), help="the project's configuration")
    parser.add_argument("--limits", default=str(LIMITS), help="the locked limits table")
    options = parser.parse_args(arguments)
    try:
        corners = read_corners(options.limits, options.config)
        own = read_corners(options.config)
        print("designing the filter", file=sys.stderr, flush=True)
        filter_design = design()
        needs = []
        for corner in corners:
            print(f"needs at {corner.name}", file=sys.stderr, flush=True)
            needs.append(corner_need(filter_design, corner))
        strings = string_rows(own)
    except (NeedsError, ModelError, CardError, SimulationError, ValueError) as error:
        print(f"needs failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows(needs) + strings))
    return 0


if __name__ == "__main__":
    sys.exit(main())
