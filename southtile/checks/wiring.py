"""Paired net wiring check"""

import sys
from dataclasses import dataclass
from pathlib import Path

from southtile.cells.library import CELLS
from southtile.checks.runner import run_cells
from southtile.checks.patterns import UnreadableLayout, read_top, trace, um

METALS = ("li", "met1", "met2")
CUTS = ("mcon", "via")
TOLERANCE_PERCENT = 1.0


@dataclass(frozen=True)
class Wiring:
    """The drawn wiring of one net, areas in um² and cut counts by layer."""

    areas: dict
    cuts: dict


@dataclass
class Measurement:
    """The wiring of each labelled net of a top cell, the labels on no conductor and the failures found."""

    top: str
    nets: dict
    floating: list
    failures: list


def pairs_of(cell):
    """The port pairs of a cell's primitive, empty if it gives none."""
    pairs = getattr(getattr(cell, "primitive", None), "pairs", None)
    return tuple(pairs()) if callable(pairs) else ()


def measure(path):
    """Measure the wiring of each labelled net in a GDS file.

    Raises UnreadableLayout if the file cannot be read as a GDS file with one top cell.
    """
    layout, top = read_top(path)
    traced = trace(layout, top)
    failures = list(traced.failures)
    scale = layout.dbu * 1000
    square_um = layout.dbu * layout.dbu

    # wiring of every net
    nets, counts = {}, {}
    for net in traced.nets():
        shapes = {layer: traced.shapes(net, layer) for layer in traced.layers}
        if net.cluster_id not in traced.names:
            layer = next((layer for layer in METALS + CUTS + tuple(shapes) if not shapes[layer].is_empty()), None)
            if layer is not None:
                centre = shapes[layer].bbox().center()
                failures.append(f"the {layer} at ({um(centre.x * scale)}, {um(centre.y * scale)}) um "
                                "is on a net with no label on met1 or met2")
            continue
        name = traced.names[net.cluster_id]
        counts[name] = counts.get(name, 0) + 1

        # Count cuts after merging, so a cut drawn twice over counts once
        nets[name] = Wiring({layer: shapes[layer].area() * square_um for layer in METALS},
                            {layer: shapes[layer].count() for layer in CUTS})

    # Drop a name found on separate nets, since no one of them is its whole wiring
    for name, count in counts.items():
        if count > 1:
            failures.append(f"the label {name} is on {count} separate nets")
            del nets[name]
    floating = [(text, metal, point.x * scale, point.y * scale) for text, metal, point in traced.floating]
    return Measurement(top.name, nets, floating, failures)


def compare(first, second, nets):
    """Failures where the wiring of two nets differs by more than the tolerance.

    An area difference is taken as a share of the smaller area, and cut counts must agree.
    """
    failures = []
    for layer in METALS:
        a, b = nets[first].areas[layer], nets[second].areas[layer]
        smaller, larger = sorted((a, b))
        if larger <= smaller * (1 + TOLERANCE_PERCENT / 100):
            continue
        text = f"{layer} of {first} is {a:.4f} um² and of {second} {b:.4f} um²"
        if smaller == 0:
            failures.append(f"{text}, and only one of them has {layer}")
        else:
            failures.append(f"{text}, {(larger - smaller) / smaller * 100:.2f} % apart, "
                            f"more than {TOLERANCE_PERCENT:g} %")
    for layer in CUTS:
        a, b = nets[first].cuts[layer], nets[second].cuts[layer]
        if a != b:
            failures.append(f"{first} has {a} {layer} cuts and {second} has {b}, where the counts should agree")
    return failures


def paired_nets(cell):
    """The cell nets of each port pair of the primitive, and the failures found on the way."""
    kind = type(getattr(cell, "primitive", None)).__name__
    pairs = pairs_of(cell)
    if not pairs:
        return [], [f"{kind} has no port pairs to compare"]
    mapping, nets, failures = cell.net_map(), [], []
    for pair in pairs:
        missing = [port for port in pair if port not in mapping]
        for port in missing:
            failures.append(f"port {port} of {kind} has no net in the cell")
        if missing:
            continue
        first, second = (mapping[port] for port in pair)
        if first == second:
            failures.append(f"ports {pair[0]} and {pair[1]} of {kind} are both on net {first}, "
                            "so their wiring cannot be compared")
            continue
        nets.append((first, second))
    return nets, failures


def check_cell(path, cell):
    """Failure messages of the wiring check of one cell's GDS, empty if it passes."""
    nets, failures = paired_nets(cell)
    try:
        measured = measure(path)
    except UnreadableLayout as error:
        return failures + [str(error)]
    name = Path(path).name
    if measured.top != cell.name:
        failures.append(f"the top cell of {name} is {measured.top}, where {cell.name} is expected")
    failures += measured.failures

    # labels of the paired nets
    compared = []
    for pair in nets:
        absent = [net for net in pair if net not in measured.nets]
        for net in absent:
            message = f"net {net} has no label on met1 or met2 in {name}"
            for text, metal, x, y in measured.floating:
                if text == net:
                    message += f", and its label at ({um(x)}, {um(y)}) um lies on no {metal}"
                    break
            failures.append(message)
        if not absent:
            compared.append(pair)

    # wiring of each pair
    for first, second in compared:
        failures += compare(first, second, measured.nets)
    return failures


def main(argv, cells=None):
    def skip(cell):
        return None if pairs_of(cell) else "no paired nets to compare"

    def check(path, cell):
        pairs = ", ".join(f"{first}/{second}" for first, second in pairs_of(cell))
        return f"pairs {pairs}", check_cell(path, cell)

    return run_cells(argv, "wiring", CELLS if cells is None else cells, skip, check,
                     "paired nets to compare", "no paired nets to compare")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
