import math
import unittest

import numpy as np

from tests.dies import Die
from trim import (DieRefused, TrimError, fixture_gain_db, gain_db_at, pad_gain_db, pick_bias_code, pick_match_code,
                  supply_current_ma, trim_die)

CODES = np.arange(16)


def mirrored(values):
    return list(reversed(values))


# SUPPLY CURRENT

def startup_record():
    # A 50 mA spike ends at 0.2 us, then the current holds at 2 mA and ramps to 3 mA from 1 to 3 us.
    # The ramp start is sampled far more densely than its end, so a plain mean of the samples is low.
    corner_time = [0, 0.1e-6, 0.2e-6, 1e-6, 3e-6]
    corner_current = [0, -50e-3, -2e-3, -2e-3, -3e-3]
    time = np.concatenate([np.linspace(0, 0.2e-6, 41), [0.25e-6, 0.5e-6, 0.75e-6, 1e-6],
                           np.linspace(1.001e-6, 1.2e-6, 200), [2e-6, 2.7e-6, 3e-6]])
    return time, np.interp(time, corner_time, corner_current)


class SupplyCurrentTest(unittest.TestCase):
    def test_mean_after_startup(self):
        time, current = startup_record()
        self.assertAlmostEqual(supply_current_ma(time, current, 1e-6, 3e-6), 2.5, places=9)

    def test_plain_sample_mean_would_be_wrong(self):
        time, current = startup_record()
        window = (time >= 1e-6) & (time <= 3e-6)
        self.assertGreater(abs(-1e3 * np.mean(current[window]) - 2.5), 0.2)

    def test_window_edges_between_samples(self):
        time, current = startup_record()
        expected = (0.4 * 2.0 + 1.5 * 2.375) / 1.9
        self.assertAlmostEqual(supply_current_ma(time, current, 0.6e-6, 2.5e-6), expected, places=9)

    def test_spike_included(self):
        time, current = startup_record()
        self.assertAlmostEqual(supply_current_ma(time, current, 0, 3e-6), 3.9, places=9)

    def test_sinking_current_is_negative(self):
        time, current = startup_record()
        self.assertAlmostEqual(supply_current_ma(time, -current, 1e-6, 3e-6), -2.5, places=9)

    def test_plain_lists(self):
        self.assertAlmostEqual(supply_current_ma([0, 1, 3], [-1e-3, -1e-3, -4e-3], 0, 3), 2.0)

    def test_bad_records(self):
        time, current = startup_record()
        spoiled = current.copy()
        spoiled[100] = np.nan
        swapped = time.copy()
        swapped[[10, 11]] = swapped[[11, 10]]
        repeated = time.copy()
        repeated[11] = repeated[10]
        cases = {
            "empty": ([], [], 0, 1),
            "unequal lengths": (time, current[:-1], 1e-6, 3e-6),
            "NaN": (time, spoiled, 1e-6, 3e-6),
            "missing value": ([0, 1, 2], [-1e-3, None, -1e-3], 0, 2),
            "text": ([0, 1, 2], [-1e-3, "-1e-3", -1e-3], 0, 2),
            "time swapped": (swapped, current, 1e-6, 3e-6),
            "time repeated": (repeated, current, 1e-6, 3e-6),
            "window starts early": (time, current, -1e-9, 3e-6),
            "window ends late": (time, current, 1e-6, 3.1e-6),
            "window reversed": (time, current, 3e-6, 1e-6),
            "window empty": (time, current, 1e-6, 1e-6),
            "window NaN": (time, current, math.nan, 3e-6),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(TrimError):
                supply_current_ma(*arguments)


# GAIN AT A FREQUENCY

def low_pass(gain=1.0):
    freq = np.array([0.5e9, 1e9, 2e9, 4e9])
    return freq, gain / (1 + 1j * freq / 1e9)


class GainTest(unittest.TestCase):
    def test_on_a_sample(self):
        freq, response = low_pass()
        self.assertAlmostEqual(gain_db_at(freq, response, 1e9), -10 * math.log10(2), places=9)
        self.assertAlmostEqual(gain_db_at(freq, response, 2e9), -10 * math.log10(5), places=9)

    def test_between_samples(self):
        # -3.01 and -6.99 dB at 1 and 2 GHz average to exactly -5 dB
        freq, response = low_pass()
        self.assertAlmostEqual(gain_db_at(freq, response, 1.5e9), -5.0, places=9)
        self.assertAlmostEqual(gain_db_at(freq, response, 1.25e9), -4.00515, places=5)

    def test_record_ends(self):
        freq, response = low_pass()
        self.assertAlmostEqual(gain_db_at(freq, response, 0.5e9), -10 * math.log10(1.25), places=9)
        self.assertAlmostEqual(gain_db_at(freq, response, 4e9), -10 * math.log10(17), places=9)

    def test_gain_above_unity(self):
        freq, response = low_pass(10.0)
        self.assertAlmostEqual(gain_db_at(freq, response, 1e9), 20 - 10 * math.log10(2), places=9)

    def test_plain_lists(self):
        self.assertAlmostEqual(gain_db_at([1.0, 2.0], [1j, -10], 1.5), 10.0)

    def test_bad_records(self):
        freq, response = low_pass()
        spoiled = response.copy()
        spoiled[2] = complex(np.nan, 0)
        zero = response.copy()
        zero[1] = 0
        cases = {
            "empty": ([], [], 1e9),
            "unequal lengths": (freq, response[:-1], 1e9),
            "NaN": (freq, spoiled, 1.5e9),
            "missing value": ([1e9, 2e9], [1, None], 1.5e9),
            "text": ([1e9, 2e9], [1, "1"], 1.5e9),
            "frequency falling": (freq[::-1], response[::-1], 1.5e9),
            "below the record": (freq, response, 0.4e9),
            "above the record": (freq, response, 4.1e9),
            "zero response": (freq, zero, 1.5e9),
            "frequency missing": (freq, response, None),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(TrimError):
                gain_db_at(*arguments)


# PAD GAIN

class PadGainTest(unittest.TestCase):
    def test_matched(self):
        self.assertAlmostEqual(pad_gain_db(14.0, 0), 14.0 + 20 * math.log10(2), places=9)

    def test_sign_of_reflection(self):
        self.assertAlmostEqual(pad_gain_db(14.0, -0.5), 14.0 + 20 * math.log10(4), places=9)
        self.assertAlmostEqual(pad_gain_db(14.0, 0.5), 14.0 + 20 * math.log10(2 / 1.5), places=9)

    def test_open(self):
        self.assertAlmostEqual(pad_gain_db(14.0, 1.0), 14.0, places=9)

    def test_complex_reflection(self):
        self.assertAlmostEqual(pad_gain_db(14.0, complex(-1, 1)), 14.0 + 20 * math.log10(2), places=9)

    def test_bad_input(self):
        cases = {"short": (14.0, -1), "NaN gain": (math.nan, 0), "missing": (14.0, None),
                 "text": ("14", 0), "NaN reflection": (14.0, complex(0, math.nan))}
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(TrimError):
                pad_gain_db(*arguments)


# BIAS CODE

def dac_currents(scale):
    return [2.5 * scale * (24 + code) / 32 for code in range(16)]


class BiasCodeTest(unittest.TestCase):
    def test_nearest(self):
        currents = dac_currents(0.9)
        self.assertEqual(pick_bias_code(currents), 12)
        self.assertEqual(pick_bias_code(mirrored(currents)), 3)

    def test_step_not_monotonic(self):
        currents = dac_currents(1.0)
        currents[5] = 2.51
        currents[8] = 2.53
        self.assertEqual(pick_bias_code(currents), 5)
        self.assertEqual(pick_bias_code(mirrored(currents)), 10)

    def test_tie_goes_nearer_nominal(self):
        currents = [1.0] * 16
        currents[5] = 2.25
        currents[9] = 2.75
        self.assertEqual(pick_bias_code(currents), 9)
        self.assertEqual(pick_bias_code(mirrored(currents)), 6)

    def test_tie_at_equal_distance_goes_lower(self):
        currents = [1.0] * 16
        currents[6] = 2.4
        currents[10] = 2.6
        self.assertEqual(pick_bias_code(currents), 6)
        self.assertEqual(pick_bias_code(mirrored(currents)), 9)

    def test_bad_readings(self):
        currents = dac_currents(1.0)
        def spoiled(value):
            return currents[:7] + [value] + currents[8:]

        cases = {"15 readings": currents[:15], "17 readings": currents + [2.5], "empty": [],
                 "NaN": spoiled(math.nan), "missing": spoiled(None), "text": spoiled("2.5"),
                 "true": spoiled(True), "one number": 2.5, "text only": "2.5"}
        for name, readings in cases.items():
            with self.subTest(name), self.assertRaises(TrimError):
                pick_bias_code(readings)


# MATCH CODE

def readings(die, bias=8):
    """The six gains that the match pick takes, at every code of a made-up die."""
    table = [die.match(bias, code) for code in range(16)]
    return [[reading[key] for reading in table] for key in MATCH_GAINS]


MATCH_GAINS = ("gain_240_db", "gain_248_db", "inductive_240_db", "inductive_248_db",
               "capacitive_240_db", "capacitive_248_db")


class MatchCodeTest(unittest.TestCase):
    def assertPick(self, peak, code):
        self.assertEqual(pick_match_code(*readings(Die(peak=peak))), code)

        # the same pad seen from the other end of the bank
        self.assertEqual(pick_match_code(*(mirrored(gains) for gains in readings(Die(peak=15 - peak)))), code)
        self.assertEqual(pick_match_code(*readings(Die(peak=15 - peak))), 15 - code)

    def test_best_reflection(self):
        self.assertPick(6.3, 6)
        self.assertPick(9.6, 10)

    def test_common_gain_cancels(self):
        # a gain past the pad that moves with the code, the same in every reading, leaves the pick alone
        common = 0.3 * CODES - 0.02 * CODES ** 2
        self.assertEqual(pick_match_code(*(list(np.add(g, common)) for g in readings(Die(peak=7.2)))), 7)

    def test_outlier_does_not_win(self):
        gains = readings(Die(peak=9.2))
        for reading in gains:
            reading[3] += 0.1
        self.assertEqual(pick_match_code(*gains), 9)

    def test_unequal_edges(self):
        # the 2.48 GHz readings of a die whose best code is 4, the 2.40 GHz ones of a die whose best is 12
        low, high = readings(Die(peak=12.0)), readings(Die(peak=4.0))
        picked = pick_match_code(low[0], high[1], low[2], high[3], low[4], high[5])
        swapped = pick_match_code(high[0], low[1], high[2], low[3], high[4], low[5])
        self.assertTrue(4 < picked < 12 and 4 < swapped < 12, (picked, swapped))

    def test_best_beyond_the_bank(self):
        self.assertPick(17.0, 15)
        self.assertPick(-2.0, 0)

    def test_bad_readings(self):
        gains = readings(Die())

        def spoiled(index, value, at=3):
            copy = [list(g) for g in gains]
            copy[index][at] = value
            return copy

        cases = {"15 readings": [gains[0][:15]] + gains[1:], "NaN": spoiled(2, math.nan),
                 "missing": spoiled(5, None), "no list": gains[:1] + [None] + gains[2:], "text": spoiled(4, "13.6"),
                 "no impedance": [spoiled(2, gains[0][3] + 3.0)[k] if k == 2 else spoiled(4, gains[0][3] + 3.0)[k]
                                  for k in range(6)]}
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(TrimError):
                pick_match_code(*arguments)


class FixtureGainTest(unittest.TestCase):
    def test_matched_port(self):
        # a 50 Ohm port: each fixture of about 100 Ohm divides the 100 Ohm loop by 100 + 100j
        self.assertAlmostEqual(fixture_gain_db(20.0, 0, 2.44e9, "inductive"),
                               20 - 10 * math.log10(1 + (2 * math.pi * 2.44e9 * 6.52e-9 / 100) ** 2), places=9)
        self.assertAlmostEqual(fixture_gain_db(20.0, 0, 2.44e9, "capacitive"),
                               20 - 10 * math.log10(1 + (1 / (2 * math.pi * 2.44e9 * 0.652e-12) / 100) ** 2),
                               places=9)
        self.assertAlmostEqual(fixture_gain_db(20.0, 0, 2.44e9, "inductive"), 16.99, places=2)

    def test_sign_of_detuning(self):
        # a capacitive pad (reflection below the real axis) favours the inductive fixture
        reflection = complex(0.0, -0.2)
        inductive = fixture_gain_db(20.0, reflection, 2.44e9, "inductive")
        capacitive = fixture_gain_db(20.0, reflection, 2.44e9, "capacitive")
        self.assertGreater(inductive - capacitive, 0.5)
        self.assertAlmostEqual(fixture_gain_db(20.0, reflection.conjugate(), 2.44e9, "capacitive"), inductive,
                               places=2)

    def test_bad_inputs(self):
        cases = {"fixture": (20.0, 0, 2.44e9, "resistive"), "frequency": (20.0, 0, 0.0, "inductive"),
                 "gain": (None, 0, 2.44e9, "inductive"), "reflection": (20.0, "0", 2.44e9, "inductive")}
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(TrimError):
                fixture_gain_db(*arguments)


# WHOLE PROCEDURE

class TrimDieTest(unittest.TestCase):
    def test_typical_die(self):
        die = Die()
        result = trim_die(die.current, die.match, 2.0)
        self.assertEqual((result.bias_code, result.match_code), (8, 9))
        self.assertEqual(die.match_biases, {8})
        self.assertAlmostEqual(result.current_ma, 2.5075, places=9)
        self.assertEqual(len(result.currents_ma), 16)
        self.assertAlmostEqual(result.currents_ma[0], 2.5 * 1.003 * 24 / 32, places=9)
        self.assertAlmostEqual(result.pad_gain_db, 20.5078, places=4)
        self.assertEqual(result.required_gain_db, 17.0)
        self.assertEqual(result.flags, [])

    def test_current_low(self):
        die = Die(scale=0.7)
        with self.assertRaisesRegex(DieRefused, "2.1328 mA at bias code 15"):
            trim_die(die.current, die.match, 1.0)
        self.assertEqual(die.match_biases, set())

    def test_current_high(self):
        die = Die(scale=1.45)
        with self.assertRaisesRegex(DieRefused, "2.7188 mA at bias code 0"):
            trim_die(die.current, die.match, 1.0)

    def test_failed_current_reading(self):
        die = Die()

        def broken(code):
            if code == 5:
                raise OSError("no contact")
            return die.current(code)

        def gap(value):
            return lambda code: value if code == 5 else die.current(code)

        for name, measure in {"raised": broken, "NaN": gap(math.nan), "none": gap(None)}.items():
            with self.subTest(name), self.assertRaisesRegex(DieRefused, "bias code 5"):
                trim_die(measure, die.match, 1.0)

    def test_failed_match_reading(self):
        die = Die()

        def spoiled(key, value):
            def measure(bias, code):
                reading = die.match(bias, code)
                if code == 11:
                    reading[key] = value
                return reading
            return measure

        def missing(bias, code):
            reading = die.match(bias, code)
            if code == 11:
                del reading["gain_244_db"]
            return reading

        def broken(bias, code):
            raise TimeoutError("analyser timed out")

        cases = {"NaN gain": spoiled("gain_240_db", math.nan), "no gain": spoiled("gain_248_db", None),
                 "text gain": spoiled("gain_244_db", "14.4"),
                 "NaN reflection": spoiled("reflection_244", complex(math.nan, 0)),
                 "missing key": missing, "raised": broken, "no reading": lambda bias, code: None,
                 "not a mapping": lambda bias, code: 14.4}
        for name, measure in cases.items():
            with self.subTest(name), self.assertRaises(DieRefused):
                trim_die(die.current, measure, 1.0)

    def test_short_reflection_at_the_kept_code(self):
        die = Die()

        def shorted(bias, code):
            reading = die.match(bias, code)
            if code == 9:
                reading["reflection_244"] = -1
            return reading

        with self.assertRaisesRegex(DieRefused, "match code 9"):
            trim_die(die.current, shorted, 1.0)

    def test_refusal_from_the_tester_passes_through(self):
        die = Die()

        def refuse(bias, code):
            raise DieRefused("probe card open")

        with self.assertRaisesRegex(DieRefused, "^probe card open$"):
            trim_die(die.current, refuse, 1.0)

    def test_pad_gain_counts_the_source(self):
        # 10 dB from the EMF is 16.1 dB at the port, enough with no drop and short with 1.2 dB
        die = Die(emf_gain_db=10.0)
        self.assertAlmostEqual(trim_die(die.current, die.match, 0.0).pad_gain_db, 16.1078, places=4)
        with self.assertRaisesRegex(DieRefused, "below the required 16.20 dB"):
            trim_die(die.current, die.match, 1.2)

    def test_pad_gain_short(self):
        die = Die()
        self.assertEqual(trim_die(die.current, die.match, 5.4).match_code, 9)
        with self.assertRaisesRegex(DieRefused, "pad gain 20.51 dB"):
            trim_die(die.current, die.match, 5.6)

    def test_codes_at_the_ends_are_flagged(self):
        die = Die(scale=0.82, peak=-0.5)
        result = trim_die(die.current, die.match, 1.0)
        self.assertEqual((result.bias_code, result.match_code), (15, 0))
        self.assertEqual(result.flags, ["bias code 15 is at the end of its range",
                                        "match code 0 is at the end of its range"])

    def test_bad_gain_drop(self):
        die = Die()
        for drop in (None, math.nan, -0.5, "1.0"):
            with self.subTest(drop=drop), self.assertRaises(TrimError):
                trim_die(die.current, die.match, drop)


if __name__ == "__main__":
    unittest.main()
