"""Figures of the review runs over corners, from the logs of their signoff sim run folders."""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)

CURRENT_LOW_MA = 2.375
CURRENT_HIGH_MA = 2.625
NOMINAL_IREF_UA = 10.0
TURN_ON_SHARE = 0.01          # diode conduction against the PA's peak current
FIRST_SPARE, LAST_SPARE = 1, 14


class SummaryError(Exception):
    pass


# LOGS

def figures(text):
    """Every 'name = number' line; a name printed twice keeps its last value."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def read_run(path, needed):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SummaryError(f"cannot read {path}: {error}") from None
    values = figures(text)
    missing = [name for name in needed if name not in values]
    if missing:
        raise SummaryError(f"{path}: no {', '.join(missing)}")
    for name in needed:
        if not math.isfinite(values[name]):
            raise SummaryError(f"{path}: {name} is not finite")
    return values


def corner_of(folder_name):
    """The corner that a run folder of signoff sim belongs to, from its name."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder_name == corner or folder_name.startswith(corner + "_"):
            return corner
    raise SummaryError(f"run folder {folder_name} names no corner")


def runs(out_folders, bench, log_name):
    """(corner, log) of every run of bench under one or more --out folders of signoff sim."""
    if isinstance(out_folders, (str, Path)):
        out_folders = [out_folders]
    found = []
    for out in out_folders:
        bench_folder = Path(out, "spec", bench)
        folders = sorted(path for path in bench_folder.glob("*") if path.is_dir())
        if not folders:
            raise SummaryError(f"no run folders in {bench_folder}")
        found.extend((corner_of(folder.name), folder / log_name) for folder in folders)
    return found


def check_corners(found, corners=CORNERS):
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise SummaryError(f"no run at {', '.join(missing)}")


# INTERPOLATION

def crossing(x_values, y_values, level, start):
    """Where y first reaches level, walking from index start outward in the order given.

    x_values and y_values are in walking order (start first). Linear between the runs; None when y stays
    on the starting side up to the last run.
    """
    if len(x_values) != len(y_values) or not x_values:
        raise SummaryError("crossing needs equal, non-empty lists")
    side = y_values[start] - level
    if side == 0:
        return x_values[start]
    for k in range(start + 1, len(x_values)):
        here = y_values[k] - level
        if here == 0:
            return x_values[k]
        if (here > 0) != (side > 0):
            y0, y1 = y_values[k - 1], y_values[k]
            x0, x1 = x_values[k - 1], x_values[k]
            return x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    return None


def window(x_values, y_values, low, high, nominal):
    """The x range around nominal over which low <= y <= high, linear between the runs.

    Each end is None when y is still inside the window at the last run on that side.
    """
    points = sorted(zip(x_values, y_values))
    if len({x for x, _ in points}) != len(points):
        raise SummaryError("two runs at the same x")
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    if nominal not in xs:
        raise SummaryError(f"no run at the nominal {nominal:g}")
    centre = xs.index(nominal)
    if not low <= ys[centre] <= high:
        raise SummaryError(f"{ys[centre]:g} at the nominal {nominal:g} is outside {low:g} to {high:g}")
    ends = []
    for order in (range(centre, -1, -1), range(centre, len(xs))):
        walk_x = [xs[k] for k in order]
        walk_y = [ys[k] for k in order]
        found = [value for value in (crossing(walk_x, walk_y, low, 0), crossing(walk_x, walk_y, high, 0))
                 if value is not None]
        ends.append(min(found, key=lambda value: abs(value - nominal)) if found else None)
    return tuple(ends)


def common_window(windows):
    """The range inside every corner's window; an open end stays open only if it is open everywhere."""
    if not windows:
        raise SummaryError("no windows to combine")
    lows = [low for low, _ in windows.values()]
    highs = [high for _, high in windows.values()]
    low = max((value for value in lows if value is not None), default=None)
    high = min((value for value in highs if value is not None), default=None)
    return low, high


def interpolate(x_values, y_values, x):
    """Linear between the two runs around x, which must lie inside the runs."""
    points = sorted(zip(x_values, y_values))
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (x - x0) * (y1 - y0) / (x1 - x0)
    raise SummaryError(f"{x:g} lies outside the runs")


def turn_on_power(powers_dbm, shares, threshold=TURN_ON_SHARE):
    """The lowest power at which the share reaches threshold, log-linear between the runs; None if never."""
    points = sorted(zip(powers_dbm, shares))
    if len(points) < 2:
        raise SummaryError("a turn-on needs two powers or more")
    if points[0][1] >= threshold:
        raise SummaryError(f"the diode conducts {points[0][1]:.3g} of the PA current at the lowest power")
    for (p0, s0), (p1, s1) in zip(points, points[1:]):
        if s1 >= threshold:
            # A share of 0 or less lies in the floor of the displacement subtraction and has no logarithm,
            # so the last power known to stay under is returned.
            if s0 <= 0:
                return p0
            return p0 + (math.log10(threshold) - math.log10(s0)) * (p1 - p0) / (math.log10(s1) - math.log10(s0))
    return None


