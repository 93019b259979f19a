"""Cells composed from primitives"""

from dataclasses import dataclass

from southtile.primitives import params
from southtile.primitives.guard_ring import GuardRing
from southtile.primitives.layout import Box, Drawing, lef_text, write_gds
from southtile.primitives.row import RULES
from southtile.tech.sizes import um
from southtile.tech.sky130 import rule_nm

GENERATOR = "southtile.cells"


@dataclass(frozen=True)
class RingedRow:
    """One row primitive inside a guard ring, with the cell's ports on its tracks.

    nets maps each port of the primitive to a net of the cell. The ring is tied
    to ring_net, whose tracks run out over the ring and drop onto it by via1.
    Where no finger sits on ring_net, as for a Mosfet whose body is only the
    well or substrate, the ring alone carries that port.
    """

    name: str
    primitive: object
    nets: tuple
    ring_kind: str
    ring_net: str
    ports: tuple

    def __post_init__(self):
        params.cell_name(self.name)

    def net_map(self):
        return dict(self.nets)

    def spice(self):
        return wrapped_spice(self)

    def assemble(self):
        """The row inside its ring, unmoved, with the row's tracks and the ring's inner edge."""
        row = self.primitive.layout(self.net_map())
        inner = row.drawing
        hole = hole_around(inner, [(("diff",), rule_nm("difftap.3")), (("met1",), rule_nm("met1.2")),
                                   (("li",), rule_nm("li.3")), (("poly",), rule_nm("poly.8"))])
        ring = ring_in(self.ring_kind, hole)
        drawing = Drawing()
        drawing.shapes += inner.shapes
        ring_drawing = ring.layout(self.ring_net)
        drawing.shapes += ring_drawing.shapes

        # ring net tracks out onto the ring
        half_via = RULES.via // 2
        centre_left = hole.x0 - ring.width_nm // 2
        centre_right = hole.x1 + ring.width_nm // 2
        reach = half_via + RULES.via_enclosure_end
        for track in row.tracks.get(self.ring_net, []):
            y = track.y0 + RULES.via_enclosure
            for centre in (centre_left, centre_right):
                drawing.rect("via", centre - half_via, y, centre + half_via, y + RULES.via)
            drawing.rect("met2", centre_left - reach, track.y0, centre_right + reach, track.y1)

        # one pin a port, on its first track or on the ring
        for port in self.ports:
            tracks = row.tracks.get(port)
            if port == self.ring_net and not tracks:
                drawing.pins += [pin for pin in ring_drawing.pins if pin[0] == port]
                continue
            if not tracks:
                raise ValueError(f"port {port} of {self.name} has no track")
            box = tracks[0]
            if port == self.ring_net:
                box = Box(centre_left - reach, box.y0, centre_right + reach, box.y1)
            drawing.pin(port, "met2", box)
        return drawing, row.tracks, hole, ring

    def layout(self):
        return self.assemble()[0].moved_to_origin()

    def write(self, folder):
        """Write the SPICE, GDS and LEF views into folder/spice, gds and lef."""
        write_views(self, folder)


@dataclass(frozen=True)
class RingedString:
    """A resistor string inside a p tap ring, its body and dummies on the ring's net.

    nets maps the string's ports to the cell's nets, and the ring carries
    ring_net, which is the body of every unit.
    """

    name: str
    primitive: object
    nets: tuple
    ring_net: str

    def __post_init__(self):
        params.cell_name(self.name)

    def net_map(self):
        return dict(self.nets) | {"body": self.ring_net}

    @property
    def ports(self):
        return mapped_ports(self.primitive, self.net_map())

    def spice(self):
        return wrapped_spice(self)

    def assemble(self):
        """The string inside its ring, unmoved, with the met1 heads of each net and the ring's inner edge."""
        string = self.primitive.layout(self.net_map())
        inner = string.drawing
        hole = hole_around(inner, [(("poly",), rule_nm("poly.9")), (("met1",), rule_nm("met1.2")),
                                   (("li",), rule_nm("li.3"))])
        ring = ring_in("ptap", hole)
        drawing = Drawing()
        drawing.shapes += inner.shapes
        ring_drawing = ring.layout(self.ring_net)
        drawing.shapes += ring_drawing.shapes

        # Fill the hole with psdm, so the string's implant meets the ring's without a gap under psdm.1
        drawing.rect("psdm", hole.x0, hole.y0, hole.x1, hole.y1)

        # dummy heads out to the ring
        middle = (hole.x0 + hole.x1) // 2
        for head in string.dummies:
            if head.x1 < middle:
                drawing.rect("met1", hole.x0 - ring.width_nm, head.y0, head.x0, head.y1)
            else:
                drawing.rect("met1", head.x1, head.y0, hole.x1 + ring.width_nm, head.y1)

        # one pin a port, the ring net on the ring
        drawing.pins += [pin for pin in inner.pins if pin[0] != self.ring_net]
        drawing.pins += [pin for pin in ring_drawing.pins if pin[0] == self.ring_net]
        return drawing, string.heads, hole, ring

    def layout(self):
        return self.assemble()[0].moved_to_origin()

    def write(self, folder):
        write_views(self, folder)


