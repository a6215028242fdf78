import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class FigureError(Exception):
    pass


class NoCompression(FigureError):
    def __init__(self, top_dbm, drop_db):
        super().__init__(f"no {drop_db:g} dB compression up to {top_dbm:.2f} dBm")
        self.top_dbm = top_dbm


def numeric(values, name, complex_values=False):
    try:
        data = np.asarray(values, dtype=complex if complex_values else float)
    except (TypeError, ValueError):
        raise FigureError(f"{name} is not numeric") from None
    if data.ndim != 1 or data.size == 0:
        raise FigureError(f"{name} is empty or not a list")
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{name} holds a non-finite value")
    return data


def _band(freq_hz, low_hz, high_hz):
    freq = numeric(freq_hz, "frequency")
    inside = (freq >= low_hz * (1 - 1e-9)) & (freq <= high_hz * (1 + 1e-9))
    if not inside.any():
        raise FigureError(f"no point between {low_hz:g} and {high_hz:g} Hz")
    return freq, inside


# RECEIVE

def reflection(v_port):
    """Reflection at a port fed by 1 V of EMF behind 50 Ohm, from the port voltage."""
    return 2 * numeric(v_port, "port voltage", complex_values=True) - 1


def worst_s11_db(freq_hz, gamma, low_hz, high_hz):
    freq, inside = _band(freq_hz, low_hz, high_hz)
    gamma = numeric(gamma, "reflection", complex_values=True)
    if gamma.size != freq.size:
        raise FigureError("reflection and frequency differ in length")
    return float(np.max(20 * np.log10(np.abs(gamma[inside]))))


def noise_figure_db(input_noise_v, source_ohm=50.0):
    """NF of a noiseless source resistor's EMF-referred noise density, in V per root Hz."""
    noise = numeric(input_noise_v, "input noise")
    if np.any(noise <= 0):
        raise FigureError("input noise is not positive")
    return [float(10 * math.log10(1 + n ** 2 / (4 * BOLTZMANN * T0 * source_ohm))) for n in noise]


# TRANSMIT

def tx_loss_db(freq_hz, v_antenna, low_hz, high_hz):
    """Worst loss from the PA's available power, 1 V of EMF behind 50 Ohm, into a 50 Ohm antenna."""
    freq, inside = _band(freq_hz, low_hz, high_hz)
    v = numeric(v_antenna, "antenna voltage", complex_values=True)
    if v.size != freq.size:
        raise FigureError("antenna voltage and frequency differ in length")
    return float(np.max(-20 * np.log10(2 * np.abs(v[inside]))))


def tx_isolation_db(freq_hz, v_pad, v_gate, low_hz, high_hz):
    freq, inside = _band(freq_hz, low_hz, high_hz)
    pad = numeric(v_pad, "pad voltage", complex_values=True)
    gate = numeric(v_gate, "gate voltage", complex_values=True)
    if not pad.size == gate.size == freq.size:
        raise FigureError("pad, gate and frequency differ in length")
    return float(np.min(20 * np.log10(np.abs(pad[inside]) / np.abs(gate[inside]))))


def transmit_loss_db(emf_peak_v, antenna_peak_v):
    """Loss from a 50 Ohm source's available power into a 50 Ohm antenna, from peak voltages."""
    emf = numeric([emf_peak_v], "source EMF")[0]
    antenna = numeric([antenna_peak_v], "antenna voltage")[0]
    if emf <= 0 or antenna <= 0:
        raise FigureError("source EMF or antenna voltage is not positive")
    return float(20 * math.log10(emf / (2 * antenna)))


# SETTLING OF DC NODES

def _record(time_s, values):
    time = numeric(time_s, "time")
    data = numeric(values, "signal")
    if data.size != time.size:
        raise FigureError("signal and time differ in length")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise FigureError("time does not increase")
    return time, data


