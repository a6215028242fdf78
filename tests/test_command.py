import csv
import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from tests.dies import Die

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(record, *options):
    return subprocess.run([sys.executable, "-m", "trim", str(record), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def printed(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


class CommandTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def write(self, record, name="die.json"):
        path = self.folder / name
        text = record if isinstance(record, str) else json.dumps(record)
        path.write_text(text)
        return path

    def assertRefused(self, done, reason):
        self.assertEqual(done.returncode, 1, done.stderr)
        self.assertEqual(done.stdout, "")
        self.assertRegex(done.stderr, "^refused: .*" + reason)

    def test_trimmed_die(self):
        done = run(self.write(Die().record(8)), "--gain-drop-db", "2.0")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stderr, "")
        self.assertEqual(printed(done.stdout), {"bias_code": "8", "match_code": "9",
                                                "current_ma": "2.5075", "pad_gain_db": "20.508"})
        self.assertNotIn("flag:", done.stdout)

    def test_flags_printed(self):
        done = run(self.write(Die(scale=0.82, peak=15.8).record(15)), "--gain-drop-db", "1.0")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("flag: bias code 15 is at the end of its range", done.stdout.splitlines())
        self.assertIn("flag: match code 15 is at the end of its range", done.stdout.splitlines())

    def test_current_out_of_window(self):
        for scale, code in ((0.7, 15), (1.45, 0)):
            with self.subTest(scale=scale):
                done = run(self.write(Die(scale=scale).record(code)), "--gain-drop-db", "1.0")
                self.assertRefused(done, f"bias code {code} is outside")

    def test_wrong_bias_code(self):
        done = run(self.write(Die().record(9)), "--gain-drop-db", "1.0")
        self.assertRefused(done, "taken at bias code 9, but the procedure keeps bias code 8")

    def test_failed_reading(self):
        spoiled = (("gain_240_db", None), ("gain_244_db", float("nan")),
                   ("reflection_244_im", None), ("gain_248_db", "13.6"))
        for key, value in spoiled:
            with self.subTest(key=key):
                record = Die().record(8)
                record["match"][key][6] = value
                self.assertRefused(run(self.write(record), "--gain-drop-db", "1.0"), "code 6")
        record = Die().record(8)
        record["i_lna_ma"][2] = None
        self.assertRefused(run(self.write(record), "--gain-drop-db", "1.0"), "bias code 2")

    def test_short_pad_gain(self):
        done = run(self.write(Die().record(8)), "--gain-drop-db", "5.6")
        self.assertRefused(done, "below the required 20.60 dB")

    def test_unreadable_record(self):
        record = Die().record(8)
        no_match = {"i_lna_ma": record["i_lna_ma"]}
        short = json.loads(json.dumps(record))
        short["match"]["gain_248_db"].pop()
        text_code = json.loads(json.dumps(record))
        text_code["match"]["bias_code"] = "8"
        cases = {"not JSON": '{"i_lna_ma": [2.5,', "a list": [record], "no match": no_match,
                 "15 gains": short, "bias code as text": text_code}
        for name, content in cases.items():
            with self.subTest(name):
                done = run(self.write(content), "--gain-drop-db", "1.0")
                self.assertEqual(done.returncode, 2, done.stderr)
                self.assertEqual(done.stdout, "")
                self.assertRegex(done.stderr, "^error: ")

    def test_missing_file(self):
        done = run(self.folder / "absent.json", "--gain-drop-db", "1.0")
        self.assertEqual(done.returncode, 2)
        self.assertIn("absent.json", done.stderr)

    def test_gain_drop_required(self):
        path = self.write(Die().record(8))
        for drop in (None, "nan", "-1", "x"):
            options = () if drop is None else ("--gain-drop-db", drop)
            with self.subTest(drop=drop):
                self.assertEqual(run(path, *options).returncode, 2)


class CommittedRecordTest(unittest.TestCase):
    def setUp(self):
        with open(CASES / "records.csv", newline="") as file:
            self.rows = list(csv.DictReader(file))

    def test_every_record_listed(self):
        listed = {row["record"] for row in self.rows}
        present = {path.name for path in CASES.glob("record_*.json")}
        self.assertTrue(present)
        self.assertEqual(listed, present)

    def test_records(self):
        self.assertTrue(self.rows)
        for row in self.rows:
            with self.subTest(record=row["record"], gain_drop_db=row["gain_drop_db"]):
                done = run(CASES / row["record"], "--gain-drop-db", row["gain_drop_db"])
                self.assertEqual(done.returncode, int(row["exit"]), done.stderr)
                if done.returncode == 0:
                    figures = printed(done.stdout)
                    self.assertEqual(figures["bias_code"], row["bias_code"])
                    self.assertEqual(figures["match_code"], row["match_code"])
                    self.assertEqual(done.stdout.count("flag: "), int(row["flags"]))
                else:
                    self.assertEqual(done.stdout, "")
                    self.assertRegex(done.stderr, "^refused: " if done.returncode == 1 else "^error: ")


if __name__ == "__main__":
    unittest.main()
