# ------------------------------------------------------------------
# bench_dc.py  Whole modulator with a DC input, decoded mean
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from sevdel import capture, decode, deck
from sevdel.settling import crossings

BENCH = deck.ROOT / "benches" / "dc.sp"
WAKE_CYCLES = 16
RECORD = 256
FULL_SCALE = 1.0
VECTORS = capture.BIT_NAMES + [
          "v(inp)", "v(inn)", "v(xdut.xmod.tap0)", "v(xdut.xmod.tap28)",
          "v(xdut.xmod.i1p)", "v(xdut.xmod.i1n)", "v(xdut.xmod.i2p)", "v(xdut.xmod.i2n)",
          "v(xdut.xmod.tap8)", "v(xdut.xmod.tap20)", "v(xdut.xmod.stb)", "v(xdut.xmod.p1d)"]

# Stage-2 consistency: a one-LSB slip of the 3-bit DAC moves I2 by 71 mV, a
# wrong y1 by 250 mV, so 25 mV catches both while leaving room for the
# coefficient errors of finite gain and parasitics. Flash decisions within
# half an LSB (36 mV) of a threshold are not judged: the two-pair latch moves
# its thresholds when the I2 common mode leaves VCM, which only adds to the
# shaped quantization error, while a stuck or swapped T is off by more.
STAGE2_TOLERANCE = 0.025
FLASH_GUARD = 0.036


class DcResult(NamedTuple):
    error: float
    check: decode.Stage2Result
    decoded: float
    vin: float
    wrong: np.ndarray
    gap: np.ndarray
    window: np.ndarray


def cm_gap(data, first, count, vdd):
    """I2 common mode less the mid-point of TAP8 and TAP20, at each strobe and in its window.

    Returns the gap at every STB rise of the record and the largest gap seen
    from each STB rise to the next P1D rise, when the flash decides.
    """
    time = data["time"]
    gap = 0.5 * (data["v(xdut.xmod.i2p)"] + data["v(xdut.xmod.i2n)"]
                 - data["v(xdut.xmod.tap8)"] - data["v(xdut.xmod.tap20)"])
    start, stop = capture.settled_times(first, count)[[0, -1]]
    strobes = crossings(time, data["v(xdut.xmod.stb)"], vdd / 2, "rise")
    strobes = strobes[(strobes > start) & (strobes < stop)]
    p1d = crossings(time, data["v(xdut.xmod.p1d)"], vdd / 2, "rise")
    if strobes.size < count - 1:
        raise ValueError(f"{strobes.size} STB rises in a record of {count} cycles")
    at_strobe = np.interp(strobes, time, gap)
    window = np.zeros(strobes.size)
    for index, strobe in enumerate(strobes):
        later = p1d[p1d > strobe]
        if later.size == 0 or later[0] - strobe > capture.PERIOD / 2:
            raise ValueError(f"no P1D rise within half a cycle of the strobe at {strobe:g} s")
        inside = (time >= strobe) & (time <= later[0])
        window[index] = np.abs(np.concatenate(([at_strobe[index]], gap[inside]))).max()
    return at_strobe, window


def measure(path, vdd):
    """Decoded-mean error in % of full scale and the stage-2 check of one run."""
    # One cycle more than the record, because the first word needs its history
    first = WAKE_CYCLES - 1
    y1, t, data = capture.read_bits(path, first, RECORD + 1, vdd, VECTORS)
    words = decode.words(y1, t)

    time = data["time"]
    at = capture.bit_times(first, RECORD + 1)
    vin = capture.sample(time, data["v(inp)"] - data["v(inn)"], at).mean()
    span = capture.sample(time, data["v(xdut.xmod.tap28)"] - data["v(xdut.xmod.tap0)"], at).mean()
    if not 0.4 < span < 0.6:
        raise ValueError(f"reference span TAP28 - TAP0 is {span:.3f} V")
    decoded = decode.decoded_mean(words) * span
    error = 100 * abs(decoded - vin) / FULL_SCALE

    # Integrator outputs where the latches take them, against section 2's equations
    settled = capture.settled_times(first, RECORD + 1)
    i1 = capture.sample(time, data["v(xdut.xmod.i1p)"] - data["v(xdut.xmod.i1n)"], settled)
    i2 = capture.sample(time, data["v(xdut.xmod.i2p)"] - data["v(xdut.xmod.i2n)"], settled)
    check = decode.stage2_check(i1, i2, y1, t, vref=span, tol=STAGE2_TOLERANCE, guard=FLASH_GUARD)
    wrong = decode.decision_errors(i2, t, vref=span)
    gap, window = cm_gap(data, first, RECORD + 1, vdd)
    return DcResult(error, check, decoded, vin, wrong, gap, window)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = deck.command_deck(BENCH, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             vdd, os.environ["PDK_ROOT"])
    path = folder / "dc.sp"
    path.write_text(text)
    deck.run_ngspice(path, folder / "dc.log", timeout=7200)

    error, check, decoded, vin, wrong, gap, window = measure(folder / "dc.dat", vdd)
    print(f"decoded {decoded * 1e3:.2f} mV against {vin * 1e3:.2f} mV; stage-2 worst residual "
          f"{check.worst_residual * 1e3:.1f} mV, cycles off {list(check.bad_cycles[:8])}")
    print(f"{wrong.size} wrong flash decisions of {7 * (RECORD + 1)}")
    print(f"error_pct_fs = {error:.4f}")
    print(f"stage2_errors = {check.mismatches}")
    print(f"flash_worst_mv = {1e3 * wrong.max() if wrong.size else 0.0:.3f}")
    print(f"flash_rms_mv = {1e3 * np.sqrt(np.mean(wrong ** 2)) if wrong.size else 0.0:.3f}")
    print(f"cm_gap_mv = {1e3 * np.abs(gap).max():.3f}")
    print(f"cm_gap_window_mv = {1e3 * window.max():.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"bench_dc: {error}", file=sys.stderr)
        sys.exit(1)
