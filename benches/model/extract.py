import math
import re

import numpy as np

from benches.tester import figures

CODES = 16
BITS = 4
CENTRE_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.44e9, 2.48e9)

# Candidate gate wiring capacitance for the gate fit, 0 to 300 fF in 0.1 fF steps
GATE_WIRING_F = np.linspace(0.0, 300e-15, 3001)


class ExtractionError(figures.FigureError):
    pass


# INPUT CHECKS

def _vector(values, name, complex_values=True):
    try:
        return figures.numeric(values, name, complex_values)
    except figures.FigureError as error:
        raise ExtractionError(str(error)) from None


def _frequency(freq_hz):
    freq = _vector(freq_hz, "frequency", complex_values=False)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ExtractionError("frequency is not positive and increasing")
    return freq


def _same_length(freq, *vectors):
    for name, vector in vectors:
        if vector.size != freq.size:
            raise ExtractionError(f"{name} has {vector.size} points, frequency has {freq.size}")


# LEAST SQUARES ON COMPLEX DATA

def fit_complex(columns, data):
    """Real coefficients x of data = sum(x_k column_k), each column scaled to unit size first."""
    columns = [np.asarray(c, dtype=complex) for c in columns]
    scales = [np.max(np.abs(c)) for c in columns]
    if min(scales) == 0:
        raise ExtractionError("a fit column is zero")
    matrix = np.vstack([np.column_stack([c.real / s for c, s in zip(columns, scales)]),
                        np.column_stack([c.imag / s for c, s in zip(columns, scales)])])
    target = np.concatenate([data.real, data.imag])
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < len(columns):
        raise ExtractionError("fit is singular")
    residual = matrix @ solution - target
    return solution / np.array(scales), float(np.sqrt(np.mean(residual ** 2)))


# RECEIVE ARM
# With the pad driven (drive a), i_a flows into the pad and the gate sits at v_gate. With the gate
# driven (drive b), the pad follows at v_pad. The gate coil's series branch, the LNA's own pad
# admittance and everything at the gate node follow from these three readings.

def receive_arm(freq_hz, i_a, v_gate_a, v_pad_b):
    freq = _frequency(freq_hz)
    i_a = _vector(i_a, "pad current")
    v_gate = _vector(v_gate_a, "gate voltage")
    v_pad = _vector(v_pad_b, "pad voltage")
    _same_length(freq, ("pad current", i_a), ("gate voltage", v_gate), ("pad voltage", v_pad))
    if np.any(v_pad == 0) or np.any(v_gate == 0) or np.any(i_a == 0):
        raise ExtractionError("a drive reading is zero")
    z_coil = ((1 - v_pad) / v_pad + (1 - v_gate)) / i_a
    i_coil = (1 - v_gate) / z_coil
    w = 2 * np.pi * freq
    (r_coil, l_coil), _ = fit_complex([np.ones_like(w), 1j * w], z_coil)
    (g_pad, c_pad), _ = fit_complex([np.ones_like(w), 1j * w], i_a - i_coil)
    return {"r_gate_coil": r_coil, "l_gate_coil": l_coil, "g_pad_lna": g_pad, "c_pad_lna": c_pad,
            "y_gate": i_coil / v_gate}


