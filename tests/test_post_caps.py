# ------------------------------------------------------------------
# test_post_caps.py  Caps bench post-processing on made-up charges
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import post_runner
from post_runner import figures
from sevdel.post_caps import VECTORS, WAVE_FILE, capacitances, ratio_error, ratios, read_wave


NOMINAL = {"Cs1": 1.0e-12, "Cf1": 2.0e-12, "Ca": 0.4e-12, "Cb": 0.2e-12, "Cc": 0.2e-12,
           "Cf2": 0.4e-12}
STEP = 0.25
EDGE = 1e-9
TAU = 0.5e-9
LEAKAGE = -1.6e-12

# Plate, level before, sign of the step and start time. The bench steps
# every plate down, and one plate here steps up to try the other sign.
PLATES = {
    "v(inp)": (0.90, -1, 10e-9), "v(inn)": (0.90, -1, 10e-9),
    "v(o1p)": (0.90, -1, 35e-9), "v(o1n)": (0.90, -1, 35e-9),
    "v(vcm2)": (0.90, -1, 10e-9),
    "v(t28b)": (0.90, -1, 35e-9), "v(t0b)": (0.90, -1, 35e-9),
    "v(d2p)": (0.90, -1, 60e-9), "v(d2n)": (0.90, +1, 60e-9),
    "v(o2p)": (0.90, -1, 85e-9), "v(o2n)": (0.90, -1, 85e-9),
}
LOADS = {
    "i(vsp1)": (("Cs1", "v(inp)", "P"), ("Cf1", "v(o1p)", "P")),
    "i(vsn1)": (("Cs1", "v(inn)", "N"), ("Cf1", "v(o1n)", "N")),
    "i(vsp2)": (("Ca", "v(vcm2)", "P"), ("Cb", "v(t28b)", "P"), ("Cc", "v(d2p)", "P"),
                ("Cf2", "v(o2p)", "P")),
    "i(vsn2)": (("Ca", "v(vcm2)", "N"), ("Cb", "v(t0b)", "N"), ("Cc", "v(d2n)", "N"),
                ("Cf2", "v(o2n)", "N")),
}


# ------------------------------------------------------------------
# Synthetic bench waveforms
# ------------------------------------------------------------------
def plate_wave(t, level, sign, start):
    """Plate voltage with a linear edge."""
    ramp = np.clip((t - start) / EDGE, 0.0, 1.0)
    return level + sign * STEP * ramp


def make_wave(capacitors=None, flip=None):
    """Holding currents with each capacitor's charge C dV in a smooth pulse of time constant TAU."""
    values = {(name, side): farads for name, farads in NOMINAL.items() for side in ("P", "N")}
    values.update(capacitors or {})
    t = np.concatenate((np.arange(0.0, 110e-9, 20e-12), [110e-9]))
    vectors = {plate: plate_wave(t, *entry) for plate, entry in PLATES.items()}
    for holder, loads in LOADS.items():
        current = np.full_like(t, LEAKAGE)
        for name, plate, side in loads:
            _, sign, start = PLATES[plate]
            charge = values[(name, side)] * sign * STEP
            after = t >= start
            pulse = np.zeros_like(t)
            x = (t[after] - start) / TAU
            pulse[after] = charge / TAU * x * np.exp(-x)
            current += pulse
        if flip == holder:
            current = 2 * LEAKAGE - current
        vectors[holder] = current
    return t, vectors


def write_wave(folder, t, vectors):
    path = Path(folder) / WAVE_FILE
    header = "time " + " ".join(VECTORS)
    data = np.column_stack([t] + [vectors[name] for name in VECTORS])
    np.savetxt(path, data, header=header, comments="")
    return path


def run_post(folder):
    return post_runner.run_post("sevdel.post_caps", folder)




# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------
def test_nominal_capacitors(tmp_path):
    measured = capacitances(read_wave(write_wave(tmp_path, *make_wave())))
    for (name, side), farads in measured.items():
        assert farads == pytest.approx(NOMINAL[name], rel=2e-3), (name, side)
    values = ratios(measured)
    assert values == pytest.approx({"g1": 0.5, "a": 1.0, "b": 0.5, "c": 0.5}, rel=1e-4)
    assert ratio_error(values) < 1e-4