def _span_mean(time, data, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise FigureError(f"fewer than two points from {start:g} to {stop:g} s")
    t, v = time[inside], data[inside]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def final_value(time_s, values, span_s, drift_v):
    """Time average over the last span_s of a record. The span before must average within drift_v of it."""
    time, data = _record(time_s, values)
    stop = time[-1]
    if not 0 < 2 * span_s <= stop - time[0]:
        raise FigureError("the record is shorter than two spans")
    final = _span_mean(time, data, stop - span_s, stop)
    before = _span_mean(time, data, stop - 2 * span_s, stop - span_s)
    if abs(before - final) > drift_v:
        raise FigureError(f"still moving by {before - final:.4g} V at the end of the record")
    return final


def settled_after_s(time_s, waves, finals, tolerance, event_s):
    """Time from event_s to the first point after the last one at which any wave lies tolerance or more
    from its final value; 0 when none does after event_s."""
    if len(waves) == 0 or len(waves) != len(finals):
        raise FigureError("waves and final values differ in number")
    time = numeric(time_s, "time")
    away = np.zeros(time.size, dtype=bool)
    for wave, final in zip(waves, finals):
        _, data = _record(time, wave)
        away |= np.abs(data - final) >= tolerance
    if not time[0] <= event_s < time[-1]:
        raise FigureError(f"the event at {event_s:g} s is outside the record")
    late = np.nonzero(away & (time > event_s))[0]
    if late.size == 0:
        return 0.0
    last = int(late[-1])
    if last == time.size - 1:
        raise FigureError("still outside the tolerance at the end of the record")
    return float(time[last + 1] - event_s)


# WORST OVER CONDITIONS

WORSE = {"min": lambda values, target: min(values), "max": lambda values, target: max(values),
         "far": lambda values, target: max(values, key=lambda v: abs(v - target))}


def worst(values, sense, target=None):
    """The worst of one figure over several conditions: the least, the largest, or the farthest from target."""
    data = numeric(values, "values")
    if sense not in WORSE:
        raise FigureError(f"unknown sense {sense}")
    if sense == "far" and target is None:
        raise FigureError("'far' needs a target")
    return float(WORSE[sense](list(data), target))


# TONES IN TRANSIENT

def available_power_dbm(emf_peak_v, source_ohm=50.0):
    emf = numeric(emf_peak_v, "tone EMF")
    if np.any(emf <= 0):
        raise FigureError("tone EMF is not positive")
    return 10 * np.log10(emf ** 2 / (8 * source_ohm) / 1e-3)


def emf_peak_v(power_dbm, source_ohm=50.0):
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (power_dbm / 10))


def _hermite(time, values, points):
    # Cubic through the simulator's points with three-point slopes. Straight lines between points would
    # read a tone 0.5 % low at 25 points a cycle, and by more where the simulator takes longer steps.
    step = np.diff(time)
    secant = np.diff(values) / step
    slope = np.empty(values.size)
    slope[1:-1] = (step[1:] * secant[:-1] + step[:-1] * secant[1:]) / (step[:-1] + step[1:])
    slope[0], slope[-1] = secant[0], secant[-1]
    k = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    s = (points - time[k]) / step[k]
    return ((2 * s ** 3 - 3 * s ** 2 + 1) * values[k] + (s ** 3 - 2 * s ** 2 + s) * step[k] * slope[k]
            + (3 * s ** 2 - 2 * s ** 3) * values[k + 1] + (s ** 3 - s ** 2) * step[k] * slope[k + 1])


def _cycle_samples(time_s, values, freq_hz, start_s, stop_s, points):
    time = numeric(time_s, "time")
    signal = numeric(values, "signal")
    if signal.size != time.size:
        raise FigureError("signal and time differ in length")
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise FigureError("time does not increase")
    if not (freq_hz > 0 and time[0] <= start_s < stop_s <= time[-1] * (1 + 1e-12)):
        raise FigureError(f"{start_s:g} to {stop_s:g} s is not inside the record or the tone is not positive")
    period = 1 / freq_hz
    count = int(math.floor((stop_s - start_s) / period + 1e-6))
    if count < 1:
        raise FigureError("the window holds no whole cycle")

    offsets = np.arange(points) / points
    grid = start_s + period * (np.arange(count)[:, None] + offsets[None, :])
    ends = start_s + period * (np.arange(count) + 1)
    return ends, offsets, _hermite(time, signal, grid)


def cycle_amplitudes(time_s, values, freq_hz, start_s, stop_s, points=32):
    """Peak amplitude of a tone over each whole cycle from start_s, and the time each cycle ends."""
    ends, offsets, samples = _cycle_samples(time_s, values, freq_hz, start_s, stop_s, points)

    # one DFT bin a cycle, on a uniform grid
    bins = samples @ np.exp(-2j * np.pi * offsets)
    return ends, 2 * np.abs(bins) / points


def cycle_means(time_s, values, freq_hz, start_s, stop_s, points=32):
    """Mean of a signal over each whole cycle of a tone from start_s, and the time each cycle ends."""
    ends, _, samples = _cycle_samples(time_s, values, freq_hz, start_s, stop_s, points)
    return ends, samples.mean(axis=1)


def compression_point_dbm(levels_dbm, gains_db, small_signal_db, drop_db=1.0):
    """Input level where the gain first falls drop_db under its small-signal value, interpolated."""
    levels = numeric(levels_dbm, "levels")
    gains = numeric(gains_db, "gains")
    if levels.size != gains.size or levels.size < 2:
        raise FigureError("levels and gains differ in length or are too short")
    if np.any(np.diff(levels) <= 0):
        raise FigureError("levels do not rise")
    compression = small_signal_db - gains
    beyond = np.nonzero(compression >= drop_db)[0]
    if beyond.size == 0:
        raise NoCompression(float(levels[-1]), drop_db)
    k = int(beyond[0])
    if k == 0:
        raise FigureError("compressed already at the first level")
    share = (drop_db - compression[k - 1]) / (compression[k] - compression[k - 1])
    return float(levels[k - 1] + share * (levels[k] - levels[k - 1]))


