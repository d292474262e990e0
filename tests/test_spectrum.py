# ------------------------------------------------------------------
# test_spectrum.py  Tests of the in-band SNDR measurement
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from sevdel import spectrum

FS = 16e6
BAND = 500e3


def tone(n, k, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


# ------------------------------------------------------------------
# Coherent bin
# ------------------------------------------------------------------
def test_coherent_bin_picks_nearest_odd():
    assert spectrum.coherent_bin(256, FS, 100e3) == 1
    assert spectrum.coherent_bin(4096, FS, 150e3) == 39
    assert spectrum.coherent_bin(512, FS, 250e3) == 7


def test_coherent_bin_is_coprime():
    # 384 = 3 * 128, so bin 3 (and 9) are skipped
    assert spectrum.coherent_bin(384, FS, 3 * FS / 384) in (1, 5)
    assert math.gcd(spectrum.coherent_bin(384, FS, 9 * FS / 384), 384) == 1


@pytest.mark.parametrize("arguments", [(0, FS, 1e5), (256, -FS, 1e5), (256, FS, 9e6),
                                       (256, FS, float("nan")), (256.0, FS, 1e5)])
def test_coherent_bin_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        spectrum.coherent_bin(*arguments)


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------
def test_two_tones_rect_exact():
    # Bin 6 is the only noise; it is scaled from 7 counted bins to all 8
    samples = tone(256, 3, 0.5) + tone(256, 6, 0.005, 1.1)
    expected = 20 * math.log10(0.5 / 0.005) - 10 * math.log10(8 / 7)
    assert spectrum.sndr_db(samples, FS, BAND, window="rect") == pytest.approx(expected, abs=0.01)


def test_two_tones_hann_exact():
    samples = tone(256, 3, 0.5) + tone(256, 6, 0.005, 1.1)
    expected = 20 * math.log10(0.5 / 0.005) - 10 * math.log10(8 / 5)
    assert spectrum.sndr_db(samples, FS, BAND, window="hann") == pytest.approx(expected, abs=0.01)


def test_dc_offset_does_not_count():
    samples = tone(256, 3, 0.5) + tone(256, 6, 0.005, 1.1)
    for window in ("rect", "hann"):
        assert spectrum.sndr_db(samples + 0.2, FS, BAND, window=window) == pytest.approx(
            spectrum.sndr_db(samples, FS, BAND, window=window), abs=1e-6)


def test_out_of_band_tone_does_not_count():
    samples = tone(256, 3, 0.5) + tone(256, 6, 0.005, 1.1)
    loud = samples + tone(256, 40, 0.3)
    assert spectrum.sndr_db(loud, FS, BAND, window="rect") == pytest.approx(
        spectrum.sndr_db(samples, FS, BAND, window="rect"), abs=1e-6)


@pytest.mark.parametrize("window", ["rect", "hann"])
def test_white_noise_known_level(window):
    n = 65536
    k = spectrum.coherent_bin(n, FS, 200e3)
    sigma = 1e-3
    samples = tone(n, k, 0.5) + np.random.default_rng(7).normal(0, sigma, n)
    band_bins = int(BAND * n / FS)
    expected = 10 * math.log10((0.5 ** 2 / 2) / (sigma ** 2 * band_bins / (n / 2)))
    assert spectrum.sndr_db(samples, FS, BAND, window=window) == pytest.approx(expected, abs=0.5)


def test_factor_of_two_in_signal_is_seen():
    noise = np.random.default_rng(3).normal(0, 1e-3, 4096)
    k = spectrum.coherent_bin(4096, FS, 100e3)
    low = spectrum.sndr_db(tone(4096, k, 0.25) + noise, FS, BAND)
    high = spectrum.sndr_db(tone(4096, k, 0.5) + noise, FS, BAND)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.05)


def test_signal_bin_found_or_given():
    samples = tone(512, 5, 0.5) + tone(512, 11, 0.01)
    assert spectrum.band_powers(samples, FS, BAND)[2] == 5
    assert spectrum.sndr_db(samples, FS, BAND) == pytest.approx(
        spectrum.sndr_db(samples, FS, BAND, signal_bin=5))

    # The wrong bin as signal gives a far lower figure
    assert spectrum.sndr_db(samples, FS, BAND, signal_bin=11) < -20


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------
@pytest.mark.parametrize("samples", [np.array([]), np.ones((16, 2)), np.zeros(8),
                                     np.r_[tone(256, 3, 0.5)[:-1], np.nan], np.ones(256)])
def test_bad_records_raise(samples):
    with pytest.raises(ValueError):
        spectrum.sndr_db(samples, FS, BAND)


@pytest.mark.parametrize("keywords", [{"fs": 0}, {"band_hz": 9e6}, {"band_hz": 50e3},
                                      {"window": "kaiser"}, {"signal_bin": 9},
                                      {"signal_bin": 0}, {"leakage_bins": -1}])
def test_bad_settings_raise(keywords):
    arguments = {"samples": tone(256, 3, 0.5) + tone(256, 6, 0.01), "fs": FS, "band_hz": BAND}
    arguments.update(keywords)
    with pytest.raises(ValueError):
        spectrum.sndr_db(**arguments)


def test_pure_tone_without_noise_raises():
    with pytest.raises(ValueError, match="noise"):
        spectrum.sndr_db(tone(256, 3, 0.5), FS, BAND, window="rect")
