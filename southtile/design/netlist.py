"""Section netlists of the design checks"""

import math


def ota_lines(name, positive_in, negative_in, positive_out, negative_out, ota):
    """A fully differential OTA with its output common mode at ground.

    Each output is driven by half the differential gain, through an RC of the OTA's pole, an RC of its
    delay when it has one, and a unity buffer for a one-pole OTA, or directly by the gain A, which is
    taken to infinity, for an ideal one. A negative delay takes a negative resistor, which stands for
    the lead in the linear analyses that these netlists serve.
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
                  f"C{name}{side} {name}{side}y 0 {capacitance!r}"]
        last = f"{name}{side}y"
        if ota.delay:
            lines += [f"E{name}{side}c {name}{side}u 0 {last} 0 1",
                      f"R{name}{side}d {name}{side}u {name}{side}z {ota.delay / 1e-12!r}",
                      f"C{name}{side}d {name}{side}z 0 1e-12"]
            last = f"{name}{side}z"
        lines.append(f"E{name}{side}b {out} 0 {last} 0 1")
    return lines


def summing_lines(section, nodes):
    """The summing-node load, a capacitor to ground on each summing node, when there is one."""
    if not section.summing:
        return []
    return [f"Cs{node} {node} 0 {section.summing!r}" for node in nodes]


def capacitor_lines(name, first, second, section):
    """An integrating capacitor, its switched part behind a resistor of switch_time over that part."""
    total = section.capacitance
    if not (section.switched and section.switch_time):
        return [f"{name} {first} {second} {total!r}"]
    switched = total * section.switched
    lines = [f"{name}s {first} {name}_switch {switched!r}",
             f"R{name[1:]}s {name}_switch {second} {section.switch_time / switched!r}"]
    if section.switched < 1:
        lines.append(f"{name} {first} {second} {total - switched!r}")
    return lines


def netlist(section, ota):
    """The section drawn on both sides, from inp and inn to outp and outn."""
    r, rq = repr(section.resistance), repr(section.damping)
    if section.topology == "lossy_integrator":
        lines = [f"R1p inp sn {r}", f"R1n inn sp {r}",
                 f"Rfp sn outp {rq}", f"Rfn sp outn {rq}"]
        lines += capacitor_lines("Cfp", "sn", "outp", section) + capacitor_lines("Cfn", "sp", "outn", section)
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
    lines += [f"Rqp an mp {rq}", f"Rqn ap mn {rq}"]
    for name, first, second in (("C1p", "an", "mp"), ("C1n", "ap", "mn"), ("C2p", "bn", "outp"),
                                ("C2n", "bp", "outn")):
        lines += capacitor_lines(name, first, second, section)
    lines += [f"R2p mp bn {r}", f"R2n mn bp {r}", f"R3p outn an {r}", f"R3n outp ap {r}"]
    lines += ota_lines("A", "ap", "an", "mp", "mn", ota)
    lines += ota_lines("B", "bp", "bn", "outp", "outn", ota)
    lines += summing_lines(section, ("ap", "an", "bp", "bn"))
    return "\n".join(lines)
