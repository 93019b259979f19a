"""Filter benches on stand-in cells"""

import math
import re

import pytest
from bench_decks import run_on

TARGET = 6.6
CFIXED = 20e-12
CSTEP = 0.5e-12
PEAK_FREQUENCY = 0.1


def failed(output):
    return re.search(r"^\s*Error", output, re.M | re.I) is not None


def stopped_with(output, reason):
    return re.search(rf"Error.*{reason}", output, re.I) is not None


# ac bench on a one-pole stand-in

POLE = {"rpole": 1000.0, "offset": 0.0, "mid_offset": 0.0, "rsupply": 10e3}


def one_pole(tmp_path, deck, **changes):
    values = POLE | changes
    return run_on(deck, "../filter_standins/one_pole.spice", tmp_path,
                  params=tuple((name, repr(value)) for name, value in values.items()))


def pole(code, rpole):
    """Pole frequency in MHz of the stand-in at a code."""
    return 1 / (2 * math.pi * rpole * (CFIXED + code * CSTEP)) / 1e6


def gain(frequency, corner):
    return -10 * math.log10(1 + (frequency / corner) ** 2)


def crossing(code, rpole):
    """The bench's f3db of the stand-in: 3 dB under the gain at 0.1 MHz, where the sweep peaks."""
    corner = pole(code, rpole)
    return corner * math.sqrt(10 ** 0.3 * (1 + (PEAK_FREQUENCY / corner) ** 2) - 1)


def nearest(rpole):
    return min(range(32), key=lambda code: (abs(crossing(code, rpole) - TARGET), -code))


def rpole_between(code, fraction):
    """The pole resistor that puts 6.6 MHz a fraction of the way from code to code + 1."""
    capacitance = CFIXED + (code + fraction) * CSTEP
    return 1 / (2 * math.pi * capacitance * TARGET * 1e6 / math.sqrt(10 ** 0.3 - 1))


@pytest.mark.parametrize("code, fraction", [(8, 0.25), (8, 0.75), (19, 0.3), (19, 0.7)])
def test_ac_takes_the_nearer_code_in_both_orders(tmp_path, code, fraction):
    rpole = rpole_between(code, fraction)
    output, figures = one_pole(tmp_path, "ac.sp", rpole=rpole)
    assert not failed(output), output[-2000:]
    expected = nearest(rpole)
    print(f"rpole {rpole:.1f} ohm: code {figures['code']:g}, expected {expected}, f3db {figures['f3db']:.4f} MHz "
          f"against {crossing(expected, rpole):.4f} MHz", flush=True)

    # a quarter of the way up takes the lower code, three quarters the upper
    assert expected == (code if fraction < 0.5 else code + 1)
    assert figures["code"] == expected
    assert figures["f3db"] == pytest.approx(crossing(expected, rpole), rel=2e-3)


def test_ac_figures_against_the_pole(tmp_path):
    rpole = rpole_between(8, 0.25)
    output, figures = one_pole(tmp_path, "ac.sp", rpole=rpole)
    assert not failed(output), output[-2000:]
    corner = pole(8, rpole)
    passband, stopband = gain(4.7, corner), gain(13.2, corner)
    peak = gain(PEAK_FREQUENCY, corner)
    print(f"atten {figures['atten_13m2']:.4f} dB against {passband - stopband:.4f}, droop {figures['droop_4m7']:.4f} "
          f"against {peak - passband:.4f}, gain {figures['gain_4m7']:.4f} against {passband:.4f}", flush=True)

    # a swapped edge or sense would change the sign of each figure, a factor of 2 its size
    assert figures["atten_13m2"] == pytest.approx(passband - stopband, rel=1e-3)
    assert figures["droop_4m7"] == pytest.approx(peak - passband, rel=1e-3)
    assert figures["gain_4m7"] == pytest.approx(passband, rel=1e-3)


@pytest.mark.parametrize("rpole, code", [(1400.0, 0), (600.0, 31)])
def test_ac_prints_the_figures_of_the_end_code_when_the_range_runs_out(tmp_path, rpole, code):
    output, figures = one_pole(tmp_path, "ac.sp", rpole=rpole)
    assert not failed(output), output[-2000:]
    print(f"rpole {rpole:g} ohm: code {figures['code']:g}, f3db {figures['f3db']:.4f} MHz", flush=True)

    # code 0 still lies below 6.6 MHz, or code 31 above it
    assert (crossing(code, rpole) - TARGET) * (-1 if code else 1) < 0
    assert figures["code"] == code
    assert figures["f3db"] == pytest.approx(crossing(code, rpole), rel=2e-3)


