# ------------------------------------------------------------------
# test_bench_logic.py  Reset test of the cancellation logic
# ------------------------------------------------------------------
import shutil
import subprocess

import pytest

from sevdel import bench_logic


def test_clean_logic_has_no_unknown_bits(tmp_path):
    assert bench_logic.unknown_bits(tmp_path) == 0


def test_planted_reset_slip_is_counted(tmp_path, monkeypatch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(bench_logic.ROOT / "rtl" / "cancel.sv", copy / "rtl" / "cancel.sv")
    patch = bench_logic.ROOT / "tests" / "faults" / "no_word_reset.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    monkeypatch.setattr(bench_logic, "SOURCES", [copy / "rtl" / "cancel.sv", bench_logic.SOURCES[1]])
    assert bench_logic.unknown_bits(tmp_path / "run") == 6 * 4


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_logic, "SOURCES", [tmp_path / "absent.sv", bench_logic.SOURCES[1]])
    with pytest.raises(RuntimeError):
        bench_logic.unknown_bits(tmp_path)