def group_delay_s(freq_hz, response, f_hz):
    """Group delay of a complex response at f_hz, from the phase of the two points around it."""
    freq = numeric(freq_hz, "frequency")
    values = numeric(response, "response", complex_values=True)
    if values.size != freq.size:
        raise FigureError("response and frequency differ in length")
    if np.any(np.diff(freq) <= 0):
        raise FigureError("frequency does not increase")
    upper = int(np.searchsorted(freq, f_hz, side="right"))
    if upper == 0 or upper >= freq.size:
        raise FigureError(f"{f_hz:g} Hz has no point on both sides")
    lower = upper - 1
    step = np.angle(values[upper] / values[lower])
    return float(-step / (2 * np.pi * (freq[upper] - freq[lower])))


def _levels_db(ends_s, amplitudes):
    ends = numeric(ends_s, "cycle ends")
    amplitude = numeric(amplitudes, "amplitudes")
    if amplitude.size != ends.size:
        raise FigureError("amplitudes and cycle ends differ in length")
    if np.any(amplitude <= 0):
        raise FigureError("an amplitude is not positive")
    if np.any(np.diff(ends) <= 0):
        raise FigureError("cycle ends do not rise")
    return ends, 20 * np.log10(amplitude)


def window_level_db(ends_s, amplitudes, start_s, stop_s):
    """Mean level in dB of the cycles that end from start_s to stop_s."""
    ends, level = _levels_db(ends_s, amplitudes)
    inside = (ends > start_s) & (ends <= stop_s)
    if not inside.any():
        raise FigureError(f"no cycle ends from {start_s:g} to {stop_s:g} s")
    return float(np.mean(level[inside]))


def settling_time(ends_s, amplitudes, event_s, final_db, tolerance_db, period_s):
    """Time from event_s until the start of the first cycle read after the last one that lies more than
    tolerance_db from final_db. Cycles that end before event_s do not count. Where the cycles read have
    gaps, the figure is the start of the next one read, an upper bound."""
    ends, level = _levels_db(ends_s, amplitudes)
    if not period_s > 0:
        raise FigureError("the period is not positive")
    after = np.nonzero(ends > event_s)[0]
    if after.size == 0:
        raise FigureError("no cycle ends after the event")
    outside = after[np.abs(level[after] - final_db) > tolerance_db]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == ends.size - 1:
        raise FigureError("the last cycle read is still outside the tolerance")
    return max(float(ends[last + 1] - period_s - event_s), 0.0)


def crossing_s(time_s, values, threshold, rising, after_s=-math.inf):
    """First time after after_s that values cross threshold in the given sense, interpolated."""
    time = numeric(time_s, "time")
    data = numeric(values, "signal")
    if data.size != time.size:
        raise FigureError("signal and time differ in length")
    above = data > threshold
    edges = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    edges = edges[time[edges + 1] > after_s]
    if edges.size == 0:
        raise FigureError(f"no {'rising' if rising else 'falling'} crossing of {threshold:g}")
    k = int(edges[0])
    share = (threshold - data[k]) / (data[k + 1] - data[k])
    return float(time[k] + share * (time[k + 1] - time[k]))


# DEVICE VOLTAGES

MOS_ELEMENT = re.compile(r"^\s*(?:\d+\s*:\s*)?(n\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


def mos_devices(listing, prefix):
    """Every MOS of an expanded ngspice listing whose name starts with prefix, with its four nodes."""
    devices = {}
    for line in listing:
        match = MOS_ELEMENT.match(line)
        if not match or not match.group(1).lower().startswith(prefix.lower()):
            continue
        model = match.group(6).lower().rsplit(":", 1)[-1]
        if re.search(r"(nmos|pmos)", model):
            devices[match.group(1).lower()] = tuple(node.lower() for node in match.group(2, 3, 4, 5))
    if not devices:
        raise FigureError(f"no MOS under {prefix} in the listing")
    return devices


def _terminal_pairs(devices, voltages, ground):
    """Each device's name with the voltage across one of its six terminal pairs, pair by pair."""
    if not devices:
        raise FigureError("no devices")
    for name, nodes in devices.items():
        if len(nodes) != 4:
            raise FigureError(f"{name} has {len(nodes)} nodes, not 4")
        waves = []
        for node in nodes:
            if node == ground:
                waves.append(0.0)
            elif node in voltages:
                waves.append(np.asarray(numeric(voltages[node], node)))
            else:
                raise FigureError(f"no voltage for node {node} of {name}")
        for a in range(4):
            for b in range(a + 1, 4):
                yield name, np.abs(np.asarray(waves[a]) - np.asarray(waves[b]))


def stress_envelope(devices, voltages, ground="0"):
    """Largest voltage across any terminal pair of any device, at each time point."""
    envelope = None
    for _, across in _terminal_pairs(devices, voltages, ground):
        envelope = across if envelope is None else np.maximum(envelope, across)
    return np.asarray(envelope, dtype=float)


def device_stress_v(devices, voltages, ground="0"):
    """Largest voltage across any terminal pair of any device, and that device's name."""
    worst, worst_name = -1.0, None
    for name, across in _terminal_pairs(devices, voltages, ground):
        peak = float(np.max(across))
        if peak > worst:
            worst, worst_name = peak, name
    return worst, worst_name
