# ------------------------------------------------------------------
# bench_flow.py  OpenROAD flow of cancel.sv: violations and slack
# ------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}


def _run(command, log, environment, timeout):
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment,
                                timeout=timeout, cwd=log.parent)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{command[0]} did not finish in {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    return result.stdout


def route_violations(logs):
    """Detailed-route DRC errors and antenna violations from the flow's metrics."""
    path = logs / "5_2_route.json"
    if not path.is_file():
        raise RuntimeError(f"{path}: no routing metrics")
    metrics = json.loads(path.read_text())
    keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise RuntimeError(f"{path}: no {missing}")
    return sum(int(metrics[key]) for key in keys)


def worst_slack(results, corner, pdk_root, workdir, environment):
    """(setup, hold) slack in ns at one corner, with the SDC's 5% derate."""
    log = workdir / f"slack_{corner}.log"
    environment = environment | {
        "SLACK_LIBERTY": str(Path(pdk_root) / LIBRARIES / CORNERS[corner]),
        "SLACK_NETLIST": str(results / "6_final.v"),
        "SLACK_PARASITICS": str(results / "6_final.spef"),
        "SLACK_CONSTRAINTS": str(ROOT / "flow" / "cancel.sdc")}
    output = _run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "slack.tcl")],
                  log, environment, 300)
    found = dict(re.findall(r"(?m)^(setup|hold) (\S+)$", output))
    if set(found) != {"setup", "hold"}:
        raise RuntimeError(f"{log}: no setup and hold slack")
    return float(found["setup"]) * 1e9, float(found["hold"]) * 1e9


def worst(slacks):
    """Worst setup and worst hold over the corners' (setup, hold) pairs."""
    if not slacks:
        raise ValueError("no corner was timed")
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


# A make that calls this bench (make -j3 check) passes its job settings down
# through these variables, and the flow's Makefile, run with them, started
# its floorplan before the synthesis that it needs (CI14). The flow sets its
# own parallelism with NUM_CORES.
CALLER_MAKE = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def flow_environment(base):
    """The environment of the flow: the caller's, less its make settings."""
    environment = {key: value for key, value in base.items() if key not in CALLER_MAKE}
    return environment | {"TMPDIR": "/tmp", "SEVDEL_ROOT": str(ROOT)}


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ["PDK_ROOT"]
    environment = flow_environment(os.environ)
    _run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
          f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={workdir}",
          f"NUM_CORES={min(4, os.cpu_count() or 1)}"], workdir / "flow.log", environment, 1800)

    base = Path("sky130hd/cancel/base")
    violations = route_violations(workdir / "logs" / base)
    slacks = [worst_slack(workdir / "results" / base, corner, pdk_root, workdir, environment)
              for corner in CORNERS]
    setup, hold = worst(slacks)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RuntimeError, ValueError, json.JSONDecodeError) as error:
        print(f"bench_flow: {error}", file=sys.stderr)
        sys.exit(1)
