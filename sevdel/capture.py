# ------------------------------------------------------------------
# capture.py  Per-cycle samples of whole-modulator transients
# ------------------------------------------------------------------
import numpy as np

from sevdel import wrdata

PERIOD = 62.5e-9
CLOCK_DELAY = 10e-9
BIT_NAMES = ["v(y1)"] + [f"v(t{k})" for k in range(1, 8)]


def bit_times(first, count):
    """Mid-P2 instants of cycles first .. first+count-1, when Y1 and T are held."""
    return (np.arange(first, first + count) + 1) * PERIOD


def settled_times(first, count, guard=1e-9):
    """End of the P2 that precedes each cycle, where the latches take I1 and I2."""
    return CLOCK_DELAY + np.arange(first, first + count) * PERIOD - guard


def sample(t, y, at):
    t = np.asarray(t, dtype=float)
    at = np.asarray(at, dtype=float)
    if at.size == 0:
        raise ValueError("no sampling instants")
    if at.min() < t[0] or at.max() > t[-1]:
        raise ValueError(f"sampling instants {at.min():g} to {at.max():g} s fall outside the "
                         f"run ({t[0]:g} to {t[-1]:g} s)")
    return np.interp(at, t, y)


def logic_levels(values, vdd, name, margin=0.2):
    """0/1 from voltages; anything within margin*vdd of mid-supply is an undecided bit."""
    values = np.asarray(values, dtype=float)
    undecided = np.abs(values - vdd / 2) < (0.5 - margin) * vdd
    if undecided.any():
        where = int(np.flatnonzero(undecided)[0])
        raise ValueError(f"{name} is undecided ({values[where]:.3f} V) at sample {where}")
    return (values > vdd / 2).astype(int)


def read_bits(path, first, count, vdd, names):
    """y1[n], T[n] (columns T1..T7) for count cycles, and every vector as a waveform.

    names lists the file's vectors in order, which must include BIT_NAMES.
    """
    missing = [name for name in BIT_NAMES if name not in names]
    if missing:
        raise ValueError(f"vectors {missing} are not among {names}")
    data = wrdata.read(path, names)
    at = bit_times(first, count)
    y1 = logic_levels(sample(data["time"], data["v(y1)"], at), vdd, "Y1")
    t = np.column_stack([logic_levels(sample(data["time"], data[f"v(t{k})"], at), vdd, f"T{k}")
                         for k in range(1, 8)])
    return y1, t, data
