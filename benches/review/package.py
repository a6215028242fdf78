"""Trim codes and S11 with a package between the tester's port and the pad."""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.review.session_values import expect                             # noqa: E402
from benches.tester.session import SimulationFailed                          # noqa: E402
from benches.tester.trimmed import (GAIN_DROP_DB, TEST_TEMP, TEST_VDD,      # noqa: E402
                                    Tester, deck, open_session, run_bench, show)
from trim import procedure as trim                                           # noqa: E402

PORT = Path(ROOT, "benches/review/package_tester.sp")
FIRST_SPARE, LAST_SPARE = 1, trim.CODES - 2

# SEARCH BRACKETS AND STEPS
C_PIN_TOP_F = 100e-15
L_PACKAGE_TOP_H = 1e-9
HALVINGS = 4


def start_package(folder, name):
    """The trimmed bench's deck and session, with this folder's tester port in place of the plain one."""
    plain = f"{ROOT}/benches/parts/tester.sp"
    text = deck(folder).read_text()
    if plain not in text:
        raise SimulationFailed(f"the trimmed deck no longer includes {plain}")
    path = Path(folder, "package.sp")
    path.write_text(text.replace(plain, str(PORT)))
    session = open_session(folder, name)
    session.command(f"source {path}")
    return Tester(session)


def codes_spare(bias, match):
    return all(FIRST_SPARE <= code <= LAST_SPARE for code in (bias, match))


class Package:
    def __init__(self, tester):
        self.tester = tester

    def set(self, vdd, temp, bias, match, c_pin, l_package):
        session = self.tester.session
        session.command(f"alterparam c_pin={c_pin!r}")
        session.command(f"alterparam l_package={l_package!r}")
        self.tester.set(vdd, temp, bias, match)
        expect(session, "@cpin[capacitance]", max(c_pin, 1e-18))
        expect(session, "@lpackage[inductance]", max(l_package, 1e-15))

    def trim(self, c_pin, l_package):
        def measure_current(code):
            self.set(TEST_VDD, TEST_TEMP, code, trim.NOMINAL_CODE, c_pin, l_package)
            return self.tester.currents()[0]

        def measure_match(bias, match):
            self.set(TEST_VDD, TEST_TEMP, bias, match, c_pin, l_package)
            return self.tester.match_reading()

        return trim.trim_die(measure_current, measure_match, GAIN_DROP_DB)

    def spare(self, c_pin, l_package):
        """True when the die trims with both kept codes inside 1 to 14."""
        try:
            result = self.trim(c_pin, l_package)
        except trim.DieRefused as refusal:
            print(f"# c_pin {c_pin * 1e15:g} fF, l_package {l_package * 1e9:g} nH: refused: {refusal}", flush=True)
            return False
        print(f"# c_pin {c_pin * 1e15:g} fF, l_package {l_package * 1e9:g} nH: "
              f"bias code {result.bias_code}, match code {result.match_code}", flush=True)
        return codes_spare(result.bias_code, result.match_code)


def last_spare(spare, top, halvings):
    """Largest value from 0 to top at which spare holds, by halving; None when it fails at 0."""
    if not spare(0.0):
        return None
    if spare(top):
        return top
    good, bad = 0.0, top
    for _ in range(halvings):
        middle = (good + bad) / 2
        if spare(middle):
            good = middle
        else:
            bad = middle
    return good


def search(package):
    c_end = last_spare(lambda c: package.spare(c, 0.0), C_PIN_TOP_F, HALVINGS)
    l_end = last_spare(lambda l: package.spare(0.0, l), L_PACKAGE_TOP_H, HALVINGS)
    for name, end, scale, top in (("c_pin_end_ff", c_end, 1e15, C_PIN_TOP_F),
                                  ("l_package_end_nh", l_end, 1e9, L_PACKAGE_TOP_H)):
        if end is None:
            print(f"# {name}: no spare code even without a package", flush=True)
            show(name, -1)
        else:
            if end == top:
                print(f"# {name}: spare codes up to the search's top", flush=True)
            show(name, end * scale)


def ends(package, vdd, temp, c_pin, l_package):
    show("c_pin_ff", c_pin * 1e15)
    show("l_package_nh", l_package * 1e9)
    try:
        result = package.trim(c_pin, l_package)
    except trim.DieRefused as refusal:
        print(f"refused: {refusal}", flush=True)
        show("spare", 0)
        return
    for flag in result.flags:
        print(f"flag: {flag}", flush=True)
    show("bias_code", result.bias_code)
    show("match_code", result.match_code)
    show("spare", int(codes_spare(result.bias_code, result.match_code)))
    package.set(vdd, temp, result.bias_code, result.match_code, c_pin, l_package)
    gain, s11, nf = package.tester.receive()
    show("s11_db", s11)
    show("gain_db", gain)
    show("nf_db", nf)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--search", action="store_true", help="halve towards each end at this corner")
    arguments = parser.parse_args()
    folder = os.environ["SIGNOFF_DIR"]
    package = Package(start_package(folder, "package"))
    if arguments.search:
        search(package)
    else:
        missing = [name for name in ("SIGNOFF_C_PIN", "SIGNOFF_L_PACKAGE") if name not in os.environ]
        if missing:
            raise SimulationFailed(f"no package given: set c_pin and l_package with --at ({', '.join(missing)})")
        ends(package, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
             float(os.environ["SIGNOFF_C_PIN"]), float(os.environ["SIGNOFF_L_PACKAGE"]))
    return 0


if __name__ == "__main__":
    run_bench(main)
