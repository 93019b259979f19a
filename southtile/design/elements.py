"""Filter element values"""

import dataclasses
import math
import numbers
from dataclasses import dataclass

from southtile.design import butterworth
from southtile.design.butterworth import checked_positive, checked_real
from southtile.design.cascade import TOPOLOGIES, ModelError, Ota, Section, figures, section_quality

FREQUENCY = 6.6e6
ORDER = 5
UNITS_PER_RESISTOR = 8
UNIT_WIDTH = 1.41
UNIT_LENGTH = 1.66
COUPLING = 16e-12
HALF_UNIT = 0.5
BITS = 5
RC_RANGE = (0.643, 1.497)
UNIT_SPREAD = 0.15
CODE_MARGIN = 1.5
SPARE_CODES = 1
SEARCH_STEPS = 60


@dataclass(frozen=True)
class OtaSpread:
    """The OTA's unity-gain frequency at its slowest corner (Hz), fastest over slowest, and its DC gain.

    gain_db is the lowest loaded DC gain, which the predistortion takes, and gain_spread_db how far the
    highest lies above it.
    """

    slowest: float = 70e6
    spread: float = 1.7
    gain_db: float = 43.0
    gain_spread_db: float = 5.0

    def __post_init__(self):
        checked_positive("slowest", self.slowest, "Hz")
        checked_positive("spread", self.spread, "times")
        if not (self.spread >= 1):
            raise ValueError(f"spread = {self.spread!r}: rule 'spread': the fastest corner over the slowest is "
                             "1 or more")
        checked_positive("gain_db", self.gain_db, "dB")
        spread = checked_real("gain_spread_db", self.gain_spread_db, "dB")
        if not (spread >= 0):
            raise ValueError(f"gain_spread_db = {spread!r}: rule 'spread': the gain spread is a finite number "
                             "of 0 dB or more")

    @property
    def fastest(self):
        return self.slowest * self.spread

    @property
    def centre(self):
        """The geometric centre of the unity-gain spread."""
        return self.slowest * math.sqrt(self.spread)

    def centre_ota(self):
        return Ota(self.centre, self.gain_db)

    def corners(self):
        """The four ends of the spread: slowest and fastest, at the lowest and the highest gain."""
        return [Ota(frequency, gain) for frequency in (self.slowest, self.fastest)
                for gain in (self.gain_db, self.gain_db + self.gain_spread_db)]


@dataclass(frozen=True)
class Damping:
    """The damping string of one section, in units of R / 8."""

    name: str
    quality: float
    ideal_units: float
    predistorted_units: float
    units: float
    centre_error: float
    least_error: float
    greatest_error: float


@dataclass(frozen=True)
class Bank:
    """The trim bank of every integrating capacitor, as fractions of the nominal capacitor C."""

    fixed: float
    unit: float
    bits: int
    lowest_code: float
    highest_code: float

    @property
    def top(self):
        return 2 ** self.bits - 1

    def capacitance_factor(self, code, unit_factor=1.0):
        """The bank at a code over C, with the switched units scaled by unit_factor."""
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= self.top:
            raise ValueError(f"code = {code!r}: rule 'code': the trim code is a whole number from 0 to {self.top}")
        checked_positive("unit_factor", unit_factor, "times nominal")
        return self.fixed + code * self.unit * unit_factor


@dataclass(frozen=True)
class Design:
    """Element values of the cascade, in ohms and farads."""

    frequency: float
    order: int
    unit_ohms: float
    resistance: float
    capacitance: float
    coupling: float
    topologies: tuple
    dampings: tuple
    bank: Bank
    ota: OtaSpread
    rc_range: tuple
    unit_spread: float

    def sections(self, which="rounded"):
        """The sections with the damping of the Butterworth Q ("ideal"), the exact "predistorted" one or the
        one built from half units ("rounded")."""
        field = {"ideal": "ideal_units", "predistorted": "predistorted_units", "rounded": "units"}
        if which not in field:
            raise ValueError(f"which = {which!r}: rule 'which': the damping is one of {', '.join(field)}")
        return [section_of(topology, self, getattr(damping, field[which]))
                for topology, damping in zip(self.topologies, self.dampings)]


