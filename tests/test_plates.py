"""MiM units on shared bottom plates and the banks drawn on them"""

import math
import re
import reprlib
from collections import Counter

import klayout.db as kdb
import pytest

from southtile.cells.capacitors import CapBank
from southtile.checks.patterns import flat_region
from southtile.primitives.layout import write_gds
from southtile.primitives.plates import PLATES, PlateArray, lanes_held, side_of_column
from southtile.tech import capacitance

BANK_SIDES = ((14, 1, 2, 4, 8, 16),) * 2
SIDE_SETS = [BANK_SIDES, ((14, 1, 2, 4, 8, 16),), ((3, 1), (3, 1)), ((1,),), ((5, 9), (9, 5)), ((2, 2, 2),)]


def message(name, value, rule):
    return re.escape(f"{name} = {reprlib.repr(value)}: rule '{rule}': ")


def least_side(lanes):
    """The least unit side in um that holds a number of lanes."""
    return (2 * PLATES.via3_inside + PLATES.via3 + (lanes - 1) * PLATES.lane_pitch) / 1000


# bad input

@pytest.mark.parametrize("name, value, rule", [
    ("width", 1.995, "kit"),
    ("width", 30.005, "kit"),
    ("width", math.nan, "finite"),
    ("width", True, "number"),
    ("sides", (), "sides"),
    ("sides", ((1,), (1,), (1,)), "sides"),
    ("sides", [(1,)], "sides"),
    ("sides", ((),), "groups"),
    ("sides", ((1.0,),), "integer"),
    ("sides", ((True,),), "integer"),
    ("sides", ((0,),), "empty"),
    ("sides", ((1, 1, 1, 1, 1),), "centroid"),
    ("sides", ((1,) * 8, (1,) * 7), "maximum"),
    ("sides", ((200,), (57,)), "maximum"),
    ("dummies", 2, "maximum"),
    ("least_width", -1.0, "least_width"),
    ("least_width", math.inf, "least_width"),
    ("least_width", "10", "least_width"),
])
def test_refused(name, value, rule):
    arguments = {"width": 4.0, "sides": ((3, 1),), name: value}
    with pytest.raises(ValueError, match=message(name, value, rule)):
        PlateArray(**arguments)


def test_lanes_just_past_least_side():
    # eight lanes, six bits and the fixed part and the dummies, need 4.89 um
    assert least_side(8) == pytest.approx(4.89)
    assert lanes_held(4890) == 8
    assert lanes_held(4885) == 7
    sides = ((3,) + tuple(2 ** bit for bit in range(6)),)
    PlateArray(4.89, sides)
    with pytest.raises(ValueError, match=message("width", 4.885, "lanes") + ".*on a unit of 4.89 um or more"):
        PlateArray(4.885, sides)


# grid

@pytest.mark.parametrize("sides", SIDE_SETS, ids=str)
def test_columns_of_a_side_mirror(sides):
    primitive = PlateArray(4.51, sides)
    rows, columns = primitive.grid()
    count = len(sides) * columns
    owned = [side_of_column(column, count, len(sides)) for column in range(count)]
    print(f"{sides}: {rows} rows, columns by side {owned}", flush=True)
    assert owned == owned[::-1]
    assert Counter(owned) == {side: columns for side in range(len(sides))}


@pytest.mark.parametrize("sides", SIDE_SETS, ids=str)
def test_each_column_holds_one_side(sides):
    cells = PlateArray(4.51, sides).cells()
    for column in {column for _, column in cells}:
        found = {cell[1] for (_, number), cell in cells.items() if number == column}
        assert len(found) == 1


@pytest.mark.parametrize("sides", SIDE_SETS, ids=str)
def test_groups_share_the_centre(sides):
    primitive = PlateArray(4.51, sides)
    cells = primitive.cells()
    rows = max(r for r, _ in cells) + 1
    columns = max(c for _, c in cells) + 1
    for group in range(sum(len(counts) for counts in sides)):
        placed = [cell for cell, found in cells.items() if found[0] == "unit" and found[2] == group]
        count = len(placed)
        if count % 2 == 0:
            assert sum(r for r, _ in placed) / count == pytest.approx((rows - 1) / 2)
            assert sum(c for _, c in placed) / count == pytest.approx((columns - 1) / 2)


