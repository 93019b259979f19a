"""Cascade model of the filter"""

import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial

from southtile.design.butterworth import checked_positive, checked_real

TOPOLOGIES = ("lossy_integrator", "tow_thomas")

# Resistances in kohm, capacitances in pF and the Laplace variable in rad/ns keep every coefficient near 1
KILOHM = 1e3
PICOFARAD = 1e-12
PER_NANOSECOND = 1e9

SWEEP_START = 0.1e6
SWEEP_STOP = 30e6
POINTS_PER_DECADE = 200
PEAK_STOP = 13.2e6
PASSBAND = 4.7e6
STOPBAND = 13.2e6
CROSSING_TOLERANCE = 1e-9
SEARCH_STEPS = 60


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Ota:
    """A one-pole OTA of gain-bandwidth unity_gain (Hz) and DC gain gain_db with an excess delay, or an
    ideal one.

    delay (s) is the phase that the OTA lags behind a one-pole amplifier at the design frequency, over
    the angular frequency, which its second stage and load put there. A negative delay is a lead.
    """

    unity_gain: float | None = None
    gain_db: float | None = None
    delay: float = 0.0

    def __post_init__(self):
        if (self.unity_gain is None) != (self.gain_db is None):
            raise ValueError(f"unity_gain = {self.unity_gain!r}, gain_db = {self.gain_db!r}: rule 'ota': "
                             "an OTA has both a unity-gain frequency and a DC gain, or neither when ideal")
        if self.unity_gain is not None:
            checked_positive("unity_gain", self.unity_gain, "Hz")
            checked_positive("gain_db", self.gain_db, "dB")
        delay = checked_real("delay", self.delay, "s")
        if self.unity_gain is None and delay != 0:
            raise ValueError(f"delay = {delay!r}: rule 'ota': an ideal OTA has no delay")

    @property
    def ideal(self):
        return self.unity_gain is None

    def inverse_gain(self, variable):
        """1/A(s) at s = variable (rad/ns), which is (s + wp) (1 + s delay) / (A0 wp)."""
        if self.ideal:
            return 0.0 * variable
        gain = 10 ** (self.gain_db / 20)
        pole = 2 * math.pi * self.unity_gain / gain / PER_NANOSECOND
        return (variable + pole) * (1 + variable * self.delay * PER_NANOSECOND) / (gain * pole)


@dataclass(frozen=True)
class Section:
    """One section of the cascade, in ohms and farads.

    A lossy integrator has its input resistor of `resistance`, its feedback resistor of `damping` and its
    capacitor. A Tow-Thomas biquad has three resistors of `resistance` (input, second integrator, loop),
    its damping resistor and two capacitors of `capacitance`, and a coupling capacitor in series with
    its input resistor unless `coupling` is 0. Each summing node carries `summing` to ground, the trim
    bank's top-plate load and the OTA's input. The fraction `switched` of each integrating capacitor
    sits behind the trim switches, which delay it by switch_time (s), their resistance times its
    capacitance.
    """

    topology: str
    resistance: float
    damping: float
    capacitance: float
    coupling: float = 0.0
    summing: float = 0.0
    switched: float = 0.0
    switch_time: float = 0.0

    def __post_init__(self):
        if not isinstance(self.topology, str) or self.topology not in TOPOLOGIES:
            raise ValueError(f"topology = {self.topology!r}: rule 'topology': a section is one of "
                             f"{', '.join(TOPOLOGIES)}")
        for name, unit in (("resistance", "ohm"), ("damping", "ohm"), ("capacitance", "F")):
            checked_positive(name, getattr(self, name), unit)
        coupling = checked_real("coupling", self.coupling, "F")
        if not (coupling >= 0):
            raise ValueError(f"coupling = {coupling!r}: rule 'coupling': the coupling capacitor is a finite "
                             "number of 0 F or more, 0 for none")
        if self.topology == "lossy_integrator" and coupling != 0:
            raise ValueError(f"coupling = {coupling!r}: rule 'coupling': the lossy integrator is DC coupled")
        summing = checked_real("summing", self.summing, "F")
        if not (summing >= 0):
            raise ValueError(f"summing = {summing!r}: rule 'summing': the summing-node load is a finite number "
                             "of 0 F or more")
        switched = checked_real("switched", self.switched, "of C")
        if not (0 <= switched <= 1):
            raise ValueError(f"switched = {switched!r}: rule 'switched': the switched fraction of C lies from 0 "
                             "to 1")
        switch_time = checked_real("switch_time", self.switch_time, "s")
        if not (switch_time >= 0):
            raise ValueError(f"switch_time = {switch_time!r}: rule 'switch_time': the switches' time constant "
                             "is 0 s or more")

    @property
    def centre(self):
        """The ideal section's pole frequency in Hz."""
        return 1 / (2 * math.pi * self.resistance * self.capacitance)


