# ------------------------------------------------------------------
# post_start.py  Bias start-up time after a supply ramp
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from sevdel.settling import time_to_settle

RAMP_END = 1.1e-6
TOLERANCE = 0.01
MINIMUM_CURRENT = 1e-6


def read_wave(path):
    """Time, both bias currents and VCMI from the bench's wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 8 or data.shape[0] < 100:
        raise ValueError(f"{path}: expected eight columns of start-up samples")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite samples")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def final_value(t, y):
    """Mean over the last 10% of the run."""
    return float(np.mean(y[t >= t[0] + 0.9 * (t[-1] - t[0])]))


def start_time(t, currents, t0=RAMP_END, tol=TOLERANCE):
    """Worst time after t0 for every current to stay within tol of its final.

    A current that ends below MINIMUM_CURRENT never started, so it is given
    the whole window after t0, a lower bound on its start-up time.
    """
    if t[-1] - t0 < 2e-6:
        raise ValueError("run ends too soon after the ramp to judge a final value")
    worst = 0.0
    for name, current in currents.items():
        final = final_value(t, current)

        # A core stuck at zero would settle trivially on a final of zero.
        if abs(final) < MINIMUM_CURRENT:
            print(f"{name} ends at {final * 1e6:.3f} uA: the bias did not start in the run")
            worst = max(worst, t[-1] - t0)
            continue
        settle = time_to_settle(t, current, t0, final, tol * abs(final), allow_zero=True)
        worst = max(worst, settle)
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    t, ib1, ib2, vcmi = read_wave(Path(folder) / "start_wave.txt")

    print(f"final IB1 {final_value(t, ib1) * 1e6:.3f} uA, IB2 {final_value(t, ib2) * 1e6:.3f} uA, "
          f"VCMI {final_value(t, vcmi):.4f} V")
    t_settle = start_time(t, {"IB1": ib1, "IB2": ib2})
    print(f"t_us = {t_settle * 1e6:.4f}")


if __name__ == "__main__":
    sys.exit(main())
