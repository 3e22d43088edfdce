"""SSB noise figure estimate of the current-commutating mixer, single-balanced or quadrature.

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
class Branch:
    """Harmonic transfer functions to one branch's differential output current at f_if, for each n of orders as in
    Transfers: p from the current drawn from the tail (A/A), gate[k] from the gate voltage of switch k (A/V, the
    sign kept), g_eff[k] from the white drain noise of switch k referred to gm_max, the peak of the first switch
    (A/A). signs: +1 or -1 for the branch's own switches by their drain side, 0 for the other branches'."""
    orders: np.ndarray
    p: np.ndarray
    gate: np.ndarray
    g_eff: np.ndarray
    gm_max: float
    tail_impedance: np.ndarray
    output_conductance: complex
    signs: np.ndarray

    def at(self, name, order):
        return complex(getattr(self, name)[int(np.flatnonzero(self.orders == order)[0])])

    @property
    def c(self):
        return abs(self.at("p", -1))

    @property
    def alpha(self):
        return float(np.sum(abs(self.p) ** 2))

    # per switch of a pair, so that the white and flicker terms read 2 beta_eff S and 2 |g0|^2 v as in estimate()
    @property
    def beta_eff(self):
        return float(np.sum(abs(self.g_eff) ** 2) / 2)

    @property
    def g0(self):
        return float(np.sqrt(np.sum(abs(self.gate[:, self.orders == 0]) ** 2) / 2))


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

    The pair is the branch of periodic_branches() with switch 1 on its output side and switch 2 on the other,
    and H is G of switch 2 with the sign turned, as in the paper.
    """
    gm1, gm2 = _waveforms(gm1, gm2, orders)
    if source is not None:
        _companions(source, (gm1, gm2), "source")
    if drain is not None:
        _companions(drain, (gm1, gm2), "drain")
    branch = periodic_branches([gm1, gm2], [(0, 1), (0, -1)], cp, f_lo, f_if, orders, harmonics, source=source,
                               drain=drain, load={0: load}, shunt=shunt)[0]
    return Transfers(branch.orders, branch.p, branch.gate[0], -branch.gate[1], branch.g_eff[0], branch.gm_max,
                     branch.tail_impedance, branch.output_conductance)


