"""Second-IF filter"""

import math
import numbers
from dataclasses import dataclass

from southtile.cells.capacitors import CapBank, CouplingCap
from southtile.cells.compose import Instance, composed_spice
from southtile.cells.gallery import BANK_FIXED, BANK_LANE_ORDER, BANK_UNIT, BANK_UNIT_WIDTH, BANK_WIRING
from southtile.cells.ota import Ota
from southtile.primitives import params
from southtile.primitives.mim import MimArray
from southtile.primitives.mos import CurrentMirror
from southtile.primitives.resistor import ResistorString

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
BITS = 5
TRIMS = tuple(f"trim{bit}" for bit in range(BITS))

# Integrator resistor R, 8 units of 1.41 by 1.66 um (southtile.design.elements)
UNIT = (1.41, 1.66)
UNITS_PER_RESISTOR = 8

# Damping strings of S2 and S3 in units of R / 8, predistorted and rounded by make check-design
S2_DAMPING = 4.5
S3_DAMPING = 10.5

# Coupling capacitor ahead of each biquad, 16 pF a side in 9 units
COUPLING = 16e-12
COUPLING_UNITS = 9

# The vcm divider, four units of about 99 kohm, and its decoupling, half to each rail
DIVIDER = ResistorString(0.35, 13.5, units=4, taps=(2,))
DECOUPLING = MimArray(20.0, 20.0, (2, 2), dummies=0)

# Bias from the 10 uA reference: an nfet mirror turns it round into a pfet mirror with one 10 uA
# output for each OTA. Each mirror's output sits about 0.6 V from its reference in drain voltage, so
# the gates are 4 um long, which holds every output within 3 % of 10 uA over the corners, where
# 1 um gates gave 12.3 uA at tt and 13.3 uA at ff.
BIAS_SINK = CurrentMirror(NFET, w=2.0, l=4.0, ratios=(1, 1))
BIAS_SOURCE = CurrentMirror(PFET, w=4.0, l=4.0, ratios=(1, 1, 1, 1, 1, 1))

INTEGRATOR = ResistorString(*UNIT, units=UNITS_PER_RESISTOR)


def damping_strings(units):
    """The strings of a damping resistor in half units: whole units, then a half unit of two in parallel.

    Returns one or two ResistorStrings, to be joined in series.
    """
    if isinstance(units, bool) or not isinstance(units, numbers.Real) or not math.isfinite(units) \
            or not (units >= 0.5) or (2 * units) % 1:
        raise ValueError(f"damping = {units!r}: rule 'half units': a damping string is a whole number of "
                         "half units, 0.5 or more")
    whole = int(units)
    strings = []
    if whole:
        strings.append(ResistorString(*UNIT, units=whole))
    if units != whole:
        strings.append(ResistorString(*UNIT, units=2, group=2))
    return tuple(strings)


def string_instances(label, strings, first, last):
    """Instances of strings in series from net first to net last, with the joins named after label."""
    nets = [first] + [f"{label}_{index}" for index in range(1, len(strings))] + [last]
    return tuple(Instance(f"{label}{index}" if len(strings) > 1 else label, string,
                          (("a", nets[index]), ("b", nets[index + 1]), ("body", "vss")))
                 for index, string in enumerate(strings))


def bank_instance(label, bank, side_p, side_n):
    """A trim bank with side p's top on the summing node side_p[0] and its bottom on side_p[1]."""
    return Instance(label, bank, (("top_p", side_p[0]), ("bottom_p", side_p[1]), ("top_n", side_n[0]),
                                  ("bottom_n", side_n[1]), ("vss", "vss"))
                    + tuple((trim, trim) for trim in TRIMS))


def ota_instance(label, sum_p, sum_n, outp, outn, ibias):
    return Instance(label, Ota(), (("vdd", "vdd"), ("vss", "vss"), ("inp", sum_p), ("inn", sum_n),
                                   ("outp", outp), ("outn", outn), ("vcm", "vcm"), ("ibias", ibias)))


