"""MOS device rows"""

from dataclasses import dataclass

from southtile.primitives import params
from southtile.primitives.layout import Box, Drawing, lef_text, write_gds
from southtile.tech import sky130
from southtile.tech.sky130 import rule_nm

GENERATOR = "southtile.primitives"


@dataclass
class Rules:
    """Row dimensions in nm, derived from the kit's rules."""

    def __init__(self):
        self.contact = rule_nm("licon.1")
        self.contact_to_gate = rule_nm("licon.11")
        self.source_drain = self.contact + 2 * self.contact_to_gate
        self.diff_end = max(self.contact_to_gate + self.contact + rule_nm("licon.5c"), rule_nm("poly.7"))
        self.diff_enclosure = rule_nm("licon.5a")
        self.contact_pitch = self.contact + max(rule_nm("licon.2"), rule_nm("mcon.2"))
        self.li_enclosure = rule_nm("li.5")
        self.li_space = rule_nm("li.3")
        self.met1_enclosure = rule_nm("met1.4")
        self.met1_enclosure_end = rule_nm("met1.5")
        self.via = rule_nm("via.1a_a")
        self.via_enclosure = max(rule_nm("via.4a"), rule_nm("m2.4"))
        self.via_enclosure_end = max(rule_nm("via.5a"), rule_nm("m2.5"))
        self.strap = self.via + 2 * self.via_enclosure
        self.track = self.strap
        self.track_pitch = self.track + max(rule_nm("m2.2"), rule_nm("met1.2"))
        self.met1_space = rule_nm("met1.2")
        self.endcap = rule_nm("poly.8")
        self.poly_contact_space = max(rule_nm("licon.14"), rule_nm("licon.9 + psdm.5a"))
        self.poly_enclosure_end = rule_nm("licon.8a")
        self.npc_enclosure = rule_nm("npc.5")
        self.implant_enclosure = max(rule_nm("nsd.5a"), rule_nm("psd.5a"))
        self.lvtn_enclosure = rule_nm("lvtn.4b")
        self.nwell_enclosure = rule_nm("diff/tap.8")
        self.island_space = rule_nm("difftap.3")
        # Pad the li around a poly contact so that it meets li.6
        self.gate_li_pad = 20


RULES = Rules()


@dataclass
class RowLayout:
    drawing: Drawing
    tracks: dict
    diffusion: Box


