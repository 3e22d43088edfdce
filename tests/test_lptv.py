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


def soft(samples, sharpness=4.0, peak=2e-3, skew=0.0):
    """Strong-inversion pair: each gm goes as the square root of its share of a tanh-steered tail current."""
    return soft_at(2 * np.pi * np.arange(samples) / samples, sharpness, peak, skew)


def soft_at(theta, sharpness=4.0, peak=2e-3, skew=0.0):
    share = (1 + np.tanh(sharpness * np.cos(theta) + skew)) / 2
    return peak * np.sqrt(share), peak * np.sqrt(1 - share)


def uneven(samples):
    """A pair whose switch 2 conducts longer and harder than switch 1."""
    gm1, gm2 = soft(samples, skew=-0.4)
    return gm1, 1.3 * gm2


def lopsided_at(theta):
    """The soft pair with its phase warped, so that one edge is faster than the other and the waveforms are not
    even in time."""
    return soft_at(theta + 0.6 * np.cos(theta))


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


# hand case, frozen tail

def test_square_switching_gives_paper_factors():
    gm1, gm2 = square(8192)
    result = run(gm1, gm2, orders=1000, method="frozen")
    assert result.c == pytest.approx(2 / math.pi, abs=1e-3)
    assert result.alpha == pytest.approx(1.0, abs=1e-3)
    assert result.beta < 1e-6
    assert result.beta_eff < 1e-6
    assert abs(result.g0) < 1e-6


def test_square_switching_matches_closed_form_nf():
    gm1, gm2 = square(8192)
    result = run(gm1, gm2, orders=1000, method="frozen")
    signal = (4 / math.pi ** 2) * 4 * KT * RS * GM3 ** 2
    factor = (math.pi ** 2 / 4) * (1 + (RG + GAMMA / GM3) / RS) + (8 * KT / RL) / signal
    assert result.nf_db == pytest.approx(10 * math.log10(factor), abs=0.01)
    assert result.nf_db == pytest.approx(14.858, abs=0.01)


def test_square_switching_shares_add_up():
    gm1, gm2 = square(8192)
    result = run(gm1, gm2, orders=1000, method="frozen")
    shares = result.shares()
    assert sum(shares.values()) == pytest.approx(1.0)
    assert shares["transconductor"] > 0.85
    assert shares["loads"] == pytest.approx(2.97 / 30.6, rel=0.01)


# hand case, periodic tail

def test_square_switching_gives_paper_factors_periodic():
    gm1, gm2 = square(8192)
    result = lptv.periodic(gm1, gm2, 0.0, F_LO, F_IF, 500, 500)
    assert result.c == pytest.approx(2 / math.pi, rel=1e-6)
    assert result.alpha == pytest.approx(1.0, abs=1e-3)

    # a step's harmonics fall as 1/n, so the truncated products leave beta_eff near 1/harmonics, not zero
    assert result.beta_eff < 1e-3
    assert result.beta < 1e-3 * GM_ON ** 2
    assert abs(result.g0) < 1e-3 * GM_ON


def test_square_switching_matches_closed_form_nf_periodic():
    # the step leaves G near 4e-4 GM_ON instead of zero, which would lift the gate and flicker terms by 0.2 dB,
    # so both are silent in this case
    gm1, gm2 = square(8192)
    result = run(gm1, gm2, orders=500, harmonics=500, s_gate=0.0, v_flicker=0.0)
    assert result.nf_db == pytest.approx(14.858, abs=0.01)
    assert result.shares()["loads"] == pytest.approx(2.97 / 30.6, rel=0.01)


@pytest.mark.parametrize("waveform", [soft, uneven], ids=["soft", "uneven"])
def test_both_solutions_agree_at_cp_zero(waveform):
    gm1, gm2 = waveform(400)
    tail_periodic = lptv.periodic(gm1, gm2, 0.0, F_LO, F_IF, 25)
    tail_frozen = lptv.frozen(gm1, gm2, 0.0, F_LO, F_IF, 25)
    for name, scale in (("p", 1.0), ("g", GM_ON), ("h", GM_ON), ("g_eff", 1.0)):
        assert np.allclose(getattr(tail_periodic, name), getattr(tail_frozen, name), rtol=1e-9, atol=1e-12 * scale)
    for name in ("c", "alpha", "beta", "beta_eff"):
        assert getattr(tail_periodic, name) == pytest.approx(getattr(tail_frozen, name), rel=1e-9)
    assert run(gm1, gm2).nf_db == pytest.approx(run(gm1, gm2, method="frozen").nf_db, abs=1e-6)


# periodic tail with cp, steered pair of constant total conductance

STEERED_S = 2e-3
DEPTH = 0.8
CP_STEERED = 300e-15


def steered(samples):
    theta = 2 * np.pi * np.arange(samples) / samples
    return STEERED_S * (1 + DEPTH * np.cos(theta)) / 2, STEERED_S * (1 - DEPTH * np.cos(theta)) / 2


