import math
import numbers
from dataclasses import dataclass

import numpy as np

CODES = 16
NOMINAL_CODE = 8
TARGET_CURRENT_MA = 2.5
CURRENT_LOW_MA = 2.375
CURRENT_HIGH_MA = 2.625
MIN_PAD_GAIN_DB = 15.0
MATCH_KEYS = ("gain_240_db", "gain_244_db", "gain_248_db", "reflection_244",
              "inductive_240_db", "inductive_248_db", "capacitive_240_db", "capacitive_248_db")

# TESTER PORT AND DETUNING FIXTURES
# The port reads the band-edge gains twice more, once through a series inductor and once through a series
# capacitor, each of 100 Ohm at 2.44 GHz. Near the match the plain port's gain moves only in the second
# order of the pad's detuning, but the three readings together give the impedance past the port.
TESTER_OHM = 50.0
TESTER_BLOCK_F = 10e-12
FIXTURE_INDUCTANCE_H = 6.52e-9
FIXTURE_CAPACITANCE_F = 0.652e-12


class TrimError(Exception):
    pass


class DieRefused(Exception):
    pass


@dataclass
class TrimResult:
    bias_code: int
    match_code: int
    current_ma: float
    currents_ma: list
    pad_gain_db: float
    required_gain_db: float
    flags: list


# INPUT CHECKS

def _number(value, name, kind, cast):
    if value is None:
        raise TrimError(f"{name} has no value")
    if isinstance(value, bool) or not isinstance(value, kind):
        raise TrimError(f"{name} is not a number: {value!r}")
    value = cast(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise TrimError(f"{name} is not finite: {value!r}")
    return value


def _real(value, name):
    return _number(value, name, numbers.Real, float)


def _complex(value, name):
    return _number(value, name, numbers.Complex, complex)


def _series(values, name, convert=_real, count=None):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise TrimError(f"{name} is not a list of numbers")
    if count is not None and len(values) != count:
        raise TrimError(f"{name} has {len(values)} values, expected {count}")
    if len(values) == 0:
        raise TrimError(f"{name} is empty")

    # numeric arrays are checked whole to keep long transient records fast
    kinds = "iuf" if convert is _real else "iufc"
    if isinstance(values, np.ndarray) and values.ndim == 1 and values.dtype.kind in kinds:
        if not np.all(np.isfinite(values)):
            raise TrimError(f"{name} holds a value that is not finite")
        return values.astype(float if convert is _real else complex)
    return np.array([convert(v, f"{name}[{i}]") for i, v in enumerate(values)])


# MEASUREMENTS

def supply_current_ma(time_s, current_a, start_s, stop_s):
    time = _series(time_s, "time")
    current = _series(current_a, "current", count=len(time))
    start = _real(start_s, "window start")
    stop = _real(stop_s, "window stop")
    if np.any(np.diff(time) <= 0):
        raise TrimError("time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise TrimError(
            f"window {start:g} to {stop:g} s is not inside the record ({time[0]:g} to {time[-1]:g} s)")

    # window edges interpolated, then trapezoids
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    charge = np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2)

    # ngspice gives a delivering source a negative branch current
    return float(-1e3 * charge / (stop - start))


def gain_db_at(freq_hz, response, f_hz):
    freq = _series(freq_hz, "frequency")
    values = _series(response, "response", convert=_complex, count=len(freq))
    f = _real(f_hz, "frequency")
    if np.any(np.diff(freq) <= 0):
        raise TrimError("frequency does not increase")
    if not freq[0] <= f <= freq[-1]:
        raise TrimError(f"{f:g} Hz is outside the record ({freq[0]:g} to {freq[-1]:g} Hz)")

    def decibels(k):
        if values[k] == 0:
            raise TrimError(f"response is zero at {freq[k]:g} Hz")
        return 20 * math.log10(abs(values[k]))

    upper = int(np.searchsorted(freq, f))
    if freq[upper] == f:
        return decibels(upper)
    lower = upper - 1
    share = (f - freq[lower]) / (freq[upper] - freq[lower])
    return decibels(lower) + share * (decibels(upper) - decibels(lower))


