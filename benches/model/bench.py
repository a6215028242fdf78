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
from benches.tester.trimmed import Tester, deck, macro, open_session, run_bench   # noqa: E402
from trim import procedure as trim                                         # noqa: E402

SWEEP = "ac lin 9 2.36g 2.52g"

# Power-down transient. The first microsecond, five time constants of RB and the 20 pF on the pin,
# lets the gate and the pin discharge in case the operating point was not found.
POWER_DOWN_TRAN = "tran 20n 2u"
WINDOW = (1e-6, 2e-6)
MODEL_SOURCES = [ROOT / "model/wheat.sv", ROOT / "model/wheat_tb.sv"]


class Blocks:
    def __init__(self, session, folder):
        self.session = session
        self.folder = Path(folder)

    def load(self, name, parts):
        text = [f"* WHEAT model bench, {name}",
                f".include {os.environ['SIGNOFF_HEADER']}",
                f".include {os.environ['SIGNOFF_NETLIST']}"]
        text.append(macro())
        text += [f".include {ROOT}/benches/parts/{part}.sp" for part in parts]
        text += [Path(ROOT, "benches/model", f"{name}.sp").read_text(), ".end", ""]
        path = Path(self.folder, f"{name}.sp")
        path.write_text("\n".join(text))
        self.session.command(f"source {path}")

    def set(self, **values):
        for name, value in values.items():
            self.session.command(f"alterparam {name}={value}")
        self.session.command("reset")

    def run(self, analysis, source_stepping=False):
        # destroy all, so that a deck with keepopinfo always leaves its operating point in op1. reset
        # restores the deck's options, so source stepping is asked for again before each analysis.
        self.session.command("destroy all")
        if source_stepping:
            self.session.command("option gminsteps=0")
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

# Direct Newton fails on the blocks' operating points, and ngspice's dynamic gmin stepping once returned
# one, at bias code 11 at tt, with g 60 mV below vb, as if gmin were still on, and M1's gm at half. No
# current flows through RB at DC, so g must sit at vb. Where a copy's g is farther from its vb than
# BIAS_TOLERANCE_V, the point is solved again by source stepping, which met that case but did not
# converge in 10 minutes at ss_cold on the first code, so it is not the default.
BIAS_TOLERANCE_V = 1e-3
COPIES = ("a", "b", "c")


def bias_error(blocks):
    return max(abs(float(blocks.vector(f"op1.g_{copy}")[0]) - float(blocks.vector(f"op1.x{copy}.xlna.vb")[0]))
               for copy in COPIES)


def receive_run(blocks, code):
    blocks.run(SWEEP)
    if bias_error(blocks) <= BIAS_TOLERANCE_V:
        return
    print(f"# bias code {code}: g {1e3 * bias_error(blocks):.1f} mV from vb after gmin stepping, "
          f"solved again by source stepping", flush=True)
    blocks.run(SWEEP, source_stepping=True)
    if bias_error(blocks) > BIAS_TOLERANCE_V:
        raise extract.ExtractionError(f"bias code {code}: g is {1e3 * bias_error(blocks):.1f} mV from vb "
                                      f"after source stepping too")

def lna_mode(blocks, device_names, low_gain, loads=None):
    """Every parameter of the LNA at each bias code in one gain mode. In low gain the cascode fit takes
    the high-gain drain loads, so that alpha and tau carry what the gain step changes."""
    per_code, dac, lna = {}, {}, {}
    for code in range(trim.CODES):
        blocks.set(bias_code=code, enable=1, low_gain=low_gain)
        receive_run(blocks, code)
        dac[code] = float(blocks.vector("op1.vdac_a#branch")[0])
        lna[code] = float(-blocks.vector("op1.vlna_a#branch")[0])
        v_gate = float(blocks.vector("op1.g_a")[0])
        gm = sum(float(blocks.vector(f"@n.xa.xlna.{name}.nsg13_lv_nmos[gm]")[0]) for name in device_names)
        freq = blocks.vector("frequency").real
        arm = extract.receive_arm(freq, -blocks.vector("va#branch"), blocks.vector("g_a"), blocks.vector("rf_b"))
        device = extract.input_device(freq, arm["y_gate"], blocks.vector("xa.source") / blocks.vector("g_a"), gm)
        load = extract.tank(freq, -blocks.vector("vc#branch"), blocks.vector("out_c"), blocks.vector("xc.drain"),
                            blocks.vector("xa.drain"), blocks.vector("out_a"))
        y_load = load["y_load"] if loads is None else loads[code]["y_load"]
        stage = extract.cascode(freq, blocks.vector("xa.drain"), device["vgs_ratio"], blocks.vector("g_a"), gm, y_load)
        output = extract.output_load(freq, blocks.vector("out_a"), blocks.vector("xa.drain"))
        per_code[code] = {**arm, **device, **load, **stage, **output, "v_gate": v_gate}
    return per_code, dac, lna


