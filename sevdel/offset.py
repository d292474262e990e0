# ------------------------------------------------------------------
# offset.py  Comparator threshold from a slow input ramp
# ------------------------------------------------------------------
import numpy as np


def _as_arrays(vin, decision):
    vin = np.asarray(vin, dtype=float)
    decision = np.asarray(decision)
    if vin.ndim != 1 or decision.shape != vin.shape:
        raise ValueError("input and decision must be 1-D arrays of one length")
    if vin.size < 3:
        raise ValueError("a ramp needs at least three samples")
    if not np.all(np.isfinite(vin)):
        raise ValueError("input holds non-finite samples")
    if not np.all(np.isin(decision, (0, 1))):
        raise ValueError("decision must hold only 0 and 1")
    return vin, decision.astype(int)


def ramp_threshold(vin, decision, max_spread=None):
    """Input at which the decision flips on one monotonic ramp.

    Each flip is placed midway between the two samples around it, and the
    threshold is the mean of all flips. Flips spread over more than
    max_spread of input raise, because a centre of wide chatter is no
    threshold.
    """
    vin, decision = _as_arrays(vin, decision)
    steps = np.diff(vin)
    if np.all(steps > 0):
        start, end = 0, 1
    elif np.all(steps < 0):
        start, end = 1, 0
    else:
        raise ValueError("input is not a strictly monotonic ramp")
    if decision[0] != start or decision[-1] != end:
        raise ValueError("decision does not cross over within the ramp")

    flips = np.flatnonzero(np.diff(decision)) + 1
    crossings = 0.5 * (vin[flips - 1] + vin[flips])
    spread = float(np.ptp(crossings))
    if max_spread is not None and spread > max_spread:
        raise ValueError(f"decision chatters over {spread:.4g} of input")
    return float(np.mean(crossings))


def ramp_offset(vin, decision, max_spread=None):
    """Offset and hysteresis from a ramp that rises and then falls.

    Returns (offset, hysteresis), where the offset is the mean of the rising
    and falling thresholds and the hysteresis is rising minus falling.
    """
    vin, decision = _as_arrays(vin, decision)
    peak = int(np.argmax(vin))
    if peak < 2 or peak > vin.size - 3:
        raise ValueError("ramp must rise and then fall")
    rising = ramp_threshold(vin[:peak + 1], decision[:peak + 1], max_spread)
    falling = ramp_threshold(vin[peak:], decision[peak:], max_spread)
    return 0.5 * (rising + falling), rising - falling
