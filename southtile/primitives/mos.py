"""Mosfet, dummies, differential pair, current mirror and trim switches"""

import numbers
import re
import reprlib
from dataclasses import dataclass, field

from southtile.primitives import params
from southtile.primitives.row import Row, dummy_island, with_dummies

PATTERNS = ("interdigitated", "common_centroid")


@dataclass(frozen=True)
class Mosfet(Row):
    """One device of several fingers with shared diffusion."""

    device: str
    w: float
    l: float
    fingers: int = 1
    kit: str = "sky130"
    w_nm: int = field(init=False, repr=False, compare=False)
    l_nm: int = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        self._check_common()
        object.__setattr__(self, "fingers", params.count("fingers", self.fingers, 1, params.ROW_FINGERS))

    @property
    def name(self):
        return f"mosfet_{self._size_name()}_f{self.fingers}"

    def ports(self):
        return ("d", "g", "s", "b")

    def sources(self):
        return {"s"}

    def islands(self):
        regions = ["s" if i % 2 == 0 else "d" for i in range(self.fingers + 1)]
        return [(["g"] * self.fingers, regions)]


@dataclass(frozen=True)
class Dummies(Row):
    """Devices with gate, source and drain tied to the body rail."""

    device: str
    w: float
    l: float
    count: int = 1
    kit: str = "sky130"
    w_nm: int = field(init=False, repr=False, compare=False)
    l_nm: int = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        self._check_common()
        object.__setattr__(self, "count", params.count("count", self.count, 1, params.ROW_FINGERS))

    @property
    def name(self):
        return f"dummies_{self._size_name()}_n{self.count}"

    def ports(self):
        return ("b",)

    def islands(self):
        return [dummy_island(self.count)]


def _pairs_to_regions(units):
    """Source and drain nets of fingers grouped in pairs around a drain."""
    gates, regions = [], ["s"]
    for gate, drain in units:
        gates += [gate, gate]
        regions += [drain, "s"]
    return gates, regions