def periodic_branches(gm, sides, cp, f_lo, f_if, orders, harmonics=HARMONICS, source=None, drain=None, load=None,
                      shunt=0.0):
    """Harmonic transfer functions to each branch of any number of switches on one tail, solved over the LO period.

    gm: one waveform for each switch, siemens at uniform samples of one LO period, the same start for all.
    sides: for each switch, (branch, sign), the branch whose drains it is on and +1 for the drain that the
    branch's output current is taken from or -1 for the other. source, drain: one waveform for each switch, as
    for periodic(). load: {branch: ohm} between each branch's drains at the IF, zero for a branch left out.
    cp, f_lo, f_if, orders, harmonics, shunt: as for periodic(). Returns {branch: Branch} in the order of sides.

    Each switch is a common-gate device, so KCL at the tail reads (Y + G + j Omega Cp) V = U + D Vd, with Y the
    conversion matrix of the switches' summed source conductance, G the shunt, Omega the diagonal of the
    harmonics' angular frequencies, U the current into the tail and D Vd the current that the drain voltages drive
    through gds. A branch's output current is the difference of its two drain sides, u_k - (Y+ - Y-) v +
    (D+ vd+ - D- vd-), where u_k is the part of u that enters through a switch of the branch itself (gm times its
    gate voltage, or its drain noise), signed by its side. The transconductor draws its current out of the tail,
    so with the drains held P = (Y+ - Y-) T^-1, T the tail's matrix, and the other branches' switches enter T
    alone. The drains move at the IF only, where the loads are, and the drain voltage of each branch returns
    through gds and the tail into every branch, so the output currents i are solved together from
    (1 + K diag(load) / 2) i = i_held. K holds the output current of each branch per half drain difference of
    each, and its diagonal is each branch's own output conductance.
    """
    gm = _switch_waveforms(gm, orders)
    sides = _sides(sides, len(gm))
    branches = list(dict.fromkeys(branch for branch, _ in sides))
    signs = {branch: np.array([sign if owner == branch else 0 for owner, sign in sides]) for branch in branches}
    for branch, sign in signs.items():
        if not (np.any(sign > 0) and np.any(sign < 0)):
            raise ValueError(f"branch {branch!r} needs a switch on each of its two drain sides")
    source = _companion_list(source, gm, "source")
    drain = _companion_list(drain, [np.zeros_like(values) for values in gm], "drain")
    loads = _loads(load, branches)
    capacitance = _capacitance(cp)
    shunt = _nonnegative(shunt, "shunt conductance")
    f_lo, f_if = _positive(f_lo, "f_lo"), _positive(f_if, "f_if")
    if not isinstance(harmonics, int) or harmonics < orders:
        raise ValueError(f"harmonics must be an integer of at least orders ({orders}), not {harmonics!r}")
    k = np.arange(-harmonics, harmonics + 1)
    frequency = f_if + k * f_lo
    cp = np.array([capacitance(abs(value)) for value in frequency])
    total = _signed_sum(source, np.ones(len(gm)))
    if shunt == 0 and np.any(cp == 0) and np.any(total == 0):
        raise ValueError("the switches' conductance is zero at some sample and Cp is zero; give the switches a "
                         "conductance floor")
    gm_max = float(np.max(gm[0]))

    omega_rad_s = 2 * np.pi * frequency
    at_if = (k == 0).astype(float)

    # T^-1 of the shared tail (S)
    tail_s = conversion(total, harmonics) + np.diag(shunt + 1j * omega_rad_s * cp)
    try:
        inverse = np.linalg.inv(tail_s)
    except np.linalg.LinAlgError:
        raise ValueError("the tail's conversion matrix is singular; give the switches a conductance floor") from None
    switch_s = [conversion(values, harmonics) for values in gm]
    noise_scale = [conversion(np.sqrt(values / gm_max), harmonics) for values in gm]

    # each branch's steering, the if row of (Y+ - Y-) T^-1, and its drains' part at the if
    steering, drain_difference, own = [], [], []
    for branch in branches:
        found = conversion(_signed_sum(source, signs[branch]), harmonics)[harmonics] @ inverse
        if not np.all(np.isfinite(found)):
            raise ValueError("the tail solution is not finite")
        steering.append(found)
        drain_difference.append(conversion(_signed_sum(drain, signs[branch]), harmonics)[:, harmonics])
        own.append(np.mean(_signed_sum(drain, abs(signs[branch]))))

    # drains at the if: output per half drain difference of each branch, returned through the tail
    count = len(branches)
    coupling = np.array([[(own[row] if row == column else 0) - steering[row] @ drain_difference[column]
                          for column in range(count)] for row in range(count)], dtype=complex)
    divisor = np.eye(count) + coupling * np.array([loads[branch] for branch in branches]) / 2

    # output currents at the if, equations (1), (6) and (9), held and then with the drains moving
    p = np.linalg.solve(divisor, np.array(steering))
    gate, g_eff = [], []
    for index in range(len(gm)):
        direct = np.array([(signs[branch][index] * at_if - steering[row]) for row, branch in enumerate(branches)])
        gate.append(np.linalg.solve(divisor, direct @ switch_s[index]))
        g_eff.append(np.linalg.solve(divisor, direct @ noise_scale[index]))

    # tail voltage per current drawn, at the input's own harmonic, with the drains' share at the if
    tail_impedance = np.diag(inverse)
    for row, branch in enumerate(branches):
        tail_impedance = tail_impedance + (inverse @ drain_difference[row]) * loads[branch] * p[row] / 2

    n = np.arange(-orders, orders + 1)
    input_column = harmonics - n
    return {branch: Branch(n, p[row][input_column], np.array([values[row][input_column] for values in gate]),
                           np.array([values[row][input_column] for values in g_eff]), gm_max,
                           tail_impedance[input_column], complex(coupling[row, row]), signs[branch])
            for row, branch in enumerate(branches)}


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


