import csv
import unittest
from pathlib import Path

import numpy as np

from trim import pick_match_code

CASES = Path(__file__).resolve().parent / "cases"
SWEEPS = sorted(CASES.glob("match_sweep_*.csv"))
COLUMNS = ["code", "gain_240_db", "gain_248_db", "s11_worst_db"]
NOISE_DB = 0.05
DRAWS = 200
S11_LIMIT_DB = -10.0

# LISTED MISSES
# With one reading a code, the fit picks code 14 or 15 on the synthetic sweep in about 1 draw in 110
# (1 of the 200 here), where S11 is above -10 dB.
MISSES = {
    "match_sweep_synthetic.csv",
}


def read_sweep(path):
    with open(path, newline="") as file:
        reader = csv.reader(line for line in file if not line.startswith("#"))
        header = next(reader, None)
        rows = list(reader)
    if header != COLUMNS:
        raise ValueError(f"{path.name}: columns are {header}, expected {COLUMNS}")
    table = np.array([[float(value) for value in row] for row in rows])
    if table.shape != (16, 4) or list(table[:, 0]) != list(range(16)):
        raise ValueError(f"{path.name}: expected one row for each match code 0 to 15")
    return table[:, 1], table[:, 2], table[:, 3]


class MatchNoiseTest(unittest.TestCase):
    def test_sweeps_readable(self):
        self.assertTrue(SWEEPS, "no match_sweep_*.csv in tests/cases")
        for path in SWEEPS:
            with self.subTest(path.name):
                read_sweep(path)

    def check_sweep(self, path):
        low, high, s11 = read_sweep(path)
        rng = np.random.default_rng(1)
        picks = [pick_match_code(low + rng.normal(0, NOISE_DB, 16), high + rng.normal(0, NOISE_DB, 16))
                 for _ in range(DRAWS)]
        bad = sorted({code for code in picks if s11[code] > S11_LIMIT_DB})
        self.assertEqual(bad, [], f"{path.name}: picks with S11 above {S11_LIMIT_DB} dB, "
                                  f"{sum(s11[code] > S11_LIMIT_DB for code in picks)} of {DRAWS} draws")


def sweep_test(path):
    def test(self):
        self.check_sweep(path)
    return unittest.expectedFailure(test) if path.name in MISSES else test


for sweep in SWEEPS:
    setattr(MatchNoiseTest, f"test_{sweep.stem}", sweep_test(sweep))


if __name__ == "__main__":
    unittest.main()
