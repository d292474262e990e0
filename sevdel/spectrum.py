# ------------------------------------------------------------------
# spectrum.py  In-band SNDR of a modulator output record
# ------------------------------------------------------------------
import math

import numpy as np

WINDOWS = {"rect": 0, "hann": 1}


def coherent_bin(n, fs, f_target):
    """Odd FFT bin, co-prime with n, nearest to f_target."""
    if not isinstance(n, (int, np.integer)) or n < 8:
        raise ValueError(f"record length {n!r} must be an integer of at least 8")
    if not (np.isfinite(fs) and fs > 0):
        raise ValueError(f"sample rate {fs!r} must be positive")
    if not (np.isfinite(f_target) and 0 < f_target < fs / 2):
        raise ValueError(f"target frequency {f_target!r} must lie inside (0, fs/2)")

    target = f_target * n / fs
    candidates = [k for k in range(1, n // 2) if k % 2 == 1 and math.gcd(k, n) == 1]
    if not candidates:
        raise ValueError(f"no odd bin co-prime with {n}")
    return min(candidates, key=lambda k: (abs(k - target), k))


def _window(name, n):
    if name not in WINDOWS:
        raise ValueError(f"window {name!r} is not one of {sorted(WINDOWS)}")
    if name == "rect":
        return np.ones(n)

    # Periodic Hann, so a removed mean leaves nothing in bin 1
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)


def band_powers(samples, fs, band_hz, signal_bin=None, window="hann", leakage_bins=None):
    """Signal and noise-plus-distortion power in the band, and the signal bin.

    Noise is summed over bins 1..band outside the signal bins and scaled up
    to the whole band, because a short record has few in-band bins.
    """
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"samples must be one-dimensional, got shape {x.shape}")
    n = x.size
    if n < 16:
        raise ValueError(f"record of {n} samples is too short")
    if not np.all(np.isfinite(x)):
        raise ValueError("samples contain NaN or infinite values")
    if not (np.isfinite(fs) and fs > 0):
        raise ValueError(f"sample rate {fs!r} must be positive")
    if not (np.isfinite(band_hz) and 0 < band_hz < fs / 2):
        raise ValueError(f"band {band_hz!r} must lie inside (0, fs/2)")
    band = int(math.floor(band_hz * n / fs + 1e-9))
    if band < 2:
        raise ValueError(f"band holds {band} bins of a {n}-sample record")
    if np.ptp(x) == 0:
        raise ValueError("record is constant")

    # Windowed spectrum
    weights = _window(window, n)
    spectrum = np.abs(np.fft.rfft((x - x.mean()) * weights)) ** 2
    spread = WINDOWS[window] if leakage_bins is None else int(leakage_bins)
    if spread < 0:
        raise ValueError(f"leakage_bins {leakage_bins!r} must not be negative")

    # Signal bins
    if signal_bin is None:
        signal_bin = 1 + int(np.argmax(spectrum[1:band + 1]))
    if not isinstance(signal_bin, (int, np.integer)) or not 1 <= signal_bin <= band:
        raise ValueError(f"signal bin {signal_bin!r} is outside bins 1..{band}")
    # Bin 0 holds only leakage once the mean is removed, so it counts as signal
    signal_bins = set(range(max(0, signal_bin - spread), signal_bin + spread + 1))

    # Noise bins
    noise_bins = [k for k in range(1, band + 1) if k not in signal_bins]
    if not noise_bins:
        raise ValueError("no in-band bin is left for noise")
    signal = float(sum(spectrum[k] for k in signal_bins))
    noise = float(spectrum[noise_bins].sum()) * band / len(noise_bins)
    if signal <= 0:
        raise ValueError("no signal power in the signal bin")
    # A quantized record always has noise; rounding residue means a bad record
    if noise <= 1e-20 * signal:
        raise ValueError("no noise power in the band above rounding residue")
    return signal, noise, int(signal_bin)


def sndr_db(samples, fs, band_hz, signal_bin=None, window="hann", leakage_bins=None):
    """Signal over noise plus distortion in bins 1..band, in dB."""
    signal, noise, _ = band_powers(samples, fs, band_hz, signal_bin, window, leakage_bins)
    return 10 * math.log10(signal / noise)
