"""Fully differential OTA"""

from dataclasses import dataclass

from southtile.cells.compose import Instance, RingedRow, RingedString, composed_spice, mapped_ports, write_views
from southtile.cells.floorplan import array_block, place, row_block, string_block
from southtile.primitives import params
from southtile.primitives.mim import MimArray
from southtile.primitives.mos import CurrentMirror, DiffPair, Mosfet
from southtile.primitives.resistor import ResistorString

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias")

# Bias mirror units of 2.5 uA from the 10 uA reference
BIAS_RATIOS = (4, 22, 4, 1, 1)

# res_xhigh_po units of about 125 kohm for the two common-mode sense strings
SENSE_UNIT = (0.35, 17.0)

# Devices and values, shared by the netlist and the layout
INPUT_PAIR = DiffPair(NFET, w=3.4, l=1.0, fingers=12, pattern="common_centroid")
FIRST_LOAD = DiffPair(PFET, w=4.0, l=1.0, fingers=4, pattern="common_centroid")
FIRST_CM_STRING = ResistorString(*SENSE_UNIT, units=16, taps=(8,))
SECOND_PAIR = DiffPair(PFET, w=2.7, l=0.7, fingers=12, pattern="common_centroid")

# The sinks and the bias mirror take their current from one reference unit each, whose mismatch
# moves the output common mode and every branch's current, so their units are 1 um2 and 4 um2
SINKS = CurrentMirror(NFET, w=1.4, l=0.7, ratios=(1, 17, 17))

# The nulling resistor moves with the passives, against the OTA's speed at the crossings. 4.0 kohm
# balances the lightly loaded positions at the fast corners against the heavily loaded ones at the
# slow corners, and neither end holds 55 degrees and 70 MHz in every position.
MILLER_RESISTOR = ResistorString(1.41, 2.7, units=1)
MILLER_CAPACITORS = MimArray(10.1, 10.1, (2, 2), dummies=0)
BYPASS_CAPACITORS = MimArray(4.4, 4.4, (1, 1, 1, 1), dummies=0)
SENSE_STRING = ResistorString(*SENSE_UNIT, units=8, taps=(4,))
BIAS = CurrentMirror(NFET, w=4.0, l=1.0, ratios=BIAS_RATIOS)
CMFB_PAIR = DiffPair(NFET, w=2.0, l=1.0, fingers=8, pattern="common_centroid")
CMFB_MIRROR = CurrentMirror(PFET, w=2.0, l=1.0, ratios=(2, 2))
CMFB_REFERENCE_LOAD = Mosfet(PFET, w=2.0, l=1.0, fingers=4)
DETECTOR = DiffPair(PFET, w=0.8, l=1.0, fingers=2)
LOGIC_P = Mosfet(PFET, w=0.42, l=1.0)
LOGIC_N = Mosfet(NFET, w=0.42, l=1.0)
INJECTORS = DiffPair(PFET, w=0.42, l=1.0, fingers=2)

# Bands of the layout from the bottom, each listing its instances left to right
BANDS = (
    ("miller_capacitors", "bypass_capacitors"),
    ("sense_string", "miller_resistor_p", "miller_resistor_n", "first_cm_string"),
    ("sinks",), ("second_pair",), ("first_load",), ("input_pair",),
    ("detector",), ("injectors",), ("start_pull_up",), ("release_pull_up",),
    ("hysteresis_switch",), ("start_pull_down",), ("release_pull_down",),
    ("cmfb_pair",), ("cmfb_mirror",), ("cmfb_reference_load",), ("bias",),
)

# Verticals of the routing channel from the left, each net of a pair between two vss shields.
# The first-stage outputs, the Miller nodes, the outputs and the inputs come first, so that their
# runs from the blocks are the shortest.
CHANNEL = (
    "vss", "first_p", "vss", "first_n", "vss", "miller_p", "vss", "miller_n", "vss",
    "outp", "vss", "outn", "vss", "inp", "vss", "inn", "vss",
    "first_cm", "sense", "tail", "sink_gate", "cmfb_sense", "cmfb_reference", "cmfb_tail", "detect", "hysteresis",
    "start", "release",
    "ibias", "vcm", "vdd",
)


