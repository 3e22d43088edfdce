"""Image rejection of the quadrature mixer from its I and Q outputs at the IF.

With lo_q_p leading lo_i_p by 90 degrees, Q lags I by 90 degrees at the IF, so the phase error is taken as
arg(Q/I) + 90 degrees and a correct circuit reads near zero.
"""

from dataclasses import dataclass
import math
import numbers

import numpy as np

from culvert.model import tone

# a term under this share of 1 + g is rounding in the phasors, not a signal
ROUNDING = 1e-12


@dataclass(frozen=True)
class Rejection:
    g: float
    phi_deg: float
    irr_db: float


def image_rejection(i_phasor, q_phasor):
    """g = |Q|/|I|, phi = arg(Q/I) + 90 degrees in (-180, 180], and IRR = (1 + 2 g cos phi + g^2) /
    (1 - 2 g cos phi + g^2) in dB, from the complex IF phasors of the differential I and Q outputs."""
    i_phasor = _phasor(i_phasor, "I")
    q_phasor = _phasor(q_phasor, "Q")

    # r = g exp(j phi), so the ratio is |1 + r|^2 / |1 - r|^2 without the cancellation of the cosine form
    ratio = 1j * q_phasor / i_phasor
    g = abs(ratio)
    phi_deg = math.degrees(math.atan2(ratio.imag, ratio.real))
    if phi_deg <= -180:
        phi_deg += 360

    wanted = abs(1 + ratio)
    image = abs(1 - ratio)
    floor = ROUNDING * (1 + g)
    if wanted <= floor:
        irr_db = -math.inf
    elif image <= floor:
        irr_db = math.inf
    else:
        irr_db = 20 * math.log10(wanted / image)
    return Rejection(g, phi_deg, irr_db)


def phasors(time, i_values, q_values, frequency):
    """Complex amplitudes of the I and Q waveforms at frequency, on an exact bin of uniform samples that span
    whole periods of it."""
    columns = [np.asarray(values, dtype=float) for values in (time, i_values, q_values)]
    if any(column.ndim != 1 for column in columns):
        raise ValueError("time, I and Q must be one-dimensional columns")
    if len({column.size for column in columns}) != 1:
        raise ValueError(f"time, I and Q hold {', '.join(str(column.size) for column in columns)} samples, "
                         "not one count for all three")
    frequency = float(frequency)
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"the IF must be finite and positive, not {frequency}")
    time, i_values, q_values = columns
    return tone(time, i_values, frequency), tone(time, q_values, frequency)


def _phasor(value, name):
    if isinstance(value, (bool, str, bytes)) or not isinstance(value, numbers.Number):
        raise ValueError(f"the {name} phasor must be a complex number, not {value!r}")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ValueError(f"the {name} phasor is not finite: {value}")
    if value == 0:
        raise ValueError(f"the {name} phasor is zero, so no ratio of Q to I can be formed")
    return value
