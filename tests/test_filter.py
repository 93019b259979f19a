"""Filter netlist against the design code"""

import math
import re
from fractions import Fraction

import pytest

from southtile.cells.compose import subcircuits
from southtile.cells.filter import (NETLIST_CELLS, S2_DAMPING, S3_DAMPING, Biquad, Filter, LossySection,
                                    damping_strings)
from southtile.cells.gallery import BANK_FIXED, BANK_UNIT, BANK_WIRING
from southtile.design.cascade import Ota
from southtile.design.elements import design
from southtile.design.netlist import netlist
from southtile.tech.resistance import unit_resistance

UNIT_OHMS = 2500.6
STRING_MODEL = "sky130_fd_pr__res_xhigh_po_1p41"

# The section nets of each node of the design check's netlist (southtile.design.lcapy_check.netlist)
LOSSY_NODES = {"inp": "inp", "inn": "inn", "sp": "sum_p", "sn": "sum_n", "outp": "outp", "outn": "outn"}
BIQUAD_NODES = {"cp": "inp", "cn": "inn", "ap": "damped_sum_p", "an": "damped_sum_n", "mp": "mid_p", "mn": "mid_n",
                "bp": "lossless_sum_p", "bn": "lossless_sum_n", "outp": "outp", "outn": "outn"}


@pytest.fixture(scope="module")
def filter_design():
    print("designing the filter with a unit of 2500.6 ohm", flush=True)
    return design(unit_ohms=UNIT_OHMS)


def blocks(cell):
    """Each subcircuit of a cell's SPICE view as (ports, instance lines as word lists)."""
    found = {}
    for name, text in subcircuits(cell.spice()).items():
        lines = text.splitlines()
        body = [line.split() for line in lines[1:-1] if line.strip() and not line.startswith("*")]
        found[name] = (lines[0].split()[2:], body)
    return found


def units_between(cell):
    """The res_xhigh_po units of the section's strings as (net, net) pairs, dummies left out."""
    found = blocks(cell)
    edges = []
    for *nets, child in found[cell.name][1]:
        if not child.startswith("resstring_"):
            continue
        ports, body = found[child]
        mapping = dict(zip(ports, nets[1:]))
        for line in body:
            ends = [mapping.get(net, f"{nets[0]}.{net}") for net in line[1:3]]
            assert line[4] == STRING_MODEL, f"unexpected device in {child}: {line}"
            if "body" not in line[1:3]:
                edges.append(tuple(ends))
    return edges


class NetworkError(ValueError):
    pass


def component(edges, start):
    """The nodes that a network of edges joins to start."""
    neighbours = {}
    for a, b in edges:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    found, waiting = {start}, [start]
    while waiting:
        for node in neighbours[waiting.pop()] - found:
            found.add(node)
            waiting.append(node)
    return found


def resistance(edges, first, second):
    """Resistance in units between two nets of a network of unit resistors.

    The Laplacian of the two nets' component is solved exactly in fractions with second grounded, so the
    figure is the same on any host. A pseudo-inverse of the whole network let the near-zero singular value
    of a second component into the result on some BLAS builds.
    """
    nodes = {node for edge in edges for node in edge}
    for net in (first, second):
        if net not in nodes:
            raise NetworkError(f"net {net} is not in the network of {len(edges)} resistors")
    joined = component(edges, first)
    if second not in joined:
        raise NetworkError(f"nets {first} and {second} lie in separate components of the network")
    if first == second:
        return Fraction(0)

    # grounded Laplacian of the component, with a unit current into first
    free = sorted(joined - {second})
    index = {node: number for number, node in enumerate(free)}
    size = len(free)
    matrix = [[Fraction(0)] * (size + 1) for _ in range(size)]
    for a, b in edges:
        if a not in joined or a == b:
            continue
        for near, far in ((a, b), (b, a)):
            if near in index:
                matrix[index[near]][index[near]] += 1
                if far in index:
                    matrix[index[near]][index[far]] -= 1
    matrix[index[first]][size] = Fraction(1)

    # Gauss-Jordan elimination, exact in fractions
    for column in range(size):
        pivot = next(row for row in range(column, size) if matrix[row][column] != 0)
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        lead = matrix[column][column]
        matrix[column] = [value / lead for value in matrix[column]]
        for row in range(size):
            factor = matrix[row][column]
            if row != column and factor != 0:
                matrix[row] = [value - factor * other for value, other in zip(matrix[row], matrix[column])]
    return matrix[index[first]][size]


