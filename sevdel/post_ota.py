# ------------------------------------------------------------------
# post_ota.py  OTA gain and loop phase margins from AC data
# ------------------------------------------------------------------
import os
import sys

import numpy as np

STATES = ("2", "1", "g")


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------
def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "frequency" or not rows:
        raise ValueError(f"{path}: not an AC table")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: ragged rows")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return {name: data[:, k] for k, name in enumerate(header)}


def complex_column(table, name):
    try:
        return table[f"real({name})"] + 1j * table[f"imag({name})"]
    except KeyError:
        raise KeyError(f"column {name} missing") from None


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------
def combine_injections(tv, ti):
    """Loop gain from the voltage- and current-injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def current_ratio(branch):
    """Current-injection ratio from the probe current at unit injection."""
    return branch / (1 - branch)


def phase_margin(freq, loop):
    """Phase margin in degrees at the last downward unity crossing."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.size < 3 or freq.size != loop.size or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency grid unusable")
    magnitude = np.abs(loop)
    if not np.all(np.isfinite(magnitude)) or magnitude.max() <= 1:
        raise ValueError("loop gain never exceeds one")

    # phase referred to mid-band, where negative feedback gives T > 0
    phase = np.unwrap(np.angle(loop))
    peak = int(np.argmax(magnitude))
    phase -= 2 * np.pi * np.round(phase[peak] / (2 * np.pi))
    if abs(phase[peak]) > np.pi / 2:
        raise ValueError("loop gain is not negative at mid-band")

    crossings = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    crossings = crossings[crossings >= peak]
    if crossings.size == 0:
        raise ValueError("no unity-gain crossing above the peak")
    k = crossings[-1]

    # interpolate in log frequency and dB
    decibel = 20 * np.log10(magnitude[k:k + 2])
    fraction = decibel[0] / (decibel[0] - decibel[1])
    phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
    return 180.0 + np.degrees(phase_at)


def dc_gain_db(gain):
    """Gain in dB at the lowest frequency of the sweep."""
    value = abs(complex(np.asarray(gain)[0]))
    if not np.isfinite(value) or value <= 0:
        raise ValueError("gain unusable")
    return 20 * np.log10(value)


def worst(values):
    values = list(values)
    if not values:
        raise ValueError("nothing to compare")
    return min(values)


# ------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------
def figures(folder):
    vinj = read_table(os.path.join(folder, "ota_vinj.txt"))
    iinj = read_table(os.path.join(folder, "ota_iinj.txt"))
    cm_vinj = read_table(os.path.join(folder, "ota_cm_vinj.txt"))
    cm_iinj = read_table(os.path.join(folder, "ota_cm_iinj.txt"))
    freq = vinj["frequency"]
    for table in (iinj, cm_vinj, cm_iinj):
        if table["frequency"].size != freq.size or not np.allclose(table["frequency"], freq):
            raise ValueError("AC runs differ in frequency grid")

    margins = []
    cm_margins = []
    for state in STATES:
        loop = combine_injections(complex_column(vinj, f"tv_{state}"),
                                  current_ratio(complex_column(iinj, f"i_{state}")))
        margins.append(phase_margin(freq, loop))
        cm_loop = combine_injections(complex_column(cm_vinj, f"tv_{state}"),
                                     current_ratio(complex_column(cm_iinj, f"i_{state}")))
        cm_margins.append(phase_margin(freq, cm_loop))

    swing = [dc_gain_db(complex_column(vinj, name)) for name in ("gain_high", "gain_low")]
    return {
        "gain_db": dc_gain_db(complex_column(vinj, "gain_balanced")),
        "swing_gain_db": worst(swing),
        "pm_deg": worst(margins),
        "cm_pm_deg": worst(cm_margins),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    sys.exit(main())
