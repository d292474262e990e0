# ------------------------------------------------------------------
# test_post_flash.py  Flash bench post-processing on made-up decisions
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import post_runner
from post_runner import figures
from sevdel.post_flash import CYCLES_FILE, FLASH, VECTORS, measure, read_cycles


SUPPLY = 1.8
PERIOD = 62.5e-9
TAP0 = 0.6511
TAP28 = 1.1489
SPAN = TAP28 - TAP0
WAKE = 5
RAMP = 30
WIDE = 30e-3


# ------------------------------------------------------------------
# Synthetic bench samples
# ------------------------------------------------------------------
def make_cycles(errors=None, offset=0.0, step=2e-3, invert=None):
    """One sample a cycle: inputs ramp by step around each ideal threshold.

    The decision read at sample n + 1 is that of the input at sample n,
    against the ideal threshold plus the latch's error.
    """
    errors = errors or {}
    count = WAKE + RAMP + 2
    time = np.arange(count) * PERIOD
    ramp = np.clip(-WIDE + (np.arange(count) - WAKE) * step, -WIDE, WIDE)
    vectors = {"time": time}

    def latch(name, centre, actual, output):
        vectors[f"v({name}p)"] = 0.9 + (centre + ramp) / 2
        vectors[f"v({name}n)"] = 0.9 - (centre + ramp) / 2
        decision = np.zeros(count)
        decision[1:] = (centre + ramp)[:-1] > actual
        if invert == output:
            decision = 1 - decision
        vectors[output] = SUPPLY * decision

    latch("i1", 0.0, offset, "v(y1)")
    for k in FLASH:
        ideal = (k - 4) / 7 * SPAN
        latch(f"i2{k}", ideal, ideal + errors.get(k, 0.0), f"v(t{k})")
    vectors["v(tap0)"] = np.full(count, TAP0)
    vectors["v(tap28)"] = np.full(count, TAP28)
    vectors["v(pd)"] = np.where(np.arange(count) < 3, SUPPLY, 0.0)
    vectors["v(vddd)"] = np.full(count, SUPPLY)
    return vectors


def write_cycles(folder, vectors):
    path = Path(folder) / CYCLES_FILE
    header = "time " + " ".join(VECTORS)
    data = np.column_stack([vectors["time"]] + [vectors[name] for name in VECTORS])
    np.savetxt(path, data, header=header, comments="")
    return path


def run_post(folder):
    return post_runner.run_post("sevdel.post_flash", folder)




# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------
def test_ideal_latches(tmp_path):
    errors, offset, span = measure(read_cycles(write_cycles(tmp_path, make_cycles())))
    assert span == pytest.approx(SPAN, rel=1e-9)
    for k in FLASH:
        assert abs(errors[k]) <= 1.01e-3
    assert abs(offset) <= 1.01e-3


@pytest.mark.parametrize("k, error", [(1, 7.3e-3), (7, -7.3e-3), (4, 12.1e-3)])
def test_threshold_error_and_sign(tmp_path, k, error):
    errors, _, _ = measure(read_cycles(write_cycles(tmp_path, make_cycles({k: error}))))
    assert errors[k] == pytest.approx(error, abs=1.01e-3)
    assert all(abs(errors[other]) <= 1.01e-3 for other in FLASH if other != k)


@pytest.mark.parametrize("offset", [5.2e-3, -9.7e-3])
def test_stage1_offset(tmp_path, offset):
    _, measured, _ = measure(read_cycles(write_cycles(tmp_path, make_cycles(offset=offset))))
    assert measured == pytest.approx(offset, abs=1.01e-3)


@pytest.mark.parametrize("first, second", [(10.2e-3, -4.2e-3), (4.2e-3, -10.2e-3)])
def test_worst_and_rms_printed(tmp_path, first, second):
    errors = {2: first, 6: second}
    write_cycles(tmp_path, make_cycles(errors, offset=-3.2e-3))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    names = {f"threshold_{k}_mv" for k in FLASH}
    assert set(values) == names | {"flash_worst_mv", "flash_rms_mv", "stage1_offset_mv"}
    assert values["threshold_2_mv"] == pytest.approx(first * 1e3, abs=1.0)
    assert values["threshold_6_mv"] == pytest.approx(second * 1e3, abs=1.0)
    assert values["flash_worst_mv"] == pytest.approx(10.2, abs=1.0)
    assert values["flash_rms_mv"] == pytest.approx(np.sqrt((10.2 ** 2 + 4.2 ** 2) / 7), abs=0.6)
    assert values["stage1_offset_mv"] == pytest.approx(-3.2, abs=1.0)


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------
def test_threshold_outside_ramp_raises(tmp_path):
    path = write_cycles(tmp_path, make_cycles({3: 40e-3}))
    with pytest.raises(ValueError, match="flash latch 3.*outside the ramp"):
        measure(read_cycles(path))


def test_inverted_output_raises(tmp_path):
    path = write_cycles(tmp_path, make_cycles(invert="v(t5)"))
    with pytest.raises(ValueError, match="flash latch 5"):
        measure(read_cycles(path))


def test_coarse_ramp_raises(tmp_path):
    path = write_cycles(tmp_path, make_cycles(step=4e-3))
    with pytest.raises(ValueError, match="apart around a flip"):
        measure(read_cycles(path))


def test_chatter_raises(tmp_path):
    vectors = make_cycles()
    vectors["v(t2)"][WAKE + 10] = SUPPLY
    with pytest.raises(ValueError, match="chatter"):
        measure(read_cycles(write_cycles(tmp_path, vectors)))


def test_undecided_output_raises(tmp_path):
    vectors = make_cycles()
    vectors["v(t6)"][WAKE + 3] = 0.5 * SUPPLY
    with pytest.raises(ValueError, match="logic level"):
        measure(read_cycles(write_cycles(tmp_path, vectors)))


def test_string_never_connected_raises(tmp_path):
    vectors = make_cycles()
    vectors["v(pd)"][:] = SUPPLY
    with pytest.raises(ValueError, match="PD low"):
        measure(read_cycles(write_cycles(tmp_path, vectors)))


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "flash_rms_mv" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = write_cycles(tmp_path, make_cycles())
    lines = path.read_text().splitlines()
    lines[20] = lines[20].rsplit(" ", 3)[0]
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "flash_rms_mv" not in result.stdout


def test_swapped_vectors_fail(tmp_path):
    path = write_cycles(tmp_path, make_cycles())
    path.write_text(path.read_text().replace("v(i21p) v(i21n)", "v(i21n) v(i21p)", 1))
    assert run_post(tmp_path).returncode != 0


def test_first_strobes_after_wake_are_ignored(tmp_path):
    vectors = make_cycles()
    vectors["v(t7)"][4] = SUPPLY
    errors, _, _ = measure(read_cycles(write_cycles(tmp_path, vectors)))
    assert abs(errors[7]) <= 1.01e-3
