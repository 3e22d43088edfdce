"""SSB noise figure estimate of the single-balanced current-commutating mixer.

The method is the linear periodic time-varying analysis of "Periodic Time-Varying Noise in Current-Commutating CMOS
Mixers" (B. Guo and G. Wen, Progress In Electromagnetics Research, 2011), Section 2 and Appendix A. Every figure it
returns is an estimate: ngspice has no periodic noise analysis, so the densities come from .noise at the quiescent
point and the switching from one LO period of a transient.

The paper's transfer functions freeze the tail node at each instant, which drops the current Cp dv/dt at the LO
harmonics. periodic() solves the tail node over the LO period by harmonic balance instead, and frozen() keeps the
paper's form as the check at Cp = 0.
"""

from dataclasses import dataclass
import math

import numpy as np

BOLTZMANN = 1.380649e-23
SAMPLES_PER_ORDER = 8
HARMONICS = 40


@dataclass(frozen=True)
class Transfers:
    """Harmonic transfer functions to the differential output current at f_if, one entry for each n of orders, whose
    input lies at f_if - n f_lo: P_n from the transconductor's current at the tail (A/A), G_n and H_n from the gate
    voltage of switch 1 and of switch 2 (A/V), G_eff,n from the white drain noise of switch 1 referred to its peak
    (A/A). tail_impedance: the tail voltage per current drawn from it, at the input's own frequency (ohm).
    output_conductance: the pair's own conductance at the IF seen by the load, as IF current per drain voltage
    difference (S)."""
    orders: np.ndarray
    p: np.ndarray
    g: np.ndarray
    h: np.ndarray
    g_eff: np.ndarray
    gm1_max: float
    tail_impedance: np.ndarray = None
    output_conductance: complex = 0j

    def at(self, name, order):
        return complex(getattr(self, name)[int(np.flatnonzero(self.orders == order)[0])])

    # factors, c by equation (4)
    @property
    def c(self):
        return abs(self.at("p", -1))

    @property
    def alpha(self):
        return float(np.sum(abs(self.p) ** 2))

    @property
    def beta(self):
        return float(np.sum(abs(self.g) ** 2))

    @property
    def beta_eff(self):
        return float(np.sum(abs(self.g_eff) ** 2))

    @property
    def g0(self):
        return self.at("g", 0)


@dataclass(frozen=True)
class Estimate:
    c: float
    alpha: float
    beta: float
    beta_eff: float
    g0: complex
    gm1_max: float
    terms: dict
    signal: float
    noise_factor: float
    nf_db: float
    transfers: Transfers

    def shares(self):
        total = sum(self.terms.values())
        return {name: value / total for name, value in self.terms.items()}


# tail node over the lo period

