"""Design code against an lcapy model"""

import dataclasses
import math
import sys
import warnings

import numpy as np

from southtile.design import butterworth, cascade, macromodel, s3_check
from southtile.design.cascade import ModelError, Ota, figures, figures_of, pair_quality
from southtile.design.elements import calibrate, design, report
from southtile.design.netlist import netlist

POLE_TOLERANCE = 1e-6
FIGURE_TOLERANCE = 1e-4
F3DB_TOLERANCE = 0.01
QUALITY_TOLERANCE = 0.02

# S3 with the slowest OTA that the review took and the bank's load at code 31 with the OTA's input
LOADED_OTA = Ota(70e6, 48.0)
LOADED_SUMMING = 0.43e-12

# A switched part, switch time and OTA delay of the size that the drawn bank and the extracted OTA give
SWITCHED_PART = 0.6
SWITCH_TIME = 0.4e-9
SWITCHED_DELAY = 2e-9


class CheckError(RuntimeError):
    pass


def transfer(section, ota):
    """The differential gain of the section as a sympy expression in s (rad/s), and the symbol s."""
    import lcapy
    import sympy

    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        circuit = lcapy.Circuit(netlist(section, ota))
        function = circuit.transfer("inp", "inn", "outp", "outn")
        if ota.ideal:
            function = function.limit("A", lcapy.oo)
        expression = sympy.together(function.sympy)
    symbols = [symbol for symbol in expression.free_symbols if symbol.name == "s"]
    if len(expression.free_symbols) != 1 or len(symbols) != 1:
        raise CheckError(f"lcapy's gain of a {section.topology} section holds {expression.free_symbols}, "
                         "where s alone is expected")
    return expression, symbols[0]


def transfer_poles(expression, symbol):
    """The poles in rad/s of a rational function of s."""
    import sympy

    _, denominator = sympy.fraction(expression)
    coefficients = [complex(value) for value in sympy.Poly(denominator, symbol).all_coeffs()]
    return np.sort_complex(np.roots(coefficients))


def matched(expected, found, tolerance=POLE_TOLERANCE):
    """The worst relative distance from each expected pole to the nearest pole found."""
    if len(found) == 0:
        raise CheckError("lcapy's gain has no poles")
    return max(min(abs(pole - other) / abs(pole) for other in found) for pole in expected)


def scaled(section, resistance_factor, capacitance_factor):
    return dataclasses.replace(section, resistance=section.resistance * resistance_factor,
                               damping=section.damping * resistance_factor,
                               capacitance=section.capacitance * capacitance_factor)


def lcapy_gain(sections, ota):
    """A function of frequency in Hz giving lcapy's gain of the cascade in dB."""
    import sympy

    functions = []
    for section in sections:
        expression, symbol = transfer(section, ota)
        functions.append(sympy.lambdify(symbol, expression, "numpy"))

    def gain(frequencies):
        variable = 2j * math.pi * np.asarray(frequencies, dtype=float)
        response = np.ones_like(variable)
        for function in functions:
            response = response * function(variable)
        return 20 * np.log10(np.abs(response))

    return gain


@dataclasses.dataclass(frozen=True)
class Comparison:
    """One figure of the check against the figure it must match.

    kind is 'poles' (every expected pole has a found pole within the tolerance, relative to its size),
    'ratio' (found over expected less one) or 'difference' (found less expected). A listed miss is
    reported but does not fail the check.
    """

    name: str
    kind: str
    found: object
    expected: object
    tolerance: float
    miss: bool = False

    def error(self):
        if self.kind == "poles":
            return matched(self.expected, self.found)
        if self.kind == "ratio":
            return self.found / self.expected - 1
        if self.kind == "difference":
            return self.found - self.expected
        raise CheckError(f"{self.name}: unknown kind of comparison {self.kind!r}")

    def holds(self):
        return abs(self.error()) < self.tolerance

    def text(self):
        error = self.error()
        if self.kind == "poles":
            return f"{self.name} within {error:.1e}"
        if self.kind == "ratio":
            return f"{self.name}: {self.found:.4f} against {self.expected:.4f}, {error * 100:+.4f} %"
        return f"{self.name}: {self.found:.4f} against {self.expected:.4f}"


