"""Guard ring"""

from dataclasses import dataclass, field

from southtile.primitives import params
from southtile.primitives.layout import Box, Drawing, lef_text, write_gds
from southtile.primitives.row import GENERATOR, RULES
from southtile.tech import sizes, sky130
from southtile.tech.sky130 import rule_nm

KINDS = ("ptap", "ntap")


def _positions(start, end, size, pitch):
    """Starts of as many cuts as fit in [start, end], centred."""
    if end - start < size:
        return []
    count = (end - start - size) // pitch + 1
    span = (count - 1) * pitch + size
    first = start + sky130.snap((end - start - span) // 2)
    return [first + i * pitch for i in range(count)]


@dataclass(frozen=True)
class GuardRing:
    """A closed tap ring around a box, contacted to li and metal 1.

    A ptap ring ties the substrate, an ntap ring ties an nwell that covers the
    ring and everything inside it. box is the ring's inner edge (x0, y0, x1, y1) in um.
    """

    kind: str
    box: tuple
    kit: str = "sky130"
    inner: Box = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        sky130.check_kit(self.kit)
        params.choice("kind", self.kind, KINDS)
        if not isinstance(self.box, tuple) or len(self.box) != 4:
            raise ValueError(f"box = {self.box!r}: rule 'box': the box is a tuple (x0, y0, x1, y1) in um")
        x0, y0, x1, y1 = (sizes.size(name, value, -1e6) for name, value in zip(("x0", "y0", "x1", "y1"), self.box))
        smallest = rule_nm("licon.1") + 2 * rule_nm("licon.7")
        if not (x1 - x0 >= smallest and y1 - y0 >= smallest):
            raise ValueError(f"box = {self.box!r}: rule 'box': the box must be {smallest / 1000} um or more on each side")
        hole = self.implant_hole_nm()
        if not (x1 - x0 >= hole and y1 - y0 >= hole):
            raise ValueError(f"box = {self.box!r}: rule '{self.implant}.1': the box must be {hole / 1000} um or more "
                             f"on each side, so that the hole of the {self.implant} ring meets the {self.implant} spacing")
        object.__setattr__(self, "inner", Box(x0, y0, x1, y1))

    @property
    def implant(self):
        return "psdm" if self.kind == "ptap" else "nsdm"

    def implant_hole_nm(self):
        """The smallest inner side whose implant hole meets the implant spacing."""
        return rule_nm(f"{self.implant}.1") + 2 * self.implant_enclosure_nm()

    @staticmethod
    def implant_enclosure_nm():
        return max(rule_nm("psd.5a"), rule_nm("nsd.5a"))

    @property
    def width_nm(self):
        return rule_nm("licon.1") + 2 * rule_nm("licon.7")

    @property
    def name(self):
        b = self.inner
        return f"guardring_{self.kind}_{sizes.um(b.width).replace('.', 'p')}x{sizes.um(b.height).replace('.', 'p')}"

    def ports(self):
        return ("tap",)

    def spice(self):
        """A ring is a wire, so its subcircuit holds no device."""
        return f".subckt {self.name} tap\n.ends\n"

    def layout(self, net="tap"):
        b, t = self.inner, self.width_nm
        contact = rule_nm("licon.1")
        enclosure = rule_nm("licon.7")
        pitch = RULES.contact_pitch
        drawing = Drawing()
        sides = [Box(b.x0 - t, b.y0 - t, b.x1 + t, b.y0), Box(b.x0 - t, b.y1, b.x1 + t, b.y1 + t),
                 Box(b.x0 - t, b.y0, b.x0, b.y1), Box(b.x1, b.y0, b.x1 + t, b.y1)]
        for side in sides:
            for layer in ("tap", "li", "met1"):
                drawing.rect(layer, side.x0, side.y0, side.x1, side.y1)

        # contacts along each side
        cuts = []
        for y in (b.y0 - t + enclosure, b.y1 + enclosure):
            cuts += [(x, y) for x in _positions(b.x0 - t + enclosure, b.x1 + t - enclosure, contact, pitch)]
        clear = enclosure + pitch - contact
        for x in (b.x0 - t + enclosure, b.x1 + enclosure):
            cuts += [(x, y) for y in _positions(b.y0 + clear - enclosure, b.y1 - clear + enclosure, contact, pitch)]
        for x, y in cuts:
            drawing.rect("licon", x, y, x + contact, y + contact)
            drawing.rect("mcon", x, y, x + contact, y + contact)

        # implant ring and well
        e = self.implant_enclosure_nm()
        outer, hole = b.grown(t + e), b.grown(-e)
        for box in (Box(outer.x0, outer.y0, outer.x1, hole.y0), Box(outer.x0, hole.y1, outer.x1, outer.y1),
                    Box(outer.x0, hole.y0, hole.x0, hole.y1), Box(hole.x1, hole.y0, outer.x1, hole.y1)):
            drawing.rect(self.implant, box.x0, box.y0, box.x1, box.y1)
        if self.kind == "ntap":
            well = b.grown(t + rule_nm("diff/tap.10"))
            drawing.rect("nwell", well.x0, well.y0, well.x1, well.y1)
        drawing.pin(net, "met1", sides[0])
        return drawing

    def lef(self):
        return lef_text(self.layout().moved_to_origin(), self.name, GENERATOR)

    def write_gds(self, path):
        write_gds(self.layout().moved_to_origin(), self.name, path)
