# ------------------------------------------------------------------
# post_latch.py  Latch offset from the ramp bench
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from sevdel.offset import ramp_offset

MAX_SPREAD = 1e-3

# The ramp may move at most this much between decisions, the resolution
# that the figure claims (0.25 mV a cycle).
MAX_STEP = 0.26e-3


def read_ramp(path):
    """Input, decision bit and supply from the bench's wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected six columns of ramp samples")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite samples")

    # The sample at time zero comes before the first strobe.
    vin, qout, supply = data[1:, 1], data[1:, 3], data[1:, 5]
    step = np.abs(np.diff(vin)).max()
    if step > MAX_STEP:
        raise ValueError(f"{path}: the ramp moves {step * 1e3:.3f} mV between decisions")

    # An output away from both rails is allowed only next to a flip, where
    # the input is close enough to the threshold to leave the latch slow.
    decision = (qout > 0.5 * supply).astype(int)
    undecided = np.flatnonzero(np.abs(qout - 0.5 * supply) < 0.3 * supply)
    flips = np.flatnonzero(np.diff(decision))
    for index in undecided:
        if not np.any(np.abs(flips - index) <= 1) and not np.any(np.abs(flips + 1 - index) <= 1):
            raise ValueError(f"{path}: latch output not at a logic level at sample {index}")
    return vin, decision


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    vin, decision = read_ramp(Path(folder) / "latch_ramp.txt")

    # The ramp is sampled from the source side 24.5 ns after the strobe
    # edge, and the 0.1 mV of ramp in between cancels in the mean of the
    # two directions.
    offset, hysteresis = ramp_offset(vin, decision, MAX_SPREAD)
    print(f"hysteresis (rising minus falling): {hysteresis * 1e3:.3f} mV")
    print(f"offset_mv = {offset * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(main())
