# ------------------------------------------------------------------
# post_dac3.py  3-bit DAC level against the ones count of T
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from sevdel import wrdata

WAVE_FILE = "dac3_wave.txt"
TAPS = (0, 4, 8, 12, 16, 20, 24, 28)
VECTORS = ["v(d2p)", "v(d2n)"] + [f"v(tap{tap})" for tap in TAPS] + ["v(vddd)"]

CODES = 128
CODE_TIME = 50e-9
FIRST_CODE = 5e-9
SAMPLE_AT = 42e-9

# A wrong level is off by at least one DAC step (71 mV) and two selected
# taps meet halfway (35 mV), while a settled switch carries no current.
TOLERANCE = 5e-3
MINIMUM_SUPPLY = 1.0


def ones(code):
    return bin(code).count("1")


def levels(time, d2p, d2n, taps, count=CODES):
    """D2P and D2N errors against TAP(4k) and TAP(28-4k), one row a code.

    taps maps a tap number to its waveform; every waveform shares time.
    """
    time = np.asarray(time, dtype=float)
    at = FIRST_CODE + np.arange(count) * CODE_TIME + SAMPLE_AT
    if time.size < 2 or at[-1] > time[-1] or at[0] < time[0]:
        raise ValueError(f"the run ({time[0] if time.size else 0:g} to "
                         f"{time[-1] if time.size else 0:g} s) does not cover {count} codes")
    missing = [tap for tap in TAPS if tap not in taps]
    if missing:
        raise ValueError(f"taps {missing} are missing")
    errors = np.zeros((count, 2))
    for code in range(count):
        k = ones(code)
        sample = lambda wave: float(np.interp(at[code], time, wave))
        errors[code, 0] = sample(d2p) - sample(taps[4 * k])
        errors[code, 1] = sample(d2n) - sample(taps[28 - 4 * k])
    return errors


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    wave = wrdata.read(Path(folder) / WAVE_FILE, VECTORS, singlescale=True)
    supply = float(np.median(wave["v(vddd)"]))
    if supply < MINIMUM_SUPPLY:
        raise ValueError(f"supply reads {supply:.3f} V")
    taps = {tap: wave[f"v(tap{tap})"] for tap in TAPS}
    errors = levels(wave["time"], wave["v(d2p)"], wave["v(d2n)"], taps)
    bad = np.flatnonzero(np.abs(errors).max(axis=1) > TOLERANCE)
    print(f"codes off their ones count: {list(bad[:16])}")
    print(f"code_errors = {bad.size}")
    print(f"worst_mv = {np.abs(errors).max() * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"post_dac3: {error}", file=sys.stderr)
        sys.exit(1)
