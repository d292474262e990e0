# ------------------------------------------------------------------
# test_wrdata.py  Tests of the ngspice wrdata reader
# ------------------------------------------------------------------
import subprocess

import numpy as np
import pytest

from sevdel import wrdata

SPLIT = """\
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00
 4.00000000e-13  4.00000000e-04  4.00000000e-13  1.59936026e-07
 8.00000000e-13  8.00000000e-04  8.00000000e-13  4.79744128e-07
"""

SINGLE_NAMED = """\
 time            v(a)            v(b)
 0.00000000e+00  0.00000000e+00  0.00000000e+00
 4.00000000e-13  4.00000000e-04  1.59936026e-07
 8.00000000e-13  8.00000000e-04  4.79744128e-07
"""

COMPLEX_NAMED = """\
 frequency       v(b)            v(b)            v(a)            v(a)
 1.00000000e+06  9.99960523e-01 -6.28293727e-03  1.00000000e+00  0.00000000e+00
 3.16227766e+06  9.99605372e-01 -1.98613356e-02  1.00000000e+00  0.00000000e+00
"""


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------
def test_split_scales(tmp_path):
    data = wrdata.read(write(tmp_path, SPLIT), ["v(a)", "v(b)"])
    assert data["time"] == pytest.approx([0, 4e-13, 8e-13])
    assert data["v(a)"] == pytest.approx([0, 4e-4, 8e-4])
    assert data["v(b)"] == pytest.approx([0, 1.59936026e-07, 4.79744128e-07])


def test_single_scale_with_names(tmp_path):
    data = wrdata.read(write(tmp_path, SINGLE_NAMED), ["v(a)", "v(b)"])
    assert data["v(b)"][2] == pytest.approx(4.79744128e-07)
    assert data["v(a)"][1] == pytest.approx(4e-4)


def test_names_in_wrong_order_raise(tmp_path):
    with pytest.raises(ValueError, match="expected 'v\\(b\\)'"):
        wrdata.read(write(tmp_path, SINGLE_NAMED), ["v(b)", "v(a)"])


def test_complex(tmp_path):
    data = wrdata.read(write(tmp_path, COMPLEX_NAMED), ["v(b)", "v(a)"], complex_values=True,
                       scale="frequency")
    assert data["v(b)"][1] == pytest.approx(0.999605372 - 0.0198613356j)
    assert data["v(a)"] == pytest.approx([1, 1])


def test_real_ngspice_output(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("""rc step
V1 a 0 PULSE(0 1 0 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 10p 3n
wrdata split.txt v(a) v(b)
set wr_singlescale
set wr_vecnames
wrdata single.txt v(a) v(b)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    split = wrdata.read(tmp_path / "split.txt", ["v(a)", "v(b)"])
    single = wrdata.read(tmp_path / "single.txt", ["v(a)", "v(b)"])
    assert np.array_equal(split["time"], single["time"])
    assert np.array_equal(split["v(b)"], single["v(b)"])

    # RC of 1 ns on a 1 ns ramp, about 0.37 V at 1 ns
    assert np.interp(1e-9, split["time"], split["v(b)"]) == pytest.approx(np.exp(-1), abs=0.02)


# ------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a) v(b)\n", "no data"),
    (SPLIT + " 1e-12 1e-3 1e-12\n", "columns"),
    (SPLIT.replace("4.00000000e-04", "4.0e-04x"), "unparsed"),
    (SPLIT.replace("4.00000000e-04", "nan"), "NaN"),
    (SPLIT.replace("8.00000000e-13  8.00000000e-04  8.00000000e-13",
                   "2.00000000e-13  8.00000000e-04  2.00000000e-13"), "increasing"),
    (SPLIT.replace("8.00000000e-13  4.79744128e-07", "9.00000000e-13  4.79744128e-07"),
     "scale of v\\(b\\)"),
])
def test_garbled_files_raise(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        wrdata.read(write(tmp_path, text), ["v(a)", "v(b)"])


def test_wrong_vector_count_raises(tmp_path):
    with pytest.raises(ValueError, match="columns"):
        wrdata.read(write(tmp_path, SPLIT), ["v(a)", "v(b)", "v(c)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt", ["v(a)"])


def test_no_names_raise(tmp_path):
    with pytest.raises(ValueError):
        wrdata.read(write(tmp_path, SPLIT), [])