def pad_gain_db(emf_gain_db, reflection):
    gain = _real(emf_gain_db, "EMF gain")
    g = _complex(reflection, "reflection")
    if abs(1 + g) == 0:
        raise TrimError("reflection of -1 leaves no voltage at the pad")
    return gain - 20 * math.log10(abs(1 + g) / 2)


def fixture_gain_db(emf_gain_db, reflection, frequency_hz, fixture):
    """EMF gain through the fixture, from the plain port's gain and reflection at the same frequency."""
    gain = _real(emf_gain_db, "EMF gain")
    g = _complex(reflection, "reflection")
    f = _real(frequency_hz, "frequency")
    if f <= 0:
        raise TrimError(f"frequency of {f:g} Hz is not positive")
    if fixture == "inductive":
        reactance = 2 * math.pi * f * FIXTURE_INDUCTANCE_H
    elif fixture == "capacitive":
        reactance = -1 / (2 * math.pi * f * FIXTURE_CAPACITANCE_F)
    else:
        raise TrimError(f"no fixture named {fixture!r}")

    # the series element adds to the source: Z + R = 2R/(1 - g) seen from the EMF
    total = 2 * TESTER_OHM
    return gain + 20 * math.log10(abs(total / (total + 1j * reactance * (1 - g))))


# PICKS

def pick_bias_code(currents_ma):
    currents = _series(currents_ma, "currents", count=CODES)

    # distance rounded so that float noise cannot break a tie
    def rank(code):
        return (round(abs(currents[code] - TARGET_CURRENT_MA), 9), abs(code - NOMINAL_CODE), code)

    return min(range(CODES), key=rank)


def port_impedance(plain_db, inductive_db, capacitive_db, frequency_hz):
    """Impedance past the tester's 50 Ohm at every code, from its gains through the three fixtures.

    With A the port's impedance plus 50 Ohm, a fixture of reactance X divides the gain by
    abs(A + jX) / abs(A). Both fixtures together give abs(A) and its imaginary part.
    """
    plain = _series(plain_db, "plain gain", count=CODES)
    inductive = _series(inductive_db, "inductive gain", count=CODES)
    capacitive = _series(capacitive_db, "capacitive gain", count=CODES)
    f = _real(frequency_hz, "frequency")
    if f <= 0:
        raise TrimError(f"frequency of {f:g} Hz is not positive")
    x_l = 2 * math.pi * f * FIXTURE_INDUCTANCE_H
    x_c = -1 / (2 * math.pi * f * FIXTURE_CAPACITANCE_F)

    # per code: 10^((plain - fixture)/10) - 1 = (2 X Im(A) + X^2) / abs(A)^2, linear in 1/abs(A)^2 and Im(A)/abs(A)^2
    p = 10 ** ((plain - inductive) / 10) - 1
    q = 10 ** ((plain - capacitive) / 10) - 1
    determinant = 2 * x_l * x_c * (x_l - x_c)
    inverse_square = (2 * x_c * p - 2 * x_l * q) / determinant
    scaled_imaginary = (x_l ** 2 * q - x_c ** 2 * p) / determinant
    impedances = []
    for code in range(CODES):
        if not inverse_square[code] > 0:
            raise TrimError(f"fixture gains at code {code} give no port impedance")
        imaginary = scaled_imaginary[code] / inverse_square[code]
        real_square = 1 / inverse_square[code] - imaginary ** 2
        if not real_square > 0:
            raise TrimError(f"fixture gains at code {code} give a port impedance with no real part")
        impedances.append(complex(math.sqrt(real_square) - TESTER_OHM, imaginary))
    return np.array(impedances)


