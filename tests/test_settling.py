# ------------------------------------------------------------------
# test_settling.py  Tests of the settling and crossing measurements
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from sevdel import settling

TAU = 2e-9
T0 = 5e-9


def exponential(final, tau=TAU, start=0.0, points=20001, stop=60e-9):
    t = np.linspace(0, stop, points)
    y = np.where(t < T0, start, final + (start - final) * np.exp(-(t - T0) / tau))
    return t, y


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------
@pytest.mark.parametrize("final", [0.5, -0.5])
def test_exponential_settles_in_tau_log(final):
    t, y = exponential(final)
    expected = TAU * math.log(1 / 0.005)
    seconds = settling.time_to_settle(t, y, T0, final, 0.005 * abs(final))
    assert seconds == pytest.approx(expected, rel=0.02)


def test_twice_the_tau_twice_the_time():
    t, fast = exponential(0.5)
    _, slow = exponential(0.5, tau=2 * TAU)
    ratio = (settling.time_to_settle(t, slow, T0, 0.5, 0.0025)
             / settling.time_to_settle(t, fast, T0, 0.5, 0.0025))
    assert ratio == pytest.approx(2, rel=0.01)


def test_window_that_ends_before_the_step_settles():
    # A 4 ns step cut off 25 ns after t0 is still 0.19% short of its final
    # value there. Read against that end value it seems to settle in
    # 19.9 ns, against the value it settles to it takes 21.2 ns.
    tau = 4e-9
    t, y = exponential(0.5, tau=tau, stop=T0 + 25e-9, points=3001)
    settled = settling.time_to_settle(t, y, T0, 0.5, 0.0025)
    at_end = settling.time_to_settle(t, y, T0, y[-1], 0.0025)
    assert settled == pytest.approx(tau * math.log(200), rel=1e-3)
    assert at_end == pytest.approx(tau * math.log(0.5 / (0.0025 + 0.5 * math.exp(-25 / 4))),
                                   rel=1e-3)
    assert at_end < 0.95 * settled


def test_last_exit_of_ringing_step():
    t = np.arange(6.0)
    y = np.array([0, 1.2, 0.9, 1.04, 0.99, 1.0])
    assert settling.time_to_settle(t, y, 0.0, 1.0, 0.05) == pytest.approx(2 + 0.05 / 0.14)


def test_t0_between_samples():
    t = np.arange(6.0)
    y = np.array([0, 1.2, 0.9, 1.04, 0.99, 1.0])
    assert settling.time_to_settle(t, y, 0.5, 1.0, 0.05) == pytest.approx(1.5 + 0.05 / 0.14)


def test_swapped_step_sign_fails():
    t, y = exponential(-0.5)
    with pytest.raises(ValueError, match="still"):
        settling.time_to_settle(t, y, T0, 0.5, 0.0025)


def test_half_step_fails():
    t, y = exponential(0.25)
    with pytest.raises(ValueError, match="still"):
        settling.time_to_settle(t, y, T0, 0.5, 0.0025)


def test_no_step_raises_unless_allowed():
    t = np.linspace(0, 10e-9, 101)
    y = np.full_like(t, 0.5)
    with pytest.raises(ValueError, match="never leaves"):
        settling.time_to_settle(t, y, 1e-9, 0.5, 0.01)
    assert settling.time_to_settle(t, y, 1e-9, 0.5, 0.01, allow_zero=True) == 0.0


# ------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------
def test_worst_in_both_orders():
    t, fast = exponential(0.5)
    _, slow = exponential(-0.5, tau=1.5 * TAU)
    expected = 1.5 * TAU * math.log(200)
    first = settling.settle_worst(t, {"outp": (fast, 0.5, 0.0025),
                                      "outn": (slow, -0.5, 0.0025)}, T0)
    second = settling.settle_worst(t, {"outn": (slow, -0.5, 0.0025),
                                       "outp": (fast, 0.5, 0.0025)}, T0)
    for seconds, name in (first, second):
        assert name == "outn"
        assert seconds == pytest.approx(expected, rel=0.02)


def test_worst_fails_if_any_fails():
    t, good = exponential(0.5)
    _, bad = exponential(0.4)
    with pytest.raises(ValueError):
        settling.settle_worst(t, {"good": (good, 0.5, 0.0025), "bad": (bad, 0.5, 0.0025)}, T0)


def test_worst_needs_signals():
    with pytest.raises(ValueError):
        settling.settle_worst(np.arange(3.0), {}, 0.0)


# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------
def test_crossings_of_a_sine():
    t = np.linspace(0, 2e-6, 4001)
    y = np.sin(2 * np.pi * 1e6 * t + 0.1)
    rising = settling.crossings(t, y, 0.0, "rise")
    falling = settling.crossings(t, y, 0.0, "fall")
    phase = 0.1 / (2 * np.pi * 1e6)
    assert rising == pytest.approx([1e-6 - phase, 2e-6 - phase], abs=1e-11)
    assert falling == pytest.approx([0.5e-6 - phase, 1.5e-6 - phase], abs=1e-11)
    assert settling.crossings(t, y, 0.0).size == 4
    assert settling.first_crossing(t, y, 0.0, "fall", 0.6e-6) == pytest.approx(1.5e-6 - phase,
                                                                                abs=1e-11)


def test_sample_on_the_level_counts_once():
    t = np.arange(5.0)
    y = np.array([0, 0.5, 1, 0.5, 0])
    assert settling.crossings(t, y, 0.5, "rise") == pytest.approx([1.0])
    assert settling.crossings(t, y, 0.5, "fall") == pytest.approx([3.0])


def test_missing_crossing_raises():
    t = np.arange(5.0)
    with pytest.raises(ValueError, match="no rise"):
        settling.first_crossing(t, np.zeros(5), 0.5, "rise", 0.0)


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------
@pytest.mark.parametrize("t, y", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 1.0, 1.0, 1.0])),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.array([0.0, 1.0, 1.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 1.0, 1.0])),
    (np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, np.nan, 1.0, 1.0])),
    (np.array([]), np.array([])),
    (np.zeros((2, 2)), np.zeros((2, 2))),
])
def test_garbled_waveforms_raise(t, y):
    with pytest.raises(ValueError):
        settling.time_to_settle(t, y, 0.0, 1.0, 0.1)
    with pytest.raises(ValueError):
        settling.crossings(t, y, 0.5)


@pytest.mark.parametrize("t0, final, tol", [(-1.0, 1.0, 0.1), (3.0, 1.0, 0.1), (0.0, 1.0, 0.0),
                                            (0.0, np.nan, 0.1), (0.0, 1.0, -0.1)])
def test_bad_settings_raise(t0, final, tol):
    t = np.arange(4.0)
    with pytest.raises(ValueError):
        settling.time_to_settle(t, np.array([0.0, 1.0, 1.0, 1.0]), t0, final, tol)
