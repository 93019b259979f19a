"""Common-centroid MiM array"""

import math
import numbers
import reprlib
from dataclasses import dataclass, field
from functools import cached_property

from southtile.primitives import params
from southtile.primitives.layout import Box, Drawing, lef_text, write_gds
from southtile.primitives.row import GENERATOR, RULES
from southtile.tech import capacitance, sizes, sky130
from southtile.tech.sky130 import rule_nm

DUMMY = "dummy"
SPARE = -1
NOBODY = -2

# Wires of different nets run side by side the length of a column, so they sit
# three spacings apart to keep their coupling small
WIRE_SPACES = 3

# Greatest height over width, or width over height, of a drawn array
SHAPE_LIMIT = 2.0


@dataclass(frozen=True)
class Cuts:
    """Via sizes and enclosures of the array in nm, from the kit's rules."""

    plate_margin: int = rule_nm("capm.3")
    via2: int = rule_nm("via2.1a_a")
    via2_space: int = rule_nm("via2.2")
    via2_enclosure: int = rule_nm("via2.5")
    via2_to_plate: int = sky130.up_to_grid(sky130.RULES["capm.8 - via2.4"] + sky130.RULES["via2.4"])
    via3: int = rule_nm("via3.1_a")
    via3_space: int = rule_nm("via3.2")
    via3_enclosure: int = max(rule_nm("via3.5"), rule_nm("m4.3"))
    via3_inside: int = rule_nm("capm.4")
    clearance: int = rule_nm("capm.11")
    met4_width: int = rule_nm("m4.1")
    metal_space: int = max(rule_nm("met1.2"), rule_nm("m2.2"))
    wire_pitch: int = RULES.track + WIRE_SPACES * max(rule_nm("met1.2"), rule_nm("m2.2"))


CUTS = Cuts()


@dataclass
class ArrayLayout:
    drawing: Drawing
    buses: dict
    tracks: dict


def centre_capacity(rows, columns):
    """How many units of odd groups the central cells take."""
    return {2: 1, 1: 2, 0: 4}[rows % 2 + columns % 2]


