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


def modelled(device, w, l, w_nm, l_nm):
    """Check that every corner's model of a device has a bin for the size."""
    model = sky130.DEVICES[device]["model"]
    for corner, bins in sky130.model_bins(device).items():
        for name, value, nm, low, high in (("w", w, w_nm, "w_min", "w_max"), ("l", l, l_nm, "l_min", "l_max")):
            least = min(getattr(item, low) for item in bins)
            greatest = max(getattr(item, high) for item in bins)
            if not least <= nm <= greatest:
                raise ValueError(f"{name} = {value!r}: rule 'model': the kit's {corner} model {model} covers "
                                 f"{name} from {um(least)} to {um(greatest)} um")
        if not any(item.w_min <= w_nm <= item.w_max and item.l_min <= l_nm <= item.l_max for item in bins):
            raise ValueError(f"w = {w!r}, l = {l!r}: rule 'model': no bin of the kit's {corner} model {model} "
                             "covers this size")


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
