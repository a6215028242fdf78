import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.tester import figures                                         # noqa: E402
from benches.tester.trimmed import BAND, CENTRE, run_bench, show, start  # noqa: E402
from trim import procedure as trim                                         # noqa: E402

CYCLE = 1 / CENTRE
MACRO = "n.xdut."

# COMPRESSION RAMPS
# The tone grows at a fixed rate in dB, so the level reached is linear in time. The first dB after the
# tone starts are skipped while the match and the tank ring up, and the next ones give the small-signal gain.
RAMP_DB_PER_CYCLE = 0.25
RAMP_STEP = CYCLE / 16
SKIP_DB = 3.0
REFERENCE_DB = 3.0
RAMPS = {  # gain mode: first level, last level, level for the device voltages (dBm)
    "high": (-40.0, -8.0, -30.0),
    "low": (-30.0, -2.0, -10.0),
}

DEVICE_LIMIT_V = 1.6


def label_mode(low_gain):
    return "low" if low_gain else "high"


# GAIN SWITCH
# Low gain gets 160 ns. Its final amplitude is the mean of the last 32 ns, and the 32 ns before must lie
# within 0.1 dB of it. The return to high gain ends in a slow tail of the bias DAC, 0.13 dB in 32 ns at
# ss_cold, so its final amplitude is the high-gain one from the lead-in. The last 32 ns must lie within
# 0.5 dB of it and closer than the 32 ns before. A window too short to show the settling fails.
SWITCH_TONE_DBM = -40.0
SWITCH_LEAD = 20e-9
LEAD_SETTLE = 10e-9
SWITCH_WINDOW = 160e-9
RETURN_WINDOW = 260e-9
SWITCH_EDGE = 500e-12     # a 100 ps edge stalled ngspice at the falling edge at ss_hot
SWITCH_STEP = 40e-12
TOLERANCE_DB = 0.5
FINAL_WINDOW = 32e-9


