"""Loop-break copies of a cell"""

import subprocess
import sys
from pathlib import Path

import pytest

from southtile.bench.probe import (OTA_BREAKS, OTA_NODES, Break, NetlistError, broken, deck_parts, flatten, main,
                                   parse, probe_copy, run_deck)
from southtile.cells.ota import Ota

CASES = Path(__file__).parent / "cases" / "probe"
ROOT = Path(__file__).resolve().parents[1]


def leaves_of(name, top="amp"):
    return flatten(parse((CASES / name).read_text()), top)


# flattening

def test_flatten_names_inner_nets_by_path():
    ports, leaves = leaves_of("two_level.spice")
    print([leaf.name for leaf in leaves])
    assert ports == ("vdd", "vss", "inp", "inn", "outp", "outn")
    by_name = {leaf.name: leaf for leaf in leaves}
    assert by_name["X0_XM0"].nodes == ("outn", "inp", "tail", "vss")
    assert by_name["X1_XM1"].nodes == ("outp", "bias", "vdd", "vdd")
    assert by_name["Rbias"].nodes == ("bias", "0")
    assert by_name["XR0"].rest == ("sky130_fd_pr__res_xhigh_po_1p41", "l=1.66")


def test_flatten_joins_continued_lines():
    _, leaves = leaves_of("two_level.spice")
    second = next(leaf for leaf in leaves if leaf.name == "X0_XM1")
    assert second.rest == ("sky130_fd_pr__nfet_01v8_lvt", "w=1", "l=0.5")


def test_flatten_keeps_a_flat_extracted_cell():
    ports, leaves = leaves_of("extracted_style.spice")
    assert len(leaves) == 7
    assert next(leaf for leaf in leaves if leaf.name == "Rsubstrate").nodes == ("untied_substrate", "0")


@pytest.mark.parametrize("name, words", [
    ("continuation_first.spice", "continuation line opens"),
    ("no_ends.spice", "has no .ends"),
    ("stray_ends.spice", "closes no subcircuit"),
    ("source_in_cell.spice", "not one a cell holds"),
    ("short_instance.spice", "unparsed instance"),
    ("wrong_count.spice", "gives 2 nodes to pair, which has 3 ports"),
    ("nested_open.spice", "opens inside"),
    ("loop.spice", "more than 20 deep"),
])
def test_garbled_netlists_fail(name, words):
    with pytest.raises(NetlistError, match=words):
        leaves_of(name)


def test_a_missing_top_fails():
    with pytest.raises(NetlistError, match="no subcircuit nokit_amp"):
        leaves_of("two_level.spice", "nokit_amp")


# breaks

def test_gate_break_moves_only_its_polarity():
    _, leaves = leaves_of("two_level.spice")
    moved = broken(leaves, [Break("bias", "gate", "p")])
    gates = [leaf.nodes[1] for leaf in moved if leaf.name.startswith("X1_")]
    assert gates == ["bias__gate", "bias__gate"]
    assert all(leaf.nodes[1] != "bias__gate" for leaf in moved if leaf.name.startswith("X0_"))
    assert next(leaf for leaf in moved if leaf.name == "Rbias").nodes == ("bias", "0")


def test_drain_break_moves_drains_of_both_polarities_in_either_order():
    _, leaves = flatten(parse((CASES / "drains.spice").read_text()), "stage")
    moved = broken(leaves, [Break("outp", "drain", "np")])
    assert sorted(leaf.name for leaf in moved if "outp__drain" in leaf.nodes) == ["XM0", "XM1", "XM2", "XM3"]
    assert [leaf.nodes for leaf in moved if leaf.name == "XM1"] == [("vdd", "inp", "outp__drain", "vdd")]


def test_drain_break_leaves_a_device_whose_source_is_off_its_body():
    _, leaves = flatten(parse((CASES / "drains.spice").read_text()), "stage")
    moved = broken(leaves, [Break("outp", "drain", "n")])
    assert [leaf.nodes for leaf in moved if leaf.name == "XM4"] == [("outp", "inp", "tail", "vss")]


@pytest.mark.parametrize("item", [Break("bias", "gate", "n"), Break("tail", "gate", "np"),
                                  Break("nokit_net", "drain", "p")])
def test_a_break_that_moves_nothing_fails(item):
    _, leaves = leaves_of("two_level.spice")
    with pytest.raises(NetlistError, match=f"no {item.polarity}fet {item.terminal} lies on net {item.net}"):
        broken(leaves, [item])