@pytest.mark.parametrize("sides", SIDE_SETS, ids=str)
def test_unit_counts(sides):
    cells = PlateArray(4.51, sides).cells()
    found = Counter(cell[2] for cell in cells.values() if cell[0] == "unit")
    expected = Counter()
    start = 0
    for counts in sides:
        for member, count in enumerate(counts):
            expected[start + member] = count
        start += len(counts)
    assert found == expected


@pytest.mark.parametrize("sides", [BANK_SIDES, ((43,), (43,)), ((47,), (47,)), ((94,),), ((1,),), ((128,),)], ids=str)
def test_near_square(sides):
    primitive = PlateArray(4.51, sides)
    box = primitive.layout().drawing.bbox(("capm",))
    shape = box.height / box.width
    print(f"{reprlib.repr(sides)}: {primitive.grid()}, height over width {shape:.2f}", flush=True)
    assert 1 / 2 <= shape <= 2


def test_least_width_widens_the_array():
    narrow = PlateArray(4.51, BANK_SIDES)
    wide = PlateArray(4.51, BANK_SIDES, least_width=84.0)
    assert wide.grid()[1] > narrow.grid()[1]
    assert narrow.name != wide.name


# views

def read(primitive, tmp_path):
    path = tmp_path / "cell.gds"
    write_gds(primitive.layout().drawing, "cell", path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_spice_one_line_per_cell():
    primitive = PlateArray(4.51, BANK_SIDES)
    lines = [line for line in primitive.spice().splitlines() if line.startswith("XC")]
    assert len(lines) == len(primitive.cells())
    nets = Counter(tuple(line.split()[1:3]) for line in lines)
    assert nets[("top1", "bottom1")] == 14
    assert nets[("top12", "bottom2")] == 16
    tied = nets[("bottom1", "bottom1")] + nets[("bottom2", "bottom2")]
    rows, columns = primitive.grid()
    assert tied == 2 * (2 * columns) + 2 * (rows * columns - 45)


@pytest.mark.parametrize("sides", [BANK_SIDES, ((3, 1), (3, 1))], ids=str)
def test_one_capm_per_cell(sides, tmp_path):
    primitive = PlateArray(4.51, sides)
    layout, top = read(primitive, tmp_path)
    units = list(flat_region(layout, top, "capm").merged().each())
    assert len(units) == len(primitive.cells())
    assert {(unit.bbox().width(), unit.bbox().height()) for unit in units} == {(4510, 4510)}


def test_plate_holds_one_side(tmp_path):
    # each merged met3 plate carries the units of one column
    primitive = PlateArray(4.51, BANK_SIDES)
    layout, top = read(primitive, tmp_path)
    capm = flat_region(layout, top, "capm").merged()
    rows = max(r for r, _ in primitive.cells()) + 1
    held = sorted(capm.interacting(kdb.Region(plate)).count() for plate in flat_region(layout, top, "met3").merged()
                  .each())
    assert max(held) == rows
    assert sum(held) == len(primitive.cells())


def test_lanes_join_their_group_only(tmp_path):
    # each met4 shape reaches through via3 the units of one group in one column, or one dummy
    primitive = PlateArray(4.51, BANK_SIDES)
    layout, top = read(primitive, tmp_path)
    capm = flat_region(layout, top, "capm").merged()
    cuts = flat_region(layout, top, "via3") & capm
    pitch_x, pitch_y = primitive.pitch()
    cells = primitive.cells()
    for lane in flat_region(layout, top, "met4").merged().each():
        reached = capm.interacting(cuts.interacting(kdb.Region(lane)))
        found = {cells[(unit.bbox().bottom // pitch_y, unit.bbox().left // pitch_x)] for unit in reached.each()}
        assert len(found) == 1, found


# banks of every size

@pytest.mark.parametrize("sides", [1, 2])
@pytest.mark.parametrize("bits", range(1, 7))
def test_bank_smallest_unit_draws(bits, sides):
    side = max(2.0, least_side(bits + 2))
    unit = capacitance.unit_capacitance(side, side)
    bank = CapBank("bank", fixed=3 * unit, unit=unit, bits=bits, sides=sides)
    print(f"{bits} bits, {sides} sides, unit {side} um", flush=True)
    assert bank.side == pytest.approx(side)
    drawing = bank.layout()
    assert len([1 for layer, _ in drawing.shapes if layer == "capm"]) == len(bank.array().cells())


@pytest.mark.parametrize("sides", [1, 2])
@pytest.mark.parametrize("bits", range(2, 7))
def test_bank_below_smallest_square_narrows_its_units(bits, sides):
    square = least_side(bits + 2) - 0.005
    unit = capacitance.unit_capacitance(square, square)
    bank = CapBank("bank", fixed=3 * unit, unit=unit, bits=bits, sides=sides)
    print(f"{bits} bits, {sides} sides: a unit of {unit * 1e15:.2f} fF drawn {bank.side} by {bank.length} um",
          flush=True)

    # the least width that holds the lanes, shortened to the unit's capacitance within a grid step
    assert bank.side == pytest.approx(least_side(bits + 2))
    assert bank.length < bank.side
    step = capacitance.unit_capacitance(bank.side, bank.length + 0.005) - capacitance.unit_capacitance(bank.side,
                                                                                                    bank.length)
    assert abs(capacitance.unit_capacitance(bank.side, bank.length) - unit) <= step / 2 * 1.001

    # every capm of the layout is a unit of that size
    drawing = bank.layout()
    boxes = {(box.width, box.height) for layer, box in drawing.shapes if layer == "capm"}
    assert boxes == {(round(bank.side * 1000), round(bank.length * 1000))}


@pytest.mark.parametrize("length, refused", [(2.0, False), (1.995, True)])
def test_bank_too_short_for_the_kit_refused(length, refused):
    # take the capacitance from the model's formula, since unit_capacitance refuses a side under 2 um
    width = least_side(7)
    model = capacitance.mim_model()
    unit = model.farads_per_um2 * (width + model.growth_um) * (length + model.growth_um)
    print(f"a unit of {unit * 1e15:.3f} fF, {length} um long at the least width of {width} um", flush=True)
    if refused:
        with pytest.raises(ValueError, match=message("unit", unit, "lanes") + ".*shorter than the kit allows"):
            CapBank("bank", fixed=3 * unit, unit=unit)
    else:
        assert CapBank("bank", fixed=3 * unit, unit=unit).length == pytest.approx(2.0)


def test_plate_array_units_of_their_own_length():
    square = PlateArray(4.26, BANK_SIDES)
    short = PlateArray(4.26, BANK_SIDES, length=2.295)
    print(f"{square.name}, {short.name}", flush=True)

    # the name and the SPICE view carry the length, and a square unit keeps its name
    assert PlateArray(4.26, BANK_SIDES, length=4.26).name == square.name
    assert "_l2p295_" in short.name and "_l" not in square.name.split("_s2_")[0][len("plates_w4p26"):]
    assert set(re.findall(r"w=(\S+) l=(\S+)", short.spice())) == {("4.26", "2.295")}

    # units sit one length and the capm space apart along a column
    assert short.pitch()[1] == 2295 + PLATES.unit_space
    assert short.pitch()[0] == square.pitch()[0]


@pytest.mark.parametrize("length", [1.995, 30.005, math.nan, True])
def test_plate_array_length_refused(length):
    with pytest.raises(ValueError, match=r"length = "):
        PlateArray(4.26, BANK_SIDES, length=length)


@pytest.mark.parametrize("sides", [1, 2])
@pytest.mark.parametrize("bits", range(1, 7))
def test_bank_largest_unit_draws(bits, sides):
    unit = capacitance.unit_capacitance(30.0, 30.0)
    fixed = 2 if bits < 6 or sides == 1 else 1
    bank = CapBank("bank", fixed=fixed * unit, unit=unit, bits=bits, sides=sides)
    print(f"{bits} bits, {sides} sides, unit 30 um", flush=True)
    drawing = bank.layout()
    box = drawing.bbox(("capm",))
    assert 1 / 2 <= box.height / box.width <= 2
