# ------------------------------------------------------------------
# decode.py  Sevdel output word and stage-2 consistency check
# ------------------------------------------------------------------
from typing import NamedTuple

import numpy as np

LEVELS = 7
WORD_LIMIT = 21


def check_bits(values, name, shape_tail=()):
    """Per-cycle 0/1 array of shape (cycles,) + shape_tail, as int."""
    array = np.asarray(values)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.shape[1:] != shape_tail or array.ndim != 1 + len(shape_tail):
        raise ValueError(f"{name} has shape {array.shape}, expected (cycles,) + {shape_tail}")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} is not numeric")
    if not np.all(np.isin(array, (0, 1))):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(int)


def y1_sign(y1):
    """Stage-1 bit as +1/-1 (1 -> +1)."""
    return 2 * check_bits(y1, "y1") - 1


def ones(t):
    """Number of ones k in each thermometer code, columns T1..T7."""
    return check_bits(t, "t", (LEVELS,)).sum(axis=1)


def y2_level(t):
    """Stage-2 level (2k - 7)/7 in units of the reference."""
    return (2 * ones(t) - LEVELS) / LEVELS


def words(y1, t):
    """W[n] = 7*y1[n-1] + 2*(k[n] - k[n-1]) for n = 1 .. N-1."""
    sign = y1_sign(y1)
    count = ones(t)
    if sign.size != count.size:
        raise ValueError(f"y1 has {sign.size} cycles, t has {count.size}")
    if sign.size < 2:
        raise ValueError("at least two cycles are needed for one word")
    return LEVELS * sign[:-1] + 2 * np.diff(count)


def decoded_mean(words_in):
    """Mean input in units of full scale (W/7 of the 0.5 V differential reference)."""
    array = np.asarray(words_in)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"words must be a non-empty vector, got shape {array.shape}")
    if array.dtype.kind not in "iuf" or not np.all(np.isfinite(array)):
        raise ValueError("words are not finite numbers")
    if np.any(array != np.round(array)):
        raise ValueError("words are not integers")
    if np.any(np.abs(array) > WORD_LIMIT) or np.any(array.astype(int) % 2 == 0):
        raise ValueError(f"words must be odd and within +/-{WORD_LIMIT}")
    return float(array.mean() / LEVELS)


def thermometer(i2, vref=0.5):
    """Ideal flash code T1..T7 of I2 against (k-4)/7*vref."""
    i2 = np.asarray(i2, dtype=float)
    return (i2[:, None] > _thresholds(vref)[None, :]).astype(int)


def _thresholds(vref):
    return (np.arange(1, LEVELS + 1) - 4) / LEVELS * vref


TIE = 1e-6


def decision_errors(i2, t, vref=0.5):
    """Distance from its threshold of every flash decision that disagrees with I2, in volts.

    An input within TIE of its threshold may go either way.
    """
    i2 = np.asarray(i2, dtype=float)
    code = check_bits(t, "t", (LEVELS,))
    if i2.ndim != 1 or i2.size != code.shape[0]:
        raise ValueError(f"i2 has shape {i2.shape}, expected {code.shape[0]} cycles")
    if not np.all(np.isfinite(i2)):
        raise ValueError("i2 contains NaN or infinite values")
    if not (np.isfinite(vref) and vref > 0):
        raise ValueError(f"vref {vref!r} must be positive")
    distance = i2[:, None] - _thresholds(vref)[None, :]
    return np.abs(distance[(code != (distance > 0)) & (np.abs(distance) > TIE)])


class Stage2Result(NamedTuple):
    mismatches: int
    worst_residual: float
    bad_cycles: np.ndarray


def stage2_check(i1, i2, y1, t, vref=0.5, a=1.0, b=0.5, c=0.5, tol=None, guard=0.0):
    """Check I2 against its difference equation and T against I2.

    i1, i2 are per-cycle differential integrator outputs in volts.  A cycle
    mismatches when I2[n+1] - (I2[n] + a*I1[n] - b*vref*y1[n] - c*vref*y2[n])
    exceeds tol, or when a comparator outside +/-guard of its threshold
    disagrees with I2[n].
    """
    if tol is None or not (np.isfinite(tol) and tol > 0):
        raise ValueError(f"tolerance {tol!r} must be positive")
    if not (np.isfinite(guard) and guard >= 0):
        raise ValueError(f"guard {guard!r} must not be negative")
    if not (np.isfinite(vref) and vref > 0):
        raise ValueError(f"vref {vref!r} must be positive")
    i1 = np.asarray(i1, dtype=float)
    i2 = np.asarray(i2, dtype=float)
    sign = y1_sign(y1)
    code = check_bits(t, "t", (LEVELS,))
    cycles = sign.size
    for name, values in (("i1", i1), ("i2", i2), ("t", code)):
        if values.shape[0] != cycles or (name != "t" and values.ndim != 1):
            raise ValueError(f"{name} has shape {values.shape}, expected {cycles} cycles")
    if cycles < 2:
        raise ValueError("at least two cycles are needed")
    if not (np.all(np.isfinite(i1)) and np.all(np.isfinite(i2))):
        raise ValueError("integrator outputs contain NaN or infinite values")

    # Difference equation
    level = (2 * code.sum(axis=1) - LEVELS) / LEVELS
    predicted = i2[:-1] + a * i1[:-1] - b * vref * sign[:-1] - c * vref * level[:-1]
    residual = i2[1:] - predicted
    bad = np.zeros(cycles, dtype=bool)
    bad[:-1] = np.abs(residual) > tol

    # Flash decisions outside the guard band
    distance = i2[:, None] - _thresholds(vref)[None, :]
    expected = (distance > 0).astype(int)
    wrong = (code != expected) & (np.abs(distance) > guard)
    bad |= wrong.any(axis=1)

    return Stage2Result(int(bad.sum()), float(np.abs(residual).max()), np.flatnonzero(bad))
