import argparse
import math
import re
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.model import extract                                          # noqa: E402
from benches.tester.trimmed import GAIN_DROP_DB                            # noqa: E402
from trim import procedure as trim                                         # noqa: E402

MODEL_SOURCES = [ROOT / "model/wheat.sv", ROOT / "model/wheat_tb.sv"]
PARAMETER_FILE = "wheat_parameters.txt"
BAND = [round(f) for f in extract.BAND_HZ]
CENTRE = round(extract.CENTRE_HZ)

# Entries of each name, as the model's parameter loader expects them
BIT_NAMES = extract.BIT_NAMES
ENTRIES = {**{name: extract.BITS if name in BIT_NAMES else 1 for name in extract.ORDER},
           **{name: extract.CODES for name in extract.PER_CODE}}


class YieldError(Exception):
    pass


# PARAMETER FILES

def read_parameters(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise YieldError(f"cannot read {path}: {error}") from None

    values = {name: [None] * count for name, count in ENTRIES.items()}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path} line {number}"
        if len(words) != 3:
            raise YieldError(f"{where} has {len(words)} fields, not 'name index value': {line!r}")
        name, index, value = words
        if name not in values:
            raise YieldError(f"{where} names an unknown parameter {name}")
        try:
            index, value = int(index), float(value)
        except ValueError:
            raise YieldError(f"{where} is garbled: {line!r}") from None
        if not 0 <= index < ENTRIES[name]:
            raise YieldError(f"{where}: index {index} of {name} is outside 0 to {ENTRIES[name] - 1}")
        if not math.isfinite(value):
            raise YieldError(f"{where}: {name}[{index}] is not finite")
        if values[name][index] is not None:
            raise YieldError(f"{where}: {name}[{index}] is given twice")
        values[name][index] = value

    missing = [f"{name}[{k}]" for name, entries in values.items() for k, v in enumerate(entries) if v is None]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise YieldError(f"{path} lacks {shown}")
    return vector(values)


def vector(values):
    return np.concatenate([np.asarray(values[name], dtype=float) for name in ENTRIES])


def parameter_text(flat):
    values, start = {}, 0
    for name, count in ENTRIES.items():
        values[name] = [float(v) for v in flat[start:start + count]]
        start += count
    if start != len(flat):
        raise YieldError(f"a parameter set holds {len(flat)} values, not {start}")
    scalars = {name: values[name] if name in BIT_NAMES else values[name][0] for name in extract.ORDER}
    per_code = {code: {name: values[name][code] for name in extract.PER_CODE} for code in range(extract.CODES)}
    try:
        return extract.parameter_text(scalars, per_code)
    except extract.ExtractionError as error:
        raise YieldError(str(error)) from None


# DIES
# A die is the typical set, plus a uniform share of the step to one process corner drawn at random, plus
# mismatch with the covariance of the samples.

def draw_dies(nominal, corners, samples, count, seed):
    if not corners:
        raise YieldError("no process corner to draw from")
    if len(samples) < 2:
        raise YieldError(f"mismatch needs two or more samples, not {len(samples)}")
    samples = np.asarray(samples)
    spread = (samples - samples.mean(axis=0)) / math.sqrt(len(samples) - 1)
    steps = [corner - nominal for corner in corners]
    random = np.random.default_rng(seed)
    for _ in range(count):
        corner = int(random.integers(len(corners)))
        share = random.uniform()
        weights = random.standard_normal(len(samples))
        yield corner, share, nominal + share * steps[corner] + weights @ spread


# MODEL IN ICARUS

class Model:
    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.binary = self.folder / "wheat.vvp"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.call(["iverilog", "-g2012", "-o", str(self.binary)] + [str(s) for s in MODEL_SOURCES])

    def call(self, command):
        try:
            result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        except OSError as error:
            raise YieldError(f"cannot run {command[0]}: {error}") from None
        output = result.stdout + result.stderr

        # vvp exits 0 after $fatal, so its message is looked for as well
        if result.returncode != 0 or "FATAL" in output:
            raise YieldError(f"{command[0]} failed in {self.folder}:\n{output.strip()}")
        return result.stdout

    def run(self, flat):
        (self.folder / PARAMETER_FILE).write_text(parameter_text(flat))
        try:
            # the trim runs in high gain
            return extract.read_model(self.call(["vvp", "-n", str(self.binary)]))[(1, 0)]
        except extract.ExtractionError as error:
            raise YieldError(str(error)) from None


# TRIM ON THE MODEL

def trim_model(points):
    def measure_current(code):
        return 1e3 * points[(code, trim.NOMINAL_CODE, CENTRE)]["i_lna_a"]

    def measure_match(bias, match):
        gains = [points[(bias, match, f)]["emf_gain_db"] for f in BAND]
        reading = {"gain_240_db": gains[0], "gain_244_db": gains[1], "gain_248_db": gains[2],
                   "reflection_244": points[(bias, match, CENTRE)]["reflection"]}
        for fixture in ("inductive", "capacitive"):
            for f, label in ((BAND[0], "240"), (BAND[2], "248")):
                point = points[(bias, match, f)]
                reading[f"{fixture}_{label}_db"] = trim.fixture_gain_db(point["emf_gain_db"], point["reflection"],
                                                                          f, fixture)
        return reading

    return trim.trim_die(measure_current, measure_match, GAIN_DROP_DB)


