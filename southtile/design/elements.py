"""Filter element values"""

import dataclasses
import math
import numbers
from dataclasses import dataclass

import numpy as np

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
SETTLE_STEPS = 12
SETTLE_TOLERANCE = 1e-5
FREQUENCY_TOLERANCE = 1e-10

# Top-plate load of the drawn trim bank on each summing node at codes 0, 11 and 31, top_code0, top_nominal
# and top_code31 of signoff sim signoff/if_filter.toml cap_code --corner tt on the extracted gallery_cap_bank
TOP_LOAD = ((0, 47.58e-15), (11, 127.84e-15), (31, 270.04e-15))

# The OTA's input capacitance in its loop at the design frequency, the input pair's Miller multiplication
# included, the mean of c_in of signoff sim signoff/if_filter.toml ota_ac_POSITION --corner tt --at code=5,31
# on the extracted OTA over its five positions, 266.9 to 298.3 fF
OTA_INPUT = 280.2e-15

# The OTA's gain-bandwidth and excess delay at the design frequency, and its loaded DC gain, over its five
# positions, both summing-node loads and the seven corners: gbw, delay and gain of signoff sim
# signoff/if_filter.toml ota_ac_POSITION --corner CORNER --at code=5,31 on the extracted OTA. gbw runs from
# 101.05 MHz (S2's lossless integrator at ss, code 5) to 184.94 MHz (S3's lossless integrator at ff,
# code 31), the delay from -0.468 ns (S1 at ff_high_rc, code 5) to 2.824 ns (S3's lossless integrator at
# ss_low_rc, code 31), and the gain from 45.1 to 56.0 dB
OTA_SLOWEST = 101.05e6
OTA_SPREAD = 1.830
OTA_GAIN = 45.1
OTA_GAIN_SPREAD = 10.9
OTA_DELAY_LEAST = -0.468e-9
OTA_DELAY_GREATEST = 2.824e-9

# Series resistance behind one switched unit of the drawn bank, the switch and its lanes, switch_unit of
# signoff sim signoff/if_filter.toml cap_code --corner tt on the extracted gallery_cap_bank
SWITCH_RESISTANCE = 4888.7

# The fixed part is drawn from the same small units as the switched part, whose edge term moves them
# 3.7 % further than a large capacitor at either end of the kit's MiM corners (EDGE_SPREAD against
# unit_capacitance in tests/test_design.py)
EDGE_SPREAD = 0.037


@dataclass(frozen=True)
class OtaSpread:
    """The OTA's gain-bandwidth at its slowest corner (Hz), fastest over slowest, its DC gain and its delay.

    The gain-bandwidth is the OTA's own at the design frequency, since the summing-node load is a part of
    the model. gain_db is the lowest loaded DC gain and gain_spread_db how far the highest lies above it.
    delay_least and delay_greatest (s) bound the OTA's excess delay (cascade.Ota).
    """

    slowest: float = OTA_SLOWEST
    spread: float = OTA_SPREAD
    gain_db: float = OTA_GAIN
    gain_spread_db: float = OTA_GAIN_SPREAD
    delay_least: float = OTA_DELAY_LEAST
    delay_greatest: float = OTA_DELAY_GREATEST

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
        least = checked_real("delay_least", self.delay_least, "s")
        if not (checked_real("delay_greatest", self.delay_greatest, "s") >= least):
            raise ValueError(f"delay_greatest = {self.delay_greatest!r}: rule 'spread': the greatest delay lies "
                             f"at or above the least ({least!r})")

    @property
    def fastest(self):
        return self.slowest * self.spread

    @property
    def centre(self):
        """The geometric centre of the unity-gain spread."""
        return self.slowest * math.sqrt(self.spread)

    @property
    def middle_delay(self):
        return (self.delay_least + self.delay_greatest) / 2

    def centre_ota(self):
        return Ota(self.centre, self.gain_db, self.middle_delay)

    def corners(self):
        """The ends of the spread: slowest and fastest, at the lowest and the highest gain, each at the
        least and the greatest delay when they differ."""
        delays = dict.fromkeys((self.delay_least, self.delay_greatest))
        return [Ota(frequency, gain, delay) for frequency in (self.slowest, self.fastest)
                for gain in (self.gain_db, self.gain_db + self.gain_spread_db) for delay in delays]