@pytest.mark.parametrize("terminal, polarity", [("source", "n"), ("gate", "x"), ("gate", "")])
def test_a_garbled_break_fails(terminal, polarity):
    with pytest.raises(NetlistError):
        Break("bias", terminal, polarity)


def test_probe_copy_brings_out_each_net_once():
    text = probe_copy((CASES / "two_level.spice").read_text(), "amp",
                      [Break("bias", "gate", "p"), Break("outp", "drain", "p"), Break("outn", "drain", "p")], "probe")
    header = text.splitlines()[0].split()
    print(" ".join(header))
    assert header[2:] == ["vdd", "vss", "inp", "inn", "outp", "outn", "bias", "bias__gate", "outp__drain",
                          "outn__drain"]


def test_probe_copy_brings_out_inner_nets_after_the_breaks():
    text = probe_copy((CASES / "two_level.spice").read_text(), "amp", [Break("bias", "gate", "p")], "probe",
                      exposed=("tail",))
    header = text.splitlines()[0].split()
    assert header[-3:] == ["bias", "bias__gate", "tail"]


@pytest.mark.parametrize("exposed, message", [(("inp",), "brought out twice"), (("bias",), "brought out twice"),
                                              (("nothing",), "no element of amp lies on net nothing")])
def test_probe_copy_refuses_a_net_it_cannot_bring_out(exposed, message):
    with pytest.raises(NetlistError, match=message):
        probe_copy((CASES / "two_level.spice").read_text(), "amp", [Break("bias", "gate", "p")], "probe",
                   exposed=exposed)


# the OTA

def test_ota_nodes_bring_out_the_inner_nets_of_the_balance_bench():
    header = probe_copy(Ota().spice(), "ota", (), "ota_nodes", OTA_NODES).splitlines()[0].split()
    assert header[1:] == ["ota_nodes", "vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias", "first_p",
                          "first_n", "first_cm", "sense"]


def test_ota_probe_moves_the_intended_terminals():
    lines = probe_copy(Ota().spice(), "ota", OTA_BREAKS, "ota_probe").splitlines()

    # 8 sense fingers of the CMFB pair, 4 load fingers a side, 12 second-stage fingers a side
    counts = {name: sum(name in line.split()[1:5] for line in lines[1:]) for name in
              ("sense__gate", "first_cm__gate", "outp__drain", "outn__drain")}
    print(counts)
    assert counts == {"sense__gate": 8, "first_cm__gate": 8, "outp__drain": 12, "outn__drain": 12}


def test_ota_probe_keeps_every_device():
    text = Ota().spice()
    expected = sum(sum(1 for line in instance.primitive.spice().splitlines() if not line.startswith("."))
                   for instance in Ota().instances())
    copy = probe_copy(text, "ota", OTA_BREAKS, "ota_probe").splitlines()[1:-1]
    print(f"{len(copy)} devices in the copy, {expected} in the instances' primitives")
    assert len(copy) == expected


# command line

def test_run_deck_needs_the_signoff_environment():
    with pytest.raises(NetlistError, match="SIGNOFF_HEADER is not set"):
        run_deck(ROOT / "benches" / "ota_ac_s3_damped.sp", environment={})


def test_main_usage():
    assert main(["probe"]) == 2


def test_main_fails_outside_signoff():
    result = subprocess.run([sys.executable, "-m", "southtile.bench.probe", "benches/ota_ac_s3_damped.sp"], cwd=ROOT,
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    print(result.stderr)
    assert result.returncode == 1
    assert "is not set" in result.stderr


# deck text

def test_deck_parts_put_the_root_into_includes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/benches/ota_network.inc\n.end\n")
    title, body = deck_parts(deck, "/project")
    assert title == "* title"
    assert ".include /project/benches/ota_network.inc" in body
    assert "$ROOT" not in body


def test_deck_parts_of_the_position_benches_name_the_shared_network():
    for position in ("s1", "s2_damped", "s2_lossless", "s3_damped", "s3_lossless"):
        title, body = deck_parts(ROOT / "benches" / f"ota_ac_{position}.sp", ROOT)
        print(f"{position}: {title}")
        assert f".include {ROOT}/benches/ota_network.inc" in body
        assert ".param cload" in body


def test_deck_parts_of_a_missing_deck_fail(tmp_path):
    with pytest.raises(OSError):
        deck_parts(tmp_path / "missing.sp", tmp_path)