def test_ac_stops_on_an_ota_output_far_from_vcm(tmp_path):
    output, _ = one_pole(tmp_path, "ac.sp", mid_offset=0.25)
    print(output[-400:])
    assert stopped_with(output, "an_ota_output_lies_far_from_vcm")


# dc bench

def test_dc_reads_the_supply_current_and_the_offset(tmp_path):
    output, figures = one_pole(tmp_path, "dc.sp", offset=0.0125, rsupply=1200.0)
    assert not failed(output), output[-2000:]
    print(f"idd {figures['idd']:.4f} mA, vos {figures['vos']:.4f} mV", flush=True)

    # 1.8 V over 1.2 kohm, and outp 12.5 mV above outn
    assert figures["idd"] == pytest.approx(1.5, rel=1e-4)
    assert figures["vos"] == pytest.approx(12.5, rel=1e-4)


def test_dc_offset_keeps_its_sign(tmp_path):
    output, figures = one_pole(tmp_path, "dc.sp", offset=-0.0125)
    assert not failed(output), output[-2000:]
    assert figures["vos"] == pytest.approx(-12.5, rel=1e-4)


@pytest.mark.parametrize("offset", [0.199, 0.201])
def test_dc_stops_just_past_200_mv_from_vcm(tmp_path, offset):
    output, figures = one_pole(tmp_path, "dc.sp", mid_offset=offset)
    print(output[-300:])
    assert stopped_with(output, "an_ota_output_lies_far_from_vcm") == (offset > 0.2)


# startup bench

QUIET = {"cm_s1": 0.0, "diff_s1": 0.0, "cm_s2a": 0.0, "diff_s2a": 0.0, "cm_s2b": 0.0, "diff_s2b": 0.0,
         "cm_s3a": 0.0, "diff_s3a": 0.0, "cm_s3b": 0.0, "diff_s3b": 0.0, "ring": 0.0, "ring_frequency": 5e6,
         "move": 0.0, "move_end": 0.0}


def startup(tmp_path, **changes):
    values = QUIET | changes
    return run_on("startup.sp", "../filter_standins/startup.spice", tmp_path,
                  params=tuple((name, repr(value)) for name, value in values.items()))


@pytest.mark.parametrize("largest", ["s1", "s2a", "s2b", "s3a", "s3b"])
def test_startup_takes_the_largest_errors_of_the_five_otas(tmp_path, largest):
    errors = {f"cm_{name}": 0.01 for name in ("s1", "s2a", "s2b", "s3a", "s3b")}
    errors |= {f"diff_{name}": -0.02 for name in ("s1", "s2a", "s2b", "s3a", "s3b")}
    errors |= {f"cm_{largest}": -0.04, f"diff_{largest}": 0.06}
    output, figures = startup(tmp_path, **errors)
    assert not failed(output), output[-2000:]
    print(f"largest at {largest}: cm_error {figures['cm_error']:.3f} mV, diff_error {figures['diff_error']:.3f} mV",
          flush=True)
    assert figures["cm_error"] == pytest.approx(40, rel=1e-3)
    assert figures["diff_error"] == pytest.approx(60, rel=1e-3)


def test_startup_catches_outputs_at_opposite_rails(tmp_path):
    output, figures = startup(tmp_path, diff_s3b=1.8)
    assert not failed(output), output[-2000:]
    print(f"cm_error {figures['cm_error']:.3f} mV, diff_error {figures['diff_error']:.1f} mV", flush=True)

    # a common mode of vcm, and 1.8 V between the outputs
    assert figures["cm_error"] < 1
    assert figures["diff_error"] == pytest.approx(1800, rel=1e-3)


def test_startup_catches_a_ringing_ota(tmp_path):
    output, figures = startup(tmp_path, ring=0.15)
    assert not failed(output), output[-2000:]
    print(f"cm_error {figures['cm_error']:.1f} mV against a ring of 150 mV", flush=True)
    assert figures["cm_error"] == pytest.approx(150, rel=0.02)


# The figures are maxima over the time points, so a ring between them would read low
@pytest.mark.parametrize("frequency", [5e6, 15e6])
def test_startup_reads_a_ring_at_the_row_limit_within_five_percent(tmp_path, frequency):
    output, figures = startup(tmp_path, ring=0.1, ring_frequency=frequency)
    assert not failed(output), output[-2000:]
    print(f"ring of 100 mV at {frequency / 1e6:g} MHz: cm_error {figures['cm_error']:.2f} mV", flush=True)
    assert figures["cm_error"] == pytest.approx(100, rel=0.05)


