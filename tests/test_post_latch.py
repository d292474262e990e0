# ------------------------------------------------------------------
# test_post_latch.py  Latch bench post-processing on made-up ramps
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import post_runner
from sevdel.post_latch import read_ramp



def write_ramp(folder, threshold, supply=1.8, rows=801, low=-0.05, high=0.05):
    time = np.arange(rows) * 62.5e-9
    half = rows // 2
    rising = np.linspace(low, high, half + 1)
    vin = np.concatenate([rising, rising[-2::-1]])[:rows]
    qout = np.where(vin > threshold, supply, 0.0)
    qout[0] = 0.9 * supply / 1.8
    data = np.column_stack([time, vin, time, qout, time, np.full(rows, supply)])
    path = Path(folder) / "latch_ramp.txt"
    np.savetxt(path, data)
    return path


def run_post(folder):
    return post_runner.run_post("sevdel.post_latch", folder)


@pytest.mark.parametrize("threshold", [11.0e-3, -3.0e-3])
def test_prints_signed_offset_in_mv(tmp_path, threshold):
    write_ramp(tmp_path, threshold)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    line = [text for text in result.stdout.splitlines() if text.startswith("offset_mv = ")]
    assert len(line) == 1
    assert float(line[0].split("=")[1]) == pytest.approx(threshold * 1e3, abs=0.2)


def test_short_ramp_around_the_threshold(tmp_path):
    # The bench's measured ramp: 0.25 mV a cycle over 12 mV, 48 steps each way
    write_ramp(tmp_path, 16.1e-3, rows=98, low=9.2e-3, high=21.2e-3)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    line = [text for text in result.stdout.splitlines() if text.startswith("offset_mv = ")]
    assert float(line[0].split("=")[1]) == pytest.approx(16.1, abs=0.15)


def test_coarse_ramp_fails(tmp_path):
    write_ramp(tmp_path, 5e-3, rows=101)
    assert run_post(tmp_path).returncode != 0


def test_low_supply_levels(tmp_path):
    write_ramp(tmp_path, 5e-3, supply=1.62)
    vin, decision = read_ramp(tmp_path / "latch_ramp.txt")
    assert decision.sum() > 0 and decision[0] == 0


def test_undecided_output_raises(tmp_path):
    path = write_ramp(tmp_path, 0.0)
    data = np.loadtxt(path)
    data[100, 3] = 0.9
    np.savetxt(path, data)
    with pytest.raises(ValueError):
        read_ramp(path)


def test_missing_file_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "latch_ramp.txt").write_text("0 0.1\n1 0.2\n")
    assert run_post(tmp_path).returncode != 0
