# ------------------------------------------------------------------
# post_settle.py  First-integrator settling, step error, strobe gap
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from sevdel import wrdata
from sevdel.settling import crossings, time_to_settle

WAVE_FILE = "settle_wave.txt"
VECTORS = ("v(i1p)", "v(i1n)", "v(p1d)", "v(p2)", "v(p2d)", "v(stb)", "v(rst)",
           "v(inp)", "v(inn)", "v(tap28)", "v(tap0)", "v(d1p)", "v(d1n)", "v(vddd)")

G1 = 0.5
STEP = 0.5
TOLERANCE = 0.005 * STEP
MEASURED_STEPS = 6
MINIMUM_SUPPLY = 1.0

# The final value is read this long before P2 crosses mid-supply, before
# the summing-node switch starts to open. A last exit from the band closer
# than SETTLE_GUARD to that point means I1 was still moving.
FINAL_LEAD = 0.2e-9
SETTLE_GUARD = 2e-9


def read_wave(path):
    """Vectors of the settle bench's wrdata file, checked for sense."""
    wave = wrdata.read(path, VECTORS, singlescale=True)
    if wave["time"].size < 100:
        raise ValueError(f"{path}: only {wave['time'].size} samples")
    supply = float(np.median(wave["v(vddd)"]))
    if supply < MINIMUM_SUPPLY:
        raise ValueError(f"{path}: supply reads {supply:.3f} V")
    return wave


def _level(wave, name, time):
    return float(np.interp(time, wave["time"], wave[name]))


def _wake_end(t, wave, half):
    """Time of the last fall of RST, after which it must stay low."""
    falls = crossings(t, wave["v(rst)"], half, "fall")
    if falls.size == 0 or wave["v(rst)"][-1] > half:
        raise ValueError("RST never falls for good")
    return float(falls[-1])


def p2_windows(wave):
    """One entry per complete P2 after RST: edges, input, DAC level and final I1."""
    t = wave["time"]
    half = 0.5 * float(np.median(wave["v(vddd)"]))
    wake_end = _wake_end(t, wave, half)
    i1 = wave["v(i1p)"] - wave["v(i1n)"]

    p2_rises = crossings(t, wave["v(p2)"], half, "rise")
    p2_falls = crossings(t, wave["v(p2)"], half, "fall")
    p2d_rises = crossings(t, wave["v(p2d)"], half, "rise")
    p1d_falls = crossings(t, wave["v(p1d)"], half, "fall")

    windows = []
    for rise in p2_rises[p2_rises > wake_end]:
        later = p2_falls[p2_falls > rise]
        if later.size == 0:
            break
        fall = float(later[0])
        t0 = p2d_rises[(p2d_rises > rise) & (p2d_rises < fall)]
        if t0.size != 1:
            raise ValueError(f"P2 at {rise * 1e9:.2f} ns has {t0.size} P2D rises")
        sampled = p1d_falls[p1d_falls < rise]
        if sampled.size == 0 or (windows and sampled[-1] < windows[-1]["end"]):
            raise ValueError(f"no P1D fall before P2 at {rise * 1e9:.2f} ns")
        end = fall - FINAL_LEAD

        # DAC level from the selects at the end of P2
        select_p = _level(wave, "v(d1p)", end) > half
        select_n = _level(wave, "v(d1n)", end) > half
        if select_p == select_n:
            raise ValueError(f"D1P and D1N both {'high' if select_p else 'low'} "
                             f"at {end * 1e9:.2f} ns")
        span = _level(wave, "v(tap28)", end) - _level(wave, "v(tap0)", end)
        dac = span if select_p else -span
        x = _level(wave, "v(inp)", sampled[-1]) - _level(wave, "v(inn)", sampled[-1])

        windows.append({"t0": float(t0[0]), "end": end, "x": x, "dac": dac,
                        "ideal": G1 * (x - dac), "final": float(np.interp(end, t, i1))})
    return windows


def settle_step(t, i1, window, tolerance=TOLERANCE):
    """Settling time of an integrator output from the P2D edge to within tolerance of its final."""
    t0, end, final = window["t0"], window["end"], window["final"]
    inside = (t > t0) & (t < end)
    times = np.concatenate(([t0], t[inside], [end]))
    values = np.concatenate(([np.interp(t0, t, i1)], i1[inside], [final]))
    seconds = time_to_settle(times, values, t0, final, tolerance)
    if seconds > end - t0 - SETTLE_GUARD:
        raise ValueError(f"step at {t0 * 1e9:.2f} ns is still moving {seconds * 1e9:.2f} ns "
                         f"after P2D, at the end of P2")
    return seconds


def strobe_gap(wave):
    """Smallest STB rise minus nearest P2D fall after RST, negative if STB leads."""
    t = wave["time"]
    half = 0.5 * float(np.median(wave["v(vddd)"]))
    wake_end = _wake_end(t, wave, half)
    strobes = crossings(t, wave["v(stb)"], half, "rise")
    strobes = strobes[strobes > wake_end]
    p2d_falls = crossings(t, wave["v(p2d)"], half, "fall")
    if strobes.size == 0 or p2d_falls.size == 0:
        raise ValueError("no STB rise or no P2D fall after RST")
    nearest = p2d_falls[np.abs(strobes[:, None] - p2d_falls[None, :]).argmin(axis=1)]
    return float(np.min(strobes - nearest))


def measure(wave, count=MEASURED_STEPS):
    """Worst settling time, per-step results and worst step error of the last steps."""
    windows = p2_windows(wave)
    if len(windows) < count + 1:
        raise ValueError(f"{len(windows)} P2 phases after RST, {count + 1} needed")
    t = wave["time"]
    i1 = wave["v(i1p)"] - wave["v(i1n)"]

    steps = []
    for previous, window in zip(windows[-count - 1:-1], windows[-count:]):
        if abs(window["ideal"]) < 0.5 * STEP:
            raise ValueError(f"ideal step at {window['t0'] * 1e9:.2f} ns is only "
                             f"{window['ideal']:+.4f} V")
        measured = window["final"] - previous["final"]
        steps.append({"t0": window["t0"], "ideal": window["ideal"], "measured": measured,
                      "error": abs(measured - window["ideal"]) / abs(window["ideal"]),
                      "settle": settle_step(t, i1, window)})
    if not (any(step["ideal"] > 0 for step in steps) and any(step["ideal"] < 0 for step in steps)):
        raise ValueError("measured steps do not include both signs")

    worst_settle = max(step["settle"] for step in steps)
    worst_error = max(step["error"] for step in steps)
    return worst_settle, worst_error, steps


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    wave = read_wave(Path(folder) / WAVE_FILE)
    worst_settle, worst_error, steps = measure(wave)
    gap = strobe_gap(wave)

    for step in steps:
        print(f"step at {step['t0'] * 1e9:8.2f} ns: ideal {step['ideal']:+.4f} V, "
              f"measured {step['measured']:+.4f} V, settled in {step['settle'] * 1e9:.2f} ns")
    print(f"t_ns = {worst_settle * 1e9:.3f}")
    print(f"stb_gap_ns = {gap * 1e9:.4f}")
    print(f"step_error_pct = {worst_error * 100:.4f}")


if __name__ == "__main__":
    sys.exit(main())