@pytest.mark.parametrize("order", [1, -1])
def test_resistance_of_two_components_of_unequal_strings(order):
    # 3 units from a to b, and 2 units from c to d with a half unit of two in parallel after them
    first = [("a", "a1"), ("a1", "a2"), ("a2", "b")]
    second = [("c", "c1"), ("c1", "c2"), ("c2", "d"), ("c2", "d")]
    edges = (first + second)[::order]
    print(f"edges in order {order}: a to b {resistance(edges, 'a', 'b')}, c to d {resistance(edges, 'c', 'd')}",
          flush=True)
    assert resistance(edges, "a", "b") == 3
    assert resistance(edges, "b", "a") == 3
    assert resistance(edges, "c", "d") == Fraction(5, 2)
    assert resistance(edges, "c1", "d") == Fraction(3, 2)


@pytest.mark.parametrize("first, second, message", [("a", "e", "net e is not in the network"),
                                                    ("e", "a", "net e is not in the network"),
                                                    ("a", "c", "separate components")])
def test_resistance_refuses_nets_it_cannot_join(first, second, message):
    edges = [("a", "a1"), ("a1", "b"), ("c", "d")]
    with pytest.raises(NetworkError, match=message):
        resistance(edges, first, second)


def design_elements(section, nodes):
    """The resistors, capacitors and OTAs of the design check's netlist of a section, on the cell's nets."""
    resistors, capacitors, otas = [], [], {}
    for line in netlist(section, Ota()).splitlines():
        words = line.split()
        if words[0][0] == "R":
            resistors.append((nodes[words[1]], nodes[words[2]], float(words[3])))
        elif words[0][0] == "C" and not words[0].startswith("Cc"):
            capacitors.append((nodes[words[1]], nodes[words[2]]))
        elif words[0][0] == "E":
            # the positive output's source gives its inputs in the order positive, negative
            if words[0].endswith("p"):
                otas[words[0][1]] = (nodes[words[3]], nodes[words[4]], nodes[words[1]])
    return resistors, capacitors, otas


@pytest.mark.parametrize("cell, index", [(LossySection(), 0), (Biquad("if_filter_s2", S2_DAMPING), 1),
                                         (Biquad("if_filter_s3", S3_DAMPING), 2)])
def test_section_netlist_follows_the_design_check(filter_design, cell, index):
    section = filter_design.sections("rounded")[index]
    nodes = LOSSY_NODES if index == 0 else BIQUAD_NODES
    resistors, capacitors, otas = design_elements(section, nodes)
    unit = filter_design.resistance / 8
    print(f"{cell.name}: {len(resistors)} resistors, {len(capacitors)} capacitors, {len(otas)} OTAs", flush=True)

    # every resistor of the design as units of R / 8 between the same nets, and no other string
    edges = units_between(cell)
    for first, second, ohms in resistors:
        found = float(resistance(edges, first, second))
        print(f"  {first} to {second}: {found:.3f} units against {ohms / unit:.3f}", flush=True)
        assert found == pytest.approx(ohms / unit, abs=1e-9)
    whole_and_halves = [ohms / unit for _, _, ohms in resistors]
    assert len(edges) == sum(math.floor(units) + (2 if units % 1 else 0) for units in whole_and_halves)

    # each integrating capacitor is a bank side with its top on the summing node
    found = blocks(cell)
    banks = []
    for *nets, child in found[cell.name][1]:
        if child == "if_filter_bank":
            ports = found[child][0]
            mapping = dict(zip(ports, nets[1:]))
            banks += [(mapping[f"top{side}"], mapping[f"bottom{side}"]) for side in ("_p", "_n")]
    assert sorted(banks) == sorted(capacitors)

    # each OTA with its positive input, negative input and positive output
    instances = [dict(zip(found["ota"][0], nets[1:])) for *nets, child in found[cell.name][1] if child == "ota"]
    wired = sorted((ota["inp"], ota["inn"], ota["outp"]) for ota in instances)
    assert wired == sorted(otas.values())


def test_damping_units_are_the_design_codes(filter_design):
    print(f"design code: {[damping.units for damping in filter_design.dampings]}", flush=True)
    assert [damping.units for damping in filter_design.dampings[1:]] == [S2_DAMPING, S3_DAMPING]


