"""MiM array, trim bank and coupling capacitor"""

import math
import re
import reprlib
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest
from gds_edits import edit_gds

from southtile.cells.capacitors import CapBank, CouplingCap
from southtile.cells.gallery import GALLERY
from southtile.checks.patterns import flat_region
from southtile.primitives import params
from southtile.primitives.mim import MimArray, centre_capacity, choose_grid, place
from southtile.primitives.mos import Switches
from southtile.tech import capacitance, sky130
from southtile.tech.capacitance import unit_capacitance

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
MODEL = "sky130_fd_pr__cap_mim_m3_1"
SWITCH_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
ARRAY_CELLS = ("gallery_mim_4_4", "gallery_coupling_16p")
BANK = {"name": "bank", "fixed": 6.2157e-13, "unit": 4.3155e-14}

GROUP_SETS = [(4, 4), (2, 6), (6, 2), (14, 1, 2, 4, 8, 16) * 2, (3, 5), (5, 3), (1, 1), (9, 9), (1, 1, 1), (3, 3, 3),
              (7, 1, 1, 1), (2,) * 14]
TWO_ORDERS = [(3, 5), (1, 2), (9, 7), (16, 4), (2, 14), (1, 7), (6, 10), (2, 6), (4, 12), (8, 24)]
MIRROR_ORDERS = TWO_ORDERS


def array(**changes):
    return MimArray(**{"width": 2.0, "length": 2.0, "groups": (4, 4), **changes})


def message(name, value, rule):
    return re.escape(f"{name} = {reprlib.repr(value)}: rule '{rule}': ")


def gallery_cell(name):
    return next(cell for cell in GALLERY if cell.name == name)


# bad input

@pytest.mark.parametrize("name, value, rule", [
    ("width", 1.995, "kit"),
    ("width", 30.005, "kit"),
    ("length", 1.995, "kit"),
    ("length", 30.005, "kit"),
    ("width", 2.001, "grid"),
    ("length", 2.001, "grid"),
    ("width", math.nan, "finite"),
    ("length", math.inf, "finite"),
    ("width", -math.inf, "finite"),
    ("width", True, "number"),
    ("length", "2.0", "number"),
])
def test_side_refused(name, value, rule):
    with pytest.raises(ValueError, match=message(name, value, rule)):
        array(**{name: value})


@pytest.mark.parametrize("value", [1.995, 30.005])
def test_side_refusal_names_kit_range(value):
    with pytest.raises(ValueError, match=re.escape(f"{MODEL} takes width from 2 to 30 um")):
        array(width=value)


@pytest.mark.parametrize("groups, rule", [
    ([4, 4], "groups"),
    (None, "groups"),
    ((4,), "groups"),
    ((4, 0), "empty"),
    ((-1, 4), "empty"),
    ((True, 4), "integer"),
    ((4, 2.0), "integer"),
    ((4, "4"), "integer"),
    ((1, 1, 1, 1, 1), "centroid"),
    ((200, 57), "maximum"),
    ((2,) * (params.MIM_GROUPS.most + 1), "maximum"),
])
def test_groups_refused(groups, rule):
    with pytest.raises(ValueError, match=message("groups", groups, rule)):
        array(groups=groups)


@pytest.mark.parametrize("value, rule", [(2, "maximum"), (True, "integer"), (-1, "minimum"), (1.0, "integer")])
def test_dummies_refused(value, rule):
    with pytest.raises(ValueError, match=message("dummies", value, rule)):
        array(dummies=value)


def test_unknown_kit():
    with pytest.raises(ValueError, match=message("kit", "nokit", "kit")):
        array(kit="nokit")


# placement

def centre(rows, columns):
    return (rows - 1) / 2, (columns - 1) / 2


