# ------------------------------------------------------------------
# post_caps.py  Integrator capacitor ratios from the charge bench
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from sevdel import wrdata

WAVE_FILE = "caps_wave.txt"
VECTORS = ("i(vsp1)", "i(vsn1)", "i(vsp2)", "i(vsn2)", "v(inp)", "v(inn)", "v(o1p)", "v(o1n)",
           "v(vcm2)", "v(t28b)", "v(t0b)", "v(d2p)", "v(d2n)", "v(o2p)", "v(o2n)")

# ------------------------------------------------------------------
# Capacitors and ratios
# ------------------------------------------------------------------
# Each capacitor is (name, side, driven plate, holding source).
CAPACITORS = (
    ("Cs1", "P", "v(inp)", "i(vsp1)"), ("Cf1", "P", "v(o1p)", "i(vsp1)"),
    ("Cs1", "N", "v(inn)", "i(vsn1)"), ("Cf1", "N", "v(o1n)", "i(vsn1)"),
    ("Ca", "P", "v(vcm2)", "i(vsp2)"), ("Cb", "P", "v(t28b)", "i(vsp2)"),
    ("Cc", "P", "v(d2p)", "i(vsp2)"), ("Cf2", "P", "v(o2p)", "i(vsp2)"),
    ("Ca", "N", "v(vcm2)", "i(vsn2)"), ("Cb", "N", "v(t0b)", "i(vsn2)"),
    ("Cc", "N", "v(d2n)", "i(vsn2)"), ("Cf2", "N", "v(o2n)", "i(vsn2)"),
)
RATIOS = (("g1", "Cs1", "Cf1", 0.5), ("a", "Ca", "Cf2", 1.0),
          ("b", "Cb", "Cf2", 0.5), ("c", "Cc", "Cf2", 0.5))

# ------------------------------------------------------------------
# Step detection and settling
# ------------------------------------------------------------------
MINIMUM_STEP = 0.1
GUARD = 2e-9
SETTLED_SHARE = 1e-4


def read_wave(path):
    """Holding currents and driven plates of the caps bench's wrdata file."""
    wave = wrdata.read(path, VECTORS, singlescale=True)
    if wave["time"].size < 100:
        raise ValueError(f"{path}: only {wave['time'].size} samples")
    return wave


def step_time(t, plate, name):
    """Time at which a plate that steps once passes half its step.

    Half the step, not its first movement, marks it, because a step of
    another capacitor on the same top plate kicks every plate by a few mV.
    """
    change = plate[-1] - plate[0]
    if abs(change) < MINIMUM_STEP:
        raise ValueError(f"{name} moves by only {change * 1e3:.1f} mV")
    passed = np.flatnonzero(np.abs(plate - plate[0]) > 0.5 * abs(change))
    return float(t[passed[0]])


def _integral(t, current, start, end):
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside],
                             [np.interp(end, t, current)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def capacitances(wave):
    """{(name, side): farads} from the charge each plate step puts into its held node."""
    t = wave["time"]
    starts = {plate: step_time(t, wave[plate], plate) for _, _, plate, _ in CAPACITORS}

    result = {}
    for holder in sorted({holder for _, _, _, holder in CAPACITORS}):
        steps = sorted((starts[plate], name, side, plate)
                       for name, side, plate, other in CAPACITORS if other == holder)
        ends = [start for start, _, _, _ in steps[1:]] + [t[-1] + GUARD]
        for (start, name, side, plate), end in zip(steps, ends):
            begin, finish = start - GUARD, end - GUARD
            if begin <= t[0] or finish - begin < 4 * GUARD:
                raise ValueError(f"no quiet window around the {name} {side} step at "
                                 f"{start * 1e9:.2f} ns")
            current = wave[holder]
            base = float(np.interp(begin, t, current))
            charge = _integral(t, current, begin, finish) - base * (finish - begin)
            tail = abs(float(np.interp(finish, t, current)) - base) * (finish - begin)
            if tail > SETTLED_SHARE * abs(charge):
                raise ValueError(f"{holder} is still settling at the end of the {name} {side} "
                                 f"step ({tail:.3g} C of {charge:.3g} C)")
            change = float(np.interp(finish, t, wave[plate]) - np.interp(begin, t, wave[plate]))
            farads = charge / change
            if farads <= 0:
                raise ValueError(f"{name} {side} reads {farads * 1e15:.2f} fF, the charge into "
                                 f"{holder} has the wrong sign")
            result[(name, side)] = farads
    return result


def ratios(capacitors):
    """Each coefficient as the mean of its two sides, which is its differential value."""
    values = {}
    for coefficient, top, bottom, _ in RATIOS:
        values[coefficient] = 0.5 * sum(capacitors[(top, side)] / capacitors[(bottom, side)]
                                        for side in ("P", "N"))
    return values


def ratio_error(values):
    """Worst |ratio / nominal - 1| over g1, a, b and c."""
    return max(abs(values[coefficient] / nominal - 1) for coefficient, _, _, nominal in RATIOS)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    capacitors = capacitances(read_wave(Path(folder) / WAVE_FILE))
    values = ratios(capacitors)

    for (name, side), farads in capacitors.items():
        print(f"{name} {side} side: {farads * 1e15:.3f} fF")
    for coefficient, _, _, _ in RATIOS:
        print(f"{coefficient} = {values[coefficient]:.6f}")
    print(f"ratio_error_pct = {ratio_error(values) * 100:.5f}")


if __name__ == "__main__":
    sys.exit(main())
