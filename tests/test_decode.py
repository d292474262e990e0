# ------------------------------------------------------------------
# test_decode.py  Tests of the output word and stage-2 check
# ------------------------------------------------------------------
import numpy as np
import pytest

from sevdel import decode, spectrum
from sevdel.cascade import ideal as cascade

FS = 16e6
BAND = 500e3
VREF = 0.5

# Hand-computed cycles: k = 4 5 3 7 0
HAND_Y1 = [1, 0, 1, 1, 0]
HAND_T = [[1, 1, 1, 1, 0, 0, 0],
          [1, 1, 1, 1, 1, 0, 0],
          [1, 1, 1, 0, 0, 0, 0],
          [1, 1, 1, 1, 1, 1, 1],
          [0, 0, 0, 0, 0, 0, 0]]
HAND_WORDS = [9, -11, 15, -7]


# ------------------------------------------------------------------
# Words
# ------------------------------------------------------------------
def test_hand_sequence():
    assert decode.words(HAND_Y1, HAND_T).tolist() == HAND_WORDS
    assert decode.ones(HAND_T).tolist() == [4, 5, 3, 7, 0]
    assert decode.y1_sign(HAND_Y1).tolist() == [1, -1, 1, 1, -1]


def test_extreme_words():
    full = [[1] * 7]
    empty = [[0] * 7]
    assert decode.words([1, 1], empty + full).tolist() == [21]
    assert decode.words([0, 0], full + empty).tolist() == [-21]


def test_bubble_counts_ones():
    bubbled = [[1, 0, 1, 0, 0, 0, 0], [1, 1, 1, 0, 1, 0, 0]]
    assert decode.words([0, 1], bubbled).tolist() == [-7 + 2 * (4 - 2)]


@pytest.mark.parametrize("y1, t", [
    ([1, 2], HAND_T[:2]),
    ([1, 0], [row[:6] for row in HAND_T[:2]]),
    ([1, 0, 1], HAND_T[:2]),
    ([1], HAND_T[:1]),
    ([], []),
    (["1", "0"], HAND_T[:2]),
    ([1, np.nan], HAND_T[:2]),
])
def test_garbled_bits_raise(y1, t):
    with pytest.raises(ValueError):
        decode.words(y1, t)


def test_decoded_mean():
    assert decode.decoded_mean([7, -7, 9]) == pytest.approx(3 / 7)
    assert decode.decoded_mean(HAND_WORDS) == pytest.approx(6 / 28)


@pytest.mark.parametrize("words", [[], [8, 7], [23], [7.5], [7, np.nan], [[7, 7]]])
def test_garbled_words_raise(words):
    with pytest.raises(ValueError):
        decode.decoded_mean(words)


# ------------------------------------------------------------------
# Ideal cascade
# ------------------------------------------------------------------
@pytest.mark.parametrize("level", [-0.45, -0.2, 0.013, 0.3, 0.45])
def test_cascade_tracks_dc(level):
    y1, t, _, _ = cascade(np.full(4096, level))
    assert decode.decoded_mean(decode.words(y1, t)) == pytest.approx(level, abs=1 / 256)


def test_cascade_sndr_at_minus_6_dbfs():
    n = 4096
    k = spectrum.coherent_bin(n, FS, 100e3)
    x = 0.5 * np.sin(2 * np.pi * k * np.arange(n + 1) / n)
    y1, t, _, _ = cascade(x)
    words = decode.words(y1, t)
    assert 55 <= spectrum.sndr_db(words / 7, FS, BAND, signal_bin=k) <= 65


def test_stage_one_alone_is_worse():
    # Without the stage-2 correction the same record loses well over 10 dB
    n = 4096
    k = spectrum.coherent_bin(n, FS, 100e3)
    x = 0.5 * np.sin(2 * np.pi * k * np.arange(n) / n)
    y1, t, _, _ = cascade(x)
    words = decode.words(y1, t)
    stage_one = decode.y1_sign(y1).astype(float)
    assert spectrum.sndr_db(words, FS, BAND) > spectrum.sndr_db(stage_one, FS, BAND) + 10


