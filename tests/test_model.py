"""The model's equations on inputs whose answer is known by hand."""

import math

import numpy as np
import pytest

from culvert import model


# conversion gain

def test_gain_is_the_product_of_its_factors():
    # 2/pi of 10 mS into 1 kohm from a unit input: 6.366 V/V, 16.08 dB
    gain = model.conversion_gain(2 / math.pi, 10e-3, 1e3, 1.0)
    assert gain == pytest.approx(6.3662, rel=1e-4)
    assert model.db20(gain) == pytest.approx(16.077, abs=1e-3)


def test_each_factor_counts_once():
    base = model.conversion_gain(0.6, 5e-3, 2e3, 0.8)
    assert model.conversion_gain(1.2, 5e-3, 2e3, 0.8) == pytest.approx(2 * base)
    assert model.conversion_gain(0.6, 5e-3, 2e3, 0.4) == pytest.approx(base / 2)


@pytest.mark.parametrize("factors", [(-0.6, 5e-3, 2e3, 0.8), (0.6, 0.0, 2e3, 0.8), (0.6, 5e-3, float("nan"), 0.8),
                                     (0.6, 5e-3, 2e3, "garbled")])
def test_a_gain_factor_that_is_not_a_positive_number_fails(factors):
    with pytest.raises(ValueError):
        model.conversion_gain(*factors)


# switching pair

def test_square_switching_gives_two_over_pi():
    samples = 512
    on = np.arange(samples) < samples // 2
    gm1, gm2 = np.where(on, 10e-3, 1e-12), np.where(on, 1e-12, 10e-3)
    pair = model.switching(gm1, gm2, 0.0, 402.5e6, 1e6, orders=25)
    assert pair.c == pytest.approx(2 / math.pi, rel=2e-3)
    # a balanced pair puts no tail current at the IF
    assert pair.p0 < 1e-3


def test_a_conductance_on_the_transconductor_side_costs_the_pair_nothing():
    # M3's own conductance takes Gs / (G + Gs) of its current, and the pair turns the rest into 2/pi of it
    samples, on_s, shunt_s = 8192, 10e-3, 2.5e-3
    on = np.arange(samples) < samples // 2
    gm1, gm2 = np.where(on, on_s, 1e-12), np.where(on, 1e-12, on_s)
    pair = model.switching(gm1, gm2, 0.0, 402.5e6, 1e6, orders=25, transconductor=shunt_s)
    assert pair.delivered == pytest.approx(on_s / (on_s + shunt_s), rel=1e-6)
    assert pair.c == pytest.approx(2 / math.pi, rel=1e-6)
    assert pair.transfers.c == pytest.approx(2 / math.pi * on_s / (on_s + shunt_s), rel=1e-6)


@pytest.mark.parametrize("admittance", [-1e-6 + 1e-4j, complex(math.nan, 0), "garbled"])
def test_a_transconductor_admittance_that_is_not_passive_fails(admittance):
    gm1, gm2 = np.full(400, 1e-3), np.full(400, 2e-3)
    with pytest.raises(ValueError):
        model.switching(gm1, gm2, 1e-13, 402.5e6, 1e6, transconductor=admittance)


# the pair's c from a transient

def pair_currents(c, samples=8000, common=0.0):
    """Drain and tail currents over 2 us: the RF at 403.5 MHz in the tail, c of it at 1 MHz split between the
    drains, with DC, LO feedthrough and a second LO harmonic on top."""
    time = np.arange(samples) * 2e-6 / samples
    tail = 3e-6 * np.cos(2 * np.pi * 403.5e6 * time + 0.3) + 120e-6 + 20e-6 * np.cos(2 * np.pi * 805e6 * time)
    output = c * 3e-6 * np.cos(2 * np.pi * 1e6 * time - 1.1)
    feedthrough = 40e-6 * np.cos(2 * np.pi * 402.5e6 * time)
    drain1 = 60e-6 + output / 2 + common * np.cos(2 * np.pi * 1e6 * time) + feedthrough
    drain2 = 60e-6 - output / 2 + common * np.cos(2 * np.pi * 1e6 * time) - feedthrough
    return time, drain1, drain2, tail


def test_the_pair_gain_is_the_if_difference_over_the_rf_tail_current():
    time, drain1, drain2, tail = pair_currents(0.6)
    assert model.pair_gain(time, drain1, drain2, tail, 1e6, 403.5e6) == pytest.approx(0.6, rel=1e-6)
    # the drains in the other order give the same c, and an IF current common to both gives none
    assert model.pair_gain(time, drain2, drain1, tail, 1e6, 403.5e6) == pytest.approx(0.6, rel=1e-6)
    time, drain1, drain2, tail = pair_currents(0.3, common=5e-6)
    assert model.pair_gain(time, drain1, drain2, tail, 1e6, 403.5e6) == pytest.approx(0.3, rel=1e-6)


def test_a_pair_gain_without_rf_or_with_garbled_currents_fails():
    time, drain1, drain2, tail = pair_currents(0.6)
    with pytest.raises(ValueError):
        model.pair_gain(time, drain1, drain2, np.full_like(time, 120e-6), 1e6, 403.5e6)
    garbled = drain1.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        model.pair_gain(time, garbled, drain2, tail, 1e6, 403.5e6)
    with pytest.raises(ValueError):
        model.pair_gain(time, drain1, drain2, tail, 1e6, 403.7e6)


# tones on exact bins

def tone_window(frequency=1e6, periods=4, samples=400):
    return np.arange(samples) * periods / frequency / samples