class Modes:
    def __init__(self, tester, vdd, temp, bias, match):
        self.tester = tester
        self.session = tester.session
        self.vdd, self.temp, self.bias, self.match = vdd, temp, bias, match
        self.curves = {}

    def set(self, low_gain):
        self.tester.set(self.vdd, self.temp, self.bias, self.match, low_gain=int(low_gain))

    def save(self, nodes):
        # ngspice cuts a long command line, so the list goes in short pieces
        self.session.command("delete all")
        for first in range(0, len(nodes), 16):
            self.session.command("save " + " ".join(nodes[first:first + 16]))

    # SMALL SIGNAL

    def response(self, low_gain):
        self.set(low_gain)
        self.tester.analyse("ac lin 81 2.40g 2.48g")
        freq = self.session.vector("frequency").real
        out, rf, ant = (self.session.vector(name) for name in ("out", "rf", "ant"))
        return {"gain_db": trim.gain_db_at(freq, out / rf, CENTRE),
                "s11_db": figures.worst_s11_db(freq, figures.reflection(ant), *BAND),
                "delay_s": figures.group_delay_s(freq, out, CENTRE)}

    def noise_figure(self, low_gain):
        self.set(low_gain)
        self.tester.analyse("noise v(out) vtest lin 3 2.43g 2.45g")
        self.session.command("setplot noise1")
        return figures.noise_figure_db(self.session.vector("inoise_spectrum"))[1]

    # RAMP

    def ramp(self, low_gain, delay, devices):
        first, last, stress_level = RAMPS[label_mode(low_gain)]
        growth = RAMP_DB_PER_CYCLE * CENTRE * math.log(10) / 20
        stop = (last - first) / RAMP_DB_PER_CYCLE * CYCLE
        nodes = sorted({node for terminals in devices.values() for node in terminals} - {"0"})

        self.set(low_gain)
        self.session.command(f"alter @vtest[sin] = [ 0 {figures.emf_peak_v(first):.6g} {CENTRE:.6g} 0 {-growth:.6g} ]")
        self.save(["out", "test_emf"] + nodes)
        self.tester.analyse(f"tran {RAMP_STEP:.4g} {stop:.4g} 0 {RAMP_STEP:.4g}")
        time = self.session.vector("time")

        ends, emf = figures.cycle_amplitudes(time, self.session.vector("test_emf"), CENTRE, 0, time[-1])
        _, out = figures.cycle_amplitudes(time, self.session.vector("out"), CENTRE, 0, time[-1])
        sent = figures.available_power_dbm(emf)

        # each output cycle against the level that left the source one group delay earlier
        level = np.interp(ends - delay, ends, sent)
        gain = 20 * np.log10(out) - (level - sent) - 20 * np.log10(emf)
        usable = level >= first + SKIP_DB
        reference = usable & (level < first + SKIP_DB + REFERENCE_DB)
        if not reference.any():
            raise figures.FigureError("the ramp holds no cycle for the small-signal gain")
        small_signal = float(np.mean(gain[reference]))
        self.curves[low_gain] = (level[usable], gain[usable])
        # A tone that never compresses within the ramp gives the ramp's last level, a bound below the
        # true figure, since ngspice stalls on the input coil a few dB higher.
        try:
            p1db = figures.compression_point_dbm(level[usable], gain[usable], small_signal)
        except figures.NoCompression as bound:
            print(f"# {bound}: the figure below is that bound", flush=True)
            p1db = bound.top_dbm

        # device voltages until the stated level reaches the macro
        reached = np.nonzero(level >= stress_level)[0]
        if reached.size == 0:
            raise figures.FigureError(f"the ramp does not reach {stress_level:g} dBm")
        until = ends[reached[0]]
        inside = time <= until
        voltages = {node: self.session.vector(node)[inside] for node in nodes}
        stress, device = figures.device_stress_v(devices, voltages)

        # lowest level at which some device reaches the kit's limit, over the whole ramp
        envelope = np.maximum.accumulate(figures.stress_envelope(
            devices, {node: self.session.vector(node) for node in nodes}))
        over = np.nonzero(envelope >= DEVICE_LIMIT_V)[0]
        limit = float(np.interp(time[over[0]], ends, level)) if over.size else None
        return small_signal, p1db, stress, device, limit

    # GAIN SWITCH

    def switch(self):
        rise = SWITCH_LEAD
        fall = rise + SWITCH_WINDOW
        stop = fall + RETURN_WINDOW

        self.set(False)
        self.session.command(f"alter @vtest[sin] = [ 0 {figures.emf_peak_v(SWITCH_TONE_DBM):.6g} {CENTRE:.6g} ]")
        self.session.command(f"alter @vlg[pwl] = [ 0 0 {rise:.6g} 0 {rise + SWITCH_EDGE:.6g} {self.vdd:.6g} "
                             f"{fall:.6g} {self.vdd:.6g} {fall + SWITCH_EDGE:.6g} 0 ]")
        self.save(["out", "lg"])
        self.tester.analyse(f"tran {SWITCH_STEP:.4g} {stop:.4g} 0 {SWITCH_STEP:.4g}")
        time = self.session.vector("time")
        lg = self.session.vector("lg")
        ends, out = figures.cycle_amplitudes(time, self.session.vector("out"), CENTRE, 0, time[-1])

        to_low = figures.crossing_s(time, lg, self.vdd / 2, rising=True)
        to_high = figures.crossing_s(time, lg, self.vdd / 2, rising=False, after_s=to_low)
        lead = (ends > LEAD_SETTLE) & (ends <= rise)
        high = float(np.mean(20 * np.log10(out[lead])))
        down = figures.settling(ends, out, to_low, fall, TOLERANCE_DB, FINAL_WINDOW)
        up = figures.settling(ends, out, to_high, stop, TOLERANCE_DB, FINAL_WINDOW, final_db=high)
        return down, up


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    tester = start(folder, "modes")

    # PRODUCTION TRIM, HIGH GAIN
    result = tester.production_trim()
    if result is None:
        return 0
    modes = Modes(tester, vdd, temp, result.bias_code, result.match_code)

    # SMALL SIGNAL IN BOTH MODES
    high = modes.response(False)
    low = modes.response(True)
    show("gain_hg_db", high["gain_db"])
    show("gain_lg_db", low["gain_db"])
    show("gain_step_db", high["gain_db"] - low["gain_db"])
    show("s11_lg_db", low["s11_db"])
    show("nf_lg_db", modes.noise_figure(True))

    # COMPRESSION AND DEVICE VOLTAGES
    devices = figures.mos_devices(tester.session.command("listing e"), MACRO)
    show("devices", len(devices))
    stresses = []
    for low_gain, small in ((False, high), (True, low)):
        label = "lg" if low_gain else "hg"
        small_signal, p1db, stress, device, limit = modes.ramp(low_gain, small["delay_s"], devices)
        print(f"# {label}: ramp small-signal gain {small_signal:.3f} dB from the EMF, worst device {device}",
              flush=True)
        show(f"p1db_{label}_dbm", p1db)
        show(f"v_device_{label}_max_v", stress)
        if limit is None:
            print(f"# {label}: no device reaches {DEVICE_LIMIT_V:g} V up to {RAMPS[label_mode(low_gain)][1]:g} dBm; "
                  "the figure below is that bound", flush=True)
            limit = RAMPS[label_mode(low_gain)][1]
        show(f"device_limit_{label}_dbm", limit)
        stresses.append(stress)
    show("v_device_rx_max_v", max(stresses))
    with open(Path(folder, "compression.csv"), "w") as file:
        file.write("mode,level_dbm,gain_db\n")
        for low_gain, (levels, gains) in modes.curves.items():
            file.writelines(f"{'low' if low_gain else 'high'},{x:.4f},{y:.4f}\n" for x, y in zip(levels, gains))

    # GAIN SWITCH DURING A TONE
    down, up = modes.switch()
    for label, (settle, final, drift) in (("to_lg", down), ("to_hg", up)):
        print(f"# switch {label}: settled in {settle * 1e6:.4f} us to {final:.3f} dB, "
              f"window check {drift:+.3f} dB", flush=True)
    show("gain_switch_us", max(down[0], up[0]) * 1e6)
    return 0


if __name__ == "__main__":
    run_bench(main)