def section_of(topology, design, units):
    unit = design.resistance / UNITS_PER_RESISTOR
    coupling = design.coupling if topology == "tow_thomas" else 0.0
    return Section(topology, design.resistance, units * unit, design.capacitance, coupling)


def checked_topologies(topologies, qualities):
    if not isinstance(topologies, (tuple, list)) or len(topologies) != len(qualities):
        raise ValueError(f"topologies = {topologies!r}: rule 'topologies': one topology for each of the "
                         f"{len(qualities)} sections")
    for topology, quality in zip(topologies, qualities):
        if not isinstance(topology, str) or topology not in TOPOLOGIES:
            raise ValueError(f"topology = {topology!r}: rule 'topology': a section is one of {', '.join(TOPOLOGIES)}")
        wanted = "lossy_integrator" if quality == 0.5 else "tow_thomas"
        if topology != wanted:
            raise ValueError(f"topology = {topology!r}: rule 'topology': a section of Q {quality:.4f} is a {wanted}")
    return tuple(topologies)


def quality_of(section, ota):
    return section_quality(section, ota)[0]


def predistort(topology, design, quality, ota):
    """The damping in units of R / 8 that gives the section the Butterworth Q with this OTA."""
    ideal = quality * UNITS_PER_RESISTOR
    low, high = 0.25 * ideal, 2.0 * ideal
    if not (quality_of(section_of(topology, design, low), ota) < quality
            < quality_of(section_of(topology, design, high), ota)):
        raise ModelError(f"no damping from {low:.3f} to {high:.3f} units gives a Q of {quality:.4f}")
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        if quality_of(section_of(topology, design, middle), ota) < quality:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def quality_errors(topology, design, units, quality, otas):
    return [quality_of(section_of(topology, design, units), ota) / quality - 1 for ota in otas]


def round_damping(name, topology, design, quality, spread):
    """Round the predistorted damping to half units, keeping the smaller worst Q error over the spread."""
    if topology == "lossy_integrator":
        units = float(UNITS_PER_RESISTOR)
        return Damping(name, quality, units, units, units, 0.0, 0.0, 0.0)
    exact = predistort(topology, design, quality, spread.centre_ota())
    below = max(HALF_UNIT, math.floor(exact / HALF_UNIT) * HALF_UNIT)
    above = max(HALF_UNIT, math.ceil(exact / HALF_UNIT) * HALF_UNIT)
    choices = []
    for units in sorted({below, above}):
        errors = quality_errors(topology, design, units, quality, spread.corners())
        centre = quality_errors(topology, design, units, quality, [spread.centre_ota()])[0]
        choices.append((max(abs(error) for error in errors), abs(centre), units, centre, errors))
    _, _, units, centre, errors = min(choices)
    return Damping(name, quality, quality * UNITS_PER_RESISTOR, exact, units, centre, min(errors), max(errors))


def needed_capacitance(sections, ota, resistance_factor, frequency):
    """The integrating capacitance over C that puts f3db at the design frequency."""
    low, high = 0.5 / resistance_factor, 2.0 / resistance_factor

    def f3db(factor):
        return figures(sections, ota, resistance_factor, factor).f3db

    if not (f3db(high) < frequency < f3db(low)):
        raise ModelError(f"no capacitance from {low:.3f} to {high:.3f} C puts f3db at {frequency / 1e6:g} MHz "
                         f"at an RC factor of {resistance_factor}")
    for _ in range(SEARCH_STEPS):
        middle = math.sqrt(low * high)
        if f3db(middle) > frequency:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def size_bank(least, greatest, bits=BITS, unit_spread=UNIT_SPREAD, margin=CODE_MARGIN):
    """Fixed part and unit over C that put the least needed capacitance at code `margin` with units
    unit_spread too large, and the greatest at `margin` codes below the top with units unit_spread too small."""
    top = 2 ** butterworth.checked_count("bits", bits) - 1
    checked_positive("least", least, "C")
    checked_positive("greatest", greatest, "C")
    if not (greatest > least):
        raise ValueError(f"greatest = {greatest!r}: rule 'range': the greatest needed capacitance must lie above "
                         f"the least ({least!r})")
    if not (0 <= checked_real("unit_spread", unit_spread, "times") < 1):
        raise ValueError(f"unit_spread = {unit_spread!r}: rule 'spread': the unit spread lies from 0 to below 1")
    span = (1 - unit_spread) * (top - margin) - (1 + unit_spread) * margin
    if not (span > 0):
        raise ModelError(f"a {bits}-bit bank has no room for a margin of {margin} codes at each end")
    unit = (greatest - least) / span
    fixed = least - (1 + unit_spread) * unit * margin
    if not (fixed > 0):
        raise ModelError(f"the bank's fixed part comes out at {fixed:.4f} C, where a positive one is needed")
    return fixed, unit


