# ------------------------------------------------------------------
# test_post_settle.py  Settle bench post-processing on made-up waves
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import post_runner
from post_runner import figures
from sevdel.post_settle import (MEASURED_STEPS, VECTORS, WAVE_FILE, measure, p2_windows,
                                read_wave, strobe_gap)
from sevdel.settling import time_to_settle


SUPPLY = 1.8
PERIOD = 62.5e-9
EDGE = 150e-12
TAP28 = 1.1485
TAP0 = 0.6512
CYCLES = 17
WAKE_CYCLE = 2
LONG_CYCLES = (9, 14)

# 0.5% of a 0.5 V step
STEP = 0.5
TOLERANCE = 2.5e-3
FULL_STEP = 0.5 * (0.5 + TAP28 - TAP0)


# ------------------------------------------------------------------
# Synthetic bench waveforms
# ------------------------------------------------------------------
def pulses(t, intervals):
    """Logic signal high over each (start, end), with mid-supply crossings there."""
    value = np.zeros_like(t)
    for start, end in intervals:
        ramp = np.minimum((t - start) / EDGE + 0.5, (end - t) / EDGE + 0.5)
        value = np.maximum(value, np.clip(ramp, 0.0, 1.0))
    return SUPPLY * value


def make_wave(tau_plus=2e-9, tau_minus=2e-9, scale=1.0, strobe_delays=None,
              long_cycles=LONG_CYCLES, drift=0.0):
    """Bench vectors for alternating +/-0.5 V steps of I1 with exponential settling.

    Cycle k starts when P2 falls at 10 ns + k PERIOD. Even cycles sample
    +0.5 V with y1 = 0 and odd ones -0.5 V with y1 = 1. The P2 of each
    cycle in long_cycles lasts two more periods, which take no P1. Each I1
    step is scale times the ideal one and settles from the P2D edge with
    its tau, and I1 ramps by drift (V/s) through every long P2.
    """
    t = np.arange(0.0, 10e-9 + (CYCLES + 0.05) * PERIOD, 0.1e-9)
    boundary = 10e-9 + np.arange(CYCLES + 3) * PERIOD
    if strobe_delays is None:
        strobe_delays = [0.8e-9] * CYCLES
    span = TAP28 - TAP0

    # Cycles that run, and the boundary at which each one's P2 ends
    active, stops = [], []
    k = 0
    while k < CYCLES:
        hold = 3 if k in long_cycles else 1
        active.append(k)
        stops.append(boundary[k + hold])
        k += hold

    p2 = [(boundary[k] + 31.6e-9, stop + 0.5e-9) for k, stop in zip(active, stops)]
    p2d = [(start + 0.3e-9, stop + 0.3e-9) for start, stop in p2]
    stb = [(stop + strobe_delays[k], stop + 31.5e-9) for k, (_, stop) in zip(active, p2d)]
    p1d = [(boundary[k] + 2.5e-9, boundary[k] + 30e-9) for k in active]

    x = np.where(np.arange(CYCLES) % 2 == 0, 0.5, -0.5)
    y1 = np.arange(CYCLES) % 2
    inp = np.full_like(t, 0.9)
    for k in range(CYCLES):
        inside = (t >= boundary[k] - 15e-9) & (t < boundary[k + 1] - 15e-9)
        inp[inside] = 0.9 + x[k] / 2

    # I1 rests until the P2D edge, then settles towards its new level
    i1 = np.full_like(t, -0.25)
    level = -0.25
    for index, k in enumerate(active):
        if k < WAKE_CYCLE:
            continue
        t0, stop = p2d[index]
        step = scale * 0.5 * (x[k] - (span if y1[k] else -span))
        tau = tau_plus if step > 0 else tau_minus
        after = t >= t0
        i1[after] = level + step * (1.0 - np.exp(-(t[after] - t0) / tau))
        if k in long_cycles:
            i1[after] += drift * (np.minimum(t[after], stop) - t0)
        level += step

    selects = [p2d[index] for index, k in enumerate(active)]
    vectors = {
        "v(i1p)": 0.9 + i1 / 2,
        "v(i1n)": 0.9 - i1 / 2,
        "v(p1d)": pulses(t, p1d),
        "v(p2)": pulses(t, p2),
        "v(p2d)": pulses(t, p2d),
        "v(stb)": pulses(t, stb),
        "v(rst)": pulses(t, [(-1.0, boundary[WAKE_CYCLE] + 0.6e-9)]),
        "v(inp)": inp,
        "v(inn)": 1.8 - inp,
        "v(tap28)": np.full_like(t, TAP28),
        "v(tap0)": np.full_like(t, TAP0),
        "v(d1p)": pulses(t, [window for window, k in zip(selects, active) if y1[k]]),
        "v(d1n)": pulses(t, [window for window, k in zip(selects, active) if not y1[k]]),
        "v(vddd)": np.full_like(t, SUPPLY),
    }
    return t, vectors


