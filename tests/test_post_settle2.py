# ------------------------------------------------------------------
# test_post_settle2.py  Tests of the second-integrator DAC step check
# ------------------------------------------------------------------
import numpy as np
import pytest

from sevdel import post_settle2

VDD = 1.8
PERIOD = 62.5e-9
SPAN = 0.5
WAKE = 500e-9


def wave(c=0.5, cycles=16, tau=3e-9, flip=False):
    """Settle-bench vectors: k = 1 and 6 in turn from the wake, I2 stepping by -c (2k-7)/7 SPAN."""
    time = np.arange(0, WAKE + cycles * PERIOD, 0.1e-9)
    phase = (time - WAKE) % PERIOD
    cycle = np.floor((time - WAKE) / PERIOD).astype(int)
    p2 = (phase > 32e-9) & (phase < 61e-9)
    p2d = (phase > 32.5e-9) & (phase < 61.5e-9)
    high = (cycle % 2 == 1)
    t2 = VDD * (high & (time > WAKE))
    level = np.where(high, 5 / 7, -5 / 7)
    step = -c * SPAN * level * (-1 if flip else 1)
    i2 = np.zeros(time.size)
    value = 0.0
    for n in range(cycles):
        inside = (cycle == n) & (phase > 32.5e-9)
        start = value
        value = start + step[inside][0] if inside.any() else value
        late = inside & (phase < 61e-9)
        i2[late] = value - (value - start) * np.exp(-(phase[late] - 32.5e-9) / tau)
        i2[(cycle == n) & (phase >= 61e-9)] = value
        i2[(cycle == n + 1) & (phase <= 32.5e-9)] = value
    rst = VDD * (time < WAKE - 20e-9)
    columns = {"v(i2p)": 0.9 + i2 / 2, "v(i2n)": 0.9 - i2 / 2, "v(p2)": VDD * p2,
               "v(p2d)": VDD * p2d, "v(rst)": rst, "v(t2)": t2,
               "v(tap28)": np.full(time.size, 1.15), "v(tap0)": np.full(time.size, 0.65),
               "v(vddd)": np.full(time.size, VDD)}
    data = {"time": time, **columns}
    return data


def test_known_coefficient_is_recovered():
    error, _, steps = post_settle2.measure(wave(c=0.5, tau=1e-9))
    assert error < 1e-6
    _, settle, _ = post_settle2.measure(wave(c=0.5))
    assert len(steps) == post_settle2.MEASURED_STEPS
    # 0.5% of a step with a 3 ns time constant: ln(200) tau
    assert settle == pytest.approx(np.log(200) * 3e-9, rel=0.05)


@pytest.mark.parametrize("c, expected", [(0.495, 0.01), (0.51, 0.02), (0.25, 0.5)])
def test_short_and_long_coefficients_give_their_error(c, expected):
    error, _, _ = post_settle2.measure(wave(c=c, tau=1e-9))
    assert error == pytest.approx(expected, rel=1e-3)


def test_swapped_dac_sign_is_caught():
    error, _, _ = post_settle2.measure(wave(flip=True, tau=1e-9))
    assert error == pytest.approx(2.0, rel=1e-3)


def test_step_still_moving_fails():
    with pytest.raises(ValueError, match="still moving"):
        post_settle2.measure(wave(tau=8e-9))


def test_too_few_phases_and_no_wake_fail():
    with pytest.raises(ValueError, match="P2 phases"):
        post_settle2.measure(wave(cycles=5))
    data = wave()
    data["v(rst)"] = np.full(data["time"].size, VDD)
    with pytest.raises(ValueError, match="RST"):
        post_settle2.measure(data)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        post_settle2.read_wave(tmp_path / post_settle2.WAVE_FILE)
