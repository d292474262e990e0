# ------------------------------------------------------------------
# test_post_wake.py  Wake-up figures on made-up modulator waveforms
# ------------------------------------------------------------------
import numpy as np
import pytest

import post_runner
from post_runner import figures
from sevdel.post_wake import (COLUMNS, RESET_GUARD, converting_power, enable_edges,
                              power_down_current, reset_excursion, reset_window,
                              shortest_phase, wake_time)


# ---------------------------------------------------------------- bench timing
SUPPLY      = 1.8
PERIOD      = 62.5e-9
FIRST_EDGE  = 10e-9
T_ON        = FIRST_EDGE + 8 * PERIOD + 5e-9
T_OFF       = FIRST_EDGE + 48 * PERIOD + 5e-9
TIME        = np.arange(0.0, 3.52e-6, 0.25e-9)
PHASE_WIDTH = 28.5e-9
RST_RISE    = FIRST_EDGE + 9.5 * PERIOD + 1e-9
RST_FALL    = FIRST_EDGE + 14 * PERIOD + 1e-9


def square(start, width):
    """Unit pulses of the given width every clock period from start."""
    age = np.mod(TIME - start, PERIOD)
    return ((TIME >= start) & (age < width)).astype(float)


def approach(start, final, delay, tau, initial=0.0):
    """initial until delay after start, then a first-order step to final."""
    age = np.clip(TIME - start - delay, 0.0, None)
    return np.where(TIME > start + delay, final + (initial - final) * np.exp(-age / tau), initial)


def waveforms(current_tau=50e-9, cm_tau=50e-9, current_delay=0.0, cm_delay=0.3e-6):
    """A bench record whose every figure is known."""
    enabled = (TIME > T_ON) & (TIME < T_OFF)
    running = (TIME >= FIRST_EDGE + 9 * PERIOD) & (TIME < FIRST_EDGE + 48 * PERIOD)
    clock = SUPPLY * square(FIRST_EDGE, PERIOD / 2)
    ibias = approach(T_ON, 10e-6, current_delay, current_tau)
    cm = approach(T_ON, 0.9, cm_delay, cm_tau, initial=0.3)
    p1 = SUPPLY * square(FIRST_EDGE + 1e-9, PHASE_WIDTH) * running
    p2 = SUPPLY * square(FIRST_EDGE + 1e-9 + PERIOD / 2, PHASE_WIDTH) * running

    # 2 uA and 0.5 uA asleep, 1.5 mA then 1 mA and 0.25 mA converting
    analog = np.where(enabled, np.where(TIME < T_ON + 1e-6, 1.5e-3, 1e-3), 2e-6)
    digital = np.where(enabled, 0.25e-3, 0.5e-6)
    return {
        "time": TIME,
        "clock": clock,
        "enable": np.where(enabled, SUPPLY, 0.0),
        "ibias1": ibias,
        "ibias2": ibias.copy(),
        "i1p": cm + 0.1,
        "i1n": cm - 0.1,
        "i2p": cm + 0.05,
        "i2n": cm - 0.05,
        "p1": p1,
        "p2": p2,
        "reset": SUPPLY * ((TIME > RST_RISE) & (TIME < RST_FALL)),
        "vcmr": np.full(TIME.size, 0.9),
        "analog_v": np.full(TIME.size, SUPPLY),
        "digital_v": np.full(TIME.size, SUPPLY),
        "analog_i": analog,
        "digital_i": digital,
    }


def wake(wave):
    return wake_time(wave, T_ON, T_OFF, SUPPLY / 2)


# ---------------------------------------------------------------- wake time
def test_currents_settle_last():
    # 1% of a first-order step is reached after tau * ln(100).
    wave = waveforms(current_tau=150e-9, cm_delay=0.0, cm_tau=20e-9)
    seconds, last, finals = wake(wave)
    assert last in ("IB1", "IB2")
    assert seconds == pytest.approx(150e-9 * np.log(100), abs=PERIOD)
    assert finals["IB1"] == pytest.approx(10e-6, rel=1e-3)


