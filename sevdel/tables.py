# ------------------------------------------------------------------
# tables.py  gm/ID, cell delay and latch decision tables
# ------------------------------------------------------------------
import argparse
import csv
import itertools
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import partial
from pathlib import Path

import numpy as np

from sevdel import settling, wrdata

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
CELL_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_PREFIX = "sky130_fd_sc_hd__"
DESIGN_SPICE = ROOT / "spice"
LATCH_SPICE = DESIGN_SPICE / "latch.spice"
GATE_SPICE = [DESIGN_SPICE / "ginv.spice", DESIGN_SPICE / "gnor2.spice"]

# ------------------------------------------------------------------
# Corners and devices
# ------------------------------------------------------------------
CORNERS = {
    "tt": (1.80, 27),
    "ss": (1.62, -40),
    "ff": (1.98, 85),
}

DEVICES = {
    "nfet_01v8":     ("n", (0.15, 0.5, 1.0, 2.0)),
    "pfet_01v8":     ("p", (0.15, 0.5, 1.0, 2.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.5, 1.0, 2.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 1.0, 2.0)),
}

WIDTH_UM    = 5.0
VGS_STOP    = 1.8
VGS_STEP    = 0.01
QUANTITIES  = ("id", "gm", "gds", "cgg")

# ------------------------------------------------------------------
# Kit cell arcs: (cell, input pin, other pins, output pin, inverting)
# ------------------------------------------------------------------
# Other pins are tied low (0) or high (1), or left open (None) if they are
# a second output. Only the cells that spice/ instantiates are simulated.
ARCS = [
    ("inv_1",           "A",   {},                               "Y",    True),
    ("inv_2",           "A",   {},                               "Y",    True),
    ("inv_4",           "A",   {},                               "Y",    True),
    ("clkinv_2",        "A",   {},                               "Y",    True),
    ("buf_1",           "A",   {},                               "X",    False),
    ("buf_2",           "A",   {},                               "X",    False),
    ("buf_4",           "A",   {},                               "X",    False),
    ("clkdlybuf4s50_1", "A",   {},                               "X",    False),
    ("nand2_1",         "A",   {"B": 1},                         "Y",    True),
    ("nand2_2",         "A",   {"B": 1},                         "Y",    True),
    ("nor2_1",          "A",   {"B": 0},                         "Y",    True),
    ("nor3_1",          "A",   {"B": 0, "C": 0},                 "Y",    True),
    ("and2_1",          "A",   {"B": 1},                         "X",    False),
    ("and2b_1",         "B",   {"A_N": 0},                       "X",    False),
    ("and2b_1",         "A_N", {"B": 1},                         "X",    True),
    ("and4_1",          "A",   {"B": 1, "C": 1, "D": 1},         "X",    False),
    ("and4_1",          "D",   {"A": 1, "B": 1, "C": 1},         "X",    False),
    ("or2_1",           "A",   {"B": 0},                         "X",    False),
    ("fa_1",            "A",   {"B": 0, "CIN": 0, "COUT": None}, "SUM",  False),
    ("fa_1",            "CIN", {"A": 0, "B": 0, "COUT": None},   "SUM",  False),
    ("fa_1",            "A",   {"B": 1, "CIN": 0, "SUM": None},  "COUT", False),
    ("fa_1",            "CIN", {"A": 1, "B": 0, "SUM": None},    "COUT", False),
]

# Flops: CLK->Q, pins other than supplies and Q on the shared stimulus
FLOPS = {
    "dfrtp_1": {"CLK": "clk", "D": "d", "RESET_B": "rstb"},
    "dfxtp_1": {"CLK": "clk", "D": "d"},
}

# Physical cells, which have no arc and are noted rather than simulated
NO_ARC = ("decap_", "fill_", "tapvpwrvgnd_", "diode_", "conb_")

SUPPLIES = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
LOADS_FF = (2, 5, 10, 20, 50)
EDGE_PS = 100

# Input ramps are linear, so a 10-90% edge of 100 ps spans 125 ps end to end
RAMP = EDGE_PS * 1e-12 / 0.8

