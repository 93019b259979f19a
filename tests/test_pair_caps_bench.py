"""Pair capacitance bench against extracted wiring"""

import pytest
from signoff_runs import extracted_wiring, figures


@pytest.fixture(scope="module")
def tt():
    extracted = figures("pair_caps", "tt")
    schematic = figures("pair_caps", "tt", schematic=True)
    wiring = extracted_wiring("ncc_pair_demo")
    return extracted, schematic, wiring


@pytest.mark.parametrize("net", ["ga", "gb"])
def test_extracted_less_schematic_is_the_wiring(tt, net):
    extracted, schematic, wiring = tt
    added = extracted[f"c_{net}"] - schematic[f"c_{net}"]
    print(f"{net}: bench adds {added:.3f} fF, extracted wiring {wiring[net]:.3f} fF")
    assert abs(added / wiring[net] - 1) < 0.05


def test_mismatch_sense(tt):
    extracted, _, _ = tt
    expected = 100 * (extracted["c_ga"] / extracted["c_gb"] - 1)
    assert extracted["gate_mismatch"] == pytest.approx(expected, abs=0.01)
    expected = 100 * (extracted["c_da"] / extracted["c_db"] - 1)
    assert extracted["drain_mismatch"] == pytest.approx(expected, abs=0.01)


def test_schematic_devices_are_equal(tt):
    _, schematic, _ = tt
    assert schematic["c_ga"] == pytest.approx(schematic["c_gb"], rel=1e-6)
    assert schematic["c_da"] == pytest.approx(schematic["c_db"], rel=1e-6)


PAIRS = [
    pytest.param("ncc_pair_demo", "g", marks=pytest.mark.xfail(
        strict=True, reason="ABBA with two units a side puts device A at both ends of the row, and ga has 5.3 % "
                            "more wiring than gb at tt, where ABBA BAAB and interdigitated pairs keep within 0.5 %")),
    ("ncc_pair_demo", "d"),
    pytest.param("gallery_pair_cc_smallest", "g", marks=pytest.mark.xfail(
        strict=True, reason="ABBA with two units a side, as above, 7.2 % at tt")),
    ("gallery_pair_cc_smallest", "d"),
    ("gallery_pair_cc_16", "g"), ("gallery_pair_cc_16", "d"),
    ("gallery_pair_id_odd_length", "g"), ("gallery_pair_id_odd_length", "d"),
    ("gallery_pair_id_16", "g"), ("gallery_pair_id_16", "d"),
]


@pytest.mark.parametrize("cell, kind", PAIRS)
def test_extracted_wiring_within_three_percent(cell, kind):
    wiring = extracted_wiring(cell)
    first, second = wiring[f"{kind}a"], wiring[f"{kind}b"]
    print(f"{cell}: {kind}a {first:.3f} fF, {kind}b {second:.3f} fF")
    assert abs(first / second - 1) <= 0.03
