"""Trim bank and coupling capacitor"""

import math
import numbers
from dataclasses import dataclass, field

from southtile.cells.compose import GENERATOR, RingedRow, write_views
from southtile.primitives import params
from southtile.primitives.layout import Box, Drawing
from southtile.primitives.mim import MimArray
from southtile.primitives.row import RULES, Row
from southtile.tech import capacitance, sizes
from southtile.tech.sky130 import rule_nm

SWITCH = "nfet_01v8_lvt"
SIDES = {1: ("",), 2: ("_p", "_n")}


def checked_farads(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
            or not (value > 0):
        raise ValueError(f"{name} = {value!r}: rule 'positive': {name} is a positive finite number in farads")
    return float(value)


@dataclass(frozen=True)
class Switches(Row):
    """The trim switches of a bank, one row of units of two fingers around a drain.

    Bit k of each side has 2**k units, each switching its drain dk onto the
    side's source s, with gate gk. Each side is an island of its own with
    dummies at both ends.
    """

    device: str
    w: float
    l: float
    bits: int
    sides: tuple = ("",)
    dummies: int = 1
    kit: str = "sky130"
    w_nm: int = field(init=False, repr=False, compare=False)
    l_nm: int = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        self._check_common()
        object.__setattr__(self, "bits", params.count("bits", self.bits, 1, params.BANK_BITS))
        object.__setattr__(self, "dummies", params.count("dummies", self.dummies, 1, params.END_DUMMIES))

    @property
    def name(self):
        return f"switches_{self._size_name()}_b{self.bits}_s{len(self.sides)}_d{self.dummies}"

    def ports(self):
        nets = []
        for side in self.sides:
            nets += [f"s{side}"] + [f"d{side}{bit}" for bit in range(self.bits)]
        return tuple(nets) + tuple(f"g{bit}" for bit in range(self.bits)) + ("b",)

    def sources(self):
        return {f"s{side}" for side in self.sides}

    def islands(self):
        islands = []
        ends = ["b"] * self.dummies
        for side in self.sides:
            gates, regions = [], [f"s{side}"]
            for bit in range(self.bits):
                for _ in range(2 ** bit):
                    gates += [f"g{bit}", f"g{bit}"]
                    regions += [f"d{side}{bit}", f"s{side}"]
            islands.append((ends + gates + ends, ends + regions + ends))
        return islands


@dataclass(frozen=True)
class CapBank:
    """Switched MiM integrator capacitors, one for each side, sharing one common-centroid array.

    fixed and unit are capacitances in farads. The unit is drawn as the square
    cap_mim_m3_1 nearest it, and the fixed part as the whole number of those
    units nearest it. Each side's top plates face the virtual ground: the
    fixed part's top plates join top directly, and bit k's 2**k units join it
    through an nfet_01v8_lvt switch whose gate is trimk. The bottom plates of
    a side join bottom, which the OTA output drives.
    """

    name: str
    fixed: float
    unit: float
    bits: int = 5
    sides: int = 2
    switch_w: float = 1.0
    switch_l: float = 0.35
    side: float = field(init=False, repr=False, compare=False)
    fixed_units: int = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        fixed = checked_farads("fixed", self.fixed)
        unit = checked_farads("unit", self.unit)
        params.count("bits", self.bits, 1, params.BANK_BITS)
        if isinstance(self.sides, bool) or self.sides not in SIDES:
            raise ValueError(f"sides = {self.sides!r}: rule 'sides': a bank has 1 or 2 sides")
        try:
            object.__setattr__(self, "side", capacitance.square_side(unit))
        except ValueError as error:
            raise ValueError(f"unit = {self.unit!r}: rule 'kit': the unit's square side lies outside the kit's "
                             f"range ({error})") from None
        drawn = capacitance.unit_capacitance(self.side, self.side)
        object.__setattr__(self, "fixed_units", round(fixed / drawn))
        if not (self.fixed_units >= 1):
            raise ValueError(f"fixed = {self.fixed!r}: rule 'units': the fixed part rounds to no unit of "
                             f"{drawn * 1e15:.2f} fF")
        self.array()
        self.switches()

    @property
    def suffixes(self):
        return SIDES[self.sides]

    def array(self):
        groups = ((self.fixed_units,) + tuple(2 ** bit for bit in range(self.bits))) * self.sides
        return MimArray(self.side, self.side, groups)

    def switches(self):
        return Switches(SWITCH, self.switch_w, self.switch_l, self.bits, self.suffixes)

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
            for member in range(per_side):
                group = index * per_side + member + 1
                nets[f"top{group}"] = f"top{suffix}" if member == 0 else f"switched{suffix}{member - 1}"
                nets[f"bottom{group}"] = f"bottom{suffix}"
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

    def ringed_switches(self):
        nets = self.switch_nets()
        ports = tuple(dict.fromkeys(nets[port] for port in self.switches().ports()))
        return RingedRow(f"{self.name}_switches", self.switches(), tuple(nets.items()), "ptap", "vss", ports)

    def spice(self):
        array, switches = self.array(), self.switches()
        array_nets, switch_nets = self.array_nets(), self.switch_nets()
        return (f"* generated by {GENERATOR}\n" + array.spice() + switches.spice()
                + f".subckt {self.name} {' '.join(self.ports)}\n"
                + f"X0 {' '.join(array_nets[port] for port in array.ports())} {array.name}\n"
                + f"X1 {' '.join(switch_nets[port] for port in switches.ports())} {switches.name}\n.ends\n")

    def layout(self):
        """The array above the ringed switches, each shared net joined on met2 left of the ring.

        The switches' source and drain tracks run out left over the ring, the
        track nearest the row ending furthest right, and each turns up in met2
        to the array's bus of its net, so no two joins cross.
        """
        array = self.array().layout(self.array_nets())
        drawing = Drawing()
        drawing.add(array.drawing)
        ringed, tracks, hole, ring = self.ringed_switches().assemble()
        pitch = RULES.track_pitch
        space = max(rule_nm("m2.2"), rule_nm("met1.2"))

        # joins, ordered from the row outwards
        shared = [net for net in array.buses if net in tracks and net != "vss"]
        below = sorted(shared, key=lambda net: -tracks[net][0].y0)
        lowest_bus = min(bus.y0 for bus in array.buses.values())
        ring_outer = hole.grown(ring.width_nm)
        left = min(bus.x0 for bus in array.buses.values()) - (len(below) + 1) * pitch
        dx = left + len(below) * pitch + space - ring_outer.x0
        dy = lowest_bus - space - 2 * pitch - ring_outer.y1
        drawing.add(ringed, dx, dy)
        ring_outer = ring_outer.moved(dx, dy)
        via, side = RULES.via, (RULES.track - RULES.via) // 2
        for index, net in enumerate(below):
            track = tracks[net][0].moved(dx, dy)
            bus = array.buses[net]
            x0 = left + (len(below) - 1 - index) * pitch
            drawing.rect("met2", x0, track.y0, track.x0 + RULES.track, track.y1)
            overhang = RULES.via_enclosure_end - RULES.via_enclosure
            drawing.rect("met2", x0, track.y0, x0 + RULES.track, bus.y1 + overhang)
            drawing.rect("met1", x0 - overhang, bus.y0, bus.x1, bus.y1)
            middle = bus.y0 + side
            drawing.rect("via", x0 + side, middle, x0 + side + via, middle + via)

        # array's vss bus down onto the ring
        bus = array.buses["vss"]
        x0 = bus.x0 + (RULES.via_enclosure_end - RULES.via_enclosure)
        drawing.rect("met2", x0, ring_outer.y1 - ring.width_nm, x0 + RULES.track, bus.y1)
        drawing.rect("via", x0 + side, bus.y0 + side, x0 + side + via, bus.y0 + side + via)
        tap_y = ring_outer.y1 - ring.width_nm + (ring.width_nm - via) // 2
        drawing.rect("via", x0 + side, tap_y, x0 + side + via, tap_y + via)

        # pins of the ports, labels of the switched nets
        drawing.labels += [pin for pin in drawing.pins if pin[0] not in self.ports]
        drawing.pins = [pin for pin in drawing.pins if pin[0] in self.ports]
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
        checked_farads("capacitance", self.capacitance)
        params.count("units", self.units, 1, params.MIM_UNITS)
        self.array()

    @property
    def side(self):
        try:
            return capacitance.square_side(self.capacitance / self.units)
        except ValueError as error:
            raise ValueError(f"units = {self.units!r}: rule 'kit': a unit of {self.capacitance / self.units:.3g} F "
                             f"has a square side outside the kit's range ({error})") from None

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
        array = self.array()
        mapping = self.net_map()
        return (f"* generated by {GENERATOR}\n" + array.spice() + f".subckt {self.name} {' '.join(self.ports)}\n"
                + f"X0 {' '.join(mapping[port] for port in array.ports())} {array.name}\n.ends\n")

    def layout(self):
        return self.array().layout(self.net_map()).drawing.moved_to_origin()

    def write(self, folder):
        write_views(self, folder)
