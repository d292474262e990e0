# ------------------------------------------------------------------
# test_post_settle2.py  Tests of the second-integrator DAC step check
# ------------------------------------------------------------------
import numpy as np
import pytest

import post_runner
from sevdel import post_settle2, settling

VDD = 1.8
PERIOD = 62.5e-9
SPAN = 0.5
WAKE = 500e-9
LONG_CYCLES = (10, 15)


def wave(c=0.5, cycles=20, tau=3e-9, flip=False, long_cycles=LONG_CYCLES, drift=0.0):
    """Settle-bench vectors: k = 1 and 6 in turn from the wake, I2 stepping by -c (2k-7)/7 SPAN.

    The P2 of each cycle in long_cycles lasts two more periods, which take
    no P1 and keep its code, and I2 ramps by drift (V/s) through it.
    """
    # Samples fall midway between the edges, so each edge crosses at its own time
    time = np.arange(0, WAKE + cycles * PERIOD, 0.1e-9) + 0.05e-9
    phase = (time - WAKE) % PERIOD
    cycle = np.floor((time - WAKE) / PERIOD).astype(int)
    starts = np.isin(cycle, long_cycles)
    middle = np.isin(cycle - 1, long_cycles)
    last = np.isin(cycle - 2, long_cycles)
    p2 = ((phase > 32e-9) & (phase < 61e-9)) | (starts & (phase > 32e-9)) | middle \
        | (last & (phase < 61e-9))
    p2d = ((phase > 32.5e-9) & (phase < 61.5e-9)) | (starts & (phase > 32.5e-9)) | middle \
        | (last & (phase < 61.5e-9))
    owner = cycle - middle - 2 * last
    high = (owner % 2 == 1)
    t2 = VDD * (high & (time > WAKE))
    step = -c * SPAN * np.where(high, 5 / 7, -5 / 7) * (-1 if flip else 1)

    # Each step runs from its P2D edge to the next one
    active = [n for n in range(cycles) if n - 1 not in long_cycles and n - 2 not in long_cycles]
    i2 = np.zeros(time.size)
    value = 0.0
    for index, n in enumerate(active):
        begin = WAKE + n * PERIOD + 32.5e-9
        inside = time >= begin
        if index + 1 < len(active):
            inside &= time < WAKE + active[index + 1] * PERIOD + 32.5e-9
        if not inside.any():
            continue
        start = value
        value = start + step[inside][0]
        elapsed = time[inside] - begin
        i2[inside] = value - (value - start) * np.exp(-elapsed / tau)
        if n in long_cycles:
            i2[inside] += drift * np.minimum(elapsed, 153e-9)

    rst = VDD * (time < WAKE - 20e-9)
    columns = {"v(i2p)": 0.9 + i2 / 2, "v(i2n)": 0.9 - i2 / 2, "v(p2)": VDD * p2,
               "v(p2d)": VDD * p2d, "v(rst)": rst, "v(t2)": t2,
               "v(tap28)": np.full(time.size, 1.15), "v(tap0)": np.full(time.size, 0.65),
               "v(vddd)": np.full(time.size, VDD)}
    return {"time": time, **columns}


def test_known_coefficient_is_recovered():
    error, _, steps, _ = post_settle2.measure(wave(c=0.5, tau=1e-9))
    assert error < 1e-6
    assert len(steps) == post_settle2.MEASURED_STEPS


def test_settling_against_the_settled_value():
    # 0.5% of a step with a 3 ns time constant: ln(200) tau
    _, settle, _, long_steps = post_settle2.measure(wave(c=0.5))
    assert settle == pytest.approx(np.log(200) * 3e-9, rel=2e-3)
    assert sorted(np.sign(step["ideal"]) for step in long_steps) == [-1.0, 1.0]


