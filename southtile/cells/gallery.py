"""Gallery of primitive cells"""

from southtile.cells.capacitors import CapBank, CouplingCap
from southtile.cells.compose import ArrayCell, RingCell, RingedRow, RingedString
from southtile.primitives.guard_ring import GuardRing
from southtile.primitives.mim import MimArray
from southtile.primitives.mos import CurrentMirror, DiffPair, Dummies, Mosfet, Switches
from southtile.primitives.plates import PlateArray
from southtile.primitives.resistor import ResistorString
from southtile.tech.capacitance import unit_capacitance

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
N_PAIR_NETS = (("da", "da"), ("db", "db"), ("ga", "ga"), ("gb", "gb"), ("s", "s"), ("b", "vss"))
P_PAIR_NETS = (("da", "da"), ("db", "db"), ("ga", "ga"), ("gb", "gb"), ("s", "s"), ("b", "vdd"))


def n_pair(name, pair):
    return RingedRow(name, pair, N_PAIR_NETS, "ptap", "vss", ("da", "db", "ga", "gb", "s", "vss"))


def p_pair(name, pair):
    return RingedRow(name, pair, P_PAIR_NETS, "ntap", "vdd", ("da", "db", "ga", "gb", "s", "vdd"))


# The filter's trim bank, the design code's fixed part and unit (make check-design)
BANK_FIXED = 6.3080e-13
BANK_UNIT = 4.6901e-14

# Width of the bank's units across their lanes
BANK_UNIT_WIDTH = 7.5

# Lanes across each unit: bit 3, the fixed part, bits 1, 0, 2 and 4. An estimate of each pair of lanes'
# coupling from their overlap and spacing, scaled to one extraction and tried over all 720 orders, put
# the least coupling at the nominal code 11 in this order, and the extracted bank keeps every step
# under 9.1 % with it.
BANK_LANE_ORDER = (4, 0, 2, 1, 3, 5)

# Capacitance that the bank's wiring adds at code 0, c_code0 less the 12 units at tt
# from signoff sim signoff/if_filter.toml cap_code --corner tt on the extracted bank
BANK_WIRING = 56.5e-15

# The least and greatest units that a bank draws: 2 um with one bit, and 4.89 um, the least
# that holds the eight met4 lanes of a side of six bits
SMALLEST_UNIT = unit_capacitance(2.0, 2.0)
SIX_BIT_UNIT = unit_capacitance(4.89, 4.89)
LARGEST_UNIT = unit_capacitance(30.0, 30.0)

GALLERY = (
    n_pair("gallery_pair_cc_smallest", DiffPair(NFET, w=0.42, l=0.35, fingers=4, pattern="common_centroid")),
    n_pair("gallery_pair_id_odd_length", DiffPair(NFET, w=0.42, l=0.355, fingers=2, pattern="interdigitated")),
    p_pair("gallery_pair_cc_16", DiffPair(PFET, w=1.0, l=0.5, fingers=16, pattern="common_centroid")),
    n_pair("gallery_pair_id_16", DiffPair(NFET, w=0.42, l=0.355, fingers=16, pattern="interdigitated", dummies=2)),
    RingedRow("gallery_mirror_2_5", CurrentMirror(NFET, w=1.0, l=1.0, ratios=(2, 5)),
              (("ref", "ref"), ("out1", "out"), ("s", "vss"), ("b", "vss")), "ptap", "vss", ("ref", "out", "vss")),
    RingedRow("gallery_mirror_1_2_4", CurrentMirror(PFET, w=2.0, l=0.5, ratios=(1, 2, 4)),
              (("ref", "ref"), ("out1", "out1"), ("out2", "out2"), ("s", "vdd"), ("b", "vdd")),
              "ntap", "vdd", ("ref", "out1", "out2", "vdd")),
    RingedRow("gallery_mosfet_source_pin", Mosfet(NFET, w=2.0, l=0.5, fingers=3),
              (("d", "d"), ("g", "g"), ("s", "s"), ("b", "vss")), "ptap", "vss", ("d", "g", "s", "vss")),
    RingedRow("gallery_dummies", Dummies(PFET, w=0.42, l=0.35, count=3), (("b", "vdd"),), "ntap", "vdd", ("vdd",)),
    RingCell("gallery_ring_ptap_smallest", GuardRing("ptap", (0, 0, 0.63, 0.63)), "vss"),
    RingCell("gallery_ring_ntap_smallest", GuardRing("ntap", (0, 0, 0.63, 0.63)), "vdd"),
    RingedString("gallery_string_20k", ResistorString(1.41, 1.66, units=8), (("a", "a"), ("b", "b")), "vss"),
    RingedString("gallery_string_13_tap", ResistorString(1.41, 1.66, units=13, taps=(6,)),
                 (("a", "a"), ("b", "b"), ("tap6", "tap")), "vss"),
    RingedString("gallery_string_smallest", ResistorString(0.35, 0.51, units=1), (("a", "a"), ("b", "b")), "vss"),
    RingedRow("gallery_switches_2", Switches(NFET, w=0.42, l=0.35, bits=2),
              (("s", "s"), ("d0", "d0"), ("d1", "d1"), ("g0", "g0"), ("g1", "g1"), ("b", "vss")), "ptap", "vss",
              ("s", "d0", "d1", "g0", "g1", "vss")),
    ArrayCell("gallery_mim_4_4", MimArray(2.0, 2.0, groups=(4, 4)),
              (("top1", "top_a"), ("bottom1", "bottom_a"), ("top2", "top_b"), ("bottom2", "bottom_b"),
               ("dummy", "vss"))),
    ArrayCell("gallery_plates_3", PlateArray(3.0, ((3, 1), (3, 1))),
              (("top1", "top_p"), ("top2", "bit_p"), ("bottom1", "bottom_p"), ("top3", "top_n"), ("top4", "bit_n"),
               ("bottom2", "bottom_n"), ("dummy", "vss"))),
    CapBank("gallery_cap_bank", fixed=BANK_FIXED, unit=BANK_UNIT, wiring=BANK_WIRING, unit_width=BANK_UNIT_WIDTH,
            lane_order=BANK_LANE_ORDER),
    CapBank("gallery_bank_1_bit_2um", fixed=3 * SMALLEST_UNIT, unit=SMALLEST_UNIT, bits=1, sides=1),
    CapBank("gallery_bank_6_bits_4p89um", fixed=3 * SIX_BIT_UNIT, unit=SIX_BIT_UNIT, bits=6),
    CapBank("gallery_bank_2_bits_30um", fixed=2 * LARGEST_UNIT, unit=LARGEST_UNIT, bits=2, sides=2),
    # the filter's bank at half its capacitance, units narrowed to the least width of their lanes
    CapBank("gallery_bank_half_units", fixed=BANK_FIXED / 2, unit=BANK_UNIT / 2, wiring=BANK_WIRING / 2),
    CouplingCap("gallery_coupling_16p", capacitance=16e-12, units=9),
)