def refusal_group(reason):
    text = str(reason)
    current = re.match(r"current (\S+) mA at bias code \d+ is outside", text)
    if current:
        side = "low" if float(current.group(1)) < trim.CURRENT_LOW_MA else "high"
        return f"current {side}, outside {trim.CURRENT_LOW_MA} to {trim.CURRENT_HIGH_MA} mA"
    gain = re.search(r"below the required (\S+) dB", text)
    if gain:
        return f"pad gain at 2.44 GHz below {gain.group(1)} dB"
    if " failed" in text:
        return "a reading failed"
    return text


# REPORT

def spread_line(name, values, unit, digits):
    figures = [np.min(values), np.percentile(values, 1), np.mean(values), np.percentile(values, 99),
               np.max(values)]
    return f"  {name:<26}" + "".join(f"{v:>10.{digits}f}" for v in figures) + f"  {unit}"


def histogram(name, codes, kept):
    counts = Counter(codes)
    lines = [f"{name} code kept:"]
    for code in range(min(counts), max(counts) + 1):
        share = counts[code] / kept
        lines.append(f"  {code:>2} {counts[code]:>5} {100 * share:5.1f} %  {'#' * round(50 * share)}".rstrip())
    return lines


def report(results, refusals, flags, options, commit):
    count = len(results) + len(refusals)
    lines = ["WHEAT trim yield on the real-number model",
             f"Commit {commit}, seed {options.seed}, {count} dies, gain drop {GAIN_DROP_DB:g} dB",
             f"Typical set: {options.nominal}",
             "Process corners:"]
    lines += [f"  {path}" for path in options.corner]
    lines += [f"Mismatch samples ({len(options.sample)}):"]
    lines += [f"  {path}" for path in options.sample]
    lines += [f"Parameter sets from: {run}" for run in options.run or []]
    lines.append("")

    lines.append(f"Kept {len(results)} of {count} dies ({100 * len(results) / count:.1f} %), "
                 f"refused {len(refusals)} ({100 * len(refusals) / count:.1f} %)")
    for group, number in Counter(refusal_group(r) for r in refusals).most_common():
        lines.append(f"  {number:>5} {100 * number / count:5.1f} %  {group}")
    if flags:
        lines.append(f"Kept with a code at the end of its range: {flags}")
    if not results:
        return "\n".join(lines) + "\n"

    lines.append("")
    lines += histogram("Bias", [r.bias_code for r in results], len(results))
    lines += histogram("Match", [r.match_code for r in results], len(results))
    lines.append("")
    lines.append(f"{'Kept dies':<28}" + "".join(f"{h:>10}" for h in ("min", "1 %", "mean", "99 %", "max")))
    lines.append(spread_line("LNA current", [r.current_ma for r in results], "mA", 4))
    lines.append(spread_line("pad gain at 2.44 GHz", [r.pad_gain_db for r in results], "dB", 2))
    return "\n".join(lines) + "\n"


def describe_commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise YieldError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def run(options):
    nominal = read_parameters(options.nominal)
    corners = [read_parameters(path) for path in options.corner]
    samples = [read_parameters(path) for path in options.sample]
    commit = describe_commit()

    with tempfile.TemporaryDirectory() as scratch:
        model = Model(options.scratch or scratch)
        results, refusals, flags = [], [], 0
        for number, (_, _, die) in enumerate(draw_dies(nominal, corners, samples, options.dies, options.seed)):
            try:
                points = model.run(die)
            except YieldError as error:
                raise YieldError(f"die {number}: {error}") from None
            try:
                result = trim_model(points)
            except trim.DieRefused as reason:
                refusals.append(reason)
                continue
            results.append(result)
            flags += bool(result.flags)
    return report(results, refusals, flags, options, commit)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 model/yield.py",
        description="Trim many drawn dies on the real-number model and report what the trim keeps.")
    parser.add_argument("--nominal", required=True, help="parameter file of the typical corner")
    parser.add_argument("--corner", nargs="+", required=True, help="parameter files of the process corners")
    parser.add_argument("--sample", nargs="+", required=True, help="parameter files of the mismatch samples")
    parser.add_argument("--dies", type=int, default=500, help="dies to draw (500)")
    parser.add_argument("--seed", type=int, default=1, help="seed of the draw (1)")
    parser.add_argument("--out", help="file for the report, besides standard output")
    parser.add_argument("--scratch", help="folder for the model's runs (a temporary one if not given)")
    parser.add_argument("--run", action="append", help="a command that made parameter files, for the report")
    options = parser.parse_args(argv)
    if options.dies < 1:
        parser.error("--dies must be 1 or more")

    try:
        text = run(options)
    except (YieldError, trim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    if options.out:
        Path(options.out).parent.mkdir(parents=True, exist_ok=True)
        Path(options.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
