"""Production trim of one die, then every binding figure at the corner's own supply and temperature."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.tester import figures                                         # noqa: E402
from benches.tester.session import Session, SimulationFailed               # noqa: E402
from trim import procedure as trim                                         # noqa: E402

TEST_VDD = 1.20
TEST_TEMP = 27
EXTREMES = [(1.08, -20), (1.08, 85), (1.32, -20), (1.32, 85)]
BAND = (2.40e9, 2.48e9)
CENTRE = 2.44e9

# Drop of pad gain from the tester's 1.20 V and 27 C to the worst of 1.08 and 1.32 V and -20 and 85 C
# with the codes kept (trim_pad_gain_db less gain_db). The largest over the corners and the 16 mismatch
# samples at tt is 1.59 dB, at ss_hot. The allowance keeps 0.4 dB above it for what the corners miss.
GAIN_DROP_DB = 2.0

# DETUNING FIXTURES: name, element of the tester port, value while reading, value otherwise
FIXTURES = (("inductive", "lfixture", trim.FIXTURE_INDUCTANCE_H, 1e-15),
            ("capacitive", "ctest", 1 / (1 / trim.TESTER_BLOCK_F + 1 / trim.FIXTURE_CAPACITANCE_F),
             trim.TESTER_BLOCK_F))

# FIGURE, SENSE OVER CONDITIONS
SENSES = {"gain_db": "min", "nf_db": "max", "s11_db": "max", "i_lna_ma": "far",
          "tx_isolation_db": "min", "tx_loss_db": "max", "power_mw": "max"}


def macro():
    """The receive arm and the macro from cells/wheat.sp, without its includes, since signoff's netlist
    brings the leaf cells and its header the coil model."""
    lines = Path(ROOT, "cells/wheat.sp").read_text().splitlines()
    return "\n".join(line for line in lines if not line.strip().lower().startswith(".include"))


def deck(folder):
    text = "\n".join([
        "* WHEAT trimmed bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        macro(),
        f".include {ROOT}/benches/parts/tester.sp",
        ".end", ""])
    path = Path(folder, "trimmed.sp")
    path.write_text(text)
    return path


class Tester:
    def __init__(self, session):
        self.session = session
        self.temp = None

    def set(self, vdd, temp, bias, match, transmit=0, enable=1, low_gain=0):
        for name, value in (("vdd", vdd), ("bias_code", bias), ("match_code", match), ("transmit", transmit),
                            ("enable", enable), ("low_gain", low_gain)):
            self.session.command(f"alterparam {name}={value}")
        self.session.command("reset")

        # reset restores the deck's .temp
        self.session.command(f"option temp={temp}")
        self.temp = temp

    def analyse(self, text):
        self.session.command("destroy all")
        lines = self.session.command(text)
        temps = [float(m.group(1)) for m in map(re.compile(r"analysis at TEMP = (\S+)").search, lines) if m]
        if not temps or any(abs(t - self.temp) > 1e-6 for t in temps):
            raise SimulationFailed(f"'{text}' ran at {temps}, not at {self.temp} C")

    # MEASUREMENTS

    def currents(self):
        # From a transient, since a failed operating point would pass silently as a transient one
        self.analyse("tran 2n 100n")
        time = self.session.vector("time")
        i_lna = trim.supply_current_ma(time, self.session.vector("vlna#branch"), 50e-9, 100e-9)
        i_vdd = trim.supply_current_ma(time, self.session.vector("vdd#branch"), 50e-9, 100e-9)
        return i_lna, i_vdd

    def match_reading(self):
        self.analyse("ac lin 3 2.40g 2.48g")
        freq = self.session.vector("frequency").real
        emf_gain = self.session.vector("out")
        gamma = figures.reflection(self.session.vector("ant"))
        reading = {"gain_240_db": trim.gain_db_at(freq, emf_gain, 2.40e9),
                   "gain_244_db": trim.gain_db_at(freq, emf_gain, 2.44e9),
                   "gain_248_db": trim.gain_db_at(freq, emf_gain, 2.48e9),
                   "reflection_244": complex(gamma[1])}

        # detuning fixtures, each put back before the next
        for fixture, element, value, short in FIXTURES:
            self.session.command(f"alter {element} = {value!r}")
            self.analyse("ac lin 3 2.40g 2.48g")
            freq = self.session.vector("frequency").real
            emf_gain = self.session.vector("out")
            for f, label in ((2.40e9, "240"), (2.48e9, "248")):
                reading[f"{fixture}_{label}_db"] = trim.gain_db_at(freq, emf_gain, f)
            self.session.command(f"alter {element} = {short!r}")
        return reading

    def receive(self):
        self.analyse("ac lin 81 2.40g 2.48g")
        freq = self.session.vector("frequency").real
        out, rf, ant = (self.session.vector(name) for name in ("out", "rf", "ant"))
        gain = trim.gain_db_at(freq, out / rf, CENTRE)
        s11 = figures.worst_s11_db(freq, figures.reflection(ant), *BAND)
        self.analyse("noise v(out) vtest lin 3 2.43g 2.45g")
        self.session.command("setplot noise1")
        nf = figures.noise_figure_db(self.session.vector("inoise_spectrum"))[1]
        return gain, s11, nf

    def transmit(self):
        self.analyse("ac lin 81 2.40g 2.48g")
        freq = self.session.vector("frequency").real
        rf, gate, ant = (self.session.vector(name) for name in ("rf", "xdut.g", "ant"))
        return (figures.tx_isolation_db(freq, rf, gate, *BAND), figures.tx_loss_db(freq, ant, *BAND))

    def production_trim(self):
        """The trim as trim/ runs it on the tester, at 1.20 V and 27 C. A refused die is printed and gives None."""
        def measure_current(code):
            self.set(TEST_VDD, TEST_TEMP, code, trim.NOMINAL_CODE)
            return self.currents()[0]

        def measure_match(bias, match):
            self.set(TEST_VDD, TEST_TEMP, bias, match)
            return self.match_reading()

        try:
            result = trim.trim_die(measure_current, measure_match, GAIN_DROP_DB)
        except trim.DieRefused as refusal:
            print(f"refused: {refusal}", flush=True)
            return None
        for flag in result.flags:
            print(f"flag: {flag}", flush=True)
        show("bias_code", result.bias_code)
        show("match_code", result.match_code)
        return result

    def figures_at(self, vdd, temp, bias, match):
        self.set(vdd, temp, bias, match)
        i_lna, i_vdd = self.currents()
        gain, s11, nf = self.receive()

        # transmit works whatever en is, so both states count
        isolations, losses = [], []
        for enable in (1, 0):
            self.set(vdd, temp, bias, match, transmit=1, enable=enable)
            isolation, loss = self.transmit()
            isolations.append(isolation)
            losses.append(loss)
        isolation, loss = min(isolations), max(losses)
        return {"gain_db": gain, "nf_db": nf, "s11_db": s11, "i_lna_ma": i_lna,
                "tx_isolation_db": isolation, "tx_loss_db": loss, "power_mw": vdd * (i_lna + i_vdd)}


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def open_session(folder, name):
    session = Session(Path(folder, f"{name}.log"))

    # The library does not read signoff's start-up file by itself.
    for line in Path(os.environ["SPICE_USERINIT_DIR"], ".spiceinit").read_text().splitlines():
        if line.strip() and not line.startswith("*"):
            session.command(line)
    return session


def start(folder, name):
    session = open_session(folder, name)
    session.command(f"source {deck(folder)}")
    return Tester(session)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    tester = start(folder, "trimmed")

    # PRODUCTION TRIM AT THE TESTER'S CONDITIONS
    result = tester.production_trim()
    if result is None:
        return 0
    show("trim_current_ma", result.current_ma)
    show("trim_pad_gain_db", result.pad_gain_db)

    # KEPT CODES AT THE CORNER, AND AT THE EXTREMES FOR A MISMATCH SAMPLE
    conditions = [(vdd, temp)] + (EXTREMES if sample else [])
    results = []
    for cond_vdd, cond_temp in conditions:
        values = tester.figures_at(cond_vdd, cond_temp, result.bias_code, result.match_code)
        results.append(values)
        label = f"{cond_vdd:g} V, {cond_temp:g} C"
        print(f"# at {label}: " + ", ".join(f"{k} {v:.4g}" for k, v in values.items()), flush=True)
    for name, sense in SENSES.items():
        show(name, figures.worst([r[name] for r in results], sense, trim.TARGET_CURRENT_MA))
    show("gain_drop_db", result.pad_gain_db - min(r["gain_db"] for r in results))

    # UNTRIMMED, NOMINAL CODES AT THE CORNER
    tester.set(vdd, temp, trim.NOMINAL_CODE, trim.NOMINAL_CODE)
    show("i_lna_untrimmed_ma", tester.currents()[0])
    show("s11_untrimmed_db", tester.receive()[1])
    return 0


def run_bench(body):
    """Exit non-zero on any failed simulation or unread figure."""
    try:
        sys.exit(body())
    except (SimulationFailed, trim.TrimError, figures.FigureError) as error:
        print(f"simulation failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    run_bench(main)