# ------------------------------------------------------------------
# Stage-2 check
# ------------------------------------------------------------------
def sine_record(cycles=512):
    k = spectrum.coherent_bin(cycles, FS, 100e3)
    x = 0.5 * np.sin(2 * np.pi * k * np.arange(cycles) / cycles)
    y1, t, i1, i2 = cascade(x)
    return i1 * VREF, i2 * VREF, y1, t


def test_ideal_stage_two_passes():
    i1, i2, y1, t = sine_record()
    result = decode.stage2_check(i1, i2, y1, t, vref=VREF, tol=1e-9)
    assert result.mismatches == 0
    assert result.worst_residual < 1e-9


@pytest.mark.parametrize("keywords", [{"b": -0.5}, {"c": 1.0}, {"c": 0.25}, {"a": 0.5},
                                      {"vref": 1.0}])
def test_wrong_coefficients_are_caught(keywords):
    i1, i2, y1, t = sine_record()
    arguments = {"vref": VREF, "tol": 1e-3}
    arguments.update(keywords)
    result = decode.stage2_check(i1, i2, y1, t, **arguments)
    assert result.mismatches > 50
    assert result.worst_residual > 0.05


def test_swapped_y1_is_caught():
    i1, i2, y1, t = sine_record()
    result = decode.stage2_check(i1, i2, 1 - y1, t, vref=VREF, tol=1e-3)
    assert result.mismatches > 100


def test_flipped_flash_bit_is_caught_outside_guard():
    i1, i2, y1, t = sine_record()

    # Comparator 4 (threshold 0) in a cycle far from it; the residual
    # check sees the wrong level too, so only cycle 10 and the one after
    # may carry the fault.
    cycle = int(np.argmax(np.abs(i2[10:100]))) + 10
    bad_t = t.copy()
    bad_t[cycle, 3] ^= 1
    result = decode.stage2_check(i1, i2, y1, bad_t, vref=VREF, tol=1e-6, guard=0.001)
    assert cycle in result.bad_cycles
    assert 1 <= result.mismatches <= 2


def test_guard_band_accepts_either_answer():
    # Comparator 4 is 4 mV high, so it decides "wrong" inside +/-4 mV
    cycles = 512
    k = spectrum.coherent_bin(cycles, FS, 100e3)
    x = 0.5 * np.sin(2 * np.pi * k * np.arange(cycles) / cycles)
    offset = 0.004
    y1, t, i1, i2 = cascade(x, offsets=[0, 0, 0, offset / VREF, 0, 0, 0])
    i1, i2 = i1 * VREF, i2 * VREF
    inside = np.flatnonzero((i2 > 0) & (i2 <= offset))
    assert inside.size > 0

    wide = decode.stage2_check(i1, i2, y1, t, vref=VREF, tol=1e-9, guard=offset)
    narrow = decode.stage2_check(i1, i2, y1, t, vref=VREF, tol=1e-9, guard=offset / 100)
    assert wide.mismatches == 0
    assert set(narrow.bad_cycles) == set(inside[i2[inside] > offset / 100])


@pytest.mark.parametrize("change", ["short_i2", "nan", "no_tol", "negative_guard", "two_d"])
def test_stage2_bad_input_raises(change):
    i1, i2, y1, t = sine_record(64)
    arguments = {"vref": VREF, "tol": 1e-3}
    if change == "short_i2":
        i2 = i2[:-1]
    elif change == "nan":
        i1 = i1.copy()
        i1[5] = np.nan
    elif change == "no_tol":
        arguments["tol"] = None
    elif change == "negative_guard":
        arguments["guard"] = -0.01
    elif change == "two_d":
        i1 = np.c_[i1, i1]
    with pytest.raises(ValueError):
        decode.stage2_check(i1, i2, y1, t, **arguments)
