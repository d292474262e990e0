# ------------------------------------------------------------------
# test_post_start.py  Start-up time on made-up bias waveforms
# ------------------------------------------------------------------
import numpy as np
import pytest

import post_runner
from sevdel.post_start import RAMP_END, start_time

TIME = np.linspace(0.0, 6e-6, 3001)


def exponential(final, delay, tau):
    """Zero until delay after the ramp end, then a first-order rise."""
    age = np.clip(TIME - RAMP_END - delay, 0.0, None)
    return np.where(TIME > RAMP_END + delay, final * (1 - np.exp(-age / tau)), 0.0)


def test_known_settling_time():
    # 1% of a first-order step is reached after tau * ln(100).
    current = exponential(10e-6, 0.1e-6, 0.1e-6)
    expected = 0.1e-6 + 0.1e-6 * np.log(100)
    assert start_time(TIME, {"IB1": current, "IB2": current}) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("slow", ["IB1", "IB2"])
def test_slower_current_wins(slow):
    fast = exponential(10e-6, 0.0, 0.05e-6)
    late = exponential(10e-6, 0.3e-6, 0.05e-6)
    currents = {"IB1": fast, "IB2": fast, slow: late}
    expected = 0.3e-6 + 0.05e-6 * np.log(100)
    assert start_time(TIME, currents) == pytest.approx(expected, rel=0.03)


def test_settled_before_ramp_end_is_zero():
    current = np.full(TIME.size, 10e-6)
    assert start_time(TIME, {"IB1": current, "IB2": current}) == 0.0


@pytest.mark.parametrize("order", [0, 1])
def test_stuck_bias_takes_the_whole_window(order):
    # A bias that never starts must fail the 1 us row, whichever current it is
    stuck = np.full(TIME.size, 2e-9)
    running = exponential(10e-6, 0.0, 0.1e-6)
    currents = {"IB1": stuck, "IB2": running} if order else {"IB1": running, "IB2": stuck}
    assert start_time(TIME, currents) == pytest.approx(TIME[-1] - RAMP_END)


def test_short_run_raises():
    short = TIME[TIME < 2.5e-6]
    current = np.full(short.size, 10e-6)
    with pytest.raises(ValueError):
        start_time(short, {"IB1": current, "IB2": current})


def run_post(folder):
    return post_runner.run_post("sevdel.post_start", folder)


def test_prints_time_in_us(tmp_path):
    current = exponential(10e-6, 0.2e-6, 0.05e-6)
    vcmi = np.full(TIME.size, 0.4)
    data = np.column_stack([TIME, current, TIME, current, TIME, vcmi, TIME, 5 * current])
    np.savetxt(tmp_path / "start_wave.txt", data)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    line = [text for text in result.stdout.splitlines() if text.startswith("t_us = ")]
    assert float(line[0].split("=")[1]) == pytest.approx(0.2 + 0.05 * np.log(100), rel=0.03)


def test_missing_or_garbled_file_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "start_wave.txt").write_text("0 1 2\n")
    assert run_post(tmp_path).returncode != 0
