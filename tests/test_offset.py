# ------------------------------------------------------------------
# test_offset.py  Threshold and offset from ideal comparator ramps
# ------------------------------------------------------------------
import numpy as np
import pytest

from sevdel.offset import ramp_offset, ramp_threshold


def comparator(vin, threshold):
    return (vin > threshold).astype(int)


def up_down_ramp(step=0.25e-3, span=50e-3):
    rising = np.arange(-span, span + step / 2, step)
    return np.concatenate([rising, rising[-2::-1]])


# ------------------------------------------------------------------
# Single ramps
# ------------------------------------------------------------------
def test_rising_threshold():
    vin = np.linspace(-0.05, 0.05, 401)
    assert ramp_threshold(vin, comparator(vin, 7.1e-3)) == pytest.approx(7.1e-3, abs=0.13e-3)


def test_falling_threshold():
    vin = np.linspace(0.05, -0.05, 401)
    assert ramp_threshold(vin, comparator(vin, -12.3e-3)) == pytest.approx(-12.3e-3, abs=0.13e-3)


def test_chatter_gives_centre():
    vin = np.linspace(-0.01, 0.01, 21)
    decision = comparator(vin, 0.0)
    decision[9] = 1
    decision[12] = 0
    assert ramp_threshold(vin, decision) == pytest.approx(0.0, abs=0.6e-3)


def test_wide_chatter_raises():
    vin = np.linspace(-0.02, 0.02, 161)
    decision = comparator(vin, 0.0)
    decision[50] = 1
    assert ramp_threshold(vin, decision) < 0
    with pytest.raises(ValueError):
        ramp_threshold(vin, decision, max_spread=1e-3)


# ------------------------------------------------------------------
# Offset sign and hysteresis
# ------------------------------------------------------------------
@pytest.mark.parametrize("threshold", [9.0e-3, -4.0e-3])
def test_offset_sign(threshold):
    vin = up_down_ramp()
    offset, hysteresis = ramp_offset(vin, comparator(vin, threshold))
    assert offset == pytest.approx(threshold, abs=0.13e-3)
    assert abs(hysteresis) < 0.3e-3


@pytest.mark.parametrize("rising,falling", [(6e-3, 2e-3), (2e-3, 6e-3)])
def test_hysteresis_both_orders(rising, falling):
    vin = up_down_ramp()
    peak = int(np.argmax(vin))
    decision = np.concatenate([comparator(vin[:peak], rising), comparator(vin[peak:], falling)])
    offset, hysteresis = ramp_offset(vin, decision)
    assert offset == pytest.approx(4e-3, abs=0.13e-3)
    assert hysteresis == pytest.approx(rising - falling, abs=0.3e-3)


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------
def test_no_crossing_raises():
    vin = np.linspace(-0.05, 0.05, 401)
    with pytest.raises(ValueError):
        ramp_threshold(vin, comparator(vin, 0.08))


def test_swapped_decision_raises():
    vin = np.linspace(-0.05, 0.05, 401)
    with pytest.raises(ValueError):
        ramp_threshold(vin, 1 - comparator(vin, 0.0))


def test_non_monotonic_raises():
    vin = np.array([0.0, 1.0, 0.5, 2.0])
    with pytest.raises(ValueError):
        ramp_threshold(vin, np.array([0, 0, 1, 1]))


def test_garbled_inputs_raise():
    vin = np.linspace(-0.05, 0.05, 401)
    with pytest.raises(ValueError):
        ramp_threshold(vin, comparator(vin, 0.0)[:-1])
    with pytest.raises(ValueError):
        ramp_threshold(vin, comparator(vin, 0.0) * 0.5)
    vin[3] = np.nan
    with pytest.raises(ValueError):
        ramp_threshold(vin, np.zeros(401))
    with pytest.raises(ValueError):
        ramp_offset(np.linspace(-0.05, 0.05, 401), comparator(np.linspace(-0.05, 0.05, 401), 0.0))
