# ------------------------------------------------------------------
# cascade.py  Difference equations of the ideal 1-1 cascade
# ------------------------------------------------------------------
import numpy as np


def ideal(x, g1=0.5, a=1.0, b=0.5, c=0.5, offsets=None):
    """y1, T, I1, I2 per cycle in reference units for the input sequence x."""
    cycles = len(x)
    i1 = np.zeros(cycles + 1)
    i2 = np.zeros(cycles + 1)
    y1 = np.zeros(cycles, dtype=int)
    t = np.zeros((cycles, 7), dtype=int)
    thresholds = (np.arange(1, 8) - 4) / 7
    if offsets is not None:
        thresholds = thresholds + np.asarray(offsets)
    for n in range(cycles):
        y1[n] = int(i1[n] >= 0)
        t[n] = i2[n] > thresholds
        y2 = (2 * t[n].sum() - 7) / 7
        i1[n + 1] = i1[n] + g1 * (x[n] - (2 * y1[n] - 1))
        i2[n + 1] = i2[n] + a * i1[n] - b * (2 * y1[n] - 1) - c * y2
    return y1, t, i1[:-1], i2[:-1]