LATCH_INPUTS = (1e-6, 1e-5, 1e-4, 1e-3, 1e-2, 1e-1)
LATCH_CM = 0.9

# The latch benches' reltol of 1e-4 is used. From reltol 1e-3 to 1e-5 every
# decision was right down to 1 uV and no decision time moved by 0.5 ps at any
# corner. A vntol of 1e-10 and abstol of 1e-15 change nothing, and they
# stopped the latch on timestep too small at tt when it had no strobe buffer.
LATCH_OPTIONS = "reltol=1e-4"


class TableError(RuntimeError):
    pass


def _pin_order(cell):
    name = f"sky130_fd_sc_hd__{cell}"
    for line in Path(CELL_SPICE).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise TableError(f"{name} not found in {CELL_SPICE}")


def _header(title, corner):
    vdd, temp = CORNERS[corner]
    return [title,
            f".lib {KIT_LIB} {corner}",
            f".temp {temp}",
            f".param vdd={vdd}"]


def _control(analysis, data_file, vectors):
    return [".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "save " + " ".join(vectors),
            analysis,
            f"wrdata {data_file} " + " ".join(vectors),
            "quit",
            ".endc",
            ".end"]


def _simulate(deck_lines, workdir, data_file, timeout=600):
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "run.sp"
    log = workdir / "run.log"
    data = workdir / data_file
    data.unlink(missing_ok=True)
    deck.write_text("\n".join(deck_lines) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"{deck} did not finish in {timeout} s") from None
    log.write_text(result.stdout + result.stderr)
    markers = ("error", "fatal", "could not find", "aborted", "timestep too small")
    problems = [line.strip() for line in log.read_text().splitlines()
                if any(marker in line.lower() for marker in markers)]
    if result.returncode != 0 or problems or not data.is_file():
        raise TableError(f"{deck} failed (exit {result.returncode}): "
                         + "; ".join(problems[:5]) + f" (see {log})")
    return data


def _check_end(t, stop, corner):
    if t[-1] < stop * (1 - 1e-6):
        raise TableError(f"transient at {corner} stopped at {t[-1]:g} s of {stop:g} s")


def _write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value
                             for value in row])


