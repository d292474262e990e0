# ------------------------------------------------------------------
# post_settle2.py  Second-integrator DAC coefficient and settling
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from sevdel import wrdata
from sevdel.post_settle import FINAL_LEAD, SETTLED_LEAD, mark_long, settle_long, split
from sevdel.settling import crossings

WAVE_FILE = "settle2_wave.txt"
VECTORS = ("v(i2p)", "v(i2n)", "v(p2)", "v(p2d)", "v(rst)", "v(t2)",
           "v(tap28)", "v(tap0)", "v(vddd)")

C = 0.5
LEVELS = 7
HIGH_CODE = 6
LOW_CODE = 1
TOLERANCE = 0.005
MEASURED_STEPS = 8
MINIMUM_SUPPLY = 1.0


def read_wave(path):
    wave = wrdata.read(path, VECTORS, singlescale=True)
    if wave["time"].size < 100:
        raise ValueError(f"{path}: only {wave['time'].size} samples")
    supply = float(np.median(wave["v(vddd)"]))
    if supply < MINIMUM_SUPPLY:
        raise ValueError(f"{path}: supply reads {supply:.3f} V")
    return wave


def p2_windows(wave):
    """P2D edge, end of P2, length, DAC level and end value of I2 of every P2 after RST."""
    t = wave["time"]
    half = 0.5 * float(np.median(wave["v(vddd)"]))
    rst_falls = crossings(t, wave["v(rst)"], half, "fall")
    if rst_falls.size == 0 or wave["v(rst)"][-1] > half:
        raise ValueError("RST never falls for good")
    i2 = wave["v(i2p)"] - wave["v(i2n)"]
    p2_rises = crossings(t, wave["v(p2)"], half, "rise")
    p2_falls = crossings(t, wave["v(p2)"], half, "fall")
    p2d_rises = crossings(t, wave["v(p2d)"], half, "rise")

    windows = []
    for rise in p2_rises[p2_rises > rst_falls[-1]]:
        later = p2_falls[p2_falls > rise]
        if later.size == 0:
            break
        end = float(later[0]) - FINAL_LEAD
        t0 = p2d_rises[(p2d_rises > rise) & (p2d_rises < end)]
        if t0.size != 1:
            raise ValueError(f"P2 at {rise * 1e9:.2f} ns has {t0.size} P2D rises")
        code = HIGH_CODE if np.interp(end, t, wave["v(t2)"]) > half else LOW_CODE
        span = float(np.interp(end, t, wave["v(tap28)"]) - np.interp(end, t, wave["v(tap0)"]))
        windows.append({"t0": float(t0[0]), "end": end, "length": float(later[0]) - rise,
                        "level": (2 * code - LEVELS) / LEVELS, "reference": span,
                        "final": float(np.interp(end, t, i2)),
                        "hold_end": float(later[0]) - SETTLED_LEAD,
                        "settled": float(np.interp(float(later[0]) - SETTLED_LEAD, t, i2))})
    return mark_long(windows)


def measure(wave, count=MEASURED_STEPS):
    """Worst error of c at the end of normal P2 phases, worst settling time in long ones."""
    t = wave["time"]
    i2 = wave["v(i2p)"] - wave["v(i2n)"]
    normal, long_pairs = split(p2_windows(wave), count)

    # Coefficient at the end of normal P2 phases
    steps = []
    for previous, window in zip(normal[:-1], normal[1:]):
        ideal = -C * window["reference"] * window["level"]
        measured = window["final"] - previous["final"]
        steps.append({"t0": window["t0"], "ideal": ideal, "measured": measured,
                      "coefficient": -measured / (window["reference"] * window["level"])})
    if not (any(step["ideal"] > 0 for step in steps) and any(step["ideal"] < 0 for step in steps)):
        raise ValueError("measured steps do not include both signs")

    # Settling in long P2 phases
    long_steps = []
    for previous, window in long_pairs:
        ideal = -C * window["reference"] * window["level"]
        seconds, residue = settle_long(t, i2, window, TOLERANCE * abs(ideal))
        long_steps.append({"t0": window["t0"], "ideal": ideal,
                           "measured": window["settled"] - previous["final"],
                           "settle": seconds, "residue": residue})
    if not (any(step["ideal"] > 0 for step in long_steps)
            and any(step["ideal"] < 0 for step in long_steps)):
        raise ValueError("long P2 steps do not include both signs")

    worst_error = max(abs(step["coefficient"] / C - 1) for step in steps)
    worst_settle = max(step["settle"] for step in long_steps)
    return worst_error, worst_settle, steps, long_steps


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    worst_error, worst_settle, steps, long_steps = measure(read_wave(Path(folder) / WAVE_FILE))
    for step in steps:
        print(f"step at {step['t0'] * 1e9:8.2f} ns: ideal {step['ideal']:+.4f} V, measured "
              f"{step['measured']:+.4f} V, c = {step['coefficient']:.4f}")
    for step in long_steps:
        print(f"long step at {step['t0'] * 1e9:8.2f} ns: ideal {step['ideal']:+.4f} V, "
              f"settled {step['measured']:+.4f} V, {step['residue'] * 1e3:+.3f} mV left "
              f"at the end of a normal P2, settled in {step['settle'] * 1e9:.2f} ns")
    print(f"c_error_pct = {worst_error * 100:.4f}")
    print(f"t_ns = {worst_settle * 1e9:.3f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"post_settle2: {error}", file=sys.stderr)
        sys.exit(1)