def input_device(freq_hz, y_gate, source_ratio, gm):
    """Gate wiring C, M1's gate resistance and Cgs, and the source branch, from the gate admittance
    and the source voltage over the gate voltage, with gm from the operating point.

    Through M1: (Y_gate - jwC_wiring)(Rg + 1/(jwCgs)) = 1 - v_source/v_gate, linear in Rg and 1/Cgs
    for each wiring C, which is scanned. The source branch then follows from
    v_source = Zs (1 + gm/(jwCgs)) i_gs.
    """
    freq = _frequency(freq_hz)
    y_gate = _vector(y_gate, "gate admittance")
    ratio = _vector(source_ratio, "source ratio")
    _same_length(freq, ("gate admittance", y_gate), ("source ratio", ratio))
    gm = float(gm)
    if not math.isfinite(gm) or gm <= 0:
        raise ExtractionError(f"gm of {gm!r} S is not positive")
    w = 2 * np.pi * freq

    def solve(c_wiring):
        y_device = y_gate - 1j * w * c_wiring
        (r_g, elastance), residual = fit_complex([y_device, y_device / (1j * w)], 1 - ratio)
        return residual, r_g, elastance

    residuals = [solve(c)[0] for c in GATE_WIRING_F]
    c_wiring = float(GATE_WIRING_F[int(np.argmin(residuals))])
    _, r_g, elastance = solve(c_wiring)
    if elastance <= 0:
        raise ExtractionError("the gate fit gives no positive Cgs")
    c_gs = 1 / elastance
    w_gs = 1 / (1j * w * c_gs)
    z_source = ratio * (r_g + w_gs) / ((1 - ratio) * (1 + gm * w_gs))
    (r_source, l_source), _ = fit_complex([np.ones_like(w), 1j * w], z_source)
    v_gs = (1 - ratio) * w_gs / (r_g + w_gs)
    return {"gm": gm, "c_gs": c_gs, "r_g": r_g, "c_gate": c_wiring, "r_source": r_source,
            "l_source": l_source, "vgs_ratio": v_gs}


def tank(freq_hz, i_out_c, v_out_c, v_drain_c, v_drain_a, v_out_a):
    """Drain node load from a drive at out (copy c), fitted as G + jwC + 1/(jwL).

    The supply end can't be driven, because the low-gain cascode's drain sits on vdd_lna too. With the
    divider ratio r = v_drain/v_out of the pad drive (copy a), the coupling capacitor's admittance is
    Ycc = i_out/(r v_out - v_drain), the drain's own load is Ycc (v_out - v_drain)/v_drain, and the
    coupling capacitor in series with the mixer gate adds Ycc (r - 1)/r.
    """
    freq = _frequency(freq_hz)
    i_out = _vector(i_out_c, "output drive current")
    v_out = _vector(v_out_c, "output voltage")
    v_drain = _vector(v_drain_c, "drain voltage")
    ratio_a = _vector(v_drain_a, "drain voltage of the pad drive") / _vector(v_out_a, "output voltage of the pad drive")
    _same_length(freq, ("output drive current", i_out), ("output voltage", v_out), ("drain voltage", v_drain),
                 ("divider ratio", ratio_a))
    across = ratio_a * v_out - v_drain
    if np.any(v_drain == 0) or np.any(across == 0) or np.any(ratio_a == 0):
        raise ExtractionError("drain reading leaves no tank")
    y_couple = i_out / across
    y_load = y_couple * ((v_out - v_drain) / v_drain + (ratio_a - 1) / ratio_a)
    w = 2 * np.pi * freq
    (g, c, inverse_l), _ = fit_complex([np.ones_like(w), 1j * w, 1 / (1j * w)], y_load)
    if inverse_l <= 1e6:
        raise ExtractionError("the tank fit gives no inductance below 1 uH")
    return {"g_tank": g, "c_tank": c, "l_tank": 1 / inverse_l, "y_load": y_load}


def cascode(freq_hz, v_drain_a, vgs_per_gate, v_gate_a, gm, y_load):
    """Current gain from M1's drain current to the tank, alpha/(1 + jw tau)."""
    freq = _frequency(freq_hz)
    v_drain = _vector(v_drain_a, "drain voltage")
    v_gs = _vector(vgs_per_gate, "vgs ratio") * _vector(v_gate_a, "gate voltage")
    y_load = _vector(y_load, "drain load")
    _same_length(freq, ("drain voltage", v_drain), ("vgs", v_gs), ("drain load", y_load))
    gain = -v_drain * y_load / (gm * v_gs)
    w = 2 * np.pi * freq
    (inverse, tau_over), _ = fit_complex([np.ones_like(w), 1j * w], 1 / gain)
    if inverse <= 0:
        raise ExtractionError("the cascode fit gives no positive current gain")
    return {"alpha": 1 / inverse, "tau": tau_over / inverse}


