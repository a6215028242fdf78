import re

from benches.tester.session import SimulationFailed

PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)


def printed_value(lines, name):
    """The value that ngspice's print gave for name, from the lines it wrote."""
    for line in lines:
        match = PRINTED.match(line)
        if match and match.group(1).lower() == name.lower():
            return float(match.group(2))
    raise SimulationFailed(f"ngspice printed no value for {name}")


def read_back(session, name):
    return printed_value(session.command(f"print {name}"), name)


def expect(session, name, value, tolerance=1e-9):
    """Reads an element's parameter back, and fails unless it holds value."""
    found = read_back(session, name)
    if abs(found - value) > tolerance * abs(value) + 1e-300:
        raise SimulationFailed(f"{name} reads {found:g}, not {value:g}")
    return found


def set_and_check(session, command, name, value):
    session.command(command)
    return expect(session, name, value)