def check_spare(lowest, highest, top, spare=SPARE_CODES):
    """Fail unless both needed codes lie at least `spare` whole codes inside 0 to top."""
    if not (lowest >= spare):
        raise ModelError(f"the highest RC needs code {lowest:.2f}, less than {spare} code inside 0")
    if not (highest <= top - spare):
        raise ModelError(f"the lowest RC needs code {highest:.2f}, less than {spare} code inside {top}")


def design(frequency=FREQUENCY, order=ORDER, ota=OtaSpread(), unit_ohms=None,
           topologies=("lossy_integrator", "tow_thomas", "tow_thomas"), coupling=COUPLING,
           bits=BITS, rc_range=RC_RANGE, unit_spread=UNIT_SPREAD):
    """Element values of the cascade from the design frequency, the OTA's spread and the kit's unit.

    unit_ohms is the resistance of one 1.41 by 1.66 um res_xhigh_po unit, heads included, from an ngspice
    operating point of the kit model at tt when it is not given.
    """
    frequency = checked_positive("frequency", frequency, "Hz")
    order = butterworth.checked_order(order)
    qualities = butterworth.section_qualities(order)
    topologies = checked_topologies(topologies, qualities)
    if not isinstance(ota, OtaSpread):
        raise ValueError(f"ota = {ota!r}: rule 'ota': the OTA is given as an OtaSpread")
    low_rc, high_rc = (checked_positive("rc_range", value, "times nominal") for value in rc_range)
    if not (low_rc < 1 < high_rc):
        raise ValueError(f"rc_range = {rc_range!r}: rule 'range': the RC range runs from below 1 to above 1")
    if unit_ohms is None:
        from southtile.tech.resistance import unit_resistance
        unit_ohms = unit_resistance(UNIT_WIDTH, UNIT_LENGTH)
    unit_ohms = checked_positive("unit_ohms", unit_ohms, "ohm")
    coupling = checked_positive("coupling", coupling, "F")

    # integrator R and C
    resistance = UNITS_PER_RESISTOR * unit_ohms
    capacitance = 1 / (2 * math.pi * frequency * resistance)
    draft = Design(frequency, order, unit_ohms, resistance, capacitance, coupling, topologies, (), None, ota,
                   (low_rc, high_rc), unit_spread)

    # damping of each section
    dampings = tuple(round_damping(f"S{index}", topology, draft, quality, ota)
                     for index, (topology, quality) in enumerate(zip(topologies, qualities), start=1))
    sections = dataclasses.replace(draft, dampings=dampings).sections("rounded")

    # bank from the capacitance that each RC extreme needs
    least = min(needed_capacitance(sections, corner, high_rc, frequency) for corner in ota.corners())
    greatest = max(needed_capacitance(sections, corner, low_rc, frequency) for corner in ota.corners())
    fixed, unit = size_bank(least, greatest, bits, unit_spread)
    lowest = (least - fixed) / (unit * (1 + unit_spread))
    highest = (greatest - fixed) / (unit * (1 - unit_spread))
    bank = Bank(fixed, unit, bits, lowest, highest)
    check_spare(lowest, highest, bank.top)
    return dataclasses.replace(draft, dampings=dampings, bank=bank)


