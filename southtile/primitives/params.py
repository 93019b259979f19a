"""Parameter checks"""

import numbers
import re
from dataclasses import dataclass

from southtile.tech import sky130
from southtile.tech.sizes import um


@dataclass(frozen=True)
class Bound:
    """The largest value of a count, and why."""

    most: int
    reason: str


# Largest counts
ROW_FINGERS = Bound(320, "a row of 320 fingers at the shortest gate is 0.2 mm long, "
                         "the side of the filter's 42,000 um2 of MiM")
PAIR_FINGERS = Bound(ROW_FINGERS.most // 2, "the two devices of a pair share one row")
END_DUMMIES = Bound(16, "16 dummies at each end span 10 um or more, past the few um over which edge effects act")
MIRROR_RATIO = Bound(64, "64 units give 640 uA from the filter's 10 uA reference, "
                         "more than twice the most an OTA may draw")
MIRROR_OUTPUTS = Bound(16, "16 outputs are more than three times the five OTAs that the filter's bias mirror feeds")
MIRROR_UNITS = Bound(ROW_FINGERS.most // 2, "the mirror's units of two fingers share one row")
STRING_UNITS = Bound(320, "320 units are twice the 160 units of 2.5 kohm in the filter's 400 kohm vcm divider")
STRING_GROUP = Bound(STRING_UNITS.most, "the units of a group are part of the string's units")
STRING_TAP = Bound(STRING_UNITS.most - 1, "a tap is a node between two groups of the longest string")
MIM_UNITS = Bound(256, "Magic takes 2 to 3 minutes to extract 256 MiM units")
COUPLING_UNITS = Bound(MIM_UNITS.most // 2, "both sides of a coupling capacitor share one MiM array")
MIM_GROUPS = Bound(14, "14 groups hold both halves of a trim bank of six bits")
MIM_DUMMY_RINGS = Bound(1, "one ring of dummy units gives every active unit the same neighbours")
BANK_BITS = Bound(6, "six bits switch 63 units a side, which with the fixed part fill the MiM array")
TRACK_SPREAD = Bound(4, "four least pitches part the drain tracks of a switch row well past their coupling")
CELL_NAME = Bound(240, "Magic and signoff write a cell to files of its name and a suffix such as .res.ext, "
                       "and Linux holds a file name to 255 bytes")

# Cell names
NAME_PATTERN = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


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


def count(name, value, minimum, bound):
    """Check a whole count from minimum to the bound."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} = {value!r}: rule 'integer': {name} is a whole number, not a boolean")
    if not (value >= minimum):
        raise ValueError(f"{name} = {value!r}: rule 'minimum': {name} must be {minimum} or more")
    if not (value <= bound.most):
        raise ValueError(f"{name} = {value!r}: rule 'maximum': {name} must be {bound.most} or less, "
                         f"as {bound.reason}")
    return int(value)


def cell_name(value, room=0):
    """Check a cell's name, keeping room characters free for the names of the parts it derives from it."""
    most = CELL_NAME.most - room
    spare = f", {most} here, as the cell adds up to {room} to name its parts" if room else ""
    if not isinstance(value, str) or not NAME_PATTERN.fullmatch(value) or not (len(value) <= most):
        raise ValueError(f"name = {value!r}: rule 'name': a cell's name is a letter, then letters, digits and "
                         f"underscores, {CELL_NAME.most} characters at most{spare}, because SPICE and LEF end a "
                         "name at a space, ngspice reads a dot as a level of hierarchy, a Verilog name begins with "
                         f"a letter or underscore, and {CELL_NAME.reason}")
    return value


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
