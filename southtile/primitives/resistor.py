"""Resistor string"""

from dataclasses import dataclass, field

from southtile.primitives import params
from southtile.primitives.layout import Box, Drawing, lef_text, write_gds
from southtile.primitives.row import GENERATOR
from southtile.tech import sizes, sky130
from southtile.tech.resistance import checked_unit
from southtile.tech.sky130 import rule_nm

BODY = "body"

# Head contacts as Magic's GDS output cuts them, slots of 0.19 by 2 um
SLOT_WIDTH = 190
SLOT_LENGTH = 2000
SLOT_BORDER = 80
SLOT_SPACE = 520

# Enclosures of the resistor that Magic's GDS output draws
URPM_ENCLOSURE = 200
NPC_ENCLOSURE = 95
PSDM_ENCLOSURE = 110

MCON = 170
MCON_SPACE = 190
MCON_ENCLOSURE = 60


@dataclass
class StringLayout:
    drawing: Drawing
    heads: dict
    dummies: list


@dataclass(frozen=True)
class ResistorString:
    """res_xhigh_po units of one size, in series groups of parallel units.

    units is the number of active units and group the number in parallel in
    each group, so the string has units / group groups in series. The nodes
    between groups are numbered from 1, and taps lists the nodes brought out
    as ports tap1, tap2 and so on. Each unit keeps its own heads, so the string
    is a sum of whole units as the kit model computes them. dummies units sit
    at each end with both heads on the body net.
    """

    width: float
    length: float
    units: int
    group: int = 1
    taps: tuple = ()
    dummies: int = 1
    kit: str = "sky130"
    width_nm: int = field(init=False, repr=False, compare=False)
    length_nm: int = field(init=False, repr=False, compare=False)
    model: str = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        sky130.check_kit(self.kit)
        cell, width_nm, length_nm = checked_unit(self.width, self.length)
        object.__setattr__(self, "width_nm", width_nm)
        object.__setattr__(self, "length_nm", length_nm)
        object.__setattr__(self, "model", cell.model)
        object.__setattr__(self, "units", params.count("units", self.units, 1, params.STRING_UNITS))
        object.__setattr__(self, "group", params.count("group", self.group, 1, params.STRING_GROUP))
        object.__setattr__(self, "dummies", params.count("dummies", self.dummies, 0, params.END_DUMMIES))
        if self.units % self.group:
            raise ValueError(f"group = {self.group!r}: rule 'divides': the group must divide the {self.units} units")
        if not isinstance(self.taps, tuple):
            raise ValueError(f"taps = {self.taps!r}: rule 'taps': the taps are a tuple of node numbers")
        taps = tuple(params.count("tap", tap, 0, params.STRING_TAP) for tap in self.taps)
        for tap in taps:
            if not 0 < tap < self.groups:
                raise ValueError(f"tap = {tap!r}: rule 'inside': a tap is a node between groups, "
                                 f"1 to {self.groups - 1} for {self.groups} groups")
        if len(set(taps)) != len(taps) or list(taps) != sorted(taps):
            raise ValueError(f"taps = {self.taps!r}: rule 'order': the taps are distinct and rising")
        object.__setattr__(self, "taps", taps)

    @property
    def groups(self):
        return self.units // self.group

    @property
    def name(self):
        size = f"w{sizes.um(self.width_nm)}_l{sizes.um(self.length_nm)}".replace(".", "p")
        taps = "".join(f"_t{tap}" for tap in self.taps)
        return f"resstring_{size}_u{self.units}_g{self.group}{taps}_d{self.dummies}"

    def node(self, index):
        """The net of a node, from a at 0 to b at the last."""
        if index == 0:
            return "a"
        if index == self.groups:
            return "b"
        if index in self.taps:
            return f"tap{index}"
        return f"n{index}"

    def ports(self):
        return ("a", "b") + tuple(f"tap{tap}" for tap in self.taps) + (BODY,)

    def unit_nets(self):
        """The two nets of each unit, left to right, dummies included."""
        ends = [(BODY, BODY)] * self.dummies
        active = []
        for index in range(self.units):
            group = index // self.group
            active.append((self.node(group), self.node(group + 1)))
        return ends + active + ends

    def spice(self):
        """The subcircuit, one kit resistor for each unit, dummies included."""
        lines = [f".subckt {self.name} {' '.join(self.ports())}"]
        for number, (first, second) in enumerate(self.unit_nets()):
            lines.append(f"XR{number} {first} {second} {BODY} {self.model} l={sizes.um(self.length_nm)}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def layout(self, nets=None):
        """Draw the units side by side, each node joined in met1 across its heads.

        Group g runs from node g at the bottom to node g + 1 at the top when g
        is even, and the other way when it is odd, so the string folds between
        neighbouring groups. Returns the drawing, the met1 head boxes of each
        net and those of the dummies.
        """
        rename = dict(nets or {})
        w, length = self.width_nm, self.length_nm
        head = rule_nm("licon.1c + li.5") - sky130.RESISTOR_MARKER_OVERLAP
        pitch = w + rule_nm("poly.9")
        drawing = Drawing()
        heads = {}
        dummy_heads = []
        bottom = Box(0, -head, w, 0)
        top = Box(0, length, w, length + head)

        # units with heads
        nets = self.unit_nets()
        for index, (first, second) in enumerate(nets):
            x = index * pitch
            drawing.rect("poly", x, -head, x + w, length + head)
            drawing.rect("polyres", x, 0, x + w, length)
            group = (index - self.dummies) // self.group
            flipped = 0 <= group < self.groups and group % 2 == 1
            ends = ((second, bottom), (first, top)) if flipped else ((first, bottom), (second, top))
            for net, box in ends:
                box = box.moved(x, 0)
                self._draw_head(drawing, box, box.y0 < 0)
                if first == BODY and second == BODY and not (0 <= group < self.groups):
                    dummy_heads.append(box)
                heads.setdefault(rename.get(net, net), []).append(box)

        # node joins across neighbouring heads
        for net, boxes in heads.items():
            for side in (bottom.y0, top.y0):
                row = sorted((box for box in boxes if box.y0 == side), key=lambda box: box.x0)
                for left, right in zip(row, row[1:]):
                    if right.x0 - left.x1 == pitch - w:
                        drawing.rect("met1", left.x1, side, right.x0, left.y1)

        # implants and marker layers over the whole array
        poly = drawing.bbox(("poly",))
        urpm = poly.grown(URPM_ENCLOSURE)
        short = rule_nm("urpm.1a") - urpm.width
        if short > 0:
            grow = sky130.up_to_grid(short / 2000)
            urpm = Box(urpm.x0 - grow, urpm.y0, urpm.x1 + grow, urpm.y1)
        drawing.rect("urpm", urpm.x0, urpm.y0, urpm.x1, urpm.y1)
        for layer, enclosure in (("npc", NPC_ENCLOSURE), ("psdm", PSDM_ENCLOSURE)):
            box = poly.grown(enclosure)
            drawing.rect(layer, box.x0, box.y0, box.x1, box.y1)

        # one pin a port
        for port in self.ports():
            net = rename.get(port, port)
            if net in heads and port != BODY:
                drawing.pin(net, "met1", heads[net][0])
        return StringLayout(drawing, heads, dummy_heads)

    def _draw_head(self, drawing, box, below):
        """Slots, li, mcon and met1 on one head.

        The li covers the whole contact region that Magic reads, which reaches
        80 nm into the marked body, and the slots start at the marker's edge.
        """
        overlap = -sky130.RESISTOR_MARKER_OVERLAP if below else sky130.RESISTOR_MARKER_OVERLAP
        li = Box(box.x0, min(box.y0, box.y0 - overlap), box.x1, max(box.y1, box.y1 - overlap))
        drawing.rect("li", li.x0, li.y0, li.x1, li.y1)
        slot_y = box.y1 - SLOT_LENGTH if below else box.y0
        count = (box.width - 2 * SLOT_BORDER + SLOT_SPACE) // (SLOT_WIDTH + SLOT_SPACE)
        span = count * SLOT_WIDTH + (count - 1) * SLOT_SPACE
        start = box.x0 + sky130.snap((box.width - span) // 2)
        for index in range(count):
            x = start + index * (SLOT_WIDTH + SLOT_SPACE)
            drawing.rect("licon", x, slot_y, x + SLOT_WIDTH, slot_y + SLOT_LENGTH)
        drawing.rect("met1", box.x0, box.y0, box.x1, box.y1)

        # mcon grid inside the met1
        for axis_start, axis_end, positions in ((box.x0, box.x1, "x"), (box.y0, box.y1, "y")):
            room = axis_end - axis_start - 2 * MCON_ENCLOSURE
            count = (room + MCON_SPACE) // (MCON + MCON_SPACE)
            span = count * MCON + (count - 1) * MCON_SPACE
            first = axis_start + sky130.snap((axis_end - axis_start - span) // 2)
            if positions == "x":
                xs = [first + i * (MCON + MCON_SPACE) for i in range(count)]
            else:
                ys = [first + i * (MCON + MCON_SPACE) for i in range(count)]
        for x in xs:
            for y in ys:
                drawing.rect("mcon", x, y, x + MCON, y + MCON)

    def lef(self):
        return lef_text(self.layout().drawing.moved_to_origin(), self.name, GENERATOR)

    def write_gds(self, path):
        write_gds(self.layout().drawing.moved_to_origin(), self.name, path)