def tail_admittance(order):
    """G + j w Cp at the harmonic f_if + order f_lo, the only load a constant total conductance leaves."""
    return STEERED_S + 2j * math.pi * (F_IF + order * F_LO) * CP_STEERED


def test_steered_pair_matches_hand_transfers():
    # gm1 - gm2 = G m cos, so current at the tail mixes by one lo harmonic and no more
    result = lptv.periodic(*steered(64), CP_STEERED, F_LO, F_IF, 4)
    difference = STEERED_S * DEPTH / 2
    assert result.at("p", -1) == pytest.approx(difference / tail_admittance(1), rel=1e-9)
    assert result.at("p", 1) == pytest.approx(difference / tail_admittance(-1), rel=1e-9)
    assert abs(result.at("p", 0)) < 1e-12
    assert abs(result.at("p", 2)) < 1e-12

    # gate of switch 1: what gm1 v_g puts at the tail at f_if +- f_lo returns to the IF through gm1 - gm2
    g0 = STEERED_S / 2 - (STEERED_S * DEPTH) ** 2 / 8 * (1 / tail_admittance(1) + 1 / tail_admittance(-1))
    assert result.at("g", 0) == pytest.approx(g0, rel=1e-9)
    g_upper = STEERED_S * DEPTH / 4 - difference * (STEERED_S / 2) / tail_admittance(1)
    assert result.at("g", -1) == pytest.approx(g_upper, rel=1e-9)


def test_steered_pair_shows_what_the_frozen_tail_leaves_out():
    tail_periodic = lptv.periodic(*steered(64), CP_STEERED, F_LO, F_IF, 4)
    tail_frozen = lptv.frozen(*steered(64), CP_STEERED, F_LO, F_IF, 4)
    assert tail_frozen.c == pytest.approx(tail_periodic.c, rel=1e-9)
    assert abs(tail_frozen.g0 / tail_periodic.g0 - 1) > 0.05


# periodic tail with cp, against a time-stepped transient of the node

STEP_LO = 400e6
STEP_IF = 10e6
STEPS_PER_PERIOD = 256


def transient_if_amplitude(injection, through_switch1, cp, pair_at=soft_at):
    """IF amplitude of the differential output current of the tail node, from rest, by RK4 with a fixed step over
    two IF periods, the second one kept. injection(t, gm1) is the current into the tail (A). Injected through
    switch 1 itself it also reaches the output directly."""
    step = 1 / (STEP_LO * STEPS_PER_PERIOD)
    count = 2 * int(round(STEP_LO / STEP_IF)) * STEPS_PER_PERIOD
    time = step * np.arange(2 * count + 1) / 2
    gm1, gm2 = pair_at(2 * np.pi * STEP_LO * time)
    source = injection(time, gm1)
    total = (gm1 + gm2).tolist()
    current = source.tolist()

    def slope(index, volts):
        return (current[index] - total[index] * volts) / cp

    volts = 0.0
    node = np.empty(count)
    for index in range(count):
        node[index] = volts
        k1 = slope(2 * index, volts)
        k2 = slope(2 * index + 1, volts + step * k1 / 2)
        k3 = slope(2 * index + 1, volts + step * k2 / 2)
        k4 = slope(2 * index + 2, volts + step * k3)
        volts += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6

    start = count // 2
    at = slice(2 * start, 2 * count, 2)
    output = (source[at] if through_switch1 else 0) - (gm1[at] - gm2[at]) * node[start:]
    return 2 * abs(np.mean(output * np.exp(-2j * np.pi * STEP_IF * time[at])))


@pytest.mark.parametrize("pair_at", [soft_at, lopsided_at], ids=["soft", "lopsided"])
@pytest.mark.parametrize("name, order, through_switch1, scaled", [
    ("p", -1, False, False),
    ("p", 1, False, False),
    ("g", 0, True, False),
    ("g_eff", -1, True, True),
], ids=["p_rf", "p_image", "g_if", "g_eff_rf"])
def test_periodic_tail_matches_time_stepped_node(pair_at, name, order, through_switch1, scaled):
    cp = 300e-15
    frequency = STEP_IF - order * STEP_LO
    gm1, gm2 = pair_at(2 * np.pi * np.arange(400) / 400)
    peak = float(np.max(gm1))

    def injection(time, gm1):
        if name == "p":
            amplitude = 1.0
        elif scaled:
            amplitude = np.sqrt(gm1 / peak)
        else:
            amplitude = gm1
        return amplitude * np.cos(2 * np.pi * frequency * time)

    expected = transient_if_amplitude(injection, through_switch1, cp, pair_at)
    assert abs(lptv.periodic(gm1, gm2, cp, STEP_LO, STEP_IF, 4).at(name, order)) == pytest.approx(expected, rel=1e-4)


