"""Parameter checks"""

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


def count(name, value, minimum=1):
    """Check a whole count."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} = {value!r}: rule 'integer': {name} is a whole number, not a boolean")
    if not (value >= minimum):
        raise ValueError(f"{name} = {value!r}: rule 'minimum': {name} must be {minimum} or more")
    return int(value)


def device(value):
    """Check a device name and return its entry."""
    if not isinstance(value, str) or value not in sky130.DEVICES:
        known = ", ".join(sorted(sky130.DEVICES))
        raise ValueError(f"device = {value!r}: rule 'device': the device must be one of {known}")
    return sky130.DEVICES[value]


def choice(name, value, allowed):
    if not isinstance(value, str) or value not in allowed:
        raise ValueError(f"{name} = {value!r}: rule '{name}': {name} must be one of {', '.join(allowed)}")
    return value


def um(nm):
    """Format nm as um for SPICE and LEF."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