def lna_off(blocks):
    """Gate node and feedthrough of the LNA with en low, and the gate's rest voltage."""
    blocks.set(bias_code=trim.NOMINAL_CODE, enable=0, low_gain=0)
    blocks.run(SWEEP)
    v_gate = float(blocks.vector("op1.g_a")[0])
    freq = blocks.vector("frequency").real
    arm = extract.receive_arm(freq, -blocks.vector("va#branch"), blocks.vector("g_a"), blocks.vector("rf_b"))
    g, c = extract.shunt(freq, arm["y_gate"], "gate admittance in power-down")
    feed = extract.feedthrough(freq, blocks.vector("out_b"), blocks.vector("g_b"))
    return {"g_gate_off": g, "c_gate_off": c, "feed_off": feed}, v_gate


def lna_blocks(blocks, device_names):
    blocks.load("lna_block", ["mixer_load", "code_pins"])
    high, dac, lna = lna_mode(blocks, device_names, 0)
    low, dac_low, lna_low = lna_mode(blocks, device_names, 1, loads=high)
    off, v_gate_off = lna_off(blocks)
    blocks.close()

    for code in range(trim.CODES):
        high[code].update({f"{name}_low": low[code][name] for name in extract.LOW_GAIN})
    scalars = {name: high[trim.NOMINAL_CODE][name] for name in ("r_gate_coil", "l_gate_coil", "g_pad_lna", "c_pad_lna")}
    scalars.update(extract.dac_steps(dac))
    scalars.update(extract.mirror([dac[c] for c in range(trim.CODES)], [lna[c] for c in range(trim.CODES)]))
    scalars.update({f"{name}_low": value for name, value in
                    extract.mirror([dac_low[c] for c in range(trim.CODES)],
                                   [lna_low[c] for c in range(trim.CODES)]).items()})
    scalars.update(off)
    v_gate = float(high[trim.NOMINAL_CODE]["v_gate"])
    return high, scalars, v_gate, v_gate_off


def pad_block(blocks, hold):
    blocks.load("pad", ["clamp", "pa_port", "code_pins"])
    readings = {}
    for code in [0, 1, 2, 4, 8]:
        blocks.set(match_code=code, hold=hold)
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
    return g, c


def power_down_block(blocks):
    """Currents of the blocks with en low, averaged over the second half of a transient."""
    blocks.load("power_down", ["reference", "mixer_load", "code_pins", "txen_driver"])
    blocks.set(bias_code=trim.NOMINAL_CODE, match_code=trim.NOMINAL_CODE)
    blocks.run(POWER_DOWN_TRAN)
    time = blocks.vector("time").real
    lna, dac, switch, control = (1e-3 * trim.supply_current_ma(time, blocks.vector(f"{name}#branch").real, *WINDOW)
                                 for name in ("vlna", "vdac", "vswitch", "vcontrol"))
    iref = -1e-3 * trim.supply_current_ma(time, blocks.vector("viref#branch").real, *WINDOW)
    blocks.close()
    return {"i_lna_off": lna, "i_power_down": lna + dac + switch + control + iref}


