# ------------------------------------------------------------------
# merge.py  Extracted netlists with the parallel fingers of each device merged
# ------------------------------------------------------------------
# Magic writes every finger of a drawn transistor as its own instance, so the
# extracted OTA has 368 transistors where the schematic has 49, and a
# whole-modulator cycle takes twice as long as on the schematic. This script
# reads the netlists that `signoff extract` writes and joins the fingers that
# share model, nets, width and length into one instance with m = N (ngspice's
# multiplier) and mult = N (the kit's mismatch scaling, 1/sqrt(l w mult)), so
# a merged device has the current, charge and mismatch of its N fingers. The
# per-finger junction areas and perimeters are averaged over the group, which
# keeps each net's total. Transistors with every terminal on one net (shorted
# dummies) carry no current and are dropped, with their capacitors: their
# gate and junction capacitance is between one net and itself. Every wiring
# capacitor and every other device is kept as Magic wrote it.
#
# The output is generated, never committed: make layout writes it to
# build/layout/CELL.spice, which the configurations name as each cell's
# extracted netlist, and signoff matches it against the schematic again.
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SIZES = ("ad", "as", "pd", "ps")


def logical_lines(text):
    """Lines with SPICE '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_fet(line):
    """(name, [d, g, s, b], model, {param: text}) of a transistor line, or None."""
    words = line.split()
    if not words or words[0][0] not in "xX" or len(words) < 6 or not FET.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"unparsed word {word!r} in: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"transistor without {key}: {line}")
    if "m" in params or "mult" in params:
        raise ValueError(f"already multiplied: {line}")
    return words[0], words[1:5], words[5], params


def merge_subckt(lines):
    """Body lines of one subcircuit with parallel fingers merged, and the counts."""
    groups = OrderedDict()
    kept = []
    dropped = 0
    for line in lines:
        fet = parse_fet(line)
        if fet is None:
            kept.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = fet
        if drain == gate == source == bulk:
            dropped += 1
            continue
        sizes = {key: float(params.get(key, 0)) for key in SIZES}
        # A finger drawn with drain and source the other way is the same device
        if drain > source:
            drain, source = source, drain
            sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
            sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
        key = (model, drain, gate, source, bulk, float(params["w"]), float(params["l"]))
        group = groups.setdefault(key, {"name": name, "count": 0, **{k: 0.0 for k in SIZES}})
        group["count"] += 1
        for size in SIZES:
            group[size] += sizes[size]
    merged = []
    for (model, drain, gate, source, bulk, width, length), group in groups.items():
        count = group["count"]
        sizes = " ".join(f"{size}={group[size] / count:.6g}" for size in SIZES)
        many = f" m={count} mult={count}" if count > 1 else ""
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                      f"w={width:g} l={length:g} {sizes}{many}")
    fingers = sum(group["count"] for group in groups.values())
    return kept[:1] + merged + kept[1:], fingers, len(groups), dropped


def merge(text):
    """Netlist text with every subcircuit merged, and a summary line for each."""
    out, body, summary = [], None, []
    for line in logical_lines(text):
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            body = [line]
        elif lower.startswith(".ends"):
            if body is None:
                raise ValueError(".ends without .subckt")
            lines, fingers, devices, dropped = merge_subckt(body)
            name = body[0].split()[1]
            summary.append(f"{name}: {fingers} fingers merged into {devices} transistors, "
                           f"{dropped} shorted dummies dropped")
            out.extend(lines)
            out.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            out.append(line)
    if body is not None:
        raise ValueError("subcircuit without .ends")
    if not summary:
        raise ValueError("no subcircuit found")
    return "\n".join(out) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="netlist written by signoff extract")
    parser.add_argument("target", type=Path, help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        text, summary = merge(args.source.read_text())
    except (OSError, ValueError) as error:
        print(f"merge: {args.source}: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(f"* {args.target.stem}: generated by layout/merge.py from "
                           f"{args.source}, parallel fingers merged\n" + text)
    for line in summary:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
