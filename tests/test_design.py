"""Butterworth design code"""

import dataclasses
import math
from types import SimpleNamespace

import numpy as np
import pytest

from southtile.design import butterworth, elements
from southtile.design.cascade import ModelError, Ota, Section, figures, section_quality
from southtile.design.elements import (EDGE_SPREAD, Bank, Need, OtaSpread, SummingLoad, calibrate, check_spare,
                                       design, drawn_bank, size_bank)
from southtile.tech.capacitance import unit_capacitance

UNIT_OHMS = 2500.6
QUALITY_ROUNDING = 0.02
QUALITY_SPREAD = 0.10


@pytest.fixture(scope="module")
def filter_design():
    print("designing the filter with a unit of 2500.6 ohm", flush=True)
    return design(unit_ohms=UNIT_OHMS)


def damping_of(filter_design, name):
    return next(damping for damping in filter_design.dampings if damping.name == name)


# poles against textbook values

def test_fifth_order_poles_against_textbook():
    found = butterworth.poles(5)
    textbook = [complex(-1.0, 0.0), complex(-0.8090, 0.5878), complex(-0.3090, 0.9511)]
    assert len(found) == 3
    for pole, value in zip(found, textbook):
        assert round(pole.real, 4) == value.real
        assert round(pole.imag, 4) == value.imag
    assert [round(quality, 4) for quality in butterworth.section_qualities(5)] == [0.5, 0.618, 1.618]


def test_second_order_pole_against_textbook():
    pole, = butterworth.poles(2)
    assert (round(pole.real, 4), round(pole.imag, 4)) == (-0.7071, 0.7071)


def test_element_values(filter_design):
    assert filter_design.resistance == pytest.approx(8 * UNIT_OHMS)

    # RC = 1 / (2 pi 6.6 MHz) = 24.114 ns
    assert filter_design.resistance * filter_design.capacitance == pytest.approx(24.114e-9, rel=1e-4)
    assert filter_design.capacitance == pytest.approx(1.2054e-12, rel=1e-4, abs=0)
    assert [damping.ideal_units for damping in filter_design.dampings] == pytest.approx([8, 4.944, 12.944],
                                                                                      abs=1e-3)


def test_ideal_sections_have_the_butterworth_poles(filter_design):
    omega = 2 * math.pi * 6.6e6
    for section, pole in zip(filter_design.sections("ideal"), butterworth.poles(5)):
        if pole.imag == 0:
            continue
        quality, frequency = section_quality(section, Ota())
        assert quality == pytest.approx(butterworth.quality(pole), rel=1e-9)
        assert 2 * math.pi * frequency == pytest.approx(abs(pole) * omega, rel=1e-9)


def test_ideal_f3db_against_hand():
    print("ideal cascade without coupling capacitors", flush=True)
    built = design(unit_ohms=UNIT_OHMS)
    direct = [Section(section.topology, section.resistance, section.damping, section.capacitance)
              for section in built.sections("ideal")]

    # a 3 dB fall of 1 / (1 + w^10) lies at (10^0.3 - 1)^(1/10) of the pole frequency
    hand = 6.6e6 * (10 ** 0.3 - 1) ** 0.1
    assert figures(direct, Ota()).f3db == pytest.approx(hand, rel=1e-6)
    assert abs(figures(direct, Ota()).f3db - 6.6e6) < 0.01 * 6.6e6


# Q against a first-order hand expansion

@pytest.mark.parametrize("quality", [0.618034, 1.618034])
def test_quality_rise_against_hand(quality):
    resistance = 20e3
    capacitance = 1 / (2 * math.pi * 6.6e6 * resistance)
    section = Section("tow_thomas", resistance, quality * resistance, capacitance)
    ratio = 0.01
    found, frequency = section_quality(section, Ota(6.6e6 / ratio, 120))

    # to first order in w0/wt the Q rises by (2 Q + 1/2) w0/wt and the pole frequency falls by 1.5 w0/wt
    hand = (2 * quality + 0.5) * ratio
    assert found / quality - 1 == pytest.approx(hand, rel=0.05)
    assert frequency / 6.6e6 - 1 == pytest.approx(-1.5 * ratio, rel=0.05)


