"""Guard-ring check"""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from southtile.cells.library import CELLS
from southtile.checks.patterns import UnreadableLayout, checkable, flat_region, read_top, trace, um
from southtile.checks.runner import run_cells
from southtile.tech import sky130

READ_LAYERS = ("nwell", "diff", "tap", "poly", "nsdm", "psdm", "licon", "li")
SIDES = ("bottom", "top", "left", "right")
OTHER_IMPLANT = {"nsdm": "psdm", "psdm": "nsdm"}

# Device and ring kinds by (implant, in nwell)
DEVICES = {("nsdm", False): "nfet", ("psdm", True): "pfet"}
TAPS = {("psdm", False): "p tap", ("nsdm", True): "n tap"}
NEEDED = {"nfet": "p tap", "pfet": "n tap"}
WHAT_IS_NEEDED = {"nfet": "an nfet needs a p tap ring", "pfet": "a pfet needs an n tap ring"}
FOUND = {"p tap": "a p tap ring", "n tap": "an n tap ring",
         None: "a tap ring under neither psdm outside nwell nor nsdm in nwell"}


@dataclass
class Result:
    summary: str
    failures: list


@dataclass
class Loop:
    """One hole of a tap polygon, with the ring's kind, its tap and its sides that have no contact."""

    kind: str
    tap: kdb.Region
    hole: kdb.Region
    box: kdb.Box
    area: int
    uncontacted: list

    def holds(self, gate):
        return gate.bbox().inside(self.box) and (gate - self.hole).is_empty()


