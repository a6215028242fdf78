"""Reruns a signoff run folder with every hold resistor of the trim bank split into series segments."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HOLD = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rhigh\s+(.*)$", re.IGNORECASE)
LENGTH = re.compile(r"\bl=([0-9.]+)u\b")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)(?![\w.])", re.IGNORECASE)


class SplitError(Exception):
    pass


def split_line(line, segments):
    match = HOLD.match(line.strip())
    if not match:
        raise SplitError(f"not an rhigh instance: {line.strip()}")
    name, first, second, body, rest = match.groups()
    length = LENGTH.search(rest)
    if not length:
        raise SplitError(f"rhigh without a length in um: {line.strip()}")
    piece = float(length.group(1)) / segments
    nodes = [first] + [f"{name}_segment{index}" for index in range(1, segments)] + [second]
    lines = []
    for index in range(segments):
        options = LENGTH.sub(f"l={piece:g}u", rest)
        lines.append(f"{name}_{index} {nodes[index]} {nodes[index + 1]} {body} rhigh {options}")
    return lines


def split_holds(netlist, cell, length_um, segments):
    """Splits every rhigh of length length_um inside subcircuit cell; returns the text and the count."""
    out = []
    inside = False
    count = 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        match = HOLD.match(line.strip()) if inside else None
        length = LENGTH.search(match.group(5)) if match else None
        if length and abs(float(length.group(1)) - length_um) < 1e-6:
            out.extend(split_line(line, segments))
            count += 1
        else:
            out.append(line)
    if count == 0:
        raise SplitError(f"no rhigh of {length_um} um in subcircuit {cell}")
    return "\n".join(out) + "\n", count


def figures(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="a run folder of signoff sim, with run.sp and cells.spice")
    parser.add_argument("out", type=Path)
    parser.add_argument("--cell", default="trimbank")
    parser.add_argument("--length", type=float, default=50.0, help="hold length in um")
    parser.add_argument("--segments", type=int, default=10)
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    shutil.copy(arguments.run / "run.sp", arguments.out / "run.sp")
    text, count = split_holds((arguments.run / "cells.spice").read_text(), arguments.cell,
                              arguments.length, arguments.segments)
    (arguments.out / "cells.spice").write_text(text)

    # ngspice finds the kit's compiled models through a start-up file of its own in the folder.
    osdi = sorted(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    start = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    (arguments.out / ".spiceinit").write_text("\n".join(start + [f"osdi {path}" for path in osdi]) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(arguments.out.resolve()))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=arguments.out, capture_output=True, text=True,
                            timeout=1800, env=environment)
    (arguments.out / "run.log").write_text(result.stdout + result.stderr)
    values = figures(result.stdout)
    if result.returncode != 0 or not values or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        sys.exit(f"{arguments.out}: the simulation failed, see run.log")
    print(f"holds_split = {count}")
    for name, value in values.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
