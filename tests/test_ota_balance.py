"""OTA balance bench"""

import re

import pytest
from bench_decks import ROOT, run_on
from signoff_runs import figures

from southtile.bench.wiring_estimate import drawn_wires, estimate


def failed(output):
    return re.search(r"^\s*Error", output, re.M | re.I) is not None


# stand-ins

def test_equal_pairs_read_no_mismatch(tmp_path):
    output, found = run_on("ota_balance.sp", "balance_even.spice", tmp_path)
    assert not failed(output), output[-2000:]
    print({name: round(value, 3) for name, value in found.items()})

    # the held partner adds the 10 fF coupling to each input
    assert found["c_inp"] == pytest.approx(110, rel=1e-3)
    assert found["c_first_p"] == pytest.approx(500, rel=1e-3)
    assert found["c_outn"] == pytest.approx(300, rel=1e-3)
    for name in ("input_mismatch", "first_mismatch", "output_mismatch"):
        assert found[name] == pytest.approx(0, abs=1e-3)


def test_unequal_pairs_read_their_mismatch_with_its_sign(tmp_path):
    output, found = run_on("ota_balance.sp", "balance_uneven.spice", tmp_path)
    assert not failed(output), output[-2000:]
    print({name: round(value, 3) for name, value in found.items()})

    # inp 113.41 over inn 110 fF, just past 3 %
    assert found["input_mismatch"] == pytest.approx(3.1, abs=0.01)

    # first_p 500 fF and 5 fF to the held outp, under first_n 515 fF
    assert found["first_mismatch"] == pytest.approx(100 * (505 / 515 - 1), abs=0.01)

    # outp sees the 5 fF to the held first_p, and outn nothing of the kind
    assert found["output_mismatch"] == pytest.approx(100 * (305 / 300 - 1), abs=0.01)


def test_a_netlist_without_the_copy_fails(tmp_path):
    output, _ = run_on("ota_balance.sp", "quiet.spice", tmp_path)
    print(output[-600:])
    assert failed(output)


# the drawn wiring of the input pair against the bench at tt

@pytest.fixture(scope="module")
def wiring():
    extracted = figures("ota_balance", "tt")
    schematic = figures("ota_balance", "tt", schematic=True)
    gds = ROOT / "build" / "gds" / "ota.gds"
    assert gds.exists(), "build/gds/ota.gds is missing, so make views has not run"
    hand = {net: estimate(found) for net, found in drawn_wires(gds, ("inp", "inn")).items()}
    return extracted, schematic, hand


@pytest.mark.parametrize("net", ["inp", "inn"])
def test_wiring_of_each_input_matches_the_hand_estimate(wiring, net):
    extracted, schematic, hand = wiring
    bench = extracted[f"c_{net}"] - schematic[f"c_{net}"]
    print(f"{net}: wiring {bench:.2f} fF from the bench, {hand[net]:.2f} fF from the drawn wires")

    # The estimate leaves out crossings of other layers, so it reads a little low
    assert 0.7 <= hand[net] / bench <= 1.3


def test_a_symmetric_schematic_reads_no_mismatch(wiring):
    _, schematic, _ = wiring
    for name in ("input_mismatch", "first_mismatch", "output_mismatch"):
        assert schematic[name] == pytest.approx(0, abs=1e-6)