def _contact_column(y_low, y_high):
    """Contact y positions centred in [y_low, y_high]."""
    r = RULES
    room = y_high - y_low - 2 * r.diff_enclosure
    count = (room - r.contact) // r.contact_pitch + 1
    span = (count - 1) * r.contact_pitch + r.contact
    start = y_low + sky130.snap((y_high - y_low - span) // 2)
    return [start + i * r.contact_pitch for i in range(count)]


def draw_row(device, w, l, islands):
    """Draw diffusion islands of fingers and route every net to a met2 track.

    islands is a list of (gate nets, source and drain nets), with one more
    source and drain region than gates. Gates reach tracks above the row,
    sources and drains tracks below it, and a net on both sides is joined
    by a met1 column at the right end.
    """
    r = RULES
    drawing = Drawing()
    gates = []
    regions = []
    x = 0
    diffusions = []
    for gate_nets, region_nets in islands:
        start = x
        for index, net in enumerate(region_nets):
            first, last = index == 0, index == len(region_nets) - 1
            length = r.diff_end if (first or last) else r.source_drain
            if first:
                contact_x = x + length - r.contact_to_gate - r.contact
            else:
                contact_x = x + r.contact_to_gate
            regions.append((net, contact_x))
            x += length
            if not last:
                gates.append((gate_nets[index], x))
                x += l
        diffusions.append(drawing.rect("diff", start, 0, x, w))
        x += r.island_space

    # source and drain contacts
    contacts = _contact_column(0, w)
    contact_top = contacts[-1] + r.contact
    for net, cx in regions:
        for cy in contacts:
            drawing.rect("licon", cx, cy, cx + r.contact, cy + r.contact)
            drawing.rect("mcon", cx, cy, cx + r.contact, cy + r.contact)
        drawing.rect("li", cx, contacts[0] - r.li_enclosure, cx + r.contact, contact_top + r.li_enclosure)

    # gate contacts above the diffusion
    li_top = w - r.diff_enclosure + r.li_enclosure
    gate_contact_y = max(li_top + r.li_space + r.gate_li_pad, w + r.poly_contact_space)
    gate_contact_top = gate_contact_y + r.contact
    poly_top = gate_contact_top + r.poly_enclosure_end
    # snap gate centres to the grid, since l may be an odd number of steps
    half_length = sky130.snap(l // 2)
    for net, gx in gates:
        centre = gx + half_length
        cx = centre - r.contact // 2
        drawing.rect("poly", gx, -r.endcap, gx + l, poly_top)
        drawing.rect("licon", cx, gate_contact_y, cx + r.contact, gate_contact_top)
        drawing.rect("mcon", cx, gate_contact_y, cx + r.contact, gate_contact_top)
        half = r.contact // 2 + r.li_enclosure
        drawing.rect("li", centre - half, gate_contact_y - r.gate_li_pad, centre + half, gate_contact_top + r.gate_li_pad)
    first_gate = gates[0][1] + half_length - r.contact // 2
    last_gate = gates[-1][1] + half_length + r.contact // 2
    drawing.rect("npc", first_gate - r.npc_enclosure, gate_contact_y - r.npc_enclosure,
                 last_gate + r.npc_enclosure, gate_contact_top + r.npc_enclosure)

    # tracks, one a net on each side
    top_nets = list(dict.fromkeys(net for net, _ in gates))
    bottom_nets = list(dict.fromkeys(net for net, _ in regions))
    top_base = poly_top + r.met1_space
    bottom_base = -r.endcap - r.met1_space
    top_y = {net: top_base + i * r.track_pitch for i, net in enumerate(top_nets)}
    bottom_y = {net: bottom_base - r.track - i * r.track_pitch for i, net in enumerate(bottom_nets)}

    def via_at(cx, track_y0):
        vy = track_y0 + r.via_enclosure
        drawing.rect("via", cx - r.via // 2, vy, cx + r.via // 2, vy + r.via)
        return vy

    half_strap = r.strap // 2
    for net, gx in gates:
        centre = gx + half_length
        vy = via_at(centre, top_y[net])
        drawing.rect("met1", centre - half_strap, gate_contact_y - r.met1_enclosure_end,
                     centre + half_strap, vy + r.via + r.via_enclosure_end)
    for net, cx in regions:
        centre = cx + r.contact // 2
        vy = via_at(centre, bottom_y[net])
        drawing.rect("met1", centre - half_strap, vy - r.via_enclosure_end,
                     centre + half_strap, contact_top + r.met1_enclosure_end)

    # join columns for nets on both sides
    metal = drawing.bbox(("met1",))
    column_x = metal.x1 + r.met1_space + r.strap
    for net in [n for n in top_nets if n in bottom_y]:
        centre = column_x + half_strap
        low = via_at(centre, bottom_y[net])
        high = via_at(centre, top_y[net])
        drawing.rect("met1", centre - half_strap, low - r.via_enclosure_end,
                     centre + half_strap, high + r.via + r.via_enclosure_end)
        column_x += r.track_pitch

    metal = drawing.bbox(("met1",))
    x0 = metal.x0 - r.via_enclosure_end + r.via_enclosure
    x1 = metal.x1 + r.via_enclosure_end - r.via_enclosure
    tracks = {}
    for net, y in list(top_y.items()) + list(bottom_y.items()):
        box = drawing.rect("met2", x0, y, x1, y + r.track)
        tracks.setdefault(net, []).append(box)
        drawing.pin(net, "met2", box)

    # implants and wells
    diffusion = diffusions[0]
    for box in diffusions[1:]:
        diffusion = diffusion.union(box)
    implant = "nsdm" if device["polarity"] == "n" else "psdm"
    grown = diffusion.grown(r.implant_enclosure)
    drawing.rect(implant, grown.x0, grown.y0, grown.x1, grown.y1)
    devices = Box(diffusion.x0, -r.endcap, diffusion.x1, poly_top)
    lvtn = devices.grown(r.lvtn_enclosure)
    drawing.rect("lvtn", lvtn.x0, lvtn.y0, lvtn.x1, lvtn.y1)
    if device["polarity"] == "p":
        well = devices.grown(r.nwell_enclosure)
        drawing.rect("nwell", well.x0, well.y0, well.x1, well.y1)
    return RowLayout(drawing, tracks, diffusion)


class Row:
    """A primitive drawn as one row of fingers."""

    def islands(self):
        raise NotImplementedError

    def ports(self):
        raise NotImplementedError

    def sources(self):
        return set()

    def spice(self):
        """The subcircuit, one device per finger, dummies included."""
        model = params.device(self.device)["model"]
        lines = [f".subckt {self.name} {' '.join(self.ports())}"]
        number = 0
        for gate_nets, region_nets in self.islands():
            for index, gate in enumerate(gate_nets):
                left, right = region_nets[index], region_nets[index + 1]
                drain, source = (right, left) if left in self.sources() else (left, right)
                lines.append(f"XM{number} {drain} {gate} {source} b {model} "
                             f"w={params.um(self.w_nm)} l={params.um(self.l_nm)}")
                number += 1
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def layout(self, nets=None):
        """Draw the row, with ports renamed to the nets of a cell where given.

        Ports given one net share its track, so a cell's joins are drawn here.
        """
        rename = dict(nets or {})
        islands = [([rename.get(n, n) for n in gate_nets], [rename.get(n, n) for n in region_nets])
                   for gate_nets, region_nets in self.islands()]
        return draw_row(params.device(self.device), self.w_nm, self.l_nm, islands)

    def lef(self):
        return lef_text(self.layout().drawing.moved_to_origin(), self.name, GENERATOR)

    def write_gds(self, path):
        write_gds(self.layout().drawing.moved_to_origin(), self.name, path)

    def _check_common(self):
        sky130.check_kit(self.kit)
        entry = params.device(self.device)
        object.__setattr__(self, "w_nm", params.size("w", self.w, entry["min_w"]))
        object.__setattr__(self, "l_nm", params.size("l", self.l, entry["min_l"]))

    def _size_name(self):
        short = self.device.split("_")[0]
        return f"{short}_w{params.um(self.w_nm).replace('.', 'p')}_l{params.um(self.l_nm).replace('.', 'p')}"


def dummy_island(count):
    return (["b"] * count, ["b"] * (count + 1))
