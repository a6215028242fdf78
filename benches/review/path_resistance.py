"""Resistance from each switched unit's bottom plate to its switch drain, in an R+C extracted bank."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

RESISTOR = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+([0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)
DEVICE = re.compile(r"^X\S*\s+(.*?)\s+(cap_cmim|sg13_lv_nmos)\b", re.IGNORECASE)


class ExtractionError(Exception):
    pass


def resistance(resistors, start, end):
    """Effective resistance between two nodes of a network given as (node, node, ohms)."""
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)})
    if start not in nodes or end not in nodes:
        raise ExtractionError(f"no resistor reaches {start if start not in nodes else end}")
    index = {node: position for position, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for first, second, ohms in resistors:
        if ohms <= 0:
            raise ExtractionError(f"resistor of {ohms} Ohm between {first} and {second}")
        a, b = index[first], index[second]
        laplacian[a, a] += 1 / ohms
        laplacian[b, b] += 1 / ohms
        laplacian[a, b] -= 1 / ohms
        laplacian[b, a] -= 1 / ohms
    current = np.zeros(len(nodes))
    current[index[start]] = 1.0
    keep = [position for position in range(len(nodes)) if position != index[end]]
    voltage = np.linalg.lstsq(laplacian[np.ix_(keep, keep)], current[keep], rcond=None)[0]
    return float(voltage[keep.index(index[start])])


def unit_paths(netlist):
    """Worst plate-to-drain resistance of every unit net named mid*, from Magic's R+C netlist."""
    resistors, plates, terminals = [], {}, {}
    for line in netlist.splitlines():
        match = RESISTOR.match(line)
        if match:
            resistors.append((match.group(1), match.group(2), float(match.group(3))))
            continue
        match = DEVICE.match(line)
        if not match:
            continue
        nodes = match.group(1).split()
        if match.group(2).lower() == "cap_cmim":
            net = nodes[1].split("__")[0]
            if net.startswith("mid"):
                plates[net] = nodes[1]
        else:
            for node in (nodes[0], nodes[2]):
                net = node.split("__")[0]
                if net.startswith("mid"):
                    terminals.setdefault(net, set()).add(node)
    if not plates:
        raise ExtractionError("no unit plate (cap_cmim on a mid net) in the netlist")
    paths = {}
    for net, plate in sorted(plates.items()):
        if net not in terminals:
            raise ExtractionError(f"{net}: no switch terminal")
        paths[net] = max(resistance(resistors, plate, node) for node in terminals[net])
    return paths


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    arguments = parser.parse_args()
    try:
        paths = unit_paths(arguments.netlist.read_text())
    except (OSError, ExtractionError) as error:
        sys.exit(f"path_resistance: {error}")
    worst = max(paths, key=paths.get)
    print(f"units = {len(paths)}")
    print(f"path_r_max_ohm = {paths[worst]:.3f}")
    print(f"path_r_min_ohm = {min(paths.values()):.3f}")
    print(f"path_r_worst_unit = {worst}")


if __name__ == "__main__":
    main()
