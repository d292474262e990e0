# ------------------------------------------------------------------
# settling.py  Settling and crossing times of sampled waveforms
# ------------------------------------------------------------------
import numpy as np


def _waveform(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.ndim != 1:
        raise ValueError(f"time and signal must be one-dimensional, got {t.shape} and {y.shape}")
    if t.size != y.size:
        raise ValueError(f"time has {t.size} points, signal {y.size}")
    if t.size < 2:
        raise ValueError("waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("waveform contains NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, y


def time_to_settle(t, y, t0, final, tol, allow_zero=False):
    """Seconds from t0 until y last enters final +/- tol and stays there.

    A waveform already inside the band at t0 raises unless allow_zero is
    set, because a step that never left the band was not measured.
    """
    t, y = _waveform(t, y)
    if not (np.isfinite(tol) and tol > 0):
        raise ValueError(f"tolerance {tol!r} must be positive")
    if not np.isfinite(final):
        raise ValueError(f"final value {final!r} is not finite")
    if not (np.isfinite(t0) and t[0] <= t0 < t[-1]):
        raise ValueError(f"t0 = {t0!r} is outside the waveform ({t[0]:g} to {t[-1]:g} s)")

    # Window from t0, with t0 itself as the first point
    start = int(np.searchsorted(t, t0, side="right"))
    times = np.concatenate(([t0], t[start:]))
    error = np.concatenate(([np.interp(t0, t, y)], y[start:])) - final

    outside = np.abs(error) > tol
    if outside[-1]:
        raise ValueError(f"signal is still {error[-1]:+.4g} from its final value at the last "
                         f"sample (tolerance {tol:.4g})")
    if not outside.any():
        if allow_zero:
            return 0.0
        raise ValueError("signal never leaves the band after t0")

    # Last exit, interpolated onto the band edge it crosses
    last = int(np.flatnonzero(outside)[-1])
    edge = tol if error[last] > 0 else -tol
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t0)


def settle_worst(t, signals, t0, allow_zero=False):
    """Largest settling time over {name: (y, final, tol)}, with its name."""
    if not signals:
        raise ValueError("no signals to settle")
    worst_name, worst_time = None, -np.inf
    for name, entry in signals.items():
        if len(entry) != 3:
            raise ValueError(f"{name}: expected (y, final, tol), got {len(entry)} items")
        y, final, tol = entry
        seconds = time_to_settle(t, y, t0, final, tol, allow_zero)
        if seconds > worst_time:
            worst_name, worst_time = name, seconds
    return worst_time, worst_name


def crossings(t, y, level, edge="either"):
    """Interpolated times at which y crosses level ('rise', 'fall', 'either')."""
    t, y = _waveform(t, y)
    if edge not in ("rise", "fall", "either"):
        raise ValueError(f"edge {edge!r} must be 'rise', 'fall' or 'either'")
    if not np.isfinite(level):
        raise ValueError(f"level {level!r} is not finite")

    # Points exactly on the level count once, on the side they leave to
    above = y > level
    index = np.flatnonzero(above[1:] != above[:-1])
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def first_crossing(t, y, level, edge, after):
    """First crossing of level on the given edge after time ``after``."""
    times = crossings(t, y, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise ValueError(f"no {edge} crossing of {level:g} after {after:g} s")
    return float(times[0])
