# ------------------------------------------------------------------
# post_flash.py  Flash thresholds and stage-1 offset from the ramp bench
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from sevdel import wrdata

CYCLES_FILE = "flash_cycles.txt"
FLASH = tuple(range(1, 8))
INPUTS = {"stage1": ("v(i1p)", "v(i1n)")}
INPUTS.update({k: (f"v(i2{k}p)", f"v(i2{k}n)") for k in FLASH})
OUTPUTS = {"stage1": "v(y1)"}
OUTPUTS.update({k: f"v(t{k})" for k in FLASH})
VECTORS = (tuple(name for pair in INPUTS.values() for name in pair)
           + ("v(tap0)", "v(tap28)") + tuple(OUTPUTS.values()) + ("v(pd)", "v(vddd)"))

MINIMUM_SUPPLY = 1.0
MINIMUM_PAIRS = 10

# The first strobes after PD falls decide on taps that are still charging
# (a wrong decision was seen at ff), so they are left out.
SETTLE_CYCLES = 2

# Inputs on either side of a flip may lie at most MAX_STEP apart, the
# resolution the figure claims, and flips may spread over at most
# MAX_SPREAD, because the centre of wide chatter is no threshold.
MAX_STEP = 2.05e-3
MAX_SPREAD = 6e-3


def read_cycles(path):
    """One sample a cycle of the flash bench's wrdata file, checked for sense."""
    cycles = wrdata.read(path, VECTORS, singlescale=True)
    supply = float(np.median(cycles["v(vddd)"]))
    if supply < MINIMUM_SUPPLY:
        raise ValueError(f"{path}: supply reads {supply:.3f} V")
    return cycles


def decisions(cycles):
    """(input, decision) pairs of every latch, and the span TAP28 - TAP0.

    The sample at the start of a cycle holds the input just before that
    cycle's strobe, and the next sample holds the decision. Only cycles
    that start with the string connected and settled (PD low) are used.
    """
    supply = float(np.median(cycles["v(vddd)"]))
    half = 0.5 * supply
    running = np.flatnonzero(cycles["v(pd)"][:-1] < half)[SETTLE_CYCLES:]
    if running.size < MINIMUM_PAIRS:
        raise ValueError(f"only {running.size} cycles with PD low")

    pairs = {}
    for latch, (positive, negative) in INPUTS.items():
        level = cycles[OUTPUTS[latch]][running + 1]
        undecided = np.abs(level - half) < 0.3 * supply
        if np.any(undecided):
            raise ValueError(f"{OUTPUTS[latch]} is not at a logic level after "
                             f"{np.count_nonzero(undecided)} strobes")
        pairs[latch] = (cycles[positive][running] - cycles[negative][running],
                        (level > half).astype(int))
    span = float(np.mean(cycles["v(tap28)"][running] - cycles["v(tap0)"][running]))
    return pairs, span


def threshold(vin, decision, name):
    """Input at which the decision turns from 0 to 1 over a sweep."""
    order = np.argsort(vin, kind="stable")
    vin, decision = np.asarray(vin)[order], np.asarray(decision)[order]
    if decision[0] != 0 or decision[-1] != 1:
        raise ValueError(f"{name}: decisions do not go from 0 to 1 over "
                         f"{vin[0] * 1e3:+.2f} to {vin[-1] * 1e3:+.2f} mV, so its threshold "
                         f"lies outside the ramp or its output is inverted")
    flips = np.flatnonzero(np.diff(decision)) + 1
    gaps = vin[flips] - vin[flips - 1]
    if np.max(gaps) > MAX_STEP:
        raise ValueError(f"{name}: inputs {np.max(gaps) * 1e3:.2f} mV apart around a flip")
    crossings = 0.5 * (vin[flips] + vin[flips - 1])
    if np.ptp(crossings) > MAX_SPREAD:
        raise ValueError(f"{name}: decisions chatter over {np.ptp(crossings) * 1e3:.2f} mV")
    return float(np.mean(crossings))


def measure(cycles):
    """Flash threshold errors against (k - 4)/7 of the span, and the stage-1 offset, in V."""
    pairs, span = decisions(cycles)
    errors = {k: threshold(*pairs[k], f"flash latch {k}") - (k - 4) / 7 * span for k in FLASH}
    offset = threshold(*pairs["stage1"], "stage-1 latch")
    return errors, offset, span


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    errors, offset, span = measure(read_cycles(Path(folder) / CYCLES_FILE))
    values = np.array([errors[k] for k in FLASH])

    print(f"span TAP28 - TAP0: {span * 1e3:.3f} mV")
    for k in FLASH:
        print(f"threshold_{k}_mv = {errors[k] * 1e3:.3f}")
    print(f"flash_worst_mv = {np.max(np.abs(values)) * 1e3:.3f}")
    print(f"flash_rms_mv = {np.sqrt(np.mean(values ** 2)) * 1e3:.3f}")
    print(f"stage1_offset_mv = {offset * 1e3:.3f}")


if __name__ == "__main__":
    sys.exit(main())