def filter_bank(name="if_filter_bank"):
    """The trim bank of every integrator, the gallery's bank under the filter's name."""
    return CapBank(name, fixed=BANK_FIXED, unit=BANK_UNIT, bits=BITS, wiring=BANK_WIRING, unit_width=BANK_UNIT_WIDTH,
                   lane_order=BANK_LANE_ORDER)


@dataclass(frozen=True)
class NetlistCell:
    """A cell composed of primitives and cells, whose layout is not drawn yet."""

    def spice(self):
        return composed_spice(self.name, self.ports, self.instances())

    def write(self, folder):
        """Write the SPICE view into folder/spice."""
        (folder / "spice").mkdir(parents=True, exist_ok=True)
        (folder / "spice" / f"{self.name}.spice").write_text(self.spice())


@dataclass(frozen=True)
class LossySection(NetlistCell):
    """S1, the lossy integrator: one OTA, input and feedback resistors of R and a trim bank.

    Each input drives the OTA input whose feedback comes from the output of the same name, so
    the section inverts, outp following inn.
    """

    name: str = "if_filter_s1"
    bank: CapBank = filter_bank()

    def __post_init__(self):
        params.cell_name(self.name)

    @property
    def ports(self):
        return ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias") + TRIMS

    def instances(self):
        return (
            ota_instance("ota", "sum_p", "sum_n", "outp", "outn", "ibias"),
            *string_instances("input_p", (INTEGRATOR,), "inp", "sum_n"),
            *string_instances("input_n", (INTEGRATOR,), "inn", "sum_p"),
            *string_instances("feedback_p", (INTEGRATOR,), "sum_n", "outp"),
            *string_instances("feedback_n", (INTEGRATOR,), "sum_p", "outn"),
            bank_instance("bank", self.bank, ("sum_p", "outn"), ("sum_n", "outp")),
        )


@dataclass(frozen=True)
class Biquad(NetlistCell):
    """A Tow-Thomas biquad: a damped integrator, a lossless one and the crossed loop resistor.

    The damped integrator takes the input through R and has damping units of R / 8 across its bank.
    The lossless integrator follows through R, and R from each of its outputs closes the loop on the
    damped integrator's summing node of the same side, which is the crossing that inverts the loop.
    outp and outn are the lossless integrator's outputs, outp following inp.
    """

    name: str
    damping: float
    damped_bank: CapBank = filter_bank()
    lossless_bank: CapBank = filter_bank()

    def __post_init__(self):
        params.cell_name(self.name)
        damping_strings(self.damping)

    @property
    def ports(self):
        return ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias_damped", "ibias_lossless") + TRIMS

    def instances(self):
        damping = damping_strings(self.damping)
        return (
            # damped integrator
            ota_instance("damped_ota", "damped_sum_p", "damped_sum_n", "mid_p", "mid_n", "ibias_damped"),
            *string_instances("input_p", (INTEGRATOR,), "inp", "damped_sum_n"),
            *string_instances("input_n", (INTEGRATOR,), "inn", "damped_sum_p"),
            *string_instances("damping_p", damping, "damped_sum_n", "mid_p"),
            *string_instances("damping_n", damping, "damped_sum_p", "mid_n"),
            bank_instance("damped_bank", self.damped_bank, ("damped_sum_p", "mid_n"), ("damped_sum_n", "mid_p")),

            # lossless integrator
            ota_instance("lossless_ota", "lossless_sum_p", "lossless_sum_n", "outp", "outn", "ibias_lossless"),
            *string_instances("second_p", (INTEGRATOR,), "mid_p", "lossless_sum_n"),
            *string_instances("second_n", (INTEGRATOR,), "mid_n", "lossless_sum_p"),
            bank_instance("lossless_bank", self.lossless_bank, ("lossless_sum_p", "outn"),
                          ("lossless_sum_n", "outp")),

            # crossed loop
            *string_instances("loop_p", (INTEGRATOR,), "outn", "damped_sum_n"),
            *string_instances("loop_n", (INTEGRATOR,), "outp", "damped_sum_p"),
        )