def checked_factor(name, value):
    return checked_positive(name, value, "times nominal")


def transfer(section, ota, resistance_factor=1.0, capacitance_factor=1.0, variable=None):
    """Numerator and denominator of the differential gain, polynomials in s (rad/ns).

    Given an array of values of s as variable, it returns the two at each value instead, from the same
    expressions, which is many times faster than building the polynomials.

    Each OTA is a voltage amplifier of gain A(s) whose inverting input is the summing node, and the
    crossing of the loop wires is an inversion. resistance_factor scales every resistor, and
    capacitance_factor scales the integrating capacitors but neither the coupling capacitor nor the
    summing-node load. The load draws s Cs v from each summing node, where v is -vo / A. The switched
    part of an integrating capacitor has the admittance s C / (1 + s switch_time), so every term is
    multiplied by 1 + s switch_time to keep the gain a ratio of polynomials.
    """
    factor_r = checked_factor("resistance_factor", resistance_factor)
    factor_c = checked_factor("capacitance_factor", capacitance_factor)
    s = Polynomial([0.0, 1.0]) if variable is None else variable
    inverse = ota.inverse_gain(s)
    conductance = KILOHM / (section.resistance * factor_r)
    damping = KILOHM / (section.damping * factor_r)
    capacitance = section.capacitance * factor_c / PICOFARAD
    lag = 1 + section.switch_time * PER_NANOSECOND * s
    integrating = capacitance * s * ((1 - section.switched) * lag + section.switched)
    load = section.summing / PICOFARAD * s * inverse * lag
    gain_error = 1 + inverse
    conductance_lag = conductance * lag

    # lossy integrator
    if section.topology == "lossy_integrator":
        denominator = (integrating + damping * lag) * gain_error + conductance_lag * inverse + load
        return trimmed(conductance_lag + 0.0 * s, variable), trimmed(denominator, variable)

    # input branch, with its coupling capacitor when there is one
    if section.coupling:
        coupling = section.coupling / PICOFARAD
        branch_numerator = coupling * s
        branch_denominator = 1.0 + coupling / conductance * s
    else:
        branch_numerator = conductance + 0.0 * s
        branch_denominator = 1.0 + 0.0 * s

    # damped and lossless integrators, closed by the crossed loop resistor
    damped = (integrating + damping * lag) * gain_error * branch_denominator \
        + (branch_numerator + conductance * branch_denominator) * lag * inverse + load * branch_denominator
    lossless = integrating * gain_error + conductance_lag * inverse + load
    denominator = damped * lossless + conductance * conductance * branch_denominator * lag * lag
    return trimmed(conductance * branch_numerator * lag * lag, variable), trimmed(denominator, variable)


def trimmed(polynomial, variable):
    """Drop the zero coefficients of the highest powers that a term of no switches or no delay leaves."""
    return polynomial.trim() if variable is None else polynomial


def poles(section, ota, resistance_factor=1.0, capacitance_factor=1.0):
    """The section's poles in rad/s."""
    _, denominator = transfer(section, ota, resistance_factor, capacitance_factor)
    return np.sort_complex(denominator.roots() * PER_NANOSECOND)


def section_quality(section, ota):
    """Q and pole frequency (Hz) of the section's dominant pair."""
    return pair_quality(poles(section, ota), 2 * math.pi * section.centre)


