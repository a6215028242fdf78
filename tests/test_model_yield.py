import contextlib
import importlib
import io
import os
import re
import shutil
import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches.model import extract
from tests.test_model_equations import parameters
from trim import procedure as trim

yield_model = importlib.import_module("model.yield")
YieldError = yield_model.YieldError


def scaled(factor, name="mirror_gain"):
    scalars, per_code = parameters()
    scalars[name] *= factor
    return extract.parameter_text(scalars, per_code)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path


# PARAMETER FILES

class ParameterFileTest(Folder):
    def test_round_trip(self):
        text = extract.parameter_text(*parameters())
        flat = yield_model.read_parameters(self.write("p.txt", text))
        self.assertEqual(len(flat), 22 + 5 * 4 + 21 * 16)
        self.assertEqual(yield_model.parameter_text(flat), text)

    def test_entry_counts_match_the_model(self):
        source = (yield_model.ROOT / "model/wheat.sv").read_text()
        ids = " || ".join(f"id == {extract.ORDER.index(name)}" for name in extract.BIT_NAMES)
        self.assertIn(f"if ({ids}) return 4", source)
        self.assertIn(f"if (id >= {len(extract.ORDER)}) return 16", source)
        self.assertEqual([yield_model.ENTRIES[n] for n in ("g_bit", "c_bit", "i_dac_step", "c_bit_off", "mirror_gain",
                                                           "tau_low")], [4, 4, 4, 4, 1, 16])

    def test_bad_files_fail_with_a_message(self):
        good = extract.parameter_text(*parameters())
        lines = good.splitlines(keepends=True)
        cases = {"lacks r_gate_coil": "".join(lines[1:]),
                 "given twice": good + lines[0],
                 "unknown parameter": good.replace("r_gate_coil 0", "r_gate_coils 0"),
                 "outside 0 to 3": good.replace("g_bit 3", "g_bit 4"),
                 "garbled": good.replace("c_trigger 0 ", "c_trigger 0 x"),
                 "not finite": re.sub(r"^c_trigger 0 .*$", "c_trigger 0 nan", good, flags=re.M),
                 "4 fields": good.replace("tau 2 ", "tau 2 1e-12 "),
                 "lacks": ""}
        for message, text in cases.items():
            with self.assertRaisesRegex(YieldError, message, msg=message):
                yield_model.read_parameters(self.write("bad.txt", text))
        with self.assertRaisesRegex(YieldError, "cannot read"):
            yield_model.read_parameters(self.folder / "absent.txt")


# DRAW

class DrawTest(unittest.TestCase):
    def setUp(self):
        self.nominal = np.array([1.0, 10.0, -2.0])

    def test_process_share_lies_between_nominal_and_corner(self):
        corners = [self.nominal + [1.0, 0, 0], self.nominal + [0, -4.0, 0]]
        samples = [self.nominal, self.nominal]
        chosen = set()
        for corner, share, die in yield_model.draw_dies(self.nominal, corners, samples, 200, seed=3):
            chosen.add(corner)
            self.assertTrue(0 <= share < 1)
            np.testing.assert_allclose(die, self.nominal + share * (corners[corner] - self.nominal))
        self.assertEqual(chosen, {0, 1})

    def test_mismatch_has_the_samples_covariance(self):
        random = np.random.default_rng(7)
        samples = self.nominal + random.normal(size=(16, 3)) @ np.array([[1, 0.5, 0], [0, 2, 0], [0, 0, 0.1]])
        dies = np.array([die for _, _, die in
                         yield_model.draw_dies(self.nominal, [self.nominal], samples, 20000, seed=1)])
        expected = np.cov(samples, rowvar=False)
        np.testing.assert_allclose(np.cov(dies, rowvar=False), expected, rtol=0.05, atol=0.02 * expected.max())
        np.testing.assert_allclose(dies.mean(axis=0), self.nominal, atol=0.05)

    def test_same_seed_same_dies(self):
        samples = [self.nominal + 0.1, self.nominal - 0.2, self.nominal]
        first = [d for _, _, d in yield_model.draw_dies(self.nominal, [self.nominal + 1], samples, 5, seed=11)]
        again = [d for _, _, d in yield_model.draw_dies(self.nominal, [self.nominal + 1], samples, 5, seed=11)]
        np.testing.assert_array_equal(first, again)

    def test_too_few_sets_fail(self):
        with self.assertRaises(YieldError):
            list(yield_model.draw_dies(self.nominal, [self.nominal], [self.nominal], 1, seed=1))
        with self.assertRaises(YieldError):
            list(yield_model.draw_dies(self.nominal, [], [self.nominal] * 2, 1, seed=1))


