"""Design code against an lcapy model"""

import dataclasses
import math
import sys
import warnings

import numpy as np

from southtile.design import butterworth, cascade
from southtile.design.cascade import ModelError, Ota, figures, figures_of, pair_quality
from southtile.design.elements import calibrate, design, report

POLE_TOLERANCE = 1e-6
FIGURE_TOLERANCE = 1e-4
F3DB_TOLERANCE = 0.01
QUALITY_TOLERANCE = 0.02

# S3 with the slowest OTA that the review took and the bank's load at code 31 with the OTA's input
LOADED_OTA = Ota(70e6, 48.0)
LOADED_SUMMING = 0.43e-12


class CheckError(RuntimeError):
    pass


def ota_lines(name, positive_in, negative_in, positive_out, negative_out, ota):
    """A fully differential OTA with its output common mode at ground.

    Each output is driven by half the differential gain, through an RC of the OTA's pole and a unity buffer
    for a one-pole OTA, or directly by the gain A, which is taken to infinity, for an ideal one.
    """
    if ota.ideal:
        return [f"E{name}p {positive_out} 0 {positive_in} {negative_in} A",
                f"E{name}n {negative_out} 0 {negative_in} {positive_in} A"]
    gain = 10 ** (ota.gain_db / 20)
    pole = 2 * math.pi * ota.unity_gain / gain
    resistance = 1e3
    capacitance = 1 / (pole * resistance)
    lines = []
    for side, plus, minus, out in (("p", positive_in, negative_in, positive_out),
                                   ("n", negative_in, positive_in, negative_out)):
        lines += [f"E{name}{side}a {name}{side}x 0 {plus} {minus} {gain / 2!r}",
                  f"R{name}{side} {name}{side}x {name}{side}y {resistance!r}",
                  f"C{name}{side} {name}{side}y 0 {capacitance!r}",
                  f"E{name}{side}b {out} 0 {name}{side}y 0 1"]
    return lines


def summing_lines(section, nodes):
    """The summing-node load, a capacitor to ground on each summing node, when there is one."""
    if not section.summing:
        return []
    return [f"Cs{node} {node} 0 {section.summing!r}" for node in nodes]


def netlist(section, ota):
    """The section drawn on both sides, from inp and inn to outp and outn."""
    r, rq, c = repr(section.resistance), repr(section.damping), repr(section.capacitance)
    if section.topology == "lossy_integrator":
        lines = [f"R1p inp sn {r}", f"R1n inn sp {r}",
                 f"Rfp sn outp {rq}", f"Rfn sp outn {rq}",
                 f"Cfp sn outp {c}", f"Cfn sp outn {c}"]
        lines += ota_lines("A", "sp", "sn", "outp", "outn", ota)
        lines += summing_lines(section, ("sp", "sn"))
        return "\n".join(lines)
    lines = []
    if section.coupling:
        cc = repr(section.coupling)
        lines += [f"Ccp inp cp {cc}", f"Ccn inn cn {cc}", f"R1p cp an {r}", f"R1n cn ap {r}"]
    else:
        lines += [f"R1p inp an {r}", f"R1n inn ap {r}"]

    # damped integrator, lossless integrator and the crossed loop resistors
    lines += [f"Rqp an mp {rq}", f"Rqn ap mn {rq}", f"C1p an mp {c}", f"C1n ap mn {c}",
              f"R2p mp bn {r}", f"R2n mn bp {r}", f"C2p bn outp {c}", f"C2n bp outn {c}",
              f"R3p outn an {r}", f"R3n outp ap {r}"]
    lines += ota_lines("A", "ap", "an", "mp", "mn", ota)
    lines += ota_lines("B", "bp", "bn", "outp", "outn", ota)
    lines += summing_lines(section, ("ap", "an", "bp", "bn"))
    return "\n".join(lines)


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


