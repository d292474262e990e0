# ------------------------------------------------------------------
# test_post_string.py  String bench post-processing on made-up taps
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import post_runner
from post_runner import figures
from sevdel.post_string import SCALE, TAPS_FILE, VECTORS, measure, read_taps


REFP = 1.1496
REFN = 0.6504
TAP0 = 0.6511
TAP28 = 1.1489


def ideal_taps():
    return TAP0 + (TAP28 - TAP0) * np.arange(29) / 28


def write_taps(folder, taps, refp=REFP, refn=REFN):
    path = Path(folder) / TAPS_FILE
    header = SCALE + " " + " ".join(VECTORS)
    row = np.concatenate(([1.15, refp, refn], taps))
    np.savetxt(path, row[None, :], header=header, comments="")
    return path


def run_post(folder):
    return post_runner.run_post("sevdel.post_string", folder)




# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------
def test_straight_string_has_no_inl(tmp_path):
    inl, ratio = measure(*read_taps(write_taps(tmp_path, ideal_taps())))
    assert np.max(np.abs(inl)) < 1e-9
    assert ratio == pytest.approx((TAP28 - TAP0) / (REFP - REFN), rel=1e-9)


@pytest.mark.parametrize("tap, shift", [(9, 1.0e-3), (9, -1.0e-3), (20, 0.5e-3)])
def test_one_tap_moved(tmp_path, tap, shift):
    taps = ideal_taps()
    taps[tap] += shift
    inl, _ = measure(REFP, REFN, taps)
    span = TAP28 - TAP0
    assert inl[tap] == pytest.approx(shift / span, rel=1e-6)
    assert np.delete(inl, tap) == pytest.approx(0.0, abs=1e-12)


def test_end_taps_set_the_line(tmp_path):
    # A tilted string, every segment 1% longer than the one below, bows
    # below the line through its ends by a known amount.
    segments = 1.01 ** np.arange(28)
    taps = TAP0 + (TAP28 - TAP0) * np.concatenate(([0.0], np.cumsum(segments))) / segments.sum()
    inl, _ = measure(REFP, REFN, taps)
    expected = (np.concatenate(([0.0], np.cumsum(segments))) / segments.sum()
                - np.arange(29) / 28)
    assert inl == pytest.approx(expected, abs=1e-12)
    assert np.all(inl[1:-1] < 0)


@pytest.mark.parametrize("high, low", [(1.2e-3, -0.6e-3), (0.6e-3, -1.2e-3)])
def test_worst_of_both_signs_is_printed(tmp_path, high, low):
    taps = ideal_taps()
    taps[5] += high
    taps[17] += low
    result = run_post(write_taps(tmp_path, taps).parent)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    span = TAP28 - TAP0
    assert values["inl_pct"] == pytest.approx(1.2e-3 / span * 100, rel=1e-3)
    assert values["inl_tap5_pct"] == pytest.approx(high / span * 100, rel=1e-3)
    assert values["inl_tap17_pct"] == pytest.approx(low / span * 100, rel=1e-3)
    assert values["span_ratio"] == pytest.approx(span / (REFP - REFN), rel=1e-5)


def test_span_ratio_below_one_for_switch_drops(tmp_path):
    taps = ideal_taps()
    result = run_post(write_taps(tmp_path, taps, refp=1.1500, refn=0.6500).parent)
    assert figures(result.stdout)["span_ratio"] == pytest.approx(0.4978 / 0.5, rel=1e-5)


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------
def test_reversed_string_raises(tmp_path):
    with pytest.raises(ValueError, match="not monotonic"):
        measure(REFP, REFN, ideal_taps()[::-1])


def test_open_tap_raises(tmp_path):
    taps = ideal_taps()
    taps[12] = taps[11]
    with pytest.raises(ValueError, match="TAP12 - TAP11"):
        measure(REFP, REFN, taps)


def test_reversed_reference_raises():
    with pytest.raises(ValueError, match="REFP - REFN"):
        measure(REFN, REFP, ideal_taps())


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "inl_pct" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = write_taps(tmp_path, ideal_taps())
    lines = path.read_text().splitlines()
    lines[1] = lines[1].rsplit(" ", 2)[0]
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "inl_pct" not in result.stdout


def test_swapped_vectors_fail(tmp_path):
    path = write_taps(tmp_path, ideal_taps())
    path.write_text(path.read_text().replace("v(tap3) v(tap4)", "v(tap4) v(tap3)", 1))
    assert run_post(tmp_path).returncode != 0


def test_two_points_fail(tmp_path):
    path = write_taps(tmp_path, ideal_taps())
    row = np.concatenate(([1.16, REFP, REFN], ideal_taps()))
    with path.open("a") as stream:
        np.savetxt(stream, row[None, :])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "DC points" in result.stderr
