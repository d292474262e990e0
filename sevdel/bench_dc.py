# ------------------------------------------------------------------
# bench_dc.py  Whole modulator with a DC input, decoded mean
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from sevdel import capture, decode, deck

BENCH = deck.ROOT / "benches" / "dc.sp"
WAKE_CYCLES = 16
RECORD = 256
FULL_SCALE = 1.0
VECTORS = capture.BIT_NAMES + [
          "v(inp)", "v(inn)", "v(xdut.xmod.tap0)", "v(xdut.xmod.tap28)",
          "v(xdut.xmod.i1p)", "v(xdut.xmod.i1n)", "v(xdut.xmod.i2p)", "v(xdut.xmod.i2n)"]

# Stage-2 consistency: a one-LSB slip of the 3-bit DAC moves I2 by 71 mV, a
# wrong y1 by 250 mV, so 25 mV catches both while leaving room for the
# coefficient errors of finite gain and parasitics. Flash decisions within
# half an LSB (36 mV) of a threshold are not judged: the two-pair latch moves
# its thresholds when the I2 common mode leaves VCM, which only adds to the
# shaped quantization error, while a stuck or swapped T is off by more.
STAGE2_TOLERANCE = 0.025
FLASH_GUARD = 0.036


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
    return error, check, decoded, vin


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = deck.command_deck(BENCH, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             vdd, os.environ["PDK_ROOT"])
    path = folder / "dc.sp"
    path.write_text(text)
    deck.run_ngspice(path, folder / "dc.log", timeout=7200)

    error, check, decoded, vin = measure(folder / "dc.dat", vdd)
    print(f"decoded {decoded * 1e3:.2f} mV against {vin * 1e3:.2f} mV; stage-2 worst residual "
          f"{check.worst_residual * 1e3:.1f} mV, cycles off {list(check.bad_cycles[:8])}")
    print(f"error_pct_fs = {error:.4f}")
    print(f"stage2_errors = {check.mismatches}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"bench_dc: {error}", file=sys.stderr)
        sys.exit(1)