def pick_match_code(plain_240_db, plain_248_db, inductive_240_db, inductive_248_db,
                    capacitive_240_db, capacitive_248_db):
    codes = np.arange(CODES) - (CODES - 1) / 2
    centre = np.zeros(CODES, dtype=complex)
    for f, plain, inductive, capacitive in ((2.40e9, plain_240_db, inductive_240_db, capacitive_240_db),
                                            (2.48e9, plain_248_db, inductive_248_db, capacitive_248_db)):
        block = 1j / (2 * math.pi * f * TESTER_BLOCK_F)
        pad = 1 / (port_impedance(plain, inductive, capacitive, f) + block)

        # Each code adds one unit's susceptance at the pad and hardly any loss, so a constant conductance and
        # a straight susceptance through all 16 codes smooth a tester's 0.05 dB of reading noise.
        fitted = np.mean(pad.real) + 1j * np.polyval(np.polyfit(codes, pad.imag, 1), codes)
        centre += (1 / fitted - block) / 2

    # the mean of the band edges stands for 2.44 GHz
    reflection = np.abs((centre - TESTER_OHM) / (centre + TESTER_OHM))
    return int(min(range(CODES), key=lambda code: (round(reflection[code], 12), abs(code - NOMINAL_CODE), code)))


# PROCEDURE

def _reading(measure, name, *codes):
    try:
        value = measure(*codes)
    except DieRefused:
        raise
    except Exception as error:
        raise DieRefused(f"{name} failed: {error}") from error
    if value is None:
        raise DieRefused(f"{name} failed: no value")
    return value


def trim_die(measure_current, measure_match, gain_drop_db):
    drop = _real(gain_drop_db, "gain drop")
    if drop < 0:
        raise TrimError(f"gain drop of {drop:g} dB is negative")
    required = MIN_PAD_GAIN_DB + drop

    # bias code from supply current
    currents = []
    for code in range(CODES):
        value = _reading(measure_current, f"current reading at bias code {code}", code)
        try:
            currents.append(_real(value, f"current at bias code {code}"))
        except TrimError as error:
            raise DieRefused(str(error)) from None
    bias = pick_bias_code(currents)
    current = currents[bias]
    if not CURRENT_LOW_MA <= current <= CURRENT_HIGH_MA:
        raise DieRefused(
            f"current {current:.4f} mA at bias code {bias} is outside "
            f"{CURRENT_LOW_MA} to {CURRENT_HIGH_MA} mA")

    # match code from the gains at the band edges
    readings = {key: [] for key in MATCH_KEYS}
    for code in range(CODES):
        name = f"match reading at bias code {bias}, match code {code}"
        reading = _reading(measure_match, name, bias, code)
        try:
            for key in MATCH_KEYS:
                if key not in reading:
                    raise TrimError(f"{name} has no {key}")
                convert = _complex if key == "reflection_244" else _real
                readings[key].append(convert(reading[key], f"{key} at match code {code}"))
        except (TrimError, TypeError) as error:
            raise DieRefused(str(error)) from None
    try:
        match = pick_match_code(readings["gain_240_db"], readings["gain_248_db"],
                                readings["inductive_240_db"], readings["inductive_248_db"],
                                readings["capacitive_240_db"], readings["capacitive_248_db"])
    except TrimError as error:
        raise DieRefused(str(error)) from None

    # pad gain at the kept codes
    try:
        pad = pad_gain_db(readings["gain_244_db"][match], readings["reflection_244"][match])
    except TrimError as error:
        raise DieRefused(f"{error} at match code {match}") from None
    if pad < required:
        raise DieRefused(
            f"pad gain {pad:.2f} dB at 2.44 GHz and match code {match} is below the required "
            f"{required:.2f} dB ({MIN_PAD_GAIN_DB:g} dB plus a drop of {drop:g} dB)")

    flags = [f"{name} code {code} is at the end of its range"
             for name, code in (("bias", bias), ("match", match)) if code in (0, CODES - 1)]
    return TrimResult(bias, match, current, currents, pad, required, flags)
