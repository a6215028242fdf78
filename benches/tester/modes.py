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
G_SWING_V = -0.3    # the trigger's drain junction on g starts to conduct and pumps g down


def label_mode(low_gain):
    return "low" if low_gain else "high"


# GAIN SWITCH
# lg rises after a lead-in and falls 2 us later, and each edge is followed by 2 us of the -40 dBm tone. The
# tone runs unbroken for 120 ns after an edge and then only in 10 ns windows, switched through the tester's
# Vgate, since 4 us of unbroken tone would take about an hour at tt. The match and the tank ring up in the
# first half of a window, so only its last 5 ns are read. The final amplitude of a direction is the mean
# of its last window, which must lie within a fifth of the tolerance of the window before.
SWITCH_TONE_DBM = -40.0
SWITCH_LEAD = 20e-9
LEAD_SETTLE = 10e-9
SWITCH_WINDOW = 2e-6
UNBROKEN = 120e-9
WINDOW_ENDS = (0.2e-6, 0.3e-6, 0.4e-6, 0.5e-6, 0.7e-6, 1.0e-6, 1.3e-6, 1.6e-6, 1.8e-6, 2.0e-6)
TONE_WINDOW = 10e-9
WINDOW_READ = 5e-9
GATE_EDGE = 1e-9
SWITCH_EDGE = 500e-12     # a 100 ps edge stalled ngspice at the falling edge at ss_hot
SWITCH_STEP = 40e-12
SWITCH_MAX_STEP = 1e-9    # the tone's own step control keeps about 20 points a cycle
LEAST_POINTS_PER_CYCLE = 12
TOLERANCE_DB = 0.5
CURRENT_TOLERANCE = 0.01
CURRENT_FINAL = 200e-9


def gate_points(edges):
    """Time and value pairs of the tone gate: on through the lead-in and each edge's unbroken part, then
    in windows. The last window before an edge runs on into that edge's unbroken part."""
    points = [(0.0, 1.0)]
    for edge in edges:
        points += [(edge + UNBROKEN, 1.0), (edge + UNBROKEN + GATE_EDGE, 0.0)]
        for end in WINDOW_ENDS:
            start = edge + end - TONE_WINDOW
            points += [(start - GATE_EDGE, 0.0), (start, 1.0), (edge + end, 1.0)]
            if end != WINDOW_ENDS[-1]:
                points.append((edge + end + GATE_EDGE, 0.0))
    return points


def read_spans(edges):
    """The spans whose cycles are read: the lead-in, each unbroken part and the end of each window."""
    spans = [(LEAD_SETTLE, edges[0])]
    for edge in edges:
        spans.append((edge, edge + UNBROKEN))
        spans += [(edge + end - WINDOW_READ, edge + end) for end in WINDOW_ENDS]
    return spans


