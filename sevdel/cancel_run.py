# ------------------------------------------------------------------
# cancel_run.py  Replay of captured bits through cancel.sv in Icarus
# ------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np

from sevdel import decode

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "cancel.sv", ROOT / "benches" / "cancel_replay_tb.sv"]


def write_bits(path, y1, t):
    """Bit file of the replay bench, one line "y1 t7..t1" a cycle."""
    y1 = decode.check_bits(y1, "y1")
    t = decode.check_bits(t, "t", (decode.LEVELS,))
    if y1.size != t.shape[0]:
        raise ValueError(f"y1 has {y1.size} cycles, t has {t.shape[0]}")
    lines = [f"{bit} {''.join(str(value) for value in row[::-1])}" for bit, row in zip(y1, t)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_words(path, expected):
    text = Path(path).read_text().split()
    if len(text) != expected:
        raise ValueError(f"{path}: {len(text)} words, expected {expected}")
    try:
        words = np.array([int(token) for token in text])
    except ValueError:
        bad = next(token for token in text if not token.lstrip("-").isdigit())
        raise ValueError(f"{path}: word {bad!r} is unknown or not an integer") from None
    return words


def _call(command, workdir, what, timeout):
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError as error:
        raise RuntimeError(f"{what}: {error}") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{what} did not finish in {timeout} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or "ERROR" in output:
        raise RuntimeError(f"{what} failed (exit {result.returncode}):\n{output[-2000:]}")
    return output


def icarus(sources, workdir, image_name, plusargs=(), timeout=300):
    """Compile the sources with iverilog and run them in vvp; returns vvp's output."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / image_name
    image.unlink(missing_ok=True)
    _call(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(path) for path in sources],
          workdir, "iverilog", timeout)
    return _call(["vvp", "-n", str(image), *plusargs], workdir, "vvp", timeout)


def run(y1, t, workdir, timeout=300, sources=None):
    """Words from cancel.sv for per-cycle y1 and T1..T7, first word at n = 1."""
    sources = SOURCES if sources is None else [Path(path) for path in sources]
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    bits_path = workdir / "cancel_bits.txt"
    words_path = workdir / "cancel_words.txt"
    words_path.unlink(missing_ok=True)
    write_bits(bits_path, y1, t)
    cycles = len(np.asarray(y1))

    output = icarus(sources, workdir, "cancel_replay.vvp",
                    [f"+bits={bits_path}", f"+words={words_path}"], timeout)
    if f"cycles = {cycles} unknown = 0" not in output:
        raise RuntimeError(f"replay bench did not report {cycles} clean cycles:\n{output[-2000:]}")
    return read_words(words_path, cycles - 1)