def test_frozen_tail_misses_the_time_stepped_node():
    cp = 300e-15
    expected = transient_if_amplitude(lambda time, gm1: gm1 * np.cos(2 * np.pi * STEP_IF * time), True, cp)
    gm1, gm2 = soft(400)
    assert abs(lptv.frozen(gm1, gm2, cp, STEP_LO, STEP_IF, 4).g0) < 0.9 * expected


# tail capacitance

def test_c_matches_brute_force_integration():
    gm1, gm2 = soft(400)
    for cp in (0.0, 100e-15, 300e-15):
        assert run(gm1, gm2, cp, method="frozen").c == pytest.approx(abs(brute_force_p(-1, cp)), rel=1e-4)


@pytest.mark.parametrize("method", ["periodic", "frozen"])
def test_c_falls_as_cp_grows(method):
    gm1, gm2 = soft(400)
    readings = [run(gm1, gm2, cp, method=method).c for cp in (0.0, 100e-15, 300e-15, 1e-12)]
    assert all(later < earlier for earlier, later in zip(readings, readings[1:]))
    assert readings[2] < 0.95 * readings[0]
    assert readings[3] < 0.75 * readings[0]


def test_beta_eff_and_flicker_rise_with_cp_in_the_periodic_tail():
    gm1, gm2 = soft(400)
    plain, loaded = run(gm1, gm2, 0.0), run(gm1, gm2, 300e-15)
    assert loaded.beta_eff > 1.1 * plain.beta_eff
    assert abs(loaded.g0) > 1.1 * abs(plain.g0)
    assert loaded.beta_eff > 1.1 * run(gm1, gm2, 300e-15, method="frozen").beta_eff


@pytest.mark.parametrize("method", ["periodic", "frozen"])
def test_swapped_switches_give_the_same_c(method):
    gm1, gm2 = soft(400)
    for cp in (0.0, 200e-15):
        forward, swapped = run(gm1, gm2, cp, method=method), run(gm2, gm1, cp, method=method)
        assert forward.c == pytest.approx(swapped.c, rel=1e-12)
        assert forward.alpha == pytest.approx(swapped.alpha, rel=1e-12)


@pytest.mark.parametrize("cp", [0.0, 200e-15])
def test_swapped_uneven_switches_flip_p_and_trade_g_for_h(cp):
    gm1, gm2 = uneven(400)
    forward = lptv.periodic(gm1, gm2, cp, F_LO, F_IF, 25)
    swapped = lptv.periodic(gm2, gm1, cp, F_LO, F_IF, 25)
    assert swapped.c == pytest.approx(forward.c, rel=1e-9)
    assert swapped.alpha == pytest.approx(forward.alpha, rel=1e-9)
    assert np.allclose(swapped.p, -forward.p, rtol=1e-9, atol=1e-15)
    assert np.allclose(swapped.g, forward.h, rtol=1e-9, atol=1e-15)
    assert abs(forward.at("p", -1).real) > 0.1
    assert forward.beta_eff != pytest.approx(swapped.beta_eff, rel=1e-3)


def test_ideal_c_is_not_counted_twice():
    gm1, gm2 = square(8192)
    result = run(gm1, gm2, orders=1000, method="frozen")
    assert result.c > 0.6
    assert result.c * (2 / math.pi) < 0.45


def test_truncation_at_the_default_holds_on_a_smooth_pair():
    gm1, gm2 = soft(200)
    chosen = lptv.periodic(gm1, gm2, 150e-15, F_LO, F_IF, 25)
    doubled = lptv.periodic(gm1, gm2, 150e-15, F_LO, F_IF, 25, 2 * lptv.HARMONICS)
    assert doubled.c == pytest.approx(chosen.c, rel=1e-3)
    assert doubled.beta_eff == pytest.approx(chosen.beta_eff, rel=1e-3)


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

@pytest.mark.parametrize("method", ["periodic", "frozen"])
def test_transconductor_noise_is_weighted_by_its_own_band(method):
    gm1, gm2 = soft(400)
    forward = run(gm1, gm2, 150e-15, method=method)

    def only_near(centre):
        return lambda frequency: 1e-22 if abs(frequency - centre) < 1e3 else 0.0

    signal_band = run(gm1, gm2, 150e-15, s_trans=only_near(F_LO + F_IF), method=method)
    image_band = run(gm1, gm2, 150e-15, s_trans=only_near(F_LO - F_IF), method=method)
    assert signal_band.terms["transconductor"] == pytest.approx(forward.c ** 2 * 1e-22, rel=1e-9)
    image = abs(forward.transfers.at("p", 1)) ** 2 * 1e-22
    assert image_band.terms["transconductor"] == pytest.approx(image, rel=1e-9)
    if method == "frozen":
        assert image == pytest.approx(abs(brute_force_p(1, 150e-15)) ** 2 * 1e-22, rel=1e-4)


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