@pytest.mark.parametrize("load", [0.5, 1.0])
def test_quality_rise_with_summing_load_against_hand(load):
    resistance = 20e3
    capacitance = 1 / (2 * math.pi * 6.6e6 * resistance)
    quality = 1.618034
    section = Section("tow_thomas", resistance, quality * resistance, capacitance, 0.0, load * capacitance)
    ratio = 0.01
    found = section_quality(section, Ota(6.6e6 / ratio, 120))[0]

    # each integrator's phase lag grows from w0/wt to (1 + Cs/C) w0/wt, which dominates the rise at high Q
    hand = (2 * quality * (1 + load) + 0.5) * ratio
    print(f"Cs = {load:g} C: Q rises {(found / quality - 1) * 100:.2f} %, {hand * 100:.2f} % by hand", flush=True)
    assert found / quality - 1 == pytest.approx(hand, rel=0.05)


def test_summing_load_leaves_ideal_otas_alone():
    resistance = 20e3
    capacitance = 1 / (2 * math.pi * 6.6e6 * resistance)
    bare = Section("tow_thomas", resistance, 1.618034 * resistance, capacitance)
    loaded = Section("tow_thomas", resistance, 1.618034 * resistance, capacitance, 0.0, capacitance)
    assert section_quality(loaded, Ota())[0] == pytest.approx(section_quality(bare, Ota())[0], rel=1e-12)


def test_three_hundred_megahertz_less_rise_than_seventy():
    resistance = 20e3
    capacitance = 1 / (2 * math.pi * 6.6e6 * resistance)
    section = Section("tow_thomas", resistance, 1.618034 * resistance, capacitance)
    slow = section_quality(section, Ota(70e6, 43))[0]
    fast = section_quality(section, Ota(300e6, 43))[0]
    assert slow > fast > 1.618034


# predistortion and rounding

def test_predistortion_hits_the_butterworth_q(filter_design):
    nominal = filter_design.nominal
    assert nominal.ota == filter_design.ota.centre_ota() and nominal.rc_factor == 1.0
    assert nominal.summing == pytest.approx(filter_design.load.at(filter_design.nominal_code), rel=1e-4, abs=0)
    for section, damping in zip(filter_design.trimmed_sections("predistorted", nominal), filter_design.dampings):
        if section.topology == "tow_thomas":
            assert section.summing == nominal.summing
            assert section_quality(section, nominal.ota)[0] == pytest.approx(damping.quality, rel=1e-6)
            assert damping.predistorted_units < damping.ideal_units


def test_damping_is_half_units(filter_design):
    for damping in filter_design.dampings:
        assert (damping.units * 2) == int(damping.units * 2)


def test_s2_rounded_q_within_two_percent(filter_design):
    damping = damping_of(filter_design, "S2")
    print(f"S2: {damping.units} units, Q error {damping.centre_error * 100:+.2f} %", flush=True)
    assert abs(damping.centre_error) <= QUALITY_ROUNDING


@pytest.mark.xfail(strict=True, reason="listed miss: S3 rounds to 10.5 units, the half unit with the smaller worst "
                   "error over the OTA's spread and delay, which leaves -3.52 % at the centre")
def test_s3_rounded_q_within_two_percent(filter_design):
    damping = damping_of(filter_design, "S3")
    print(f"S3: {damping.units} units, Q error {damping.centre_error * 100:+.2f} %", flush=True)
    assert abs(damping.centre_error) <= QUALITY_ROUNDING


@pytest.mark.parametrize("name", ["S2", pytest.param("S3", marks=pytest.mark.xfail(
    strict=True, reason="listed miss: with the OTA's spread over its five positions and the seven corners, 101.05 to "
    "184.94 MHz and -0.468 to 2.824 ns, S3's rounded Q spreads -10.09 to +10.20 % over the spread and the RC "
    "range"))])
def test_rounded_q_within_ten_percent_over_the_spread(filter_design, name):
    damping = damping_of(filter_design, name)
    index = [item.name for item in filter_design.dampings].index(name)
    errors = []
    for need in filter_design.needs:
        section = filter_design.trimmed_sections("rounded", need)[index]
        errors.append(section_quality(section, need.ota)[0] / damping.quality - 1)
    print(f"{name}: Q error {min(errors) * 100:+.2f} to {max(errors) * 100:+.2f} % over the spread and the RC range",
          flush=True)
    assert len(errors) == 3 * len(filter_design.ota.corners()) == 24
    assert max(abs(error) for error in errors) <= QUALITY_SPREAD
    assert (damping.least_error, damping.greatest_error) == pytest.approx((min(errors), max(errors)))