# RUNS

def esd_summary(folder):
    needed = ("pa_dbm", "esd", "rf_min_v", "pa_peak_ma", "esd_down_peak_ma", "esd_up_peak_ma", "tx_loss_db")
    rows = []
    for corner, log in runs(folder, "esd", "run.log"):
        values = read_run(log, needed)
        if values["pa_peak_ma"] <= 0:
            raise SummaryError(f"{log}: PA peak current is not positive")
        share = max(values["esd_down_peak_ma"], values["esd_up_peak_ma"]) / values["pa_peak_ma"]
        rows.append(dict(corner=corner, esd=int(round(values["esd"])), pa_dbm=values["pa_dbm"],
                         rf_min_v=values["rf_min_v"], pa_peak_ma=values["pa_peak_ma"],
                         esd_down_peak_ma=values["esd_down_peak_ma"], esd_up_peak_ma=values["esd_up_peak_ma"],
                         share=share, tx_loss_db=values["tx_loss_db"]))
    with_pair = [row for row in rows if row["esd"] == 1]
    check_corners({row["corner"] for row in with_pair})
    lines = []
    turn_ons = {}
    for corner in CORNERS:
        mine = [row for row in with_pair if row["corner"] == corner]
        turn_ons[corner] = turn_on_power([row["pa_dbm"] for row in mine], [row["share"] for row in mine])
        value = turn_ons[corner]
        if value is None:
            lines.append(f"# {corner}: the pair stays under turn-on up to {max(r['pa_dbm'] for r in mine):g} dBm")
        else:
            ordered = sorted(mine, key=lambda row: row["pa_dbm"])
            rf_min = interpolate([row["pa_dbm"] for row in ordered], [row["rf_min_v"] for row in ordered], value)
            lines.append(f"turn_on_dbm_{corner} = {value:.2f}")
            lines.append(f"turn_on_rf_min_v_{corner} = {rf_min:.3f}")
        for esd in (1, 0):
            at_four = [row for row in rows if row["corner"] == corner and row["esd"] == esd and row["pa_dbm"] == 4]
            if at_four:
                lines.append(f"tx_loss_4dbm_{'esd' if esd else 'bare'}_db_{corner} = {at_four[0]['tx_loss_db']:.3f}")
    known = [value for value in turn_ons.values() if value is not None]
    if known:
        lines.append(f"turn_on_dbm_worst = {min(known):.2f}")
    return rows, lines


def iref_summary(folder):
    points = (("8ua", 8.0), ("9ua", 9.0), ("10ua", 10.0), ("11ua", 11.0), ("12ua", 12.0))
    needed = [f"i_lna_{name}_ma" for name, _ in points] + [
        "bias_code", "match_code", "i_lna_open_ma", "gain_open_db", "open_refused"]
    rows, windows, lines = [], {}, []
    found = set()
    for corner, log in runs(folder, "iref", "command.log"):
        values = read_run(log, needed)
        found.add(corner)
        currents = [values[f"i_lna_{name}_ma"] for name, _ in points]
        irefs = [iref for _, iref in points]
        windows[corner] = window(irefs, currents, CURRENT_LOW_MA, CURRENT_HIGH_MA, NOMINAL_IREF_UA)
        row = dict(corner=corner, bias_code=int(values["bias_code"]), match_code=int(values["match_code"]))
        row.update({f"i_lna_{name}_ma": values[f"i_lna_{name}_ma"] for name, _ in points})
        row.update(i_lna_open_ma=values["i_lna_open_ma"], gain_open_db=values["gain_open_db"],
                   open_refused=int(values["open_refused"]),
                   iref_low_ua=windows[corner][0], iref_high_ua=windows[corner][1])
        rows.append(row)
        if not values["open_refused"]:
            lines.append(f"# {corner}: the trim kept a die with iref open")
    check_corners(found)
    low, high = common_window(windows)
    for corner in CORNERS:
        corner_low, corner_high = windows[corner]
        lines.append(f"iref_low_ua_{corner} = {corner_low:.3f}" if corner_low is not None
                     else f"# {corner}: in the window down to 8 uA")
        lines.append(f"iref_high_ua_{corner} = {corner_high:.3f}" if corner_high is not None
                     else f"# {corner}: in the window up to 12 uA")
    lines.append(f"iref_low_ua = {low:.3f}" if low is not None else "# iref_low_ua: below 8 uA at every corner")
    lines.append(f"iref_high_ua = {high:.3f}" if high is not None else "# iref_high_ua: above 12 uA at every corner")
    lines.append(f"open_refused_all = {int(all(row['open_refused'] for row in rows))}")
    lines.append(f"gain_open_db_max = {max(row['gain_open_db'] for row in rows):.2f}")
    return rows, lines