def test_sides_are_averaged(tmp_path):
    # Cs1 P 2% high and N exactly nominal give g1 1% high
    wave = make_wave({("Cs1", "P"): 1.02e-12})
    values = ratios(capacitances(read_wave(write_wave(tmp_path, *wave))))
    assert values["g1"] == pytest.approx(0.505, rel=1e-4)
    assert values["a"] == pytest.approx(1.0, rel=1e-4)


def test_feedback_capacitor_divides(tmp_path):
    # Cf2 4% high on both sides lowers a, b and c together
    wave = make_wave({("Cf2", "P"): 0.416e-12, ("Cf2", "N"): 0.416e-12})
    values = ratios(capacitances(read_wave(write_wave(tmp_path, *wave))))
    assert values["a"] == pytest.approx(1 / 1.04, rel=1e-4)
    assert values["b"] == pytest.approx(0.5 / 1.04, rel=1e-4)
    assert values["c"] == pytest.approx(0.5 / 1.04, rel=1e-4)
    assert ratio_error(values) == pytest.approx(1 - 1 / 1.04, rel=1e-3)


@pytest.mark.parametrize("cb_scale, cc_scale, worst", [(1.006, 0.997, 0.6), (1.003, 0.994, 0.6)])
def test_worst_ratio_either_order(tmp_path, cb_scale, cc_scale, worst):
    wave = make_wave({("Cb", "P"): 0.2e-12 * cb_scale, ("Cb", "N"): 0.2e-12 * cb_scale,
                      ("Cc", "P"): 0.2e-12 * cc_scale, ("Cc", "N"): 0.2e-12 * cc_scale})
    result = run_post(write_wave(tmp_path, *wave).parent)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"g1", "a", "b", "c", "ratio_error_pct"}
    assert values["b"] == pytest.approx(0.5 * cb_scale, rel=1e-4)
    assert values["c"] == pytest.approx(0.5 * cc_scale, rel=1e-4)
    assert values["ratio_error_pct"] == pytest.approx(worst, abs=0.005)


def test_reversed_holding_current_raises(tmp_path):
    wave = make_wave(flip="i(vsn2)")
    with pytest.raises(ValueError, match="wrong sign"):
        capacitances(read_wave(write_wave(tmp_path, *wave)))


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------
def test_unsettled_step_raises(tmp_path):
    t, vectors = make_wave()
    late = t >= 80e-9
    vectors["i(vsp2)"][late] += 1e-6 * np.exp(-(t[late] - 80e-9) / 20e-9)
    with pytest.raises(ValueError, match="still settling"):
        capacitances(read_wave(write_wave(tmp_path, t, vectors)))


def test_plate_that_never_steps_raises(tmp_path):
    t, vectors = make_wave()
    vectors["v(d2p)"] = np.full_like(t, 0.9)
    with pytest.raises(ValueError, match="v\\(d2p\\) moves by only"):
        capacitances(read_wave(write_wave(tmp_path, t, vectors)))


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "ratio_error_pct" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = write_wave(tmp_path, *make_wave())
    lines = path.read_text().splitlines()
    lines[300] = lines[300].rsplit(" ", 2)[0]
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "ratio_error_pct" not in result.stdout


def test_swapped_vectors_fail(tmp_path):
    path = write_wave(tmp_path, *make_wave())
    path.write_text(path.read_text().replace("i(vsp1) i(vsn1)", "i(vsn1) i(vsp1)", 1))
    assert run_post(tmp_path).returncode != 0


def test_kick_on_another_plate_is_no_step(tmp_path):
    # The Ca step kicks the Cc plate by 3 mV through the shared top plate
    t, vectors = make_wave()
    kick = (t > 10e-9) & (t < 12e-9)
    vectors["v(d2p)"][kick] -= 3e-3
    values = ratios(capacitances(read_wave(write_wave(tmp_path, t, vectors))))
    assert values["c"] == pytest.approx(0.5, rel=1e-4)