@pytest.mark.parametrize("gm1, gm2, cp, orders, harmonics", [
    (np.full(400, 1e-3), np.full(399, 1e-3), 0.0, 25, 50),
    (np.array([]), np.array([]), 0.0, 25, 50),
    (np.r_[np.nan, np.full(399, 1e-3)], np.full(400, 1e-3), 0.0, 25, 50),
    (np.full(400, 1e-3), np.full(400, 1e-3), -1e-15, 25, 50),
    (np.full(400, 1e-3), np.full(400, 1e-3), math.inf, 25, 50),
    (np.full(400, 1e-3), np.full(400, 1e-3), 0.0, 25, 24),
    (np.full(400, 1e-3), np.full(400, 1e-3), 0.0, 25, 50.0),
    (np.r_[0.0, np.full(399, 1e-3)], np.r_[0.0, np.full(399, 1e-3)], 0.0, 25, 50),
], ids=["lengths", "empty", "nan", "negative_cp", "infinite_cp", "harmonics_under_orders", "harmonics_not_integer",
        "zero_tail"])
def test_periodic_refuses_garbled_input(gm1, gm2, cp, orders, harmonics):
    with pytest.raises(ValueError):
        lptv.periodic(gm1, gm2, cp, F_LO, F_IF, orders, harmonics)


@pytest.mark.parametrize("f_lo, f_if", [(0.0, F_IF), (F_LO, -F_IF), (math.nan, F_IF)])
def test_periodic_refuses_bad_frequencies(f_lo, f_if):
    gm1, gm2 = soft(400)
    with pytest.raises(ValueError):
        lptv.periodic(gm1, gm2, 100e-15, f_lo, f_if, 25)


def test_unknown_method_raises():
    gm1, gm2 = soft(400)
    with pytest.raises(ValueError):
        run(gm1, gm2, method="quasi_static")


def test_density_that_goes_nan_raises():
    gm1, gm2 = soft(400)
    with pytest.raises(ValueError):
        run(gm1, gm2, s_gate=lambda frequency: math.nan)


def test_zero_tail_with_cp_zero_raises():
    gm1, gm2 = square(400, floor=0.0)
    gm1[0] = gm2[0] = 0.0
    with pytest.raises(ValueError):
        run(gm1, gm2)


# switches' own conductances, drains on the if load, shunt and cp over the harmonics

def test_the_defaults_are_the_held_drain_solution():
    gm1, gm2 = uneven(400)
    plain = lptv.periodic(gm1, gm2, 200e-15, F_LO, F_IF, 25)
    spelled = lptv.periodic(gm1, gm2, 200e-15, F_LO, F_IF, 25, source=(gm1, gm2), drain=(0 * gm1, 0 * gm2),
                            load=0.0, shunt=0.0)
    for name in ("p", "g", "h", "g_eff", "tail_impedance"):
        assert np.array_equal(getattr(plain, name), getattr(spelled, name))
    assert plain.output_conductance == 0


def test_source_conductance_trades_against_cp_and_leaves_the_gate_gain_on_gm():
    # doubling the conductance at each source is halving Cp for the steering, while a gate volt still moves gm
    gm1, gm2 = uneven(400)
    doubled = lptv.periodic(gm1, gm2, 300e-15, F_LO, F_IF, 25, source=(2 * gm1, 2 * gm2))
    halved = lptv.periodic(gm1, gm2, 150e-15, F_LO, F_IF, 25)
    assert np.allclose(doubled.p, halved.p, rtol=1e-9, atol=1e-15)
    assert np.allclose(doubled.g, halved.g, rtol=1e-9, atol=1e-15 * GM_ON)
    assert doubled.c > lptv.periodic(gm1, gm2, 300e-15, F_LO, F_IF, 25).c


SHUNT_S = 10e-3
DRAIN_S = 1e-3
LOAD_OHMS = 10e3


def square_with_drains(samples=8192):
    gm1, gm2 = square(samples)
    return gm1, gm2, DRAIN_S * (gm1 > GM_ON / 2), DRAIN_S * (gm2 > GM_ON / 2)


@pytest.mark.parametrize("load", [LOAD_OHMS, LOAD_OHMS * (1 - 1j)], ids=["resistive", "complex"])
def test_square_pair_with_a_shunt_divides_by_its_output_conductance(load):
    # with a shunt Gs at the tail the on switch takes G / (G + Gs) of the current, and an IF volt at its drain
    # moves gds Gs / (G + Gs) through it, so the load sees the pair as that conductance
    gm1, gm2, drain1, drain2 = square_with_drains()
    share = GM_ON / (GM_ON + SHUNT_S)
    held = lptv.periodic(gm1, gm2, 0.0, F_LO, F_IF, 25, 500, shunt=SHUNT_S)
    loaded = lptv.periodic(gm1, gm2, 0.0, F_LO, F_IF, 25, 500, drain=(drain1, drain2), load=load, shunt=SHUNT_S)
    output = DRAIN_S * (1 - share)
    assert held.c == pytest.approx(2 / math.pi * share, rel=1e-6)
    assert np.allclose(held.tail_impedance, 1 / (GM_ON + SHUNT_S), rtol=1e-9)
    assert loaded.output_conductance == pytest.approx(output, rel=2e-3)
    assert loaded.c == pytest.approx(held.c / abs(1 + load * output / 2), rel=2e-3)
    assert np.allclose(loaded.p, held.p / (1 + load * loaded.output_conductance / 2), rtol=1e-9, atol=1e-15)