@dataclass(frozen=True)
class DiffPair(Row):
    """Two matched devices with a common source, dummies at both ends.

    Fingers come in pairs that share a drain, so fingers per device is even,
    and a multiple of four for the common-centroid pattern (ABBA, or ABBA
    BAAB where the units allow). The dummy fingers share the diffusion at the
    regular pitch, so every active gate has the same neighbours.
    """

    device: str
    w: float
    l: float
    fingers: int = 2
    pattern: str = "interdigitated"
    dummies: int = 1
    kit: str = "sky130"
    w_nm: int = field(init=False, repr=False, compare=False)
    l_nm: int = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        self._check_common()
        params.choice("pattern", self.pattern, PATTERNS)
        object.__setattr__(self, "fingers", params.count("fingers", self.fingers, 2, params.PAIR_FINGERS))
        object.__setattr__(self, "dummies", params.count("dummies", self.dummies, 1, params.END_DUMMIES))
        step = 4 if self.pattern == "common_centroid" else 2
        if self.fingers % step:
            raise ValueError(f"fingers = {self.fingers!r}: rule 'pattern': the {self.pattern} pattern "
                             f"needs fingers in multiples of {step}")

    @property
    def name(self):
        short = "cc" if self.pattern == "common_centroid" else "id"
        return f"diffpair_{self._size_name()}_f{self.fingers}_{short}_d{self.dummies}"

    def ports(self):
        return ("da", "db", "ga", "gb", "s", "b")

    def sources(self):
        return {"s"}

    def pairs(self):
        return (("ga", "gb"), ("da", "db"))

    def islands(self):
        pairs = self.fingers // 2
        if self.pattern == "interdigitated":
            order = ["a", "b"] * pairs
        elif pairs % 4:
            order = ["a", "b", "b", "a"] * (pairs // 2)
        else:
            # ABBA BAAB puts one device at each end of the row, where ABBA puts A at both
            order = ["a", "b", "b", "a", "b", "a", "a", "b"] * (pairs // 4)
        gates, regions = _pairs_to_regions([("g" + side, "d" + side) for side in order])
        return with_dummies(gates, regions, self.dummies)


@dataclass(frozen=True)
class CurrentMirror(Row):
    """A diode-connected reference and outputs of integer ratios.

    Each ratio counts units of two fingers sharing a drain, the first is the
    reference. The units are spread so that every device has its centroid
    near the middle of the row.
    """

    device: str
    w: float
    l: float
    ratios: tuple = (1, 1)
    dummies: int = 1
    kit: str = "sky130"
    w_nm: int = field(init=False, repr=False, compare=False)
    l_nm: int = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        self._check_common()
        object.__setattr__(self, "dummies", params.count("dummies", self.dummies, 1, params.END_DUMMIES))
        shown = reprlib.repr(self.ratios)
        if not isinstance(self.ratios, tuple) or len(self.ratios) < 2:
            raise ValueError(f"ratios = {shown}: rule 'ratios': a tuple of the reference and one or more outputs")
        outputs = params.MIRROR_OUTPUTS
        if not (len(self.ratios) - 1 <= outputs.most):
            raise ValueError(f"ratios = {shown}: rule 'maximum': a mirror has {outputs.most} outputs or less, "
                             f"as {outputs.reason}")
        for ratio in self.ratios:
            if isinstance(ratio, bool) or not isinstance(ratio, numbers.Integral) or not (ratio >= 1):
                raise ValueError(f"ratios = {shown}: rule 'ratio': each ratio is a positive integer")
            if not (ratio <= params.MIRROR_RATIO.most):
                raise ValueError(f"ratios = {shown}: rule 'maximum': each ratio must be "
                                 f"{params.MIRROR_RATIO.most} or less, as {params.MIRROR_RATIO.reason}")
        object.__setattr__(self, "ratios", tuple(int(ratio) for ratio in self.ratios))
        units, total = params.MIRROR_UNITS, sum(self.ratios)
        if not (total <= units.most):
            raise ValueError(f"ratios = {shown}: rule 'row': the ratios add up to {total} units, "
                             f"where a row holds {units.most} or less, as {units.reason}")

    @property
    def name(self):
        ratio = "to".join(str(r) for r in self.ratios)
        return f"mirror_{self._size_name()}_r{ratio}_d{self.dummies}"

    def ports(self):
        outputs = tuple(f"out{i}" for i in range(1, len(self.ratios)))
        return ("ref",) + outputs + ("s", "b")

    def sources(self):
        return {"s"}

    def pairs(self):
        """Outputs of equal ratio, in neighbouring pairs from the first."""
        outputs = [(f"out{index}", ratio) for index, ratio in enumerate(self.ratios[1:], start=1)]
        found, used = [], set()
        for first, ratio in outputs:
            if first in used:
                continue
            partner = next((other for other, other_ratio in outputs
                            if other_ratio == ratio and other != first and other not in used), None)
            if partner:
                found.append((first, partner))
                used |= {first, partner}
        return tuple(found)

    def order(self):
        """Unit order, each device's units spread evenly over the row."""
        total = sum(self.ratios)
        slots = []
        for device, ratio in enumerate(self.ratios):
            slots += [((k + 0.5) * total / ratio, device) for k in range(ratio)]
        return [device for _, device in sorted(slots)]

    def islands(self):
        drains = ["ref"] + [f"out{i}" for i in range(1, len(self.ratios))]
        units = [("ref", drains[device]) for device in self.order()]
        gates, regions = _pairs_to_regions(units)
        return with_dummies(gates, regions, self.dummies)


@dataclass(frozen=True)
class Switches(Row):
    """The trim switches of a bank, one row of units of two fingers around a drain.

    Bit k of each side has 2**k units, each switching its drain dk onto the
    side's source s, with gate gk. Each side is an island of its own with
    dummies at both ends. track_spread sets the source and drain tracks that
    many least pitches apart, which lowers the coupling between the drains of
    bits that the code sets apart.
    """

    device: str
    w: float
    l: float
    bits: int
    sides: tuple = ("",)
    dummies: int = 1
    track_spread: int = 1
    kit: str = "sky130"
    w_nm: int = field(init=False, repr=False, compare=False)
    l_nm: int = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        self._check_common()
        object.__setattr__(self, "bits", params.count("bits", self.bits, 1, params.BANK_BITS))
        object.__setattr__(self, "track_spread", params.count("track_spread", self.track_spread, 1,
                                                              params.TRACK_SPREAD))
        object.__setattr__(self, "dummies", params.count("dummies", self.dummies, 1, params.END_DUMMIES))
        if not (isinstance(self.sides, tuple) and 1 <= len(self.sides) <= 2
                and all(isinstance(side, str) and re.fullmatch(r"\w*", side) for side in self.sides)
                and len(set(self.sides)) == len(self.sides)):
            raise ValueError(f"sides = {self.sides!r}: rule 'sides': one or two distinct suffixes of word characters")

    @property
    def name(self):
        spread = f"_t{self.track_spread}" if self.track_spread > 1 else ""
        return f"switches_{self._size_name()}_b{self.bits}_s{len(self.sides)}_d{self.dummies}{spread}"

    def region_spread(self):
        return self.track_spread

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
