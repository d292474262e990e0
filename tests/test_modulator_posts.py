# ------------------------------------------------------------------
# test_modulator_posts.py  Tests of the whole-modulator measurements
# ------------------------------------------------------------------
import numpy as np
import pytest

from modulator_waves import VDD, write
from sevdel import bench_dc, capture, decode, post_sine

NAMES = bench_dc.VECTORS
CYCLES = bench_dc.WAKE_CYCLES + bench_dc.RECORD + 2


def dc_file(tmp_path, level, **options):
    path = tmp_path / "dc.dat"
    write(path, np.full(CYCLES, level), NAMES, **options)
    return path


# ------------------------------------------------------------------
# Per-cycle capture
# ------------------------------------------------------------------
def test_levels_and_undecided_bit():
    assert capture.logic_levels([0.0, 1.8, 0.2, 1.6], VDD, "Y1").tolist() == [0, 1, 0, 1]
    with pytest.raises(ValueError, match="undecided"):
        capture.logic_levels([0.0, 0.9], VDD, "Y1")


def test_sampling_outside_run_raises():
    with pytest.raises(ValueError, match="outside"):
        capture.sample([0.0, 1e-6], [0.0, 1.0], [2e-6])


# ------------------------------------------------------------------
# DC bench
# ------------------------------------------------------------------
@pytest.mark.parametrize("level", [0.37, -0.61])
def test_dc_ideal_cascade_is_exact(tmp_path, level):
    error, check, decoded, vin, wrong, gap, window = bench_dc.measure(dc_file(tmp_path, level), VDD)
    assert vin == pytest.approx(0.5 * level, abs=1e-9)
    assert error < 0.2
    assert check.mismatches == 0
    assert check.worst_residual < 1e-6


def test_dc_swapped_input_is_caught(tmp_path):
    error = bench_dc.measure(dc_file(tmp_path, 0.37, swap_input=True), VDD).error
    assert error == pytest.approx(100 * 0.37, rel=0.02)


def test_dc_stuck_flash_output_is_caught(tmp_path):
    # T4 stuck high: the mean still telescopes, the stage-2 check does not
    result = bench_dc.measure(dc_file(tmp_path, 0.37, stuck=(4, 1)), VDD)
    assert result.check.mismatches > 10
    assert result.wrong.size > 10


def test_dc_missing_and_garbled_files(tmp_path):
    with pytest.raises(ValueError):
        bench_dc.measure(tmp_path / "absent.dat", VDD)
    path = dc_file(tmp_path, 0.37)
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30] + " nonsense"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        bench_dc.measure(path, VDD)


def test_dc_flash_and_common_mode_figures(tmp_path):
    result = bench_dc.measure(dc_file(tmp_path, 0.37), VDD)
    assert result.wrong.size == 0
    assert np.abs(result.gap).max() == pytest.approx(0, abs=1e-9)
    assert result.gap.size >= bench_dc.RECORD

    # a kick against the static gap, then one with it: the window takes the larger
    result = bench_dc.measure(dc_file(tmp_path, 0.37, cm_gap=0.004, cm_kick=-0.010), VDD)
    assert result.gap == pytest.approx(np.full(result.gap.size, 0.004), abs=1e-6)
    assert result.window.max() == pytest.approx(0.006, abs=1e-6)
    result = bench_dc.measure(dc_file(tmp_path, 0.37, cm_gap=-0.004, cm_kick=-0.003), VDD)
    assert result.window.max() == pytest.approx(0.007, abs=1e-6)


def test_decision_errors_known_answer():
    thresholds = (np.arange(1, 8) - 4) / 7 * 0.5
    i2 = np.array([0.01, -0.02, 0.15])
    t = (i2[:, None] > thresholds[None, :]).astype(int)
    assert decode.decision_errors(i2, t).size == 0
    t[0, 3] = 0
    t[1, 3] = 1
    assert sorted(decode.decision_errors(i2, t)) == pytest.approx([0.01, 0.02])
    t[2, 4] = 0
    assert decode.decision_errors(i2, t).max() == pytest.approx(0.15 - thresholds[4])
    with pytest.raises(ValueError):
        decode.decision_errors(i2[:2], t)
    with pytest.raises(ValueError):
        decode.decision_errors([0.0, np.nan, 0.0], t)


# ------------------------------------------------------------------
# Sine bench
# ------------------------------------------------------------------
def sine_folder(tmp_path, amplitude):
    cycles = post_sine.WAKE_CYCLES + post_sine.RECORD + 2
    n = np.arange(cycles)
    x = amplitude * np.sin(2 * np.pi * post_sine.SIGNAL_BIN * n / post_sine.RECORD)
    write(tmp_path / "sine.dat", x, post_sine.VECTORS)
    return tmp_path


def test_sine_words_match_cancel_and_give_expected_sndr(tmp_path):
    words = post_sine.words_of(sine_folder(tmp_path, 0.5), VDD)
    assert words.size == post_sine.RECORD
    sndr = post_sine.spectrum.sndr_db(words / decode.LEVELS, 16e6, 500e3,
                                      signal_bin=post_sine.SIGNAL_BIN, window="hann")
    # ideal 3-bit, second-order shaped, OSR 16, -6 dBFS: about 60 dB
    assert 52 < sndr < 68


def test_sine_missing_file(tmp_path):
    with pytest.raises(ValueError):
        post_sine.words_of(tmp_path, VDD)
