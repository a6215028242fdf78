import csv
import unittest
from pathlib import Path

import numpy as np

from trim import pick_match_code

CASES = Path(__file__).resolve().parent / "cases"
SWEEPS = sorted(CASES.glob("match_sweep_*.csv"))
COLUMNS = ["code", "gain_240_db", "gain_248_db", "inductive_240_db", "inductive_248_db", "capacitive_240_db",
           "capacitive_248_db", "s11_244_db", "s11_worst_db"]
GAIN_COLUMNS = [1, 2, 3, 4, 5, 6]
NOISE_DB = 0.05
DRAWS = 200
S11_LIMIT_DB = -10.0

# LISTED MISSES
# None at present. The synthetic sweep was one while the pick fitted a parabola to the plain port's gains,
# and the ff_hot sweep was one before the bank was recentred, when its S11 lay within 0.5 dB over four
# codes. Both now pass.
MISSES = set()


def read_sweep(path):
    with open(path, newline="") as file:
        reader = csv.reader(line for line in file if not line.startswith("#"))
        header = next(reader, None)
        rows = list(reader)
    if header != COLUMNS:
        raise ValueError(f"{path.name}: columns are {header}, expected {COLUMNS}")
    table = np.array([[float(value) for value in row] for row in rows])
    if table.shape != (16, len(COLUMNS)) or list(table[:, 0]) != list(range(16)):
        raise ValueError(f"{path.name}: expected one row for each match code 0 to 15")
    return table[:, GAIN_COLUMNS].T, table[:, 7], table[:, 8]


class MatchNoiseTest(unittest.TestCase):
    def test_sweeps_readable(self):
        self.assertTrue(SWEEPS, "no match_sweep_*.csv in tests/cases")
        for path in SWEEPS:
            with self.subTest(path.name):
                read_sweep(path)

    def check_sweep(self, path):
        readings, s11_centre, s11_worst = read_sweep(path)
        best = int(np.argmin(s11_centre))
        rng = np.random.default_rng(1)
        picks = [pick_match_code(*(reading + rng.normal(0, NOISE_DB, 16) for reading in readings))
                 for _ in range(DRAWS)]
        far = sorted({code for code in picks if abs(code - best) > 1})
        self.assertEqual(far, [], f"{path.name}: picks more than one code from {best}, the best S11 at 2.44 GHz, "
                                  f"in {sum(abs(code - best) > 1 for code in picks)} of {DRAWS} draws")
        bad = sorted({code for code in picks if s11_worst[code] > S11_LIMIT_DB})
        self.assertEqual(bad, [], f"{path.name}: picks with S11 above {S11_LIMIT_DB} dB")


def sweep_test(path):
    def test(self):
        self.check_sweep(path)
    return unittest.expectedFailure(test) if path.name in MISSES else test


for sweep in SWEEPS:
    setattr(MatchNoiseTest, f"test_{sweep.stem}", sweep_test(sweep))


if __name__ == "__main__":
    unittest.main()