def periodic(gm1, gm2, cp, f_lo, f_if, orders, harmonics=HARMONICS, source=None, drain=None, load=0.0,
             shunt=0.0):
    """Harmonic transfer functions of the tail node solved as a periodic circuit.

    gm1, gm2: siemens at uniform samples of one LO period, the same start for both. cp: farads at the tail, or a
    function that gives them at a frequency in hertz, for a tail whose capacitance changes over the harmonics.
    f_lo, f_if: hertz. orders: the transfer functions are returned for n from -orders to orders.
    harmonics: the tail voltage is solved as harmonics V_k at f_if + k f_lo for k from -harmonics to harmonics.
    source: (y1, y2), each switch's conductance at its source (gm + gmb + gds) at the same samples, gm1 and gm2
    if not given. drain: (gds1, gds2) at the same samples, by which the drain voltages reach the switch currents.
    load: the load between the drains at the IF, as drain voltage difference per IF current difference (ohm,
    complex), zero for drains held. shunt: conductance from the tail to ground besides the switches (S).

    Each switch is a common-gate device, so KCL at the tail reads (Y + G + j Omega Cp) V = U + D Vd, with Y the
    conversion matrix of y1 + y2, G the shunt, Omega the diagonal of the harmonics' angular frequencies, U the
    current into the tail and D Vd the current that the drain voltages drive through gds. The differential output
    current is u1 - (Y1 - Y2) v + (D1 vd1 - D2 vd2), where u1 is the part of u that enters through switch 1 itself
    (gm1 times its gate voltage, or its drain noise). The transconductor draws its current out of the tail, so
    with the drains held P = (Y1 - Y2) T^-1, T the tail's matrix. The drains move at the IF only, where the load
    is, so a load divides every transfer function by 1 + load g_out / 2, g_out being the pair's own output
    conductance.
    """
    gm1, gm2 = _waveforms(gm1, gm2, orders)
    y1, y2 = _companions(source, (gm1, gm2), "source")
    drain1, drain2 = _companions(drain, (np.zeros_like(gm1), np.zeros_like(gm2)), "drain")
    capacitance = _capacitance(cp)
    shunt = _nonnegative(shunt, "shunt conductance")
    load = complex(load)
    if not (math.isfinite(load.real) and math.isfinite(load.imag)):
        raise ValueError(f"the load must be finite, not {load}")
    f_lo, f_if = _positive(f_lo, "f_lo"), _positive(f_if, "f_if")
    if not isinstance(harmonics, int) or harmonics < orders:
        raise ValueError(f"harmonics must be an integer of at least orders ({orders}), not {harmonics!r}")
    k = np.arange(-harmonics, harmonics + 1)
    frequency = f_if + k * f_lo
    cp = np.array([capacitance(abs(value)) for value in frequency])
    if shunt == 0 and np.any(cp == 0) and np.any(y1 + y2 == 0):
        raise ValueError("y1 + y2 is zero at some sample and Cp is zero; give the switches a conductance floor")
    gm1_max = float(np.max(gm1))

    omega_rad_s = 2 * np.pi * frequency
    at_if = (k == 0).astype(float)

    # conversion matrices (S, and A/A for the noise scale)
    tail_s = conversion(y1 + y2, harmonics) + np.diag(shunt + 1j * omega_rad_s * cp)
    difference_s = conversion(y1 - y2, harmonics)
    switch1_s = conversion(gm1, harmonics)
    switch2_s = conversion(gm2, harmonics)
    noise_scale = conversion(np.sqrt(gm1 / gm1_max), harmonics)

    # T^-1, and the if row of (Y1 - Y2) T^-1: the output for each harmonic of current drawn from the tail
    try:
        inverse = np.linalg.inv(tail_s)
    except np.linalg.LinAlgError:
        raise ValueError("the tail's conversion matrix is singular; give the switches a conductance floor") from None
    steering = difference_s[harmonics] @ inverse
    if not np.all(np.isfinite(steering)):
        raise ValueError("the tail solution is not finite")

    # drains at the if: gds of each side against the drain voltages, part of it returned through the tail
    drain_difference = conversion(drain1 - drain2, harmonics)[:, harmonics]
    output_conductance = complex(np.mean(drain1 + drain2) - steering @ drain_difference)
    divisor = 1 + load * output_conductance / 2

    # output current at the if, equations (1), (6) and (9), with H as G for the switches swapped
    p = steering / divisor
    g = (at_if - steering) @ switch1_s / divisor
    h = (at_if + steering) @ switch2_s / divisor
    g_eff = (at_if - steering) @ noise_scale / divisor

    # tail voltage per current drawn, at the input's own harmonic, with the drains' share at the if
    tail_impedance = np.diag(inverse) + (inverse @ drain_difference) * load * p / 2

    n = np.arange(-orders, orders + 1)
    input_column = harmonics - n
    return Transfers(n, p[input_column], g[input_column], h[input_column], g_eff[input_column], gm1_max,
                     tail_impedance[input_column], output_conductance)