def joined(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def marking(shape, layers):
    """The implant and well of a shape as (implant, in nwell), or None where either is mixed or missing."""
    implants = [implant for implant, other in OTHER_IMPLANT.items()
                if (shape - layers[implant]).is_empty() and shape.overlapping(layers[other]).is_empty()]
    if len(implants) != 1:
        return None
    if (shape - layers["nwell"]).is_empty():
        return implants[0], True
    if shape.overlapping(layers["nwell"]).is_empty():
        return implants[0], False
    return None


def sides_of(tap, hole):
    """The tap of each side of the ring around a hole's bounding box.

    The left and right sides are the tap beside the hole, between its bottom
    and top edges. The bottom and top sides reach out to the outer edges of the
    left and right sides, so they hold the corners. Only tap that touches the
    hole's edge counts, which leaves out the far bars of a neighbouring ring.
    """
    outer = tap.bbox()

    def beside(strip, edge):
        return (tap & kdb.Region(strip)).interacting(kdb.Region(edge))

    left = beside(kdb.Box(outer.left, hole.bottom, hole.left, hole.top),
                  kdb.Box(hole.left - 1, hole.bottom, hole.left, hole.top))
    right = beside(kdb.Box(hole.right, hole.bottom, outer.right, hole.top),
                   kdb.Box(hole.right, hole.bottom, hole.right + 1, hole.top))
    x0 = outer.left if left.is_empty() else left.bbox().left
    x1 = outer.right if right.is_empty() else right.bbox().right
    bottom = beside(kdb.Box(x0, outer.bottom, x1, hole.bottom),
                    kdb.Box(hole.left, hole.bottom - 1, hole.right, hole.bottom))
    top = beside(kdb.Box(x0, hole.top, x1, outer.top),
                 kdb.Box(hole.left, hole.top, hole.right, hole.top + 1))
    return {"bottom": bottom, "top": top, "left": left, "right": right}


def loops_of(layers):
    """Every hole of every tap polygon, innermost first."""
    cuts = layers["licon"].inside(layers["tap"]).inside(layers["li"])
    loops = []
    for polygon in layers["tap"].each():
        tap = kdb.Region(polygon)
        kind = TAPS.get(marking(tap, layers))
        for index in range(polygon.holes()):
            hole = kdb.Polygon(list(polygon.each_point_hole(index)))
            sides = sides_of(tap, hole.bbox())
            uncontacted = [side for side in SIDES if cuts.inside(sides[side]).is_empty()]
            loops.append(Loop(kind, tap, kdb.Region(hole), hole.bbox(), hole.area(), uncontacted))
    return sorted(loops, key=lambda loop: loop.area)


def gate_nets(layout, top):
    """The gates of each labelled net with the net's name, as pairs."""
    traced = trace(layout, top)
    return [(traced.shapes(net, "gate"), traced.names[net.cluster_id])
            for net in traced.nets() if net.cluster_id in traced.names]


def fault_of(gate, kind, well, loops, tap):
    """What keeps a gate from a closed, contacted ring of its kind, or None, and the loop that holds it.

    well is the nwell under a pfet's diffusion, which its n tap ring must
    share, and None for an nfet.
    """
    needed = NEEDED[kind]
    around = [loop for loop in loops if loop.holds(gate)]
    of_kind = [loop for loop in around if loop.kind == needed]
    right = [loop for loop in of_kind if well is None or not well.overlapping(loop.tap).is_empty()]
    good = [loop for loop in right if not loop.uncontacted]
    if good:
        return None, good[0]
    if right:
        sides = right[0].uncontacted
        return f"has no contact on the {joined(sides)} side{'s' if len(sides) > 1 else ''} of its {needed} ring", None
    if of_kind:
        return f"lies in {FOUND[needed]} on another nwell than the {kind}'s", None
    if around:
        return f"lies in {FOUND[around[0].kind]}, where {WHAT_IS_NEEDED[kind]}", None
    centre = gate.bbox().center()
    if any(polygon.bbox().contains(centre) for polygon in tap.each()):
        return "has only open tap around it, which forms no closed ring", None
    return "has no tap ring around it", None


def examine(path, name):
    """Check that every gate in the GDS of cell name lies in a closed, contacted tap ring of its kind.

    An nfet is a gate on diffusion under nsdm outside nwell and needs a p tap
    ring, tap under psdm outside nwell. A pfet is a gate on diffusion under
    psdm in nwell and needs an n tap ring, tap under nsdm on the same nwell.
    A ring is closed when one hole of a merged tap polygon holds the whole
    gate. It is contacted when each of its four sides, as sides_of gives them,
    holds a licon cut that lies wholly on the tap and wholly under li.
    """
    try:
        layout, top = read_top(path)
    except UnreadableLayout as error:
        return Result("not checked", [f"{name}: {error}"])
    failures = []
    if top.name != name:
        failures.append(f"{name}: the top cell of {Path(path).name} is {top.name}, where {name} is expected")

    # flat layers of the top cell
    layers = {layer: flat_region(layout, top, layer).merged() for layer in READ_LAYERS}
    gates = (layers["diff"] & layers["poly"]).merged()
    if gates.is_empty():
        failures.append(f"{name}: no MOS device is drawn, since the top cell {top.name} has no poly over diffusion")
        return Result("no gates", failures)
    loops = loops_of(layers)
    named = gate_nets(layout, top)
    scale = layout.dbu * 1000

    # ring of each gate, left to right
    counts, used, faulty = {}, set(), 0
    for polygon in sorted(gates.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        gate = kdb.Region(polygon)
        centre = polygon.bbox().center()
        place = f"({um(centre.x * scale)}, {um(centre.y * scale)}) um"
        net = next((label for shapes, label in named if not shapes.overlapping(gate).is_empty()), None)
        on_net = f"on gate net {net}" if net else "on an unlabelled gate net"

        # name the device by its diffusion
        island = layers["diff"].interacting(gate)
        kind = DEVICES.get(marking(island, layers))
        if kind is None:
            faulty += 1
            failures.append(f"{name}: the MOS gate at {place} {on_net} is on diffusion under neither nsdm outside "
                            "nwell (nfet) nor psdm in nwell (pfet), so the ring it needs is undecided")
            continue
        counts[kind] = counts.get(kind, 0) + 1

        # find its ring
        well = layers["nwell"].interacting(island) if kind == "pfet" else None
        fault, loop = fault_of(gate, kind, well, loops, layers["tap"])
        if fault:
            faulty += 1
            failures.append(f"{name}: the {kind} at {place} {on_net} {fault}")
        else:
            used.add(id(loop))

    # summary
    if faulty:
        return Result(f"{faulty} of {gates.count()} gates without a closed contacted ring of their kind", failures)
    kinds = joined([f"{counts[kind]} {kind}" for kind in ("nfet", "pfet") if kind in counts])
    gate_word = "gate" if gates.count() == 1 else "gates"
    return Result(f"{kinds} {gate_word} in {len(used)} closed contacted ring{'s' if len(used) > 1 else ''}", failures)


def check_gds(path, name):
    """Failure messages of the guard-ring check of one cell's GDS, empty if it passes."""
    return examine(path, name).failures


def has_mos(cell):
    """True if the cell's primitive, or a primitive of one of its instances, describes fingers."""
    instances = getattr(cell, "instances", None)
    return checkable(cell) or (callable(instances) and any(checkable(item) for item in instances()))


def main(argv, cells=None):
    def skip(cell):
        return None if has_mos(cell) else "no MOS device in its description"

    def check(path, cell):
        result = examine(path, cell.name)
        return result.summary, result.failures

    return run_cells(argv, "rings", CELLS if cells is None else cells, skip, check,
                     "a MOS device in its description", "no MOS device described")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