def test_settled_value_beyond_the_end_of_p2():
    # A 4.5 ns time constant leaves 0.2% of each step at the end of a normal
    # P2. Read against that end value the step seems to settle in 22.4 ns,
    # against the settled value it takes 23.8 ns.
    tau = 4.5e-9
    data = wave(c=0.5, tau=tau)
    error, settle, _, long_steps = post_settle2.measure(data)
    assert settle == pytest.approx(np.log(200) * tau, rel=2e-3)

    windows = post_settle2.p2_windows(data)
    span = windows[0]["span"]
    assert error == pytest.approx(2 * np.exp(-span / tau), rel=0.03)
    for step in long_steps:
        assert abs(step["residue"]) == pytest.approx(abs(step["ideal"]) * np.exp(-span / tau),
                                                     rel=0.03)

    # The old reading, against I2 at the end of a normal P2
    window = windows[5]
    inside = data["time"] < window["end"]
    i2 = data["v(i2p)"] - data["v(i2n)"]
    ideal = -0.5 * window["reference"] * window["level"]
    at_end = settling.time_to_settle(data["time"][inside], i2[inside], window["t0"],
                                     window["final"], 0.005 * abs(ideal))
    assert at_end == pytest.approx(tau * np.log(1 / (0.005 + np.exp(-span / tau))), rel=0.01)
    assert at_end < 0.95 * settle


@pytest.mark.parametrize("c, expected", [(0.495, 0.01), (0.51, 0.02), (0.25, 0.5)])
def test_short_and_long_coefficients_give_their_error(c, expected):
    error, _, _, _ = post_settle2.measure(wave(c=c, tau=1e-9))
    assert error == pytest.approx(expected, rel=1e-3)


def test_swapped_dac_sign_is_caught():
    error, _, _, _ = post_settle2.measure(wave(flip=True, tau=1e-9))
    assert error == pytest.approx(2.0, rel=1e-3)


def test_step_still_moving_fails():
    with pytest.raises(ValueError, match="still moving"):
        post_settle2.measure(wave(tau=8e-9))


@pytest.mark.parametrize("drift", [3e3, -3e3])
def test_drifting_long_p2_fails(drift):
    with pytest.raises(ValueError, match="still moves"):
        post_settle2.measure(wave(drift=drift))


def test_long_phases_are_needed():
    with pytest.raises(ValueError, match="no long P2"):
        post_settle2.measure(wave(long_cycles=()))
    with pytest.raises(ValueError, match="both signs"):
        post_settle2.measure(wave(long_cycles=(10, 14)))


def test_too_few_phases_and_no_wake_fail():
    with pytest.raises(ValueError, match="needed"):
        post_settle2.measure(wave(long_cycles=(5, 10)))
    data = wave()
    data["v(rst)"] = np.full(data["time"].size, VDD)
    with pytest.raises(ValueError, match="RST"):
        post_settle2.measure(data)


def write_wave(folder, data):
    path = folder / post_settle2.WAVE_FILE
    header = "time " + " ".join(post_settle2.VECTORS)
    columns = [data["time"]] + [data[name] for name in post_settle2.VECTORS]
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


def test_post_prints_both_figures(tmp_path):
    write_wave(tmp_path, wave(c=0.5, tau=2e-9))
    result = post_runner.run_post("sevdel.post_settle2", tmp_path)
    assert result.returncode == 0, result.stderr
    values = post_runner.figures(result.stdout)
    assert values["c_error_pct"] < 1e-3
    assert values["t_ns"] == pytest.approx(np.log(200) * 2, rel=2e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        post_settle2.read_wave(tmp_path / post_settle2.WAVE_FILE)
    result = post_runner.run_post("sevdel.post_settle2", tmp_path)
    assert result.returncode != 0
    assert "t_ns" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = write_wave(tmp_path, wave())
    lines = path.read_text().splitlines()
    lines[700] = lines[700].rsplit(" ", 2)[0]
    path.write_text("\n".join(lines) + "\n")
    result = post_runner.run_post("sevdel.post_settle2", tmp_path)
    assert result.returncode != 0
    assert "t_ns" not in result.stdout and "c_error_pct" not in result.stdout