@dataclass(frozen=True)
class SummingLoad:
    """The capacitance to ground on each summing node, the OTA's input and the trim bank's top-plate load.

    top holds (code, farads) points of the top-plate load in rising order of code. The load is linear
    between two points and flat beyond the first and the last.
    """

    ota_input: float = OTA_INPUT
    top: tuple = TOP_LOAD

    def __post_init__(self):
        ota_input = checked_real("ota_input", self.ota_input, "F")
        if not (ota_input >= 0):
            raise ValueError(f"ota_input = {ota_input!r}: rule 'load': the OTA's input is 0 F or more")
        if not isinstance(self.top, (tuple, list)) or len(self.top) == 0:
            raise ValueError(f"top = {self.top!r}: rule 'load': the top-plate load is one (code, farads) point "
                             "or more")
        codes = []
        for point in self.top:
            if not isinstance(point, (tuple, list)) or len(point) != 2:
                raise ValueError(f"top = {self.top!r}: rule 'load': each point is a (code, farads) pair")
            codes.append(checked_real("code", point[0], "codes"))
            if not (checked_real("top", point[1], "F") >= 0):
                raise ValueError(f"top = {self.top!r}: rule 'load': the top-plate load is 0 F or more")
        if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
            raise ValueError(f"top = {self.top!r}: rule 'order': the points run in rising order of code")

    def at(self, code):
        """The load in farads at a code, which may lie between whole codes."""
        code = checked_real("code", code, "codes")
        codes = [point[0] for point in self.top]
        farads = [point[1] for point in self.top]
        return self.ota_input + float(np.interp(code, codes, farads))


NO_LOAD = SummingLoad(0.0, ((0, 0.0),))


@dataclass(frozen=True)
class QualityError:
    """A section's Q over its Butterworth Q, less one, trimmed with one OTA at one RC factor."""

    ota: Ota
    rc_factor: float
    error: float


@dataclass(frozen=True)
class Damping:
    """The damping string of one section, in units of R / 8, and its Q errors at the trimmed points."""

    name: str
    quality: float
    ideal_units: float
    predistorted_units: float
    units: float
    centre_error: float
    errors: tuple = ()

    @property
    def least_error(self):
        return min((item.error for item in self.errors), default=0.0)

    @property
    def greatest_error(self):
        return max((item.error for item in self.errors), default=0.0)


@dataclass(frozen=True)
class Need:
    """The integrating capacitance over C that puts f3db at the design frequency with one OTA at one RC
    factor, the summing-node load in farads at the code where it lands, and the part behind switches."""

    ota: Ota
    rc_factor: float
    capacitance: float
    summing: float
    switched: float = 0.0

    def label(self):
        if self.ota.ideal:
            return f"RC {self.rc_factor:g} with ideal OTAs"
        return (f"RC {self.rc_factor:g} with an OTA of {self.ota.unity_gain / 1e6:.1f} MHz, {self.ota.gain_db:g} dB "
                f"and {self.ota.delay * 1e9:.3f} ns")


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

    def code_of(self, capacitance):
        """The code, between whole codes, at which nominal units reach a capacitance over C."""
        return (capacitance - self.fixed) / self.unit

    def switched_of(self, capacitance):
        """The part of a capacitance over C that the switched units hold, 0 below the fixed part."""
        return max(0.0, min(1.0, (capacitance - self.fixed) / capacitance))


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
    load: SummingLoad = NO_LOAD
    needs: tuple = ()
    nominal: Need | None = None
    switch_time: float = 0.0
    edge_spread: float = 0.0

    def sections(self, which="rounded", code=None):
        """The sections with the damping of the Butterworth Q ("ideal"), the exact "predistorted" one or the
        one built from half units ("rounded"), with the summing-node load at `code`, or none."""
        field = {"ideal": "ideal_units", "predistorted": "predistorted_units", "rounded": "units"}
        if which not in field:
            raise ValueError(f"which = {which!r}: rule 'which': the damping is one of {', '.join(field)}")
        summing = 0.0 if code is None else self.load.at(code)
        switched = 0.0 if code is None else self.bank.switched_of(self.bank.fixed + code * self.bank.unit)
        return [section_of(topology, self, getattr(damping, field[which]), summing, switched=switched)
                for topology, damping in zip(self.topologies, self.dampings)]

    def trimmed_sections(self, which, need):
        """The sections at a trimmed point: R scaled by its RC factor, C by its need, and its load."""
        field = {"ideal": "ideal_units", "predistorted": "predistorted_units", "rounded": "units"}
        if which not in field:
            raise ValueError(f"which = {which!r}: rule 'which': the damping is one of {', '.join(field)}")
        return [trimmed_section(topology, self, getattr(damping, field[which]), need)
                for topology, damping in zip(self.topologies, self.dampings)]

    @property
    def nominal_code(self):
        """The code, between whole codes, that the centre of the OTA's spread needs at nominal RC."""
        return self.bank.code_of(self.nominal.capacitance)


