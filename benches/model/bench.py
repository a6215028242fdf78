import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.model import extract                                          # noqa: E402
from benches.tester import figures                                         # noqa: E402
from benches.tester.session import SimulationFailed                        # noqa: E402
from benches.tester.trimmed import Tester, deck, open_session, run_bench   # noqa: E402
from trim import procedure as trim                                         # noqa: E402

SWEEP = "ac lin 9 2.36g 2.52g"
MODEL_SOURCES = [ROOT / "model/wheat.sv", ROOT / "model/wheat_tb.sv"]


class Blocks:
    def __init__(self, session, folder):
        self.session = session
        self.folder = Path(folder)

    def load(self, name, parts):
        text = [f"* WHEAT model bench, {name}",
                f".include {os.environ['SIGNOFF_HEADER']}",
                f".include {os.environ['SIGNOFF_NETLIST']}"]
        text += [f".include {ROOT}/benches/parts/{part}.sp" for part in parts]
        text += [Path(ROOT, "benches/model", f"{name}.sp").read_text(), ".end", ""]
        path = Path(self.folder, f"{name}.sp")
        path.write_text("\n".join(text))
        self.session.command(f"source {path}")

    def set(self, **values):
        for name, value in values.items():
            self.session.command(f"alterparam {name}={value}")
        self.session.command("reset")

    def run(self, analysis):
        self.session.command("destroy all")
        lines = self.session.command(analysis)
        if not any("analysis at TEMP" in line for line in lines):
            raise SimulationFailed(f"'{analysis}' printed no analysis line")

    def vector(self, name):
        return self.session.vector(name)

    def close(self):
        self.session.command("remcirc")


def match_gains(model, bias):
    """The trim's six match readings at every match code, the fixtures' from the model's plain port."""
    readings = [[model[(bias, code, round(f))]["emf_gain_db"] for code in range(trim.CODES)] for f in (2.40e9, 2.48e9)]
    for fixture in ("inductive", "capacitive"):
        for f in (2.40e9, 2.48e9):
            points = [model[(bias, code, round(f))] for code in range(trim.CODES)]
            readings.append([trim.fixture_gain_db(p["emf_gain_db"], p["reflection"], f, fixture) for p in points])
    return readings


# BLOCK SIMULATIONS

def lna_blocks(blocks, device_names):
    blocks.load("lna_block", ["mixer_load", "code_pins"])
    per_code, dac, lna, v_gate = {}, {}, {}, {}
    for code in range(trim.CODES):
        blocks.set(bias_code=code)
        blocks.run("op")
        dac[code] = float(blocks.vector("vdac_a#branch")[0])
        lna[code] = float(-blocks.vector("vlna_a#branch")[0])
        v_gate[code] = float(blocks.vector("g_a")[0])
        gm = sum(float(blocks.vector(f"@n.xa.{name}.nsg13_lv_nmos[gm]")[0]) for name in device_names)

        blocks.run(SWEEP)
        freq = blocks.vector("frequency").real
        arm = extract.receive_arm(freq, -blocks.vector("va#branch"), blocks.vector("g_a"), blocks.vector("rf_b"))
        device = extract.input_device(freq, arm["y_gate"], blocks.vector("xa.source") / blocks.vector("g_a"), gm)
        load = extract.tank(freq, -blocks.vector("vlna_c#branch"), blocks.vector("xc.drain"))
        stage = extract.cascode(freq, blocks.vector("xa.drain"), device["vgs_ratio"], blocks.vector("g_a"), gm,
                                load["y_load"])
        output = extract.output_load(freq, blocks.vector("out_a"), blocks.vector("xa.drain"))
        per_code[code] = {**arm, **device, **load, **stage, **output}
    blocks.close()
    return per_code, dac, lna, v_gate


def pad_block(blocks):
    blocks.load("pad", ["clamp", "pa_port", "code_pins"])
    readings = {}
    for code in [0, 1, 2, 4, 8]:
        blocks.set(match_code=code)
        blocks.run(SWEEP)
        freq = blocks.vector("frequency").real
        readings[code] = -blocks.vector("vpad#branch")
    blocks.close()
    return extract.bank_bits(freq, readings)


def trigger_block(blocks, v_gate):
    blocks.load("trigger", ["txen_driver"])
    blocks.set(v_gate=v_gate)
    blocks.run(SWEEP)
    g, c = extract.shunt(blocks.vector("frequency").real, -blocks.vector("vgate#branch"), "trigger admittance")
    blocks.close()
    return {"g_trigger": g, "c_trigger": c}


# MODEL IN ICARUS

def run_model(folder, text):
    Path(folder, "wheat_parameters.txt").write_text(text)
    binary = Path(folder, "wheat.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in MODEL_SOURCES],
                   check=True, cwd=folder)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, cwd=folder, capture_output=True, text=True)
    Path(folder, "model.log").write_text(result.stdout + result.stderr)
    if "FATAL" in result.stdout + result.stderr:
        raise extract.ExtractionError("the model stopped on its parameter file")
    return extract.read_model(result.stdout)