def output_load(freq_hz, v_out_a, v_drain_a):
    """Coupling capacitor into the mixer gate: v_drain/v_out = 1 + Cload/Cc - jGload/(wCc)."""
    freq = _frequency(freq_hz)
    ratio = _vector(v_drain_a, "drain voltage") / _vector(v_out_a, "output voltage")
    _same_length(freq, ("ratio", ratio))
    w = 2 * np.pi * freq
    (one_plus, g_ratio), _ = fit_complex([np.ones_like(w), -1j / w], ratio)
    return {"load_c_ratio": one_plus - 1, "load_g_ratio": g_ratio}


# PAD AND TRIGGER

def shunt(freq_hz, admittance, name):
    freq = _frequency(freq_hz)
    y = _vector(admittance, name)
    _same_length(freq, (name, y))
    w = 2 * np.pi * freq
    (g, c), _ = fit_complex([np.ones_like(w), 1j * w], y)
    return g, c


def feedthrough(freq_hz, v_out, v_gate):
    """Output over gate voltage of the unbiased LNA, fitted as j w K."""
    freq = _frequency(freq_hz)
    v_out = _vector(v_out, "output voltage")
    v_gate = _vector(v_gate, "gate voltage")
    _same_length(freq, ("output voltage", v_out), ("gate voltage", v_gate))
    if np.any(v_gate == 0):
        raise ExtractionError("a gate reading is zero")
    (k,), _ = fit_complex([1j * 2 * np.pi * freq], v_out / v_gate)
    return k


def bank_bits(freq_hz, pad_by_code):
    """Pad admittance at code 0, and the step that each bit adds, from codes 0, 1, 2, 4 and 8."""
    for code in [0] + [1 << k for k in range(BITS)]:
        if code not in pad_by_code:
            raise ExtractionError(f"no pad reading at match code {code}")
    g_pad, c_pad = shunt(freq_hz, pad_by_code[0], "pad admittance at code 0")
    steps = [shunt(freq_hz, _vector(pad_by_code[1 << k], f"pad admittance at code {1 << k}")
                   - _vector(pad_by_code[0], "pad admittance at code 0"), f"bit {k} step")
             for k in range(BITS)]
    return {"g_pad": g_pad, "c_pad": c_pad, "g_bit": [s[0] for s in steps], "c_bit": [s[1] for s in steps]}


# BIAS

def dac_steps(dac_by_code):
    """DAC current at code 0 and the step of each bit, from codes 0, 1, 2, 4 and 8."""
    for code in [0] + [1 << k for k in range(BITS)]:
        if code not in dac_by_code:
            raise ExtractionError(f"no DAC current at bias code {code}")
    zero = _real(dac_by_code[0], "DAC current at code 0")
    steps = [_real(dac_by_code[1 << k], f"DAC current at code {1 << k}") - zero for k in range(BITS)]
    if any(step <= 0 for step in steps):
        raise ExtractionError(f"a DAC step is not positive: {steps}")
    return {"i_dac_zero": zero, "i_dac_step": steps}


def mirror(dac_a, lna_a):
    """LNA current against DAC current, a straight line by least squares."""
    dac = _vector(dac_a, "DAC currents", complex_values=False)
    lna = _vector(lna_a, "LNA currents", complex_values=False)
    if dac.size != lna.size or dac.size < 2 or np.ptp(dac) == 0:
        raise ExtractionError("mirror fit needs two or more distinct DAC currents, one LNA current each")
    gain, offset = np.polyfit(dac, lna, 1)
    return {"mirror_gain": float(gain), "mirror_offset": float(offset)}


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ExtractionError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ExtractionError(f"{name} is not finite")
    return float(value)


# INPUT DEVICE IN THE NETLIST

def input_device_names(netlist_text, subckt="lna", nets=("cascode", "g", "source")):
    """Instance names of the input device: every transistor of the subcircuit on drain, gate and
    source nets, with continuation lines joined."""
    lines = re.sub(r"\n\+", " ", netlist_text).splitlines()
    names, inside = [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) > 5 and tuple(words[1:4]) == nets:
            names.append(words[0].lower())
    if not names:
        raise ExtractionError(f"no device of {subckt} on nets {' '.join(nets)}")
    return names


# PARAMETER FILE