def test_bank_is_the_filters():
    bank = Filter().s1.bank
    assert (bank.fixed, bank.unit, bank.wiring, bank.bits) == (BANK_FIXED, BANK_UNIT, BANK_WIRING, 5)


# pytest.approx passes any two values within 1e-12 unless abs is given, which covers every capacitance here
def test_bank_is_the_design_codes(filter_design):
    # the design code's fixed part and unit, within the 1e-4 to which they are written
    print(f"design code: fixed {filter_design.bank.fixed * filter_design.capacitance * 1e12:.4f} pF, unit "
          f"{filter_design.bank.unit * filter_design.capacitance * 1e15:.2f} fF", flush=True)
    assert BANK_FIXED == pytest.approx(filter_design.bank.fixed * filter_design.capacitance, rel=1e-4, abs=0)
    assert BANK_UNIT == pytest.approx(filter_design.bank.unit * filter_design.capacitance, rel=1e-4, abs=0)


def test_unit_string_is_the_design_codes_resistor():
    ohms = unit_resistance(1.41, 1.66)
    print(f"unit {ohms:.1f} ohm, R {8 * ohms:.1f} ohm", flush=True)
    assert ohms == pytest.approx(UNIT_OHMS, rel=1e-4)


@pytest.mark.parametrize("units, expected", [(8, [(8, 1)]), (4.5, [(4, 1), (2, 2)]), (10.5, [(10, 1), (2, 2)]),
                                             (0.5, [(2, 2)]), (1, [(1, 1)])])
def test_damping_strings_in_half_units(units, expected):
    assert [(string.units, string.group) for string in damping_strings(units)] == expected


@pytest.mark.parametrize("units", [0, 0.25, 4.4, -0.5, math.nan, math.inf, True, "4.5", None])
def test_damping_strings_refuse_other_values(units):
    with pytest.raises(ValueError, match="rule 'half units'"):
        damping_strings(units)


def test_filter_ports_and_instances_that_the_benches_probe():
    cell = Filter()
    assert cell.ports == ("vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "trim0", "trim1", "trim2", "trim3",
                          "trim4")

    # the benches read xdut.x2.mid_p and xdut.x4.mid_p, and the nodesets each OTA at x0 and x8 of a biquad
    found = blocks(cell)
    top = {words[0]: words[-1] for words in found["if_filter"][1]}
    assert (top["X0"], top["X2"], top["X4"]) == ("if_filter_s1", "if_filter_s2", "if_filter_s3")
    for name in ("if_filter_s2", "if_filter_s3"):
        lines = {words[0]: words for words in found[name][1]}
        assert lines["X0"][-1] == "ota" and lines["X8"][-1] == "ota"
        assert "mid_p" in lines["X0"] and "lossless_sum_p" in lines["X8"]
    assert found["if_filter_s1"][1][0][0] == "X0" and found["if_filter_s1"][1][0][-1] == "ota"


def test_filter_crosses_s1_so_that_outp_follows_inp():
    found = blocks(Filter())
    s1 = next(words for words in found["if_filter"][1] if words[-1] == "if_filter_s1")
    ports = dict(zip(found["if_filter_s1"][0], s1[1:]))
    assert (ports["inp"], ports["inn"]) == ("inn", "inp")


def test_bias_mirror_gives_each_ota_its_own_output():
    found = blocks(Filter())
    biases = []
    for name in ("if_filter_s1", "if_filter_s2", "if_filter_s3"):
        line = next(words for words in found["if_filter"][1] if words[-1] == name)
        ports = dict(zip(found[name][0], line[1:]))
        biases += [net for port, net in ports.items() if port.startswith("ibias")]
    source = next(words for words in found["if_filter"][1] if words[-1].startswith("mirror_pfet"))
    assert len(biases) == 5 and len(set(biases)) == 5
    assert sorted(biases) == sorted(source[2:7])


def test_no_subcircuit_of_the_project_is_multiplied():
    for cell in NETLIST_CELLS:
        for name, text in subcircuits(cell.spice()).items():
            for line in text.splitlines()[1:-1]:
                if line.startswith("X") and not line.split()[-1].startswith("sky130_fd_pr__"):
                    assert not re.search(r"\bm\s*=", line), f"{cell.name}: {line}"