def section_of(topology, design, units, summing=0.0, rc_factor=1.0, capacitance_factor=1.0, switched=0.0):
    unit = design.resistance / UNITS_PER_RESISTOR * rc_factor
    coupling = design.coupling if topology == "tow_thomas" else 0.0
    return Section(topology, design.resistance * rc_factor, units * unit, design.capacitance * capacitance_factor,
                   coupling, summing, switched, design.switch_time if switched else 0.0)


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


def trimmed_section(topology, design, units, need):
    """The section at a trimmed point: R scaled by the RC factor, C by the need, and the load and the
    switched part there."""
    return section_of(topology, design, units, need.summing, need.rc_factor, need.capacitance, need.switched)


def predistort(topology, design, quality, need):
    """The damping in units of R / 8 that gives the section the Butterworth Q at a trimmed point."""
    ideal = quality * UNITS_PER_RESISTOR
    low, high = 0.25 * ideal, 2.0 * ideal
    if not (quality_of(trimmed_section(topology, design, low, need), need.ota) < quality
            < quality_of(trimmed_section(topology, design, high, need), need.ota)):
        raise ModelError(f"no damping from {low:.3f} to {high:.3f} units gives a Q of {quality:.4f}")
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        if quality_of(trimmed_section(topology, design, middle, need), need.ota) < quality:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def quality_errors(topology, design, units, quality, needs):
    """The Q errors of a section at each trimmed point."""
    return [QualityError(need.ota, need.rc_factor,
                         quality_of(trimmed_section(topology, design, units, need), need.ota) / quality - 1)
            for need in needs]


def round_damping(name, topology, design, quality, centre, needs):
    """Round the damping predistorted at the centre point to half units, keeping the smaller worst Q error
    over the trimmed points."""
    if topology == "lossy_integrator":
        units = float(UNITS_PER_RESISTOR)
        return Damping(name, quality, units, units, units, 0.0)
    exact = predistort(topology, design, quality, centre)
    below = max(HALF_UNIT, math.floor(exact / HALF_UNIT) * HALF_UNIT)
    above = max(HALF_UNIT, math.ceil(exact / HALF_UNIT) * HALF_UNIT)
    choices = []
    for units in sorted({below, above}):
        errors = quality_errors(topology, design, units, quality, needs)
        error = quality_errors(topology, design, units, quality, [centre])[0].error
        choices.append((max(abs(item.error) for item in errors), abs(error), units, error, tuple(errors)))
    _, _, units, error, errors = min(choices)
    return Damping(name, quality, quality * UNITS_PER_RESISTOR, exact, units, error, errors)


def needed_capacitance(sections, ota, resistance_factor, frequency, summing=None, switched=None):
    """The integrating capacitance over C that puts f3db at the design frequency.

    summing gives the summing-node load in farads at a capacitance over C, and switched the part behind
    switches there, or None to keep the sections'.
    """
    low, high = 0.5 / resistance_factor, 2.0 / resistance_factor

    def f3db(factor):
        loaded = sections
        if summing is not None:
            loaded = [dataclasses.replace(section, summing=summing(factor)) for section in loaded]
        if switched is not None:
            loaded = [dataclasses.replace(section, switched=switched(factor)) for section in loaded]
        return figures(loaded, ota, resistance_factor, factor).f3db

    # find the root of log(f3db / frequency) over log(factor) by regula falsi, with the Illinois step
    def excess(logarithm):
        return math.log(f3db(math.exp(logarithm)) / frequency)

    lower, upper = math.log(low), math.log(high)
    lower_excess, upper_excess = excess(lower), excess(upper)
    if not (upper_excess < 0 < lower_excess):
        raise ModelError(f"no capacitance from {low:.3f} to {high:.3f} C puts f3db at {frequency / 1e6:g} MHz "
                         f"at an RC factor of {resistance_factor}")
    side = 0
    for _ in range(SEARCH_STEPS):
        middle = upper - upper_excess * (upper - lower) / (upper_excess - lower_excess)
        middle_excess = excess(middle)
        if abs(middle_excess) < FREQUENCY_TOLERANCE:
            return math.exp(middle)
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
    raise ModelError(f"the capacitance for f3db at {frequency / 1e6:g} MHz did not settle within {SEARCH_STEPS} steps")


