"""Hand estimate of wiring capacitance"""

from pathlib import Path

import klayout.db as kdb
import pytest

from southtile.bench import wiring_estimate
from southtile.bench.wiring_estimate import drawn_wires, estimate, nearest_facing
from southtile.checks.patterns import UnreadableLayout
from southtile.primitives.layout import Drawing, write_gds

CASES = Path(__file__).resolve().parent / "cases"


def wires(tmp_path, boxes):
    """A GDS of met1 wires, each (net, x0, y0, x1, y1) in nm and labelled with its net."""
    drawing = Drawing()
    for net, *box in boxes:
        shape = drawing.rect("met1", *box)
        if net:
            drawing.label(net, "met1", shape)
    path = tmp_path / "wires.gds"
    write_gds(drawing, "wires", path)
    return path


def test_two_parallel_wires_match_the_hand_figure(tmp_path):
    path = wires(tmp_path, [("a", 0, 0, 10000, 260), ("b", 0, 680, 10000, 940)])
    found = drawn_wires(path, ("a", "b"))
    print(found["a"])

    # 2.6 um² at 25.78 aF, 10.52 um of free edge at 40.57 aF and 10 um facing b at 0.42 um
    hand = (2.6 * 25.78 + 10.52 * 40.57 + 10 * 44 / (0.42 + 0.25)) / 1000
    assert estimate(found["a"]) == pytest.approx(hand, rel=1e-6)
    assert estimate(found["b"]) == pytest.approx(hand, rel=1e-6)


def test_a_wire_alone_has_only_free_edge(tmp_path):
    path = wires(tmp_path, [("a", 0, 0, 10000, 260), ("b", 0, 5000, 10000, 5260)])
    assert estimate(drawn_wires(path, ("a",))["a"]) == pytest.approx((2.6 * 25.78 + 20.52 * 40.57) / 1000, rel=1e-6)


@pytest.mark.parametrize("near", ["b", "c"])
def test_an_edge_counts_only_its_nearest_neighbour(tmp_path, near):
    far = "c" if near == "b" else "b"
    path = wires(tmp_path, [("a", 0, 0, 10000, 260), (near, 0, 560, 10000, 700), (far, 0, 840, 10000, 1100)])
    a = {wire.layer: wire for wire in drawn_wires(path, ("a",))["a"]}
    print(a["met1"])
    assert a["met1"].facing == pytest.approx(10 * 44 / (0.30 + 0.25), rel=1e-6)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_nearest_facing_takes_the_nearest_pair_in_either_order(order):
    edge = kdb.Edge(0, 0, 1000, 0)
    near = kdb.EdgePair(edge, kdb.Edge(1000, 300, 0, 300))
    far = kdb.EdgePair(edge, kdb.Edge(1000, 600, 0, 600))
    pairs = kdb.EdgePairs()
    for pair in ([near, far] if order == "near first" else [far, near]):
        pairs.insert(pair)
    assert nearest_facing(pairs) == [(1000, 300)]


def test_a_partly_hidden_edge_counts_its_open_part_at_the_far_neighbour():
    edge = kdb.Edge(0, 0, 1000, 0)
    pairs = kdb.EdgePairs()
    pairs.insert(kdb.EdgePair(kdb.Edge(0, 0, 400, 0), kdb.Edge(400, 300, 0, 300)))
    pairs.insert(kdb.EdgePair(edge, kdb.Edge(1000, 600, 0, 600)))
    assert sorted(nearest_facing(pairs)) == [(400, 300), (600, 600)]


def test_a_slanted_edge_fails():
    pairs = kdb.EdgePairs()
    pairs.insert(kdb.EdgePair(kdb.Edge(0, 0, 1000, 100), kdb.Edge(1000, 400, 0, 300)))
    with pytest.raises(ValueError, match="neither horizontal nor vertical"):
        nearest_facing(pairs)


def test_a_missing_label_fails(tmp_path):
    path = wires(tmp_path, [("a", 0, 0, 10000, 260)])
    with pytest.raises(ValueError, match="carries the label b"):
        drawn_wires(path, ("a", "b"))


def test_a_label_on_two_nets_fails(tmp_path):
    path = wires(tmp_path, [("a", 0, 0, 10000, 260), ("a", 0, 5000, 10000, 5260)])
    with pytest.raises(ValueError, match="more than one net"):
        drawn_wires(path, ("a",))


def test_a_file_that_is_no_gds_fails():
    with pytest.raises(UnreadableLayout):
        drawn_wires(CASES / "not_gds.txt", ("a",))


def test_command_line(tmp_path, capsys):
    path = wires(tmp_path, [("a", 0, 0, 10000, 260)])
    assert wiring_estimate.main(["wiring_estimate", str(path), "a"]) == 0
    assert capsys.readouterr().out.startswith("a: 0.90 fF")
    assert wiring_estimate.main(["wiring_estimate", str(path), "b"]) == 1
    assert wiring_estimate.main(["wiring_estimate", str(path)]) == 2
