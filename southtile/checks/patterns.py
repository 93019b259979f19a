"""Placement pattern check"""

import sys
import traceback
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from southtile.cells.library import CELLS
from southtile.checks.runner import run_cells
from southtile.tech import sky130

TOLERANCE_NM = 5
BODY = "b"
UNKNOWN = "?"
GDS_HEADER = b"\x00\x06\x00\x02"
LABELLED_METALS = ("met2", "met1")
DRAWN_LAYERS = ("diff", "poly", "polyres", "licon", "li", "mcon", "met1", "via", "met2")

# Extraction layers that touch, from gate and diffusion up to met2
CONNECTIONS = (
    ("gate", "poly"), ("poly", "gate_contact"), ("gate_contact", "li"),
    ("region", "region_contact"), ("region_contact", "li"),
    ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
)


class UnreadableLayout(Exception):
    """A layout file that the check cannot read."""


@dataclass(frozen=True)
class Finger:
    """One gate with its source and drain regions, in cell nets, and its size in nm."""

    gate: str
    left: str
    right: str
    area: float = 0.0
    x: float = 0.0
    y: float = 0.0
    width: float = 0.0
    length: float = 0.0


@dataclass
class Result:
    pattern: str
    summary: str
    failures: list


def pattern_of(primitive):
    """The pattern a primitive is checked against."""
    pattern = getattr(primitive, "pattern", None)
    return pattern if isinstance(pattern, str) else "finger order"


def checkable(cell):
    """True if the cell's primitive describes its fingers."""
    return callable(getattr(getattr(cell, "primitive", None), "islands", None))


def device_of(finger, sources):
    """The device of a finger, its gate and the region that is not a source."""
    drain = finger.right if finger.left in sources else finger.left
    return (finger.gate, drain)


def device_name(device):
    return f"{device[0]}/{device[1]}"


def um(nm):
    return f"{nm / 1000:.3f}"


def nm_text(value):
    return f"{round(abs(value), 1):g}"


def describe(cell):
    """Fingers of the description in cell nets, which of them are dummies, the source nets and any failures."""
    failures = []
    mapping = cell.net_map()

    def net(port):
        if port not in mapping:
            failures.append(f"port {port} of {type(cell.primitive).__name__} has no net in the cell")
            return UNKNOWN
        return mapping[port]

    fingers, dummies = [], []
    for number, (gate_nets, region_nets) in enumerate(cell.primitive.islands()):
        if len(region_nets) != len(gate_nets) + 1:
            failures.append(f"island {number} of the description has {len(gate_nets)} gates and "
                            f"{len(region_nets)} regions, where one more region than gates is needed")
            continue
        for index, gate in enumerate(gate_nets):
            fingers.append(Finger(net(gate), net(region_nets[index]), net(region_nets[index + 1])))
            dummies.append(gate == BODY)
    sources = {net(port) for port in cell.primitive.sources()}
    return fingers, dummies, sources, list(dict.fromkeys(failures))


def flat_region(layout, top, name, purpose=None):
    """The shapes of one layer under the top cell, flattened, on the layer's drawing purpose or on purpose."""
    number, datatype = sky130.LAYERS[name]
    index = layout.find_layer(number, datatype if purpose is None else purpose)
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))