def central_cells(rows, columns):
    middle_rows = {(rows - 1) // 2, rows // 2}
    middle_columns = {(columns - 1) // 2, columns // 2}
    return {(row, column) for row in middle_rows for column in middle_columns}


def group_cells(placement, group):
    return [cell for cell, owner in placement.items() if owner == group]


def distances(placement, group, rows, columns):
    """Squared distances in cells from the centre of each unit of a group, in order."""
    middle_row, middle_column = centre(rows, columns)
    return sorted((row - middle_row) ** 2 + (column - middle_column) ** 2
                  for row, column in group_cells(placement, group))


def placed(groups):
    primitive = MimArray(4.495, 4.495, groups)
    rows, columns = primitive.grid()
    print(f"groups {groups} on {rows} by {columns}", flush=True)
    return primitive.placement(), rows, columns


@pytest.mark.parametrize("groups", GROUP_SETS, ids=str)
def test_every_cell_assigned_once(groups):
    placement, rows, columns = placed(groups)
    assert set(placement) == {(row, column) for row in range(rows) for column in range(columns)}
    owners = Counter(placement.values())
    assert owners == Counter({**dict(enumerate(groups)), None: rows * columns - sum(groups)}) - Counter()


@pytest.mark.parametrize("groups", GROUP_SETS, ids=str)
def test_even_groups_centred(groups):
    placement, rows, columns = placed(groups)
    for group, count in enumerate(groups):
        if count % 2 == 0:
            cells = group_cells(placement, group)
            assert 2 * sum(row for row, _ in cells) == count * (rows - 1), f"group {group} off centre in rows"
            assert 2 * sum(column for _, column in cells) == count * (columns - 1), \
                f"group {group} off centre in columns"


@pytest.mark.parametrize("groups", GROUP_SETS, ids=str)
def test_odd_unit_on_central_cell(groups):
    placement, rows, columns = placed(groups)
    middle_row, middle_column = centre(rows, columns)
    for group, count in enumerate(groups):
        if count % 2:
            cells = set(group_cells(placement, group))
            unpaired = [(row, column) for row, column in cells
                        if (rows - 1 - row, columns - 1 - column) not in cells
                        or (rows - 1 - row, columns - 1 - column) == (row, column)]
            assert len(unpaired) == 1, f"group {group} has {len(unpaired)} units without a mirrored partner"
            assert unpaired[0] in central_cells(rows, columns)
            assert abs(sum(row for row, _ in cells) / count - middle_row) <= 1
            assert abs(sum(column for _, column in cells) / count - middle_column) <= 1


def mirror_images(placement, rows, columns):
    """The placement flipped in rows, columns or both, and transposed too on a square grid."""
    images = []
    for flip_rows in (False, True):
        for flip_columns in (False, True):
            image = {(rows - 1 - row if flip_rows else row, columns - 1 - column if flip_columns else column): group
                     for (row, column), group in placement.items()}
            images.append(image)
            if rows == columns:
                images.append({(column, row): group for (row, column), group in image.items()})
    return images


@pytest.mark.parametrize("counts", TWO_ORDERS, ids=str)
def test_two_orders_same_quality(counts):
    first, rows, columns = placed(counts)
    second, *grid = placed(counts[::-1])
    assert grid == [rows, columns]
    for group in (0, 1):
        assert distances(first, group, rows, columns) == distances(second, 1 - group, rows, columns), \
            f"the group of {counts[group]} units lies at other distances from the centre"


@pytest.mark.parametrize("counts", MIRROR_ORDERS, ids=str)
def test_two_orders_mirrored(counts):
    first, rows, columns = placed(counts)
    second, *_ = placed(counts[::-1])
    swapped = {cell: None if group is None else 1 - group for cell, group in second.items()}
    assert swapped in mirror_images(first, rows, columns)


def test_centre_capacity():
    assert [centre_capacity(3, 3), centre_capacity(3, 2), centre_capacity(2, 3), centre_capacity(2, 2)] == [1, 2, 2, 4]


def unit_cells(rows, columns):
    return columns, rows


def test_spare_cells_make_odd_groups_fit():
    # 1 by 3 and 3 by 1 centre two units, so the third odd group needs the spare cell of 2 by 2
    assert choose_grid((1, 1, 1), unit_cells) == (2, 2)
    placement = place((1, 1, 1), 2, 2)
    assert sorted(placement.values(), key=str) == [0, 1, 2, None]


def test_spare_cells_fill_even_grid():
    rows, columns = choose_grid((3, 3, 3), unit_cells)
    spare = rows * columns - 9
    print(f"(3, 3, 3) on {rows} by {columns} with {spare} spare", flush=True)
    assert rows % 2 == columns % 2 == 0
    assert spare % 2 == 1
    assert 3 + spare % 2 <= centre_capacity(rows, columns)


def capm_shape(primitive):
    """Height over width of the drawn units' extent."""
    box = primitive.layout().drawing.bbox(("capm",))
    return box.height / box.width


@pytest.mark.parametrize("groups", [(43, 43), (47, 47), (30, 64), (64, 30), (5, 90), (90, 5), (4, 4), (9, 9),
                                    (13, 1, 2, 4, 8, 16) * 2], ids=str)
def test_array_near_square(groups):
    primitive = MimArray(4.51, 4.51, groups)
    rows, columns = primitive.grid()
    shape = capm_shape(primitive)
    print(f"{groups}: {rows} by {columns}, height over width {shape:.2f}", flush=True)
    assert 1 / 2 <= shape <= 2


@pytest.mark.parametrize("groups", [(43, 43), (47, 47)], ids=str)
def test_prime_pairs_take_spare_cells(groups):
    # 86 and 94 units have no near-square grid without spare cells, which are drawn as dummies
    primitive = MimArray(4.51, 4.51, groups)
    rows, columns = primitive.grid()
    assert rows * columns > sum(groups)
    assert None in primitive.placement().values()
    assert primitive.has_dummy_units()


@pytest.mark.parametrize("groups", [(43, 43), (30, 64), (64, 30), (13, 1, 2, 4, 8, 16) * 2], ids=str)
def test_near_square_keeps_centroid(groups):
    primitive = MimArray(4.51, 4.51, groups)
    rows, columns = primitive.grid()
    placement = primitive.placement()
    for group, count in enumerate(groups):
        cells = [cell for cell, found in placement.items() if found == group]
        assert len(cells) == count
        if count % 2 == 0:
            assert sum(r for r, _ in cells) / count == pytest.approx((rows - 1) / 2)
            assert sum(c for _, c in cells) / count == pytest.approx((columns - 1) / 2)


def test_grid_beyond_shape_refused():
    # a grid whose every shape is past 2:1 fails under its rule
    with pytest.raises(ValueError, match=re.escape("groups = (1, 1): rule 'shape': ")):
        choose_grid((1, 1), lambda rows, columns: (columns * 10, rows))


def test_grid_shape_limit_both_ways():
    # 2 by 1 and 1 by 2 cells: only the grid within the limit is taken, whichever way the cells lean
    tall = choose_grid((2, 2), lambda rows, columns: (columns, rows * 3))
    wide = choose_grid((2, 2), lambda rows, columns: (columns * 3, rows))
    assert tall[1] > tall[0] and wide[0] > wide[1]


# SPICE view

def spice_units(text):
    """(top, bottom, w, l) of each kit capacitor line."""
    found = re.findall(rf"^XC\d+ (\S+) (\S+) {MODEL} w=(\S+) l=(\S+)$", text, re.M)
    assert len(found) == sum(1 for line in text.splitlines() if MODEL in line)
    return found


@pytest.mark.parametrize("groups, dummies", [((4, 4), 1), ((3, 5), 1), ((1, 1, 1), 0), ((14, 1, 2, 4, 8, 16), 1),
                                             ((9, 9), 0)], ids=str)
def test_spice_has_one_line_per_unit(groups, dummies):
    primitive = MimArray(2.5, 3.0, groups, dummies=dummies)
    rows, columns = primitive.grid()
    cells = (rows + 2 * dummies) * (columns + 2 * dummies)
    units = spice_units(primitive.spice())
    assert len(units) == cells
    assert {(w, l) for _, _, w, l in units} == {("2.5", "3")}
    plates = Counter((top, bottom) for top, bottom, _, _ in units)
    expected = {(f"top{group}", f"bottom{group}"): count for group, count in enumerate(groups, start=1)}
    if cells > sum(groups):
        expected[("dummy", "dummy")] = cells - sum(groups)
    assert plates == expected
    assert primitive.spice().splitlines()[0] == f".subckt {primitive.name} {' '.join(primitive.ports())}"


def test_dummy_port_only_with_dummy_units():
    assert "dummy" not in array(groups=(4, 4), dummies=0).ports()
    assert array(groups=(1, 1, 1), dummies=0).ports()[-1] == "dummy"


# GDS and LEF views

def read_gds(path):
    print(f"reading {path.name}", flush=True)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def capm_units(layout, top):
    return list(flat_region(layout, top, "capm").merged().each())


def spice_unit_count(name):
    return len(spice_units((BUILD / "spice" / f"{name}.spice").read_text()))


@pytest.mark.parametrize("name", ARRAY_CELLS)
def test_gds_has_one_capm_per_unit(name):
    cell = gallery_cell(name)
    primitive = cell.array() if hasattr(cell, "array") else cell.primitive
    layout, top = read_gds(BUILD / "gds" / f"{name}.gds")
    units = capm_units(layout, top)
    assert len(units) == spice_unit_count(name)
    assert all(unit.is_box() for unit in units)
    assert {(unit.bbox().width(), unit.bbox().height()) for unit in units} == \
        {(primitive.width_nm, primitive.length_nm)}


def test_oblong_gds_has_one_capm_per_unit(tmp_path):
    primitive = MimArray(2.5, 3.0, (3, 5))
    primitive.write_gds(tmp_path / "cell.gds")
    layout, top = read_gds(tmp_path / "cell.gds")
    units = capm_units(layout, top)
    assert len(units) == len(spice_units(primitive.spice()))
    assert {(unit.bbox().width(), unit.bbox().height()) for unit in units} == {(2500, 3000)}


def units_joined(layout, top, metal):
    """The most capm units that one merged polygon of a metal touches."""
    capm = flat_region(layout, top, "capm").merged()
    shapes = flat_region(layout, top, metal).merged()
    assert shapes.count() > 0, f"no {metal}"
    return max(capm.interacting(kdb.Region(polygon)).count() for polygon in shapes.each())


@pytest.mark.parametrize("metal", ["met3", "met4"])
@pytest.mark.parametrize("name", ARRAY_CELLS)
def test_metal_joins_no_two_units(name, metal):
    layout, top = read_gds(BUILD / "gds" / f"{name}.gds")
    assert units_joined(layout, top, metal) == 1


@pytest.mark.parametrize("metal", ["met3", "met4"])
def test_oblong_metal_joins_no_two_units(tmp_path, metal):
    MimArray(2.5, 3.0, (3, 5)).write_gds(tmp_path / "cell.gds")
    layout, top = read_gds(tmp_path / "cell.gds")
    assert units_joined(layout, top, metal) == 1


@pytest.mark.parametrize("metal", ["met3", "met4"])
def test_bridge_between_units_seen(tmp_path, metal):
    path = tmp_path / "cell.gds"
    MimArray(2.0, 2.0, (4, 4)).write_gds(path)

    # lay one sheet of the metal over the whole array
    def edit(layout, top):
        top.shapes(layout.layer(*sky130.LAYERS[metal])).insert(top.bbox())

    edit_gds(path, edit)
    layout, top = read_gds(path)
    assert units_joined(layout, top, metal) == len(capm_units(layout, top))


def lef_pins(text):
    return re.findall(r"^  PIN (\S+)$", text, re.M)


@pytest.mark.parametrize("name", ARRAY_CELLS)
def test_gallery_ports_pinned_in_lef(name):
    pins = lef_pins((BUILD / "lef" / f"{name}.lef").read_text())
    assert sorted(pins) == sorted(gallery_cell(name).ports)


@pytest.mark.parametrize("groups, dummies", [((4, 4), 1), ((1, 1, 1), 0), ((14, 1, 2, 4, 8, 16), 1)], ids=str)
def test_array_ports_pinned_in_lef(groups, dummies):
    primitive = MimArray(2.0, 2.0, groups, dummies=dummies)
    assert sorted(lef_pins(primitive.lef())) == sorted(primitive.ports())


# trim bank

def subcircuits(text):
    """Each subcircuit's ports and instance lines, by name."""
    found = {}
    for name, ports, body in re.findall(r"^\.subckt (\S+) ?([^\n]*)\n(.*?)^\.ends$", text, re.M | re.S):
        found[name] = (ports.split(), [line.split() for line in body.splitlines() if line.startswith("X")])
    return found


def flattened(text, top):
    """Each device line of the top subcircuit's children, with the children's ports replaced by nets."""
    found = subcircuits(text)
    devices = []
    for *nets, child in found[top][1]:
        ports, lines = found[child]
        mapping = dict(zip(ports, nets[1:]))
        for line in lines:
            terminals = [word for word in line[1:] if "=" not in word]
            devices.append(([mapping.get(net, net) for net in terminals[:-1]], terminals[-1]))
    return devices


@pytest.mark.parametrize("name, value, rule", [
    *((name, value, "positive") for name in ("fixed", "unit")
      for value in (math.nan, math.inf, 0, -1e-12, True, "1e-12")),
    ("bits", 0, "minimum"),
    ("bits", True, "integer"),
    ("bits", 7, "maximum"),
    ("sides", 3, "sides"),
    ("sides", True, "sides"),
    ("sides", 0, "sides"),
    ("unit", 1e-11, "kit"),
    ("fixed", 1e-15, "units"),
])
def test_bank_refused(name, value, rule):
    with pytest.raises(ValueError, match=message(name, value, rule)):
        CapBank(**{**BANK, name: value})


def test_bank_float_sides_refused():
    with pytest.raises(ValueError, match=message("sides", 2.0, "sides")):
        CapBank(**{**BANK, "sides": 2.0})


def test_bank_large_fixed_refused():
    with pytest.raises(ValueError, match=re.escape("fixed = 1e-11: rule ")):
        CapBank(**{**BANK, "fixed": 1e-11})


def test_gallery_bank_units():
    bank = gallery_cell("gallery_cap_bank")
    assert (bank.side, bank.length) == (7.5, 2.915)
    assert bank.fixed_units == 12
    assert bank.array().sides == ((12, 1, 2, 4, 8, 16),) * 2


def test_gallery_bank_spice_units():
    text = (BUILD / "spice" / "gallery_cap_bank.spice").read_text()
    units = Counter(tuple(nets) for nets, model in flattened(text, "gallery_cap_bank") if model == MODEL)
    print(f"gallery_cap_bank units by plates: {dict(units)}", flush=True)
    expected = {}
    for side in ("_p", "_n"):
        expected[(f"top{side}", f"bottom{side}")] = 12
        for bit in range(5):
            expected[(f"switched{side}{bit}", f"bottom{side}")] = 2 ** bit
    dummies = units.pop(("vss", "vss")) + units.pop(("bottom_p", "bottom_p")) + units.pop(("bottom_n", "bottom_n"))
    assert units == expected
    assert dummies + sum(expected.values()) == spice_unit_count("gallery_cap_bank")


def test_gallery_bank_spice_switches():
    text = (BUILD / "spice" / "gallery_cap_bank.spice").read_text()
    fingers = Counter(tuple(nets) for nets, model in flattened(text, "gallery_cap_bank") if model == SWITCH_MODEL)
    switches = {nets: count for nets, count in fingers.items() if nets[1].startswith("trim")}
    expected = {(f"switched{side}{bit}", f"trim{bit}", f"top{side}", "vss"): 2 * 2 ** bit
                for side in ("_p", "_n") for bit in range(5)}
    print(f"gallery_cap_bank switch fingers: {switches}", flush=True)
    assert switches == expected
    assert len(switches) == 10
    assert all(nets[1] == "vss" for nets in fingers if nets not in switches)


def test_gallery_bank_side_on_gds():
    layout, top = read_gds(BUILD / "gds" / "gallery_cap_bank.gds")
    assert {(unit.bbox().width(), unit.bbox().height()) for unit in capm_units(layout, top)} == {(7500, 2915)}


def test_one_sided_bank_ports(tmp_path):
    bank = CapBank(**{**BANK, "name": "bank_one", "sides": 1})
    ports = ("top", "bottom", "vss") + tuple(f"trim{bit}" for bit in range(5))
    assert bank.ports == ports
    print("writing a one-sided bank", flush=True)
    bank.write(tmp_path)
    assert subcircuits((tmp_path / "spice" / "bank_one.spice").read_text())["bank_one"][0] == list(ports)
    assert sorted(lef_pins((tmp_path / "lef" / "bank_one.lef").read_text())) == sorted(ports)
    layout, top = read_gds(tmp_path / "gds" / "bank_one.gds")
    assert len(capm_units(layout, top)) == len(spice_units(bank.array().spice()))


# coupling capacitor

def test_coupling_units_make_16p():
    coupling = gallery_cell("gallery_coupling_16p")
    unit = unit_capacitance(coupling.side, coupling.side)
    print(f"gallery_coupling_16p: 9 units of {coupling.side} um, {unit * 1e15:.1f} fF each", flush=True)
    assert unit == pytest.approx(16e-12 / 9, rel=0.01, abs=0)
    assert coupling.side <= capacitance.mim_cell().w_max / 1000


def test_coupling_spice():
    text = (BUILD / "spice" / "gallery_coupling_16p.spice").read_text()
    units = Counter(tuple(nets) for nets, model in flattened(text, "gallery_coupling_16p") if model == MODEL)
    assert units == {("a_p", "b_p"): 9, ("a_n", "b_n"): 9}


@pytest.mark.parametrize("value, units, unit", [(16e-12, 8, "2000 fF"), (4e-15, 1, "4 fF"), (1e-9, 128, "7813 fF")])
def test_coupling_side_past_kit_names_the_capacitance(value, units, unit):
    # 16 pF in 8 units asks for a side of 31.47 um, and 4 fF for one under 2 um
    with pytest.raises(ValueError, match=message("capacitance", value, "kit") + f"{units} units give {unit} each"):
        CouplingCap("coupling", value, units)


@pytest.mark.parametrize("name, value, rule", [
    ("capacitance", math.nan, "positive"),
    ("capacitance", "16e-12", "positive"),
    ("units", 0, "minimum"),
    ("units", True, "integer"),
])
def test_coupling_refused(name, value, rule):
    with pytest.raises(ValueError, match=message(name, value, rule)):
        CouplingCap(**{"name": "coupling", "capacitance": 16e-12, "units": 9, name: value})


# switch row

@pytest.mark.parametrize("sides", [["_p"], (), ("_p", "_n", "_q"), ("_p", "_p"), ("a b",), (1,), "_p"], ids=repr)
def test_switch_sides_refused(sides):
    with pytest.raises(ValueError, match=re.escape(f"sides = {sides!r}: rule 'sides'")):
        Switches("nfet_01v8_lvt", 1.0, 0.35, 2, sides)


def test_switch_units_per_bit():
    switches = Switches("nfet_01v8_lvt", 1.0, 0.35, 3, ("_p",))
    gates = [gate for gate in switches.islands()[0][0] if gate != "b"]
    assert [gates.count(f"g{bit}") for bit in range(3)] == [2, 4, 8]


# wide units, lane order and spread tracks

def test_bank_unit_width_sets_the_length():
    bank = CapBank(**{**BANK, "unit_width": 7.5})
    print(f"unit of 7.5 um: {bank.length} um long", flush=True)
    assert bank.side == 7.5
    assert unit_capacitance(bank.side, bank.length) == pytest.approx(BANK["unit"], rel=0.005, abs=0)


@pytest.mark.parametrize("width, rule", [(7.5001, "grid"), (30.0, "kit"), (-2.0, "kit")])
def test_bank_unit_width_refused(width, rule):
    with pytest.raises(ValueError, match=f"rule '{rule}'"):
        CapBank(**{**BANK, "unit_width": width})


@pytest.mark.parametrize("order", [(0, 1, 2, 3, 4), (0, 1, 2, 3, 4, 4), (0, 1, 2, 3, 4, 6), (0, 1, 2, 3, 4, True),
                                   [4, 0, 2, 1, 3, 5], (4.0, 0, 2, 1, 3, 5)], ids=repr)
def test_bank_lane_order_refused(order):
    with pytest.raises(ValueError, match=re.escape("rule 'lanes'")):
        CapBank(**{**BANK, "unit_width": 7.5, "lane_order": order}).plates


@pytest.mark.parametrize("order", [None, (4, 0, 2, 1, 3, 5), (5, 4, 3, 2, 1, 0)], ids=repr)
def test_bank_lanes_spread_over_each_column(order):
    # each column's lanes sit at one step apart, in the lane order, and never closer than the least pitch
    plates = CapBank(**{**BANK, "unit_width": 7.5, "lane_order": order}).plates
    cells = plates.cells()
    columns = max(column for _, column in cells) + 1
    for column in range(columns):
        used = plates.column_lanes(cells, column)
        xs = [plates.lane_x(0, lane, used) for lane in used]
        steps = {later - earlier for earlier, later in zip(xs, xs[1:])}
        assert len(steps) <= 1
        assert all(step >= 630 for step in steps)
        assert xs == sorted(xs)
    first = next(cell for cell in cells.values() if cell[0] == "unit" and cell[2] == 0)
    assert plates.lane_of(first) == (0 if order is None else order.index(0))


def test_switch_track_spread_sets_the_pitch():
    narrow = Switches("nfet_01v8_lvt", 1.0, 0.35, 2, ("_p",)).layout().tracks
    wide = Switches("nfet_01v8_lvt", 1.0, 0.35, 2, ("_p",), track_spread=3).layout().tracks
    pitch = {net: boxes[0].y0 for net, boxes in narrow.items()}
    spread = {net: boxes[0].y0 for net, boxes in wide.items()}
    print(f"drain tracks at {pitch['d_p0'] - pitch['d_p1']} and {spread['d_p0'] - spread['d_p1']} nm", flush=True)
    assert spread["d_p0"] - spread["d_p1"] == 3 * (pitch["d_p0"] - pitch["d_p1"])
    assert Switches("nfet_01v8_lvt", 1.0, 0.35, 2, ("_p",), track_spread=3).name.endswith("_t3")


@pytest.mark.parametrize("spread, rule", [(0, "minimum"), (5, "maximum"), (True, "integer"), (2.0, "integer")])
def test_switch_track_spread_refused(spread, rule):
    with pytest.raises(ValueError, match=f"track_spread = .*rule '{rule}'"):
        Switches("nfet_01v8_lvt", 1.0, 0.35, 2, ("_p",), track_spread=spread)
