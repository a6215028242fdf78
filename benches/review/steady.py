import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.tester import figures                                         # noqa: E402
from benches.tester.modes import MACRO, RAMP_STEP, Modes                   # noqa: E402
from benches.tester.session import SimulationFailed                        # noqa: E402
from benches.tester.trimmed import CENTRE, run_bench, show, start          # noqa: E402

# STEADY TONE IN LOW GAIN
# The tone starts at full level and is held for 1.5 us, or hold_us from --at. The first read is the 20 to
# 40 ns that a short transient would give, the last one the final 100 ns. The drift from the 100 ns before
# is printed, and a tone still moving by more than 0.05 dB is flagged.
HOLD = float(os.environ.get("SIGNOFF_HOLD_US", "1.5")) * 1e-6
EARLY = (20e-9, 40e-9)
LATE = 100e-9
LATE_DRIFT_DB = 0.05


def steady(modes, level_dbm, nodes, devices):
    modes.set(True)
    modes.session.command(f"alter @vtest[sin] = [ 0 {figures.emf_peak_v(level_dbm):.6g} {CENTRE:.6g} ]")
    modes.save(["out", "test_emf"] + nodes)
    modes.tester.analyse(f"tran {RAMP_STEP:.4g} {HOLD:.4g} 0 {RAMP_STEP:.4g}")
    time = modes.session.vector("time")
    ends, out = figures.cycle_amplitudes(time, modes.session.vector("out"), CENTRE, 0, time[-1])
    _, emf = figures.cycle_amplitudes(time, modes.session.vector("test_emf"), CENTRE, 0, time[-1])
    level = figures.available_power_dbm(emf)

    early = figures.window_level_db(ends, out / emf, *EARLY)
    late = figures.window_level_db(ends, out / emf, HOLD - LATE, HOLD)
    drift = figures.window_level_db(ends, out / emf, HOLD - 2 * LATE, HOLD - LATE) - late
    if abs(drift) > LATE_DRIFT_DB:
        print(f"flag: the gain still moves by {drift:.3f} dB at the end of the tone", flush=True)

    last = time >= HOLD - LATE
    stress, device = figures.device_stress_v(devices, {node: modes.session.vector(node)[last] for node in nodes})
    gate = modes.session.vector("xdut.g")
    return {"level_dbm": float(np.mean(level[ends > EARLY[0]])), "early_db": early, "late_db": late,
            "drift_db": drift, "v_device_v": stress, "device": device,
            "g_min_v": float(np.min(gate[last])), "g_mean_v": float(np.mean(gate[last]))}


def ramp_at(modes, level_dbm):
    """The low-gain ramp's gain from the EMF, largest device voltage and least g up to level_dbm."""
    levels, gains = modes.curves[True]
    if not levels[0] <= level_dbm <= levels[-1]:
        raise figures.FigureError(f"{level_dbm:g} dBm lies outside the ramp")
    record = modes.records[True]
    reached = np.nonzero(record["level"] >= level_dbm)[0]
    until = int(reached[0]) + 1
    return {"gain_db": float(np.interp(level_dbm, levels, gains)),
            "v_device_v": float(record["envelope"][until - 1]),
            "g_min_v": float(np.min(record["gate"][:until]))}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    if "SIGNOFF_LARGEST_DBM" not in os.environ:
        raise SimulationFailed("no largest low-gain input given: set largest_dbm with --at")
    largest = float(os.environ["SIGNOFF_LARGEST_DBM"])
    # A tone near the ramp's last level can take hours, so the P1dB tone may be left out with p1db=0.
    with_p1db = os.environ.get("SIGNOFF_P1DB", "1") not in ("0", "0.0")
    tester = start(folder, "steady")

    # TRIM AND THE LOW-GAIN RAMP, AS IN THE MODES BENCH
    result = tester.production_trim()
    if result is None:
        raise SimulationFailed("the trim refused the die")
    modes = Modes(tester, vdd, temp, result.bias_code, result.match_code)
    low = modes.response(True)
    devices = figures.mos_devices(tester.session.command("listing e"), MACRO)
    nodes = sorted({node for terminals in devices.values() for node in terminals} - {"0"})
    ramp = modes.ramp(True, low["delay_s"], devices)
    show("ramp_p1db_dbm", ramp["p1db_dbm"])
    show("ramp_small_signal_db", ramp["small_signal_db"])

    # STEADY TONES AT THE RAMP'S P1DB AND AT THE LARGEST INPUT
    tones = ([("p1db", ramp["p1db_dbm"])] if with_p1db else []) + [("largest", largest)]
    for label, level in tones:
        tone = steady(modes, level, nodes, devices)
        reference = ramp_at(modes, level)
        print(f"# {label}: worst device {tone['device']} over the last {LATE * 1e9:g} ns", flush=True)
        show(f"{label}_level_dbm", tone["level_dbm"])
        show(f"{label}_early_gain_db", tone["early_db"])
        show(f"{label}_late_gain_db", tone["late_db"])
        show(f"{label}_ramp_gain_db", reference["gain_db"])
        show(f"{label}_late_less_ramp_db", tone["late_db"] - reference["gain_db"])
        show(f"{label}_late_less_early_db", tone["late_db"] - tone["early_db"])
        show(f"{label}_late_drift_db", tone["drift_db"])
        show(f"{label}_compression_db", ramp["small_signal_db"] - tone["late_db"])
        show(f"{label}_v_device_v", tone["v_device_v"])
        show(f"{label}_ramp_v_device_v", reference["v_device_v"])
        show(f"{label}_g_min_v", tone["g_min_v"])
        show(f"{label}_g_mean_v", tone["g_mean_v"])
        show(f"{label}_ramp_g_min_v", reference["g_min_v"])
    return 0


if __name__ == "__main__":
    run_bench(main)