def write_wave(folder, t, vectors):
    path = Path(folder) / WAVE_FILE
    header = "time " + " ".join(VECTORS)
    data = np.column_stack([t] + [vectors[name] for name in VECTORS])
    np.savetxt(path, data, header=header, comments="")
    return path


def expected_settle(tau):
    """Time for a full step to come within TOLERANCE of the value it settles to."""
    return tau * np.log(FULL_STEP / TOLERANCE)


def run_post(folder):
    return post_runner.run_post("sevdel.post_settle", folder)


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------
def test_exponential_settling_time(tmp_path):
    path = write_wave(tmp_path, *make_wave(tau_plus=2e-9, tau_minus=2e-9))
    worst, error, steps, long_steps = measure(read_wave(path))
    assert worst == pytest.approx(expected_settle(2e-9), rel=2e-3)
    assert error < 1e-3
    assert len(steps) == MEASURED_STEPS
    assert {np.sign(step["ideal"]) for step in steps} == {1.0, -1.0}
    assert [np.sign(step["ideal"]) for step in long_steps] == [-1.0, 1.0]
    assert steps[-1]["ideal"] == pytest.approx(FULL_STEP, rel=1e-3)


def test_settled_value_beyond_the_end_of_p2(tmp_path):
    # With a 5 ns time constant a normal P2 ends 1 mV short of the settled
    # value. Read against the value at the end of P2 the step seems to
    # settle in 24.8 ns and would pass 25 ns, but it takes 26.5 ns.
    tau = 5e-9
    t, vectors = make_wave(tau_plus=tau, tau_minus=tau)
    wave = read_wave(write_wave(tmp_path, t, vectors))
    worst, _, _, long_steps = measure(wave)
    assert worst == pytest.approx(expected_settle(tau), rel=2e-3)
    assert worst > 26.4e-9

    # The negative long step is left above its settled value
    normal = [window for window in p2_windows(wave) if not window["long"]]
    residue = FULL_STEP * np.exp(-normal[0]["span"] / tau)
    assert long_steps[0]["residue"] == pytest.approx(residue, rel=0.02)

    # The old reading, against I1 at the end of a normal P2
    i1 = wave["v(i1p)"] - wave["v(i1n)"]
    inside = t < normal[-2]["end"]
    at_end = time_to_settle(t[inside], i1[inside], normal[-2]["t0"], normal[-2]["final"],
                            TOLERANCE)
    assert at_end < 25e-9
    assert at_end < 0.95 * expected_settle(tau)


@pytest.mark.parametrize("tau_plus, tau_minus", [(3e-9, 1.5e-9), (1.5e-9, 3e-9)])
def test_worst_of_both_signs(tmp_path, tau_plus, tau_minus):
    path = write_wave(tmp_path, *make_wave(tau_plus=tau_plus, tau_minus=tau_minus))
    worst, _, _, _ = measure(read_wave(path))
    assert worst == pytest.approx(expected_settle(3e-9), rel=2e-3)


def test_prints_three_figures(tmp_path):
    write_wave(tmp_path, *make_wave(tau_plus=2.5e-9, tau_minus=2e-9))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"t_ns", "stb_gap_ns", "step_error_pct"}
    assert values["t_ns"] == pytest.approx(expected_settle(2.5e-9) * 1e9, rel=2e-3)
    assert values["stb_gap_ns"] == pytest.approx(0.8, abs=0.02)
    assert values["step_error_pct"] < 0.1