def measure(unit_ohms=None):
    """Design the filter, work each figure out with lcapy, the design code and ngspice, and return the
    comparisons."""
    comparisons = []

    print("designing the filter", flush=True)
    filter_design = design(unit_ohms=unit_ohms)
    for line in report(filter_design):
        print(f"  {line}")
    omega = 2 * math.pi * filter_design.frequency
    expected = [pole * omega for pole in butterworth.poles(filter_design.order)]

    # ideal OTAs with the Butterworth damping
    print("ideal OTAs, Butterworth damping", flush=True)
    ideal = Ota()
    for section, pole in zip(filter_design.sections("ideal"), expected):
        found = transfer_poles(*transfer(section, ideal))
        wanted = [pole] if pole.imag == 0 else [pole, pole.conjugate()]
        comparisons.append(Comparison(f"{section.topology} holds the Butterworth pole {pole / omega:.4f} x 2 pi "
                                      f"{filter_design.frequency / 1e6:g} MHz", "poles", found, wanted,
                                      POLE_TOLERANCE))
        comparisons.append(Comparison(f"{section.topology}: the design code's poles match lcapy's", "poles",
                                      cascade.poles(section, ideal), found, POLE_TOLERANCE))

    # a 3 dB fall is a gain of 1 / (1 + w^2n) = 10^-0.3, a little short of half power
    direct = [dataclasses.replace(section, coupling=0.0) for section in filter_design.sections("ideal")]
    hand = filter_design.frequency * (10 ** 0.3 - 1) ** (1 / (2 * filter_design.order))
    comparisons.append(Comparison("f3db in MHz from lcapy without the coupling capacitors against the hand figure",
                                  "ratio", figures_of(lcapy_gain(direct, ideal)).f3db / 1e6, hand / 1e6,
                                  FIGURE_TOLERANCE))
    comparisons.append(Comparison("f3db in MHz from lcapy with the coupling capacitors against the design "
                                  "frequency", "ratio", figures_of(lcapy_gain(filter_design.sections("ideal"),
                                                                              ideal)).f3db / 1e6,
                                  filter_design.frequency / 1e6, F3DB_TOLERANCE))

    # OTAs at the centre of the spread, trimmed at nominal RC with the load there
    centre = filter_design.ota.centre_ota()
    print(f"OTAs of {centre.unity_gain / 1e6:.2f} MHz, {centre.gain_db:g} dB and a delay of {centre.delay * 1e9:.3f} "
          f"ns, trimmed at code {filter_design.nominal_code:.2f} with {filter_design.nominal.summing * 1e15:.1f} fF on "
          "each summing node", flush=True)
    for which in ("predistorted", "rounded"):
        for section, damping in zip(filter_design.trimmed_sections(which, filter_design.nominal),
                                    filter_design.dampings):
            if section.topology != "tow_thomas":
                continue
            found = transfer_poles(*transfer(section, centre))
            comparisons.append(Comparison(f"{damping.name} {which}: the design code's poles match lcapy's", "poles",
                                          cascade.poles(section, centre), found, POLE_TOLERANCE))
            units = damping.units if which == "rounded" else damping.predistorted_units
            comparisons.append(Comparison(f"{damping.name} {which} ({units:.3f} units): Q from lcapy against the "
                                          "Butterworth Q", "ratio", pair_quality(found, 2 * math.pi * section.centre)[0],
                                          damping.quality, QUALITY_TOLERANCE, miss=which == "rounded"))

    # one trimmed point
    trim = calibrate(filter_design, centre)
    factor = filter_design.bank.capacitance_factor(trim.code)
    sections = [scaled(section, 1.0, factor) for section in filter_design.sections("rounded", trim.code)]
    found = figures_of(lcapy_gain(sections, centre))
    model = figures(filter_design.sections("rounded", trim.code), centre, 1.0, factor)
    print(f"trimmed at code {trim.code} with the centre OTA", flush=True)
    comparisons.append(Comparison(f"trimmed at code {trim.code}: f3db in MHz from the design code against lcapy",
                                  "ratio", model.f3db / 1e6, found.f3db / 1e6, FIGURE_TOLERANCE))
    for name in ("atten_13m2", "droop_4m7", "gain_4m7"):
        comparisons.append(Comparison(f"trimmed at code {trim.code}: {name} in dB from the design code against "
                                      "lcapy", "difference", getattr(model, name), getattr(found, name),
                                      FIGURE_TOLERANCE))

    # S3 with a slow OTA and the load, against lcapy and an ngspice macromodel
    print(f"S3 with one-pole OTAs of {LOADED_OTA.unity_gain / 1e6:g} MHz and {LOADED_OTA.gain_db:g} dB and "
          f"{LOADED_SUMMING * 1e12:g} pF on each summing node", flush=True)
    damping = filter_design.dampings[-1]
    loaded = dataclasses.replace(filter_design.sections("rounded")[-1], summing=LOADED_SUMMING)
    bare = dataclasses.replace(loaded, summing=0.0)
    comparisons.append(Comparison(f"{damping.name} loaded: the design code's poles match lcapy's", "poles",
                                  cascade.poles(loaded, LOADED_OTA),
                                  transfer_poles(*transfer(loaded, LOADED_OTA)), POLE_TOLERANCE))
    ours = cascade.section_quality(loaded, LOADED_OTA)[0]
    without = cascade.section_quality(bare, LOADED_OTA)[0]
    print(f"  {damping.name} Q error {(ours / damping.quality - 1) * 100:+.2f} % with the load, "
          f"{(without / damping.quality - 1) * 100:+.2f} % without it", flush=True)
    comparisons.append(Comparison(f"{damping.name} loaded: Q from the ngspice macromodel against the design code",
                                  "ratio", macromodel.section_quality(loaded, LOADED_OTA)[0], ours,
                                  QUALITY_TOLERANCE))

    # the same S3 with switched capacitors and a delayed OTA, against lcapy
    delayed = Ota(LOADED_OTA.unity_gain, LOADED_OTA.gain_db, SWITCHED_DELAY)
    switched = dataclasses.replace(loaded, switched=SWITCHED_PART, switch_time=SWITCH_TIME)
    print(f"S3 with {SWITCHED_PART * 100:g} % of C behind switches of {SWITCH_TIME * 1e12:g} ps and an OTA delay "
          f"of {SWITCHED_DELAY * 1e9:g} ns", flush=True)
    comparisons.append(Comparison(f"{damping.name} switched: the design code's poles match lcapy's", "poles",
                                  cascade.poles(switched, delayed), transfer_poles(*transfer(switched, delayed)),
                                  POLE_TOLERANCE))
    return comparisons


