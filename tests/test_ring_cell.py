"""Lone guard ring cells, in place of LVS"""

import klayout.db as kdb
import pytest

from gds_edits import contact_stack
from southtile.cells.gallery import GALLERY
from southtile.cells.compose import RingCell
from southtile.checks.patterns import flat_region
from southtile.tech import sky130

RINGS = [cell for cell in GALLERY if isinstance(cell, RingCell)]


def ring_failures(path, net, kind):
    """Failures of a lone ring: closed tap, contacts on every side, one labelled net."""
    layout = kdb.Layout()
    layout.read(str(path))
    (top,) = layout.top_cells()
    failures = []

    # closed tap ring
    tap = flat_region(layout, top, "tap").merged()
    holes = [polygon.holes() for polygon in tap.each()]
    if holes != [1]:
        failures.append(f"the tap is {len(holes)} pieces with {sum(holes)} holes, where a closed ring is one with one")

    # contacts on every side
    box = tap.bbox()
    hole = kdb.Region(box) - tap
    licon = flat_region(layout, top, "licon") & tap
    inner = hole.bbox()
    sides = {"bottom": kdb.Box(box.left, box.bottom, box.right, inner.bottom),
             "top": kdb.Box(box.left, inner.top, box.right, box.top),
             "left": kdb.Box(box.left, inner.bottom, inner.left, inner.top),
             "right": kdb.Box(inner.right, inner.bottom, box.right, inner.top)}
    for side, strip in sides.items():
        if (licon & kdb.Region(strip)).is_empty():
            failures.append(f"the {side} side of the ring has no contact")

    # one net from tap to labelled met1
    extractor, layers = contact_stack(layout, top, "tap", tap)
    nets = list(extractor.netlist().top_circuit().each_net())
    if len(nets) != 1:
        failures.append(f"the ring makes {len(nets)} nets, where it is one")
    labels = [text for text in region_texts(layout, top) if text.string == net]
    if not labels:
        failures.append(f"no label {net} on met1")
    elif extractor.probe_net(layers["met1"], labels[0].position()) is None:
        failures.append(f"the label {net} lies on no met1 of the ring")

    # well under an n tap ring
    if kind == "ntap" and not (kdb.Region(box) - flat_region(layout, top, "nwell")).is_empty():
        failures.append("the nwell does not cover the n tap ring")
    return failures


def region_texts(layout, top):
    number = sky130.LAYERS["met1"][0]
    index = layout.find_layer(number, sky130.PIN_PURPOSE)
    return [] if index is None else list(kdb.Texts(top.begin_shapes_rec(index)).each())


def edited(cell, folder, layer, cut):
    """Write a cell and remove a box of one layer from its GDS."""
    cell.write(folder)
    path = folder / "gds" / f"{cell.name}.gds"
    layout = kdb.Layout()
    layout.read(str(path))
    (top,) = layout.top_cells()
    index = layout.find_layer(*sky130.LAYERS[layer])
    shapes = kdb.Region(top.shapes(index)) - kdb.Region(cut)
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("cell", RINGS, ids=lambda cell: cell.name)
def test_ring_cell_is_one_closed_net(cell, tmp_path):
    cell.write(tmp_path)
    print(f"tracing {cell.name}")
    assert ring_failures(tmp_path / "gds" / f"{cell.name}.gds", cell.net, cell.ring.kind) == []


@pytest.mark.parametrize("cell", RINGS, ids=lambda cell: cell.name)
def test_ring_with_a_gap_fails(cell, tmp_path):
    path = edited(cell, tmp_path, "tap", kdb.Box(500, -10000, 600, 600))
    failures = ring_failures(path, cell.net, cell.ring.kind)
    assert any("closed ring" in failure for failure in failures), failures


@pytest.mark.parametrize("cell", RINGS, ids=lambda cell: cell.name)
def test_ring_without_contacts_fails(cell, tmp_path):
    path = edited(cell, tmp_path, "licon", kdb.Box(-10000, -10000, 10000, 10000))
    failures = ring_failures(path, cell.net, cell.ring.kind)
    assert len([failure for failure in failures if "has no contact" in failure]) == 4, failures


def test_ring_with_another_label_fails(tmp_path):
    cell = RINGS[0]
    cell.write(tmp_path)
    failures = ring_failures(tmp_path / "gds" / f"{cell.name}.gds", "nokit_net", cell.ring.kind)
    assert failures == ["no label nokit_net on met1"]
