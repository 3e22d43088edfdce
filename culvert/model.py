"""Conversion gain, IIP3 and IF offset of culvert-mixer as a product of block factors.

Each factor is measured on its own block at the corner by benches/model.py. Quantities are in SI units
(volts, amperes, siemens, ohms, hertz) unless a name says otherwise.
"""

from dataclasses import dataclass
import math

import numpy as np

from culvert import lptv, two_tone


# conversion gain

def conversion_gain(c, gm, zload, kin):
    """Voltage gain from the RF pad to the differential IF, in V/V."""
    return (_positive(c, "c")            # IF current per RF current into the tail, A/A
            * _positive(gm, "Gm")        # tail current per gate volt at the RF, A/V
            * _positive(zload, "Zload")  # IF volts per IF current at the IF, V/A
            * _positive(kin, "kin"))     # gate volts per pad volt at the RF, V/V


def db20(ratio):
    return 20 * math.log10(_positive(ratio, "a voltage ratio"))


# switching pair

@dataclass(frozen=True)
class Switching:
    c: float
    delivered: float
    p0: float
    g0: float
    h0: float
    transfers: lptv.Transfers


def switching(gm1, gm2, cp, f_lo, f_if, orders=25, source=None, drain=None, load=0.0, transconductor=0j,
              harmonics=lptv.HARMONICS):
    """The pair's transfer functions at the IF with the tail solved over the LO period.

    c = |P_-1| per current that the transconductor delivers to the tail, the pair's c as the transistors show it.
    delivered: that current per short-circuit current of the transconductor (the current into a held tail), by
    which a Gm measured with the tail held reaches the pair. |P_0| is from the tail current to the IF current,
    |G_0| and |H_0| from the gate of switch 1 and of switch 2, which take a Vt offset to the output.

    source, drain, load: as for lptv.periodic(). transconductor: the transconductor's own admittance at the tail
    at the RF (S). Its real part loads the tail at every harmonic, and its capacitance is taken to be in cp
    already, as the AC probe at the tail reads it.
    """
    transconductor = complex(transconductor)
    if not (math.isfinite(transconductor.real) and math.isfinite(transconductor.imag)) or transconductor.real < 0:
        raise ValueError(f"the transconductor's admittance must be finite with a conductance of at least zero, "
                         f"not {transconductor}")
    transfers = lptv.periodic(gm1, gm2, cp, f_lo, f_if, orders, harmonics, source=source, drain=drain, load=load,
                              shunt=transconductor.real)
    # the tail voltage that the signal leaves at the rf draws part of the current back into the transconductor
    delivered = abs(1 - transconductor * transfers.at("tail_impedance", -1))
    return Switching(c=transfers.c / delivered, delivered=delivered, p0=abs(transfers.at("p", 0)),
                     g0=abs(transfers.g0), h0=abs(transfers.at("h", 0)), transfers=transfers)


def pair_gain(time, drain1, drain2, tail, f_if, f_rf):
    """c of a switching pair from its currents in a transient: the difference of the currents that the two
    sides draw from their drains at f_if, over the current that the transconductor draws from the tail at f_rf.
    The samples must be uniform and span whole periods of both."""
    output = tone(time, np.asarray(drain1, dtype=float) - np.asarray(drain2, dtype=float), f_if)
    found = tone(time, tail, f_rf)
    # a tone under 1e-9 of the current is rounding, not a signal
    if not abs(found) > 1e-9 * np.max(np.abs(tail)):
        raise ValueError(f"the tail current holds nothing at {f_rf:g} Hz")
    return abs(output) / abs(found)


# tones on exact bins

def tone(time, values, frequency):
    """Complex amplitude of one tone in uniformly sampled values that span whole periods of it."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 4:
        raise ValueError("a tone needs equal time and value columns of four or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("the samples hold NaN or infinity")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * np.mean(step):
        raise ValueError("the samples are not uniform in time")
    span = time.size * np.mean(step)
    cycles = frequency * span
    if abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"{frequency:g} Hz makes {cycles:.6g} periods in the {span:.6g} s window, not a whole number")
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * time))


def two_tone_products(curve, amplitudes, samples=256, low_bin=7):
    """Both tones and both third-order products of a memoryless curve driven by two equal tones, as output
    amplitudes (low product, low tone, high tone, high product), one array each over the amplitudes.
    The tones sit on bins low_bin and low_bin + 1 of one period of samples."""
    phase = 2 * np.pi * np.arange(samples) / samples
    rows = []
    for amplitude in amplitudes:
        drive = amplitude * (np.cos(low_bin * phase) + np.cos((low_bin + 1) * phase))
        spectrum = abs(np.fft.rfft(curve(drive))) * 2 / samples
        rows.append(spectrum[low_bin - 1:low_bin + 3])
    return tuple(np.array(column) for column in zip(*rows))


# third-order intercept

def intercept(amplitudes, low_products, low_tones, high_tones, high_products):
    """Input intercept amplitude of a two-tone sweep, in the unit of the amplitudes, by the project's fit
    (slopes of 1 and 3 within two_tone.SLOPE_TOLERANCE, the larger product). The levels are handed to it in dB
    of that unit, since the fit works on any logarithmic level."""
    columns = [np.asarray(values, dtype=float) for values in
               (amplitudes, low_products, low_tones, high_tones, high_products)]
    if any(column.ndim != 1 or column.shape != columns[0].shape for column in columns):
        raise ValueError("a two-tone sweep needs equal one-dimensional columns")
    if not np.all(np.isfinite(columns[0])) or np.any(columns[0] <= 0):
        raise ValueError("the amplitudes must be finite and positive")
    readings = [two_tone.Reading(20 * math.log10(amplitude), *values)
                for amplitude, *values in zip(*(column.tolist() for column in columns))]
    return 10 ** (two_tone.intercept(readings).iip3_dbm / 20)


def cascade(first, gain, second):
    """Intercept amplitude at the first stage's input of two stages in cascade, their products adding in phase.
    first: the first stage's own intercept at its input; gain: its small-signal gain; second: the second
    stage's intercept at its own input."""
    first, gain, second = (_positive(value, name) for value, name in
                           ((first, "first stage intercept"), (gain, "first stage gain"),
                            (second, "second stage intercept")))
    return 1 / math.sqrt(1 / first ** 2 + (gain / second) ** 2)


