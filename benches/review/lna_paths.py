"""Gate and source path resistance of M1's cells in an R+C extracted LNA core."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from benches.review.path_resistance import RESISTOR, ExtractionError, resistance

DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_nmos\b", re.IGNORECASE)


def net_of(node):
    return node.split("__")[0]


def tied(resistors, start, ends):
    """Resistance from start to the nodes in ends, all tied together."""
    ends = set(ends)
    merged = [(("ends" if a in ends else a), ("ends" if b in ends else b), ohms) for a, b, ohms in resistors]
    return resistance([(a, b, ohms) for a, b, ohms in merged if a != b], start, "ends")


def fingers(netlist, gate_net, source_net):
    """Resistors and (gate node, source node) of every finger whose gate is on gate_net."""
    resistors, found = [], []
    for line in netlist.splitlines():
        match = RESISTOR.match(line)
        if match:
            resistors.append((match.group(1), match.group(2), float(match.group(3))))
            continue
        match = DEVICE.match(line)
        if match and net_of(match.group(2)) == gate_net:
            first, gate, second = match.groups()
            source = first if net_of(first) == source_net else second
            if net_of(source) != source_net:
                raise ExtractionError(f"a finger on {gate_net} has no terminal on {source_net}")
            found.append((gate, source))
    if not found:
        raise ExtractionError(f"no sg13_lv_nmos with its gate on {gate_net}")
    return resistors, found


def cells(resistors, gates, count):
    """Group finger gate nodes into count cells, joining the closest groups first (single linkage)."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} | set(gates))
    index = {node: position for position, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        laplacian[i, i] += 1 / ohms
        laplacian[j, j] += 1 / ohms
        laplacian[i, j] -= 1 / ohms
        laplacian[j, i] -= 1 / ohms
    inverse = np.linalg.pinv(laplacian)
    unique = sorted(set(gates))
    positions = [index[node] for node in unique]
    diagonal = inverse[positions, positions]
    distance = diagonal[:, None] + diagonal[None, :] - 2 * inverse[np.ix_(positions, positions)]
    group = list(range(len(unique)))
    for i, j in sorted(((i, j) for i in range(len(unique)) for j in range(i)), key=lambda pair: distance[pair]):
        if len(set(group)) == count:
            break
        old, new = group[i], group[j]
        if old != new:
            group = [new if value == old else value for value in group]
    if len(set(group)) != count:
        raise ExtractionError(f"{len(unique)} gate nodes do not form {count} cells")
    members = {}
    for node, value in zip(unique, group):
        members.setdefault(value, set()).add(node)
    return list(members.values())


def paths(netlist, gate_net="g", source_net="source", count=15):
    resistors, found = fingers(netlist, gate_net, source_net)
    gate_network = [r for r in resistors if net_of(r[0]) == gate_net and net_of(r[1]) == gate_net]
    source_network = [r for r in resistors if net_of(r[0]) == source_net and net_of(r[1]) == source_net]
    figures = []
    for members in cells(gate_network, [gate for gate, _ in found], count):
        sources = {source for gate, source in found if gate in members}
        figures.append((tied(gate_network, gate_net, members), tied(source_network, source_net, sources)))
    whole = (tied(gate_network, gate_net, {gate for gate, _ in found}),
             tied(source_network, source_net, {source for _, source in found}))
    return figures, whole, len(found)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cells", type=int, default=15)
    arguments = parser.parse_args()
    try:
        figures, whole, count = paths(arguments.netlist.read_text(), count=arguments.cells)
    except (OSError, ExtractionError) as error:
        sys.exit(f"lna_paths: {error}")
    gate, source = zip(*figures)
    print(f"fingers = {count}")
    print(f"cells = {len(figures)}")
    print(f"gate_path_min_ohm = {min(gate):.3f}")
    print(f"gate_path_max_ohm = {max(gate):.3f}")
    print(f"gate_path_all_ohm = {whole[0]:.3f}")
    print(f"source_path_min_ohm = {min(source):.3f}")
    print(f"source_path_max_ohm = {max(source):.3f}")
    print(f"source_path_all_ohm = {whole[1]:.3f}")


if __name__ == "__main__":
    main()
