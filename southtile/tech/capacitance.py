"""MiM capacitor sizes from the kit"""

import functools
import math
import numbers
import re
from collections import namedtuple

from southtile.tech import sizes, sky130

MODEL = "sky130_fd_pr__cap_mim_m3_1"

MimCell = namedtuple("MimCell", "model w_min w_max l_min l_max carea cperi")
MimModel = namedtuple("MimModel", "farads_per_um2 growth_um")


class CapacitanceError(RuntimeError):
    pass


def parse_mim_defaults(text):
    """Size limits in nm, and area (fF/um2) and edge (fF/um) capacitance, from Magic's device defaults."""
    values = sky130.device_defaults(text, MODEL, ("wmin", "wmax", "lmin", "lmax", "carea", "cperi"),
                                    CapacitanceError)
    for key in values:
        if not (math.isfinite(values[key]) and values[key] > 0):
            raise CapacitanceError(f"the defaults of {MODEL} give {key} = {values[key]}, not a positive number")
    limits = [sky130.up_to_grid(values[key]) for key in ("wmin", "wmax", "lmin", "lmax")]
    for low, high in (("wmin", "wmax"), ("lmin", "lmax")):
        if not (values[low] <= values[high]):
            raise CapacitanceError(f"the defaults of {MODEL} give {low} = {values[low]} above {high} = {values[high]}")
    return MimCell(MODEL, *limits, values["carea"], values["cperi"])


def parse_mim_model(text):
    """Capacitance per area and side growth of the kit model, from a parameters_cap file."""
    found = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{key}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                          text, re.M)
        if not match:
            raise CapacitanceError(f"the capacitor parameters give no {key} in the form {{value + corner_factor*step}}")
        try:
            found[key] = float(match.group(1)) + float(match.group(2))
        except ValueError:
            raise CapacitanceError(f"the capacitor parameters give {key} with a garbled number") from None
    if not (found["sw_cap_mim_ca"] > 0):
        raise CapacitanceError(f"the capacitor parameters give sw_cap_mim_ca = {found['sw_cap_mim_ca']}")
    return MimModel(found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6)


@functools.lru_cache(maxsize=None)
def mim_cell():
    return parse_mim_defaults(sky130._read(sky130.magic_cells()))


@functools.lru_cache(maxsize=None)
def mim_model(passives="typical"):
    path = sky130.combined_models() / "continuous" / f"parameters_cap_{sky130.passive_level(passives)}.spice"
    return parse_mim_model(sky130._read(path))


def checked_farads(name, value):
    """A capacitance in farads that is a positive finite number, or a ValueError naming the rule."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
            or not (value > 0):
        raise ValueError(f"{name} = {value!r}: rule 'positive': {name} is a positive finite number in farads")
    return float(value)


def checked_side(name, value, low, high):
    """A unit side in nm within the kit's cell limits, or a ValueError naming the rule."""
    nm = sizes.size(name, value, 0)
    if not (low <= nm <= high):
        raise ValueError(f"{name} = {value!r}: rule 'kit': {MODEL} takes {name} from {sizes.um(low)} to "
                         f"{sizes.um(high)} um")
    return nm


def kit_sides(width, length):
    """Check both sides of a unit against the kit's cell limits."""
    cell = mim_cell()
    checked_side("width", width, cell.w_min, cell.w_max)
    checked_side("length", length, cell.l_min, cell.l_max)


def unit_capacitance(width, length, passives="typical"):
    """Capacitance in farads of one unit, as the kit model computes it."""
    kit_sides(width, length)
    model = mim_model(passives)
    return model.farads_per_um2 * (width + model.growth_um) * (length + model.growth_um)


def hand_capacitance(width, length):
    """Capacitance in farads of one unit from Magic's area and edge capacitance."""
    kit_sides(width, length)
    cell = mim_cell()
    return (cell.carea * width * length + cell.cperi * 2 * (width + length)) * 1e-15


def square_side(capacitance, passives="typical"):
    """The side in um on the grid of the square unit nearest a capacitance in farads."""
    capacitance = checked_farads("capacitance", capacitance)
    model = mim_model(passives)
    exact = math.sqrt(capacitance / model.farads_per_um2) - model.growth_um
    cell = mim_cell()
    least, most = max(cell.w_min, cell.l_min), min(cell.w_max, cell.l_max)
    steps = exact / sizes.GRID_UM
    if not (least <= steps * sky130.GRID_NM <= most):
        raise ValueError(f"capacitance = {capacitance!r}: rule 'kit': a square unit of this capacitance has a side "
                         f"of {exact:.3f} um, outside the kit's {sizes.um(least)} to {sizes.um(most)} um")

    def error(step):
        side = step * sizes.GRID_UM
        return abs(model.farads_per_um2 * (side + model.growth_um) ** 2 - capacitance)

    best = min((math.floor(steps), math.ceil(steps)), key=error)
    side = round(best * sizes.GRID_UM, 3)
    checked_side("side", side, least, most)
    return side


def length_for(capacitance, width, passives="typical"):
    """The length in um on the grid that gives a unit of a width in um the capacitance nearest one in farads."""
    capacitance = checked_farads("capacitance", capacitance)
    cell = mim_cell()
    checked_side("width", width, cell.w_min, cell.w_max)
    model = mim_model(passives)
    exact = capacitance / (model.farads_per_um2 * (width + model.growth_um)) - model.growth_um
    steps = exact / sizes.GRID_UM
    if not (cell.l_min <= steps * sky130.GRID_NM <= cell.l_max):
        raise ValueError(f"capacitance = {capacitance!r}: rule 'kit': a unit of this capacitance {width} um wide is "
                         f"{exact:.3f} um long, outside the kit's {sizes.um(cell.l_min)} to {sizes.um(cell.l_max)} um")
    length = round(round(steps) * sizes.GRID_UM, 3)
    checked_side("length", length, cell.l_min, cell.l_max)
    return length
