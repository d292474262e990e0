# ------------------------------------------------------------------
# post_string.py  Reference string INL and span from the DC bench
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from sevdel import wrdata

TAPS_FILE = "string_taps.txt"
SEGMENTS = 28
TAPS = tuple(f"v(tap{k})" for k in range(SEGMENTS + 1))
VECTORS = ("v(refp)", "v(refn)") + TAPS
SCALE = "v-sweep"

# Taps must rise by at least this share of an ideal segment, so a string
# read backwards or a tap left open cannot pass as a small INL.
MINIMUM_STEP = 0.5


def read_taps(path):
    """REFP, REFN and the 29 tap voltages of the single DC point."""
    data = wrdata.read(path, VECTORS, singlescale=True, scale=SCALE)
    if data[SCALE].size != 1:
        raise ValueError(f"{path}: {data[SCALE].size} DC points, expected one")
    refp = float(data["v(refp)"][0])
    refn = float(data["v(refn)"][0])
    taps = np.array([data[name][0] for name in TAPS])
    return refp, refn, taps


def measure(refp, refn, taps):
    """INL of every tap in % of TAP28 - TAP0, and the span over REFP - REFN."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (SEGMENTS + 1,):
        raise ValueError(f"{taps.size} taps, expected {SEGMENTS + 1}")
    if refp - refn <= 0:
        raise ValueError(f"REFP - REFN is {(refp - refn) * 1e3:.3f} mV")
    span = taps[-1] - taps[0]
    steps = np.diff(taps)
    if np.any(steps < MINIMUM_STEP * span / SEGMENTS) or span <= 0:
        worst = int(np.argmin(steps))
        raise ValueError(f"TAP{worst + 1} - TAP{worst} is {steps[worst] * 1e3:.3f} mV, "
                         f"the string is not monotonic from TAP0 to TAP28")

    line = taps[0] + span * np.arange(SEGMENTS + 1) / SEGMENTS
    inl = (taps - line) / span
    return inl, span / (refp - refn)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    refp, refn, taps = read_taps(Path(folder) / TAPS_FILE)
    inl, span_ratio = measure(refp, refn, taps)

    for k in range(1, SEGMENTS):
        print(f"inl_tap{k}_pct = {inl[k] * 100:.5f}")
    print(f"inl_pct = {np.max(np.abs(inl)) * 100:.5f}")
    print(f"span_ratio = {span_ratio:.6f}")


if __name__ == "__main__":
    sys.exit(main())
