"""Bands beside a routing channel"""

import pytest

from southtile.cells import ota
from southtile.cells.floorplan import PITCH, SIDE, VIA, WIDTH, Block, drop_x, place
from southtile.cells.ota import Ota
from southtile.primitives.layout import Box, Drawing


def block(name, x0, x1, sides=(), drops=()):
    """A block of one met1 rectangle 4 um tall, with tracks and landings on it."""
    drawing = Drawing()
    drawing.rect("met1", x0, 0, x1, 4000)
    return Block(name, drawing, sides=list(sides), drops=list(drops))


def landing(x0, x1, y0=0):
    return Box(x0, y0, x1, y0 + 1000)


def vias(drawing):
    return [box for layer, box in drawing.shapes if layer == "via"]


def verticals(drawing):
    """The met1 verticals of the channel, by x, as (net, box)."""
    named = sorted(drawing.pins + drawing.labels, key=lambda item: item[2].x0)
    return [(net, box) for net, layer, box in named if layer == "met1"]


# place

def test_each_track_runs_to_its_vertical():
    sides = [("a", Box(0, 1000, 5000, 1000 + WIDTH)), ("b", Box(0, 2000, 5000, 2000 + WIDTH))]
    drawing = place([[block("one", 0, 5000, sides=sides)]], ("a", "b"), ("a",))
    found = verticals(drawing)
    print(found)
    assert [net for net, _ in found] == ["a", "b"]
    assert found[1][1].x0 - found[0][1].x0 == PITCH
    assert len(vias(drawing)) == 2
    assert [net for net, _, _ in drawing.pins] == ["a"]
    assert [net for net, _, _ in drawing.labels] == ["b"]


def test_a_net_named_twice_joins_both_verticals():
    sides = [("s", Box(0, 1000, 5000, 1000 + WIDTH)), ("a", Box(0, 2000, 5000, 2000 + WIDTH))]
    drawing = place([[block("one", 0, 5000, sides=sides)]], ("s", "a", "s"), ())
    assert [net for net, _ in verticals(drawing)] == ["s", "a", "s"]

    # the s track crosses the a vertical and lands on both s verticals
    assert len(vias(drawing)) == 3


@pytest.mark.parametrize("order", ["left first", "right first"])
def test_the_rightmost_drop_takes_the_highest_level(order):
    left = ("left", 1000, landing(700, 1300))
    right = ("right", 3000, landing(2700, 3300))
    drops = [left, right] if order == "left first" else [right, left]
    drawing = place([[block("one", 0, 4000, drops=drops)]], ("left", "right"), ())

    # each level is a met2 run that starts at its drop
    runs = {box.x0 + WIDTH // 2: box for layer, box in drawing.shapes if layer == "met2" and box.height == WIDTH}
    low, high = sorted(runs)
    print(runs)
    assert runs[high].y0 - runs[low].y0 == PITCH


def test_drops_of_two_blocks_share_the_levels():
    first = block("first", 0, 2000, drops=[("a", 1000, landing(700, 1300))])
    second = block("second", 0, 2000, drops=[("b", 1000, landing(700, 1300))])
    drawing = place([[first, second]], ("a", "b"), ())
    runs = sorted(box.y0 for layer, box in drawing.shapes if layer == "met2" and box.height == WIDTH)
    assert len(runs) == 2 and runs[1] - runs[0] == PITCH


def test_a_net_with_no_vertical_fails():
    sides = [("a", Box(0, 1000, 5000, 1000 + WIDTH))]
    with pytest.raises(ValueError, match="net a leaves a block but has no vertical"):
        place([[block("one", 0, 5000, sides=sides)]], ("b",), ())


def test_a_vertical_that_meets_no_block_fails():
    sides = [("a", Box(0, 1000, 5000, 1000 + WIDTH))]
    with pytest.raises(ValueError, match="vertical b meets no block"):
        place([[block("one", 0, 5000, sides=sides)]], ("a", "b"), ())


def test_a_port_with_no_vertical_fails():
    sides = [("a", Box(0, 1000, 5000, 1000 + WIDTH))]
    with pytest.raises(ValueError, match="ports c have no vertical"):
        place([[block("one", 0, 5000, sides=sides)]], ("a",), ("a", "c"))


def test_a_block_with_tracks_stands_alone_in_its_band():
    sides = [("a", Box(0, 1000, 5000, 1000 + WIDTH))]
    other = block("other", 0, 2000, drops=[("a", 1000, landing(700, 1300))])
    with pytest.raises(ValueError, match="stands alone in its band"):
        place([[block("one", 0, 5000, sides=sides), other]], ("a",), ())


# drop places

def test_a_drop_takes_the_centre_of_a_free_landing():
    assert drop_x(landing(0, 1410), []) == 705


def test_a_drop_moves_to_an_end_when_the_centre_is_taken():
    taken = [705]
    x = drop_x(landing(0, 1410), taken)
    print(x)
    assert x == VIA // 2 + SIDE
    assert taken == [705, x]


def test_a_landing_one_track_wide_takes_a_drop():
    assert drop_x(landing(0, WIDTH), []) == WIDTH // 2


def test_a_landing_narrower_than_a_track_fails():
    with pytest.raises(ValueError, match="no free place for a drop"):
        drop_x(landing(0, WIDTH - 10), [])


def test_a_full_landing_fails():
    with pytest.raises(ValueError, match="no free place for a drop"):
        drop_x(landing(0, 1410), [130, 705, 1280])


# the OTA

def test_every_instance_is_placed_once():
    labels = [label for band in ota.BANDS for label in band]
    assert sorted(labels) == sorted(instance.label for instance in Ota().instances())


def test_bands_that_leave_out_an_instance_fail(monkeypatch):
    monkeypatch.setattr(ota, "BANDS", ota.BANDS[:-1])
    with pytest.raises(ValueError, match="the bands of ota place"):
        Ota().layout()


@pytest.mark.parametrize("pair", [("inp", "inn"), ("outp", "outn"), ("first_p", "first_n"), ("miller_p", "miller_n")])
def test_each_net_of_a_pair_runs_between_shields(pair):
    index = ota.CHANNEL.index(pair[0])
    assert ota.CHANNEL[index - 1:index + 4] == ("vss", pair[0], "vss", pair[1], "vss")


def test_every_port_is_pinned_on_metal():
    drawing = Ota().layout()
    pinned = {net for net, layer, _ in drawing.pins}
    assert pinned == set(Ota().ports)
    assert {layer for _, layer, _ in drawing.pins} == {"met1"}
    assert {net for net, _, _ in drawing.labels} == set(ota.CHANNEL) - set(Ota().ports)
