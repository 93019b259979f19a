"""Bands of blocks beside a routing channel"""

from dataclasses import dataclass, field

from southtile.primitives.layout import Box, Drawing
from southtile.primitives.mim import CUTS
from southtile.primitives.row import RULES
from southtile.tech import sky130

PITCH = CUTS.wire_pitch
WIDTH = RULES.track
VIA = RULES.via
SIDE = (RULES.track - RULES.via) // 2
END = RULES.via_enclosure_end
SPACE = CUTS.metal_space

# Keep neighbouring blocks 2 um apart, past the nwell spacing of 1.27 um
BLOCK_GAP = 2000

# Keep the escape levels and the channel 1 um from the blocks
CLEARANCE = 1000


@dataclass
class Block:
    """A drawn group of devices with the places where its nets leave it.

    sides are met2 tracks (net, box) that run out to the right at their own
    height, so a block with sides stands alone in its band. drops are met1
    landings (net, x, box), where a via1 at x takes the net down in met2 to a
    level below the band, which then runs out to the right.
    """

    name: str
    drawing: Drawing
    sides: list = field(default_factory=list)
    drops: list = field(default_factory=list)

    @property
    def box(self):
        return self.drawing.bbox()


def shapes_of(drawing):
    """The shapes of a drawing without its pins and labels."""
    bare = Drawing()
    bare.shapes += drawing.shapes
    return bare


def ring_corner(hole, ring):
    """The met1 of a ring's bottom right corner."""
    width = ring.width_nm
    return Box(hole.x1, hole.y0 - width, hole.x1 + width, hole.y0)


def row_block(cell):
    """A RingedRow whose tracks run out to the right, and whose ring drops where no track carries its net."""
    drawing, tracks, hole, ring = cell.assemble()
    sides = [(net, box) for net, boxes in tracks.items() for box in boxes]
    drops = []
    if cell.ring_net not in tracks:
        corner = ring_corner(hole, ring)
        drops.append((cell.ring_net, drop_x(corner, []), corner))
    return Block(cell.name, shapes_of(drawing), sides=sides, drops=drops)


def drop_x(box, taken):
    """A drop's x inside a landing, at its centre where free, else at either end."""
    reach = VIA // 2 + SIDE
    for x in ((box.x0 + box.x1) // 2, box.x0 + reach, box.x1 - reach):
        x = sky130.snap(x)
        if box.x0 + reach <= x <= box.x1 - reach and all(abs(x - other) >= WIDTH + SPACE for other in taken):
            taken.append(x)
            return x
    raise ValueError(f"no free place for a drop in the landing {box}")


def string_block(cell):
    """A RingedString whose port heads and ring drop below it."""
    drawing, heads, hole, ring = cell.assemble()
    taken, drops = [], []
    for net in cell.ports:
        if net == cell.ring_net:
            continue
        box = heads[net][0]
        drops.append((net, drop_x(box, taken), box))

    # ring net from the bottom right corner of the ring
    corner = ring_corner(hole, ring)
    drops.append((cell.ring_net, drop_x(corner, taken), corner))
    return Block(cell.name, shapes_of(drawing), drops=drops)


def array_block(name, array, nets):
    """A MiM array whose buses run out to the right in met1 and drop there, one column a bus."""
    layout = array.layout(nets)
    drawing = shapes_of(layout.drawing)
    start = drawing.bbox(("met2",)).x1 + SPACE + WIDTH // 2
    drops = []
    for index, (net, bus) in enumerate(layout.buses.items()):
        x = start + index * PITCH
        landing = drawing.rect("met1", bus.x0, bus.y0, x + VIA // 2 + END, bus.y1)
        drops.append((net, x, landing))
    return Block(name, drawing, drops=drops)


def place(bands, channel, ports):
    """Stack the bands upwards, right-aligned beside a channel of met1 verticals.

    bands lists the blocks of each band left to right, the lowest band first.
    channel lists the nets of the verticals left to right, where a net named
    more than once, such as a supply between two pairs, gets a vertical at
    each place. Every net that leaves a block runs in met2 to its last
    vertical and joins each of its verticals on the way. Each vertical of a
    port carries its pin, each other vertical its label.
    """
    right = max(sum(block.box.width for block in band) + BLOCK_GAP * (len(band) - 1) for band in bands)
    channel_x = right + CLEARANCE
    vertical_x = {}
    for index, net in enumerate(channel):
        vertical_x.setdefault(net, []).append(channel_x + index * PITCH)
    drawing = Drawing()
    stubs = {}

    def run_out(net, x0, y0):
        """Draw met2 from x0 to the net's last vertical at height y0, with a via1 onto each of its verticals."""
        if net not in vertical_x:
            raise ValueError(f"net {net} leaves a block but has no vertical in the channel")
        drawing.rect("met2", x0, y0, max(vertical_x[net]) + SIDE + VIA + END, y0 + WIDTH)
        for x in vertical_x[net]:
            drawing.rect("via", x + SIDE, y0 + SIDE, x + SIDE + VIA, y0 + SIDE + VIA)
        stubs.setdefault(net, []).append(y0)

    y = 0
    for band in bands:
        # place the blocks, the last at the right edge
        x = right - sum(block.box.width for block in band) - BLOCK_GAP * (len(band) - 1)
        sided = [block for block in band if block.sides]
        if sided and len(band) > 1:
            raise ValueError(f"{sided[0].name} runs its tracks out to the right, so it stands alone in its band")
        levels = sum(len(block.drops) for block in band)
        bottom = y + (levels * PITCH + CLEARANCE if levels else 0)
        placed = []
        for block in band:
            dx, dy = x - block.box.x0, bottom - block.box.y0
            drawing.add(block.drawing, dx, dy)
            placed.append((block, dx, dy))
            x += block.box.width + BLOCK_GAP

        # tracks out to the right
        for block, dx, dy in placed:
            for net, box in block.sides:
                run_out(net, box.x1 + dx - WIDTH, box.y0 + dy)

        # drops, the rightmost on the highest level, so that no run crosses a drop
        found = sorted(((net, x + dx, landing.moved(dx, dy)) for block, dx, dy in placed
                        for net, x, landing in block.drops), key=lambda drop: -drop[1])
        for level, (net, x, landing) in enumerate(found):
            level_y = y + (levels - 1 - level) * PITCH
            middle = sky130.snap((landing.y0 + landing.y1) // 2)
            drawing.rect("via", x - VIA // 2, middle - VIA // 2, x + VIA // 2, middle + VIA // 2)
            drawing.rect("met2", x - WIDTH // 2, level_y, x + WIDTH // 2, middle + VIA // 2 + END)
            run_out(net, x - WIDTH // 2, level_y)
        y = max(block.box.y1 + dy for block, _, dy in placed) + BLOCK_GAP

    # verticals with their pins and labels
    for net, xs in vertical_x.items():
        if net not in stubs:
            raise ValueError(f"the channel's vertical {net} meets no block")
        for x in xs:
            box = drawing.rect("met1", x, min(stubs[net]) + SIDE - END, x + WIDTH,
                               max(stubs[net]) + SIDE + VIA + END)
            if net in ports:
                drawing.pin(net, "met1", box)
            else:
                drawing.label(net, "met1", box)
    missing = [port for port in ports if port not in channel]
    if missing:
        raise ValueError(f"the ports {', '.join(missing)} have no vertical in the channel")

    # Order the pins as the ports, which the LEF follows
    drawing.pins.sort(key=lambda pin: ports.index(pin[0]))
    return drawing.moved_to_origin()