def test_a_pair_on_a_current_source_tail_has_no_output_conductance():
    # with nothing but the switches at the tail, the drain current of the on switch cannot change; the step's
    # truncated harmonics leave about 1e-3 of gds
    gm1, gm2, drain1, drain2 = square_with_drains()
    result = lptv.periodic(gm1, gm2, 0.0, F_LO, F_IF, 25, 500, drain=(drain1, drain2), load=LOAD_OHMS)
    assert abs(result.output_conductance) < 2e-3 * DRAIN_S
    assert result.c == pytest.approx(2 / math.pi, rel=1e-2)


def test_uneven_drains_in_both_orders_give_the_same_c():
    gm1, gm2 = uneven(400)
    drain1, drain2 = 0.05 * gm1, 0.02 * gm2
    forward = lptv.periodic(gm1, gm2, 200e-15, F_LO, F_IF, 25, drain=(drain1, drain2), load=LOAD_OHMS,
                            shunt=1e-4)
    swapped = lptv.periodic(gm2, gm1, 200e-15, F_LO, F_IF, 25, drain=(drain2, drain1), load=LOAD_OHMS,
                            shunt=1e-4)
    assert swapped.c == pytest.approx(forward.c, rel=1e-9)
    assert swapped.output_conductance == pytest.approx(forward.output_conductance, rel=1e-9)
    assert forward.output_conductance.real > 0


def test_steered_pair_takes_cp_and_shunt_at_each_harmonic_frequency():
    # Cp of 300 fF below 402 MHz and 100 fF above it: P_-1 sees the RF at 403.5 MHz, P_1 the image at 401.5 MHz
    def capacitance(frequency):
        return CP_STEERED if frequency < 402e6 else CP_STEERED / 3

    result = lptv.periodic(*steered(64), capacitance, F_LO, F_IF, 4, shunt=1e-4)
    difference = STEERED_S * DEPTH / 2
    rf = STEERED_S + 1e-4 + 2j * math.pi * (F_IF + F_LO) * CP_STEERED / 3
    image = STEERED_S + 1e-4 + 2j * math.pi * (F_IF - F_LO) * CP_STEERED
    assert result.at("p", -1) == pytest.approx(difference / rf, rel=1e-9)
    assert result.at("p", 1) == pytest.approx(difference / image, rel=1e-9)
    assert result.at("tail_impedance", -1) == pytest.approx(1 / rf, rel=1e-9)
    assert result.at("tail_impedance", 1) == pytest.approx(1 / image, rel=1e-9)


def test_cp_as_a_constant_function_is_cp():
    gm1, gm2 = uneven(400)
    constant = lptv.periodic(gm1, gm2, 200e-15, F_LO, F_IF, 25)
    called = lptv.periodic(gm1, gm2, lambda frequency: 200e-15, F_LO, F_IF, 25)
    assert np.array_equal(constant.p, called.p)
    with pytest.raises(ValueError):
        lptv.frozen(gm1, gm2, lambda frequency: 200e-15, F_LO, F_IF, 25)


@pytest.mark.parametrize("changes", [
    dict(source=(np.full(399, 1e-3), np.full(400, 1e-3))),
    dict(source=(np.full(400, 1e-3),)),
    dict(source=(np.full(400, -1e-3), np.full(400, 1e-3))),
    dict(drain=(np.full(400, 1e-4), np.r_[np.nan, np.full(399, 1e-4)])),
    dict(load=complex(math.nan, 0)),
    dict(load="garbled"),
    dict(shunt=-1e-6),
    dict(cp=lambda frequency: -1e-15),
    dict(cp=lambda frequency: math.nan),
], ids=["source_length", "one_source", "negative_source", "nan_drain", "nan_load", "garbled_load",
        "negative_shunt", "negative_cp_at_a_frequency", "nan_cp_at_a_frequency"])
def test_periodic_refuses_garbled_tail_parts(changes):
    arguments = dict(cp=100e-15)
    arguments.update(changes)
    with pytest.raises(ValueError):
        lptv.periodic(np.full(400, 1e-3), np.full(400, 1e-3), arguments.pop("cp"), F_LO, F_IF, 25, **arguments)


# four switches on one tail: I and Q branches

QUADRATURE_SIDES = [("i", 1), ("i", -1), ("q", 1), ("q", -1)]