def block_parameters(blocks, device_names):
    per_code, scalars, v_gate, v_gate_off = lna_blocks(blocks, device_names)
    scalars.update(pad_block(blocks, hold=1))
    scalars.update({f"{name}_off": value for name, value in pad_block(blocks, hold=0).items()})
    scalars["g_trigger"], scalars["c_trigger"] = trigger_block(blocks, v_gate)
    scalars["g_trigger_off"], scalars["c_trigger_off"] = trigger_block(blocks, v_gate_off)
    scalars.update(power_down_block(blocks))
    return per_code, scalars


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

def transistor_point(tester, vdd, temp, bias, match, low_gain, current=True):
    tester.set(vdd, temp, bias, match, low_gain=low_gain)
    i_lna = tester.currents()[0] if current else None
    tester.analyse("ac lin 3 2.40g 2.48g")
    out, rf, ant = (tester.session.vector(name) for name in ("out", "rf", "ant"))
    return {"pad_gain_db": float(20 * np.log10(abs(out[1] / rf[1]))),
            "emf_gain_db": float(20 * np.log10(abs(out[1]))),
            "reflection": complex(figures.reflection(ant)[1]), "i_lna_ma": i_lna}


def transistor_power_down(blocks, bias, match):
    """The whole macro with en low: currents in uA from vdd_lna alone and from vdd_lna, vdd and iref
    together, then the pad gain and the reflection at the 50 Ohm port at 2.44 GHz."""
    blocks.load("macro_power_down", ["clamp", "pa_port", "mixer_load", "txen_driver", "code_pins", "reference"])
    blocks.set(bias_code=bias, match_code=match)
    blocks.run(POWER_DOWN_TRAN)
    time = blocks.vector("time").real
    lna, vdd = (1e3 * trim.supply_current_ma(time, blocks.vector(f"{name}#branch").real, *WINDOW)
                for name in ("vlna", "vdd"))
    iref = -1e3 * trim.supply_current_ma(time, blocks.vector("viref#branch").real, *WINDOW)

    blocks.run("ac lin 3 2.40g 2.48g")
    out, rf, ant = (blocks.vector(name) for name in ("out", "rf", "ant"))
    blocks.close()
    return {"lna_ua": lna, "total_ua": lna + vdd + iref, "pad_gain_db": float(20 * np.log10(abs(out[1] / rf[1]))),
            "reflection": complex(figures.reflection(ant)[1])}