def test_q_errors_at_both_rc_extremes_and_both_ends_of_the_spread(filter_design):
    spread = filter_design.ota
    low_rc, high_rc = filter_design.rc_range
    for damping in filter_design.dampings[1:]:
        points = {(item.ota.unity_gain, item.ota.gain_db, item.rc_factor) for item in damping.errors}
        for ota in spread.corners():
            for rc_factor in (low_rc, high_rc):
                assert (ota.unity_gain, ota.gain_db, rc_factor) in points


def test_load_raises_the_q_at_the_slow_end(filter_design):
    # without the load the same damping holds a lower Q at the slowest corner
    need = next(item for item in filter_design.needs if item.ota.unity_gain == filter_design.ota.slowest)
    loaded = filter_design.trimmed_sections("rounded", need)[2]
    bare = dataclasses.replace(loaded, summing=0.0)
    assert section_quality(loaded, need.ota)[0] > section_quality(bare, need.ota)[0]


def test_rounding_keeps_the_smaller_worst_error(filter_design):
    damping = damping_of(filter_design, "S3")
    below = elements.quality_errors("tow_thomas", filter_design, 10.5, damping.quality, filter_design.needs)
    above = elements.quality_errors("tow_thomas", filter_design, 11.0, damping.quality, filter_design.needs)
    worst_below = max(abs(item.error) for item in below)
    worst_above = max(abs(item.error) for item in above)
    print(f"S3 worst Q error: {worst_below * 100:.2f} % at 10.5 units, {worst_above * 100:.2f} % at 11", flush=True)
    assert worst_below < worst_above
    assert damping.units == 10.5


def test_rounding_picks_either_neighbour(filter_design):
    # With one-pole OTAs of 81.6 to 170.5 MHz and no delay S2 keeps the half unit above its predistorted
    # damping, and with the measured spread and delay both keep the one below
    print("designing for one-pole OTAs of 81.6 to 170.5 MHz", flush=True)
    one_pole = design(ota=OtaSpread(81.6e6, 2.090, 45.1, 10.9, 0.0, 0.0), unit_ohms=UNIT_OHMS)
    s2 = damping_of(one_pole, "S2")
    assert s2.units > s2.predistorted_units and s2.units - s2.predistorted_units < 0.5
    for name in ("S2", "S3"):
        damping = damping_of(filter_design, name)
        assert damping.units < damping.predistorted_units and damping.predistorted_units - damping.units < 0.5


# trim bank

def test_codes_to_spare_at_each_rc_extreme(filter_design):
    top = filter_design.bank.top
    low_rc, high_rc = filter_design.rc_range
    codes = []
    for ota in filter_design.ota.corners():
        for unit_factor in (0.85, 1.0, 1.15):
            codes.append(calibrate(filter_design, ota, low_rc, unit_factor).code)
            codes.append(calibrate(filter_design, ota, high_rc, unit_factor).code)
    print(f"codes at the RC extremes: {min(codes)} to {max(codes)}", flush=True)
    assert min(codes) >= 1
    assert max(codes) <= top - 1
    assert filter_design.bank.lowest_code >= 1
    assert filter_design.bank.highest_code <= top - 1


def test_ideal_code_against_hand(filter_design):
    bank = filter_design.bank

    # with ideal OTAs the bank must make up C itself, less the little that the coupling capacitors move f3db
    hand = (1 - bank.fixed) / bank.unit
    code = calibrate(filter_design, Ota(), which="ideal").code
    print(f"ideal OTAs: code {code}, {hand:.2f} by hand", flush=True)
    assert abs(code - hand) <= 1


