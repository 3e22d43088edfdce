import cmath
import math

import numpy as np
import pytest

from culvert import irr

F_IF = 1e6


def q_of(i_phasor, g, phi_deg):
    """The Q phasor that lags I by 90 degrees less phi, with g times its amplitude."""
    return i_phasor * g * cmath.exp(1j * math.radians(phi_deg - 90))


# known answers

def test_one_degree_gives_41_2_db():
    found = irr.image_rejection(1.0, q_of(1.0, 1.0, 1.0))
    assert found.g == pytest.approx(1.0, rel=1e-12)
    assert found.phi_deg == pytest.approx(1.0, abs=1e-9)
    assert found.irr_db == pytest.approx(41.18, abs=0.01)


def test_ninety_degrees_gives_zero_db():
    found = irr.image_rejection(0.3 - 0.2j, q_of(0.3 - 0.2j, 1.0, 90.0))
    assert found.phi_deg == pytest.approx(90.0, abs=1e-9)
    assert found.irr_db == pytest.approx(0.0, abs=1e-9)


def test_i_and_q_exchanged_whole_read_minus_infinity():
    # Q leading I by 90 degrees is phi of 180
    found = irr.image_rejection(2e-3, 2e-3j)
    assert found.g == 1.0
    assert found.phi_deg == 180.0
    assert found.irr_db == -math.inf
    assert irr.image_rejection(1.0, q_of(1.0, 1.0, 180.0)).irr_db == -math.inf


def test_a_perfect_quadrature_reads_plus_infinity():
    found = irr.image_rejection(1.0 + 1.0j, (1.0 + 1.0j) * -1j)
    assert found.phi_deg == pytest.approx(0.0, abs=1e-12)
    assert found.irr_db == math.inf


def test_gain_error_alone_by_hand():
    # g = 1.02 with no phase error: (2.02 / 0.02)^2, 40.09 dB
    found = irr.image_rejection(1.0, q_of(1.0, 1.02, 0.0))
    assert found.irr_db == pytest.approx(20 * math.log10(101), abs=1e-6)
    assert found.irr_db == pytest.approx(40.09, abs=0.01)


@pytest.mark.parametrize("g, phi_deg", [(1.0, 1.0), (1.05, 0.0), (0.97, -2.5), (1.3, 30.0), (0.5, 179.0)])
def test_the_cosine_form_holds(g, phi_deg):
    cosine = math.cos(math.radians(phi_deg))
    expected = 10 * math.log10((1 + 2 * g * cosine + g ** 2) / (1 - 2 * g * cosine + g ** 2))
    found = irr.image_rejection(0.7j, q_of(0.7j, g, phi_deg))
    assert found.irr_db == pytest.approx(expected, abs=1e-9)


# unequal amplitudes and signs

@pytest.mark.parametrize("phi_deg", [0.0, 1.5, -4.0])
def test_g_and_its_inverse_give_the_same_rejection(phi_deg):
    larger = irr.image_rejection(1.0, q_of(1.0, 1.1, phi_deg))
    smaller = irr.image_rejection(1.0, q_of(1.0, 1 / 1.1, phi_deg))
    assert larger.g == pytest.approx(1.1)
    assert smaller.g == pytest.approx(1 / 1.1)
    assert larger.irr_db == pytest.approx(smaller.irr_db, abs=1e-9)
    # I taller than Q gives the same as Q taller than I
    swapped = irr.image_rejection(1.1, q_of(1.0, 1.0, phi_deg))
    assert swapped.irr_db == pytest.approx(larger.irr_db, abs=1e-9)


def test_q_leading_i_reads_phi_near_180():
    found = irr.image_rejection(1.0, cmath.exp(1j * math.radians(89.0)))
    assert found.phi_deg == pytest.approx(179.0, abs=1e-9)
    assert found.irr_db == pytest.approx(-41.18, abs=0.01)


def test_phase_error_sign_follows_q():
    # Q lagging I by less than 90 degrees is a positive phase error, by more a negative one
    assert irr.image_rejection(1.0, q_of(1.0, 1.0, 2.0)).phi_deg == pytest.approx(2.0)
    assert irr.image_rejection(1.0, q_of(1.0, 1.0, -2.0)).phi_deg == pytest.approx(-2.0)


def test_phi_stays_in_its_interval():
    for phi_deg in (-179.5, -90.0, 0.0, 90.0, 179.5, 180.0):
        found = irr.image_rejection(1.0, q_of(1.0, 1.0, phi_deg)).phi_deg
        assert -180 < found <= 180
        assert found == pytest.approx(phi_deg, abs=1e-9)


# from waveforms

