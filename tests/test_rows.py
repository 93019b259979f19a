"""Row tracks and mirror pairs"""

import pytest

from southtile.primitives.mos import CurrentMirror
from southtile.primitives.row import track_order

NFET = "nfet_01v8_lvt"


def neighbours(order, net):
    """The nets on both sides of each track of a net, the row side first."""
    found = []
    for index, name in enumerate(order):
        if name == net:
            found.append((order[index - 1] if index else None, order[index + 1] if index + 1 < len(order) else None))
    return found


# track order

def test_each_net_of_a_pair_sits_between_two_shields():
    order, paired = track_order(["b", "da", "db"], [("da", "db")], "b")
    assert order == ["b", "da", "b", "db", "b"]
    assert paired


def test_unpaired_nets_get_a_shield_of_their_own_before_the_pair():
    order, _ = track_order(["b", "s", "da", "db"], [("da", "db")], "b")
    print(order)
    assert order == ["b", "s", "b", "da", "b", "db", "b"]
    assert neighbours(order, "da") == neighbours(order, "db") == [("b", "b")]


def test_two_pairs_each_sit_between_shields():
    order, _ = track_order(["b", "a1", "b1", "a2", "b2"], [("a1", "b1"), ("a2", "b2")], "b")
    assert order == ["b", "a1", "b", "b1", "b", "a2", "b", "b2", "b"]


def test_a_side_with_no_pair_keeps_its_order():
    assert track_order(["g", "b", "h"], [("x", "y")], "b") == (["g", "b", "h"], False)


# mirror pairs

def test_equal_outputs_are_paired():
    assert CurrentMirror(NFET, w=1.0, l=0.5, ratios=(1, 17, 17)).pairs() == (("out1", "out2"),)


@pytest.mark.parametrize("ratios", [(1, 2, 4), (1, 4, 2), (2, 5)])
def test_unequal_outputs_are_not_paired(ratios):
    assert CurrentMirror(NFET, w=1.0, l=0.5, ratios=ratios).pairs() == ()


def test_the_reference_is_never_paired():
    assert CurrentMirror(NFET, w=1.0, l=1.0, ratios=(2, 2)).pairs() == ()


@pytest.mark.parametrize("ratios, pairs", [((1, 3, 5, 3), (("out1", "out3"),)),
                                           ((1, 5, 3, 5, 3), (("out1", "out3"), ("out2", "out4"))),
                                           ((1, 2, 2, 2), (("out1", "out2"),))])
def test_outputs_pair_in_order_of_appearance(ratios, pairs):
    assert CurrentMirror(NFET, w=1.0, l=0.5, ratios=ratios).pairs() == pairs
