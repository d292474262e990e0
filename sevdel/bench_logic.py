# ------------------------------------------------------------------
# bench_logic.py  Reset test of cancel.sv in Icarus
# ------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

from sevdel.cancel_run import icarus

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "cancel.sv", ROOT / "benches" / "cancel_reset_tb.sv"]


def unknown_bits(workdir, timeout=120):
    """Unknown output bits counted by the reset bench; raises if it does not finish cleanly."""
    output = icarus(SOURCES, workdir, "cancel_reset.vvp", timeout=timeout)
    found = re.findall(r"(?m)^unknown_bits = (\d+)$", output)
    if len(found) != 1 or "FATAL" in output.upper():
        raise RuntimeError(f"reset bench did not finish with one count:\n{output[-2000:]}")
    return int(found[0])


def main():
    print(f"unknown_bits = {unknown_bits(os.environ.get('SIGNOFF_DIR', 'build/rtl'))}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"bench_logic: {error}", file=sys.stderr)
        sys.exit(1)