def pair_quality(found, centre):
    """Q and pole frequency (Hz) of the two poles nearest `centre` (rad/s) on a log scale."""
    if len(found) < 2:
        raise ModelError(f"{len(found)} pole found, where a pair is expected")
    first, second = sorted(found, key=lambda pole: abs(math.log(abs(pole) / centre)))[:2]
    natural = math.sqrt(abs(first * second))
    damping = -(first + second).real
    if not (damping > 0):
        raise ModelError("the dominant pair is not in the left half plane")
    return natural / damping, natural / (2 * math.pi)


def sweep_frequencies():
    decades = math.log10(SWEEP_STOP / SWEEP_START)
    return np.geomspace(SWEEP_START, SWEEP_STOP, int(round(decades * POINTS_PER_DECADE)) + 1)


def gain_of(sections, ota, resistance_factor, capacitance_factor, frequencies):
    """The cascade's gain in dB at an array of frequencies in Hz."""
    variable = 2j * math.pi * np.asarray(frequencies, dtype=float) / PER_NANOSECOND
    response = np.ones_like(variable)
    for section in sections:
        numerator, denominator = transfer(section, ota, resistance_factor, capacitance_factor, variable)
        response = response * numerator / denominator
    return 20 * np.log10(np.abs(response))


@dataclass(frozen=True)
class Figures:
    """The ac bench's figures: f3db in Hz, and atten_13m2, droop_4m7 and gain_4m7 in dB."""

    f3db: float
    atten_13m2: float
    droop_4m7: float
    gain_4m7: float


def figures(sections, ota, resistance_factor=1.0, capacitance_factor=1.0):
    """The figures of the cascade."""
    if len(sections) == 0:
        raise ValueError("sections = []: rule 'sections': a cascade has one section or more")
    return figures_of(lambda frequencies: gain_of(sections, ota, resistance_factor, capacitance_factor, frequencies))


def figures_of(gain):
    """The figures of a response whose gain in dB at an array of frequencies in Hz gain() gives.

    The peak is the highest gain from 0.1 to 13.2 MHz. f3db is the first frequency above the peak
    where the gain falls 3 dB below it.
    """
    frequencies = sweep_frequencies()
    gains = np.asarray(gain(frequencies), dtype=float)
    if gains.shape != frequencies.shape or not np.all(np.isfinite(gains)):
        raise ModelError("the cascade's gain is not finite somewhere in the sweep")
    passband, stopband = gain(np.array([PASSBAND, STOPBAND]))

    # take the peak at 4.7 MHz itself when it lies between two sweep points
    band = frequencies <= PEAK_STOP
    peak_index = int(np.argmax(np.where(band, gains, -np.inf)))
    peak = max(gains[peak_index], passband)
    below = np.nonzero(gains[peak_index:] < peak - 3)[0]
    if len(below) == 0:
        raise ModelError(f"the gain stays within 3 dB of its peak up to {SWEEP_STOP / 1e6:g} MHz")
    high = peak_index + int(below[0])
    low = high - 1

    # refine the crossing by regula falsi on a log scale, with the Illinois step
    def excess(logarithm):
        return float(gain(np.array([math.exp(logarithm)]))[0]) - (peak - 3)

    lower, upper = math.log(frequencies[low]), math.log(frequencies[high])
    lower_excess, upper_excess = excess(lower), excess(upper)
    side = 0
    for _ in range(SEARCH_STEPS):
        middle = upper - upper_excess * (upper - lower) / (upper_excess - lower_excess)
        middle_excess = excess(middle)
        if abs(middle_excess) < CROSSING_TOLERANCE:
            break
        if middle_excess > 0:
            lower, lower_excess = middle, middle_excess
            if side == -1:
                upper_excess /= 2
            side = -1
        else:
            upper, upper_excess = middle, middle_excess
            if side == 1:
                lower_excess /= 2
            side = 1
    else:
        raise ModelError(f"the -3 dB crossing did not settle within {SEARCH_STEPS} steps")
    return Figures(f3db=math.exp(middle), atten_13m2=float(passband - stopband),
                   droop_4m7=float(peak - passband), gain_4m7=float(passband))
