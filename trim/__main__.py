import argparse
import json
import numbers
import sys

from .procedure import CODES, DieRefused, TrimError, trim_die

GAINS = ("gain_240_db", "gain_244_db", "gain_248_db",
         "inductive_240_db", "inductive_248_db", "capacitive_240_db", "capacitive_248_db")
LISTS = GAINS + ("reflection_244_re", "reflection_244_im")


def load_record(path):
    try:
        with open(path, encoding="utf-8") as file:
            record = json.load(file)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TrimError(f"cannot read {path}: {error}") from None

    # shape of the record
    if not isinstance(record, dict) or not isinstance(record.get("match"), dict):
        raise TrimError("the record needs an object with i_lna_ma and match")
    match = record["match"]
    named = [("i_lna_ma", record.get("i_lna_ma"))] + [(f"match.{key}", match.get(key)) for key in LISTS]
    for name, values in named:
        if not isinstance(values, list) or len(values) != CODES:
            raise TrimError(f"{name} must be a list of {CODES} readings")
    bias = match.get("bias_code")
    if isinstance(bias, bool) or not isinstance(bias, int) or not 0 <= bias < CODES:
        raise TrimError(f"match.bias_code must be a code from 0 to {CODES - 1}, not {bias!r}")
    return record


def measurements(record):
    match = record["match"]

    def measure_current(code):
        return record["i_lna_ma"][code]

    def measure_match(bias, code):
        if bias != match["bias_code"]:
            raise DieRefused(
                f"match readings were taken at bias code {match['bias_code']}, "
                f"but the procedure keeps bias code {bias}")
        real = match["reflection_244_re"][code]
        imaginary = match["reflection_244_im"][code]
        readable = all(isinstance(part, numbers.Real) and not isinstance(part, bool)
                       for part in (real, imaginary))
        reading = {key: match[key][code] for key in GAINS}
        reading["reflection_244"] = complex(real, imaginary) if readable else None
        return reading

    return measure_current, measure_match


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m trim",
        description="Trim one WHEAT die from its recorded readings.",
        epilog="Exit 0 for a trimmed die, 1 for a refused die (a failed reading included), "
               "2 for a record or option that cannot be read.")
    parser.add_argument("record", help="JSON record of the die's readings")
    parser.add_argument("--gain-drop-db", type=float, required=True,
                        help="simulated drop of gain to the worst supply and temperature, in dB")
    options = parser.parse_args(argv)

    try:
        record = load_record(options.record)
        result = trim_die(*measurements(record), options.gain_drop_db)
    except DieRefused as reason:
        print(f"refused: {reason}", file=sys.stderr)
        return 1
    except TrimError as reason:
        print(f"error: {reason}", file=sys.stderr)
        return 2

    print(f"bias_code = {result.bias_code}")
    print(f"match_code = {result.match_code}")
    print(f"current_ma = {result.current_ma:.4f}")
    print(f"pad_gain_db = {result.pad_gain_db:.3f}")
    for flag in result.flags:
        print(f"flag: {flag}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
