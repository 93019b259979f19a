"""Sizes on the kit's grid"""

import math
import numbers

from southtile.tech import sky130

GRID_UM = sky130.GRID_NM / 1000.0


def size(name, value, minimum):
    """Check a size in um and return it in nm."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} = {value!r}: rule 'number': a size is a finite number in um")
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value!r}: rule 'finite': a size is a finite number in um")
    if not (value >= minimum):
        raise ValueError(f"{name} = {value!r}: rule 'minimum': {name} must be {minimum} um or more")
    steps = round(value / GRID_UM)
    if abs(steps * GRID_UM - value) > 1e-9:
        raise ValueError(f"{name} = {value!r}: rule 'grid': {name} must lie on the kit's {sky130.GRID_NM} nm grid")
    return steps * sky130.GRID_NM


def um(nm):
    """Format nm as um for SPICE and LEF."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
