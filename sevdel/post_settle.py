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

# The value at the end of a P2 is read FINAL_LEAD before P2 crosses
# mid-supply. At ss the P2 edge has then already begun and moved I1 by up
# to 0.4 mV, so the settled value of a long P2 is read SETTLED_LEAD before
# that crossing, before the edge starts.
FINAL_LEAD = 0.2e-9
SETTLED_LEAD = 1e-9

# Long P2 phases
# The bench holds a few P2 phases for two extra clock periods. A step in
# such a phase is timed against the value at its end, which is the value
# the step settles to, and must be inside the band SETTLE_GUARD before a
# normal P2 would have ended. The settled value is trusted only if I1 moved
# by less than HOLD_DRIFT of the band over the last HOLD_SPAN of the phase,
# which bounds the error of a slow drift at the settling time to about a
# tenth of the band.
LONG_RATIO = 2.0
SETTLE_GUARD = 2e-9
HOLD_SPAN = 60e-9
HOLD_DRIFT = 0.05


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
    """One entry per complete P2 after RST: edges, input, DAC level, end value and length."""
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

        windows.append({"t0": float(t0[0]), "end": end, "length": fall - rise, "x": x,
                        "dac": dac, "ideal": G1 * (x - dac),
                        "final": float(np.interp(end, t, i1)),
                        "hold_end": fall - SETTLED_LEAD,
                        "settled": float(np.interp(fall - SETTLED_LEAD, t, i1))})
    return mark_long(windows)


def mark_long(windows):
    """Flag the long P2 phases and give every window the normal settling span."""
    if not windows:
        raise ValueError("no complete P2 after RST")
    typical = float(np.median([window["length"] for window in windows]))
    for window in windows:
        window["long"] = window["length"] > LONG_RATIO * typical
    normal = [window["end"] - window["t0"] for window in windows if not window["long"]]
    if not normal:
        raise ValueError("every P2 after RST is long")
    for window in windows:
        window["span"] = float(np.median(normal))
    return windows


def settle_long(t, y, window, tolerance=TOLERANCE):
    """Settling time of a step in a long P2 against its settled value, and the residue
    left at the end of a normal P2."""
    t0, end, final, span = window["t0"], window["hold_end"], window["settled"], window["span"]
    if not window["long"]:
        raise ValueError(f"P2 at {t0 * 1e9:.2f} ns is not a long one")
    if end - t0 < span + HOLD_SPAN:
        raise ValueError(f"long P2 at {t0 * 1e9:.2f} ns is only {(end - t0) * 1e9:.1f} ns")

    drift = final - float(np.interp(end - HOLD_SPAN, t, y))
    if abs(drift) > HOLD_DRIFT * tolerance:
        raise ValueError(f"step at {t0 * 1e9:.2f} ns still moves {drift * 1e3:+.3f} mV over "
                         f"the last {HOLD_SPAN * 1e9:.0f} ns of its long P2")

    inside = (t > t0) & (t < end)
    times = np.concatenate(([t0], t[inside], [end]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [final]))
    seconds = time_to_settle(times, values, t0, final, tolerance)
    if seconds > span - SETTLE_GUARD:
        raise ValueError(f"step at {t0 * 1e9:.2f} ns is still moving {seconds * 1e9:.2f} ns "
                         f"after P2D, at the end of a normal P2")
    residue = float(np.interp(t0 + span, t, y)) - final
    return seconds, residue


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


def split(windows, count):
    """The last count + 1 normal windows before the first long one, and the long ones."""
    first = next((index for index, window in enumerate(windows) if window["long"]), None)
    if first is None:
        raise ValueError("no long P2 after RST")
    if first < count + 1:
        raise ValueError(f"{first} normal P2 phases before the first long one, "
                         f"{count + 1} needed")
    return windows[first - count - 1:first], [(windows[index - 1], window) for index, window
                                              in enumerate(windows) if window["long"]]


def measure(wave, count=MEASURED_STEPS):
    """Worst settling time, worst step error, normal steps and long steps."""
    t = wave["time"]
    i1 = wave["v(i1p)"] - wave["v(i1n)"]
    normal, long_pairs = split(p2_windows(wave), count)

    # Step error at the end of normal P2 phases
    steps = []
    for previous, window in zip(normal[:-1], normal[1:]):
        if abs(window["ideal"]) < 0.5 * STEP:
            raise ValueError(f"ideal step at {window['t0'] * 1e9:.2f} ns is only "
                             f"{window['ideal']:+.4f} V")
        measured = window["final"] - previous["final"]
        steps.append({"t0": window["t0"], "ideal": window["ideal"], "measured": measured,
                      "error": abs(measured - window["ideal"]) / abs(window["ideal"])})
    if not (any(step["ideal"] > 0 for step in steps) and any(step["ideal"] < 0 for step in steps)):
        raise ValueError("measured steps do not include both signs")

    # Settling in long P2 phases
    long_steps = []
    for previous, window in long_pairs:
        if abs(window["ideal"]) < 0.5 * STEP:
            raise ValueError(f"ideal step at {window['t0'] * 1e9:.2f} ns is only "
                             f"{window['ideal']:+.4f} V")
        seconds, residue = settle_long(t, i1, window)
        long_steps.append({"t0": window["t0"], "ideal": window["ideal"],
                           "measured": window["settled"] - previous["final"],
                           "settle": seconds, "residue": residue})
    if not (any(step["ideal"] > 0 for step in long_steps)
            and any(step["ideal"] < 0 for step in long_steps)):
        raise ValueError("long P2 steps do not include both signs")

    worst_settle = max(step["settle"] for step in long_steps)
    worst_error = max(step["error"] for step in steps)
    return worst_settle, worst_error, steps, long_steps


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    wave = read_wave(Path(folder) / WAVE_FILE)
    worst_settle, worst_error, steps, long_steps = measure(wave)
    gap = strobe_gap(wave)

    for step in steps:
        print(f"step at {step['t0'] * 1e9:8.2f} ns: ideal {step['ideal']:+.4f} V, "
              f"measured {step['measured']:+.4f} V at the end of P2")
    for step in long_steps:
        print(f"long step at {step['t0'] * 1e9:8.2f} ns: ideal {step['ideal']:+.4f} V, "
              f"settled {step['measured']:+.4f} V, {step['residue'] * 1e3:+.3f} mV left "
              f"at the end of a normal P2, settled in {step['settle'] * 1e9:.2f} ns")
    print(f"t_ns = {worst_settle * 1e9:.3f}")
    print(f"stb_gap_ns = {gap * 1e9:.4f}")
    print(f"step_error_pct = {worst_error * 100:.4f}")


if __name__ == "__main__":
    sys.exit(main())
