import math

import numpy as np
import pytest

from culvert import lptv

KT = lptv.BOLTZMANN * 300.0
F_LO = 402.5e6
F_IF = 1e6

# hand case numbers
RS = 50.0
RG = 10.0
GAMMA = 1.0
GM3 = 2e-3
RL = 8.3e3
GM_ON = 10e-3


def square(samples, floor=1e-12):
    on = np.arange(samples) < samples // 2
    return np.where(on, GM_ON, floor), np.where(on, floor, GM_ON)


def soft(samples, sharpness=4.0, peak=2e-3):
    """Strong-inversion pair: each gm goes as the square root of its share of a tanh-steered tail current."""
    theta = 2 * np.pi * np.arange(samples) / samples
    share = (1 + np.tanh(sharpness * np.cos(theta))) / 2
    return peak * np.sqrt(share), peak * np.sqrt(1 - share)


def run(gm1, gm2, cp=0.0, **changes):
    inputs = dict(f_lo=F_LO, f_if=F_IF,
                  s_trans=4 * KT * (RS + RG + GAMMA / GM3) * GM3 ** 2,
                  s_src=4 * KT * RS * GM3 ** 2,
                  s_gate=4 * KT * 3e3,
                  s_switch=4 * KT * GAMMA * np.max(gm1),
                  v_flicker=1e-14,
                  s_load=8 * KT / RL)
    inputs.update(changes)
    return lptv.estimate(gm1, gm2, cp, **inputs)


def brute_force_p(order, cp, points=200001):
    """P_n(w_IF) of equation (2) by the trapezoid rule on a fine grid, independent of the module's sampled sums."""
    theta = np.linspace(0, 2 * np.pi, points)
    share = (1 + np.tanh(4.0 * np.cos(theta))) / 2
    gm1, gm2 = 2e-3 * np.sqrt(share), 2e-3 * np.sqrt(1 - share)
    omega = 2 * np.pi * (F_IF - order * F_LO)
    integrand = (gm1 - gm2) / (gm1 + gm2 + 1j * omega * cp) * np.exp(-1j * order * theta)
    return np.trapezoid(integrand, theta) / (2 * np.pi)


# hand case

def test_square_switching_gives_paper_factors():
    gm1, gm2 = square(8192)
    result = run(gm1, gm2, orders=1000)
    assert result.c == pytest.approx(2 / math.pi, abs=1e-3)
    assert result.alpha == pytest.approx(1.0, abs=1e-3)
    assert result.beta < 1e-6
    assert result.beta_eff < 1e-6
    assert abs(result.g0) < 1e-6


def test_square_switching_matches_closed_form_nf():
    gm1, gm2 = square(8192)
    result = run(gm1, gm2, orders=1000)
    signal = (4 / math.pi ** 2) * 4 * KT * RS * GM3 ** 2
    factor = (math.pi ** 2 / 4) * (1 + (RG + GAMMA / GM3) / RS) + (8 * KT / RL) / signal
    assert result.nf_db == pytest.approx(10 * math.log10(factor), abs=0.01)
    assert result.nf_db == pytest.approx(14.858, abs=0.01)


def test_square_switching_shares_add_up():
    gm1, gm2 = square(8192)
    result = run(gm1, gm2, orders=1000)
    shares = result.shares()
    assert sum(shares.values()) == pytest.approx(1.0)
    assert shares["transconductor"] > 0.85
    assert shares["loads"] == pytest.approx(2.97 / 30.6, rel=0.01)


# tail capacitance

def test_c_matches_brute_force_integration():
    gm1, gm2 = soft(400)
    for cp in (0.0, 100e-15, 300e-15):
        assert run(gm1, gm2, cp).c == pytest.approx(abs(brute_force_p(-1, cp)), rel=1e-4)


def test_c_falls_as_cp_grows():
    gm1, gm2 = soft(400)
    readings = [run(gm1, gm2, cp).c for cp in (0.0, 100e-15, 300e-15, 1e-12)]
    assert all(later < earlier for earlier, later in zip(readings, readings[1:]))
    assert readings[2] < 0.95 * readings[0]
    assert readings[3] < 0.75 * readings[0]