def test_cm_settles_last():
    # 10 mV of a 0.6 V step is reached after tau * ln(60).
    wave = waveforms(current_tau=20e-9, cm_delay=0.2e-6, cm_tau=100e-9)
    seconds, last, finals = wake(wave)
    assert last in ("CM1", "CM2")
    assert seconds == pytest.approx(0.2e-6 + 100e-9 * np.log(60), abs=PERIOD)
    assert finals["CM1"] == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("slow", ["ibias1", "ibias2"])
def test_slower_current_wins(slow):
    wave = waveforms(current_tau=20e-9, cm_delay=0.0, cm_tau=20e-9)
    wave[slow] = approach(T_ON, 10e-6, 0.4e-6, 40e-9)
    seconds, last, _ = wake(wave)
    assert last == {"ibias1": "IB1", "ibias2": "IB2"}[slow]
    assert seconds == pytest.approx(0.4e-6 + 40e-9 * np.log(100), abs=PERIOD)


@pytest.mark.parametrize("slow", ["1", "2"])
def test_slower_integrator_wins(slow):
    wave = waveforms(current_tau=20e-9, cm_delay=0.1e-6, cm_tau=20e-9)
    late = approach(T_ON, 0.9, 0.6e-6, 20e-9, initial=0.3)
    wave[f"i{slow}p"], wave[f"i{slow}n"] = late + 0.05, late - 0.05
    seconds, last, _ = wake(wave)
    assert last == f"CM{slow}"
    assert seconds == pytest.approx(0.6e-6 + 20e-9 * np.log(60), abs=PERIOD)


def test_cm_read_before_the_clock_edge():
    # A kick in the middle of every cycle must not read as unsettled.
    wave = waveforms(current_tau=20e-9, cm_delay=0.1e-6, cm_tau=20e-9)
    kick = 0.2 * square(FIRST_EDGE + 20e-9, 5e-9)
    wave["i1p"] = wave["i1p"] + kick
    wave["i1n"] = wave["i1n"] + kick
    seconds, _, _ = wake(wave)
    assert seconds == pytest.approx(0.1e-6 + 20e-9 * np.log(60), abs=PERIOD)


def test_current_ripple_is_averaged():
    # 3% of ripple a cycle, zero mean, alternating sign from cycle to cycle
    wave = waveforms(current_tau=100e-9, cm_delay=0.0, cm_tau=20e-9)
    age = TIME - FIRST_EDGE
    sign = np.where(np.floor(age / PERIOD) % 2 == 0, 1.0, -1.0)
    ripple = 0.3e-6 * np.cos(2 * np.pi * age / PERIOD) * sign * (TIME > T_ON)
    wave["ibias1"] = wave["ibias1"] + ripple
    seconds, last, _ = wake(wave)
    assert seconds == pytest.approx(100e-9 * np.log(100), abs=PERIOD)


def test_stuck_bias_raises():
    wave = waveforms()
    wave["ibias2"] = np.full(TIME.size, 3e-9)
    with pytest.raises(ValueError, match="did not start"):
        wake(wave)


def test_bias_on_before_enable_raises():
    wave = waveforms()
    wave["ibias1"] = np.full(TIME.size, 10e-6)
    with pytest.raises(ValueError):
        wake(wave)


def test_cm_at_a_rail_raises():
    wave = waveforms()
    wave["i2p"] = wave["i2p"] - 0.9
    wave["i2n"] = wave["i2n"] - 0.9
    with pytest.raises(ValueError, match="not near VCM"):
        wake(wave)


def test_drifting_cm_raises():
    wave = waveforms(cm_delay=0.0)
    drift = np.clip(TIME - T_OFF + 0.6e-6, 0.0, None) * 0.06 / 1e-6
    wave["i1p"] = wave["i1p"] + drift
    wave["i1n"] = wave["i1n"] + drift
    with pytest.raises(ValueError, match="still moves"):
        wake(wave)


