"""Generates match_sweep_synthetic.csv, a made-up match sweep with no noise.

The sum of the gains at 2.40 and 2.48 GHz is a parabola that peaks at match code 9 and lies
0.25 dB lower at code 0. The two edges tilt against each other by 0.04 dB a code, which cancels
in the sum. The worst S11 from 2.40 to 2.48 GHz is -16 dB at code 9 and rises 1.5 dB a code on
either side.
"""
import csv
from pathlib import Path

PEAK = 9
SPAN_DB = 0.25

with open(Path(__file__).with_name("match_sweep_synthetic.csv"), "w", newline="") as file:
    writer = csv.writer(file, lineterminator="\n")
    writer.writerow(["code", "gain_240_db", "gain_248_db", "s11_worst_db"])
    for code in range(16):
        drop = SPAN_DB * ((code - PEAK) / PEAK) ** 2
        tilt = 0.04 * (code - PEAK)
        writer.writerow([code, f"{14.0 + tilt - drop / 2:.5f}", f"{13.6 - tilt - drop / 2:.5f}",
                         f"{-16 + 1.5 * abs(code - PEAK):.1f}"])