@dataclass(frozen=True)
class Ota:
    """Two-stage fully differential OTA with Miller compensation, two common-mode loops and a start-up path.

    An nfet pair drives pfet loads whose gates sit at the middle of a resistor
    string across the first-stage outputs, which holds the first stage's common
    mode. Each first-stage output drives a common-source pfet, compensated by a
    MiM capacitor in series with a res_xhigh_po resistor. The output common mode
    is sensed by a second string and compared with vcm by an nfet pair, whose
    current sets the nfet sinks of the second stage. A detector holds the
    start-up path on while the pair carries too little of its tail, and the
    path then pulls both inputs up.
    """

    name: str = "ota"

    def __post_init__(self):
        # leave room for the blocks' names, the name and each instance's label
        params.cell_name(self.name, room=max(len(f"_{instance.label}") for instance in self.instances()))

    @property
    def ports(self):
        return PORTS

    def instances(self):
        return (
            # first stage and its common-mode loop
            Instance("input_pair", INPUT_PAIR, (("da", "first_p"), ("db", "first_n"), ("ga", "inp"), ("gb", "inn"),
                                                ("s", "tail"), ("b", "vss"))),
            Instance("first_load", FIRST_LOAD, (("da", "first_p"), ("db", "first_n"), ("ga", "first_cm"),
                                                ("gb", "first_cm"), ("s", "vdd"), ("b", "vdd"))),
            Instance("first_cm_string", FIRST_CM_STRING, (("a", "first_p"), ("b", "first_n"), ("tap8", "first_cm"),
                                                          ("body", "vss"))),

            # second stage and compensation
            Instance("second_pair", SECOND_PAIR, (("da", "outp"), ("db", "outn"), ("ga", "first_p"),
                                                  ("gb", "first_n"), ("s", "vdd"), ("b", "vdd"))),
            Instance("sinks", SINKS, (("ref", "sink_gate"), ("out1", "outp"), ("out2", "outn"), ("s", "vss"),
                                      ("b", "vss"))),
            Instance("miller_resistor_p", MILLER_RESISTOR, (("a", "miller_p"), ("b", "outp"), ("body", "vss"))),
            Instance("miller_resistor_n", MILLER_RESISTOR, (("a", "miller_n"), ("b", "outn"), ("body", "vss"))),
            Instance("miller_capacitors", MILLER_CAPACITORS, (("top1", "first_p"), ("bottom1", "miller_p"),
                                                              ("top2", "first_n"), ("bottom2", "miller_n"))),
            Instance("bypass_capacitors", BYPASS_CAPACITORS, (
                ("top1", "first_p"), ("bottom1", "first_cm"), ("top2", "first_n"), ("bottom2", "first_cm"),
                ("top3", "sense"), ("bottom3", "outp"), ("top4", "sense"), ("bottom4", "outn"))),

            # output common-mode loop
            Instance("sense_string", SENSE_STRING, (("a", "outp"), ("b", "outn"), ("tap4", "sense"),
                                                    ("body", "vss"))),
            Instance("cmfb_pair", CMFB_PAIR, (("da", "cmfb_sense"), ("db", "cmfb_reference"), ("ga", "sense"),
                                              ("gb", "vcm"), ("s", "cmfb_tail"), ("b", "vss"))),
            Instance("cmfb_mirror", CMFB_MIRROR, (("ref", "cmfb_sense"), ("out1", "sink_gate"), ("s", "vdd"),
                                                  ("b", "vdd"))),
            Instance("cmfb_reference_load", CMFB_REFERENCE_LOAD, (("d", "cmfb_reference"), ("g", "cmfb_reference"),
                                                                  ("s", "vdd"), ("b", "vdd"))),

            # bias from the reference current
            Instance("bias", BIAS, (("ref", "ibias"), ("out1", "tail"), ("out2", "cmfb_tail"), ("out3", "detect"),
                                    ("out4", "hysteresis"), ("s", "vss"), ("b", "vss"))),

            # start-up path
            *self.startup(),
        )

    def startup(self):
        """The detector, its hysteresis, two inverters and the injectors into both inputs.

        detect is pulled up by two pfets on the first-stage outputs and down by one
        bias unit, and by a second unit through the hysteresis switch while start is
        high, so the path releases only once the pair carries most of its tail.
        """
        return (
            Instance("detector", DETECTOR, (("da", "detect"), ("db", "detect"), ("ga", "first_p"),
                                            ("gb", "first_n"), ("s", "vdd"), ("b", "vdd"))),
            Instance("hysteresis_switch", LOGIC_N, (("d", "detect"), ("g", "start"), ("s", "hysteresis"),
                                                     ("b", "vss"))),
            Instance("start_pull_up", LOGIC_P, (("d", "start"), ("g", "detect"), ("s", "vdd"), ("b", "vdd"))),
            Instance("start_pull_down", LOGIC_N, (("d", "start"), ("g", "detect"), ("s", "vss"), ("b", "vss"))),
            Instance("release_pull_up", LOGIC_P, (("d", "release"), ("g", "start"), ("s", "vdd"), ("b", "vdd"))),
            Instance("release_pull_down", LOGIC_N, (("d", "release"), ("g", "start"), ("s", "vss"), ("b", "vss"))),
            Instance("injectors", INJECTORS, (("da", "inp"), ("db", "inn"), ("ga", "release"), ("gb", "release"),
                                              ("s", "vdd"), ("b", "vdd"))),
        )

    def spice(self):
        return composed_spice(self.name, self.ports, self.instances())

    def block(self, instance):
        """One instance drawn as a block, each device group in a ring of its own."""
        name = f"{self.name}_{instance.label}"
        primitive, nets = instance.primitive, instance.net_map()
        if isinstance(primitive, MimArray):
            return array_block(name, primitive, nets)
        if isinstance(primitive, ResistorString):
            return string_block(RingedString(name, primitive, tuple(item for item in nets.items() if item[0] != "body"),
                                             nets["body"]))
        body = nets["b"]
        kind = "ptap" if body == "vss" else "ntap"
        return row_block(RingedRow(name, primitive, tuple(nets.items()), kind, body, mapped_ports(primitive, nets)))

    def layout(self):
        """The blocks in bands beside one channel, which joins every net between blocks."""
        instances = {instance.label: instance for instance in self.instances()}
        placed = [label for band in BANDS for label in band]
        if sorted(placed) != sorted(instances):
            raise ValueError(f"the bands of {self.name} place {sorted(placed)}, where it has {sorted(instances)}")
        bands = [[self.block(instances[label]) for label in band] for band in BANDS]
        return place(bands, CHANNEL, self.ports)

    def write(self, folder):
        """Write the SPICE, GDS and LEF views into folder/spice, gds and lef."""
        write_views(self, folder)