def quarters(samples, floor=1e-12):
    """Ideal quarter-period switching in the order of QUADRATURE_SIDES: Q+ leads I+ by a quarter period."""
    quarter = (np.arange(samples) + samples // 8) % samples // (samples // 4)
    return [np.where(quarter == slot, GM_ON, floor) for slot in (1, 3, 0, 2)]


def quadrature_at(theta, sharpness=8.0, peak=2e-3):
    """Four sine LO phases at 0, 180, -90 and 90 degrees of theta: each switch's gm goes as the square root of its
    exponential share of the tail current."""
    phases = np.array([0.0, np.pi, -np.pi / 2, np.pi / 2])
    weight = np.exp(sharpness * np.cos(np.asarray(theta)[None, :] - phases[:, None]))
    return list(peak * np.sqrt(weight / weight.sum(axis=0)))


def quadrature(samples, **shape):
    return quadrature_at(2 * np.pi * np.arange(samples) / samples, **shape)


def test_quarter_period_switching_gives_root_two_over_pi_each_branch():
    found = lptv.periodic_branches(quarters(8192), QUADRATURE_SIDES, 0.0, F_LO, F_IF, 500, 500)
    for branch in ("i", "q"):
        assert found[branch].c == pytest.approx(math.sqrt(2) / math.pi, rel=1e-6)
        # the tail current reaches a branch half the time, so alpha is 1/2 and not the pair's 1
        assert found[branch].alpha == pytest.approx(0.5, abs=1e-3)
        assert found[branch].beta_eff < 1e-3
    assert found["q"].at("p", -1) == pytest.approx(-1j * found["i"].at("p", -1), rel=1e-9)


@pytest.mark.parametrize("cp", [0.0, 200e-15])
def test_i_and_q_branches_are_alike_and_a_quarter_period_apart(cp):
    found = lptv.periodic_branches(quadrature(400), QUADRATURE_SIDES, cp, F_LO, F_IF, 25)
    i_branch, q_branch = found["i"], found["q"]
    assert q_branch.c == pytest.approx(i_branch.c, rel=1e-9)
    assert q_branch.alpha == pytest.approx(i_branch.alpha, rel=1e-9)
    assert q_branch.beta_eff == pytest.approx(i_branch.beta_eff, rel=1e-9)
    # the signal above the lo reaches Q 90 degrees behind I, and the image 90 degrees ahead
    rf = q_branch.at("p", -1) / i_branch.at("p", -1)
    image = q_branch.at("p", 1) / i_branch.at("p", 1)
    assert abs(rf) == pytest.approx(1.0, rel=1e-9)
    assert np.degrees(np.angle(rf)) == pytest.approx(-90.0, abs=1e-6)
    assert np.degrees(np.angle(image)) == pytest.approx(90.0, abs=1e-6)


def test_soft_quadrature_c_lies_under_the_quarter_period_value():
    found = lptv.periodic_branches(quadrature(400), QUADRATURE_SIDES, 0.0, F_LO, F_IF, 25)
    assert 0.38 < found["i"].c < math.sqrt(2) / math.pi
    assert found["i"].c == pytest.approx(0.4237, abs=1e-4)
    assert lptv.periodic_branches(quadrature(400), QUADRATURE_SIDES, 200e-15, F_LO, F_IF, 25)["i"].c < found["i"].c


def dead_pair(gm1, gm2):
    return [gm1, gm2, np.zeros_like(gm1), np.zeros_like(gm1)]


def test_four_switches_with_two_dead_give_two_over_pi():
    gm1, gm2 = square(8192)
    found = lptv.periodic_branches(dead_pair(gm1, gm2), QUADRATURE_SIDES, 0.0, F_LO, F_IF, 500, 500)
    assert found["i"].c == pytest.approx(2 / math.pi, rel=1e-6)
    assert found["i"].alpha == pytest.approx(1.0, abs=1e-3)
    assert found["q"].c == 0


@pytest.mark.parametrize("waveform", [soft, uneven], ids=["soft", "uneven"])
def test_four_switches_with_two_dead_are_the_pair(waveform):
    gm1, gm2 = waveform(400)
    tail = dict(source=(1.2 * gm1 + 1e-5, 1.3 * gm2 + 1e-5), drain=(0.05 * gm1, 0.03 * gm2), shunt=1e-4)
    pair = lptv.periodic(gm1, gm2, 200e-15, F_LO, F_IF, 25, load=LOAD_OHMS * (1 - 0.2j), **tail)
    dead = np.zeros_like(gm1)
    found = lptv.periodic_branches(dead_pair(gm1, gm2), QUADRATURE_SIDES, 200e-15, F_LO, F_IF, 25,
                                   source=[*tail["source"], dead, dead], drain=[*tail["drain"], dead, dead],
                                   load={"i": LOAD_OHMS * (1 - 0.2j), "q": LOAD_OHMS}, shunt=1e-4)["i"]
    assert np.allclose(found.p, pair.p, rtol=1e-9, atol=1e-15)
    assert np.allclose(found.gate[0], pair.g, rtol=1e-9, atol=1e-15 * GM_ON)
    assert np.allclose(-found.gate[1], pair.h, rtol=1e-9, atol=1e-15 * GM_ON)
    assert np.allclose(found.g_eff[0], pair.g_eff, rtol=1e-9, atol=1e-15)
    assert np.allclose(found.tail_impedance, pair.tail_impedance, rtol=1e-9)
    assert found.output_conductance == pytest.approx(pair.output_conductance, rel=1e-9)
    assert found.c == pytest.approx(pair.c, rel=1e-9)
    assert not np.any(found.gate[2:]) and not np.any(found.g_eff[2:])


def test_held_branches_by_hand():
    # constant conductances of 3, 1, 2 and 2 mS: the I branch takes (3 - 1)/8 of the tail current at the IF, and
    # a current into the tail through switch k reaches it as its own sign less that quarter
    conductances = [3e-3, 1e-3, 2e-3, 2e-3]
    gm = [np.full(400, value) for value in conductances]
    found = lptv.periodic_branches(gm, QUADRATURE_SIDES, 0.0, F_LO, F_IF, 25)["i"]
    share = 0.25
    assert found.at("p", 0) == pytest.approx(share, rel=1e-12)
    assert found.alpha == pytest.approx(share ** 2, rel=1e-12)
    own = [1 - share, -1 - share, -share, -share]
    gate = [sign * value for sign, value in zip(own, conductances)]
    assert found.gate[:, found.orders == 0].ravel() == pytest.approx(gate, rel=1e-12)
    assert found.beta_eff == pytest.approx(sum(sign ** 2 * value / 3e-3 for sign, value in
                                               zip(own, conductances)) / 2, rel=1e-12)
    assert found.beta_eff == pytest.approx(0.58333, rel=1e-5)
    assert found.g0 ** 2 == pytest.approx(sum(value ** 2 for value in gate) / 2, rel=1e-12)
    assert found.g0 == pytest.approx(1.8875e-3, rel=1e-4)

    # the branch the other way round turns p and keeps the noise
    turned = lptv.periodic_branches(gm, [("i", -1), ("i", 1), ("q", 1), ("q", -1)], 0.0, F_LO, F_IF, 25)["i"]
    assert turned.at("p", 0) == pytest.approx(-share, rel=1e-12)
    assert turned.beta_eff == pytest.approx(found.beta_eff, rel=1e-12)


def four_switch_if_amplitude(injection, branch, cp):
    """IF amplitude of one branch's output current, time-stepped as for the pair, with the four switches of
    quadrature_at() on the tail."""
    step = 1 / (STEP_LO * STEPS_PER_PERIOD)
    count = 2 * int(round(STEP_LO / STEP_IF)) * STEPS_PER_PERIOD
    time = step * np.arange(2 * count + 1) / 2
    gm = quadrature_at(2 * np.pi * STEP_LO * time)
    total = sum(gm).tolist()
    current = injection(time).tolist()

    def slope(index, volts):
        return (current[index] - total[index] * volts) / cp

    volts = 0.0
    node = np.empty(count)
    for index in range(count):
        node[index] = volts
        k1 = slope(2 * index, volts)
        k2 = slope(2 * index + 1, volts + step * k1 / 2)
        k3 = slope(2 * index + 1, volts + step * k2 / 2)
        k4 = slope(2 * index + 2, volts + step * k3)
        volts += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6

    start = count // 2
    at = slice(2 * start, 2 * count, 2)
    positive, negative = (0, 1) if branch == "i" else (2, 3)
    output = -(gm[positive][at] - gm[negative][at]) * node[start:]
    return 2 * abs(np.mean(output * np.exp(-2j * np.pi * STEP_IF * time[at])))


@pytest.mark.parametrize("branch", ["i", "q"])
@pytest.mark.parametrize("order", [-1, 1])
def test_four_switch_tail_matches_time_stepped_node(branch, order):
    cp = 300e-15
    frequency = STEP_IF - order * STEP_LO
    expected = four_switch_if_amplitude(lambda time: np.cos(2 * np.pi * frequency * time), branch, cp)
    found = lptv.periodic_branches(quadrature(400), QUADRATURE_SIDES, cp, STEP_LO, STEP_IF, 4)[branch]
    assert abs(found.at("p", order)) == pytest.approx(expected, rel=1e-4)


# noise of one branch

def run_branch(branch, **changes):
    inputs = dict(f_lo=F_LO, f_if=F_IF,
                  s_trans=4 * KT * (RS + RG + GAMMA / GM3) * GM3 ** 2,
                  s_src=4 * KT * RS * GM3 ** 2,
                  s_gate=4 * KT * 3e3,
                  s_switch=4 * KT * GAMMA * branch.gm_max,
                  v_flicker=1e-14,
                  s_load=8 * KT / RL)
    inputs.update(changes)
    return lptv.estimate_branch(branch, **inputs)


def test_quarter_period_branch_matches_closed_form_nf():
    # alpha / c^2 is pi^2 / 4 as for the pair, while the loads count against half the pair's signal power
    found = lptv.periodic_branches(quarters(8192), QUADRATURE_SIDES, 0.0, F_LO, F_IF, 500, 500)["i"]
    result = run_branch(found, s_gate=0.0, v_flicker=0.0)
    signal = (2 / math.pi ** 2) * 4 * KT * RS * GM3 ** 2
    factor = (math.pi ** 2 / 4) * (1 + (RG + GAMMA / GM3) / RS) + (8 * KT / RL) / signal
    assert result.nf_db == pytest.approx(10 * math.log10(factor), abs=0.01)
    assert result.nf_db == pytest.approx(15.26, abs=0.01)
    assert result.shares()["loads"] == pytest.approx(5.95 / 33.58, rel=0.01)


@pytest.mark.parametrize("cp", [0.0, 200e-15])
def test_branch_estimate_with_two_dead_switches_is_the_pair_estimate(cp):
    gm1, gm2 = soft(400)
    pair = run(gm1, gm2, cp)
    found = lptv.periodic_branches(dead_pair(gm1, gm2), QUADRATURE_SIDES, cp, F_LO, F_IF, 25)["i"]
    result = run_branch(found)
    assert result.nf_db == pytest.approx(pair.nf_db, abs=1e-9)
    for name in ("c", "alpha", "beta", "beta_eff", "gm1_max"):
        assert getattr(result, name) == pytest.approx(getattr(pair, name), rel=1e-9), name
    assert result.g0 == pytest.approx(abs(pair.g0), rel=1e-9)
    for name, value in pair.terms.items():
        assert result.terms[name] == pytest.approx(value, rel=1e-9), name


def test_the_other_branch_adds_its_switch_noise_through_the_tail():
    gm = quadrature(400)
    found = lptv.periodic_branches(gm, QUADRATURE_SIDES, 200e-15, F_LO, F_IF, 25)["i"]
    own = float(np.sum(abs(found.g_eff[:2]) ** 2))
    other = float(np.sum(abs(found.g_eff[2:]) ** 2))
    assert 0 < other < own
    assert found.beta_eff == pytest.approx((own + other) / 2, rel=1e-12)
    with_q = run_branch(found).terms["switch_white"]
    assert with_q == pytest.approx((own + other) * 4 * KT * GAMMA * found.gm_max, rel=1e-12)


def test_branch_estimate_refuses_a_pair_result():
    gm1, gm2 = soft(400)
    with pytest.raises(ValueError):
        lptv.estimate_branch(lptv.periodic(gm1, gm2, 0.0, F_LO, F_IF, 25), F_LO, F_IF, 1e-22, 1e-22, 1e-18, 1e-22,
                             1e-14, 1e-24)


@pytest.mark.parametrize("sides, changes", [
    (QUADRATURE_SIDES[:3], {}),
    ([("i", 1), ("i", -1), ("q", 1), ("q", 1)], {}),
    ([("i", 1), ("i", 0), ("q", 1), ("q", -1)], {}),
    ([("i", 1), ("i", True), ("q", 1), ("q", -1)], {}),
    ([("i", 1), "i", ("q", 1), ("q", -1)], {}),
    (QUADRATURE_SIDES, dict(load={"x": 1e3})),
    (QUADRATURE_SIDES, dict(load={"q": math.nan})),
    (QUADRATURE_SIDES, dict(drain=[np.full(400, 1e-5)] * 3)),
    (QUADRATURE_SIDES, dict(source=[np.full(400, 1e-3)] * 3 + [np.full(400, -1e-3)])),
], ids=["too_few_sides", "branch_on_one_side", "zero_sign", "sign_true", "garbled_side", "unknown_branch_load",
        "nan_load", "three_drains", "negative_source"])
def test_periodic_branches_refuses_garbled_sides_and_parts(sides, changes):
    with pytest.raises(ValueError):
        lptv.periodic_branches(quadrature(400), sides, 100e-15, F_LO, F_IF, 25, **changes)


@pytest.mark.parametrize("gm", [
    [np.full(400, 1e-3)],
    [np.full(400, 1e-3), np.full(400, 1e-3), np.full(399, 1e-3), np.full(400, 1e-3)],
    [np.zeros(400), np.full(400, 1e-3), np.full(400, 1e-3), np.full(400, 1e-3)],
    [np.full(400, 1e-3), np.full(400, math.nan), np.full(400, 1e-3), np.full(400, 1e-3)],
    [np.full(100, 1e-3)] * 4,
], ids=["one_switch", "unequal_lengths", "first_switch_dead", "nan", "too_few_samples"])
def test_periodic_branches_refuses_garbled_waveforms(gm):
    sides = QUADRATURE_SIDES[:len(gm)] if len(gm) > 1 else [("i", 1)]
    with pytest.raises(ValueError):
        lptv.periodic_branches(gm, sides, 100e-15, F_LO, F_IF, 25)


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