def test_swapped_switches_give_the_same_c():
    gm1, gm2 = soft(400)
    for cp in (0.0, 200e-15):
        forward, swapped = run(gm1, gm2, cp), run(gm2, gm1, cp)
        assert forward.c == pytest.approx(swapped.c, rel=1e-12)
        assert forward.alpha == pytest.approx(swapped.alpha, rel=1e-12)


def test_ideal_c_is_not_counted_twice():
    gm1, gm2 = square(8192)
    result = run(gm1, gm2, orders=1000)
    assert result.c > 0.6
    assert result.c * (2 / math.pi) < 0.45


# LO port and gate resistance

def test_gate_resistance_term_is_proportional_to_r():
    gm1, gm2 = soft(400)
    single = run(gm1, gm2, 150e-15, s_gate=4 * KT * 3e3)
    double = run(gm1, gm2, 150e-15, s_gate=4 * KT * 6e3)
    assert single.terms["lo_port"] > 0
    assert single.shares()["lo_port"] > 1e-3
    assert double.terms["lo_port"] == pytest.approx(2 * single.terms["lo_port"], rel=1e-9)
    assert double.nf_db > single.nf_db


def test_white_gate_noise_counts_both_gates():
    gm1, gm2 = soft(400)
    result = run(gm1, gm2, 150e-15, s_gate=4 * KT * 3e3)
    assert result.terms["lo_port"] == pytest.approx(2 * result.beta * 4 * KT * 3e3, rel=1e-6)


def test_gate_noise_at_if_acts_through_n_zero():
    gm1, gm2 = soft(400)

    def only_at_if(frequency):
        return 4 * KT * 3e3 if frequency < 10e6 else 0.0

    result = run(gm1, gm2, 150e-15, s_gate=only_at_if)
    assert result.terms["lo_port"] == pytest.approx(2 * abs(result.g0) ** 2 * 4 * KT * 3e3, rel=1e-6)


# transconductor bands

def test_transconductor_noise_is_weighted_by_its_own_band():
    gm1, gm2 = soft(400)
    forward = run(gm1, gm2, 150e-15)

    def only_near(centre):
        return lambda frequency: 1e-22 if abs(frequency - centre) < 1e3 else 0.0

    signal_band = run(gm1, gm2, 150e-15, s_trans=only_near(F_LO + F_IF))
    image_band = run(gm1, gm2, 150e-15, s_trans=only_near(F_LO - F_IF))
    assert signal_band.terms["transconductor"] == pytest.approx(forward.c ** 2 * 1e-22, rel=1e-9)
    image = abs(brute_force_p(1, 150e-15)) ** 2 * 1e-22
    assert image_band.terms["transconductor"] == pytest.approx(image, rel=1e-4)


def test_signal_uses_the_source_density_at_rf():
    gm1, gm2 = soft(400)
    result = run(gm1, gm2, 150e-15, s_src=lambda frequency: 2e-22 if frequency > F_LO else 0.0)
    assert result.signal == pytest.approx(result.c ** 2 * 2e-22, rel=1e-12)


# gm1max

def test_gm1_max_is_found_wherever_it_sits():
    gm1, gm2 = soft(400)
    early, late = gm1.copy(), gm1.copy()
    early[0], late[-1] = 1.5 * gm1.max(), 1.5 * gm1.max()
    assert run(early, gm2).gm1_max == pytest.approx(1.5 * gm1.max())
    assert run(late, gm2).gm1_max == pytest.approx(1.5 * gm1.max())


def test_gm1_max_is_the_first_switch_in_both_orders():
    gm1, gm2 = soft(400)
    gm2 = 1.3 * gm2
    assert run(gm1, gm2).gm1_max == pytest.approx(gm1.max())
    assert run(gm2, gm1).gm1_max == pytest.approx(gm2.max())


def test_switch_white_term_uses_beta_eff():
    gm1, gm2 = soft(400)
    result = run(gm1, gm2, 150e-15, s_switch=1e-23)
    assert result.terms["switch_white"] == pytest.approx(2 * result.beta_eff * 1e-23)
    assert result.beta_eff > 0.01