def conversion(samples, harmonics):
    """Conversion matrix of a waveform sampled uniformly over one period: entry (k, l) is its Fourier coefficient
    of order k - l, for k and l from -harmonics to harmonics."""
    count = len(samples)
    spectrum = np.fft.fft(samples) / count
    m = np.arange(-2 * harmonics, 2 * harmonics + 1)

    # orders beyond the sampled band are zero, so the matrix is that of the samples' trigonometric interpolant
    coefficient = np.where(2 * abs(m) < count, spectrum[m % count], 0)
    if count % 2 == 0:
        coefficient = np.where(2 * abs(m) == count, spectrum[count // 2] / 2, coefficient)

    k = np.arange(-harmonics, harmonics + 1)
    return coefficient[k[:, None] - k[None, :] + 2 * harmonics]


# transfer functions over one period, equations (1), (6) and (9)

def transfer_p(gm1, gm2, cp, omega):
    return (gm1 - gm2) / _tail(gm1, gm2, cp, omega)


def transfer_g(gm1, gm2, cp, omega):
    return gm1 * (2 * gm2 + 1j * omega * cp) / _tail(gm1, gm2, cp, omega)


def transfer_g_eff(gm1, gm2, cp, omega, gm1_max):
    return np.sqrt(gm1 / gm1_max) * (2 * gm2 + 1j * omega * cp) / _tail(gm1, gm2, cp, omega)


def _tail(gm1, gm2, cp, omega):
    tail = gm1 + gm2 + 1j * omega * cp
    if np.any(tail == 0):
        raise ValueError("gm1 + gm2 + j w Cp is zero at some sample; give the switches a conductance floor")
    return tail


def frozen_harmonics(transfers, orders, omega, omega_lo, samples, chunk=64):
    """H_n(w) of equation (A4) for each n of orders and each named transfer function: the time average of
    H(t, w - n wLO) exp(-j n wLO t) over one uniformly sampled period. A transfer function takes a column of
    angular frequencies and returns a row of samples for each."""
    orders = np.asarray(orders)
    phase_step = np.arange(samples) / samples
    result = {name: np.empty(orders.size, dtype=complex) for name in transfers}
    for start in range(0, orders.size, chunk):
        n = orders[start:start + chunk, None]
        phase = np.exp(-2j * np.pi * n * phase_step)
        for name, transfer in transfers.items():
            result[name][start:start + chunk] = np.mean(transfer(omega - n * omega_lo) * phase, axis=1)
    return result


def frozen(gm1, gm2, cp, f_lo, f_if, orders):
    """Harmonic transfer functions of equation (A4) from the paper's transfer functions with the tail frozen at each
    instant. Exact at Cp = 0 only. Arguments as for periodic(), with one Cp for every frequency."""
    gm1, gm2 = _waveforms(gm1, gm2, orders)
    if callable(cp):
        raise ValueError("the frozen form takes one Cp for every frequency")
    cp = _nonnegative(cp, "Cp")
    f_lo, f_if = _positive(f_lo, "f_lo"), _positive(f_if, "f_if")
    gm1_max = float(np.max(gm1))
    omega, omega_lo = 2 * np.pi * f_if, 2 * np.pi * f_lo

    n = np.arange(-orders, orders + 1)
    found = frozen_harmonics({
        "p": lambda w: transfer_p(gm1, gm2, cp, w),
        "g": lambda w: transfer_g(gm1, gm2, cp, w),
        "h": lambda w: transfer_g(gm2, gm1, cp, w),
        "g_eff": lambda w: transfer_g_eff(gm1, gm2, cp, w, gm1_max),
    }, n, omega, omega_lo, len(gm1))
    return Transfers(n, found["p"], found["g"], found["h"], found["g_eff"], gm1_max)


METHODS = ("periodic", "frozen")


def estimate(gm1, gm2, cp, f_lo, f_if, s_trans, s_src, s_gate, s_switch, v_flicker, s_load, orders=25,
             harmonics=HARMONICS, method="periodic"):
    """The noise estimate from the switch transconductances over one LO period.

    gm1, gm2: siemens at uniform samples of one period, the same start for both.
    cp: farads at the tail. f_lo, f_if: hertz.
    s_trans, s_src, s_gate: densities as functions of frequency in hertz (or
    a constant): the transconductor's short-circuit output current at the tail
    (A^2/Hz), its part from the source resistance alone (A^2/Hz), and the noise
    voltage at each switch gate (V^2/Hz).
    s_switch: white drain current density of one switch at the bias of gm1_max (A^2/Hz).
    v_flicker: gate-referred flicker density of one switch at f_if (V^2/Hz).
    s_load: the loads' density at the differential output (A^2/Hz).
    orders: the harmonic sum runs over n from -orders to orders.
    harmonics: the truncation of the periodic tail solution.
    method: "periodic" solves the tail node over the LO period, "frozen" takes the paper's transfer functions.
    """
    if method not in METHODS:
        raise ValueError(f"method must be one of {', '.join(METHODS)}, not {method!r}")
    if method == "periodic":
        found = periodic(gm1, gm2, cp, f_lo, f_if, orders, harmonics)
    else:
        found = frozen(gm1, gm2, cp, f_lo, f_if, orders)
    f_lo, f_if = _positive(f_lo, "f_lo"), _positive(f_if, "f_if")
    s_switch = _nonnegative(s_switch, "switch white density")
    v_flicker = _nonnegative(v_flicker, "flicker density")
    s_load = _nonnegative(s_load, "load density")
    s_trans = _density(s_trans, "transconductor density")
    s_src = _density(s_src, "source density")
    s_gate = _density(s_gate, "gate density")

    n, p, g, h = found.orders, found.p, found.g, found.h
    c, beta_eff, g0 = found.c, found.beta_eff, found.g0

    # output current densities, equations (A11), (8), (11), (12) and (15)
    band = abs(f_if - n * f_lo)
    terms = {
        "transconductor": float(sum(abs(p[i]) ** 2 * s_trans(band[i]) for i in range(n.size))),
        "lo_port": float(sum((abs(g[i]) ** 2 + abs(h[i]) ** 2) * s_gate(band[i]) for i in range(n.size))),
        "switch_white": 2 * beta_eff * s_switch,
        "switch_flicker": 2 * abs(g0) ** 2 * v_flicker,
        "loads": s_load,
    }
    signal = c ** 2 * s_src(band[n == -1][0])
    if not signal > 0:
        raise ValueError("the signal term c^2 S_src is zero, so no noise figure can be formed")
    # equation (14)
    noise_factor = sum(terms.values()) / signal
    nf_db = 10 * math.log10(noise_factor)
    return Estimate(c, found.alpha, found.beta, beta_eff, g0, found.gm1_max, terms, signal, noise_factor, nf_db,
                    found)


def _waveforms(gm1, gm2, orders):
    if not isinstance(orders, int) or orders < 1:
        raise ValueError(f"orders must be a positive integer, not {orders!r}")
    arrays = []
    for name, values in (("gm1", gm1), ("gm2", gm2)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0:
            raise ValueError(f"{name} must be a non-empty one-dimensional array")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds NaN or infinity")
        if np.any(values < 0):
            raise ValueError(f"{name} holds a negative transconductance")
        arrays.append(values)
    if arrays[0].size != arrays[1].size:
        raise ValueError(f"gm1 has {arrays[0].size} samples and gm2 has {arrays[1].size}")
    if arrays[0].size < SAMPLES_PER_ORDER * orders:
        raise ValueError(f"{arrays[0].size} samples a period are too few for orders up to {orders}; "
                         f"give at least {SAMPLES_PER_ORDER * orders}")
    if not np.max(arrays[0]) > 0:
        raise ValueError("gm1 is zero over the whole period")
    return arrays


def _capacitance(cp):
    if callable(cp):
        return lambda frequency: _nonnegative(cp(frequency), f"Cp at {frequency:g} Hz")
    constant = _nonnegative(cp, "Cp")
    return lambda frequency: constant


def _companions(pair, default, name):
    if pair is None:
        return default
    if len(pair) != 2:
        raise ValueError(f"give {name} as two waveforms, one for each switch")
    arrays = []
    for index, values in enumerate(pair, 1):
        values = np.asarray(values, dtype=float)
        if values.shape != default[0].shape:
            raise ValueError(f"{name} {index} has {values.size} samples, not the {default[0].size} of gm1 and gm2")
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise ValueError(f"{name} {index} holds NaN, infinity or a negative conductance")
        arrays.append(values)
    return arrays


def _nonnegative(value, name):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be finite and not negative, not {value}")
    return value


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, not {value}")
    return value


def _density(value, name):
    if not callable(value):
        constant = _nonnegative(value, name)
        return lambda frequency: constant
    return lambda frequency: _nonnegative(value(frequency), f"{name} at {frequency:g} Hz")


def tabulated(frequencies, densities):
    """A density given at frequencies, linear between them and exact at each. Outside the table it raises."""
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or frequencies.shape != densities.shape:
        raise ValueError("a density table needs equal, non-empty frequency and density columns")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(densities))):
        raise ValueError("a density table holds NaN or infinity")
    order = np.argsort(frequencies)
    frequencies, densities = frequencies[order], densities[order]

    def density(frequency):
        span = 1e-9 * max(abs(frequencies[-1]), 1.0)
        if not frequencies[0] - span <= frequency <= frequencies[-1] + span:
            raise ValueError(f"{frequency:g} Hz is outside the density table, "
                             f"{frequencies[0]:g} to {frequencies[-1]:g} Hz")
        return float(np.interp(frequency, frequencies, densities))

    return density


def grid_lookup(axes, table, points):
    """Multilinear interpolation of table, with one ascending axis for each of its dimensions, at points given one
    row a point. A point outside the grid raises, because a table that misses the bias would be extrapolated."""
    axes = [np.asarray(axis, dtype=float) for axis in axes]
    table = np.asarray(table, dtype=float)
    points = np.atleast_2d(np.asarray(points, dtype=float))
    if table.shape != tuple(axis.size for axis in axes) or points.shape[1] != len(axes):
        raise ValueError(f"a table of shape {table.shape} does not fit axes of {[axis.size for axis in axes]} "
                         f"and points of {points.shape[1]} coordinates")
    if not (np.all(np.isfinite(table)) and np.all(np.isfinite(points))):
        raise ValueError("the table or the points hold NaN or infinity")

    lower, weight = [], []
    for dimension, axis in enumerate(axes):
        if axis.size < 2 or np.any(np.diff(axis) <= 0):
            raise ValueError(f"axis {dimension} must have two or more ascending values")
        coordinate = points[:, dimension]
        span = 1e-9 * (axis[-1] - axis[0])
        if np.any(coordinate < axis[0] - span) or np.any(coordinate > axis[-1] + span):
            raise ValueError(f"a point's coordinate {dimension} lies outside the table, "
                             f"{axis[0]:g} to {axis[-1]:g}")
        index = np.clip(np.searchsorted(axis, coordinate, side="right") - 1, 0, axis.size - 2)
        lower.append(index)
        weight.append(np.clip((coordinate - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0))

    result = np.zeros(points.shape[0])
    for corner in range(2 ** len(axes)):
        factor = np.ones(points.shape[0])
        index = []
        for dimension in range(len(axes)):
            upper = (corner >> dimension) & 1
            factor *= weight[dimension] if upper else 1 - weight[dimension]
            index.append(lower[dimension] + upper)
        result += factor * table[tuple(index)]
    return result