def read_top(path):
    """Read a GDS file and return its layout and its one top cell."""
    path = Path(path)
    if not path.exists():
        raise UnreadableLayout(f"GDS file {path} does not exist")
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise UnreadableLayout(f"cannot open {path}: {error}") from error
    if header != GDS_HEADER:
        raise UnreadableLayout(f"{path} is not a GDS file, since it does not begin with a GDS header record")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise UnreadableLayout(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise UnreadableLayout(f"{path} has {len(tops)} top cells ({names}), and the check needs exactly one")
    return layout, tops[0]


def area_centroid(polygon):
    """Area and centroid of a polygon with holes, in database units."""
    def ring(points):
        points = list(points)
        twice_area = sum_x = sum_y = 0
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            twice_area += cross
            sum_x += (first.x + second.x) * cross
            sum_y += (first.y + second.y) * cross
        area = abs(twice_area) / 2
        if twice_area == 0:
            return 0.0, 0.0, 0.0
        return area, sum_x / (3 * twice_area), sum_y / (3 * twice_area)

    area, x, y = ring(polygon.each_point_hull())
    moment_x, moment_y = area * x, area * y
    for hole in range(polygon.holes()):
        hole_area, hole_x, hole_y = ring(polygon.each_point_hole(hole))
        area -= hole_area
        moment_x -= hole_area * hole_x
        moment_y -= hole_area * hole_y
    return area, moment_x / area, moment_y / area


@dataclass
class Trace:
    """Nets of a top cell from gate and diffusion up to met2, named by their labels.

    labels holds the label names on each net by cluster id, names the name
    that each labelled net goes by, floating the labels that lie on no
    conductor and failures the nets that carry more than one label.
    """

    extractor: kdb.LayoutToNetlist
    layers: dict
    labels: dict
    names: dict
    floating: list
    failures: list

    def nets(self):
        circuit = self.extractor.netlist().top_circuit()
        return list(circuit.each_net()) if circuit else []

    def shapes(self, net, layer):
        """The merged shapes of a net on one extraction layer."""
        return self.extractor.shapes_of_net(net, self.layers[layer], True).merged()


def trace(layout, top):
    """Trace the nets of the top cell through licon on poly and on diffusion up to met2."""
    failures = []

    # flat layers of the top cell
    drawn = {name: flat_region(layout, top, name) for name in DRAWN_LAYERS}
    diffusion_regions = drawn["diff"] - drawn["poly"]
    layers = {
        "gate": drawn["diff"] & drawn["poly"],
        "region": diffusion_regions,
        # A resistor's body joins its heads through the resistor, not as a wire
        "poly": drawn["poly"] - drawn["polyres"],
        "gate_contact": drawn["licon"] & drawn["poly"],
        "region_contact": drawn["licon"] & diffusion_regions,
    }
    for name in ("li", "mcon", "met1", "via", "met2"):
        layers[name] = drawn[name]

    # nets from gate and diffusion up to met2
    extractor = kdb.LayoutToNetlist(top.name, layout.dbu)
    for name, shapes in layers.items():
        extractor.register(shapes, name)
        extractor.connect(shapes)
    for lower, upper in CONNECTIONS:
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()

    # attach labels to nets
    labels, floating = {}, []
    for metal in LABELLED_METALS:
        number, datatype = sky130.LAYERS[metal]
        for purpose in dict.fromkeys((datatype, sky130.PIN_PURPOSE, sky130.LABEL_PURPOSE)):
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for text in kdb.Texts(top.begin_shapes_rec(index)).each():
                net = extractor.probe_net(layers[metal], text.position())
                if net is None:
                    floating.append((text.string, metal, text.position()))
                else:
                    labels.setdefault(net.cluster_id, set()).add(text.string)

    # name each net by its labels
    names = {}
    for cluster, found in labels.items():
        names[cluster] = "+".join(sorted(found))
        if len(found) > 1:
            failures.append(f"the labels {', '.join(sorted(found))} are on one net")
    return Trace(extractor, layers, labels, names, floating, failures)


def extract(layout, top):
    """The gate fingers drawn, left to right, with the labelled nets of gates and regions.

    Returns the fingers, the label names attached to a conductor, the labels
    that lie on no conductor and the failures found on the way.
    """
    traced = trace(layout, top)
    failures = list(traced.failures)
    layers, names = traced.layers, traced.names
    scale = layout.dbu * 1000

    # gate and region pieces of every net
    gates, regions = [], []
    for net in traced.nets():
        for polygon in traced.shapes(net, "gate").each():
            gates.append((polygon, net.cluster_id))
        for polygon in traced.shapes(net, "region").each():
            regions.append((polygon, net.cluster_id))
    if len(gates) != layers["gate"].merged().count():
        failures.append(f"{layers['gate'].merged().count()} gates are drawn and {len(gates)} "
                        "were found on nets, where the two counts should agree")

    # report each net without a label once
    unlabelled = {}

    def name_of(cluster, polygon, what):
        if cluster in names:
            return names[cluster]
        centre = polygon.bbox().center()
        unlabelled.setdefault(cluster, f"the {what} at ({um(centre.x * scale)}, {um(centre.y * scale)}) um")
        return UNKNOWN

    # fingers left to right
    fingers = []
    for polygon, cluster in gates:
        area, x, y = area_centroid(polygon)
        box = polygon.bbox()
        touching = [(piece, number) for piece, number in regions if polygon.touches(piece)]
        left = [(piece, number) for piece, number in touching if piece.bbox().right <= box.left]
        right = [(piece, number) for piece, number in touching if piece.bbox().left >= box.right]
        if len(touching) != 2 or len(left) != 1 or len(right) != 1:
            failures.append(f"the gate at ({um(x * scale)}, {um(y * scale)}) um touches {len(touching)} source or "
                            f"drain regions, {len(left)} on its left and {len(right)} on its right, "
                            "where one on each side is needed")
        sides = [name_of(side[0][1], side[0][0], "source or drain region") if len(side) == 1 else UNKNOWN
                 for side in (left, right)]
        gate = name_of(cluster, polygon, "gate")
        fingers.append(Finger(gate, sides[0], sides[1], area * scale * scale, x * scale, y * scale,
                              box.height() * scale, box.width() * scale))
    fingers.sort(key=lambda finger: (finger.x, finger.y))
    for where in unlabelled.values():
        failures.append(f"{where} is on a net with no label on met1 or met2")
    return fingers, set().union(*traced.labels.values()), traced.floating, failures


def centroid(fingers):
    area = sum(finger.area for finger in fingers)
    return (sum(finger.area * finger.x for finger in fingers) / area,
            sum(finger.area * finger.y for finger in fingers) / area)


def check_centroids(described, dummies, drawn, sources):
    """Summary and failures of the common-centroid check of two devices."""
    devices = list(dict.fromkeys(device_of(finger, sources)
                                 for finger, dummy in zip(described, dummies) if not dummy))
    if len(devices) != 2:
        return "centroids not compared", [f"the description has {len(devices)} devices besides dummies, "
                                          "where a common-centroid pair has two"]
    centres = []
    for device in devices:
        own = [finger for finger in drawn if device_of(finger, sources) == device]
        if not own:
            return "centroids not compared", [f"no finger of device {device_name(device)} is drawn, "
                                              "so its centroid is undefined"]
        centres.append(centroid(own))
    dx = centres[0][0] - centres[1][0]
    dy = centres[0][1] - centres[1][1]
    failures = []
    for axis, distance in (("x", dx), ("y", dy)):
        if abs(distance) > TOLERANCE_NM + 1e-6:
            failures.append(f"the centroids of {device_name(devices[0])} and {device_name(devices[1])} are "
                            f"{nm_text(distance)} nm apart in {axis}, more than {TOLERANCE_NM} nm")
    return f"centroids {nm_text(dx)} nm apart in x and {nm_text(dy)} nm in y", failures


def check_order(described, drawn, sources):
    """Summary and failures of the finger order check."""
    expected = [device_name(device_of(finger, sources)) for finger in described]
    found = [device_name(device_of(finger, sources)) for finger in drawn]
    failures = []
    if len(found) != len(expected):
        failures.append(f"{len(found)} fingers are drawn where the description gives {len(expected)}")
    places = [index for index, (one, other) in enumerate(zip(found, expected)) if one != other]
    if places:
        first = places[0]
        failures.append(f"the finger order differs from the description at {len(places)} places, first at finger "
                        f"{first + 1} from the left (x = {um(drawn[first].x)} um), drawn {found[first]} "
                        f"where the description gives {expected[first]}")
    if failures:
        failures.append(f"drawn order {' '.join(found)}")
        failures.append(f"described order {' '.join(expected)}")
        return f"finger order differs at {len(places)} places", failures
    return f"{len(found)} fingers in the described order", failures


def examine(path, cell):
    """Check the fingers drawn in a cell's GDS against its primitive's description."""
    pattern = pattern_of(cell.primitive)
    if not checkable(cell):
        return Result(pattern, "not checked", [f"{type(cell.primitive).__name__} has no finger islands to check"])
    described, dummies, sources, failures = describe(cell)
    if not described:
        failures.append("the description has no fingers")
    try:
        layout, top = read_top(path)
    except UnreadableLayout as error:
        return Result(pattern, "not checked", failures + [str(error)])
    if top.name != cell.name:
        failures.append(f"the top cell of {Path(path).name} is {top.name}, where {cell.name} is expected")

    # labels of the description's nets
    drawn, labelled, floating, extraction_failures = extract(layout, top)
    failures += extraction_failures
    scale = layout.dbu * 1000
    for net in dict.fromkeys(cell.net_map().values()):
        if net in labelled:
            continue
        message = f"net {net} of the description has no label on met1 or met2 in {Path(path).name}"
        for text, metal, point in floating:
            if text == net:
                message += f", and its label at ({um(point.x * scale)}, {um(point.y * scale)}) um lies on no {metal}"
                break
        failures.append(message)
    if not drawn:
        failures.append(f"no gates, the top cell {top.name} has no poly over diffusion")
        return Result(pattern, "not checked", failures)

    # fingers of each device
    expected = Counter(device_of(finger, sources) for finger in described)
    found = Counter(device_of(finger, sources) for finger in drawn)
    for device in dict.fromkeys(list(expected) + list(found)):
        if expected[device] != found[device]:
            failures.append(f"device {device_name(device)} has {found[device]} fingers drawn where the "
                            f"description gives {expected[device]}")

    # placement pattern
    if pattern == "common_centroid":
        summary, pattern_failures = check_centroids(described, dummies, drawn, sources)
    else:
        summary, pattern_failures = check_order(described, drawn, sources)
    return Result(pattern, summary, failures + pattern_failures)


def check_cell(path, cell):
    """Failure messages of the placement check of one cell's GDS, empty if it passes."""
    return examine(path, cell).failures


def main(argv, cells=None):
    def skip(cell):
        if checkable(cell):
            return None
        if not hasattr(cell, "primitive"):
            return ("no placement pattern to check, since the check reads one primitive a cell "
                    "and this one composes several")
        return f"no placement pattern to check, since {type(cell.primitive).__name__} has no finger islands"

    def check(path, cell):
        try:
            result = examine(path, cell)
        except Exception as error:
            traceback.print_exc()
            result = Result(pattern_of(cell.primitive), "not checked",
                            [f"the check crashed with {type(error).__name__}: {error}"])
        return f"{result.pattern}, {result.summary}", result.failures

    return run_cells(argv, "patterns", CELLS if cells is None else cells, skip, check,
                     "a placement pattern to check", "no placement pattern to check")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