def waveforms(g, phi_deg, periods=4, samples=4000, start=0.3e-6):
    """Differential I and Q at the IF with a common DC, LO feedthrough and a second harmonic beside them."""
    time = start + np.arange(samples) * periods / F_IF / samples
    omega = 2 * np.pi * F_IF
    i_values = 0.05 * np.cos(omega * time + 0.4) + 0.01 + 3e-3 * np.cos(2 * omega * time)
    q_values = (0.05 * g * np.sin(omega * time + 0.4 + math.radians(phi_deg)) - 0.02
                + 2e-3 * np.cos(200 * omega * time))
    return time, i_values, q_values


def test_sines_with_a_known_error_read_it_back():
    time, i_values, q_values = waveforms(1.02, 0.0)
    i_phasor, q_phasor = irr.phasors(time, i_values, q_values, F_IF)
    assert abs(i_phasor) == pytest.approx(0.05, rel=1e-9)
    found = irr.image_rejection(i_phasor, q_phasor)
    assert found.g == pytest.approx(1.02, rel=1e-9)
    assert found.phi_deg == pytest.approx(0.0, abs=1e-7)
    assert found.irr_db == pytest.approx(40.09, abs=0.01)


def test_sines_with_a_phase_error_read_it_back():
    time, i_values, q_values = waveforms(1.0, 1.0)
    found = irr.image_rejection(*irr.phasors(time, i_values, q_values, F_IF))
    assert found.phi_deg == pytest.approx(1.0, abs=1e-7)
    assert found.irr_db == pytest.approx(41.18, abs=0.01)


def test_an_image_tone_through_ideal_quadrature_mixing_reads_its_own_rejection():
    # a wanted tone above the lo and an image tone below it, mixed with an ideal lo whose Q phase leads by 90
    # degrees; the IF holds both, so the rejection reads the ratio of wanted to image, 20 dB
    f_lo = 50 * F_IF
    time = np.arange(40000) * 4 / F_IF / 40000
    rf = np.cos(2 * np.pi * (f_lo + F_IF) * time) + 0.1 * np.cos(2 * np.pi * (f_lo - F_IF) * time)
    i_mixed = rf * np.cos(2 * np.pi * f_lo * time)
    q_mixed = rf * np.cos(2 * np.pi * f_lo * time + math.pi / 2)
    found = irr.image_rejection(*irr.phasors(time, i_mixed, q_mixed, F_IF))
    assert found.irr_db == pytest.approx(20.0, abs=1e-6)


# garbled or missing input

@pytest.mark.parametrize("i_phasor, q_phasor", [
    (0.0, 1j), (1.0, 0), (complex(math.nan, 0), 1j), (1.0, complex(0, math.inf)), (math.nan, 1j),
    ("1+0j", 1j), (None, 1j), (1.0, [1j]), (True, 1j),
])
def test_a_garbled_phasor_fails(i_phasor, q_phasor):
    with pytest.raises(ValueError):
        irr.image_rejection(i_phasor, q_phasor)


def test_waveforms_off_their_bin_or_uneven_fail():
    time, i_values, q_values = waveforms(1.0, 0.0)
    with pytest.raises(ValueError, match="whole number"):
        irr.phasors(time, i_values, q_values, 1.1 * F_IF)
    with pytest.raises(ValueError, match="whole number"):
        irr.phasors(time[:-7], i_values[:-7], q_values[:-7], F_IF)
    uneven = time.copy()
    uneven[100] += 0.4 * (time[1] - time[0])
    with pytest.raises(ValueError, match="uniform"):
        irr.phasors(uneven, i_values, q_values, F_IF)


def test_waveforms_of_unequal_length_or_missing_fail():
    time, i_values, q_values = waveforms(1.0, 0.0)
    with pytest.raises(ValueError, match="one count"):
        irr.phasors(time, i_values, q_values[:-1], F_IF)
    with pytest.raises(ValueError, match="one count"):
        irr.phasors(time, i_values[:-1], q_values, F_IF)
    with pytest.raises(ValueError):
        irr.phasors(time, i_values, [], F_IF)
    garbled = q_values.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        irr.phasors(time, i_values, garbled, F_IF)
    for frequency in (0.0, -F_IF, math.nan):
        with pytest.raises(ValueError):
            irr.phasors(time, i_values, q_values, frequency)


def test_a_silent_q_output_fails():
    time, i_values, _ = waveforms(1.0, 0.0)
    i_phasor, q_phasor = irr.phasors(time, i_values, np.zeros_like(time), F_IF)
    with pytest.raises(ValueError, match="Q phasor is zero"):
        irr.image_rejection(i_phasor, q_phasor)