def size_bank(least, greatest, bits=BITS, unit_spread=UNIT_SPREAD, margin=CODE_MARGIN, edge_spread=EDGE_SPREAD):
    """Fixed part and unit over C that put the least needed capacitance at code `margin` with units
    unit_spread too large and the fixed part edge_spread too large, and the greatest at `margin` codes
    below the top with both as much too small.

    Every bank it returns meets the needs it was given by construction, so the spare check belongs to
    the drawn bank (drawn_bank).
    """
    top = 2 ** butterworth.checked_count("bits", bits) - 1
    checked_positive("least", least, "C")
    checked_positive("greatest", greatest, "C")
    if not (greatest > least):
        raise ValueError(f"greatest = {greatest!r}: rule 'range': the greatest needed capacitance must lie above "
                         f"the least ({least!r})")
    if not (0 <= checked_real("unit_spread", unit_spread, "times") < 1):
        raise ValueError(f"unit_spread = {unit_spread!r}: rule 'spread': the unit spread lies from 0 to below 1")
    if not (0 <= checked_real("edge_spread", edge_spread, "times") < 1):
        raise ValueError(f"edge_spread = {edge_spread!r}: rule 'spread': the edge spread lies from 0 to below 1")

    # least = fixed (1 + e) + margin unit (1 + u), greatest = fixed (1 - e) + (top - margin) unit (1 - u)
    shrink = (1 - edge_spread) / (1 + edge_spread)
    span = (1 - unit_spread) * (top - margin) - shrink * (1 + unit_spread) * margin
    if not (span > 0):
        raise ModelError(f"a {bits}-bit bank has no room for a margin of {margin} codes at each end")
    unit = (greatest - shrink * least) / span
    fixed = (least - (1 + unit_spread) * unit * margin) / (1 + edge_spread)
    if not (fixed > 0):
        raise ModelError(f"the bank's fixed part comes out at {fixed:.4f} C, where a positive one is needed")
    return fixed, unit


def reach(capacitance, bank, unit_spread, edge_spread=0.0):
    """The codes, between whole codes, at which a capacitance over C lands with the units and the fixed
    part too large and with both too small."""
    lowest = (capacitance - bank.fixed * (1 + edge_spread)) / (bank.unit * (1 + unit_spread))
    highest = (capacitance - bank.fixed * (1 - edge_spread)) / (bank.unit * (1 - unit_spread))
    return lowest, highest


def reaching_bank(fixed, unit, bits, least, greatest, unit_spread, edge_spread):
    """The bank with the codes at which the least need lands with everything too large and the greatest
    with everything too small."""
    sized = Bank(fixed, unit, bits, 0.0, 0.0)
    return dataclasses.replace(sized, lowest_code=reach(least, sized, unit_spread, edge_spread)[0],
                               highest_code=reach(greatest, sized, unit_spread, edge_spread)[1])


def check_spare(needs, bank, unit_spread, spare=SPARE_CODES, edge_spread=0.0):
    """Fail unless every need lies at least `spare` whole codes inside 0 to the top code, with units
    unit_spread and the fixed part edge_spread too large at the low end, and both too small at the high
    end."""
    for need in needs:
        lowest, highest = reach(need.capacitance, bank, unit_spread, edge_spread)
        if not (lowest >= spare):
            raise ModelError(f"{need.label()} needs code {lowest:.3f}, less than {spare} code inside 0")
        if not (highest <= bank.top - spare):
            raise ModelError(f"{need.label()} needs code {highest:.3f}, less than {spare} code inside {bank.top}")


def settled(bank, previous, dampings, previous_dampings):
    if previous is None:
        return False
    same_units = [item.units for item in dampings] == [item.units for item in previous_dampings]
    return same_units and abs(bank.fixed - previous.fixed) <= SETTLE_TOLERANCE * bank.fixed \
        and abs(bank.unit - previous.unit) <= SETTLE_TOLERANCE * bank.unit