# ---------------------------------------------------------------- common mode during RST
def bump(centre, height, width=40e-9):
    """Triangle of the given height, centred on centre."""
    return height * np.clip(1.0 - np.abs(TIME - centre) / (0.5 * width), 0.0, None)


def held_at_vcm(cm1_bump, cm2_bump):
    wave = waveforms(cm_delay=0.0, cm_tau=1e-12)
    wave["i1p"], wave["i1n"] = 0.9 + 0.1 + cm1_bump, 0.9 - 0.1 + cm1_bump
    wave["i2p"], wave["i2n"] = 0.9 + 0.05 + cm2_bump, 0.9 - 0.05 + cm2_bump
    return wave


def excursion(wave):
    start, stop = reset_window(wave, SUPPLY / 2, T_ON)
    return reset_excursion(wave, start, stop)


def test_reset_window():
    start, stop = reset_window(waveforms(), SUPPLY / 2, T_ON)
    assert start == pytest.approx(RST_RISE, abs=0.5e-9)
    assert stop == pytest.approx(RST_FALL, abs=0.5e-9)


@pytest.mark.parametrize("first, second", [(0.12, -0.05), (-0.05, 0.12)])
def test_reset_excursion_each_output(first, second):
    middle = 0.5 * (RST_RISE + RST_FALL)
    wave = held_at_vcm(bump(middle, first), bump(middle + 60e-9, second))
    worst = excursion(wave)
    assert worst["CM1"] == pytest.approx(first, abs=2e-3)
    assert worst["CM2"] == pytest.approx(second, abs=2e-3)


def test_reset_excursion_ignores_outside_the_pulse():
    # Before the guard, and after RST falls, the outputs are free to move.
    early = bump(RST_RISE + 0.25 * RESET_GUARD, 0.3, width=0.4 * RESET_GUARD)
    late = bump(RST_FALL + 50e-9, 0.2)
    inside = bump(RST_RISE + 100e-9, 0.03)
    worst = excursion(held_at_vcm(early + late + inside, late))
    assert worst["CM1"] == pytest.approx(0.03, abs=2e-3)
    assert worst["CM2"] == pytest.approx(0.0, abs=1e-6)


def test_missing_reset_pulse_raises():
    wave = waveforms()
    wave["reset"] = np.zeros(TIME.size)
    with pytest.raises(ValueError, match="RST must pulse once after EN"):
        reset_window(wave, SUPPLY / 2, T_ON)


def test_reset_high_from_the_start_is_skipped():
    wave = waveforms()
    wave["reset"] = wave["reset"] + SUPPLY * (TIME < 40e-9)
    start, stop = reset_window(wave, SUPPLY / 2, T_ON)
    assert start == pytest.approx(RST_RISE, abs=0.5e-9)
    assert stop == pytest.approx(RST_FALL, abs=0.5e-9)


def test_second_reset_pulse_raises():
    wave = waveforms()
    wave["reset"] = wave["reset"] + SUPPLY * ((TIME > T_OFF + 0.1e-6) & (TIME < T_OFF + 0.2e-6))
    with pytest.raises(ValueError, match="RST must pulse once after EN"):
        reset_window(wave, SUPPLY / 2, T_ON)


# ---------------------------------------------------------------- power and power-down current
def test_enable_edges():
    t_on, t_off = enable_edges(waveforms(), SUPPLY / 2)
    assert t_on == pytest.approx(T_ON, abs=0.5e-9)
    assert t_off == pytest.approx(T_OFF, abs=0.5e-9)


def test_power_over_last_cycles():
    # The first microsecond draws 1.5 mA, the window must see only 1 mA.
    power = converting_power(waveforms(), T_OFF, SUPPLY / 2)
    assert power == pytest.approx(SUPPLY * (1e-3 + 0.25e-3), rel=1e-3)


def test_power_down_current():
    current = power_down_current(waveforms(), T_ON)
    assert current == pytest.approx(2.5e-6, rel=1e-3)