# REFUSALS

class RefusalGroupTest(unittest.TestCase):
    def test_groups(self):
        low = trim.DieRefused("current 2.3000 mA at bias code 15 is outside 2.375 to 2.625 mA")
        high = trim.DieRefused("current 2.7000 mA at bias code 0 is outside 2.375 to 2.625 mA")
        weak = trim.DieRefused("pad gain 15.90 dB at 2.44 GHz and match code 7 is below the required "
                               "16.50 dB (15 dB plus a drop of 1.5 dB)")
        self.assertEqual(yield_model.refusal_group(low), "current low, outside 2.375 to 2.625 mA")
        self.assertEqual(yield_model.refusal_group(high), "current high, outside 2.375 to 2.625 mA")
        self.assertEqual(yield_model.refusal_group(weak), "pad gain at 2.44 GHz below 16.50 dB")
        self.assertEqual(yield_model.refusal_group(trim.DieRefused("current reading at bias code 3 failed: x")),
                         "a reading failed")


# WHOLE RUN ON THE COMPILED MODEL

class YieldRunTest(Folder):
    def run_main(self, *arguments):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = yield_model.main([str(a) for a in arguments])
        return status, output.getvalue(), errors.getvalue()

    def files(self, nominal, corner, samples):
        return (["--nominal", self.write("nominal.txt", nominal), "--corner", self.write("corner.txt", corner),
                 "--sample"] + [self.write(f"sample_{k}.txt", text) for k, text in enumerate(samples)])

    def test_kept_and_refused_dies(self):
        # the corner takes the current down to 60 % at most; mismatch is 0.5 % of mirror gain
        arguments = self.files(scaled(1.0), scaled(0.6), [scaled(1.005), scaled(0.995), scaled(1.0)])
        out = self.folder / "report" / "yield.txt"
        status, text, errors = self.run_main(*arguments, "--dies", 20, "--seed", 5, "--out", out)
        self.assertEqual(status, 0, errors)
        self.assertEqual(out.read_text(), text)
        self.assertIn("seed 5, 20 dies", text)
        self.assertIn("current low, outside 2.375 to 2.625 mA", text)
        self.assertRegex(text, r"Kept \d+ of 20 dies")
        self.assertIn("Bias code kept:", text)
        self.assertRegex(text, r"LNA current +2\.\d{4}")

    def test_relative_scratch_folder(self):
        arguments = self.files(scaled(1.0), scaled(0.9), [scaled(1.005), scaled(0.995)])
        here = os.getcwd()
        os.chdir(self.folder)
        try:
            status, _, errors = self.run_main(*arguments, "--dies", 2, "--scratch", "scratch")
        finally:
            os.chdir(here)
        self.assertEqual(status, 0, errors)
        self.assertTrue((self.folder / "scratch" / "wheat_parameters.txt").exists())

    def test_broken_sample_stops_the_run(self):
        arguments = self.files(scaled(1.0), scaled(0.9), [scaled(1.0), scaled(1.0).replace("tau 3 ", "tau 3 x")])
        status, text, errors = self.run_main(*arguments, "--dies", 2)
        self.assertEqual(status, 2)
        self.assertEqual(text, "")
        self.assertIn("sample_1.txt line", errors)

    def test_model_stop_names_the_die(self):
        # a zero tank inductance gives the model no finite gain
        scalars, per_code = parameters()
        text = extract.parameter_text(scalars, per_code)
        zero = text.replace(f"l_tank 4 {per_code[4]['l_tank']:.12e}", "l_tank 4 0.0")
        self.assertNotEqual(zero, text)
        arguments = self.files(zero, zero, [zero, zero])
        status, _, errors = self.run_main(*arguments, "--dies", 1)
        self.assertEqual(status, 2)
        self.assertIn("die 0", errors)


if __name__ == "__main__":
    unittest.main()