@dataclass(frozen=True)
class ArrayCell:
    """A MiM array on its own, its ports on the array's buses.

    nets maps each port of the array to a net of the cell, and ports that
    share a net share its bus.
    """

    name: str
    primitive: object
    nets: tuple

    def __post_init__(self):
        params.cell_name(self.name)

    def net_map(self):
        return dict(self.nets)

    @property
    def ports(self):
        return mapped_ports(self.primitive, self.net_map())

    def spice(self):
        return wrapped_spice(self)

    def layout(self):
        return self.primitive.layout(self.net_map()).drawing.moved_to_origin()

    def write(self, folder):
        write_views(self, folder)


@dataclass(frozen=True)
class RingCell:
    """A guard ring on its own, its port on the ring's metal 1."""

    name: str
    ring: GuardRing
    net: str

    def __post_init__(self):
        params.cell_name(self.name)

    @property
    def primitive(self):
        return self.ring

    @property
    def ports(self):
        return (self.net,)

    def spice(self):
        return f"* generated by {GENERATOR}\n.subckt {self.name} {self.net}\n.ends\n"

    def layout(self):
        return self.ring.layout(self.net).moved_to_origin()

    def write(self, folder):
        write_views(self, folder)


@dataclass(frozen=True)
class Instance:
    """One primitive placed in a cell, with each of its ports on a net of the cell."""

    label: str
    primitive: object
    nets: tuple

    def net_map(self):
        return dict(self.nets)


def composed_spice(name, ports, instances):
    """Each part's subcircuits once, then the cell's, which holds one line for every instance.

    A part is a primitive or a composed cell. A part placed twice is written once and instantiated
    twice, never multiplied, and a subcircuit that two parts share is written once.
    """
    written = {}
    lines = []
    for number, instance in enumerate(instances):
        part = instance.primitive
        mapping = instance.net_map()
        if set(mapping) != set(part_ports(part)):
            raise ValueError(f"instance {instance.label} of {name} maps the ports {sorted(mapping)}, where "
                             f"{part.name} has {sorted(part_ports(part))}")
        if written.setdefault(part.name, part) != part:
            raise ValueError(f"instance {instance.label} of {name} names {part.name} for two different primitives")
        lines.append(f"X{number} {' '.join(mapping[port] for port in part_ports(part))} {part.name}")
    blocks = {}
    for part in written.values():
        for subcircuit, block in subcircuits(part.spice()).items():
            if blocks.setdefault(subcircuit, block) != block:
                raise ValueError(f"two parts of {name} write different subcircuits named {subcircuit}")
    return (f"* generated by {GENERATOR}\n" + "".join(blocks.values())
            + f".subckt {name} {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends\n")


def part_ports(part):
    """The ports of a primitive, a method, or of a composed cell, a property."""
    ports = part.ports
    return tuple(ports() if callable(ports) else ports)


def subcircuits(text):
    """The .subckt blocks of a SPICE text by name, each with its lines and final newline."""
    blocks, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            if current is not None or len(words) < 2:
                raise ValueError(f"unparsed subcircuit line: {line!r}")
            current = [line]
            name = words[1]
            continue
        if current is None:
            continue
        current.append(line)
        if words[:1] == [".ends"]:
            if name in blocks:
                raise ValueError(f"the subcircuit {name} is written twice")
            blocks[name] = "\n".join(current) + "\n"
            current = None
    if current is not None:
        raise ValueError(f"the subcircuit {name} has no .ends")
    return blocks


def mapped_ports(primitive, mapping):
    """The cell nets of a primitive's ports, each once, in port order."""
    return tuple(dict.fromkeys(mapping[port] for port in primitive.ports()))


def wrapped_spice(cell):
    """The primitive's subcircuit and the cell's, which holds it once on the cell's nets."""
    return composed_spice(cell.name, cell.ports, (Instance(cell.name, cell.primitive, tuple(cell.net_map().items())),))


def hole_around(drawing, margins):
    """The box that keeps each group of layers its margin from a ring, as (layers, margin in nm) pairs."""
    hole = None
    for layers, margin in margins:
        box = drawing.bbox(layers).grown(margin)
        hole = box if hole is None else hole.union(box)
    return hole


def ring_in(kind, hole):
    """The guard ring whose inner edge is the hole."""
    return GuardRing(kind, tuple(float(um(nm)) for nm in (hole.x0, hole.y0, hole.x1, hole.y1)))


def write_views(cell, folder):
    """Write a cell's SPICE, GDS and LEF views into folder/spice, gds and lef."""
    drawing = cell.layout()
    for kind in ("spice", "gds", "lef"):
        (folder / kind).mkdir(parents=True, exist_ok=True)
    (folder / "spice" / f"{cell.name}.spice").write_text(cell.spice())
    write_gds(drawing, cell.name, folder / "gds" / f"{cell.name}.gds")
    (folder / "lef" / f"{cell.name}.lef").write_text(lef_text(drawing, cell.name, GENERATOR))
