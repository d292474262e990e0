# ------------------------------------------------------------------
# post_runner.py  Post scripts run as signoff runs them, for tests
# ------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(module, folder):
    """python3 -m MODULE in the project root with SIGNOFF_DIR set to folder."""
    return subprocess.run(
        [sys.executable, "-m", module],
        cwd=ROOT,
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )


def figures(stdout):
    """Every `name = number` line of a post script's output."""
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = float(number)
    return values