# missing or garbled input

@pytest.mark.parametrize("gm1, gm2, cp, orders", [
    (np.full(400, 1e-3), np.full(399, 1e-3), 0.0, 25),
    (np.array([]), np.array([]), 0.0, 25),
    (np.r_[np.nan, np.full(399, 1e-3)], np.full(400, 1e-3), 0.0, 25),
    (np.full(400, 1e-3), np.r_[np.full(399, 1e-3), np.nan], 0.0, 25),
    (np.r_[-1e-3, np.full(399, 1e-3)], np.full(400, 1e-3), 0.0, 25),
    (np.full(400, 1e-3), np.full(400, 1e-3), -1e-15, 25),
    (np.full(400, 1e-3), np.full(400, 1e-3), math.nan, 25),
    (np.full(100, 1e-3), np.full(100, 1e-3), 0.0, 25),
    (np.zeros(400), np.zeros(400), 0.0, 25),
    (np.full(400, 1e-3), np.full(400, 1e-3), 0.0, 0),
], ids=["lengths", "empty", "nan_gm1", "nan_gm2", "negative_gm", "negative_cp", "nan_cp", "few_samples",
        "no_conduction", "no_orders"])
def test_garbled_input_raises(gm1, gm2, cp, orders):
    with pytest.raises(ValueError):
        lptv.estimate(gm1, gm2, cp, F_LO, F_IF, 1e-22, 1e-22, 1e-17, 1e-23, 1e-14, 1e-24, orders=orders)


def test_density_that_goes_nan_raises():
    gm1, gm2 = soft(400)
    with pytest.raises(ValueError):
        run(gm1, gm2, s_gate=lambda frequency: math.nan)


def test_zero_tail_with_cp_zero_raises():
    gm1, gm2 = square(400, floor=0.0)
    gm1[0] = gm2[0] = 0.0
    with pytest.raises(ValueError):
        run(gm1, gm2)


# tables

def test_grid_lookup_is_exact_for_a_linear_function():
    axes = [np.linspace(0, 1.8, 37), np.array([0.2, 0.6, 1.0]), np.array([-0.4, -0.2, 0.0])]
    grid = np.meshgrid(*axes, indexing="ij")
    table = 1 + 2 * grid[0] - 3 * grid[1] + 0.5 * grid[2]
    points = np.array([[0.713, 0.35, -0.31], [1.8, 1.0, 0.0], [0.0, 0.2, -0.4]])
    expected = 1 + 2 * points[:, 0] - 3 * points[:, 1] + 0.5 * points[:, 2]
    assert lptv.grid_lookup(axes, table, points) == pytest.approx(expected, rel=1e-12)


def test_grid_lookup_refuses_points_outside():
    axes = [np.array([0.0, 1.0]), np.array([0.0, 1.0])]
    with pytest.raises(ValueError):
        lptv.grid_lookup(axes, np.zeros((2, 2)), [[0.5, 1.2]])
    with pytest.raises(ValueError):
        lptv.grid_lookup(axes, np.zeros((2, 2)), [[-0.1, 0.5]])
    with pytest.raises(ValueError):
        lptv.grid_lookup(axes, np.zeros((2, 3)), [[0.5, 0.5]])
    with pytest.raises(ValueError):
        lptv.grid_lookup(axes, np.full((2, 2), math.nan), [[0.5, 0.5]])


def test_tabulated_density_is_exact_at_its_points_and_refuses_outside():
    density = lptv.tabulated([1e6, 401.5e6, 403.5e6], [3e-22, 1e-22, 2e-22])
    assert density(403.5e6) == 2e-22
    assert density(1e6) == 3e-22
    with pytest.raises(ValueError):
        density(1e9)
    with pytest.raises(ValueError):
        lptv.tabulated([1e6, 2e6], [1e-22])
    with pytest.raises(ValueError):
        lptv.tabulated([1e6, 2e6], [1e-22, math.nan])
