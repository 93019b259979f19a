"""MOS device rows"""

from dataclasses import dataclass

from southtile.primitives import params
from southtile.primitives.layout import Box, Drawing, lef_text, write_gds
from southtile.tech import sizes, sky130
from southtile.tech.sky130 import rule_nm

GENERATOR = "southtile.primitives"


class Rules:
    """Row dimensions in nm, derived from the kit's rules.

    Given a device, the front-end rules are the ones that apply to that
    device, otherwise the largest value of each rule in the kit.
    """

    def __init__(self, device=None):
        def front(name, absent=None):
            if device is None:
                return rule_nm(name)
            return sky130.device_rule_nm(name, device, absent)

        self.contact = rule_nm("licon.1")
        self.contact_to_gate = front("licon.11")
        self.source_drain = self.contact + 2 * self.contact_to_gate
        self.diff_end = max(self.contact_to_gate + self.contact + front("licon.5c"), rule_nm("poly.7"))
        self.diff_enclosure = front("licon.5a")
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
        self.poly_contact_space = max(front("licon.14"), front("licon.9 + psdm.5a", 0))
        self.poly_enclosure_end = rule_nm("licon.8a")
        self.npc_enclosure = rule_nm("npc.5")
        self.implant_enclosure = max(rule_nm("nsd.5a"), rule_nm("psd.5a"))
        self.lvtn_enclosure = rule_nm("lvtn.4b")
        self.nwell_enclosure = rule_nm("diff/tap.8")
        self.island_space = rule_nm("difftap.3")
        # Pad the li around a poly contact so that it meets li.6
        self.gate_li_pad = 20


RULES = Rules()
DEVICE_RULES = {name: Rules(name) for name in sky130.DEVICES}


@dataclass
class RowLayout:
    drawing: Drawing
    tracks: dict
    diffusion: Box


