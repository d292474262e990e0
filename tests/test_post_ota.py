# ------------------------------------------------------------------
# test_post_ota.py  Known-answer tests of the OTA bench post-processing
# ------------------------------------------------------------------
import numpy as np
import pytest

from sevdel import post_ota


FREQ = np.logspace(0, 10, 1001)


def two_pole(gain, first, second, freq=FREQ):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    # |T| = 1 solved as a quadratic in f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    f2 = (-b + np.sqrt(b * b - 4 * a * c)) / (2 * a)
    f = np.sqrt(f2)
    return 180 - np.degrees(np.arctan(f / first) + np.arctan(f / second))


# ------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------
@pytest.mark.parametrize("second", [1e8, 3e8, 1e9])
def test_margin_of_two_pole_loop(second):
    expected = exact_margin(1000, 1e5, second)
    assert post_ota.phase_margin(FREQ, two_pole(1000, 1e5, second)) == pytest.approx(expected, abs=0.3)


def test_margin_with_low_frequency_rolloff():
    # the 1 G bias resistors make |T| small at the low end
    highpass = (1j * FREQ / 10) / (1 + 1j * FREQ / 10)
    loop = two_pole(1000, 1e5, 3e8) * highpass
    assert post_ota.phase_margin(FREQ, loop) == pytest.approx(exact_margin(1000, 1e5, 3e8), abs=0.3)


def test_inverted_loop_raises():
    with pytest.raises(ValueError):
        post_ota.phase_margin(FREQ, -two_pole(1000, 1e5, 1e9))


def test_loop_below_unity_raises():
    with pytest.raises(ValueError):
        post_ota.phase_margin(FREQ, two_pole(0.5, 1e5, 1e9))


def test_garbled_grid_raises():
    with pytest.raises(ValueError):
        post_ota.phase_margin(FREQ[::-1], two_pole(1000, 1e5, 1e9))
    with pytest.raises(ValueError):
        post_ota.phase_margin(FREQ, np.full(FREQ.size, np.nan))


# ------------------------------------------------------------------
# Injection algebra, gain and worst case
# ------------------------------------------------------------------
def test_ideal_current_injection_returns_voltage_ratio():
    assert post_ota.combine_injections(40 - 3j, 1e12) == pytest.approx(40 - 3j, rel=1e-9)


def test_injections_are_symmetric():
    assert post_ota.combine_injections(5 + 1j, 80 - 2j) == pytest.approx(post_ota.combine_injections(80 - 2j, 5 + 1j))


def test_current_ratio():
    assert post_ota.current_ratio(0.75) == pytest.approx(3.0)
    assert post_ota.current_ratio(0.25) == pytest.approx(1 / 3)


def test_dc_gain_db():
    assert post_ota.dc_gain_db(np.array([2000.0, 10.0])) == pytest.approx(66.02, abs=0.01)
    with pytest.raises(ValueError):
        post_ota.dc_gain_db(np.array([0.0]))


def test_worst_in_both_orders():
    assert post_ota.worst([72.0, 61.0, 80.0]) == 61.0
    assert post_ota.worst([80.0, 61.0, 72.0]) == 61.0
    with pytest.raises(ValueError):
        post_ota.worst([])


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------
def write_table(path, columns):
    names = ["frequency"]
    data = [FREQ]
    for name, values in columns.items():
        names += [f"real({name})", f"imag({name})"]
        data += [np.real(values), np.imag(values)]
    np.savetxt(path, np.column_stack(data), header=" ".join(names), comments=" ")


def write_bench(folder, worst_state="1"):
    margins = {"2": 3e9, "1": 3e9, "g": 3e9}
    margins[worst_state] = 3e8
    vinj = {"gain_balanced": np.full(FREQ.size, 2000.0),
            "gain_high": np.full(FREQ.size, 1500.0),
            "gain_low": np.full(FREQ.size, 1000.0)}
    iinj = {}
    for state, second in margins.items():
        vinj[f"tv_{state}"] = two_pole(1000, 1e5, second)
        iinj[f"i_{state}"] = np.full(FREQ.size, 1 - 1e-12)
    write_table(folder / "ota_vinj.txt", vinj)
    write_table(folder / "ota_iinj.txt", iinj)
    write_table(folder / "ota_cm_vinj.txt", {f"tv_{s}": two_pole(100, 1e6, 1e9) for s in margins})
    write_table(folder / "ota_cm_iinj.txt", {f"i_{s}": np.full(FREQ.size, 1 - 1e-12) for s in margins})


@pytest.mark.parametrize("state", ["2", "1", "g"])
def test_figures_from_files(tmp_path, state):
    write_bench(tmp_path, state)
    result = post_ota.figures(tmp_path)
    assert result["gain_db"] == pytest.approx(66.02, abs=0.01)
    assert result["swing_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert result["pm_deg"] == pytest.approx(exact_margin(1000, 1e5, 3e8), abs=0.3)
    assert result["cm_pm_deg"] == pytest.approx(exact_margin(100, 1e6, 1e9), abs=0.3)


def test_missing_file_raises(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "ota_cm_iinj.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post_ota.figures(tmp_path)


def test_garbled_file_raises(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "ota_iinj.txt").write_text("frequency real(i_2)\n1.0 nan-ish\n")
    with pytest.raises(ValueError):
        post_ota.figures(tmp_path)