def test_reversed_supply_current_raises():
    wave = waveforms()
    wave["analog_i"], wave["digital_i"] = -wave["analog_i"], -wave["digital_i"]
    with pytest.raises(ValueError, match="wrong sign"):
        converting_power(wave, T_OFF, SUPPLY / 2)
    with pytest.raises(ValueError, match="wrong sign"):
        power_down_current(wave, T_ON)


def test_power_down_window_must_fit():
    with pytest.raises(ValueError):
        power_down_current(waveforms(), 0.2e-6)


# ---------------------------------------------------------------- phase pulses
def test_nominal_phase_width():
    assert shortest_phase(waveforms(), SUPPLY) == pytest.approx(PHASE_WIDTH, abs=0.5e-9)


@pytest.mark.parametrize("short, other", [("p1", "p2"), ("p2", "p1")])
def test_truncated_pulse_is_found(short, other):
    wave = waveforms()
    start = T_OFF + 20e-9
    wave[short] = wave[short] + SUPPLY * ((TIME >= start) & (TIME < start + 6e-9))
    wave[other] = wave[other] + SUPPLY * ((TIME >= start) & (TIME < start + 11e-9))
    assert shortest_phase(wave, SUPPLY) == pytest.approx(6e-9, abs=0.5e-9)


def test_runt_counts_as_zero():
    wave = waveforms()
    start = T_OFF + 20e-9
    wave["p2"] = wave["p2"] + 0.35 * SUPPLY * ((TIME >= start) & (TIME < start + 5e-9))
    assert shortest_phase(wave, SUPPLY) == 0.0


def test_phase_high_at_the_end_raises():
    wave = waveforms()
    wave["p1"][-20:] = SUPPLY
    with pytest.raises(ValueError):
        shortest_phase(wave, SUPPLY)


# ---------------------------------------------------------------- whole script
def write_wave(folder, wave):
    data = np.column_stack([wave["time"]] + [wave[name] for name in COLUMNS])
    header = " ".join(["time"] + COLUMNS)
    np.savetxt(folder / "wake.dat", data, header=header, comments="", fmt="%.9e")


def run_post(folder):
    return post_runner.run_post("sevdel.post_wake", folder)




def test_prints_every_figure(tmp_path):
    write_wave(tmp_path, waveforms(current_tau=20e-9, cm_delay=0.2e-6, cm_tau=50e-9))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == {"t_us", "power_mw", "pd_ua", "min_phase_ns", "rst_cm1_mv",
                          "rst_cm2_mv"}
    assert found["t_us"] == pytest.approx(0.2 + 0.05 * np.log(60), abs=PERIOD * 1e6)
    assert found["power_mw"] == pytest.approx(2.25, rel=1e-3)
    assert found["pd_ua"] == pytest.approx(2.5, rel=1e-3)
    assert found["min_phase_ns"] == pytest.approx(28.5, abs=0.5)
    # Both CMs sit 0.6 V low, at their initial level, through RST.
    assert found["rst_cm1_mv"] == pytest.approx(600, abs=0.1)
    assert found["rst_cm2_mv"] == pytest.approx(600, abs=0.1)


def test_reset_figures_of_each_output(tmp_path):
    middle = 0.5 * (RST_RISE + RST_FALL)
    write_wave(tmp_path, held_at_vcm(bump(middle, 0.12), bump(middle, -0.04)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["rst_cm1_mv"] == pytest.approx(120, abs=2)
    assert found["rst_cm2_mv"] == pytest.approx(40, abs=2)


def test_missing_file_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "wake.dat").write_text("time clock\n0 1\n1e-9 garbage\n")
    assert run_post(tmp_path).returncode != 0


def test_wrong_columns_fail(tmp_path):
    wave = waveforms()
    data = np.column_stack([wave["time"]] + [wave[name] for name in COLUMNS[:-1]])
    np.savetxt(tmp_path / "wake.dat", data)
    assert run_post(tmp_path).returncode != 0


def test_stuck_bias_fails_the_script(tmp_path):
    wave = waveforms()
    wave["ibias1"] = np.zeros(TIME.size)
    write_wave(tmp_path, wave)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "t_us" not in figures(result.stdout)

