# ------------------------------------------------------------------
# test_cancel.py  Tests of cancel.sv against the Python decode
# ------------------------------------------------------------------
import numpy as np
import pytest

from sevdel import cancel_run, decode, spectrum
from test_decode import HAND_T, HAND_WORDS, HAND_Y1, cascade


def test_hand_sequence(tmp_path):
    assert cancel_run.run(HAND_Y1, HAND_T, tmp_path).tolist() == HAND_WORDS


def test_random_bits_match_decode(tmp_path):
    # Random codes include bubbles, which both sides count as ones
    generator = np.random.default_rng(11)
    y1 = generator.integers(0, 2, 3000)
    t = generator.integers(0, 2, (3000, 7))
    words = cancel_run.run(y1, t, tmp_path)
    assert np.array_equal(words, decode.words(y1, t))
    assert words.min() >= -21 and words.max() <= 21


def test_extremes(tmp_path):
    y1 = [1, 0, 0, 0, 1]
    t = [[0] * 7, [1] * 7, [0] * 7, [1] * 7, [1] * 7]
    assert cancel_run.run(y1, t, tmp_path).tolist() == [21, -21, 7, -7]


def test_cascade_record_matches_decode(tmp_path):
    n = 1024
    k = spectrum.coherent_bin(n, 16e6, 100e3)
    y1, t, _, _ = cascade(0.5 * np.sin(2 * np.pi * k * np.arange(n + 1) / n))
    words = cancel_run.run(y1, t, tmp_path)
    assert np.array_equal(words, decode.words(y1, t))
    assert spectrum.sndr_db(words / 7, 16e6, 500e3, signal_bin=k) > 50


def test_bad_bits_raise_before_simulation(tmp_path):
    with pytest.raises(ValueError):
        cancel_run.run([1, 2, 0], HAND_T[:3], tmp_path)
    with pytest.raises(ValueError):
        cancel_run.run(HAND_Y1, HAND_T[:4], tmp_path)


def test_unknown_word_raises(tmp_path):
    # A copy whose stage-1 term is unknown when y1 was 0
    broken = tmp_path / "cancel_x.sv"
    text = cancel_run.SOURCES[0].read_text()
    broken.write_text(text.replace("6'sd7 : -6'sd7", "6'sd7 : 6'bx"))
    with pytest.raises(RuntimeError, match="clean cycles"):
        cancel_run.run(HAND_Y1, HAND_T, tmp_path / "run", sources=[broken, cancel_run.SOURCES[1]])


def test_compile_error_raises(tmp_path):
    broken = tmp_path / "cancel_bad.sv"
    broken.write_text(cancel_run.SOURCES[0].read_text().replace("endmodule", ""))
    with pytest.raises(RuntimeError, match="iverilog"):
        cancel_run.run(HAND_Y1, HAND_T, tmp_path / "run", sources=[broken, cancel_run.SOURCES[1]])


def test_garbled_word_file_raises(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("9\n-11\nx\n")
    with pytest.raises(ValueError, match="unknown"):
        cancel_run.read_words(path, 3)
    path.write_text("9\n-11\n")
    with pytest.raises(ValueError, match="expected 3"):
        cancel_run.read_words(path, 3)