def iip3_dbm(transconductor_v, gm, pair_a, match, kin, source_ohms=50.0):
    """Input IIP3 as available power of the source, in dBm."""
    gate_v = cascade(transconductor_v, gm, pair_a)          # V peak a tone at the gate
    emf_v = gate_v / (_positive(match, "match gain")        # V peak a tone at the source EMF
                      * _positive(kin, "kin"))
    watts = emf_v ** 2 / (8 * _positive(source_ohms, "source resistance"))
    return 10 * math.log10(watts / 1e-3)


# IF offset

def resistor_sigma(head_ohms, body_ohms, w, l, head_coefficient, body_coefficient, mult=1.0):
    """Relative sigma of one poly resistor: a head term over sqrt(w) and a body term over sqrt(w l) (um)."""
    head = _nonnegative(head_ohms, "head resistance") * head_coefficient / math.sqrt(_positive(w * mult, "w"))
    body = _nonnegative(body_ohms, "body resistance") * body_coefficient / math.sqrt(_positive(w * l * mult, "w l"))
    return math.hypot(head, body) / _positive(head_ohms + body_ohms, "resistance")


def vt_sigma(coefficient, areas):
    """Vt sigma of a side made of fingers in parallel at one current density, from each finger's w l mult (um2):
    the coefficient over the square root of the side's whole area."""
    total = sum(_positive(area, "a finger's area") for area in areas)
    return _nonnegative(coefficient, "Vt mismatch coefficient") / math.sqrt(_positive(total, "the side's area"))


@dataclass(frozen=True)
class Offset:
    loads_v: float
    switches_v: float
    transconductor_v: float

    @property
    def sigma_v(self):
        return math.sqrt(self.loads_v ** 2 + self.switches_v ** 2 + self.transconductor_v ** 2)

    @property
    def three_sigma_v(self):
        return 3 * self.sigma_v


def offset(drop_v, load_sigma, load_ohms, vt_sigma_sides, gate_gains, p0, gm_dc, vt_sigma_transconductor,
           zload_dc):
    """One sigma of each part of the differential IF offset.

    drop_v: DC drop across each load; load_sigma: relative sigma of one load; load_ohms: one load at DC;
    vt_sigma_sides: Vt sigma of each switch side; gate_gains: |G_0| and |H_0| from switching(), the IF current per
    volt at each switch gate; p0: |P_0|; gm_dc: the transconductor's DC transconductance; vt_sigma_transconductor:
    its Vt sigma; zload_dc: differential load at DC (V/A).
    """
    zload_dc = _positive(zload_dc, "Zload at DC")
    load_ohms = _positive(load_ohms, "load resistance")

    load_current = _nonnegative(drop_v, "load drop") / load_ohms                     # A in each load
    load_difference = math.sqrt(2) * _nonnegative(load_sigma, "load sigma") * load_ohms   # ohm between the loads
    loads = load_current * load_difference * zload_dc / load_ohms                   # V, shunted by the IF load

    sides = [_nonnegative(gain, "gate gain") * _nonnegative(sigma, "switch Vt sigma")       # IF current, A
             for gain, sigma in zip(gate_gains, vt_sigma_sides, strict=True)]
    switches = math.hypot(*sides) * zload_dc                                               # V

    transconductor = (_nonnegative(p0, "P_0")                        # IF current per tail current
                      * _nonnegative(gm_dc, "DC transconductance")   # A/V
                      * _nonnegative(vt_sigma_transconductor, "transconductor Vt sigma")   # V
                      * zload_dc)                                    # V/A
    return Offset(loads, switches, transconductor)


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, not {value}")
    return value


def _nonnegative(value, name):
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be finite and not negative, not {value}")
    return value