def estimate_branch(branch, f_lo, f_if, s_trans, s_src, s_gate, s_switch, v_flicker, s_load):
    """The noise estimate of one branch of periodic_branches(), with the densities of estimate(). Every switch on
    the tail adds its gate and drain noise to the branch, those of the other branches through the tail alone."""
    if not isinstance(branch, Branch):
        raise ValueError(f"give a Branch of periodic_branches(), not {type(branch).__name__}")
    f_lo, f_if = _positive(f_lo, "f_lo"), _positive(f_if, "f_if")
    s_switch = _nonnegative(s_switch, "switch white density")
    v_flicker = _nonnegative(v_flicker, "flicker density")
    s_load = _nonnegative(s_load, "load density")
    s_trans = _density(s_trans, "transconductor density")
    s_src = _density(s_src, "source density")
    s_gate = _density(s_gate, "gate density")

    n, p = branch.orders, branch.p
    band = abs(f_if - n * f_lo)
    gate_power = np.sum(abs(branch.gate) ** 2, axis=0)
    terms = {
        "transconductor": float(sum(abs(p[i]) ** 2 * s_trans(band[i]) for i in range(n.size))),
        "lo_port": float(sum(gate_power[i] * s_gate(band[i]) for i in range(n.size))),
        "switch_white": 2 * branch.beta_eff * s_switch,
        "switch_flicker": 2 * branch.g0 ** 2 * v_flicker,
        "loads": s_load,
    }
    signal = branch.c ** 2 * s_src(band[n == -1][0])
    if not signal > 0:
        raise ValueError("the signal term c^2 S_src is zero, so no noise figure can be formed")
    noise_factor = sum(terms.values()) / signal
    positive = int(np.flatnonzero(branch.signs > 0)[0])
    beta = float(np.sum(abs(branch.gate[positive]) ** 2))
    return Estimate(branch.c, branch.alpha, beta, branch.beta_eff, branch.g0, branch.gm_max, terms, signal,
                    noise_factor, 10 * math.log10(noise_factor), branch)


def _switch_waveforms(gm, orders):
    if not isinstance(orders, int) or orders < 1:
        raise ValueError(f"orders must be a positive integer, not {orders!r}")
    if (isinstance(gm, np.ndarray) and gm.ndim != 2) or len(gm) < 2:
        raise ValueError("give two or more switch waveforms")
    arrays = []
    for index, values in enumerate(gm, 1):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0:
            raise ValueError(f"gm of switch {index} must be a non-empty one-dimensional array")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"gm of switch {index} holds NaN or infinity")
        if np.any(values < 0):
            raise ValueError(f"gm of switch {index} holds a negative transconductance")
        if arrays and values.size != arrays[0].size:
            raise ValueError(f"switch {index} has {values.size} samples and switch 1 has {arrays[0].size}")
        arrays.append(values)
    if arrays[0].size < SAMPLES_PER_ORDER * orders:
        raise ValueError(f"{arrays[0].size} samples a period are too few for orders up to {orders}; "
                         f"give at least {SAMPLES_PER_ORDER * orders}")
    if not np.max(arrays[0]) > 0:
        raise ValueError("the first switch's gm is zero over the whole period")
    return arrays


def _sides(sides, count):
    sides = list(sides)
    if len(sides) != count:
        raise ValueError(f"{len(sides)} drain sides for {count} switches")
    for side in sides:
        if not (isinstance(side, tuple) and len(side) == 2 and side[1] in (1, -1) and not isinstance(side[1], bool)):
            raise ValueError(f"a drain side is (branch, +1 or -1), not {side!r}")
    return sides


def _companion_list(waveforms, default, name):
    if waveforms is None:
        return default
    if len(waveforms) != len(default):
        raise ValueError(f"give {name} as {len(default)} waveforms, one for each switch, not {len(waveforms)}")
    arrays = []
    for index, values in enumerate(waveforms, 1):
        values = np.asarray(values, dtype=float)
        if values.shape != default[0].shape:
            raise ValueError(f"{name} {index} has {values.size} samples, not the {default[0].size} of gm")
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise ValueError(f"{name} {index} holds NaN, infinity or a negative conductance")
        arrays.append(values)
    return arrays


def _loads(load, branches):
    load = {} if load is None else dict(load)
    unknown = set(load) - set(branches)
    if unknown:
        raise ValueError(f"loads given for branches that no switch is on: {sorted(map(str, unknown))}")
    found = {}
    for branch in branches:
        value = complex(load.get(branch, 0.0))
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ValueError(f"the load of branch {branch!r} must be finite, not {value}")
        found[branch] = value
    return found


def _signed_sum(waveforms, signs):
    found = None
    for values, sign in zip(waveforms, signs):
        if sign:
            term = values if sign == 1 else sign * values
            found = term if found is None else found + term
    return found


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