def test_a_tone_reads_its_amplitude_and_phase():
    time = tone_window()
    values = 0.3 * np.cos(2 * np.pi * 1e6 * time - 0.5) + 0.1 * np.cos(2 * np.pi * 2e6 * time) + 0.05
    found = model.tone(time, values, 1e6)
    assert abs(found) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(found) == pytest.approx(-0.5, abs=1e-9)
    assert abs(model.tone(time, values, 2e6)) == pytest.approx(0.1, rel=1e-9)


def test_a_tone_off_its_bins_or_with_garbled_samples_fails():
    time = tone_window()
    values = np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(ValueError, match="whole number"):
        model.tone(time, values, 1.1e6)
    garbled = values.copy()
    garbled[7] = np.nan
    with pytest.raises(ValueError):
        model.tone(time, garbled, 1e6)
    with pytest.raises(ValueError):
        model.tone(time[:-1], values, 1e6)
    uneven = time.copy()
    uneven[10] += 0.3 * (time[1] - time[0])
    with pytest.raises(ValueError, match="uniform"):
        model.tone(uneven, values, 1e6)


# intercept

def test_a_cubic_curve_has_its_textbook_intercept():
    # y = x - k x^3: the products reach the tones at A = sqrt(4 / (3 k))
    k = 3.0
    amplitudes = np.geomspace(1e-3, 2e-2, 6)
    products = model.two_tone_products(lambda x: x - k * x ** 3, amplitudes)
    assert model.intercept(amplitudes, *products) == pytest.approx(math.sqrt(4 / (3 * k)), rel=0.01)


def test_an_intercept_from_columns_of_unequal_length_or_no_level_fails():
    amplitudes = np.geomspace(1e-3, 2e-2, 6)
    products = model.two_tone_products(lambda x: x - x ** 3, amplitudes)
    with pytest.raises(ValueError):
        model.intercept(amplitudes[:-1], *products)
    with pytest.raises(ValueError):
        model.intercept(-amplitudes, *products)


def test_two_stages_cascade_with_the_second_referred_through_the_gain():
    assert model.cascade(1.0, 1.0, 1.0) == pytest.approx(1 / math.sqrt(2))
    # unequal stages in both orders
    assert model.cascade(1.0, 2.0, 4.0) == pytest.approx(1 / math.sqrt(1.25))
    assert model.cascade(4.0, 2.0, 1.0) == pytest.approx(1 / math.sqrt(1 / 16 + 4))
    with pytest.raises(ValueError):
        model.cascade(1.0, -2.0, 4.0)


def test_iip3_is_the_available_power_of_the_source():
    # 0.2 V at the gate, with a match gain of 0.5 and kin of 1, needs 0.4 V of EMF: 0.4 mW into 50 ohm, -3.98 dBm
    found = model.iip3_dbm(0.2, 10e-3, 1e9, 0.5, 1.0)
    assert found == pytest.approx(10 * math.log10(0.4), abs=1e-3)
    # a lower match gain needs more EMF for the same gate swing: 6 dB more
    assert model.iip3_dbm(0.2, 10e-3, 1e9, 0.25, 1.0) == pytest.approx(found + 6.02, abs=0.01)


# offset

def test_resistor_sigma_adds_head_and_body_terms():
    # body alone: 1 % um over sqrt(1 x 4 um2) is 0.5 %
    assert model.resistor_sigma(0.0, 1000.0, 1.0, 4.0, 0.0, 0.01) == pytest.approx(0.005)
    # head alone: 2 % um over sqrt(4 um) is 1 %, of a head that is half the resistor
    assert model.resistor_sigma(500.0, 500.0, 4.0, 1.0, 0.02, 0.0) == pytest.approx(0.005)
    with pytest.raises(ValueError):
        model.resistor_sigma(0.0, 1000.0, 0.0, 4.0, 0.0, 0.01)


def test_vt_sigma_falls_with_the_square_root_of_area():
    assert model.vt_sigma(5e-3, [1.0, 3.0]) == pytest.approx(2.5e-3)
    assert model.vt_sigma(5e-3, [16.0]) == pytest.approx(1.25e-3)
    with pytest.raises(ValueError):
        model.vt_sigma(5e-3, [1.0, -3.0])


def test_offset_terms_by_hand():
    # 0.5 V over 5 kohm is 100 uA; 1 % sigma gives 70.7 ohm between loads, 7.07 mV, shunted by 4/5
    found = model.offset(0.5, 0.01, 5e3, (1e-3, 2e-3), (1e-3, 3e-3), 0.1, 4e-3, 2e-3, 4e3)
    assert found.loads_v == pytest.approx(0.1e-3 * math.sqrt(2) * 50 * 4 / 5, rel=1e-9)
    assert found.switches_v == pytest.approx(math.hypot(1e-6, 6e-6) * 4e3, rel=1e-9)
    assert found.transconductor_v == pytest.approx(0.1 * 4e-3 * 2e-3 * 4e3, rel=1e-9)
    assert found.three_sigma_v == pytest.approx(3 * math.sqrt(found.loads_v ** 2 + found.switches_v ** 2
                                                              + found.transconductor_v ** 2))


def test_the_switch_sides_pair_each_gain_with_its_own_sigma():
    both = dict(drop_v=0.5, load_sigma=0.0, load_ohms=5e3, p0=0.0, gm_dc=4e-3, vt_sigma_transconductor=0.0,
                zload_dc=1e3)
    one = model.offset(vt_sigma_sides=(1e-3, 0.0), gate_gains=(2e-3, 1e-3), **both)
    other = model.offset(vt_sigma_sides=(0.0, 1e-3), gate_gains=(2e-3, 1e-3), **both)
    assert one.switches_v == pytest.approx(2e-3)
    assert other.switches_v == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        model.offset(vt_sigma_sides=(1e-3,), gate_gains=(2e-3, 1e-3), **both)
