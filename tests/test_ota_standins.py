"""OTA benches on stand-in cells"""

import re

import pytest
from bench_decks import run_on

from southtile.design.elements import TOP_LOAD, SummingLoad


def failed(output):
    return re.search(r"^\s*Error", output, re.M | re.I) is not None


# common-mode step

def test_cm_step_passes_a_quiet_ota(tmp_path):
    output, figures = run_on("ota_cm_step.sp", "quiet.spice", tmp_path)
    assert not failed(output), output[-2000:]
    print(f"ripple {figures['ripple']:.4f} mV")
    assert figures["ripple"] < 0.01


def test_cm_step_catches_a_ringing_ota(tmp_path):
    output, figures = run_on("ota_cm_step.sp", "ringing.spice", tmp_path)
    assert not failed(output), output[-2000:]
    print(f"ripple {figures['ripple']:.1f} mV against 200 mV peak to peak")

    # 100 mV peak at 5 MHz, 10 periods in the window
    assert figures["ripple"] == pytest.approx(200, rel=0.02)


# start-up

STARTUP = ["ota_startup_s3.sp", "ota_startup_s1.sp", "ota_startup_held.sp"]


@pytest.mark.parametrize("deck", STARTUP)
def test_startup_passes_a_live_ota(tmp_path, deck):
    output, figures = run_on(deck, "quiet.spice", tmp_path)
    assert not failed(output), output[-2000:]
    print(f"cm_error {figures['cm_error']:.3f} mV, settle {figures['settle']:.3f} us")
    assert figures["cm_error"] < 1
    assert figures["diff_error"] < 1
    assert figures["settle"] <= 1.0


@pytest.mark.parametrize("deck", STARTUP)
def test_startup_catches_a_dead_ota(tmp_path, deck):
    output, figures = run_on(deck, "dead.spice", tmp_path)
    assert not failed(output), output[-2000:]
    print(f"cm_error {figures['cm_error']:.1f} mV")

    # outputs at 0 V against vcm at 0.9 V
    assert figures["cm_error"] == pytest.approx(900, rel=0.01)


def test_startup_counts_settling_from_the_end_of_a_slow_ramp(tmp_path):
    output, figures = run_on("ota_startup_s3.sp", "quiet.spice", tmp_path, params=(("ramp", "1e-5"),))
    assert not failed(output), output[-2000:]

    # outputs that follow vcm settle during the ramp, which counts as 0
    print(f"settle {figures['settle']:.3f} us")
    assert figures["settle"] == 0


# A 100 us ramp takes steps of up to 100 ns, and the figures are maxima over the time points
@pytest.mark.parametrize("deck", ["ota_startup_s3.sp", "ota_startup_s1.sp"])
@pytest.mark.parametrize("ramp", ["1e-6", "1e-4"])
def test_startup_reads_a_ring_within_five_percent_after_a_fast_and_a_slow_ramp(tmp_path, deck, ramp):
    output, figures = run_on(deck, "ringing.spice", tmp_path, params=(("ramp", ramp),))
    assert not failed(output), output[-2000:]
    print(f"ramp {float(ramp) * 1e6:g} us: cm_error {figures['cm_error']:.2f} mV against a ring of 100 mV", flush=True)
    assert figures["cm_error"] == pytest.approx(100, rel=0.05)


@pytest.mark.parametrize("deck", STARTUP)
def test_startup_stops_on_outputs_outside_the_supplies(tmp_path, deck):
    output, figures = run_on(deck, "railed.spice", tmp_path)
    print(output[-400:])
    assert re.search(r"Error.*the_outputs_left_the_supplies", output, re.I)


# operating point guard

def test_dc_bench_runs_on_a_quiet_probe_copy(tmp_path):
    output, figures = run_on("ota_dc.sp", "probe_quiet.spice", tmp_path)
    assert not failed(output), output[-2000:]
    print(f"offset {figures['offset']} mV, cm_error {figures['cm_error']} mV")
    assert figures["offset"] == pytest.approx(0, abs=1e-6)
    assert figures["cm_error"] == pytest.approx(0, abs=1e-6)