def drawn_bank(design, fixed_units, unit_farads, wiring=0.0):
    """The bank drawn from whole units of unit_farads, with the codes that each RC extreme then needs.

    wiring is the capacitance in farads that the layout adds at code 0. The
    needed capacitances are the ones that design() sized the bank for, so a
    fixed part rounded to whole units moves both needed codes, and
    check_spare fails if either leaves less than one code to spare.
    """
    bank = design.bank
    count = butterworth.checked_count("fixed_units", fixed_units)
    unit = checked_positive("unit_farads", unit_farads, "F") / design.capacitance
    wiring = checked_real("wiring", wiring, "F")
    if not (wiring >= 0):
        raise ValueError(f"wiring = {wiring!r}: rule 'wiring': the wiring is 0 F or more")
    spread = design.unit_spread
    least = bank.fixed + bank.lowest_code * bank.unit * (1 + spread)
    greatest = bank.fixed + bank.highest_code * bank.unit * (1 - spread)
    fixed = count * unit + wiring / design.capacitance
    lowest = (least - fixed) / (unit * (1 + spread))
    highest = (greatest - fixed) / (unit * (1 - spread))
    drawn = Bank(fixed, unit, bank.bits, lowest, highest)
    check_spare(lowest, highest, drawn.top)
    return drawn


@dataclass(frozen=True)
class Trim:
    code: int
    figures: object


def calibrate(design, ota, resistance_factor=1.0, unit_factor=1.0, which="rounded"):
    """The code whose f3db lies nearest the design frequency, and the figures at that code.

    Code 0 or the top code is returned with its figures when the range runs out.
    """
    sections = design.sections(which)
    best = None
    for code in range(design.bank.top + 1):
        found = figures(sections, ota, resistance_factor, design.bank.capacitance_factor(code, unit_factor))
        distance = abs(found.f3db - design.frequency)
        if best is None or distance < best[0]:
            best = (distance, Trim(code, found))
    return best[1]


def report(design):
    """The element values as lines of text."""
    bank = design.bank
    lines = [f"design frequency {design.frequency / 1e6:g} MHz, order {design.order}",
             f"unit {UNIT_WIDTH} x {UNIT_LENGTH} um: {design.unit_ohms:.1f} ohm",
             f"R = {UNITS_PER_RESISTOR} units = {design.resistance:.1f} ohm",
             f"C = {design.capacitance * 1e12:.4f} pF (RC = {design.resistance * design.capacitance * 1e9:.3f} ns)",
             f"coupling = {design.coupling * 1e12:g} pF",
             f"OTA: {design.ota.slowest / 1e6:g} to {design.ota.fastest / 1e6:.1f} MHz, centre "
             f"{design.ota.centre / 1e6:.2f} MHz, {design.ota.gain_db:g} to "
             f"{design.ota.gain_db + design.ota.gain_spread_db:g} dB"]
    for damping in design.dampings:
        lines.append(f"{damping.name}: Q {damping.quality:.4f}, damping {damping.ideal_units:.3f} units ideal, "
                     f"{damping.predistorted_units:.3f} predistorted, {damping.units:g} built, Q error "
                     f"{damping.centre_error * 100:+.2f} % at the centre, {damping.least_error * 100:+.2f} to "
                     f"{damping.greatest_error * 100:+.2f} % over the spread")
    lines += [f"bank: fixed {bank.fixed:.4f} C = {bank.fixed * design.capacitance * 1e12:.4f} pF, unit "
              f"{bank.unit:.5f} C = {bank.unit * design.capacitance * 1e15:.2f} fF, {bank.bits} bits",
              f"bank: RC {design.rc_range[1]} needs code {bank.lowest_code:.2f}, RC {design.rc_range[0]} needs "
              f"code {bank.highest_code:.2f}, with units {design.unit_spread * 100:g} % off"]
    return lines