def agreement(rows):
    """Largest pad and EMF gain errors at 2.44 GHz, each with the row where it lies."""
    pad = extract.largest_error([r[3]["pad_gain_db"] for r in rows], [r[4]["pad_gain_db"] for r in rows])
    emf = extract.largest_error([r[3]["emf_gain_db"] for r in rows], [r[4]["emf_gain_db"] for r in rows])
    s11 = extract.largest_error([20 * np.log10(abs(r[3]["reflection"])) for r in rows],
                                [20 * np.log10(abs(r[4]["reflection"])) for r in rows])
    return pad, emf, s11


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def write_rows(path, rows, header):
    with open(path, "w", newline="") as file:
        file.write(header)
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["sweep", "code", "model_pad_gain_db", "transistor_pad_gain_db", "model_emf_gain_db",
                         "transistor_emf_gain_db", "model_i_lna_ma", "transistor_i_lna_ma"])
        for _, sweep, code, m, t in rows:
            current = "" if t["i_lna_ma"] is None else f"{t['i_lna_ma']:.4f}"
            writer.writerow([sweep, code, f"{m['pad_gain_db']:.4f}", f"{t['pad_gain_db']:.4f}",
                             f"{m['emf_gain_db']:.4f}", f"{t['emf_gain_db']:.4f}",
                             f"{1e3 * m['i_lna_a']:.4f}", current])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    session = open_session(folder, "model.spice")
    blocks = Blocks(session, folder)

    # PARAMETERS FROM THE BLOCKS
    names = extract.input_device_names(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    per_code, scalars = block_parameters(blocks, names)

    # MODEL, AND ITS TRIM IN HIGH GAIN
    modes = run_model(folder, extract.parameter_text(scalars, per_code))
    model, centre = modes[(1, 0)], round(extract.CENTRE_HZ)
    bias = trim.pick_bias_code([1e3 * model[(c, trim.NOMINAL_CODE, centre)]["i_lna_a"] for c in range(trim.CODES)])
    match = trim.pick_match_code(*match_gains(model, bias))
    show("model_bias_code", bias)
    show("model_match_code", match)

    # TRANSISTORS AT THE SAME CODES, BOTH GAINS
    # The current is read on the bias sweeps only, since the bank is on the pad and leaves it alone.
    session.command(f"source {deck(folder)}")
    tester = Tester(session)
    rows = []
    for low_gain in (0, 1):
        for sweep in ("bias", "match"):
            for code in range(trim.CODES):
                point = (code, match) if sweep == "bias" else (bias, code)
                transistor = transistor_point(tester, vdd, temp, *point, low_gain, current=sweep == "bias")
                rows.append((low_gain, sweep, code, modes[(1, low_gain)][(*point, centre)], transistor))
    session.command("remcirc")
    power_down = transistor_power_down(blocks, bias, match)

    # AGREEMENT AT 2.44 GHZ
    errors = {}
    for low_gain, label in ((0, "high"), (1, "low")):
        chosen = [r for r in rows if r[0] == low_gain]
        (pad, pad_at), (emf, emf_at), (s11, _) = agreement(chosen)
        for name, at in (("pad", pad_at), ("emf", emf_at)):
            print(f"# largest {label}-gain {name} gain error at {chosen[at][1]} code {chosen[at][2]}", flush=True)
        errors[label] = max(pad, emf)
        show(f"{label}_gain_pad_error_db", pad)
        show(f"{label}_gain_emf_error_db", emf)
        show(f"{label}_gain_error_db", errors[label])
        show(f"{label}_gain_s11_error_db", s11)
    show("gain_error_db", max(errors.values()))
    with_current = [r for r in rows if r[4]["i_lna_ma"] is not None]
    show("current_error_ma", extract.largest_error([1e3 * r[3]["i_lna_a"] for r in with_current],
                                                   [r[4]["i_lna_ma"] for r in with_current])[0])

    high, low, off = (modes[mode][(bias, match, centre)] for mode in ((1, 0), (1, 1), (0, 0)))
    show("model_gain_db", high["pad_gain_db"])
    show("model_low_gain_db", low["pad_gain_db"])
    show("model_gain_step_db", high["pad_gain_db"] - low["pad_gain_db"])
    show("model_low_gain_s11_db", 20 * np.log10(abs(low["reflection"])))
    show("model_power_down_ua", 1e6 * off["i_power_down_a"])
    show("transistor_power_down_ua", power_down["total_ua"])
    show("model_power_down_lna_ua", 1e6 * off["i_lna_a"])
    show("transistor_power_down_lna_ua", power_down["lna_ua"])
    show("power_down_error_ua", abs(1e6 * off["i_power_down_a"] - power_down["total_ua"]))
    show("model_power_down_s11_db", 20 * np.log10(abs(off["reflection"])))
    show("transistor_power_down_s11_db", 20 * np.log10(abs(power_down["reflection"])))
    show("model_power_down_pad_gain_db", off["pad_gain_db"])
    show("transistor_power_down_pad_gain_db", power_down["pad_gain_db"])
    show("model_c_gs_ff", 1e15 * per_code[bias]["c_gs"])
    show("model_gm_ms", 1e3 * per_code[bias]["gm"])
    show("model_alpha", per_code[bias]["alpha"])
    show("model_alpha_low", per_code[bias]["alpha_low"])
    show("model_bank_lsb_ff", 1e15 * scalars["c_bit"][0])

    header = (f"# generated by the model bench (benches/model/bench.py), corner {os.environ['SIGNOFF_CORNER']}, "
              f"{vdd:g} V, {temp:g} C, kept codes bias {bias} and match {match}")
    write_rows(Path(folder, "model_vs_transistors.csv"), [r for r in rows if r[0] == 0], header + "\n")
    write_rows(Path(folder, "model_vs_transistors_low_gain.csv"), [r for r in rows if r[0] == 1],
               header + ", low gain\n")
    return 0


def checked():
    try:
        return main()
    except (extract.ExtractionError, subprocess.CalledProcessError) as error:
        raise SimulationFailed(str(error)) from error


if __name__ == "__main__":
    run_bench(checked)
