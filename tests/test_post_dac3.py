# ------------------------------------------------------------------
# test_post_dac3.py  Tests of the 3-bit DAC code check
# ------------------------------------------------------------------
import numpy as np
import pytest

from sevdel import post_dac3

TAP_VOLTS = {tap: 0.65 + tap / 28 * 0.5 for tap in post_dac3.TAPS}


def ideal_run(select=post_dac3.ones, count=post_dac3.CODES):
    """Time, D2P, D2N and taps of a DAC that applies select(code) to every code."""
    time = np.linspace(0, post_dac3.FIRST_CODE + count * post_dac3.CODE_TIME, 20 * count)
    code = np.clip(((time - post_dac3.FIRST_CODE) // post_dac3.CODE_TIME).astype(int), 0, count - 1)
    level = np.array([select(n) for n in code])
    d2p = np.array([TAP_VOLTS[4 * k] for k in level])
    d2n = np.array([TAP_VOLTS[28 - 4 * k] for k in level])
    taps = {tap: np.full(time.size, volts) for tap, volts in TAP_VOLTS.items()}
    return time, d2p, d2n, taps


def test_ones_count_gives_no_error():
    errors = post_dac3.levels(*ideal_run())
    assert errors.shape == (post_dac3.CODES, 2)
    assert np.abs(errors).max() < 1e-9


def test_highest_one_decoder_fails_on_bubbles_only():
    # level of the highest one, as a thermometer decoder without the count would give
    def highest(code):
        return int(code).bit_length()
    errors = post_dac3.levels(*ideal_run(highest))
    bad = np.flatnonzero(np.abs(errors).max(axis=1) > post_dac3.TOLERANCE)
    thermometer = [(1 << k) - 1 for k in range(8)]
    assert not set(thermometer) & set(bad.tolist())
    assert len(bad) == post_dac3.CODES - len(thermometer)


def test_swapped_sides_are_caught():
    time, d2p, d2n, taps = ideal_run()
    errors = post_dac3.levels(time, d2n, d2p, taps)
    assert np.abs(errors[0]).max() == pytest.approx(0.5, abs=1e-9)
    assert np.abs(errors).max(axis=1)[[0, 127]].min() > post_dac3.TOLERANCE


def test_one_lsb_slip_is_caught_in_both_directions():
    for shift in (1, -1):
        def slipped(code):
            return min(max(post_dac3.ones(code) + shift, 0), 7)
        errors = post_dac3.levels(*ideal_run(slipped))
        assert np.abs(errors).max() == pytest.approx(4 / 28 * 0.5, rel=1e-6)


def test_short_run_and_missing_tap_fail():
    time, d2p, d2n, taps = ideal_run(count=64)
    with pytest.raises(ValueError, match="does not cover"):
        post_dac3.levels(time, d2p, d2n, taps)
    time, d2p, d2n, taps = ideal_run()
    del taps[12]
    with pytest.raises(ValueError, match="missing"):
        post_dac3.levels(time, d2p, d2n, taps)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    time, d2p, d2n, taps = ideal_run()
    columns = [time, d2p, d2n] + [taps[tap] for tap in post_dac3.TAPS] + [np.full(time.size, 1.8)]
    header = " ".join(["time"] + post_dac3.VECTORS)
    np.savetxt(tmp_path / post_dac3.WAVE_FILE, np.column_stack(columns), header=header, comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post_dac3.main()
    assert "code_errors = 0" in capsys.readouterr().out
    (tmp_path / post_dac3.WAVE_FILE).write_text("time v(d2p)\n0 nonsense\n")
    with pytest.raises(ValueError):
        post_dac3.main()
