import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class FigureError(Exception):
    pass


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