def units_spice(name, ports, width_nm, length_nm, nets):
    """A subcircuit of one kit capacitor for each (top, bottom) pair of nets."""
    size = f"w={sizes.um(width_nm)} l={sizes.um(length_nm)}"
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [f"XC{number} {top} {bottom} {capacitance.MODEL} {size}" for number, (top, bottom) in enumerate(nets)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def grids(counts):
    """Each grid of rows and columns whose central cells take the odd units, as (rows, columns, spare)."""
    total = sum(counts)
    odd = sum(count % 2 for count in counts)
    found = []
    for rows in range(1, total + 1):
        for columns in (math.ceil(total / rows), math.ceil(total / rows) + 1):
            spare = rows * columns - total
            if odd + spare % 2 <= centre_capacity(rows, columns):
                found.append((rows, columns, spare))
    if not found:
        raise ValueError(f"groups = {reprlib.repr(counts)}: rule 'centroid': no grid places these counts")
    return found


def choose_grid(counts, size):
    """Rows and columns for the units: fewest spare cells within the shape limit, then nearest square.

    size(rows, columns) gives the drawn width and height of a grid, so the shape is the array's in um.
    """
    best = None
    for rows, columns, spare in grids(counts):
        width, height = size(rows, columns)
        shape = abs(math.log(height / width))
        key = (shape > math.log(SHAPE_LIMIT), spare, shape, rows)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    if best[0][0]:
        raise ValueError(f"groups = {reprlib.repr(counts)}: rule 'shape': no grid holds these counts within "
                         f"{SHAPE_LIMIT:g}:1")
    return best[1], best[2]


def place(counts, rows, columns):
    """The group of each cell, by (row, column), with spare cells as None.

    Every group but those of odd count takes cells in pairs mirrored through
    the centre, so its centroid is the array's centre. An odd group puts its
    extra unit on a central cell, and the odd groups share the central cells
    in mirrored pairs. The pairs are dealt from the centre outwards, each to
    the group furthest behind its share, so every group spreads over every
    distance from the centre, the larger group first where two are equally
    behind. Spare cells take the outermost pairs.
    """
    def mirror(cell):
        return rows - 1 - cell[0], columns - 1 - cell[1]

    def distance(cell):
        return (cell[0] - (rows - 1) / 2) ** 2 + (cell[1] - (columns - 1) / 2) ** 2

    cells = sorted(((r, c) for r in range(rows) for c in range(columns)), key=lambda cell: (distance(cell), cell))
    pairs, seen = [], set()
    for cell in cells:
        if cell not in seen:
            seen.update({cell, mirror(cell)})
            pairs.append((cell, mirror(cell)))
    groups = list(enumerate(counts))
    spare = rows * columns - sum(counts)
    if spare:
        groups.append((SPARE, spare))
    assigned = {}

    # odd units on the central cells
    odd = [group for group, count in groups if count % 2]
    central = iter(pairs)
    for first, second in zip(odd[0::2], odd[1::2] + [NOBODY]):
        cell, partner = next(central)
        assigned[cell] = first
        if second != NOBODY:
            assigned[partner] = second
    remaining = [pair for pair in pairs if pair[0] not in assigned]

    # spare pairs outermost
    wanted = {group: count // 2 for group, count in groups}
    if SPARE in wanted:
        for pair in remaining[len(remaining) - wanted.pop(SPARE):]:
            assigned.update({pair[0]: SPARE, pair[1]: SPARE})
        remaining = [pair for pair in remaining if pair[0] not in assigned]

    # pairs dealt by share
    total = sum(wanted.values())
    dealt = {group: 0 for group in wanted}
    for step, pair in enumerate(remaining, start=1):
        group = max((group for group in wanted if dealt[group] < wanted[group]),
                    key=lambda group: (step * wanted[group] / total - dealt[group], -wanted[group], -group))
        dealt[group] += 1
        assigned.update({pair[0]: group, pair[1]: group})
    return {cell: None if group == SPARE else group for cell, group in assigned.items()}


@dataclass(frozen=True)
class MimArray:
    """cap_mim_m3_1 units of one size in a common-centroid array, ringed by dummy units.

    groups gives the unit count of each capacitor. Group g has the ports topg
    and bottomg, numbered from 1, and the dummy units have both plates on the
    port dummy. Every unit carries its top plate through via3 to met4 and down
    to met2 on a met3 pad of its own, and its bottom plate down to met2 from a
    tab of its met3 plate. Met3 and met4 join nothing between units. Each net
    runs on a met2 track in the channel right of each column and on a met1
    bus below the array, which holds its pin.
    """

    width: float
    length: float
    groups: tuple
    dummies: int = 1
    kit: str = "sky130"
    width_nm: int = field(init=False, repr=False, compare=False)
    length_nm: int = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        sky130.check_kit(self.kit)
        cell = capacitance.mim_cell()
        object.__setattr__(self, "width_nm", capacitance.checked_side("width", self.width, cell.w_min, cell.w_max))
        object.__setattr__(self, "length_nm",
                           capacitance.checked_side("length", self.length, cell.l_min, cell.l_max))
        object.__setattr__(self, "dummies", params.count("dummies", self.dummies, 0, params.MIM_DUMMY_RINGS))
        shown = reprlib.repr(self.groups)
        if not isinstance(self.groups, tuple) or len(self.groups) < 2:
            raise ValueError(f"groups = {shown}: rule 'groups': a tuple of two or more unit counts")
        if not (len(self.groups) <= params.MIM_GROUPS.most):
            raise ValueError(f"groups = {shown}: rule 'maximum': an array has {params.MIM_GROUPS.most} groups "
                             f"or less, as {params.MIM_GROUPS.reason}")
        for count in self.groups:
            if isinstance(count, bool) or not isinstance(count, numbers.Integral):
                raise ValueError(f"groups = {shown}: rule 'integer': each unit count is a whole number")
            if not (count >= 1):
                raise ValueError(f"groups = {shown}: rule 'empty': each group has one unit or more")
        object.__setattr__(self, "groups", tuple(int(count) for count in self.groups))
        total, units = sum(self.groups), params.MIM_UNITS
        if not (total <= units.most):
            raise ValueError(f"groups = {shown}: rule 'maximum': the groups add up to {total} units, where an "
                             f"array holds {units.most} or less, as {units.reason}")
        odd = sum(count % 2 for count in self.groups)
        if odd > 4:
            raise ValueError(f"groups = {shown}: rule 'centroid': {odd} groups have an odd count, where the "
                             "central cells take the odd unit of four groups at most")

    @property
    def name(self):
        size = f"w{sizes.um(self.width_nm)}_l{sizes.um(self.length_nm)}".replace(".", "p")
        return f"mim_{size}_g{'_'.join(str(count) for count in self.groups)}_d{self.dummies}"

    def ports(self):
        nets = []
        for group in range(1, len(self.groups) + 1):
            nets += [f"top{group}", f"bottom{group}"]
        return tuple(nets) + ((DUMMY,) if self.has_dummy_units() else ())

    def has_dummy_units(self):
        return self.dummies > 0 or None in self.placement().values()

    def grid(self):
        return self.chosen_grid

    @cached_property
    def chosen_grid(self):
        return choose_grid(self.groups, self.drawn_size)

    def drawn_size(self, rows, columns):
        """Width and height in nm of the units of a grid, with the ring, as the layout draws them."""
        cells = self.cells_of(rows, columns)
        ring = 2 * self.dummies
        tracks = max(len({net for (_, column), group in cells.items() if column == number
                          for net in self.unit_nets(group)}) for number in range(columns + ring))
        pitch_x, pitch_y = self.pitch(tracks)
        return ((columns + ring - 1) * pitch_x + self.width_nm, (rows + ring - 1) * pitch_y + self.length_nm)

    def placement(self):
        rows, columns = self.grid()
        return place(self.groups, rows, columns)

    def cells(self):
        """Each cell of the array with its ring, as (row, column): group index or None for a dummy."""
        return self.cells_of(*self.grid())

    def cells_of(self, rows, columns):
        ring = self.dummies
        assigned = place(self.groups, rows, columns)
        return {(r, c): assigned.get((r - ring, c - ring)) if ring <= r < rows + ring and ring <= c < columns + ring
                else None
                for r in range(rows + 2 * ring) for c in range(columns + 2 * ring)}

    def unit_nets(self, cell_group):
        if cell_group is None:
            return DUMMY, DUMMY
        return f"top{cell_group + 1}", f"bottom{cell_group + 1}"

    def spice(self):
        """The subcircuit, one kit capacitor for each unit, top plate first, dummies included."""
        nets = [self.unit_nets(group) for _, group in sorted(self.cells().items())]
        return units_spice(self.name, self.ports(), self.width_nm, self.length_nm, nets)

    # geometry of one unit, from the corner of its capm
    def tab_depth(self):
        return CUTS.via2_to_plate + CUTS.via2 + CUTS.via2_enclosure

    def pad_box(self):
        """The met3 pad that takes the top plate down, right of the unit."""
        x0 = self.width_nm + CUTS.clearance
        size = CUTS.via2 + 2 * CUTS.via2_enclosure
        height = 2 * CUTS.via3_enclosure + CUTS.via3 + CUTS.via2_space + CUTS.via2 + 2 * CUTS.via2_enclosure
        y0 = RULES.strap + 2 * CUTS.metal_space
        least = sky130.up_to_grid(sky130.RULES["m3.6"] / (size / 1000))
        return Box(x0, y0, x0 + size, y0 + max(height, least))

    def track_start(self):
        """The x of the first track in the channel right of a unit."""
        landing = self.pad_box().x1 + CUTS.via2_enclosure + RULES.via + 2 * RULES.via_enclosure_end
        return landing + CUTS.metal_space

    def pitch(self, tracks):
        """Column and row pitch of units with a channel of tracks."""
        track_end = self.track_start() + tracks * CUTS.wire_pitch - (CUTS.wire_pitch - RULES.track)
        next_plate = max(self.pad_box().x1 + CUTS.clearance, track_end + CUTS.metal_space + CUTS.plate_margin)
        return next_plate, self.length_nm + self.tab_depth() + CUTS.clearance

    def layout(self, nets=None):
        """Draw the units, their channels and the buses, with ports renamed to the nets of a cell."""
        rename = dict(nets or {})
        cells = self.cells()
        rows = max(r for r, _ in cells) + 1
        columns = max(c for _, c in cells) + 1

        # tracks of each column, the most used nearest the units so that fewest stubs cross
        column_nets = []
        for column in range(columns):
            uses = {}
            for row in range(rows):
                for net in self.unit_nets(cells[(row, column)]):
                    net = rename.get(net, net)
                    uses[net] = uses.get(net, 0) + 1
            column_nets.append(sorted(uses, key=lambda net: -uses[net]))
        pitch_x, pitch_y = self.pitch(max(len(found) for found in column_nets))

        drawing = Drawing()
        stubs = {}
        for (row, column), group in sorted(cells.items()):
            x, y = column * pitch_x, row * pitch_y
            top, bottom = (rename.get(net, net) for net in self.unit_nets(group))
            for net, stub in self._draw_unit(drawing, x, y):
                stubs.setdefault((column, (top, bottom)[net]), []).append(stub)

        # tracks and via1 onto them
        via, side = RULES.via, (RULES.track - RULES.via) // 2
        overhang = RULES.via_enclosure_end - RULES.via_enclosure
        lowest = min(stub.y0 for found in stubs.values() for stub in found)
        bus_top = lowest - CUTS.metal_space
        order = list(dict.fromkeys(rename.get(port, port) for port in self.ports()))
        bus_y = {net: bus_top - (index + 1) * CUTS.wire_pitch + (CUTS.wire_pitch - RULES.track)
                 for index, net in enumerate(order)}
        reach = {}
        tracks = {}
        for column, found in enumerate(column_nets):
            for index, net in enumerate(found):
                x0 = column * pitch_x + self.track_start() + index * CUTS.wire_pitch
                x1 = x0 + RULES.track
                top = max(stub.y1 for stub in stubs[(column, net)])
                tracks.setdefault(net, []).append(drawing.rect("met2", x0, bus_y[net] - overhang, x1, top))
                for stub in stubs[(column, net)] + [Box(x0, bus_y[net], x1, bus_y[net] + RULES.track)]:
                    middle = sky130.snap((stub.y0 + stub.y1) // 2)
                    drawing.rect("via", x0 + side, middle - via // 2, x0 + side + via, middle - via // 2 + via)
                for stub in stubs[(column, net)]:
                    drawing.rect("met1", stub.x0, stub.y0, x1, stub.y1)
                low, high = reach.get(net, (x0, x1))
                reach[net] = (min(low, x0), max(high, x1))

        # buses with their pins
        buses = {}
        for net in order:
            low, high = reach[net]
            buses[net] = drawing.rect("met1", low - overhang, bus_y[net], high + overhang, bus_y[net] + RULES.track)
            drawing.pin(net, "met1", buses[net])
        return ArrayLayout(drawing, buses, tracks)

    def _draw_unit(self, drawing, x, y):
        """One unit at (x, y), returning the met1 stub start of its top (0) and bottom (1) plate."""
        w, l = self.width_nm, self.length_nm
        margin = CUTS.plate_margin
        drawing.rect("capm", x, y, x + w, y + l)
        drawing.rect("met3", x - margin, y - self.tab_depth(), x + w + margin, y + l + margin)

        # bottom plate down to met1
        via2_x = x + margin
        via2_y = y - CUTS.via2_to_plate - CUTS.via2
        bottom = self._drop(drawing, via2_x, via2_y)

        # via3 column inside the top plate
        column_x = x + w - CUTS.via3_inside - CUTS.via3
        count = (l - 2 * CUTS.via3_inside + CUTS.via3_space) // (CUTS.via3 + CUTS.via3_space)
        span = count * CUTS.via3 + (count - 1) * CUTS.via3_space
        first = y + sky130.snap((l - span) // 2)
        for index in range(count):
            cut_y = first + index * (CUTS.via3 + CUTS.via3_space)
            drawing.rect("via3", column_x, cut_y, column_x + CUTS.via3, cut_y + CUTS.via3)
        reach = CUTS.via3_enclosure
        drawing.rect("met4", column_x - reach, first - reach, column_x + CUTS.via3 + reach, first + span + reach)

        # strap to the pad and the pad down to met1
        pad = self.pad_box().moved(x, y)
        pad_via3_y = pad.y1 - CUTS.via3_enclosure - CUTS.via3
        pad_via3_x = pad.x0 + (pad.width - CUTS.via3) // 2
        drawing.rect("met3", pad.x0, pad.y0, pad.x1, pad.y1)
        drawing.rect("via3", pad_via3_x, pad_via3_y, pad_via3_x + CUTS.via3, pad_via3_y + CUTS.via3)
        strap_low = min(pad_via3_y - reach, pad_via3_y + CUTS.via3 + reach - CUTS.met4_width)
        drawing.rect("met4", column_x - reach, strap_low, pad.x1, pad_via3_y + CUTS.via3 + reach)
        top = self._drop(drawing, pad.x0 + CUTS.via2_enclosure, pad.y0 + CUTS.via2_enclosure)
        return [(0, top), (1, bottom)]

    def _drop(self, drawing, x, y):
        """A via2 at (x, y) onto a met2 landing with a via1 on its right, and the met1 stub start there."""
        via2, cover = CUTS.via2, CUTS.via2_enclosure
        via, enclosure = RULES.via, RULES.via_enclosure_end
        drawing.rect("via2", x, y, x + via2, y + via2)
        via_x = x + via2 + cover
        via_y = y + (via2 - via) // 2 // sky130.GRID_NM * sky130.GRID_NM
        drawing.rect("met2", x - cover, y - cover, via_x + via + enclosure, y + via2 + cover)
        drawing.rect("via", via_x, via_y, via_x + via, via_y + via)
        return Box(via_x - enclosure, via_y - enclosure, via_x + via + enclosure, via_y + via + enclosure)

    def lef(self):
        return lef_text(self.layout().drawing.moved_to_origin(), self.name, GENERATOR)

    def write_gds(self, path):
        write_gds(self.layout().drawing.moved_to_origin(), self.name, path)