def design(frequency=FREQUENCY, order=ORDER, ota=OtaSpread(), unit_ohms=None,
           topologies=("lossy_integrator", "tow_thomas", "tow_thomas"), coupling=COUPLING,
           bits=BITS, rc_range=RC_RANGE, unit_spread=UNIT_SPREAD, load=SummingLoad(),
           switch_resistance=SWITCH_RESISTANCE, edge_spread=EDGE_SPREAD):
    """Element values of the cascade from the design frequency, the OTA's spread and the kit's unit.

    unit_ohms is the resistance of one 1.41 by 1.66 um res_xhigh_po unit, heads included, from an ngspice
    operating point of the kit model at tt when it is not given. load is the capacitance on each summing
    node, which follows the code. switch_resistance (ohm) sits behind each switched unit, and delays the
    switched part of each integrating capacitor by its product with the unit. The dampings, the needs
    and the bank depend on one another through the load and the switched part, so they are found again
    from the last bank until the bank settles.
    """
    frequency = checked_positive("frequency", frequency, "Hz")
    order = butterworth.checked_order(order)
    qualities = butterworth.section_qualities(order)
    topologies = checked_topologies(topologies, qualities)
    if not isinstance(ota, OtaSpread):
        raise ValueError(f"ota = {ota!r}: rule 'ota': the OTA is given as an OtaSpread")
    if not isinstance(load, SummingLoad):
        raise ValueError(f"load = {load!r}: rule 'load': the summing-node load is given as a SummingLoad")
    low_rc, high_rc = (checked_positive("rc_range", value, "times nominal") for value in rc_range)
    if not (low_rc < 1 < high_rc):
        raise ValueError(f"rc_range = {rc_range!r}: rule 'range': the RC range runs from below 1 to above 1")
    if unit_ohms is None:
        from southtile.tech.resistance import unit_resistance
        unit_ohms = unit_resistance(UNIT_WIDTH, UNIT_LENGTH)
    unit_ohms = checked_positive("unit_ohms", unit_ohms, "ohm")
    coupling = checked_positive("coupling", coupling, "F")
    switch_resistance = checked_real("switch_resistance", switch_resistance, "ohm")
    if not (switch_resistance >= 0):
        raise ValueError(f"switch_resistance = {switch_resistance!r}: rule 'switches': the switch resistance is "
                         "0 ohm or more")
    top = 2 ** butterworth.checked_count("bits", bits) - 1

    # integrator R and C
    resistance = UNITS_PER_RESISTOR * unit_ohms
    capacitance = 1 / (2 * math.pi * frequency * resistance)
    draft = Design(frequency, order, unit_ohms, resistance, capacitance, coupling, topologies, (), None, ota,
                   (low_rc, high_rc), unit_spread, load, edge_spread=edge_spread)

    # trimmed points: the centre at nominal RC, and each end of the spread at each RC factor
    points = [(ota.centre_ota(), 1.0)] + [(corner, rc) for corner in ota.corners() for rc in (low_rc, 1.0, high_rc)]

    # start from C at each point, the load at the middle code and half of C behind the switches
    needs = [Need(corner, rc, 1 / rc, load.at(top / 2), 0.5) for corner, rc in points]
    bank = dampings = None
    for _ in range(SETTLE_STEPS):
        previous, previous_dampings = bank, dampings
        if bank is not None:
            draft = dataclasses.replace(draft, switch_time=switch_resistance * bank.unit * capacitance)

        # damping of each section
        dampings = tuple(round_damping(f"S{index}", topology, draft, quality, needs[0], needs[1:])
                         for index, (topology, quality) in enumerate(zip(topologies, qualities), start=1))
        sections = dataclasses.replace(draft, dampings=dampings).sections("rounded")

        # capacitance at each point, with the load and the switched part at the code of the last bank
        def summing(factor, bank=bank):
            return load.at(top / 2 if bank is None else bank.code_of(factor))

        def switched(factor, bank=bank):
            return 0.5 if bank is None else bank.switched_of(factor)

        found = [needed_capacitance(sections, corner, rc, frequency, summing, switched) for corner, rc in points]
        needs = [Need(corner, rc, value, summing(value), switched(value)) for (corner, rc), value in zip(points, found)]

        # bank from the least and the greatest need
        least = min(need.capacitance for need in needs if need.rc_factor == high_rc)
        greatest = max(need.capacitance for need in needs if need.rc_factor == low_rc)
        fixed, unit = size_bank(least, greatest, bits, unit_spread, edge_spread=edge_spread)
        bank = reaching_bank(fixed, unit, bits, least, greatest, unit_spread, edge_spread)
        if settled(bank, previous, dampings, previous_dampings):
            break
    else:
        raise ModelError(f"the bank and the dampings did not settle within {SETTLE_STEPS} steps")

    # take the predistortion and the Q errors at the needs that the bank was sized from
    final = tuple(round_damping(f"S{index}", topology, draft, quality, needs[0], needs[1:])
                  for index, (topology, quality) in enumerate(zip(topologies, qualities), start=1))
    if [item.units for item in final] != [item.units for item in dampings]:
        raise ModelError("the dampings moved after the bank settled")
    return dataclasses.replace(draft, dampings=final, bank=bank, needs=tuple(needs[1:]), nominal=needs[0])


