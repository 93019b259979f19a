"""Guard-ring check tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import pytest
from gds_edits import edit_gds, with_top_cells, written

from southtile.cells.demo import NCC_PAIR, PMIRROR
from southtile.cells.library import CELLS
from southtile.cells.ota import Ota
from southtile.checks import rings
from southtile.checks.patterns import checkable
from southtile.primitives.guard_ring import GuardRing
from southtile.primitives.mim import MimArray
from southtile.tech import sky130

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RING_CASES = CASES / "rings"
FAULT = Path(__file__).parent / "faults" / "missing_guard_ring.patch"
FIELDS = {"rect": 6, "frame": 7, "label": 5}

# Failure messages of each case, in the order of the gates from left to right
FAILING = {
    "no_ring": ["no_ring: the nfet at (1.000, 0.500) um on gate net g has no tap ring around it"],
    "ring_gap": ["ring_gap: the nfet at (1.000, 0.500) um on gate net g has only open tap around it, "
                 "which forms no closed ring"],
    "ntap_around_nfet": ["ntap_around_nfet: the nfet at (1.000, 0.500) um on gate net g lies in an n tap ring, "
                         "where an nfet needs a p tap ring"],
    "ptap_around_pfet": ["ptap_around_pfet: the pfet at (1.000, 0.500) um on gate net g lies in a p tap ring, "
                         "where a pfet needs an n tap ring"],
    "ntap_on_other_well": ["ntap_on_other_well: the pfet at (1.000, 0.500) um on gate net g lies in an n tap ring "
                           "on another nwell than the pfet's"],
    "unmarked_diffusion": ["unmarked_diffusion: the MOS gate at (1.000, 0.500) um on gate net g is on diffusion under "
                           "neither nsdm outside nwell (nfet) nor psdm in nwell (pfet), so the ring it needs is undecided"],
    "no_contacts": ["no_contacts: the nfet at (1.000, 0.500) um on gate net g has no contact on the bottom, top, "
                    "left and right sides of its p tap ring"],
    "three_sides": ["three_sides: the nfet at (1.000, 0.500) um on gate net g has no contact on the left side "
                    "of its p tap ring"],
    "two_devices_left_ringed": ["two_devices_left_ringed: the nfet at (7.000, 0.500) um on gate net gr "
                                "has no tap ring around it"],
    "two_devices_right_ringed": ["two_devices_right_ringed: the nfet at (1.000, 0.500) um on gate net gl "
                                 "has no tap ring around it"],
}


def rectangles(words, path, number):
    """The rectangles in nm of one rect or frame line."""
    try:
        values = [float(word) for word in words[2:]]
    except ValueError:
        raise ValueError(f"{path.name} line {number}: {' '.join(words[2:])} are not all numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path.name} line {number}: a coordinate is not finite")
    x0, y0, x1, y1 = (round(value * 1000) for value in values[:4])
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"{path.name} line {number}: the box is empty")
    if words[0] == "rect":
        return [kdb.Box(x0, y0, x1, y1)]
    width = round(values[4] * 1000)
    if width <= 0:
        raise ValueError(f"{path.name} line {number}: the frame's width is not positive")
    return [kdb.Box(x0 - width, y0 - width, x1 + width, y0), kdb.Box(x0 - width, y1, x1 + width, y1 + width),
            kdb.Box(x0 - width, y0, x0, y1), kdb.Box(x1, y0, x1 + width, y1)]


def drawn(case, folder, reverse=False):
    """Write the GDS of a case description, in a cell named by the file, and return its path.

    Each line of a description is one of
        rect LAYER x0 y0 x1 y1            a rectangle, in um
        frame LAYER x0 y0 x1 y1 WIDTH     four rectangles of WIDTH around the box
        label LAYER TEXT x y              a text on the layer's label purpose
    with # starting a comment. reverse draws the lines in the opposite order.
    """
    path = RING_CASES / f"{case}.txt"
    print(f"drawing {path.name}", flush=True)
    shapes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] not in FIELDS or len(words) != FIELDS[words[0]]:
            raise ValueError(f"{path.name} line {number}: unparsed line {line!r}")
        if words[1] not in sky130.LAYERS:
            raise ValueError(f"{path.name} line {number}: unknown layer {words[1]}")
        number_of_layer, datatype = sky130.LAYERS[words[1]]
        if words[0] == "label":
            try:
                x, y = (round(float(word) * 1000) for word in words[3:])
            except ValueError:
                raise ValueError(f"{path.name} line {number}: {' '.join(words[3:])} are not numbers") from None
            shapes.append(((number_of_layer, sky130.LABEL_PURPOSE), [kdb.Text(words[2], kdb.Trans(x, y))]))
        else:
            shapes.append(((number_of_layer, datatype), rectangles(words, path, number)))
    if not shapes:
        raise ValueError(f"{path.name} draws nothing")

    # one flat cell of the description's shapes
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case)
    for layer, items in reversed(shapes) if reverse else shapes:
        for item in items:
            cell.shapes(layout.layer(*layer)).insert(item)
    target = folder / f"{case}.gds"
    layout.write(str(target))
    return target


def drop_layer(name):
    """An edit that erases every shape of one layer."""
    def edit(layout, top):
        top.shapes(layout.layer(*sky130.LAYERS[name])).clear()

    return edit


# Cases drawn from descriptions

@pytest.mark.parametrize("case", ["good_nfet", "good_pfet"])
def test_good_case_passes(case, tmp_path):
    result = rings.examine(drawn(case, tmp_path), case)
    assert result.failures == []
    assert result.summary == f"1 {case[5:]} gate in 1 closed contacted ring"


@pytest.mark.parametrize("case", [case for case in FAILING if not case.startswith("two_devices")])
def test_bad_ring_fails(case, tmp_path):
    assert rings.check_gds(drawn(case, tmp_path), case) == FAILING[case]


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
@pytest.mark.parametrize("case", ["two_devices_left_ringed", "two_devices_right_ringed"])
def test_one_of_two_devices_ringed_fails(case, reverse, tmp_path):
    result = rings.examine(drawn(case, tmp_path, reverse), case)
    assert result.failures == FAILING[case]
    assert result.summary == "1 of 2 gates without a closed contacted ring of their kind"


def test_no_devices_fails(tmp_path):
    failures = rings.check_gds(drawn("no_devices", tmp_path), "no_devices")
    assert failures == ["no_devices: no MOS device is drawn, since the top cell no_devices has no poly over diffusion"]


def test_garbled_description_fails(tmp_path):
    with pytest.raises(ValueError, match=r"^garbled\.txt line 4: 0\.8 -0\.3 one 1\.7 are not all numbers$"):
        drawn("garbled", tmp_path)
    assert not (tmp_path / "garbled.gds").exists()


# Files that cannot be read

def test_missing_file_fails(tmp_path):
    path = tmp_path / "gds" / "ncc_pair_demo.gds"
    assert rings.check_gds(path, "ncc_pair_demo") == [f"ncc_pair_demo: GDS file {path} does not exist"]


def test_text_file_fails(tmp_path):
    # Copy the text under a .gds name here, since the repository ignores *.gds files
    path = tmp_path / "ncc_pair_demo.gds"
    path.write_bytes((CASES / "not_gds.txt").read_bytes())
    assert rings.check_gds(path, "ncc_pair_demo") == [
        f"ncc_pair_demo: {path} is not a GDS file, since it does not begin with a GDS header record"]


@pytest.mark.parametrize("names", [(), ("one", "two")], ids=["no_top_cell", "two_top_cells"])
def test_top_cell_count_fails(names, tmp_path):
    path = with_top_cells(names, tmp_path / "tops.gds")
    failures = rings.check_gds(path, "tops")
    assert len(failures) == 1 and failures[0].startswith(f"tops: {path} has {len(names)} top cells"), failures


def test_wrong_top_cell_fails(tmp_path):
    path = drawn("good_nfet", tmp_path)
    assert rings.check_gds(path, "other") == ["other: the top cell of good_nfet.gds is good_nfet, where other is expected"]


# Edits of built cells

@pytest.mark.parametrize("cell", [NCC_PAIR, PMIRROR], ids=lambda cell: cell.name)
def test_built_cell_without_tap_fails(cell, tmp_path):
    path = written(cell, tmp_path)
    edit_gds(path, drop_layer("tap"))
    failures = rings.check_gds(path, cell.name)
    kind = "nfet" if cell is NCC_PAIR else "pfet"
    assert failures and all(failure.startswith(f"{cell.name}: the {kind} at (") and
                            failure.endswith(" has no tap ring around it") for failure in failures), failures
    assert any(" on gate net ga " in failure or " on gate net ref " in failure for failure in failures), failures


def test_built_cell_without_contacts_fails(tmp_path):
    path = written(NCC_PAIR, tmp_path)
    edit_gds(path, drop_layer("li"))
    failures = rings.check_gds(path, NCC_PAIR.name)
    assert failures and all(failure.endswith("has no contact on the bottom, top, left and right sides of its p tap ring")
                            for failure in failures), failures


def test_built_cell_without_gates_fails(tmp_path):
    path = written(NCC_PAIR, tmp_path)
    edit_gds(path, drop_layer("poly"))
    assert rings.check_gds(path, NCC_PAIR.name) == [
        "ncc_pair_demo: no MOS device is drawn, since the top cell ncc_pair_demo has no poly over diffusion"]


# Command line

def test_library_passes(tmp_path, capsys):
    print("building the library", flush=True)
    subprocess.run([sys.executable, "-m", "southtile.build", str(tmp_path)], cwd=ROOT, check=True)
    assert rings.main(["rings", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    checked = [cell for cell in CELLS if rings.has_mos(cell)]
    for cell in CELLS:
        if cell in checked:
            assert any(line.startswith(f"{cell.name}: ") and line.endswith(", pass") for line in lines), lines
        else:
            assert f"{cell.name}: no MOS device in its description" in lines
    assert "ncc_pair_demo: 10 nfet gates in 1 closed contacted ring, pass" in lines
    assert lines[-1] == f"rings pass, {len(checked)} cells checked, 0 failed"


def test_ring_cell_is_not_counted(tmp_path, capsys):
    ring = SimpleNamespace(name="ring_only", primitive=GuardRing("ptap", (0.0, 0.0, 1.0, 1.0)))
    NCC_PAIR.write(tmp_path)
    assert rings.main(["rings", str(tmp_path)], cells=(NCC_PAIR, ring)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "ring_only: no MOS device in its description" in lines
    assert lines[-1] == "rings pass, 1 cells checked, 0 failed"


def test_nothing_to_check_fails(tmp_path, capsys):
    ring = SimpleNamespace(name="ring_only", primitive=GuardRing("ptap", (0.0, 0.0, 1.0, 1.0)))
    assert rings.main(["rings", str(tmp_path)], cells=(ring,)) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "rings FAIL, no cell had a MOS device in its description"


def test_missing_files_fail(tmp_path, capsys):
    assert rings.main(["rings", str(tmp_path)]) == 1
    checked = sum(rings.has_mos(cell) for cell in CELLS)
    out = capsys.readouterr().out
    assert f"ncc_pair_demo: GDS file {tmp_path / 'gds' / 'ncc_pair_demo.gds'} does not exist" in out
    assert out.splitlines()[-1] == f"rings FAIL, {checked} cells checked, {checked} failed"


def test_crash_fails(tmp_path, capsys, monkeypatch):
    def crash(layers):
        raise RuntimeError("loops unavailable")

    NCC_PAIR.write(tmp_path)
    monkeypatch.setattr(rings, "loops_of", crash)
    assert rings.main(["rings", str(tmp_path)], cells=(NCC_PAIR,)) == 1
    out = capsys.readouterr().out
    assert "ncc_pair_demo: not checked, FAIL" in out
    assert "the check crashed with RuntimeError: loops unavailable" in out


def test_command_line_usage():
    result = subprocess.run([sys.executable, "-m", "southtile.checks.rings"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage" in result.stderr


# The planted fault

def test_fault_is_caught_in_a_copy(tmp_path):
    """The fault's patch, applied to a copy of the package, drops the ring of the OTA's input pair alone.

    The copy runs from its own folder, whose southtile comes first on sys.path,
    ahead of the editable install that points at the unpatched sources.
    """
    assert shutil.which("patch"), "the patch command is not on PATH"
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "southtile", copy / "southtile", ignore=shutil.ignore_patterns("__pycache__"))
    print(f"patching a copy in {copy}", flush=True)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=copy, check=True)

    # build and check the copy
    subprocess.run([sys.executable, "-m", "southtile.build", "build"], cwd=copy, check=True, capture_output=True)
    result = subprocess.run([sys.executable, "-m", "southtile.checks.rings", "build"], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    failed = [line.split(":")[0] for line in result.stdout.splitlines() if line.endswith(", FAIL")]
    assert failed == ["ota"], result.stdout
    assert "ota: the nfet at (" in result.stdout
    assert "on gate net inp has no tap ring around it" in result.stdout
    assert "on gate net inn has no tap ring around it" in result.stdout


def test_a_composed_cell_is_checked_by_its_instances():
    assert rings.has_mos(Ota())
    assert not checkable(Ota())


def test_a_composed_cell_without_devices_is_not_counted():
    capacitors = SimpleNamespace(name="capacitors_only", instances=lambda: (
        SimpleNamespace(primitive=MimArray(2.0, 2.0, groups=(1, 1))),))
    assert not rings.has_mos(capacitors)