@pytest.mark.parametrize("reverse", [False, True])
def test_bank_takes_the_least_and_greatest_need_in_both_orders(monkeypatch, reverse):
    spread = OtaSpread()
    slow, fast = spread.slowest, spread.fastest
    low_gain, high_gain = spread.gain_db, spread.gain_db + spread.gain_spread_db
    needs = {(slow, low_gain): (0.62, 1.40), (slow, high_gain): (0.60, 1.41), (fast, low_gain): (0.63, 1.45),
             (fast, high_gain): (0.61, 1.43), (spread.centre, low_gain): (0.62, 1.42)}
    if reverse:
        needs = {key: (1.2 - low, 2.05 - high) for key, (low, high) in needs.items()}

    def fake(sections, ota, resistance_factor, frequency, summing=None, switched=None):
        low, high = needs[(ota.unity_gain, ota.gain_db)]
        return low if resistance_factor > 1 else (high if resistance_factor < 1 else (low + high) / 2)

    monkeypatch.setattr(elements, "needed_capacitance", fake)
    built = design(unit_ohms=UNIT_OHMS)
    least = min(low for low, _ in needs.values())
    greatest = max(high for _, high in needs.values())
    assert (built.bank.fixed, built.bank.unit) == pytest.approx(size_bank(least, greatest))
    assert built.bank.lowest_code == pytest.approx(1.5)
    assert built.bank.highest_code == pytest.approx(29.5)


def test_nominal_code_near_the_middle(filter_design):
    code = calibrate(filter_design, filter_design.ota.centre_ota()).code
    assert 8 <= code <= 14


def needs_at(bank, codes):
    """Needs that land at each code with nominal units."""
    return [Need(Ota(), 1.0, bank.fixed + code * bank.unit, 0.0) for code in codes]


@pytest.mark.parametrize("reverse", [False, True])
def test_check_spare_just_past_each_end(reverse):
    bank = Bank(0.5, 0.04, 5, 1.5, 29.5)

    # with units 15 % off, code 1 lies at 1.15 nominal codes and code 30 at 25.5
    order = (lambda codes: codes[::-1]) if reverse else (lambda codes: codes)
    check_spare(needs_at(bank, order([1.15, 12.0, 25.5])), bank, 0.15)
    with pytest.raises(ModelError, match="needs code 0.999, less than 1 code inside 0"):
        check_spare(needs_at(bank, order([1.149, 12.0, 25.5])), bank, 0.15)
    with pytest.raises(ModelError, match="needs code 30.001, less than 1 code inside 31"):
        check_spare(needs_at(bank, order([1.15, 12.0, 25.501])), bank, 0.15)


def test_design_needs_cover_both_rc_extremes(filter_design):
    low_rc, high_rc = filter_design.rc_range
    assert {need.rc_factor for need in filter_design.needs} == {low_rc, 1.0, high_rc}
    least = min(need.capacitance for need in filter_design.needs)
    greatest = max(need.capacitance for need in filter_design.needs)
    assert next(need for need in filter_design.needs if need.capacitance == least).rc_factor == high_rc
    assert next(need for need in filter_design.needs if need.capacitance == greatest).rc_factor == low_rc


def test_size_bank_meets_any_needs_so_the_drawn_bank_is_checked(filter_design):
    # size_bank puts the ends at codes 1.5 and 29.5 whatever it is given, so only the drawn bank can miss
    for least, greatest in ((0.3, 0.9), (0.6, 1.4), (1.1, 2.5)):
        fixed, unit = size_bank(least, greatest)
        assert (least - fixed * (1 + EDGE_SPREAD)) / (unit * 1.15) == pytest.approx(1.5)
    bank = filter_design.bank
    units = bank.fixed * filter_design.capacitance / (bank.unit * filter_design.capacitance)
    with pytest.raises(ModelError, match="less than 1 code inside 0"):
        drawn_bank(filter_design, math.ceil(units) + 1, bank.unit * filter_design.capacitance)


@pytest.mark.parametrize("edge", [0.0, 0.037])
def test_size_bank_puts_the_ends_at_the_margin(edge):
    fixed, unit = size_bank(0.6, 1.4, bits=5, unit_spread=0.15, margin=1.5, edge_spread=edge)
    assert (0.6 - fixed * (1 + edge)) / (unit * 1.15) == pytest.approx(1.5)
    assert (1.4 - fixed * (1 - edge)) / (unit * 0.85) == pytest.approx(29.5)


def test_edge_spread_moves_the_fixed_part_down():
    # the fixed part shrinks so that it and the units, both too large, still land at code 1.5
    bare, _ = size_bank(0.6, 1.4, edge_spread=0.0)
    spread, _ = size_bank(0.6, 1.4, edge_spread=0.037)
    print(f"fixed part {bare:.4f} C without the edge spread, {spread:.4f} C with it", flush=True)
    assert spread < bare / 1.02