def _contact_column(rules, y_low, y_high):
    """Contact y positions centred in [y_low, y_high]."""
    r = rules
    room = y_high - y_low - 2 * r.diff_enclosure
    count = (room - r.contact) // r.contact_pitch + 1
    span = (count - 1) * r.contact_pitch + r.contact
    start = y_low + sky130.snap((y_high - y_low - span) // 2)
    return [start + i * r.contact_pitch for i in range(count)]


def track_order(nets, pairs, shield):
    """Tracks of one side from the row outwards, and whether the side holds a pair.

    The two nets of a pair take tracks after the unpaired nets, and the shield
    net takes the first track and one on each side of every paired track, so
    every paired track has the same neighbours as its partner and the two
    nets of a pair never run side by side.
    """
    paired = [(a, b) for a, b in pairs if a in nets and b in nets]
    members = {net for pair in paired for net in pair}
    order = [net for net in nets if net not in members]
    if not paired:
        return order, False
    if shield is not None:
        order = [shield] + [net for net in order if net != shield]
        if len(order) > 1:
            order.append(shield)
    for a, b in paired:
        for net in (a, b):
            order.append(net)
            if shield is not None:
                order.append(shield)
    return order, True


def draw_row(device, w, l, islands, pairs=(), body=None, region_spread=1):
    """Draw diffusion islands of fingers and route every net to a met2 track.

    islands is a list of (gate nets, source and drain nets), with one more
    source and drain region than gates. Gates reach tracks above the row,
    sources and drains tracks below it, and a net on both sides is joined
    by a met1 column at the right end. A dummy gate, on the body net, is tied
    in li to a body region beside it and needs no track.

    The nets of each pair in pairs get mirrored tracks between two body
    tracks, and on a side that holds a pair every strap runs out to the last
    track, so both nets of a pair cross the same metal. region_spread
    multiplies the pitch of the source and drain tracks.
    """
    r = DEVICE_RULES[device]
    entry = sky130.DEVICES[device]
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
                gates.append((gate_nets[index], x, len(regions) - 1))
                x += l
        diffusions.append(drawing.rect("diff", start, 0, x, w))
        x += r.island_space

    # source and drain contacts
    contacts = _contact_column(r, 0, w)
    contact_top = contacts[-1] + r.contact
    for net, cx in regions:
        for cy in contacts:
            drawing.rect("licon", cx, cy, cx + r.contact, cy + r.contact)
            drawing.rect("mcon", cx, cy, cx + r.contact, cy + r.contact)
        drawing.rect("li", cx, contacts[0] - r.li_enclosure, cx + r.contact, contact_top + r.li_enclosure)

    # gate contacts, above the diffusion and below it for dummies
    li_top = w - r.diff_enclosure + r.li_enclosure
    gate_contact_y = max(li_top + r.li_space + r.gate_li_pad, w + r.poly_contact_space)
    gate_contact_top = gate_contact_y + r.contact
    poly_top = gate_contact_top + r.poly_enclosure_end
    li_bottom = r.diff_enclosure - r.li_enclosure
    tie_contact_top = min(li_bottom - r.li_space - r.gate_li_pad, -r.poly_contact_space)
    tie_contact_y = tie_contact_top - r.contact
    poly_bottom = tie_contact_y - r.poly_enclosure_end
    # snap gate centres to the grid, since l may be an odd number of steps
    half_length = sky130.snap(l // 2)
    half = r.contact // 2 + r.li_enclosure

    # regions beside an active gate, where a tie would crowd its pad
    crowded = set()
    for net, _, left in gates:
        if net != body:
            crowded |= {left, left + 1}

    # Tie each dummy gate in li to a body region below the row, so that no
    # dummy pad or strap sits beside the end fingers of a pair above it.
    strapped, tied = [], []
    for net, gx, left in gates:
        centre = gx + half_length
        cx = centre - r.contact // 2
        tie = [regions[i][1] for i in (left, left + 1)
               if body is not None and net == body == regions[i][0] and i not in crowded]
        if tie:
            low, high = tie_contact_y - r.gate_li_pad, tie_contact_top + r.gate_li_pad
            drawing.rect("poly", gx, poly_bottom, gx + l, w + r.endcap)
            drawing.rect("licon", cx, tie_contact_y, cx + r.contact, tie_contact_top)
            # reach every free body region beside the gate, so neighbouring ties merge
            for rx in tie:
                drawing.rect("li", rx, low, rx + r.contact, contacts[0])
            drawing.rect("li", min(tie + [centre - half]), low, max([rx + r.contact for rx in tie] + [centre + half]), high)
            tied.append(cx)
            continue
        drawing.rect("poly", gx, -r.endcap, gx + l, poly_top)
        drawing.rect("licon", cx, gate_contact_y, cx + r.contact, gate_contact_top)
        drawing.rect("mcon", cx, gate_contact_y, cx + r.contact, gate_contact_top)
        drawing.rect("li", centre - half, gate_contact_y - r.gate_li_pad, centre + half, gate_contact_top + r.gate_li_pad)
        strapped.append((net, gx))

    # npc over each run of neighbouring poly contacts
    pitch = l + r.source_drain
    for xs, y in (([gx + half_length - r.contact // 2 for _, gx in strapped], gate_contact_y), (tied, tie_contact_y)):
        runs = []
        for x in sorted(xs):
            if runs and x - runs[-1][1] <= pitch:
                runs[-1][1] = x
            else:
                runs.append([x, x])
        for first, last in runs:
            drawing.rect("npc", first - r.npc_enclosure, y - r.npc_enclosure,
                         last + r.contact + r.npc_enclosure, y + r.contact + r.npc_enclosure)

    # tracks on each side
    top_order, top_paired = track_order(list(dict.fromkeys(net for net, _ in strapped)), pairs, body)
    bottom_order, bottom_paired = track_order(list(dict.fromkeys(net for net, _ in regions)), pairs, body)
    top_base = poly_top + r.met1_space
    bottom_base = -r.endcap - r.met1_space
    top_y, bottom_y = {}, {}
    for i, net in enumerate(top_order):
        top_y.setdefault(net, []).append(top_base + i * r.track_pitch)
    bottom_pitch = r.track_pitch * region_spread
    for i, net in enumerate(bottom_order):
        bottom_y.setdefault(net, []).append(bottom_base - r.track - i * bottom_pitch)
    top_last = top_base + (len(top_order) - 1) * r.track_pitch
    if body is not None and body in top_y and body not in [net for net, _ in regions]:
        raise ValueError(f"the body net {body} has top tracks but no region to join them to")
    bottom_last = bottom_base - r.track - (len(bottom_order) - 1) * bottom_pitch

    def via_at(cx, track_y0):
        vy = track_y0 + r.via_enclosure
        drawing.rect("via", cx - r.via // 2, vy, cx + r.via // 2, vy + r.via)
        return vy

    # straps from each gate and region to its tracks
    half_strap = r.strap // 2
    for net, gx in strapped:
        centre = gx + half_length
        for y in top_y[net]:
            via_at(centre, y)
        reach = top_last if top_paired else max(top_y[net])
        drawing.rect("met1", centre - half_strap, gate_contact_y - r.met1_enclosure_end,
                     centre + half_strap, reach + r.via_enclosure + r.via + r.via_enclosure_end)
    for net, cx in regions:
        centre = cx + r.contact // 2
        for y in bottom_y[net]:
            via_at(centre, y)
        reach = bottom_last if bottom_paired else min(bottom_y[net])
        drawing.rect("met1", centre - half_strap, reach + r.via_enclosure - r.via_enclosure_end,
                     centre + half_strap, contact_top + r.met1_enclosure_end)

    # join columns for nets on both sides
    metal = drawing.bbox(("met1",))
    column_x = metal.x1 + r.met1_space + r.strap
    for net in [n for n in top_y if n in bottom_y]:
        centre = column_x + half_strap
        for y in top_y[net] + bottom_y[net]:
            via_at(centre, y)
        low, high = min(bottom_y[net]), max(top_y[net])
        drawing.rect("met1", centre - half_strap, low + r.via_enclosure - r.via_enclosure_end,
                     centre + half_strap, high + r.via_enclosure + r.via + r.via_enclosure_end)
        column_x += r.track_pitch

    metal = drawing.bbox(("met1",))
    x0 = metal.x0 - r.via_enclosure_end + r.via_enclosure
    x1 = metal.x1 + r.via_enclosure_end - r.via_enclosure
    tracks = {}
    for side in (top_y, bottom_y):
        for net, ys in side.items():
            for y in ys:
                box = drawing.rect("met2", x0, y, x1, y + r.track)
                tracks.setdefault(net, []).append(box)
                drawing.pin(net, "met2", box)

    # implants and wells
    diffusion = diffusions[0]
    for box in diffusions[1:]:
        diffusion = diffusion.union(box)
    implant = "nsdm" if entry["polarity"] == "n" else "psdm"
    grown = diffusion.grown(r.implant_enclosure)
    drawing.rect(implant, grown.x0, grown.y0, grown.x1, grown.y1)
    poly = drawing.bbox(("poly",))
    devices = Box(diffusion.x0, poly.y0, diffusion.x1, poly.y1)
    lvtn = devices.grown(r.lvtn_enclosure)
    drawing.rect("lvtn", lvtn.x0, lvtn.y0, lvtn.x1, lvtn.y1)
    if entry["polarity"] == "p":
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

    def pairs(self):
        """Port pairs that get mirrored tracks."""
        return ()

    def region_spread(self):
        """How many least pitches apart the source and drain tracks lie."""
        return 1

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
                             f"w={sizes.um(self.w_nm)} l={sizes.um(self.l_nm)}")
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
        pairs = [(rename.get(a, a), rename.get(b, b)) for a, b in self.pairs()]
        body = rename.get("b", "b")
        return draw_row(self.device, self.w_nm, self.l_nm, islands, pairs, body, self.region_spread())

    def lef(self):
        return lef_text(self.layout().drawing.moved_to_origin(), self.name, GENERATOR)

    def write_gds(self, path):
        write_gds(self.layout().drawing.moved_to_origin(), self.name, path)

    def _check_common(self):
        sky130.check_kit(self.kit)
        entry = params.device(self.device)
        object.__setattr__(self, "w_nm", sizes.size("w", self.w, entry["min_w"]))
        object.__setattr__(self, "l_nm", sizes.size("l", self.l, entry["min_l"]))
        params.modelled(self.device, self.w, self.l, self.w_nm, self.l_nm)

    def _size_name(self):
        return f"{self.device}_w{sizes.um(self.w_nm).replace('.', 'p')}_l{sizes.um(self.l_nm).replace('.', 'p')}"


def dummy_island(count):
    return (["b"] * count, ["b"] * (count + 1))


def with_dummies(gates, regions, count):
    """One island with count dummy fingers on the body net at each end."""
    ends = ["b"] * count
    return [(ends + gates + ends, ends + regions + ends)]