def drawn_bank(design, fixed_units, unit_farads, wiring=0.0):
    """The bank drawn from whole units of unit_farads, with the codes that the RC extremes then need.

    wiring is the capacitance in farads that the layout adds at code 0. Each
    need at an RC extreme, which design() sized its own bank for, must lie one
    code inside the drawn bank with units unit_spread off and the fixed part,
    wiring included, edge_spread off, or check_spare fails.
    """
    count = butterworth.checked_count("fixed_units", fixed_units)
    unit = checked_positive("unit_farads", unit_farads, "F") / design.capacitance
    wiring = checked_real("wiring", wiring, "F")
    if not (wiring >= 0):
        raise ValueError(f"wiring = {wiring!r}: rule 'wiring': the wiring is 0 F or more")
    if not design.needs:
        raise ValueError("design holds no needs: rule 'design': the bank is drawn from a design that design() made")
    spread = design.unit_spread
    fixed = count * unit + wiring / design.capacitance
    least = min(need.capacitance for need in design.needs)
    greatest = max(need.capacitance for need in design.needs)
    drawn = reaching_bank(fixed, unit, design.bank.bits, least, greatest, spread, design.edge_spread)
    check_spare(design.needs, drawn, spread, edge_spread=design.edge_spread)
    return drawn


@dataclass(frozen=True)
class Trim:
    code: int
    figures: object


def calibrate(design, ota, resistance_factor=1.0, unit_factor=1.0, which="rounded"):
    """The code whose f3db lies nearest the design frequency, and the figures at that code.

    Code 0 or the top code is returned with its figures when the range runs out. Each code carries the
    summing-node load of its own.
    """
    best = None
    for code in range(design.bank.top + 1):
        found = figures(design.sections(which, code), ota, resistance_factor,
                        design.bank.capacitance_factor(code, unit_factor))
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
             f"{design.ota.gain_db + design.ota.gain_spread_db:g} dB, delay {design.ota.delay_least * 1e9:.3f} to "
             f"{design.ota.delay_greatest * 1e9:.3f} ns",
             f"switches: {design.switch_time * 1e12:.1f} ps behind each switched unit"]
    load = design.load
    lines.append(f"summing-node load: OTA input {load.ota_input * 1e15:.1f} fF and top plate "
                 + ", ".join(f"{farads * 1e15:.1f} fF at code {code:g}" for code, farads in load.top)
                 + f", {design.sections('rounded', design.nominal_code)[0].summing * 1e15:.1f} fF at the "
                 f"nominal code {design.nominal_code:.2f}")
    for damping in design.dampings:
        lines.append(f"{damping.name}: Q {damping.quality:.4f}, damping {damping.ideal_units:.3f} units ideal, "
                     f"{damping.predistorted_units:.3f} predistorted, {damping.units:g} built, Q error "
                     f"{damping.centre_error * 100:+.2f} % at the centre, {damping.least_error * 100:+.2f} to "
                     f"{damping.greatest_error * 100:+.2f} % over the spread and the RC range")
        for rc_factor in sorted({item.rc_factor for item in damping.errors}):
            lines.append(f"  {damping.name} Q error at RC {rc_factor:g}: " + ", ".join(
                f"{item.ota.unity_gain / 1e6:.1f} MHz {item.ota.gain_db:g} dB {item.ota.delay * 1e9:+.3f} ns "
                f"{item.error * 100:+.2f} %"
                for item in damping.errors if item.rc_factor == rc_factor))
    lines += [f"bank: fixed {bank.fixed:.4f} C = {bank.fixed * design.capacitance * 1e12:.4f} pF, unit "
              f"{bank.unit:.5f} C = {bank.unit * design.capacitance * 1e15:.2f} fF, {bank.bits} bits",
              f"bank: RC {design.rc_range[1]} needs code {bank.lowest_code:.2f}, RC {design.rc_range[0]} needs "
              f"code {bank.highest_code:.2f}, with units {design.unit_spread * 100:g} % off"]
    return lines
