# ------------------------------------------------------------------
# tables.py  gm/ID, cell delay and latch decision tables
# ------------------------------------------------------------------
import argparse
import csv
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sevdel import settling, wrdata

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CELL_SPICE = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LATCH_SPICE = ROOT / "spice" / "latch.spice"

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
# Kit cells: (cell, input pin, other pins, output pin, inverting)
# ------------------------------------------------------------------
ARCS = [
    ("inv_1",           "A",   {},                    "Y", True),
    ("inv_2",           "A",   {},                    "Y", True),
    ("buf_1",           "A",   {},                    "X", False),
    ("nor2_1",          "A",   {"B": 0},              "Y", True),
    ("nor3_1",          "A",   {"B": 0, "C": 0},      "Y", True),
    ("nand2_1",         "A",   {"B": 1},              "Y", True),
    ("and2b_1",         "B",   {"A_N": 0},            "X", False),
    ("and2b_1",         "A_N", {"B": 1},              "X", True),
    ("dlygate4sd3_1",   "A",   {},                    "X", False),
    ("clkdlybuf4s50_1", "A",   {},                    "X", False),
]
FLOP = "dfrtp_1"
LOADS_FF = (2, 5, 10, 20, 50)
EDGE_PS = 100

# Input ramps are linear, so a 10-90% edge of 100 ps spans 125 ps end to end
RAMP = EDGE_PS * 1e-12 / 0.8

LATCH_INPUTS = (1e-6, 1e-5, 1e-4, 1e-3, 1e-2, 1e-1)
LATCH_CM = 0.9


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


def _delay_rows(corner, workdir, arcs, loads, flop):
    vdd, _ = CORNERS[corner]
    rise_at, fall_at, stop = 1e-9, 6e-9, 12e-9

    # Stimulus
    lines = _header("kit cell delays", corner)
    lines += ["Vdd vdd 0 {vdd}",
              "Vtie1 tie1 0 {vdd}",
              f"Vin in 0 PWL(0 0 {rise_at} 0 {rise_at + RAMP} {{vdd}} {fall_at} {{vdd}} "
              f"{fall_at + RAMP} 0)"]
    cases, vectors = [], ["v(in)"]
    for arc_index, (cell, pin, others, output, inverting) in enumerate(arcs):
        order = _pin_order(cell)
        for load in loads:
            node = f"o{arc_index}_{load}"
            pins = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", pin: "in", output: node}
            pins.update({name: ("tie1" if level else "0") for name, level in others.items()})
            if set(pins) != set(order):
                raise TableError(f"{cell}: pins {sorted(pins)} do not match {order}")
            lines.append(f"X{node} " + " ".join(pins[name] for name in order)
                         + f" sky130_fd_sc_hd__{cell}")
            lines.append(f"C{node} {node} 0 {load}f")
            cases.append((cell, f"{pin}->{output}", load, node, inverting, "in"))
            vectors.append(f"v({node})")

    # Flop: reset, D high, clock captures 1 then 0
    if flop:
        order = _pin_order(FLOP)
        clock_rise_2 = 6e-9
        lines += ["Vrst rstb 0 PWL(0 0 0.3n 0 0.4n {vdd})",
                  f"Vd d 0 PWL(0 {{vdd}} 4n {{vdd}} {4e-9 + RAMP} 0)",
                  f"Vclk clk 0 PWL(0 0 {rise_at} 0 {rise_at + RAMP} {{vdd}} 3.5n {{vdd}} "
                  f"{3.5e-9 + RAMP} 0 {clock_rise_2} 0 {clock_rise_2 + RAMP} {{vdd}})"]
        vectors.append("v(clk)")
        for load in loads:
            node = f"q_{load}"
            pins = {"CLK": "clk", "D": "d", "RESET_B": "rstb", "VGND": "0", "VNB": "0",
                    "VPB": "vdd", "VPWR": "vdd", "Q": node}
            lines.append(f"X{node} " + " ".join(pins[name] for name in order)
                         + f" sky130_fd_sc_hd__{FLOP}")
            lines.append(f"C{node} {node} 0 {load}f")
            cases.append((FLOP, "CLK->Q", load, node, False, "clk"))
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
        first_in = settling.first_crossing(t, stimulus, vdd / 2, "rise", 0.0)
        if cell == FLOP:
            second_in = settling.first_crossing(t, stimulus, vdd / 2, "rise", first_in)
        else:
            second_in = settling.first_crossing(t, stimulus, vdd / 2, "fall", first_in)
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
    """Arc indices and flop whose models failed the parameter check."""
    log = workdir / "run.log"
    names = re.findall(r"device instance m\.x([oq][0-9_]+)\.", log.read_text()) \
        if log.is_file() else []
    arcs = {int(name[1:].split("_")[0]) for name in names if name.startswith("o")}
    return arcs, any(name.startswith("q") for name in names)


