#!/usr/bin/env python3
# ------------------------------------------------------------------
# plots.py  Datasheet curves from bench run folders
# ------------------------------------------------------------------
"""Writes doc/sine_spectrum.png and doc/wake.png from signoff run folders.

The committed pictures are generated files: rerun this after a sign-off run.

    python3 -m sevdel.plots SINE_RUN_FOLDER WAKE_RUN_FOLDER
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sevdel import capture, decode, post_sine, post_wake

DOC = Path(__file__).resolve().parent.parent / "doc"


def spectrum(folder, out):
    words = np.loadtxt(Path(folder) / "words.txt")
    if words.size != post_sine.RECORD:
        raise ValueError(f"{folder}/words.txt holds {words.size} words, not {post_sine.RECORD}")
    x = words / decode.LEVELS
    window = np.hanning(x.size)
    power = np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2
    power /= power.max()
    freq = np.arange(power.size) / (x.size * capture.PERIOD)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(freq / 1e6, 10 * np.log10(np.maximum(power, 1e-14)), lw=0.9)
    axes.axvline(post_sine.BAND / 1e6, color="grey", ls="--", lw=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dB re tone)")
    axes.set_title(f"Output spectrum, -6 dBFS, {x.size} cycles, {Path(folder).name} "
                   "(transistors)", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(out)


def wake(folder, out):
    wave = post_wake.read_wave(Path(folder) / "wake.dat")
    t = wave["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.plot(t, wave["ibias1"] * 1e6, lw=0.8, label="IB1")
    top.plot(t, wave["ibias2"] * 1e6, lw=0.8, label="IB2")
    top.set_ylabel("Bias (uA)")
    top.legend(fontsize=8)
    bottom.plot(t, (wave["i1p"] + wave["i1n"]) / 2, lw=0.8, label="I1 common mode")
    bottom.plot(t, (wave["i2p"] + wave["i2n"]) / 2, lw=0.8, label="I2 common mode")
    bottom.plot(t, wave["enable"] / 2, lw=0.8, label="EN / 2")
    bottom.set_ylabel("V")
    bottom.set_xlabel("Time (us)")
    bottom.legend(fontsize=8)
    top.set_title(f"Wake-up from power-down, {Path(folder).name} (transistors)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    spectrum(argv[0], DOC / "sine_spectrum.png")
    wake(argv[1], DOC / "wake.png")


if __name__ == "__main__":
    main(sys.argv[1:])
