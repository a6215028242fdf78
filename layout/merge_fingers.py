import argparse
import collections
import functools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVES = {"cap_cmim", "cap_rfcmim", "rhigh", "rppd", "rsil"}
SIZES = {"w", "l", "ng", "as", "ad", "ps", "pd", "pre_layout"}
TOLERANCE = 0.01
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?")


class MergeError(Exception):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict
    where: str
    text: str
    share: list = field(default_factory=list)

    def number(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise MergeError(f"{self.where}: {self.name} has no {key}")
            return default
        return value(self.params[key], self.where)


def value(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise MergeError(f"{where}: cannot read the number {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def scaled(number, unit):
    return f"{number / SCALE[unit]:.9g}{unit}"


# READING

def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_device(line, where):
    tokens = line.split()
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    params = {}
    for token in tokens[split:]:
        key, _, text = token.partition("=")
        if not key or not text:
            raise MergeError(f"{where}: cannot parse the parameter {token!r}")
        params[key.lower()] = text
    if split < 3:
        raise MergeError(f"{where}: {tokens[0]} has no model")
    device = Device(tokens[0], tokens[1:split - 1], tokens[split - 1].lower(), params, where, line)
    if device.model in TRANSISTORS and len(device.nodes) != 4:
        raise MergeError(f"{where}: {device.name} needs four terminals, not {len(device.nodes)}")
    if device.model not in TRANSISTORS | PASSIVES:
        raise MergeError(f"{where}: {device.name} has the unknown model {device.model}")
    return device


def read_lines(path):
    try:
        return logical_lines(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise MergeError(f"cannot read {path}: {error}") from None


def read_extracted(path):
    name, ports, ended = None, None, False
    devices, wires = [], []
    for number, line in read_lines(path):
        where = f"{path}:{number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and name is None and len(tokens) > 1:
            name, ports = tokens[1], tokens[2:]
        elif name is None or ended:
            raise MergeError(f"{where}: line outside the one .subckt: {line}")
        elif head == ".ends":
            ended = True
        elif head.startswith("x"):
            devices.append(parse_device(line, where))
        elif head[0] in "cr" and len(tokens) == 4:
            number = value(tokens[3], where)
            wires.append((line, number if head[0] == "c" else 0.0))
        else:
            raise MergeError(f"{where}: cannot parse: {line}")
    if not ended:
        raise MergeError(f"{path}: no complete .subckt ... .ends")
    return name, ports, devices, wires


# SCHEMATIC HIERARCHY

@dataclass
class Subcircuit:
    name: str
    ports: list
    where: str
    lines: list = field(default_factory=list)


def read_subcircuits(path):
    cells, current = {}, None
    for number, line in read_lines(path):
        where = f"{path}:{number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise MergeError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2 or "=" in line:
                raise MergeError(f"{where}: cannot parse: {line}")
            if tokens[1].lower() in cells:
                raise MergeError(f"{where}: .subckt {tokens[1]} is defined twice")
            repeated = sorted(port for port, count in collections.Counter(map(str.lower, tokens[2:])).items() if count > 1)
            if repeated:
                raise MergeError(f"{where}: .subckt {tokens[1]} repeats the port {' '.join(repeated)}")
            current = Subcircuit(tokens[1], tokens[2:], where)
        elif current is None:
            raise MergeError(f"{where}: line outside a .subckt: {line}")
        elif head == ".ends":
            cells[current.name.lower()] = current
            current = None
        elif head.startswith("x"):
            current.lines.append((where, line))
        else:
            raise MergeError(f"{where}: cannot parse: {line}")
    if current is not None:
        raise MergeError(f"{current.where}: .subckt {current.name} has no .ends")
    if not cells:
        raise MergeError(f"{path}: no complete .subckt ... .ends")
    return cells


def flatten(cells, cell, path, nets, origins, devices, stack=()):
    # Names follow signoff extract: the net n of X2 inside X1 becomes x1_x2_n, in lower case, and the
    # device XM1 there becomes X1_X2_XM1. Node 0 is global in SPICE and keeps its name.
    def net(node):
        if node == "0" or node.lower() in nets:
            return nets.get(node.lower(), node)
        flat = "_".join([*path, node]).lower() if path else node
        origin = (tuple(path), node.lower())
        if origins.setdefault(flat.lower(), origin) != origin:
            other = origins[flat.lower()]
            raise MergeError(f"the net {flat} comes from both {'/'.join([*other[0], other[1]])} "
                             f"and {'/'.join([*path, node])}")
        nets[node.lower()] = flat
        return flat

    for where, line in cell.lines:
        tokens = line.split()
        end = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        callee = cells.get(tokens[end - 1].lower()) if end > 1 else None
        if callee is None and end == len(tokens) > 2 and tokens[-1].lower() not in TRANSISTORS | PASSIVES:
            raise MergeError(f"{where}: {tokens[0]} calls {tokens[-1]}, which is neither a known device "
                             f"nor a .subckt of the schematic")
        if callee is None:
            device = parse_device(line, where)
            device.name = "_".join([*path, device.name])
            device.nodes = [net(node) for node in device.nodes]
            devices.append(device)
            continue

        name, nodes = tokens[0], tokens[1:end - 1]
        if end < len(tokens):
            raise MergeError(f"{where}: {name} gives parameters to .subckt {callee.name}, which is not supported")
        if len(nodes) != len(callee.ports):
            raise MergeError(f"{where}: {name} has {len(nodes)} nodes for the {len(callee.ports)} ports "
                             f"of .subckt {callee.name}")
        if callee.name.lower() in (*stack, cell.name.lower()):
            raise MergeError(f"{where}: {name} calls .subckt {callee.name} inside itself")
        inner = {port.lower(): net(node) for port, node in zip(callee.ports, nodes)}
        flatten(cells, callee, [*path, name], inner, origins, devices, (*stack, cell.name.lower()))


def read_schematic(path, top=None):
    cells = read_subcircuits(path)
    name = top.lower() if top else list(cells)[-1]
    if name not in cells:
        raise MergeError(f"{path} has no .subckt {top}")
    cell = cells[name]
    devices = []
    origins = {port.lower(): ((), port.lower()) for port in cell.ports}
    flatten(cells, cell, [], {port.lower(): port for port in cell.ports}, origins, devices)
    return cell.name, cell.ports, devices


# NETS WITHOUT NAMES
# signoff extract names a net after the schematic only where netgen matched it alone. Inside equal
# subcircuits (the DAC's 55 unit cells) netgen pairs nets of identical neighbourhoods by choice and
# Magic's names stay, such as net_26_95_154_96. Such a net is named here from its devices: each
# device gives its model, length, the net's terminal and the names of its other terminals, and a
# net takes the one unnamed schematic net with the same set. Where several fit, they are alike so
# far and the first is taken; a wrong choice leaves a finger that fits no instance, which fails.

def terminals(device):
    if device.model in TRANSISTORS:
        drain, gate, source, bulk = device.nodes
        return [(drain, "sd", (gate, bulk, source)), (source, "sd", (gate, bulk, drain)),
                (gate, "g", (bulk, drain, source)), (bulk, "b", (gate, drain, source))]
    return [(node, "p", tuple(device.nodes[:index] + device.nodes[index + 1:])) for index, node in enumerate(device.nodes)]


def signatures(devices, known):
    # One frozen set a net, from the names in known and "?" for a net not named yet.
    found = collections.defaultdict(set)
    for device in devices:
        length = round(device.number("l") / 1e-8) if device.model in TRANSISTORS else 0
        for net, role, others in terminals(device):
            names = [known.get(other, "?") if other != net else "self" for other in others]
            if role != "sd":
                names = [names[0], *sorted(names[1:])] if device.model in TRANSISTORS else sorted(names)
            found[net].add((device.model, length, role, *names))
    return {net: frozenset(items) for net, items in found.items()}


def name_nets(instances, drawn):
    schematic_nets = {node.lower(): node for device in instances for node in device.nodes}
    drawn_nets = {node for device in drawn for node in device.nodes}
    names = {net: schematic_nets[net.lower()] for net in drawn_nets if net.lower() in schematic_nets}
    unnamed = sorted(drawn_nets - set(names))
    free = set(schematic_nets.values()) - set(names.values())
    while unnamed:
        drawn_sets = signatures(drawn, names)
        schematic_sets = signatures(instances, {net: net for net in schematic_nets.values() if net not in free})
        fits = collections.defaultdict(list)
        for net in sorted(free):
            fits[schematic_sets[net]].append(net)
        missing = [net for net in unnamed if not fits.get(drawn_sets[net])]
        if missing:
            raise MergeError("\n".join(f"the drawn net {net} fits no net of the schematic "
                                        f"(its devices: {', '.join(sorted(map(str, drawn_sets[net])))})"
                                        for net in missing))
        waiting = collections.Counter(drawn_sets[net] for net in unnamed)
        sure = [net for net in unnamed if waiting[drawn_sets[net]] == 1 and len(fits[drawn_sets[net]]) == 1]
        for net in sure or [min(unnamed, key=lambda net: (len(fits[drawn_sets[net]]), net))]:
            names[net] = fits[drawn_sets[net]][0]
            free.discard(names[net])
            unnamed.remove(net)
    return names


def renamed(line, names, count):
    # The first count nodes after the element's name
    tokens = line.split()
    return " ".join([tokens[0], *(names.get(node, node) for node in tokens[1:count + 1]), *tokens[count + 1:]])


# FINGERS TO INSTANCES

def net_key(device):
    drain, gate, source, bulk = (node.lower() for node in device.nodes)
    return device.model, gate, bulk, tuple(sorted((drain, source)))


def choices(target, slack, widths, stock):
    # Finger counts a width, widest first, that make up the target within the slack
    if not widths:
        if abs(target) <= slack:
            yield ()
        return
    most = min(stock[0], int((target + slack) / widths[0]))
    for count in range(most, -1, -1):
        for rest in choices(target - count * widths[0], slack, widths[1:], stock[1:]):
            yield (count,) + rest


@functools.cache
def split(targets, widths, stock):
    if not targets:
        return () if not any(stock) else None
    for counts in choices(targets[0], TOLERANCE * targets[0], widths, stock):
        rest = split(targets[1:], widths, tuple(left - used for left, used in zip(stock, counts)))
        if rest is not None:
            return (counts,) + rest
    return None


def share_out(instances, fingers):
    # Every finger is used, so a group whose total is right but whose fingers cannot make up each
    # instance's width fails here.
    widths = tuple(sorted({finger.number("w") for finger in fingers}, reverse=True))
    pools = [[finger for finger in fingers if finger.number("w") == width] for width in widths]
    shares = split(tuple(instance.number("w") for instance in instances), widths, tuple(len(pool) for pool in pools))
    if shares is None:
        return False
    for instance, counts in zip(instances, shares):
        for pool, count in zip(pools, counts):
            instance.share += pool[:count]
            del pool[:count]
    return True


def assign(instances, fingers):
    groups = {}
    for instance in instances:
        groups.setdefault(net_key(instance) + (instance.number("l"),), []).append(instance)

    errors = []
    drawn = {key: [] for key in groups}
    for finger in fingers:
        length = finger.number("l")
        fits = [key for key in groups
                if key[:4] == net_key(finger) and abs(length - key[4]) <= TOLERANCE * key[4]]
        if not fits:
            errors.append(f"{finger.where}: {finger.name} ({finger.model} {' '.join(finger.nodes)} "
                          f"l={scaled(length, 'u')}) fits no instance")
            continue
        drawn[min(fits, key=lambda key: abs(length - key[4]))].append(finger)

    for key, members in groups.items():
        names = " ".join(instance.name for instance in members)
        if not drawn[key]:
            errors.append(f"no drawn finger for {names}")
            continue
        wanted = sum(instance.number("w") for instance in members)
        found = sum(finger.number("w") for finger in drawn[key])
        if abs(found - wanted) > TOLERANCE * wanted:
            errors.append(f"{names}: drawn w={scaled(found, 'u')} against w={scaled(wanted, 'u')} "
                          f"in the schematic, from {len(drawn[key])} fingers")
            continue
        if not share_out(members, drawn[key]):
            widths = " ".join(sorted({scaled(finger.number("w"), "u") for finger in drawn[key]}))
            errors.append(f"{names}: the {len(drawn[key])} drawn fingers (w={widths}) cannot be shared out "
                          f"as w={' '.join(instance.params['w'] for instance in members)}")
    if errors:
        raise MergeError("\n".join(errors))


# MERGED LINES

def merged_line(instance):
    # Magic gives each device its own part of every diffusion it touches (half of a drain shared by
    # two fingers), so the fingers' as, ad, ps and pd add up to whole-device values. The kit's
    # sg13_lv models take given values as totals over all ng fingers and do not scale them by ng.
    # A Magic device that spans several fingers already carries its whole run's junctions, and it
    # counts as its width over the schematic's finger width (w/ng) in fingers.
    drain, source = instance.nodes[0].lower(), instance.nodes[2].lower()
    finger_width = instance.number("w") / instance.number("ng", 1.0)
    totals = {"w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
    count = 0
    for finger in instance.share:
        swapped = finger.nodes[0].lower() != drain and drain != source
        for key in totals:
            side = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(key, key) if swapped else key
            totals[key] += finger.number(side)
        count += max(1, round(finger.number("w") / finger_width))

    lengths = {finger.number("l") for finger in instance.share}
    if len(lengths) > 1:
        raise MergeError(f"{instance.name}: fingers drawn at different lengths")
    params = [f"w={scaled(totals['w'], 'u')}", f"l={scaled(lengths.pop(), 'u')}", f"ng={count}"]
    params += [f"{key}={text}" for key, text in instance.params.items() if key not in SIZES]
    params += [f"{key}={scaled(totals[key], 'p' if key in ('as', 'ad') else 'u')}" for key in ("as", "ad", "ps", "pd")]
    if "pre_layout" in instance.share[0].params:
        params.append(f"pre_layout={instance.share[0].params['pre_layout']}")
    return " ".join([instance.name, *instance.nodes, instance.model, *params])


def passive_lines(schematic, drawn):
    def key(device):
        return device.model, tuple(sorted(node.lower() for node in device.nodes))

    names = {}
    for device in schematic:
        names.setdefault(key(device), []).append(device.name)
    counts = {}
    for device in drawn:
        counts[key(device)] = counts.get(key(device), 0) + 1

    lines = []
    for device in drawn:
        known = names.get(key(device), [])
        renamed = len(known) == 1 and counts[key(device)] == 1
        lines.append(f"{known[0]} {device.text.split(None, 1)[1]}" if renamed else device.text)
    return lines


def merge(schematic_path, extracted_path, top=None):
    name, ports, instances = read_schematic(schematic_path, top)
    drawn_name, drawn_ports, drawn, wires = read_extracted(extracted_path)
    if drawn_name.lower() != name.lower() or sorted(drawn_ports) != sorted(ports):
        raise MergeError(f"{extracted_path} holds .subckt {drawn_name} {' '.join(drawn_ports)}, "
                         f"not {name} {' '.join(ports)}")

    transistors = [device for device in instances if device.model in TRANSISTORS]
    # Dummies with every terminal on one net carry nothing, and LVS drops them too.
    fingers = [device for device in drawn if device.model in TRANSISTORS and len(set(device.nodes)) > 1]
    dummies = sum(device.model in TRANSISTORS for device in drawn) - len(fingers)
    passives = [device for device in drawn if device.model in PASSIVES]
    net_names = name_nets([device for device in instances if device.model in TRANSISTORS | PASSIVES], fingers + passives)
    for device in fingers + passives:
        device.text = renamed(device.text, net_names, len(device.nodes))
        device.nodes = [net_names.get(node, node) for node in device.nodes]
    wires = [(renamed(line, net_names, 2), capacitance) for line, capacitance in wires]
    assign(transistors, fingers)

    lines = [f"* Generated by layout/merge_fingers.py from {schematic_path} and {extracted_path}; do not edit.",
             f".subckt {name} {' '.join(ports)}"]
    lines += [merged_line(instance) for instance in transistors]
    lines += passive_lines([device for device in instances if device.model in PASSIVES], passives)
    lines += [line for line, _ in wires]
    lines.append(f".ends {name}")

    names = collections.Counter(line.split()[0].lower() for line in lines[2:-1])
    repeated = sorted(device for device, count in names.items() if count > 1)
    if repeated:
        raise MergeError(f"device names repeated in the output: {' '.join(repeated)}")
    wiring = sum(capacitance for _, capacitance in wires)
    unnamed = sum(name.lower() != net.lower() for net, name in net_names.items())
    summary = (f"{len(transistors)} transistors from {len(fingers)} drawn devices, {dummies} dummies dropped, "
               f"{unnamed} nets named from their devices, "
               f"{len(drawn) - len(fingers) - dummies} passives, {len(wires)} wiring elements, {wiring * 1e15:.3f} fF")
    return "\n".join(lines) + "\n", summary


def main():
    parser = argparse.ArgumentParser(description="Merge Magic's fingers into the schematic's transistors.")
    parser.add_argument("schematic", help="the cell's schematic, cells/CELL.sp")
    parser.add_argument("extracted", help="Magic's extraction of the same cell")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top", help="the cell to flatten and merge (default: the schematic's last .subckt)")
    args = parser.parse_args()
    try:
        text, summary = merge(args.schematic, args.extracted, args.top)
    except MergeError as error:
        sys.exit(f"merge_fingers: {error}\nmerge_fingers: nothing written")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"wrote {args.output}: {summary}")


if __name__ == "__main__":
    main()