def _mos(name, drain, gate, device, length):
    area = WIDTH_UM * 0.29
    perimeter = 2 * (WIDTH_UM + 0.29)
    return (f"X{name} {drain} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


# ------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------
def gmid_tables(corner, out_dir, workdir, devices=None, vgs_start=0.0, vgs_stop=VGS_STOP,
                vgs_step=VGS_STEP):
    """One CSV a device at this corner, every length in DEVICES; returns the paths."""
    devices = list(DEVICES) if devices is None else list(devices)
    vdd, _ = CORNERS[corner]

    # Deck: NMOS gates on g, PMOS gates on -g, sources and bodies at 0
    lines = _header("gm/ID sweep", corner)
    lines += ["Vg g 0 0",
              "Egp gp 0 g 0 -1",
              "Vdn dn 0 {vdd/2}",
              "Vdp dp 0 {-vdd/2}"]
    vectors, instances = [], []
    for device in devices:
        polarity, lengths = DEVICES[device]
        for index, length in enumerate(lengths):
            name = f"{device}_{index}"
            drain, gate = ("dn", "g") if polarity == "n" else ("dp", "gp")
            lines.append(_mos(name, drain, gate, device, length))
            probe = f"@m.x{name}.msky130_fd_pr__{device}"
            vectors += [f"{probe}[{quantity}]" for quantity in QUANTITIES]
            instances.append((device, length, probe))
    lines += _control(f"dc Vg {vgs_start} {vgs_stop} {vgs_step}", "gmid.txt", vectors)
    data = wrdata.read(_simulate(lines, workdir, "gmid.txt"), vectors, singlescale=True,
                       scale="v-sweep")

    # Tables
    vgs = data["v-sweep"]
    rows = {device: [] for device in devices}
    for device, length, probe in instances:
        current, gm, gds, cgg = (np.abs(data[f"{probe}[{quantity}]"]) for quantity in QUANTITIES)
        if np.any(current <= 0) or np.any(cgg <= 0) or np.any(gds <= 0):
            raise TableError(f"{device} L={length} at {corner}: zero current, gds or Cgg")
        for point in range(vgs.size):
            rows[device].append([length, float(vgs[point]), float(current[point]),
                                 float(gm[point] / current[point]),
                                 float(current[point] / WIDTH_UM),
                                 float(gm[point] / gds[point]),
                                 float(gm[point] / (2 * math.pi * cgg[point]))])
    paths = []
    for device in devices:
        path = out_dir / f"gmid_{device}_{corner}.csv"
        _write_csv(path, ["l_um", "vgs_v", "id_a", "gm_id_per_v", "id_w_a_per_um", "gm_gds",
                          "ft_hz"], rows[device])
        paths.append(path)
    return paths


# ------------------------------------------------------------------
# Kit cells of the design
# ------------------------------------------------------------------
def kit_instances(text, source="netlist"):
    """Kit cells instantiated in SPICE text, without the library prefix."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = re.sub(r"(^|\s)[$;].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise TableError(f"{source}:{number}: continuation line with nothing to continue")
            statements[-1][1] += " " + line[1:]
            continue
        statements.append([number, line])

    cells = set()
    for number, statement in statements:
        fields = statement.split()
        if fields[0][0] not in "xX":
            continue
        nodes = list(itertools.takewhile(lambda field: "=" not in field, fields[1:]))
        if nodes and nodes[-1].lower() == "params:":
            nodes.pop()
        if len(nodes) < 2:
            raise TableError(f"{source}:{number}: instance {fields[0]} has no nodes or no "
                             f"subcircuit")
        model = nodes[-1].lower()
        if model.startswith(KIT_PREFIX):
            cell = model[len(KIT_PREFIX):]
            if not re.fullmatch(r"[a-z0-9]+(_[a-z0-9]+)*", cell):
                raise TableError(f"{source}:{number}: {nodes[-1]!r} is not a kit cell name")
            cells.add(cell)
    return cells


def design_cells(folder=DESIGN_SPICE):
    """{cell: netlists} for every kit cell that the design's netlists instantiate."""
    paths = sorted(Path(folder).glob("*.spice"))
    if not paths:
        raise TableError(f"no netlists in {folder}")
    used = {}
    for path in paths:
        for cell in kit_instances(path.read_text(), path.name):
            used.setdefault(cell, []).append(path.name)
    return used


def select_arcs(used, arcs=ARCS, flops=FLOPS):
    """Arcs and flops of the used cells, and a note for each cell left out."""
    known = {arc[0] for arc in arcs} | set(flops)
    notes, missing = [], []
    for cell in sorted(set(used) - known):
        _pin_order(cell)
        if cell.startswith(NO_ARC):
            notes.append(f"{cell} left out, it has no input-to-output arc")
        else:
            missing.append(f"{cell} ({', '.join(used[cell])})")
    if missing:
        raise TableError(f"no arcs defined for {', '.join(missing)}")
    for cell in sorted(known - set(used)):
        notes.append(f"{cell} left out, no netlist in spice/ instantiates it")
    return ([arc for arc in arcs if arc[0] in used],
            [flop for flop in flops if flop in used], notes)


# ------------------------------------------------------------------
# Kit cell delay tables
# ------------------------------------------------------------------
def _edge_times(t, y, vdd, after, rising):
    edge = "rise" if rising else "fall"
    middle = settling.first_crossing(t, y, vdd / 2, edge, after)
    low, high = (0.1, 0.9) if rising else (0.9, 0.1)

    # The 10% point can come before the input's own 50% point
    starts = settling.crossings(t, y, low * vdd, edge)
    starts = starts[starts < middle]
    if starts.size == 0:
        raise ValueError(f"no {edge} crossing of {low * vdd:g} before {middle:g} s")
    end = settling.first_crossing(t, y, high * vdd, edge, middle)
    return middle, end - starts[-1]


def _pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def _delay_rows(corner, workdir, arcs, loads, flops):
    vdd, _ = CORNERS[corner]
    window, rise_at, fall_at, stop = 2.5e-9, 3e-9, 8e-9, 14e-9

    # Stimulus
    lines = _header("kit cell delays", corner)
    lines += ["Vdd vdd 0 {vdd}",
              "Vtie1 tie1 0 {vdd}",
              "Vin in 0 " + _pwl([(0, 0), (rise_at, 0), (rise_at + RAMP, "{vdd}"),
                                  (fall_at, "{vdd}"), (fall_at + RAMP, 0)])]
    cases, vectors = [], ["v(in)"]
    for arc_index, (cell, pin, others, output, inverting) in enumerate(arcs):
        order = _pin_order(cell)
        for load in loads:
            node = f"o{arc_index}_{load}"
            pins = dict(SUPPLIES, **{pin: "in", output: node})
            for name, level in others.items():
                pins[name] = (f"{node}_{name.lower()}" if level is None
                              else "tie1" if level else "0")
            if set(pins) != set(order):
                raise TableError(f"{cell}: pins {sorted(pins)} do not match {order}")
            lines.append(f"X{node} " + " ".join(pins[name] for name in order)
                         + f" {KIT_PREFIX}{cell}")
            lines.append(f"C{node} {node} 0 {load}f")
            cases.append((cell, f"{pin}->{output}", load, node, inverting, "in"))
            vectors.append(f"v({node})")

    # Flops: a first clock edge at 0.5 ns clears Q (dfxtp has no reset),
    # then the edges at rise_at and fall_at capture 1 and 0.
    if flops:
        lines += ["Vrst rstb 0 PWL(0 0 0.3n 0 0.4n {vdd})",
                  "Vd d 0 " + _pwl([(0, 0), (1.5e-9, 0), (1.5e-9 + RAMP, "{vdd}"),
                                    (6e-9, "{vdd}"), (6e-9 + RAMP, 0)]),
                  "Vclk clk 0 " + _pwl([(0, 0), (0.5e-9, 0), (0.5e-9 + RAMP, "{vdd}"),
                                        (1.2e-9, "{vdd}"), (1.2e-9 + RAMP, 0),
                                        (rise_at, 0), (rise_at + RAMP, "{vdd}"),
                                        (5.5e-9, "{vdd}"), (5.5e-9 + RAMP, 0),
                                        (fall_at, 0), (fall_at + RAMP, "{vdd}")])]
        vectors.append("v(clk)")
    for flop_index, flop in enumerate(flops):
        order = _pin_order(flop)
        for load in loads:
            node = f"q{flop_index}_{load}"
            pins = dict(SUPPLIES, Q=node, **FLOPS[flop])
            if set(pins) != set(order):
                raise TableError(f"{flop}: pins {sorted(pins)} do not match {order}")
            lines.append(f"X{node} " + " ".join(pins[name] for name in order)
                         + f" {KIT_PREFIX}{flop}")
            lines.append(f"C{node} {node} 0 {load}f")
            cases.append((flop, "CLK->Q", load, node, False, "clk"))
            vectors.append(f"v({node})")

    lines.insert(1, f".include {CELL_SPICE}")
    # A 2 ps step limit aborts at PWL breakpoints (timestep too small), 5 ps does not
    lines += _control(f"tran 2p {stop} 0 5p", "delay.txt", vectors)
    data = wrdata.read(_simulate(lines, workdir, "delay.txt"), vectors, singlescale=True)

    # Measurements, first edge then second edge of the input
    t = data["time"]
    _check_end(t, stop, corner)
    rows = []
    for cell, arc, load, node, inverting, source in cases:
        stimulus = data[f"v({source})"]
        output = data[f"v({node})"]
        first_in = settling.first_crossing(t, stimulus, vdd / 2, "rise", window)
        second_edge = "rise" if source == "clk" else "fall"
        second_in = settling.first_crossing(t, stimulus, vdd / 2, second_edge, first_in)
        try:
            first_out, first_slew = _edge_times(t, output, vdd, first_in, not inverting)
            second_out, second_slew = _edge_times(t, output, vdd, second_in, inverting)
        except ValueError as error:
            raise TableError(f"{cell} {arc} {load} fF at {corner}: {error}") from None
        if first_out > second_in or second_out > stop:
            raise TableError(f"{cell} {arc} {load} fF at {corner}: output edge out of order")
        rise = (first_out - first_in, first_slew) if not inverting else (second_out - second_in,
                                                                         second_slew)
        fall = (second_out - second_in, second_slew) if not inverting else (first_out - first_in,
                                                                           first_slew)
        rows.append([cell, arc, load, rise[0] * 1e12, fall[0] * 1e12, rise[1] * 1e12,
                     fall[1] * 1e12])

    return rows


def _rejected(workdir):
    """Arc and flop indices whose models failed the parameter check."""
    log = workdir / "run.log"
    names = re.findall(r"device instance m\.x([oq])(\d+)_", log.read_text()) \
        if log.is_file() else []
    return ({int(index) for kind, index in names if kind == "o"},
            {int(index) for kind, index in names if kind == "q"})


def delay_table(corner, out_dir, workdir, arcs=None, flops=None, loads=LOADS_FF):
    """Propagation delay and output transition against load; returns the CSV path.

    Arcs and flops default to the kit cells that spice/ instantiates. A cell
    whose kit models fail the simulator's parameter check at this corner is
    left out, the others are written, and the run still fails.
    """
    if arcs is None or flops is None:
        design_arcs, design_flops, _ = select_arcs(design_cells())
        arcs = design_arcs if arcs is None else arcs
        flops = design_flops if flops is None else flops
    arcs, flops = list(arcs), list(flops)
    left_out = []
    while True:
        try:
            rows = _delay_rows(corner, workdir, arcs, loads, flops)
            break
        except TableError:
            rejected_arcs, rejected_flops = _rejected(workdir)
            if not rejected_arcs and not rejected_flops:
                raise
            left_out += [arcs[index][0] for index in rejected_arcs]
            left_out += [flops[index] for index in rejected_flops]
            arcs = [arc for index, arc in enumerate(arcs) if index not in rejected_arcs]
            flops = [flop for index, flop in enumerate(flops) if index not in rejected_flops]

    path = out_dir / f"delay_{corner}.csv"
    _write_csv(path, ["cell", "arc", "load_ff", "tpd_out_rise_ps", "tpd_out_fall_ps",
                      "out_rise_10_90_ps", "out_fall_90_10_ps"], rows)
    if left_out:
        raise TableError(f"{path} written without {', '.join(sorted(set(left_out)))}, whose "
                         f"kit models fail the BSIM4 parameter check at {corner} "
                         f"(see {workdir / 'run.log'})")
    return path


# ------------------------------------------------------------------
# Latch decision time
# ------------------------------------------------------------------
def latch_table(corner, out_dir, workdir, latch_spice=LATCH_SPICE, inputs=LATCH_INPUTS,
                options=LATCH_OPTIONS):
    """Decision time from STB rise to Q or QB at mid-supply; returns the CSV path."""
    latch_spice = Path(latch_spice).resolve()
    if not latch_spice.is_file():
        raise TableError(f"latch table needs {latch_spice}, which does not exist yet")
    vdd, _ = CORNERS[corner]
    strobe_1, strobe_2, preset_end, stop = 1e-9, 6e-9, 3.5e-9, 16e-9

    # Each instance first decides the opposite way on 20 mV, so the
    # measured edge is a real transition of the SR latch.
    lines = _header("latch decision time", corner)
    lines += [f".include {latch_spice}", *(f".include {gate}" for gate in GATE_SPICE),
              f".option {options}",
              "Vdd vdd 0 {vdd}",
              f"Vref ref 0 {LATCH_CM}",
              f"Vstb stb 0 PWL(0 0 {strobe_1} 0 {strobe_1 + RAMP} {{vdd}} 3n {{vdd}} "
              f"{3e-9 + RAMP} 0 {strobe_2} 0 {strobe_2 + RAMP} {{vdd}})"]
    cases, vectors = [], ["v(stb)"]
    for index, magnitude in enumerate(inputs):
        for sign in (1, -1):
            tag = f"{index}{'p' if sign > 0 else 'n'}"
            preset = -sign * 0.02
            value = sign * magnitude
            for side, factor in (("p", 0.5), ("n", -0.5)):
                lines.append(f"Vin{side}{tag} in{side}{tag} 0 PWL(0 {LATCH_CM + factor * preset} "
                             f"{preset_end} {LATCH_CM + factor * preset} "
                             f"{preset_end + RAMP} {LATCH_CM + factor * value:.12g})")
            lines.append(f"Xl{tag} vdd 0 stb inp{tag} inn{tag} ref ref q{tag} qb{tag} latch")
            lines.append(f"Xlq{tag} q{tag} 0 0 vdd vdd lq{tag} sky130_fd_sc_hd__inv_1")
            lines.append(f"Xlqb{tag} qb{tag} 0 0 vdd vdd lqb{tag} sky130_fd_sc_hd__inv_1")
            cases.append((value, tag))
            vectors += [f"v(q{tag})", f"v(qb{tag})"]
    lines.insert(1, f".include {CELL_SPICE}")
    lines += _control(f"tran 1p {stop} 0 5p", "latch.txt", vectors)
    data = wrdata.read(_simulate(lines, workdir, "latch.txt"), vectors, singlescale=True)

    # First rising output after the second strobe
    t = data["time"]
    _check_end(t, stop, corner)
    strobe = settling.first_crossing(t, data["v(stb)"], vdd / 2, "rise", strobe_1 + RAMP)
    rows = []
    for value, tag in cases:
        times = {}
        for output in ("q", "qb"):
            found = settling.crossings(t, data[f"v({output}{tag})"], vdd / 2, "rise")
            found = found[found > strobe]
            if found.size:
                times[output] = float(found[0])
        if not times:
            raise TableError(f"latch at {corner}, input {value:g} V: no decision by {stop} s")
        winner = min(times, key=times.get)
        rows.append([value, (times[winner] - strobe) * 1e12, winner.upper(),
                     int(winner == ("q" if value > 0 else "qb"))])

    path = out_dir / f"latch_{corner}.csv"
    _write_csv(path, ["input_v", "decision_ps", "output", "correct"], rows)
    return path


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
BUILDERS = {"gmid": gmid_tables, "delay": delay_table, "latch": latch_table}
MAX_JOBS = 3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sevdel.tables")
    parser.add_argument("--out", default="build/tables", type=Path)
    parser.add_argument("--tables", default="gmid,delay,latch")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--jobs", default=MAX_JOBS, type=int)
    arguments = parser.parse_args(argv)

    tables = arguments.tables.split(",")
    corners = arguments.corners.split(",")
    unknown = [name for name in tables if name not in BUILDERS]
    unknown += [name for name in corners if name not in CORNERS]
    if unknown:
        parser.error(f"unknown table or corner: {', '.join(unknown)}")
    if not 1 <= arguments.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")

    # Delay cells, chosen once for every corner
    builders = dict(BUILDERS)
    notes, failures = [], []
    total = len(tables) * len(corners)
    if "delay" in tables:
        try:
            arcs, flops, notes = select_arcs(design_cells())
            builders["delay"] = partial(delay_table, arcs=arcs, flops=flops)
        except (TableError, OSError) as error:
            failures.append(f"delay: {error}")
            tables.remove("delay")

    # Every job has its own folder and one ngspice thread
    out_dir = arguments.out.resolve()
    jobs = [(table, corner) for table in tables for corner in corners]
    built = 0
    started = time.monotonic()

    def build(job):
        table, corner = job
        return builders[table](corner, out_dir, out_dir / "work" / f"{table}_{corner}")

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {job: pool.submit(build, job) for job in jobs}
        for job, future in futures.items():
            try:
                result = future.result()
            except (TableError, ValueError, OSError) as error:
                failures.append(f"{job[0]} {job[1]}: {error}")
                continue
            built += 1
            for path in result if isinstance(result, list) else [result]:
                print(f"wrote {path}")

    for note in notes:
        print(f"NOTE: delay: {note}")
    print(f"{built} of {total} tables in {time.monotonic() - started:.0f} s")
    for failure in failures:
        print(f"ERROR: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
