"""MiM units on shared bottom plates"""

import math
import numbers
import reprlib
from dataclasses import dataclass, field
from functools import cached_property

from southtile.primitives import params
from southtile.primitives.layout import Drawing, lef_text, write_gds
from southtile.primitives.mim import SHAPE_LIMIT, ArrayLayout, centre_capacity, place, units_spice
from southtile.primitives.row import GENERATOR, RULES
from southtile.tech import capacitance, sizes, sky130
from southtile.tech.sky130 import rule_nm

DUMMY = "dummy"


@dataclass(frozen=True)
class PlateRules:
    """Spacings and enclosures of the array in nm, from the kit's rules."""

    plate_margin: int = rule_nm("capm.3")
    unit_space: int = rule_nm("capm.2a")
    plate_space: int = max(rule_nm("capm.2b"), rule_nm("capm.11") - rule_nm("capm.3"))
    unrelated: int = rule_nm("capm.11")
    via3: int = rule_nm("via3.1_a")
    via3_space: int = rule_nm("via3.2")
    via3_inside: int = rule_nm("capm.4")
    via3_outside: int = rule_nm("capm.5")
    via3_in_met3: int = rule_nm("via3.5")
    via3_in_met4: int = rule_nm("m4.3")
    met3_space: int = rule_nm("m3.2")
    met4_space: int = rule_nm("m4.2")
    via2: int = rule_nm("via2.1a_a")
    via2_to_plate: int = rule_nm("capm.8 - via2.4")
    via2_in_met2: int = rule_nm("via2.5")
    via2_in_met3: int = rule_nm("m3.4")

    @property
    def lane(self):
        return max(rule_nm("m4.1"), self.via3 + 2 * self.via3_in_met4)

    @property
    def lane_pitch(self):
        return self.lane + self.met4_space

    @property
    def bus(self):
        return self.via3 + 2 * self.via3_in_met3

    @property
    def bus_pitch(self):
        return self.bus + self.met3_space

    @property
    def tail(self):
        """Plate below the lowest unit, which takes a via3 and the via2 of the plate's drop."""
        return self.via3_outside + self.via3 + self.via3_in_met3


PLATES = PlateRules()


def least_side(lanes):
    """The least unit side in nm that holds a number of met4 lanes."""
    return 2 * PLATES.via3_inside + PLATES.via3 + (lanes - 1) * PLATES.lane_pitch


def lanes_held(side_nm):
    """How many met4 lanes fit over a unit of side_nm, each with a via3 column inside the plate."""
    span = side_nm - 2 * PLATES.via3_inside - PLATES.via3
    return span // PLATES.lane_pitch + 1 if span >= 0 else 0


def choose_columns(sides, pitch_x, pitch_y, ring, least_width=0):
    """Rows and columns of each side: fewest spare cells within the shape limit, then the least area
    of a box at least least_width wide in nm around the array, then nearest square.

    Two sides need an even number of columns each, so that every column has its mirror on its own side.
    """
    largest = max(sum(counts) for counts in sides)
    step = 2 if len(sides) == 2 else 1
    best = None
    for columns in range(step, largest + step, step):
        for rows in (math.ceil(largest / columns), math.ceil(largest / columns) + 1):
            cells = rows * columns
            spares = [cells - sum(counts) for counts in sides]
            if any(sum(count % 2 for count in counts) + spare % 2 > centre_capacity(rows, columns)
                   for counts, spare in zip(sides, spares)):
                continue
            height = (rows + 2 * ring) * pitch_y
            width = (len(sides) * columns + 2 * ring) * pitch_x
            shape = abs(math.log(height / width))
            key = (shape > math.log(SHAPE_LIMIT), sum(spares), max(width, least_width) * height, shape, rows)
            if best is None or key < best[0]:
                best = (key, rows, columns)
    if best is None or best[0][0]:
        raise ValueError(f"sides = {reprlib.repr(sides)}: rule 'shape': no grid holds these counts within "
                         f"{SHAPE_LIMIT:g}:1")
    return best[1], best[2]