def s2_section():
    return Biquad("if_filter_s2", S2_DAMPING)


def s3_section():
    return Biquad("if_filter_s3", S3_DAMPING)


@dataclass(frozen=True)
class Filter(NetlistCell):
    """The fifth-order Butterworth filter: S1, then S2 and S3 each behind a coupling capacitor.

    The bias mirrors take the 10 uA reference on ibias and give each OTA 10 uA, and the divider
    holds vcm at vdd/2, decoupled to both rails. S1 inverts and the biquads do not, so S1 takes
    its inputs crossed, and outp follows inp.
    """

    name: str = "if_filter"
    s1: LossySection = LossySection()
    s2: Biquad = s2_section()
    s3: Biquad = s3_section()
    coupling: CouplingCap = CouplingCap("if_filter_coupling", COUPLING, COUPLING_UNITS)

    def __post_init__(self):
        params.cell_name(self.name)

    @property
    def ports(self):
        return ("vdd", "vss", "inp", "inn", "outp", "outn", "ibias") + TRIMS

    def sections(self):
        return self.s1, self.s2, self.s3

    def instances(self):
        trims = tuple((trim, trim) for trim in TRIMS)
        supplies = (("vdd", "vdd"), ("vss", "vss"))
        return (
            # sections and their coupling
            Instance("s1", self.s1, supplies + (("inp", "inn"), ("inn", "inp"), ("outp", "s1_outp"),
                                                ("outn", "s1_outn"), ("vcm", "vcm"), ("ibias", "ibias_s1")) + trims),
            Instance("coupling_s2", self.coupling, (("a_p", "s2_inp"), ("b_p", "s1_outp"), ("a_n", "s2_inn"),
                                                    ("b_n", "s1_outn"))),
            Instance("s2", self.s2, supplies + (("inp", "s2_inp"), ("inn", "s2_inn"), ("outp", "s2_outp"),
                                                ("outn", "s2_outn"), ("vcm", "vcm"), ("ibias_damped", "ibias_s2a"),
                                                ("ibias_lossless", "ibias_s2b")) + trims),
            Instance("coupling_s3", self.coupling, (("a_p", "s3_inp"), ("b_p", "s2_outp"), ("a_n", "s3_inn"),
                                                    ("b_n", "s2_outn"))),
            Instance("s3", self.s3, supplies + (("inp", "s3_inp"), ("inn", "s3_inn"), ("outp", "outp"),
                                                ("outn", "outn"), ("vcm", "vcm"), ("ibias_damped", "ibias_s3a"),
                                                ("ibias_lossless", "ibias_s3b")) + trims),

            # bias and common-mode reference
            Instance("bias_sink", BIAS_SINK, (("ref", "ibias"), ("out1", "bias_turn"), ("s", "vss"), ("b", "vss"))),
            Instance("bias_source", BIAS_SOURCE, (("ref", "bias_turn"), ("out1", "ibias_s1"), ("out2", "ibias_s2a"),
                                                  ("out3", "ibias_s2b"), ("out4", "ibias_s3a"),
                                                  ("out5", "ibias_s3b"), ("s", "vdd"), ("b", "vdd"))),
            Instance("divider", DIVIDER, (("a", "vdd"), ("b", "vss"), ("tap2", "vcm"), ("body", "vss"))),
            Instance("decoupling", DECOUPLING, (("top1", "vcm"), ("bottom1", "vss"), ("top2", "vcm"),
                                                ("bottom2", "vdd"))),
        )


# Cells whose layout is not drawn yet, with their SPICE view alone
NETLIST_CELLS = (LossySection(), s2_section(), s3_section(), Filter())
