"""OTA loop figures against hand figures"""

import math

import pytest
from signoff_runs import figures

from southtile.cells.ota import MILLER_CAPACITORS
from southtile.tech.capacitance import unit_capacitance

# Operating point of the OTA in the S3 network at tt, from ngspice (doc/ota_design.md)
PAIR_GM = 0.4994e-3
PAIR_RO = 167e3
PAIR_CGG = 0.183e-12
LOAD_RO = 297e3
SECOND_GM = 0.665e-3
SECOND_RO = 63.3e3
SINK_RO = 62.1e3

# The network: half of each common-mode string, the damping and the second integrator's resistor, and
# the trim bank's top-plate load at code 31
FIRST_CM_HALF = 8 * 125.2e3
SENSE_HALF = 4 * 125.2e3
LOAD = 1 / (1 / 26.26e3 + 1 / 20.0e3)
CINT = 1.2054e-12
CSUM = 272.73e-15


def parallel(*values):
    return 1 / sum(1 / value for value in values)


def miller():
    side = MILLER_CAPACITORS.width
    return 2 * unit_capacitance(side, side)


def hand_ft():
    return PAIR_GM / (2 * math.pi * miller())


def hand_loop_fu():
    return hand_ft() * CINT / (CINT + CSUM + PAIR_CGG)


def hand_gain_db():
    first = PAIR_GM * parallel(PAIR_RO, LOAD_RO, FIRST_CM_HALF)
    second = SECOND_GM * parallel(LOAD, SECOND_RO, SINK_RO, SENSE_HALF)
    return 20 * math.log10(first * second)


def test_hand_figures():
    print(f"Cc {miller() * 1e15:.0f} fF, ft {hand_ft() / 1e6:.1f} MHz, loop {hand_loop_fu() / 1e6:.1f} MHz, "
          f"gain {hand_gain_db():.1f} dB")
    assert hand_ft() == pytest.approx(189e6, rel=0.01)
    assert hand_gain_db() == pytest.approx(48.4, abs=0.1)


@pytest.fixture(scope="module")
def bench():
    return figures("ota_ac_s3_damped", "tt", schematic=True, at={"code": 31})


def test_ft_against_hand(bench):
    ratio = bench["ft"] * 1e6 / hand_ft()
    print(f"ft {bench['ft']:.1f} MHz against {hand_ft() / 1e6:.1f} MHz from the hand formula, ratio {ratio:.3f}")

    # The second pole and the Miller zero pull the crossing below gm/Cc. A factor of 2 falls outside.
    assert 0.65 < ratio < 1.1


def test_loop_crossing_against_hand(bench):
    ratio = bench["loop_fu"] * 1e6 / hand_loop_fu()
    print(f"loop {bench['loop_fu']:.1f} MHz against {hand_loop_fu() / 1e6:.1f} MHz from the hand formula, ratio {ratio:.3f}")
    assert 0.65 < ratio < 1.1


def test_gain_against_hand(bench):
    print(f"gain {bench['gain']:.2f} dB against {hand_gain_db():.2f} dB from the hand formula")

    # a factor of 2 is 6 dB
    assert abs(bench["gain"] - hand_gain_db()) < 3