# TRANSISTORS

def transistor_point(tester, vdd, temp, bias, match):
    tester.set(vdd, temp, bias, match)
    i_lna = tester.currents()[0]
    tester.analyse("ac lin 3 2.40g 2.48g")
    out, rf, ant = (tester.session.vector(name) for name in ("out", "rf", "ant"))
    return {"pad_gain_db": float(20 * np.log10(abs(out[1] / rf[1]))),
            "emf_gain_db": float(20 * np.log10(abs(out[1]))),
            "reflection": complex(figures.reflection(ant)[1]), "i_lna_ma": i_lna}


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    session = open_session(folder, "model.spice")
    blocks = Blocks(session, folder)

    # PARAMETERS FROM THE BLOCKS
    names = extract.input_device_names(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    per_code, dac, lna, v_gate = lna_blocks(blocks, names)
    scalars = {name: per_code[trim.NOMINAL_CODE][name]
               for name in ("r_gate_coil", "l_gate_coil", "g_pad_lna", "c_pad_lna")}
    scalars.update(pad_block(blocks))
    scalars.update(trigger_block(blocks, v_gate[trim.NOMINAL_CODE]))
    scalars.update(extract.dac_steps(dac))
    scalars.update(extract.mirror([dac[c] for c in range(trim.CODES)], [lna[c] for c in range(trim.CODES)]))

    # MODEL, AND ITS TRIM
    model = run_model(folder, extract.parameter_text(scalars, per_code))
    centre = round(extract.CENTRE_HZ)
    bias = trim.pick_bias_code([1e3 * model[(c, trim.NOMINAL_CODE, centre)]["i_lna_a"] for c in range(trim.CODES)])
    match = trim.pick_match_code(*match_gains(model, bias))
    show("model_bias_code", bias)
    show("model_match_code", match)

    # TRANSISTORS AT THE SAME CODES
    session.command(f"source {deck(folder)}")
    tester = Tester(session)
    rows = []
    for sweep in ("bias", "match"):
        for code in range(trim.CODES):
            point = (code, match) if sweep == "bias" else (bias, code)
            transistor = transistor_point(tester, vdd, temp, *point)
            rows.append((sweep, code, model[(*point, centre)], transistor))

    # AGREEMENT AT 2.44 GHZ
    pad_error, pad_at = extract.largest_error([r[2]["pad_gain_db"] for r in rows], [r[3]["pad_gain_db"] for r in rows])
    emf_error, emf_at = extract.largest_error([r[2]["emf_gain_db"] for r in rows], [r[3]["emf_gain_db"] for r in rows])
    s11_error, _ = extract.largest_error([20 * np.log10(abs(r[2]["reflection"])) for r in rows],
                                         [20 * np.log10(abs(r[3]["reflection"])) for r in rows])
    current_error, _ = extract.largest_error([1e3 * r[2]["i_lna_a"] for r in rows], [r[3]["i_lna_ma"] for r in rows])
    for name, at in (("pad", pad_at), ("emf", emf_at)):
        print(f"# largest {name} gain error at {rows[at][0]} code {rows[at][1]}", flush=True)
    show("pad_gain_error_db", pad_error)
    show("emf_gain_error_db", emf_error)
    show("gain_error_db", max(pad_error, emf_error))
    show("s11_error_db", s11_error)
    show("current_error_ma", current_error)
    show("model_gain_db", model[(bias, match, centre)]["pad_gain_db"])
    show("model_c_gs_ff", 1e15 * per_code[bias]["c_gs"])
    show("model_gm_ms", 1e3 * per_code[bias]["gm"])
    show("model_bank_lsb_ff", 1e15 * scalars["c_bit"][0])

    with open(Path(folder, "model_vs_transistors.csv"), "w", newline="") as file:
        file.write(f"# generated by the model bench (benches/model/bench.py), corner {os.environ['SIGNOFF_CORNER']}, "
                   f"{vdd:g} V, {temp:g} C, kept codes bias {bias} and match {match}\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["sweep", "code", "model_pad_gain_db", "transistor_pad_gain_db", "model_emf_gain_db",
                         "transistor_emf_gain_db", "model_i_lna_ma", "transistor_i_lna_ma"])
        for sweep, code, m, t in rows:
            writer.writerow([sweep, code, f"{m['pad_gain_db']:.4f}", f"{t['pad_gain_db']:.4f}",
                             f"{m['emf_gain_db']:.4f}", f"{t['emf_gain_db']:.4f}",
                             f"{1e3 * m['i_lna_a']:.4f}", f"{t['i_lna_ma']:.4f}"])
    return 0


def checked():
    try:
        return main()
    except (extract.ExtractionError, subprocess.CalledProcessError) as error:
        raise SimulationFailed(str(error)) from error


if __name__ == "__main__":
    run_bench(checked)