def delay_table(corner, out_dir, workdir, arcs=None, loads=LOADS_FF, flop=True):
    """Propagation delay and output transition against load; returns the CSV path.

    A cell whose kit models fail the simulator's parameter check at this
    corner is left out, the others are written, and the run still fails.
    """
    arcs = list(ARCS if arcs is None else arcs)
    left_out = []
    while True:
        try:
            rows = _delay_rows(corner, workdir, arcs, loads, flop)
            break
        except TableError:
            rejected_arcs, rejected_flop = _rejected(workdir)
            if not rejected_arcs and not rejected_flop:
                raise
            left_out += [arcs[index][0] for index in sorted(rejected_arcs)]
            arcs = [arc for index, arc in enumerate(arcs) if index not in rejected_arcs]
            if rejected_flop:
                left_out.append(FLOP)
                flop = False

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
def latch_table(corner, out_dir, workdir, latch_spice=LATCH_SPICE, inputs=LATCH_INPUTS):
    """Decision time from STB rise to Q or QB at mid-supply; returns the CSV path."""
    latch_spice = Path(latch_spice)
    if not latch_spice.is_file():
        raise TableError(f"latch table needs {latch_spice}, which does not exist yet")
    vdd, _ = CORNERS[corner]
    strobe_1, strobe_2, preset_end, stop = 1e-9, 6e-9, 3.5e-9, 16e-9

    # Each instance first decides the opposite way on 20 mV, so the
    # measured edge is a real transition of the SR latch.
    lines = _header("latch decision time", corner)
    lines += [f".include {latch_spice}",
              ".option reltol=1e-5 vntol=1e-10 abstol=1e-15",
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sevdel.tables")
    parser.add_argument("--out", default="build/tables", type=Path)
    parser.add_argument("--tables", default="gmid,delay,latch")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--jobs", default=2, type=int)
    arguments = parser.parse_args(argv)

    tables = arguments.tables.split(",")
    corners = arguments.corners.split(",")
    unknown = [name for name in tables if name not in BUILDERS]
    unknown += [name for name in corners if name not in CORNERS]
    if unknown:
        parser.error(f"unknown table or corner: {', '.join(unknown)}")
    if not 1 <= arguments.jobs <= 2:
        parser.error("--jobs must be 1 or 2")

    # Every job has its own folder and one ngspice thread
    out_dir = arguments.out.resolve()
    jobs = [(table, corner) for table in tables for corner in corners]
    started = time.monotonic()

    def build(job):
        table, corner = job
        return BUILDERS[table](corner, out_dir, out_dir / "work" / f"{table}_{corner}")

    failures = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {job: pool.submit(build, job) for job in jobs}
        for job, future in futures.items():
            try:
                result = future.result()
            except (TableError, ValueError) as error:
                failures.append(f"{job[0]} {job[1]}: {error}")
                continue
            for path in result if isinstance(result, list) else [result]:
                print(f"wrote {path}")

    print(f"{len(jobs) - len(failures)} of {len(jobs)} tables in "
          f"{time.monotonic() - started:.0f} s")
    for failure in failures:
        print(f"ERROR: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
