"""Butterworth poles"""

import cmath
import math
import numbers


def checked_count(name, value):
    """Check a whole count of 1 or more and return it as an int.

    This is params.count without its upper bound and without the kit, which
    params reads when it is imported.
    """
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} = {value!r}: rule 'integer': {name} is a whole number, not a boolean")
    if not (value >= 1):
        raise ValueError(f"{name} = {value!r}: rule 'minimum': {name} must be 1 or more")
    return int(value)


def checked_order(order):
    """Check a filter order and return it as an int."""
    return checked_count("order", order)


def checked_real(name, value, unit):
    """Check a finite number and return it as a float."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} = {value!r}: rule 'number': {name} is a finite number in {unit}")
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value!r}: rule 'finite': {name} is a finite number in {unit}")
    return float(value)


def checked_positive(name, value, unit):
    """Check a finite positive number and return it as a float."""
    value = checked_real(name, value, unit)
    if not (value > 0):
        raise ValueError(f"{name} = {value!r}: rule 'positive': {name} must be above 0 {unit}")
    return value


def poles(order):
    """The left-half-plane poles normalised to the -3 dB frequency, the real pole first, then by rising Q.

    Each complex pair is given by its member with the positive imaginary part.
    """
    order = checked_order(order)
    found = []
    for k in range(1, order + 1):
        pole = cmath.exp(1j * math.pi * (2 * k + order - 1) / (2 * order))
        if pole.imag >= -1e-12:
            found.append(complex(pole.real, 0.0) if abs(pole.imag) < 1e-12 else pole)
    return sorted(found, key=quality)


def quality(pole):
    """The Q of a pole pair, or 0.5 for a real pole, as the architecture writes a first-order section."""
    if pole.imag == 0:
        return 0.5
    return abs(pole) / (-2 * pole.real)


def section_qualities(order):
    """The Q of each section in the order of the cascade, by rising Q."""
    return [quality(pole) for pole in poles(order)]
