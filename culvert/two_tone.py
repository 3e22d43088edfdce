"""Input IIP3 from a two-tone level sweep.

Each reading holds the available power of one tone at the 50 ohm source (dBm) and the output amplitudes of
the two tones and of the two third-order products. The intercept is taken only where the tones grow with a
slope of 1 and the products with a slope of 3, each within SLOPE_TOLERANCE, so that neither a numerical floor
under the products at low levels nor compression at high levels enters it.
"""

from dataclasses import dataclass
import math

SLOPE_TOLERANCE = 0.05


@dataclass(frozen=True)
class Reading:
    level_dbm: float
    low_product: float
    low_tone: float
    high_tone: float
    high_product: float


@dataclass(frozen=True)
class Intercept:
    iip3_dbm: float
    spread_db: float
    levels_dbm: tuple
    tone_slopes: tuple
    product_slopes: tuple


def parse(lines, tag="two_tone"):
    readings = []
    for line in lines:
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 6:
            raise ValueError(f"a {tag} line needs a level and four amplitudes: {line.strip()!r}")
        level, *amplitudes = (float(word) for word in words[1:])
        readings.append(Reading(level, *amplitudes))
    return readings


def tone_db(reading):
    return 20 * math.log10(math.sqrt(reading.low_tone * reading.high_tone))


def product_db(reading):
    # the larger product sets the intercept
    return 20 * math.log10(max(reading.low_product, reading.high_product))


def intercept(readings, tolerance=SLOPE_TOLERANCE):
    readings = sorted(readings, key=lambda reading: reading.level_dbm)
    if len(readings) < 2:
        raise ValueError("an intercept needs at least two levels")
    for reading in readings:
        values = (reading.level_dbm, reading.low_product, reading.low_tone, reading.high_tone, reading.high_product)
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"a reading at {reading.level_dbm} dBm is not a number")
        if min(values[1:]) <= 0:
            raise ValueError(f"a reading at {reading.level_dbm} dBm has an amplitude of zero or less")
    levels = [reading.level_dbm for reading in readings]
    if len(set(levels)) != len(levels):
        raise ValueError("two readings share one level")

    # slopes between neighbouring levels
    valid = set()
    tone_slopes, product_slopes = [], []
    for lower, upper in zip(readings, readings[1:]):
        step_db = upper.level_dbm - lower.level_dbm
        tone_slope = (tone_db(upper) - tone_db(lower)) / step_db
        product_slope = (product_db(upper) - product_db(lower)) / step_db
        tone_slopes.append(tone_slope)
        product_slopes.append(product_slope)
        if abs(tone_slope - 1) <= tolerance and abs(product_slope - 3) <= tolerance:
            valid.update((lower.level_dbm, upper.level_dbm))
    if not valid:
        raise ValueError("no pair of neighbouring levels has slopes of 1 and 3 within "
                         f"{tolerance}: tones {tone_slopes}, products {product_slopes}")

    # each level's own extrapolation, IIP3 = Pin + (Ptone - Pproduct) / 2
    used = [reading for reading in readings if reading.level_dbm in valid]
    estimates = [reading.level_dbm + (tone_db(reading) - product_db(reading)) / 2 for reading in used]
    return Intercept(
        iip3_dbm=sum(estimates) / len(estimates),
        spread_db=max(estimates) - min(estimates),
        levels_dbm=tuple(reading.level_dbm for reading in used),
        tone_slopes=tuple(tone_slopes),
        product_slopes=tuple(product_slopes),
    )