def run(unit_ohms=None):
    """Compare the design code with lcapy and return the list of failures and the list of listed misses."""
    failures, misses = [], []

    def judge(ok, text, miss=False):
        print(f"  {'ok  ' if ok else ('miss' if miss else 'FAIL')}  {text}", flush=True)
        if not ok:
            (misses if miss else failures).append(text)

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
        expression, symbol = transfer(section, ideal)
        found = transfer_poles(expression, symbol)
        wanted = [pole] if pole.imag == 0 else [pole, pole.conjugate()]
        distance = matched(wanted, found)
        judge(distance < POLE_TOLERANCE, f"{section.topology} holds the Butterworth pole {pole / omega:.4f} "
                                         f"x 2 pi {filter_design.frequency / 1e6:g} MHz within {distance:.1e}")
        model = cascade.poles(section, ideal)
        distance = matched(found, model)
        judge(distance < POLE_TOLERANCE, f"{section.topology}: the design code's poles match lcapy's within "
                                         f"{distance:.1e}")

    # a 3 dB fall is a gain of 1 / (1 + w^2n) = 10^-0.3, a little short of half power
    direct = [dataclasses.replace(section, coupling=0.0) for section in filter_design.sections("ideal")]
    f3db = figures_of(lcapy_gain(direct, ideal)).f3db
    hand = filter_design.frequency * (10 ** 0.3 - 1) ** (1 / (2 * filter_design.order))
    judge(abs(f3db / hand - 1) < FIGURE_TOLERANCE,
          f"f3db {f3db / 1e6:.5f} MHz without the coupling capacitors, {hand / 1e6:.5f} MHz by hand")
    coupled = figures_of(lcapy_gain(filter_design.sections("ideal"), ideal)).f3db
    judge(abs(coupled / filter_design.frequency - 1) < F3DB_TOLERANCE,
          f"f3db {coupled / 1e6:.4f} MHz with the coupling capacitors, within {F3DB_TOLERANCE * 100:g} %")

    # one-pole OTAs at the centre of the spread, trimmed at nominal RC with the load there
    centre = filter_design.ota.centre_ota()
    print(f"one-pole OTAs at {centre.unity_gain / 1e6:.2f} MHz and {centre.gain_db:g} dB, trimmed at code "
          f"{filter_design.nominal_code:.2f} with {filter_design.nominal.summing * 1e15:.1f} fF on each summing node",
          flush=True)
    for which in ("predistorted", "rounded"):
        for section, damping in zip(filter_design.trimmed_sections(which, filter_design.nominal),
                                    filter_design.dampings):
            if section.topology != "tow_thomas":
                continue
            expression, symbol = transfer(section, centre)
            found = transfer_poles(expression, symbol)
            model = cascade.poles(section, centre)
            distance = matched(found, model)
            judge(distance < POLE_TOLERANCE, f"{damping.name} {which}: the design code's poles match lcapy's "
                                             f"within {distance:.1e}")
            error = pair_quality(found, 2 * math.pi * section.centre)[0] / damping.quality - 1
            judge(abs(error) < QUALITY_TOLERANCE,
                  f"{damping.name} {which} ({getattr(damping, 'units' if which == 'rounded' else 'predistorted_units'):.3f}"
                  f" units): Q {error * 100:+.2f} % from {damping.quality:.4f}", miss=which == "rounded")

    # one trimmed point
    trim = calibrate(filter_design, centre)
    factor = filter_design.bank.capacitance_factor(trim.code)
    sections = [scaled(section, 1.0, factor) for section in filter_design.sections("rounded", trim.code)]
    found = figures_of(lcapy_gain(sections, centre))
    model = figures(filter_design.sections("rounded", trim.code), centre, 1.0, factor)
    print(f"trimmed at code {trim.code} with the centre OTA", flush=True)
    judge(abs(found.f3db / model.f3db - 1) < FIGURE_TOLERANCE,
          f"f3db {found.f3db / 1e6:.4f} MHz from lcapy, {model.f3db / 1e6:.4f} MHz from the design code")
    for name in ("atten_13m2", "droop_4m7", "gain_4m7"):
        ours, theirs = getattr(model, name), getattr(found, name)
        judge(abs(ours - theirs) < FIGURE_TOLERANCE, f"{name} {theirs:.4f} dB from lcapy, {ours:.4f} dB from the "
                                                     "design code")

    # S3 with a slow OTA and the load, against lcapy and an ngspice macromodel
    from southtile.design import macromodel

    print(f"S3 with one-pole OTAs of {LOADED_OTA.unity_gain / 1e6:g} MHz and {LOADED_OTA.gain_db:g} dB and "
          f"{LOADED_SUMMING * 1e12:g} pF on each summing node", flush=True)
    damping = filter_design.dampings[-1]
    loaded = dataclasses.replace(filter_design.sections("rounded")[-1], summing=LOADED_SUMMING)
    bare = dataclasses.replace(loaded, summing=0.0)
    expression, symbol = transfer(loaded, LOADED_OTA)
    distance = matched(transfer_poles(expression, symbol), cascade.poles(loaded, LOADED_OTA))
    judge(distance < POLE_TOLERANCE, f"{damping.name} loaded: the design code's poles match lcapy's within "
                                     f"{distance:.1e}")
    ours = cascade.section_quality(loaded, LOADED_OTA)[0]
    theirs = macromodel.section_quality(loaded, LOADED_OTA)[0]
    without = cascade.section_quality(bare, LOADED_OTA)[0]
    print(f"  {damping.name} Q error {(ours / damping.quality - 1) * 100:+.2f} % with the load, "
          f"{(without / damping.quality - 1) * 100:+.2f} % without it", flush=True)
    judge(abs(theirs / ours - 1) < QUALITY_TOLERANCE,
          f"{damping.name} loaded: Q {ours:.4f} from the design code, {theirs:.4f} from the ngspice macromodel")
    return failures, misses


def main(unit_ohms=None):
    # report any crash of lcapy or sympy as a failed check
    try:
        failures, misses = run(unit_ohms)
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
