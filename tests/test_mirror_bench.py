"""Mirror bench against hand calculation"""

from signoff_runs import figures

from southtile.cells.demo import PMIRROR


def hand_ratio(mirror):
    """Output over reference current from the summed W/L of each device."""
    unit = mirror.w / mirror.l
    reference = mirror.ratios[0] * 2 * unit
    output = mirror.ratios[1] * 2 * unit
    return output / reference


def bench_ratio(corner):
    """Run the mirror bench on the extracted netlist and read its ratio."""
    return figures("mirror", corner)["ratio"]


def test_hand_ratio_is_two():
    assert hand_ratio(PMIRROR.primitive) == 2.0


def test_bench_ratio_matches_hand_calculation_at_tt():
    measured = bench_ratio("tt")
    expected = hand_ratio(PMIRROR.primitive)
    assert abs(measured / expected - 1) < 0.02, f"bench {measured} against hand {expected}"
