# ------------------------------------------------------------------
# post_sine.py  SNDR of the whole modulator from its captured bits
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from sevdel import capture, cancel_run, decode, spectrum

WAKE_CYCLES = 16
RECORD = 256
SIGNAL_BIN = 3
BAND = 500e3
VECTORS = ["v(clk)"] + capture.BIT_NAMES + ["v(inp)", "v(inn)"]


def words_of(folder, vdd):
    """Words of the record, from cancel.sv in Icarus, checked against the Python decode."""
    # One cycle more than the record, because the first word needs its history
    y1, t, _ = capture.read_bits(folder / "sine.dat", WAKE_CYCLES - 1, RECORD + 1, vdd, VECTORS)
    words = cancel_run.run(y1, t, folder / "cancel")
    reference = decode.words(y1, t)
    if not np.array_equal(words, reference):
        first = int(np.flatnonzero(words != reference)[0])
        raise ValueError(f"cancel.sv word {first} is {words[first]}, the decode gives {reference[first]}")
    return words


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    words = words_of(folder, vdd)
    sndr = spectrum.sndr_db(words / decode.LEVELS, 1 / capture.PERIOD, BAND,
                            signal_bin=SIGNAL_BIN, window="hann")
    np.savetxt(folder / "words.txt", words, fmt="%d")
    # Four decimals: at two, 49.9996 dB was printed as 50.00 and read as
    # meeting a row of 50 dB that it misses.
    print(f"sndr_db = {sndr:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, RuntimeError) as error:
        print(f"post_sine: {error}", file=sys.stderr)
        sys.exit(1)