def test_swing_bench_reads_no_compression_of_a_linear_ota(tmp_path):
    output, figures = run_on("ota_swing.sp", "quiet.spice", tmp_path)
    assert not failed(output), output[-2000:]
    print(f"compression {figures['compression']:.2e} dB", flush=True)
    assert figures["compression"] == pytest.approx(0, abs=1e-6)


# A drift of 20 V/s moves an S3 output by the 10 uV limit in the last 0.5 us before the reading
@pytest.mark.parametrize("drift, stops", [(19.0, False), (21.0, True), (-21.0, True)])
def test_dc_bench_stops_on_a_network_that_has_not_settled(tmp_path, drift, stops):
    output, figures = run_on("ota_dc.sp", "probe_drifting.spice", tmp_path,
                             params=(("drift", repr(drift)), ("drift_s1", "0")))
    print(f"S3 outputs drifting {drift:g} V/s", flush=True)
    assert bool(re.search(r"Error.*the_network_had_not_settled", output, re.I)) == stops, output[-600:]
    assert failed(output) == stops


# S1's loop, a gain of 1000 with half of the output fed back, divides a drift by 501, so 5010 V/s on each
# output in opposite senses moves the differential output by the 10 uV limit in the last 0.5 us of a plateau
@pytest.mark.parametrize("drift, stops", [(4760.0, False), (5260.0, True), (-5260.0, True)])
def test_swing_bench_stops_on_a_plateau_that_has_not_settled(tmp_path, drift, stops):
    output, figures = run_on("ota_swing.sp", "probe_drifting.spice", tmp_path,
                             params=(("drift", "0"), ("drift_s1", repr(drift))))
    print(f"S1 outputs drifting {drift:g} V/s apart", flush=True)
    assert bool(re.search(r"Error.*a_plateau_had_not_settled", output, re.I)) == stops, output[-600:]
    assert failed(output) == stops


def test_swing_bench_stops_on_an_operating_point_outside_the_supplies(tmp_path):
    output, figures = run_on("ota_swing.sp", "railed.spice", tmp_path)
    print(output[-600:])
    assert re.search(r"Error.*the_operating_point_left_the_supplies", output, re.I)


POSITIONS = ["ota_ac_s1.sp", "ota_ac_s2_damped.sp", "ota_ac_s2_lossless.sp", "ota_ac_s3_damped.sp",
             "ota_ac_s3_lossless.sp"]


@pytest.mark.parametrize("deck", ["ota_dc.sp"] + POSITIONS)
def test_benches_stop_on_an_operating_point_outside_the_supplies(tmp_path, deck):
    output, figures = run_on(deck, "probe_railed.spice", tmp_path, params=(("code", "31"),))
    print(output[-600:])
    assert re.search(r"Error.*the_operating_point_left_the_supplies", output, re.I)


# summing-node load of the loop benches

@pytest.mark.parametrize("code", [0, 5, 11, 20, 31])
def test_loop_bench_load_is_the_design_codes(tmp_path, code):
    output, figures = run_on("ota_ac_s1.sp", "probe_quiet.spice", tmp_path, params=(("code", str(code)),))
    expected = SummingLoad(0.0, TOP_LOAD).at(code) * 1e15
    print(f"code {code}: the bench puts {figures['top_load']:.2f} fF on each summing node, "
          f"the design code {expected:.2f} fF")
    assert figures["top_load"] == pytest.approx(expected, rel=1e-4)


def test_loop_bench_without_a_code_fails(tmp_path):
    output, figures = run_on("ota_ac_s1.sp", "probe_quiet.spice", tmp_path)
    print(output[-400:])
    assert failed(output)
    assert "top_load" not in figures