@pytest.mark.parametrize("reverse", [False, True])
def test_check_spare_with_the_edge_spread_just_past_each_end(reverse):
    bank = Bank(0.5, 0.04, 5, 1.5, 29.5)
    edge = 0.037

    # code 1 with units 15 % and the fixed part 3.7 % large, code 30 with both as much small
    low = bank.fixed * (1 + edge) + 1.15 * bank.unit
    high = bank.fixed * (1 - edge) + 30 * 0.85 * bank.unit
    order = (lambda values: values[::-1]) if reverse else (lambda values: values)

    def needs(values):
        return [Need(Ota(), 1.0, value, 0.0) for value in order(values)]

    check_spare(needs([low, 0.9, high]), bank, 0.15, edge_spread=edge)
    with pytest.raises(ModelError, match="less than 1 code inside 0"):
        check_spare(needs([low - 1e-6, 0.9, high]), bank, 0.15, edge_spread=edge)
    with pytest.raises(ModelError, match="less than 1 code inside 31"):
        check_spare(needs([low, 0.9, high + 1e-6]), bank, 0.15, edge_spread=edge)


def test_edge_spread_is_the_kits_for_the_drawn_unit():
    # a unit of the drawn bank at high and at low passives, against a large capacitor
    from southtile.cells.gallery import GALLERY

    bank = next(cell for cell in GALLERY if cell.name == "gallery_cap_bank")
    for passives in ("high", "low"):
        small = unit_capacitance(bank.side, bank.length, passives) / unit_capacitance(bank.side, bank.length)
        large = unit_capacitance(30.0, 30.0, passives) / unit_capacitance(30.0, 30.0)
        print(f"{passives} passives: unit {small:.4f}, large {large:.4f}", flush=True)
        assert abs(small / large - 1) == pytest.approx(EDGE_SPREAD, abs=0.001)


def test_size_bank_refuses_a_reversed_range():
    with pytest.raises(ValueError, match="rule 'range'"):
        size_bank(1.4, 0.6)


def test_bank_code_out_of_range():
    bank = Bank(0.5, 0.036, 5, 1.5, 29.5)
    assert bank.capacitance_factor(31) == pytest.approx(0.5 + 31 * 0.036)
    for code in (-1, 32, True, 1.0):
        with pytest.raises(ValueError, match="rule 'code'"):
            bank.capacitance_factor(code)


def test_calibration_picks_the_nearest_code_in_both_orders(monkeypatch, filter_design):
    bank = filter_design.bank

    # the nearest f3db lies below 6.6 MHz in the first table and above it in the second
    for table, wanted in (({4: 6.40e6, 5: 6.58e6, 6: 6.63e6}, 5), ({4: 6.57e6, 5: 6.64e6, 6: 6.80e6}, 4)):
        def fake(sections, ota, resistance_factor=1.0, capacitance_factor=1.0, table=table):
            code = round((capacitance_factor - bank.fixed) / bank.unit)
            return SimpleNamespace(f3db=table.get(code, 9e6 if code < 4 else 4e6))

        monkeypatch.setattr(elements, "figures", fake)
        assert calibrate(filter_design, Ota()).code == wanted


# bad inputs

@pytest.mark.parametrize("order", [0, -1, True, 2.0, None])
def test_bad_order(order):
    with pytest.raises(ValueError, match="order"):
        butterworth.poles(order)


@pytest.mark.parametrize("frequency", [-6.6e6, 0.0, math.nan, math.inf, "6.6e6", True])
def test_bad_frequency(frequency):
    with pytest.raises(ValueError, match="frequency"):
        design(frequency=frequency, unit_ohms=UNIT_OHMS)


def test_order_zero_in_design():
    with pytest.raises(ValueError, match="rule 'minimum'"):
        design(order=0, unit_ohms=UNIT_OHMS)


@pytest.mark.parametrize("topologies", [("lossy_integrator", "sallen_key", "tow_thomas"),
                                        ("tow_thomas", "tow_thomas", "tow_thomas"),
                                        ("lossy_integrator", "tow_thomas")])
def test_unknown_or_misplaced_topology(topologies):
    with pytest.raises(ValueError, match="rule 'topolog"):
        design(topologies=topologies, unit_ohms=UNIT_OHMS)


def test_unknown_topology_in_a_section():
    with pytest.raises(ValueError, match="rule 'topology'"):
        Section("sallen_key", 20e3, 20e3, 1e-12)