ORDER = ["r_gate_coil", "l_gate_coil", "g_pad_lna", "c_pad_lna", "g_trigger", "c_trigger", "g_pad", "c_pad",
         "g_bit", "c_bit", "i_dac_zero", "i_dac_step", "mirror_gain", "mirror_offset",
         "mirror_gain_low", "mirror_offset_low",
         "g_gate_off", "c_gate_off", "g_trigger_off", "c_trigger_off", "g_pad_off", "c_pad_off",
         "g_bit_off", "c_bit_off", "feed_off", "i_lna_off", "i_power_down"]
BIT_NAMES = ("g_bit", "c_bit", "i_dac_step", "g_bit_off", "c_bit_off")
PER_CODE = ["gm", "c_gs", "r_g", "c_gate", "r_source", "l_source", "alpha", "tau", "g_tank", "c_tank",
            "l_tank", "load_c_ratio", "load_g_ratio",
            "gm_low", "c_gs_low", "r_g_low", "c_gate_low", "r_source_low", "l_source_low", "alpha_low", "tau_low"]

# Low gain moves M1's operating point and the cascode, not the tank or the output divider
LOW_GAIN = ["gm", "c_gs", "r_g", "c_gate", "r_source", "l_source", "alpha", "tau"]


def parameter_text(scalars, per_code):
    lines = []
    for name in ORDER:
        if name not in scalars:
            raise ExtractionError(f"parameter {name} missing")
        values = scalars[name] if isinstance(scalars[name], list) else [scalars[name]]
        lines += [f"{name} {k} {_real(v, name):.12e}" for k, v in enumerate(values)]
    for name in PER_CODE:
        for code in range(CODES):
            if code not in per_code or name not in per_code[code]:
                raise ExtractionError(f"parameter {name} missing at bias code {code}")
            lines.append(f"{name} {code} {_real(per_code[code][name], name):.12e}")
    return "\n".join(lines) + "\n"


# MODEL OUTPUT
# One line a point: "model EN LG BIAS MATCH FREQUENCY PAD_GAIN EMF_GAIN S11_RE S11_IM I_LNA I_POWER_DOWN".
# Points are returned by mode, (en, lg), and then by (bias, match, frequency).

MODES = ((1, 0), (1, 1), (0, 0), (0, 1))


def read_model(text):
    points = {mode: {} for mode in MODES}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "model":
            continue
        if len(words) != 12:
            raise ExtractionError(f"model line {number} has {len(words)} fields: {line!r}")
        try:
            en, lg, bias, match = (int(w) for w in words[1:5])
            values = [float(w) for w in words[5:]]
        except ValueError:
            raise ExtractionError(f"model line {number} is garbled: {line!r}") from None
        if ((en, lg) not in points or not (0 <= bias < CODES and 0 <= match < CODES)
                or not all(map(math.isfinite, values))):
            raise ExtractionError(f"model line {number} is out of range: {line!r}")
        key = (bias, match, round(values[0]))
        if key in points[(en, lg)]:
            raise ExtractionError(f"model line {number} repeats a point: {line!r}")
        points[(en, lg)][key] = {"pad_gain_db": values[1], "emf_gain_db": values[2],
                                 "reflection": complex(values[3], values[4]), "i_lna_a": values[5],
                                 "i_power_down_a": values[6]}
    expected = {(b, m, round(f)) for b in range(CODES) for m in range(CODES) for f in BAND_HZ}
    for mode, mode_points in points.items():
        if set(mode_points) != expected:
            raise ExtractionError(f"model output has {len(mode_points)} of {len(expected)} points "
                                  f"with en {mode[0]} and lg {mode[1]}")
    return points


# COMPARISON

def largest_error(model_db, transistor_db):
    """Largest absolute difference between two equal-length lists, and its index."""
    model = _vector(model_db, "model figures", complex_values=False)
    transistor = _vector(transistor_db, "transistor figures", complex_values=False)
    if model.size != transistor.size:
        raise ExtractionError("model and transistor lists differ in length")
    errors = np.abs(model - transistor)
    index = int(np.argmax(errors))
    return float(errors[index]), index