def package_search_summary(folder):
    """The ends over the corners searched, which need not be all five."""
    ends = {}
    for corner, log in runs(folder, "package_search", "command.log"):
        ends[corner] = read_run(log, ("c_pin_end_ff", "l_package_end_nh"))
    searched = [corner for corner in CORNERS if corner in ends]
    lines = [f"# searched at {', '.join(searched)}"]
    for name in ("c_pin_end_ff", "l_package_end_nh"):
        for corner in searched:
            lines.append(f"{name}_{corner} = {ends[corner][name]:.4g}")
        if any(ends[corner][name] < 0 for corner in searched):
            lines.append(f"# {name}: some corner has no spare code without a package")
        lines.append(f"{name} = {min(ends[corner][name] for corner in searched):.4g}")
    rows = [dict(corner=corner, **ends[corner]) for corner in searched]
    return rows, lines


def package_summary(folder):
    needed = ("c_pin_ff", "l_package_nh", "spare")
    rows = []
    for corner, log in runs(folder, "package", "command.log"):
        values = read_run(log, needed)
        row = dict(corner=corner, c_pin_ff=values["c_pin_ff"], l_package_nh=values["l_package_nh"],
                   spare=int(values["spare"]))
        for name in ("bias_code", "match_code", "s11_db", "gain_db"):
            row[name] = values.get(name)
        if row["spare"] and any(row[name] is None for name in ("bias_code", "match_code", "s11_db")):
            raise SummaryError(f"{log}: a trimmed die without its codes or S11")
        rows.append(row)
    lines = []
    for point in sorted({(row["c_pin_ff"], row["l_package_nh"]) for row in rows}):
        mine = {row["corner"]: row for row in rows if (row["c_pin_ff"], row["l_package_nh"]) == point}
        check_corners(mine)
        tag = f"c{point[0]:.4g}ff_l{point[1]:.4g}nh".replace(".", "p")
        for corner in CORNERS:
            row = mine[corner]
            if row["bias_code"] is None:
                lines.append(f"# {tag} {corner}: refused")
            else:
                lines.append(f"# {tag} {corner}: codes {row['bias_code']:.0f}, {row['match_code']:.0f}, "
                             f"S11 {row['s11_db']:.2f} dB")
        lines.append(f"spare_{tag} = {int(all(row['spare'] for row in mine.values()))}")
        lines.append(f"s11_db_{tag} = {max(row['s11_db'] for row in mine.values() if row['s11_db'] is not None):.2f}"
                     if any(row["s11_db"] is not None for row in mine.values()) else f"# {tag}: no S11")
    return rows, lines


STEADY_FIGURES = ("level_dbm", "early_gain_db", "late_gain_db", "ramp_gain_db", "late_less_ramp_db",
                  "late_less_early_db", "compression_db", "v_device_v", "ramp_v_device_v", "g_min_v",
                  "g_mean_v", "ramp_g_min_v")


def steady_summary(folder):
    """Each corner's steady tones, at the ramp's P1dB and at the largest input, against the ramp."""
    rows, lines = [], []
    for corner, log in runs(folder, "steady", "command.log"):
        # the P1dB tone may be left out; the largest input never is
        tones = [tone for tone in ("p1db", "largest")
                 if tone == "largest" or f"{tone}_level_dbm" in read_run(log, [])]
        values = read_run(log, ["ramp_p1db_dbm"] + [f"{tone}_{name}" for tone in tones for name in STEADY_FIGURES])
        for tone in tones:
            row = dict(corner=corner, tone=tone)
            row.update({name: values[f"{tone}_{name}"] for name in STEADY_FIGURES})
            rows.append(row)
            lines.append(f"# {corner}, {tone}: {row['level_dbm']:.2f} dBm, steady less ramp "
                         f"{row['late_less_ramp_db']:+.2f} dB, device {row['v_device_v']:.3f} V "
                         f"(ramp {row['ramp_v_device_v']:.3f} V), g down to {row['g_min_v']:.2f} V")
            for name in ("late_less_ramp_db", "late_less_early_db", "v_device_v", "g_min_v"):
                lines.append(f"{tone}_{name}_{corner} = {row[name]:.4g}")
    if not rows:
        raise SummaryError("no steady runs")
    return rows, lines


SUMMARIES = {"esd": esd_summary, "iref": iref_summary, "package_search": package_search_summary,
             "package": package_summary, "steady": steady_summary}


def write(rows, lines, out, run):
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out.with_suffix(".csv"), "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    text = "\n".join([f"# {run}"] + lines) + "\n"
    out.with_suffix(".txt").write_text(text)
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", choices=sorted(SUMMARIES))
    parser.add_argument("folder", type=Path, nargs="+", help="the --out folders of signoff sim")
    parser.add_argument("--out", type=Path, required=True, help="path without suffix for the .csv and .txt")
    parser.add_argument("--command", default="", help="the command and commit, for the first line")
    arguments = parser.parse_args()
    try:
        rows, lines = SUMMARIES[arguments.run](arguments.folder)
    except SummaryError as error:
        sys.exit(f"summary: {error}")
    print(write(rows, lines, arguments.out, arguments.command), end="")


if __name__ == "__main__":
    main()