@pytest.mark.parametrize("frequency", [5e6, 15e6])
@pytest.mark.parametrize("ring", [0.099, 0.101])
def test_startup_ring_just_under_the_row_limit_passes_and_just_over_fails(tmp_path, frequency, ring):
    output, figures = startup(tmp_path, ring=ring, ring_frequency=frequency)
    assert not failed(output), output[-2000:]
    print(f"ring of {ring * 1e3:g} mV at {frequency / 1e6:g} MHz: cm_error {figures['cm_error']:.2f} mV", flush=True)
    assert (figures["cm_error"] > 100) == (ring > 0.1)


@pytest.mark.parametrize("end", [3e-6, 8e-6])
def test_startup_settles_when_the_last_output_stops_moving(tmp_path, end):
    output, figures = startup(tmp_path, move=0.2, move_end=end)
    assert not failed(output), output[-2000:]
    print(f"outputs 200 mV away until {end * 1e6:g} us: settle {figures['settle']:.3f} us", flush=True)

    # counted from the end of the 1 us ramp
    assert figures["settle"] == pytest.approx(end * 1e6 - 1, abs=0.05)


@pytest.mark.parametrize("end, error", [(5.9e-6, 0), (6.5e-6, 200), (12e-6, 200)])
def test_startup_judges_a_filter_that_comes_up_late_over_the_last_5_us(tmp_path, end, error):
    output, figures = startup(tmp_path, move=0.2, move_end=end)
    assert not failed(output), output[-2000:]
    print(f"outputs 200 mV away until {end * 1e6:g} us: cm_error {figures['cm_error']:.1f} mV, settle "
          f"{figures['settle']:.3f} us", flush=True)

    # the window ends 10 us after the ramp, so an output that is still away 5 us after it is an error
    assert figures["cm_error"] == pytest.approx(error, abs=1)


def test_startup_settles_at_0_during_the_ramp(tmp_path):
    output, figures = startup(tmp_path)
    assert not failed(output), output[-2000:]
    assert figures["settle"] == 0


def test_startup_stops_on_outputs_outside_the_supplies(tmp_path):
    output, _ = startup(tmp_path, cm_s2a=1.2)
    print(output[-300:])
    assert stopped_with(output, "the_outputs_left_the_supplies")


# cm_step bench

RINGS = {"ring_s1": 0.0, "ring_s2": 0.0, "ring_s2_mid": 0.0, "ring_s3": 0.0, "ring_s3_mid": 0.0, "stuck_s3": 0.0}


def cm_step(tmp_path, **changes):
    values = RINGS | changes
    return run_on("cm_step.sp", "../filter_standins/cm_step.spice", tmp_path,
                  params=tuple((name, repr(value)) for name, value in values.items()))


def test_cm_step_passes_quiet_sections(tmp_path):
    output, figures = cm_step(tmp_path)
    assert not failed(output), output[-2000:]
    assert max(figures["s1"], figures["s2"], figures["s3"]) < 1e-6


@pytest.mark.parametrize("ring, section", [("ring_s1", "s1"), ("ring_s2", "s2"), ("ring_s2_mid", "s2"),
                                           ("ring_s3", "s3"), ("ring_s3_mid", "s3")])
def test_cm_step_catches_each_ringing_ota_in_its_own_section(tmp_path, ring, section):
    output, figures = cm_step(tmp_path, **{ring: 0.05})
    assert not failed(output), output[-2000:]
    print(f"{ring}: s1 {figures['s1']:.2f}, s2 {figures['s2']:.2f}, s3 {figures['s3']:.2f} mV", flush=True)

    # 50 mV peak at 5 MHz, 10 periods in the window, and nothing in the other sections
    for other in ("s1", "s2", "s3"):
        expected = 100 if other == section else 0
        assert figures[other] == pytest.approx(expected, abs=2)
        assert figures[f"step_{other}"] == pytest.approx(expected, abs=2)


@pytest.mark.parametrize("stuck, error", [(0.25, "an_ota_output_lies_far_from_vcm"), (0.15, None),
                                          (1.2, "the_outputs_left_the_supplies")])
def test_cm_step_stops_on_a_section_stuck_away_from_vcm(tmp_path, stuck, error):
    output, figures = cm_step(tmp_path, stuck_s3=stuck)
    print(f"S3 {stuck * 1e3:.0f} mV above vcm", flush=True)
    if error is None:
        assert not failed(output), output[-2000:]
    else:
        assert re.search(rf"Error.*{error}", output, re.I), output[-600:]