class Modes:
    def __init__(self, tester, vdd, temp, bias, match):
        self.tester = tester
        self.session = tester.session
        self.vdd, self.temp, self.bias, self.match = vdd, temp, bias, match
        self.curves = {}
        self.records = {}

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

        # lowest level at which g swings below ground far enough to open the trigger's drain junction
        gate = self.session.vector("xdut.g")
        below = np.nonzero(gate < G_SWING_V)[0]
        g_limit = float(np.interp(time[below[0]], ends, level)) if below.size else None
        self.records[low_gain] = {"time": time, "level": np.interp(time, ends, level), "envelope": envelope,
                                  "gate": gate}
        return {"small_signal_db": small_signal, "p1db_dbm": p1db, "stress_v": stress, "device": device,
                "limit_dbm": limit, "g_limit_dbm": g_limit}

    # GAIN SWITCH

    def switch(self):
        edges = (SWITCH_LEAD, SWITCH_LEAD + SWITCH_WINDOW)
        stop = edges[1] + WINDOW_ENDS[-1]
        gate = " ".join(f"{time:.6g} {value:g}" for time, value in gate_points(edges))
        lg = [(0, 0), (edges[0], 0), (edges[0] + SWITCH_EDGE, self.vdd), (edges[1], self.vdd),
              (edges[1] + SWITCH_EDGE, 0)]

        self.set(False)
        self.session.command(f"alter @vtest[sin] = [ 0 {figures.emf_peak_v(SWITCH_TONE_DBM):.6g} {CENTRE:.6g} ]")
        self.session.command(f"alter @vgate[pwl] = [ {gate} ]")
        self.session.command("alter @vlg[pwl] = [ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in lg) + " ]")
        self.save(["out", "lg", "xdut.ibias", "vlna#branch"])
        self.tester.analyse(f"tran {SWITCH_STEP:.4g} {stop:.4g} 0 {SWITCH_MAX_STEP:.4g}")
        time = self.session.vector("time")
        lg = self.session.vector("lg")
        out = self.session.vector("out")
        ibias = self.session.vector("xdut.ibias")

        # the tone's current passes through the supply, so the LNA current is averaged over each cycle
        current_ends, current = figures.cycle_means(time, -self.session.vector("vlna#branch"), CENTRE, 0, stop)

        ends, amplitudes = [], []
        for start, end in read_spans(edges):
            inside = (time >= start) & (time <= end)
            points = np.count_nonzero(inside) / ((end - start) * CENTRE)
            if points < LEAST_POINTS_PER_CYCLE:
                raise figures.FigureError(f"{points:.1f} time points a cycle from {start:g} s, "
                                          f"fewer than {LEAST_POINTS_PER_CYCLE}")
            span_ends, span_amplitudes = figures.cycle_amplitudes(time, out, CENTRE, start, end)
            ends.append(span_ends)
            amplitudes.append(span_amplitudes)
        ends, amplitudes = np.concatenate(ends), np.concatenate(amplitudes)

        to_low = figures.crossing_s(time, lg, self.vdd / 2, rising=True)
        to_high = figures.crossing_s(time, lg, self.vdd / 2, rising=False, after_s=to_low)
        high = figures.window_level_db(ends, amplitudes, LEAD_SETTLE, edges[0])
        results = []
        for event, edge in ((to_low, edges[0]), (to_high, edges[1])):
            last, before = (edge + end for end in WINDOW_ENDS[-1:-3:-1])
            final = figures.window_level_db(ends, amplitudes, last - WINDOW_READ, last)
            drift = figures.window_level_db(ends, amplitudes, before - WINDOW_READ, before) - final
            if abs(drift) > TOLERANCE_DB / 5:
                raise figures.FigureError(f"the tone still moves by {drift:.3f} dB 2 us after the edge")
            inside = ends <= last
            settle = figures.settling_time(ends[inside], amplitudes[inside], event, final, TOLERANCE_DB, CYCLE)

            # bias: the dip of ibias, and the LNA current back within 1 % of its mean over the last 200 ns
            after = (time >= event) & (time <= last)
            dip = float(np.interp(event, time, ibias) - np.min(ibias[after]))
            span = (current_ends > event - CYCLE) & (current_ends <= last)
            steady = float(np.mean(current[span & (current_ends > last - CURRENT_FINAL)]))
            back = figures.settled_after_s(current_ends[span], [current[span]], [steady],
                                           CURRENT_TOLERANCE * steady, event)
            results.append({"settle_s": settle, "final_db": final, "drift_db": drift, "ibias_dip_v": dip,
                            "current_s": back, "current_ma": steady * 1e3})
        return results[0], results[1], results[1]["final_db"] - high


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
        top = RAMPS[label_mode(low_gain)][1]
        ramp = modes.ramp(low_gain, small["delay_s"], devices)
        print(f"# {label}: ramp small-signal gain {ramp['small_signal_db']:.3f} dB from the EMF, "
              f"worst device {ramp['device']}", flush=True)
        show(f"p1db_{label}_dbm", ramp["p1db_dbm"])
        show(f"v_device_{label}_max_v", ramp["stress_v"])
        for name, value, what in (("device_limit", ramp["limit_dbm"], f"no device reaches {DEVICE_LIMIT_V:g} V"),
                                  ("g_limit", ramp["g_limit_dbm"], f"g stays above {G_SWING_V:g} V")):
            if value is None:
                print(f"# {label}: {what} up to {top:g} dBm; the figure below is that bound", flush=True)
                value = top
            show(f"{name}_{label}_dbm", value)
        stresses.append(ramp["stress_v"])
    show("v_device_rx_max_v", max(stresses))
    with open(Path(folder, "compression.csv"), "w") as file:
        file.write("mode,level_dbm,gain_db\n")
        for low_gain, (levels, gains) in modes.curves.items():
            file.writelines(f"{'low' if low_gain else 'high'},{x:.4f},{y:.4f}\n" for x, y in zip(levels, gains))

    # GAIN SWITCH DURING A TONE
    down, up, return_error = modes.switch()
    for label, switch in (("to_lg", down), ("to_hg", up)):
        print(f"# switch {label}: settled in {switch['settle_s'] * 1e6:.4f} us to {switch['final_db']:.3f} dB, "
              f"last windows {switch['drift_db']:+.3f} dB apart; ibias dips {switch['ibias_dip_v'] * 1e3:.1f} mV, "
              f"LNA current within 1 % of {switch['current_ma']:.4f} mA after {switch['current_s'] * 1e6:.4f} us",
              flush=True)
    print(f"# switch: high gain after the return {return_error:+.3f} dB from the lead-in", flush=True)
    show("gain_switch_us", max(down["settle_s"], up["settle_s"]) * 1e6)
    show("switch_ibias_dip_mv", max(down["ibias_dip_v"], up["ibias_dip_v"]) * 1e3)
    show("switch_current_us", max(down["current_s"], up["current_s"]) * 1e6)
    return 0


if __name__ == "__main__":
    run_bench(main)
