import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.tester import figures                                         # noqa: E402
from benches.tester.trimmed import CENTRE, Tester, macro, open_session, run_bench, show  # noqa: E402

PARTS = ("clamp", "mixer_load", "txen_driver", "code_pins", "pa_port", "reference")
MACRO = "n.xdut."
BIAS_LINES = [f"xdut.xbank.bias{bit}" for bit in range(4)]

# HOLD SETTLING
# The PA's wait is the limit of row tx_wake_hold, so the bench bursts exactly where the row allows.
HOLD_ROW = "tx_wake_hold"
HOLD_TOLERANCE_V = 10e-3
SETTLE_RUN = 10e-6
FINAL_SPAN = 1e-6
FINAL_DRIFT_V = 2e-3
LOSS_READ = 4e-9


def pa_wait_s(config=Path(ROOT, "signoff/wheat.toml")):
    with open(config, "rb") as file:
        rows = [row for row in tomllib.load(file).get("spec", []) if row.get("name") == HOLD_ROW]
    if len(rows) != 1 or rows[0].get("unit") != "us" or not isinstance(rows[0].get("max"), (int, float)):
        raise figures.FigureError(f"{config} holds no single row {HOLD_ROW} with a max in us")
    return rows[0]["max"] * 1e-6


def deck(folder):
    text = ["* WHEAT transmit from power-down",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            macro()]
    text += [f".include {ROOT}/benches/parts/{part}.sp" for part in PARTS]
    text += [Path(ROOT, "benches/tester/tx_wake.sp").read_text(), ".end", ""]
    path = Path(folder, "tx_wake.sp")
    path.write_text("\n".join(text))
    return path


def set_run(tester, burst, wait):
    for name, value in (("burst", burst), ("pa_wait", wait)):
        tester.session.command(f"alterparam {name}={value!r}")
    tester.session.command("reset")
    tester.session.command(f"option temp={tester.temp}")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    wait = pa_wait_s()
    session = open_session(folder, "tx_wake")
    session.command(f"source {deck(folder)}")
    tester = Tester(session)
    tester.temp = float(os.environ["SIGNOFF_TEMP"])

    # HOLD AFTER TX_EN RISES, NO BURST
    set_run(tester, 0, wait)
    session.command("save tx_en " + " ".join(BIAS_LINES))
    tester.analyse(f"tran 10n {SETTLE_RUN:.4g} 0 10n")
    time = session.vector("time")
    rise = figures.crossing_s(time, session.vector("tx_en"), vdd / 2, rising=True)
    lines = [session.vector(name) for name in BIAS_LINES]
    finals = [figures.final_value(time, line, FINAL_SPAN, FINAL_DRIFT_V) for line in lines]
    settle = figures.settled_after_s(time, lines, finals, HOLD_TOLERANCE_V, rise)
    show("hold_final_v", min(finals))
    show("hold_settle_us", settle * 1e6)

    # BURST AFTER THE PA'S WAIT
    devices = figures.mos_devices(session.command("listing e"), MACRO)
    nodes = sorted({node for terminals in devices.values() for node in terminals} - {"0"})
    set_run(tester, 1, wait)
    session.command("delete all")
    for first in range(0, len(nodes), 16):
        session.command("save " + " ".join(nodes[first:first + 16]))
    session.command("save ant pa_emf " + " ".join(BIAS_LINES))
    stop = rise + wait + 20e-9
    tester.analyse(f"tran 1n {stop:.4g} 0 5n")
    time = session.vector("time")
    start = time[-1] - 20e-9
    at_burst = [float(np.interp(start, time, session.vector(name))) for name in BIAS_LINES]
    show("hold_at_burst_v", min(at_burst))

    stress, device = figures.device_stress_v(devices, {node: session.vector(node) for node in nodes})
    print(f"# worst device {device}", flush=True)
    show("v_device_max_v", stress)
    read = (time[-1] - LOSS_READ, time[-1])
    _, emf = figures.cycle_amplitudes(time, session.vector("pa_emf"), CENTRE, *read)
    _, antenna = figures.cycle_amplitudes(time, session.vector("ant"), CENTRE, *read)
    show("tx_loss_db", figures.transmit_loss_db(float(np.mean(emf)), float(np.mean(antenna))))
    return 0


if __name__ == "__main__":
    run_bench(main)