# ------------------------------------------------------------------
# Step size and sign
# ------------------------------------------------------------------
@pytest.mark.parametrize("scale, percent", [(0.5, 50.0), (-1.0, 200.0), (1.02, 2.0)])
def test_step_error(tmp_path, scale, percent):
    path = write_wave(tmp_path, *make_wave(scale=scale, tau_plus=1e-9, tau_minus=1e-9))
    _, error, _, _ = measure(read_wave(path))
    assert error * 100 == pytest.approx(percent, rel=0.02)


def test_step_that_never_settles_raises(tmp_path):
    path = write_wave(tmp_path, *make_wave(tau_minus=6e-9))
    with pytest.raises(ValueError, match="still moving"):
        measure(read_wave(path))


@pytest.mark.parametrize("drift", [3e3, -3e3])
def test_drifting_long_p2_raises(tmp_path, drift):
    # 0.18 mV over the last 60 ns of the long P2, 0.125 mV allowed
    path = write_wave(tmp_path, *make_wave(drift=drift))
    with pytest.raises(ValueError, match="still moves"):
        measure(read_wave(path))


def test_small_drift_is_accepted(tmp_path):
    path = write_wave(tmp_path, *make_wave(drift=1e3))
    worst, _, _, _ = measure(read_wave(path))
    assert worst == pytest.approx(expected_settle(2e-9), rel=0.02)


# ------------------------------------------------------------------
# Strobe gap
# ------------------------------------------------------------------
@pytest.mark.parametrize("early, late", [(0.3e-9, 0.9e-9), (0.9e-9, 0.3e-9)])
def test_smallest_strobe_gap(tmp_path, early, late):
    delays = [0.6e-9] * CYCLES
    delays[4], delays[9] = early, late
    path = write_wave(tmp_path, *make_wave(strobe_delays=delays))
    assert strobe_gap(read_wave(path)) == pytest.approx(0.3e-9, abs=0.02e-9)


def test_strobe_before_p2d_fall_is_negative(tmp_path):
    delays = [0.6e-9] * CYCLES
    delays[6] = -0.4e-9
    path = write_wave(tmp_path, *make_wave(strobe_delays=delays))
    assert strobe_gap(read_wave(path)) == pytest.approx(-0.4e-9, abs=0.02e-9)


def test_strobes_during_reset_are_ignored(tmp_path):
    delays = [0.6e-9] * CYCLES
    delays[0] = 0.1e-9
    path = write_wave(tmp_path, *make_wave(strobe_delays=delays))
    assert strobe_gap(read_wave(path)) == pytest.approx(0.6e-9, abs=0.02e-9)


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------
def test_no_reset_fall_raises(tmp_path):
    t, vectors = make_wave()
    vectors["v(rst)"] = np.full_like(t, SUPPLY)
    with pytest.raises(ValueError, match="RST"):
        measure(read_wave(write_wave(tmp_path, t, vectors)))


def test_too_few_steps_raises(tmp_path):
    t, vectors = make_wave(long_cycles=(7, 14))
    with pytest.raises(ValueError, match="needed"):
        measure(read_wave(write_wave(tmp_path, t, vectors)))


def test_no_long_p2_raises(tmp_path):
    t, vectors = make_wave(long_cycles=())
    with pytest.raises(ValueError, match="no long P2"):
        measure(read_wave(write_wave(tmp_path, t, vectors)))


@pytest.mark.parametrize("long_cycles", [(9,), (10,), (9, 13)])
def test_long_steps_of_one_sign_raise(tmp_path, long_cycles):
    t, vectors = make_wave(long_cycles=long_cycles)
    with pytest.raises(ValueError, match="both signs"):
        measure(read_wave(write_wave(tmp_path, t, vectors)))


def test_both_selects_high_raises(tmp_path):
    t, vectors = make_wave()
    vectors["v(d1n)"] = vectors["v(p2d)"]
    with pytest.raises(ValueError, match="both high"):
        measure(read_wave(write_wave(tmp_path, t, vectors)))


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "t_ns" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = write_wave(tmp_path, *make_wave())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 3)[0]
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "t_ns" not in result.stdout


def test_wrong_vector_order_fails(tmp_path):
    path = write_wave(tmp_path, *make_wave())
    text = path.read_text().replace("v(i1p) v(i1n)", "v(i1n) v(i1p)", 1)
    path.write_text(text)
    assert run_post(tmp_path).returncode != 0