def assess(comparisons):
    """Judge each comparison, print it, and return the list of failures and the list of listed misses."""
    if not comparisons:
        raise CheckError("the check made no comparison")
    failures, misses = [], []
    for comparison in comparisons:
        ok, text = comparison.holds(), comparison.text()
        print(f"  {'ok  ' if ok else ('miss' if comparison.miss else 'FAIL')}  {text}", flush=True)
        if not ok:
            (misses if comparison.miss else failures).append(text)
    return failures, misses


def run(unit_ohms=None):
    """Compare the design code with lcapy and return the list of failures and the list of listed misses."""
    return assess(measure(unit_ohms))


def extracted_s3(judge):
    """S3 from the design code, with the switches and the load, against ngspice on the extracted OTA and bank."""
    found = s3_check.run()
    section, ota = found["section"], found["ota"]
    model, bench, without = found["model"], found["bench"], found["without_switches"]
    print(f"  S3 at {s3_check.Point().corner}, code {s3_check.Point().code}: R {section.resistance:.1f} ohm, C "
          f"{section.capacitance * 1e12:.4f} pF, {section.switched * 100:.1f} % behind switches of "
          f"{section.switch_time * 1e12:.0f} ps, {section.summing * 1e15:.1f} fF on each summing node, OTA "
          f"{ota.unity_gain / 1e6:.2f} MHz, {ota.gain_db:.2f} dB, {ota.delay * 1e9:.3f} ns", flush=True)
    print(f"  S3 pole frequency {model[1] / 1e6:.4f} MHz from the design code, {bench[1] / 1e6:.4f} MHz from "
          f"ngspice; Q {without[0]:.4f} from the design code without the switches", flush=True)
    error, ok = s3_check.compare(model[0], bench[0])
    judge(ok, f"S3 extracted: Q {model[0]:.4f} from the design code with the switches, {bench[0]:.4f} from "
              f"ngspice, {error * 100:+.2f} %")


def main(unit_ohms=None, extracted=True):
    # report any crash of lcapy, sympy, signoff or ngspice as a failed check
    try:
        failures, misses = run(unit_ohms)
        if extracted:
            print("S3 on the extracted OTA and trim bank", flush=True)

            def judge(ok, text):
                print(f"  {'ok  ' if ok else 'FAIL'}  {text}", flush=True)
                if not ok:
                    failures.append(text)

            extracted_s3(judge)
    except Exception as error:
        print(f"design check failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for text in misses:
        print(f"listed miss: {text}")
    if failures:
        print(f"design check: {len(failures)} failed")
        return 1
    print(f"design check passed, with {len(misses)} listed miss{'es' if len(misses) != 1 else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