def side_of_column(column, columns, sides):
    """The side of a column, alternating in mirrored pairs of columns from the edges inwards."""
    if sides == 1:
        return 0
    mirrored = min(column, columns - 1 - column)
    return (mirrored + 1) // 2 % 2


@dataclass(frozen=True)
class PlateArray:
    """cap_mim_m3_1 units in columns, each column on one met3 bottom plate, ringed by dummy units.

    sides gives, for each side, the unit counts of its groups. Every column
    holds the units of one side on that side's plate, and the groups of a
    side share a common centroid at the array's centre. Group g, numbered
    from 1 over all sides, has the port topg, and side s the port bottoms.
    Each unit takes its top plate up by via3 to its group's met4 lane, which
    runs over the column's units down to a met3 bus below the array. Spare
    cells and the ends of each column are dummy units whose top plate is tied
    to their own bottom plate. The outer columns are dummy units on the port
    dummy. A unit is width across its lanes and length along its column,
    square unless length is given. lane_order lists the groups of a side by
    their place in a side, in the order of their lanes across each unit, the
    groups' own order unless given. Each column spreads the lanes that it uses
    over the unit's width.
    """

    width: float
    sides: tuple
    dummies: int = 1
    least_width: float = 0.0
    length: float | None = None
    lane_order: tuple | None = None
    kit: str = "sky130"
    width_nm: int = field(init=False, repr=False, compare=False)
    length_nm: int = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        sky130.check_kit(self.kit)
        cell = capacitance.mim_cell()
        object.__setattr__(self, "width_nm", capacitance.checked_side("width", self.width, cell.w_min, cell.w_max))
        length = self.width if self.length is None else self.length
        object.__setattr__(self, "length_nm", capacitance.checked_side("length", length, cell.l_min, cell.l_max))
        object.__setattr__(self, "dummies", params.count("dummies", self.dummies, 0, params.MIM_DUMMY_RINGS))
        least = self.least_width
        if isinstance(least, bool) or not isinstance(least, numbers.Real) or not (0 <= least < math.inf):
            raise ValueError(f"least_width = {least!r}: rule 'least_width': a finite width in um, 0 or more")
        shown = reprlib.repr(self.sides)
        if not isinstance(self.sides, tuple) or len(self.sides) not in (1, 2):
            raise ValueError(f"sides = {shown}: rule 'sides': a tuple of one or two sides")
        checked = []
        for counts in self.sides:
            if not isinstance(counts, tuple) or not counts:
                raise ValueError(f"sides = {shown}: rule 'groups': each side is a tuple of one or more unit counts")
            for count in counts:
                if isinstance(count, bool) or not isinstance(count, numbers.Integral):
                    raise ValueError(f"sides = {shown}: rule 'integer': each unit count is a whole number")
                if not (count >= 1):
                    raise ValueError(f"sides = {shown}: rule 'empty': each group has one unit or more")
            checked.append(tuple(int(count) for count in counts))
        object.__setattr__(self, "sides", tuple(checked))
        groups = sum(len(counts) for counts in self.sides)
        if not (groups <= params.MIM_GROUPS.most):
            raise ValueError(f"sides = {shown}: rule 'maximum': an array has {params.MIM_GROUPS.most} groups "
                             f"or less, as {params.MIM_GROUPS.reason}")
        total = sum(sum(counts) for counts in self.sides)
        if not (total <= params.MIM_UNITS.most):
            raise ValueError(f"sides = {shown}: rule 'maximum': the groups add up to {total} units, where an "
                             f"array holds {params.MIM_UNITS.most} or less, as {params.MIM_UNITS.reason}")
        for counts in self.sides:
            odd = sum(count % 2 for count in counts)
            if odd > 4:
                raise ValueError(f"sides = {shown}: rule 'centroid': {odd} groups of a side have an odd count, "
                                 "where the central cells take the odd unit of four groups at most")
        if self.lane_order is not None:
            members = range(max(len(counts) for counts in self.sides))
            order = self.lane_order
            if not isinstance(order, tuple) or any(isinstance(item, bool) or not isinstance(item, int)
                                                   for item in order) or sorted(order) != list(members):
                raise ValueError(f"lane_order = {reprlib.repr(order)}: rule 'lanes': the lane order is a tuple that "
                                 f"holds each of the {len(members)} groups of a side once, numbered from 0")
        needed = self.lanes
        held = lanes_held(self.width_nm)
        if needed > held:
            least = least_side(needed)
            raise ValueError(f"width = {self.width!r}: rule 'lanes': a unit of {sizes.um(self.width_nm)} um holds "
                             f"{held} met4 lanes, where a side of these groups needs {needed}, one for each "
                             f"group and one for the dummies, on a unit of {sizes.um(least)} um or more")
        self.grid()

    @property
    def lanes(self):
        """Met4 lanes over each unit, one for each group of the largest side and one for the dummies."""
        return max(len(counts) for counts in self.sides) + 1

    @property
    def name(self):
        groups = "_".join("_".join(str(count) for count in counts) for counts in self.sides)
        rows, columns = self.grid()
        length = f"_l{sizes.um(self.length_nm)}" if self.length_nm != self.width_nm else ""
        order = "_o" + "".join(str(item) for item in self.lane_order) if self.lane_order is not None else ""
        return (f"plates_w{sizes.um(self.width_nm)}{length}_s{len(self.sides)}_g{groups}_d{self.dummies}"
                f"_r{rows}_c{columns}{order}").replace(".", "p")

    def first_group(self, side):
        return sum(len(counts) for counts in self.sides[:side])

    def ports(self):
        nets = []
        for side, counts in enumerate(self.sides):
            start = self.first_group(side)
            nets += [f"top{start + member + 1}" for member in range(len(counts))]
            nets.append(f"bottom{side + 1}")
        return tuple(nets) + ((DUMMY,) if self.dummies else ())

    # pitches in nm
    def pitch(self):
        column = self.width_nm + 2 * PLATES.plate_margin + PLATES.plate_space
        row = self.length_nm + PLATES.unit_space
        return column, row

    def grid(self):
        """Rows and columns of each side, without the dummy ring."""
        return self.chosen_grid

    @cached_property
    def chosen_grid(self):
        pitch_x, pitch_y = self.pitch()
        return choose_columns(self.sides, pitch_x, pitch_y, self.dummies, round(self.least_width * 1000))

    def cells(self):
        """Each cell with the ring, as (row, column): (kind, side, group), kind unit, tied or dummy."""
        rows, columns = self.grid()
        count = len(self.sides) * columns
        ring = self.dummies
        placed = [place(counts, rows, columns) for counts in self.sides]
        seen = [0] * len(self.sides)
        side_columns = []
        for column in range(count):
            side = side_of_column(column, count, len(self.sides))
            side_columns.append((side, seen[side]))
            seen[side] += 1
        cells = {}
        for row in range(rows + 2 * ring):
            for column in range(count + 2 * ring):
                inner_column = column - ring
                if not (0 <= inner_column < count):
                    cells[(row, column)] = ("dummy", None, None)
                    continue
                side, own = side_columns[inner_column]
                group = placed[side].get((row - ring, own)) if ring <= row < rows + ring else None
                if group is None:
                    cells[(row, column)] = ("tied", side, None)
                else:
                    cells[(row, column)] = ("unit", side, self.first_group(side) + group)
        return cells

    def unit_nets(self, cell):
        kind, side, group = cell
        if kind == "dummy":
            return DUMMY, DUMMY
        bottom = f"bottom{side + 1}"
        return (f"top{group + 1}" if kind == "unit" else bottom), bottom

    def spice(self):
        """The subcircuit, one kit capacitor for each unit, top plate first, dummies included."""
        nets = [self.unit_nets(cell) for _, cell in sorted(self.cells().items())]
        return units_spice(self.name, self.ports(), self.width_nm, self.length_nm, nets)

    def lane_of(self, cell):
        """The lane index of a cell's via3 column: its group's place in its side, or the last lane."""
        kind, side, group = cell
        if kind == "unit":
            member = group - self.first_group(side)
            return member if self.lane_order is None else self.lane_order.index(member)
        return self.lanes - 1

    def column_lanes(self, cells, column):
        """The lanes that a column uses, in lane order: its groups' and, with a spare cell, the last."""
        rows = max(row for row, _ in cells) + 1
        return sorted({self.lane_of(cells[(row, column)]) for row in range(rows)})

    def lane_x(self, column_x, lane, used=None):
        """The via3 column's left edge of a lane in a column whose plate starts at column_x.

        Spread the lanes that the column uses over the unit's width, as far apart as the grid allows,
        since the coupling between two neighbouring lanes of groups that the code sets apart adds to
        the bank. With used None every lane keeps its place at the least pitch.
        """
        if used is None:
            span = (self.lanes - 1) * PLATES.lane_pitch + PLATES.via3
            start = PLATES.via3_inside + sky130.snap((self.width_nm - 2 * PLATES.via3_inside - span) // 2)
            return column_x + start + lane * PLATES.lane_pitch
        inside = PLATES.via3_inside
        room = self.width_nm - 2 * inside - PLATES.via3
        place = used.index(lane)
        if len(used) == 1:
            return column_x + inside + sky130.snap(room // 2)
        step = sky130.snap(room // (len(used) - 1))
        start = inside + sky130.snap((room - step * (len(used) - 1)) // 2)
        return column_x + start + place * step

    def via3_rows(self, y):
        """The via3 cuts of a column inside a unit at y, as their lower edges."""
        step = PLATES.via3 + PLATES.via3_space
        count = (self.length_nm - 2 * PLATES.via3_inside + PLATES.via3_space) // step
        span = count * PLATES.via3 + (count - 1) * PLATES.via3_space
        first = y + sky130.snap((self.length_nm - span) // 2)
        return [first + index * step for index in range(count)]

    def layout(self, nets=None):
        """Draw the plates, units, lanes and buses, with ports renamed to the nets of a cell."""
        rename = dict(nets or {})
        cells = self.cells()
        rows = max(r for r, _ in cells) + 1
        columns = max(c for _, c in cells) + 1
        pitch_x, pitch_y = self.pitch()
        side, length = self.width_nm, self.length_nm
        via3 = PLATES.via3
        reach = PLATES.via3_in_met4
        drawing = Drawing()

        # plates and units
        tail = PLATES.tail
        for column in range(columns):
            x = column * pitch_x
            drawing.rect("met3", x - PLATES.plate_margin, -tail, x + side + PLATES.plate_margin,
                         (rows - 1) * pitch_y + length + PLATES.plate_margin)
            for row in range(rows):
                drawing.rect("capm", x, row * pitch_y, x + side, row * pitch_y + length)

        # dummies tied to their plate through the gap below
        used_lanes = {column: self.column_lanes(cells, column) for column in range(columns)}
        for (row, column), cell in sorted(cells.items()):
            if cell[0] == "unit":
                continue
            x = self.lane_x(column * pitch_x, self.lane_of(cell), used_lanes[column])
            y = row * pitch_y
            cuts = self.via3_rows(y)
            for cut in cuts:
                drawing.rect("via3", x, cut, x + via3, cut + via3)
            gap = y - PLATES.via3_outside - via3
            drawing.rect("via3", x, gap, x + via3, gap + via3)
            drawing.rect("met4", x - reach, gap - reach, x + via3 + reach, cuts[-1] + via3 + reach)

        # buses below the plates, tops on met3 and bottoms and dummies on met1
        tops = [rename.get(port, port) for port in self.ports() if port.startswith("top")]
        bus_top = -PLATES.unrelated
        bus_y = {net: bus_top - index * PLATES.bus_pitch - PLATES.bus for index, net in enumerate(tops)}
        lowest_top = min(bus_y.values()) if bus_y else bus_top
        plates = list(dict.fromkeys(rename.get(port, port) for port in self.ports() if not port.startswith("top")))
        wire_pitch = RULES.track + 3 * max(rule_nm("met1.2"), rule_nm("m2.2"))
        plate_y = {net: lowest_top - PLATES.met3_space - (index + 1) * wire_pitch + (wire_pitch - RULES.track)
                   for index, net in enumerate(plates)}

        # lanes of each column down to their buses
        reach_x = {}
        for column in range(columns):
            found = {}
            for row in range(rows):
                cell = cells[(row, column)]
                if cell[0] == "unit":
                    found.setdefault(cell[2], []).append(row)
            for group, used in sorted(found.items()):
                net = rename.get(f"top{group + 1}", f"top{group + 1}")
                x = self.lane_x(column * pitch_x, self.lane_of(cells[(used[0], column)]), used_lanes[column])
                for row in used:
                    for cut in self.via3_rows(row * pitch_y):
                        drawing.rect("via3", x, cut, x + via3, cut + via3)
                top = self.via3_rows(max(used) * pitch_y)[-1] + via3 + reach
                bus_cut = bus_y[net] + PLATES.via3_in_met3
                drawing.rect("via3", x, bus_cut, x + via3, bus_cut + via3)
                drawing.rect("met4", x - reach, bus_cut - reach, x + via3 + reach, top)
                low, high = reach_x.get(net, (x, x + via3))
                reach_x[net] = (min(low, x), max(high, x + via3))

        # plate drops onto their met1 buses
        overhang = RULES.via_enclosure_end - RULES.via_enclosure
        via, beside = RULES.via, (RULES.track - RULES.via) // 2
        cover = PLATES.via2_in_met2
        for column in range(columns):
            kind, plate_side, _ = cells[(0, column)]
            port = DUMMY if kind == "dummy" else f"bottom{plate_side + 1}"
            net = rename.get(port, port)
            x = column * pitch_x - PLATES.plate_margin + PLATES.via2_in_met3
            y = -tail + PLATES.via2_in_met3
            drawing.rect("via2", x, y, x + PLATES.via2, y + PLATES.via2)
            drawing.rect("met2", x - cover, y - cover, x + PLATES.via2 + cover, y + PLATES.via2 + cover)
            track = x + (PLATES.via2 - RULES.track) // 2
            drawing.rect("met2", track, plate_y[net] - overhang, track + RULES.track, y)
            drawing.rect("via", track + beside, plate_y[net] + beside, track + beside + via,
                         plate_y[net] + beside + via)
            low, high = reach_x.get(net, (track, track + RULES.track))
            reach_x[net] = (min(low, track), max(high, track + RULES.track))

        # buses with their pins
        buses = {}
        least = sky130.up_to_grid(sky130.RULES["m3.6"] / (PLATES.bus / 1000))
        for net, y in bus_y.items():
            low, high = reach_x[net]
            low, high = low - PLATES.via3_in_met3, high + PLATES.via3_in_met3

            # lengthen a bus of one lane to the least met3 area
            if high - low < least:
                low -= sky130.up_to_grid((least - (high - low)) / 2000)
                high = low + least
            buses[net] = drawing.rect("met3", low, y, high, y + PLATES.bus)
            drawing.pin(net, "met3", buses[net])
        for net, y in plate_y.items():
            low, high = reach_x[net]
            buses[net] = drawing.rect("met1", low - overhang, y, high + overhang, y + RULES.track)
            drawing.pin(net, "met1", buses[net])
        order = list(dict.fromkeys(rename.get(port, port) for port in self.ports()))
        drawing.pins.sort(key=lambda pin: order.index(pin[0]))
        return ArrayLayout(drawing, buses, {})

    def lef(self):
        return lef_text(self.layout().drawing.moved_to_origin(), self.name, GENERATOR)

    def write_gds(self, path):
        write_gds(self.layout().drawing.moved_to_origin(), self.name, path)