@pytest.mark.parametrize("spread", [0.99, 0.0, -1.7, math.nan])
def test_spread_below_one(spread):
    with pytest.raises(ValueError, match="spread"):
        OtaSpread(spread=spread)


def test_spread_of_one_is_accepted():
    assert OtaSpread(spread=1.0).centre == OtaSpread(spread=1.0).slowest


@pytest.mark.parametrize("factor", [0, 0.0, -1.0, math.nan])
def test_rc_factor_of_zero(filter_design, factor):
    with pytest.raises(ValueError, match="resistance_factor"):
        figures(filter_design.sections(), Ota(), resistance_factor=factor)
    with pytest.raises(ValueError, match="resistance_factor"):
        calibrate(filter_design, Ota(), factor)


def test_rc_range_of_zero():
    with pytest.raises(ValueError, match="rc_range"):
        design(rc_range=(0, 1.497), unit_ohms=UNIT_OHMS)


def test_half_given_ota():
    with pytest.raises(ValueError, match="rule 'ota'"):
        Ota(70e6, None)


@pytest.mark.parametrize("unit_ohms", [0, -2500.6, math.nan, "2500"])
def test_bad_unit_resistance(unit_ohms):
    with pytest.raises(ValueError, match="unit_ohms"):
        design(unit_ohms=unit_ohms)


def test_load_between_and_beyond_its_points():
    load = SummingLoad(150e-15, ((0, 100e-15), (11, 250e-15), (31, 480e-15)))
    assert load.at(0) == pytest.approx(250e-15, rel=1e-9, abs=0)
    assert load.at(5.5) == pytest.approx(150e-15 + 175e-15, rel=1e-9, abs=0)
    assert load.at(21) == pytest.approx(150e-15 + 365e-15, rel=1e-9, abs=0)
    assert load.at(-2) == pytest.approx(250e-15, rel=1e-9, abs=0)
    assert load.at(40) == pytest.approx(630e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("ota_input, top, rule", [
    (-1e-15, ((0, 1e-13),), "load"), (math.nan, ((0, 1e-13),), "finite"), ("1e-13", ((0, 1e-13),), "number"),
    (1e-13, (), "load"), (1e-13, ((0, -1e-15),), "load"), (1e-13, ((11, 2e-13), (0, 1e-13)), "order"),
    (1e-13, ((0, 1e-13), (0, 2e-13)), "order"), (1e-13, ((0, 1e-13, 5),), "load"), (1e-13, ((0, math.inf),), "finite"),
    (1e-13, "garbled", "load"),
])
def test_bad_load(ota_input, top, rule):
    with pytest.raises(ValueError, match=f"rule '{rule}'"):
        SummingLoad(ota_input, top)


@pytest.mark.parametrize("summing, rule", [(-1e-15, "summing"), (math.nan, "finite"), ("0", "number")])
def test_bad_summing_load_in_a_section(summing, rule):
    with pytest.raises(ValueError, match=f"rule '{rule}'"):
        Section("tow_thomas", 20e3, 20e3, 1e-12, 0.0, summing)


def test_load_given_as_something_else():
    with pytest.raises(ValueError, match="rule 'load'"):
        design(unit_ohms=UNIT_OHMS, load=0.4e-12)


def test_unknown_damping_kind(filter_design):
    with pytest.raises(ValueError, match="rule 'which'"):
        filter_design.sections("whole")


# unit from the kit model

def test_unit_from_the_kit_model():
    from southtile.tech.resistance import unit_resistance

    print("designing from an ngspice operating point of one unit", flush=True)
    built = design()
    assert built.unit_ohms == pytest.approx(unit_resistance(1.41, 1.66), rel=1e-9)
    assert built.resistance == pytest.approx(20.005e3, rel=1e-3)


# fast evaluation

@pytest.mark.parametrize("ota", [Ota(), Ota(95e6, 46.7)])
def test_evaluated_gain_matches_the_polynomials(ota):
    from southtile.design.cascade import transfer

    section = Section("tow_thomas", 20e3, 26e3, 1.2e-12, 16e-12, 0.4e-12)
    variable = 2j * math.pi * np.array([1e5, 6.6e6, 3e7]) / 1e9
    numerator, denominator = transfer(section, ota)
    fast_numerator, fast_denominator = transfer(section, ota, variable=variable)
    assert np.allclose(fast_numerator / fast_denominator, numerator(variable) / denominator(variable), rtol=1e-12)
