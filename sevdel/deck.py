# ------------------------------------------------------------------
# deck.py  Decks for command benches, with project includes inlined
# ------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
INCLUDE = re.compile(r"(?im)^\.include\s+['\"]?(spice/[\w./-]+?)['\"]?\s*$")


def inline(path, seen=()):
    """Deck text with every `.include spice/...` replaced by the file itself, once each."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text()

    def expand(match):
        child = ROOT / match[1]
        if child in seen:
            return f"* {match[1]} already included"
        return inline(child, (*seen, child))

    return INCLUDE.sub(expand, text)


def command_deck(bench, header, netlist, vdd, pdk_root):
    """Title, corner header, cells, kit logic cells and the bench body."""
    body = inline(bench).split("\n")
    title, body = body[0], body[1:]
    kit = Path(pdk_root) / KIT_CELLS
    if not kit.is_file():
        raise ValueError(f"{kit}: kit cell library not found")
    return "\n".join([title, f".include {header}", f".param vdd={vdd}", f".include {netlist}",
                      f".include {kit}", *body]) + "\n"


def run_ngspice(deck_path, log_path, timeout):
    """ngspice -b on one thread; raises on a crash, time-out or error line in the log."""
    try:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=Path(deck_path).parent,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice did not finish {deck_path} in {timeout} s") from None
    Path(log_path).write_text(result.stdout + result.stderr)
    bad = [line for line in (result.stdout + result.stderr).splitlines()
           if re.match(r"\s*(error|fatal)", line, re.I) or "aborted" in line.lower()]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck_path} (exit {result.returncode}): "
                           f"{bad[0] if bad else 'see ' + str(log_path)}")
