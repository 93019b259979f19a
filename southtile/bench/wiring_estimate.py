"""Hand estimate of wiring capacitance"""

import sys
from dataclasses import dataclass

import klayout.db as kdb

from southtile.checks.patterns import UnreadableLayout, flat_region, read_top, trace

# Capacitance to substrate over field, area in aF/um² and edge in aF/um, from the defaultareacap
# and defaultperimeter lines of the kit's Magic technology file sky130A.tech
TO_SUBSTRATE = {
    "poly": (106.13, 55.27),
    "li": (36.99, 40.70),
    "met1": (25.78, 40.57),
    "met2": (17.5, 37.76),
}

# Side-by-side coupling on one layer, value / (spacing + offset) aF/um with the spacing in um,
# from the defaultsidewall lines of the same file
SIDEWALL = {
    "li": (25.5, 0.14),
    "met1": (44.0, 0.25),
    "met2": (50.0, 0.3),
}

# Count a neighbour within this spacing as one that the edge faces, in um
REACH = 1.0


@dataclass(frozen=True)
class Wire:
    """The drawn conductor of one net on one layer.

    area is in um², free the length in um of edge that faces no other net
    within REACH, and facing the coupling in aF of the edges that do.
    """

    layer: str
    area: float
    free: float
    facing: float

    @property
    def femtofarads(self):
        area_cap, edge_cap = TO_SUBSTRATE[self.layer]
        return (self.area * area_cap + self.free * edge_cap + self.facing) / 1000


def drawn_wires(path, nets):
    """The wires of each labelled net in a GDS file, poly over diffusion left out as gate.

    Raises UnreadableLayout for a file that cannot be read and ValueError for a
    net with no label or one whose label lies on several nets.
    """
    layout, top = read_top(path)
    traced = trace(layout, top)
    diffusion = flat_region(layout, top, "diff")
    scale = layout.dbu
    found = {}
    for net in traced.nets():
        name = traced.names.get(net.cluster_id)
        if name in nets:
            if name in found:
                raise ValueError(f"the label {name} lies on more than one net of {top.name}")
            found[name] = net
    missing = [name for name in nets if name not in found]
    if missing:
        raise ValueError(f"no net of {top.name} carries the label {', '.join(missing)}")

    # area, free edge and facing edge of each layer, gate taken out of poly
    wires = {}
    for name in nets:
        wires[name] = []
        for layer in TO_SUBSTRATE:
            shapes = traced.shapes(found[name], layer)
            if layer == "poly":
                shapes = (shapes - diffusion).merged()
            free, facing = shapes.perimeter() * scale, 0.0
            if layer in SIDEWALL and not shapes.is_empty():
                value, offset = SIDEWALL[layer]
                others = (traced.layers[layer] - shapes).merged()
                pairs = shapes.separation_check(others, round(REACH / scale), False, kdb.Metrics.Projection)
                for length, distance in nearest_facing(pairs):
                    free -= length * scale
                    facing += value * length * scale / (distance * scale + offset)
            wires[name].append(Wire(layer, shapes.area() * scale * scale, max(free, 0.0), facing))
    return wires


def nearest_facing(pairs):
    """The lengths and spacings of edge pieces that face another net, each piece only at its nearest neighbour.

    A check reports an edge once for each neighbour in reach, also one that a
    nearer neighbour hides, so the pairs are taken nearest first and each
    piece of edge counts once. Lengths and spacings are in database units.
    """
    covered = {}
    found = []
    for pair in sorted(pairs.each(), key=lambda pair: pair.distance()):
        edge = pair.first
        if edge.dy() == 0:
            key, low, high = ("h", edge.p1.y, edge.dx() > 0), min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x)
        elif edge.dx() == 0:
            key, low, high = ("v", edge.p1.x, edge.dy() > 0), min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y)
        else:
            raise ValueError(f"an edge at {edge} is neither horizontal nor vertical")

        # keep the parts not yet counted
        pieces = [(low, high)]
        for start, end in covered.get(key, []):
            pieces = [part for a, b in pieces for part in ((a, min(b, start)), (max(a, end), b)) if part[1] > part[0]]
        found += [(b - a, pair.distance()) for a, b in pieces]
        covered.setdefault(key, []).append((low, high))
    return found


def estimate(wires):
    """The capacitance of a net's wires in fF, to substrate and to the neighbours on each layer.

    Crossings with other layers are left out.
    """
    return sum(wire.femtofarads for wire in wires)


def main(argv):
    if len(argv) < 3:
        print("usage: python -m southtile.bench.wiring_estimate GDS NET [NET ...]", file=sys.stderr)
        return 2
    try:
        wires = drawn_wires(argv[1], argv[2:])
    except (UnreadableLayout, ValueError) as error:
        print(f"wiring estimate failed: {error}", file=sys.stderr)
        return 1
    for name, found in wires.items():
        parts = ", ".join(f"{wire.layer} {wire.area:.1f} um² {wire.free:.0f} um free "
                          f"{wire.facing / 1000:.2f} fF facing" for wire in found)
        print(f"{name}: {estimate(found):.2f} fF from {parts}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
