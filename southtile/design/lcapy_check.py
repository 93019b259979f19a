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

    # the same S3 with switched capacitors and a delayed OTA, against lcapy
    delayed = Ota(LOADED_OTA.unity_gain, LOADED_OTA.gain_db, SWITCHED_DELAY)
    switched = dataclasses.replace(loaded, switched=SWITCHED_PART, switch_time=SWITCH_TIME)
    print(f"S3 with {SWITCHED_PART * 100:g} % of C behind switches of {SWITCH_TIME * 1e12:g} ps and an OTA delay "
          f"of {SWITCHED_DELAY * 1e9:g} ns", flush=True)
    expression, symbol = transfer(switched, delayed)
    distance = matched(transfer_poles(expression, symbol), cascade.poles(switched, delayed))
    judge(distance < POLE_TOLERANCE, f"{damping.name} switched: the design code's poles match lcapy's within "
                                     f"{distance:.1e}")
    return failures, misses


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
