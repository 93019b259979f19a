"""Trim bank and coupling capacitor"""

import math
import numbers
from dataclasses import dataclass, field
from functools import cached_property

from southtile.cells.compose import Instance, RingedRow, composed_spice, mapped_ports, write_views
from southtile.primitives import params
from southtile.primitives.layout import Drawing
from southtile.primitives.mim import CUTS, MimArray
from southtile.primitives.plates import PLATES, PlateArray, lanes_held, least_side
from southtile.primitives.mos import Switches
from southtile.primitives.row import RULES
from southtile.tech import capacitance, sizes, sky130

SWITCH = "nfet_01v8_lvt"
SIDES = {1: ("",), 2: ("_p", "_n")}

# Keep the two switch rings 1 um apart, well past every tap, li and met1 spacing
RING_GAP = 1000

# Set the switches' drain tracks three least pitches apart
TRACK_SPREAD = 3


@dataclass(frozen=True)
class CapBank:
    """Switched MiM integrator capacitors, one for each side, sharing one common-centroid array.

    fixed and unit are capacitances in farads. The unit is drawn as the square
    cap_mim_m3_1 nearest it, and the fixed part as the whole number of those
    units nearest fixed less wiring, the capacitance that the bank's wiring
    adds at code 0 after extraction. A square too narrow for the met4 lanes of
    its bits gives way to a unit of the least width that holds them, shortened
    along its column to the unit's capacitance. unit_width, when given, draws
    each unit that wide across its lanes and as long as its capacitance asks,
    which spreads the lanes apart and shortens the columns. lane_order lists
    the groups of a side, 0 for the fixed part and k + 1 for bit k, in the
    order of their lanes across each unit. Each side's top plates face
    the virtual ground: the fixed part's top plates join top directly, and bit
    k's 2**k units join it through an nfet_01v8_lvt switch whose gate is
    trimk. The bottom plates of a side join bottom, which the OTA output
    drives.
    """

    name: str
    fixed: float
    unit: float
    bits: int = 5
    sides: int = 2
    wiring: float = 0.0
    switch_w: float = 1.0
    switch_l: float = 0.35
    unit_width: float | None = None
    lane_order: tuple | None = None
    side: float = field(init=False, repr=False, compare=False)
    length: float = field(init=False, repr=False, compare=False)
    fixed_units: int = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        # leave room for the switch rings' names, which ringed_switches gives as the name and _switches_p
        params.cell_name(self.name, room=len("_switches_p"))
        fixed = capacitance.checked_farads("fixed", self.fixed)
        unit = capacitance.checked_farads("unit", self.unit)
        params.count("bits", self.bits, 1, params.BANK_BITS)
        if isinstance(self.sides, bool) or not isinstance(self.sides, numbers.Integral) or self.sides not in SIDES:
            raise ValueError(f"sides = {self.sides!r}: rule 'sides': a bank has 1 or 2 sides")
        try:
            square = capacitance.square_side(unit)
        except ValueError as error:
            raise ValueError(f"unit = {self.unit!r}: rule 'kit': the unit's square side lies outside the kit's "
                             f"range ({error})") from None
        object.__setattr__(self, "side", square)
        object.__setattr__(self, "length", square)

        # draw a wider unit when one is asked for
        if self.unit_width is not None:
            try:
                length = capacitance.length_for(unit, self.unit_width)
            except ValueError as error:
                raise ValueError(f"unit_width = {self.unit_width!r}: rule 'kit': a unit this wide has no length "
                                 f"in the kit's range ({error})") from None
            object.__setattr__(self, "side", float(sizes.um(sizes.size("unit_width", self.unit_width, 0))))
            object.__setattr__(self, "length", length)
            square = self.side

        # narrow the unit no further than its lanes allow
        lanes = self.bits + 2
        held = lanes_held(round(square * 1000))
        if lanes > held:
            least = float(sizes.um(least_side(lanes)))
            try:
                length = capacitance.length_for(unit, least)
            except ValueError:
                raise ValueError(f"unit = {self.unit!r}: rule 'lanes': the unit's square side of {square} um holds "
                                 f"{held} met4 lanes, where {self.bits} bits need {lanes}, one for each bit, the "
                                 f"fixed part and the dummies, on a unit of {least} um or more, and a unit that wide "
                                 "would be shorter than the kit allows") from None
            object.__setattr__(self, "side", least)
            object.__setattr__(self, "length", length)
        drawn = capacitance.unit_capacitance(self.side, self.length)
        wiring = self.wiring
        if isinstance(wiring, bool) or not isinstance(wiring, numbers.Real) or not math.isfinite(wiring) \
                or not (0 <= wiring < fixed):
            raise ValueError(f"wiring = {wiring!r}: rule 'wiring': the wiring is a finite capacitance in farads "
                             "from 0 to below the fixed part")
        object.__setattr__(self, "fixed_units", round((fixed - wiring) / drawn))
        if not (self.fixed_units >= 1):
            raise ValueError(f"fixed = {self.fixed!r}: rule 'units': the fixed part rounds to no unit of "
                             f"{drawn * 1e15:.2f} fF")
        total = self.sides * (self.fixed_units + 2 ** self.bits - 1)
        if not (total <= params.MIM_UNITS.most):
            raise ValueError(f"fixed = {self.fixed!r}: rule 'maximum': the bank needs {total} units, where an array "
                             f"holds {params.MIM_UNITS.most} or less, as {params.MIM_UNITS.reason}")
        self.array()
        self.switches()

    @property
    def suffixes(self):
        return SIDES[self.sides]

    def array(self):
        return self.plates

    @cached_property
    def plates(self):
        groups = (self.fixed_units,) + tuple(2 ** bit for bit in range(self.bits))
        return PlateArray(self.side, (groups,) * self.sides, least_width=self.rings_width() / 1000, length=self.length,
                          lane_order=self.lane_order)

    def switches(self):
        return Switches(SWITCH, self.switch_w, self.switch_l, self.bits, self.suffixes, track_spread=TRACK_SPREAD)

    @property
    def ports(self):
        nets = []
        for suffix in self.suffixes:
            nets += [f"top{suffix}", f"bottom{suffix}"]
        return tuple(nets) + ("vss",) + tuple(f"trim{bit}" for bit in range(self.bits))

    def array_nets(self):
        """Each array port's net: group 1 of a side is the fixed part, groups 2 on its bits."""
        nets = {"dummy": "vss"}
        per_side = self.bits + 1
        for index, suffix in enumerate(self.suffixes):
            nets[f"bottom{index + 1}"] = f"bottom{suffix}"
            for member in range(per_side):
                group = index * per_side + member + 1
                nets[f"top{group}"] = f"top{suffix}" if member == 0 else f"switched{suffix}{member - 1}"
        return nets

    def switch_nets(self):
        nets = {"b": "vss"}
        for suffix in self.suffixes:
            nets[f"s{suffix}"] = f"top{suffix}"
            for bit in range(self.bits):
                nets[f"d{suffix}{bit}"] = f"switched{suffix}{bit}"
        for bit in range(self.bits):
            nets[f"g{bit}"] = f"trim{bit}"
        return nets

    @property
    def primitive(self):
        """The switch row, which the layout checks compare with the drawn fingers."""
        return self.switches()

    def net_map(self):
        return self.switch_nets()

    def ringed_switches(self, suffix):
        """The switches of one side in a ring of their own."""
        switches = Switches(SWITCH, self.switch_w, self.switch_l, self.bits, (suffix,), track_spread=TRACK_SPREAD)
        nets = {port: net for port, net in self.switch_nets().items() if port in switches.ports()}
        return RingedRow(f"{self.name}_switches{suffix}", switches, tuple(nets.items()), "ptap", "vss",
                         mapped_ports(switches, nets))

    def spice(self):
        return composed_spice(self.name, self.ports, (
            Instance("array", self.array(), tuple(self.array_nets().items())),
            Instance("switches", self.switches(), tuple(self.switch_nets().items()))))

    def rings_width(self):
        """Width in nm of the switch rings side by side."""
        widths = []
        for suffix in self.suffixes:
            _, _, hole, ring = self.ringed_switches(suffix).assemble()
            widths.append(hole.grown(ring.width_nm).width)
        return sum(widths) + RING_GAP * (len(widths) - 1)

    def layout(self):
        """The plates above the ringed switches of each side, each shared net joined beside its ring.

        The first side's ring sits at the left and the second's at the right.
        A ring's source and drain tracks run out over its outer side, the
        track nearest the row ending nearest the ring, and each turns up in
        met2 to the met3 bus of its net, so no two joins cross. The gate
        tracks of the two rings lie at one height and are bridged in met2.
        """
        array = self.array().layout(self.array_nets())
        drawing = Drawing()
        drawing.add(array.drawing)
        pitch = CUTS.wire_pitch
        space = CUTS.metal_space
        overhang = RULES.via_enclosure_end - RULES.via_enclosure
        via, side = RULES.via, (RULES.track - RULES.via) // 2
        via2, cover, in_met3 = PLATES.via2, PLATES.via2_in_met2, PLATES.via3_in_met3
        lowest_bus = min(bus.y0 for bus in array.buses.values())
        left = min(bus.x0 for bus in array.buses.values())
        right = max(bus.x1 for bus in array.buses.values())
        vss_bus = array.buses["vss"]
        wiring = array.drawing.bbox(("met2",))
        rings = []
        for index, suffix in enumerate(self.suffixes):
            ringed, tracks, hole, ring = self.ringed_switches(suffix).assemble()
            outer = hole.grown(ring.width_nm)
            joins = sorted((net for net in array.buses if net in tracks and net != "vss"),
                           key=lambda net: -tracks[net][0].y0)

            # place the ring, then its joins outward from it
            direction = -1 if index == 0 else 1
            dy = lowest_bus - space - 2 * pitch - outer.y1
            if direction < 0:
                dx = left - outer.x0
            else:
                dx = max(right - outer.x1, rings[0].x1 + RING_GAP - outer.x0)
            drawing.add(ringed, dx, dy)
            outer = outer.moved(dx, dy)
            rings.append(outer)
            for order, net in enumerate(joins):
                track = tracks[net][0].moved(dx, dy)
                bus = array.buses[net]
                if direction < 0:
                    x0 = min(outer.x0, wiring.x0) - space - (order + 1) * pitch + (pitch - RULES.track)
                    drawing.rect("met2", x0, track.y0, track.x0 + RULES.track, track.y1)
                else:
                    x0 = max(outer.x1, wiring.x1) + space + order * pitch
                    drawing.rect("met2", track.x1 - RULES.track, track.y0, x0 + RULES.track, track.y1)

                # riser and via2 onto the bus
                cut_x = x0 + (RULES.track - via2) // 2
                cut_y = bus.y0 + (bus.height - via2) // 2
                drawing.rect("met2", x0, track.y0, x0 + RULES.track, cut_y)
                drawing.rect("met2", cut_x - cover, cut_y - cover, cut_x + via2 + cover, cut_y + via2 + cover)
                drawing.rect("via2", cut_x, cut_y, cut_x + via2, cut_y + via2)
                if direction < 0:
                    drawing.rect("met3", cut_x - in_met3, bus.y0, bus.x1, bus.y1)
                else:
                    drawing.rect("met3", bus.x0, bus.y0, cut_x + via2 + in_met3, bus.y1)

            # the vss bus down onto the ring
            x = sky130.snap((outer.x0 + outer.x1) // 2)
            drawing.rect("met1", min(vss_bus.x0, x - overhang), vss_bus.y0, max(vss_bus.x1, x + RULES.track + overhang),
                         vss_bus.y1)
            drawing.rect("met2", x, outer.y1 - ring.width_nm, x + RULES.track, vss_bus.y1 + overhang)
            drawing.rect("via", x + side, vss_bus.y0 + side, x + side + via, vss_bus.y0 + side + via)
            tap_y = outer.y1 - ring.width_nm + (ring.width_nm - via) // 2
            drawing.rect("via", x + side, tap_y, x + side + via, tap_y + via)
            if index == 0:
                first_tracks = {net: [box.moved(dx, dy) for box in found] for net, found in tracks.items()}
            else:
                # bridge the gate tracks
                for bit in range(self.bits):
                    net = f"trim{bit}"
                    start = first_tracks[net][0]
                    end = tracks[net][0].moved(dx, dy)
                    if start.y0 != end.y0:
                        raise ValueError(f"the gate tracks of {net} in {self.name} lie at different heights")
                    drawing.rect("met2", start.x1 - RULES.track, start.y0, end.x0 + RULES.track, start.y1)

        # pins of the ports, labels of the switched nets
        drawing.labels += [pin for pin in drawing.pins if pin[0] not in self.ports]
        drawing.pins = sorted((pin for pin in drawing.pins if pin[0] in self.ports),
                              key=lambda pin: self.ports.index(pin[0]))
        return drawing.moved_to_origin()

    def write(self, folder):
        write_views(self, folder)


@dataclass(frozen=True)
class CouplingCap:
    """The coupling capacitors of one differential section, a few large units a side and no dummies.

    capacitance is each side's value in farads, drawn as units square MiM
    units of the kit's largest side or less. Ports a_p, b_p, a_n, b_n, with a
    on the top plates.
    """

    name: str
    capacitance: float
    units: int

    def __post_init__(self):
        params.cell_name(self.name)
        capacitance.checked_farads("capacitance", self.capacitance)
        params.count("units", self.units, 1, params.COUPLING_UNITS)
        self.array()

    @property
    def side(self):
        """The unit's square side in um, or a ValueError naming the capacitance where the kit has no such side."""
        unit = self.capacitance / self.units
        try:
            return capacitance.square_side(unit)
        except ValueError as error:
            raise ValueError(f"capacitance = {self.capacitance!r}: rule 'kit': {self.units} units give "
                             f"{unit * 1e15:.4g} fF each, which the kit cannot draw ({error})") from None

    def array(self):
        return MimArray(self.side, self.side, (self.units, self.units), dummies=0)

    @property
    def primitive(self):
        return self.array()

    @property
    def ports(self):
        return ("a_p", "b_p", "a_n", "b_n")

    def net_map(self):
        return {"top1": "a_p", "bottom1": "b_p", "top2": "a_n", "bottom2": "b_n"}

    def spice(self):
        return composed_spice(self.name, self.ports, (Instance("array", self.array(), tuple(self.net_map().items())),))

    def layout(self):
        return self.array().layout(self.net_map()).drawing.moved_to_origin()

    def write(self, folder):
        write_views(self, folder)
