import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches.review import summary
from benches.review.package import codes_spare, last_spare
from benches.review.session_values import printed_value
from benches.review.steady import ramp_at
from benches.tester.figures import FigureError
from benches.tester.session import SimulationFailed


class FigureTest(unittest.TestCase):
    def test_only_whole_lines(self):
        log = ("rf_min_v            =  -4.639710e-01 at=  8.51e-09\nrf_min_v = -0.463971\n"
               "pa_dbm = 4\nbad = \nnoise\n")
        self.assertEqual(summary.figures(log), {"rf_min_v": -0.463971, "pa_dbm": 4.0})

    def test_missing_file_and_figure_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder, "run.log")
            with self.assertRaises(summary.SummaryError):
                summary.read_run(log, ["pa_dbm"])
            log.write_text("pa_dbm = 4\n")
            with self.assertRaises(summary.SummaryError):
                summary.read_run(log, ["pa_dbm", "rf_min_v"])

    def test_corner_from_folder(self):
        self.assertEqual(summary.corner_of("ss_cold_pa_dbm_4.0"), "ss_cold")
        self.assertEqual(summary.corner_of("ff_hot"), "ff_hot")
        self.assertEqual(summary.corner_of("tt_c_pin_1e-13_l_package_0.0"), "tt")
        with self.assertRaises(summary.SummaryError):
            summary.corner_of("ss_warm")

    def test_printed_value(self):
        lines = ["@iref[dc] = 8.000000e-06", "other = 1"]
        self.assertEqual(printed_value(lines, "@iref[dc]"), 8e-6)
        with self.assertRaises(SimulationFailed):
            printed_value(["@iref[dc] = garbled"], "@iref[dc]")


class WindowTest(unittest.TestCase):
    # 0.25 mA per uA through 2.5 mA at 10 uA: the window is 9.5 to 10.5 uA
    IREF = [8.0, 9.0, 10.0, 11.0, 12.0]
    CURRENT = [2.0, 2.25, 2.5, 2.75, 3.0]

    def test_known_window(self):
        low, high = summary.window(self.IREF, self.CURRENT, 2.375, 2.625, 10.0)
        self.assertAlmostEqual(low, 9.5)
        self.assertAlmostEqual(high, 10.5)

    def test_order_of_runs_and_falling_current(self):
        low, high = summary.window(self.IREF[::-1], self.CURRENT[::-1], 2.375, 2.625, 10.0)
        self.assertAlmostEqual(low, 9.5)
        self.assertAlmostEqual(high, 10.5)
        falling = [5.0 - value for value in self.CURRENT]
        low, high = summary.window(self.IREF, falling, 2.375, 2.625, 10.0)
        self.assertAlmostEqual(low, 9.5)
        self.assertAlmostEqual(high, 10.5)

    def test_open_end(self):
        flat = [2.45, 2.47, 2.5, 2.75, 3.0]
        low, high = summary.window(self.IREF, flat, 2.375, 2.625, 10.0)
        self.assertIsNone(low)
        self.assertAlmostEqual(high, 10.5)

    def test_nominal_outside_fails(self):
        with self.assertRaises(summary.SummaryError):
            summary.window(self.IREF, [value + 0.2 for value in self.CURRENT], 2.375, 2.625, 10.0)
        with self.assertRaises(summary.SummaryError):
            summary.window([8.0, 9.0, 11.0], [2.0, 2.25, 2.75], 2.375, 2.625, 10.0)

    def test_common_window_in_both_orders(self):
        first = {"tt": (9.5, 10.5), "ss_cold": (9.6, 10.4)}
        second = {"tt": (9.6, 10.4), "ss_cold": (9.5, 10.5)}
        self.assertEqual(summary.common_window(first), (9.6, 10.4))
        self.assertEqual(summary.common_window(second), (9.6, 10.4))
        self.assertEqual(summary.common_window({"tt": (None, 10.5), "ff_hot": (9.4, None)}), (9.4, 10.5))


class TurnOnTest(unittest.TestCase):
    # share grows tenfold a dB from 1e-4 at 6 dBm: 1 % at 8 dBm
    POWERS = [0.0, 4.0, 6.0, 7.0, 9.0, 10.0]

    def shares(self):
        return [1e-4 * 10 ** (power - 6) for power in self.POWERS]

    def test_known_power(self):
        self.assertAlmostEqual(summary.turn_on_power(self.POWERS, self.shares()), 8.0)
        self.assertAlmostEqual(summary.turn_on_power(self.POWERS[::-1], self.shares()[::-1]), 8.0)

    def test_never_and_at_once(self):
        self.assertIsNone(summary.turn_on_power([0.0, 4.0], [1e-6, 1e-5]))
        with self.assertRaises(summary.SummaryError):
            summary.turn_on_power([0.0, 4.0], [0.02, 0.05])
        with self.assertRaises(summary.SummaryError):
            summary.turn_on_power([4.0], [0.001])

    def test_floor_keeps_the_lower_power(self):
        self.assertEqual(summary.turn_on_power([7.0, 8.0], [0.0, 0.05]), 7.0)

    def test_interpolate(self):
        self.assertAlmostEqual(summary.interpolate([8.0, 9.0], [-0.7, -0.8], 8.25), -0.725)
        with self.assertRaises(summary.SummaryError):
            summary.interpolate([8.0, 9.0], [-0.7, -0.8], 9.5)


def esd_log(pa_dbm, esd, down_ma, pa_ma=10.0, loss=0.7):
    return (f"pa_dbm = {pa_dbm}\nesd = {esd}\nrf_min_v = {-0.1 * pa_dbm}\npa_peak_ma = {pa_ma}\n"
            f"esd_down_peak_ma = {down_ma}\nesd_up_peak_ma = 1e-5\ntx_loss_db = {loss}\n")


class SummaryTest(unittest.TestCase):
    def esd_folder(self, root, corners):
        for corner in corners:
            for power in (4, 7, 9):
                folder = Path(root, "spec/esd", f"{corner}_esd_1.0_pa_dbm_{power}.0")
                folder.mkdir(parents=True)
                folder.joinpath("run.log").write_text(esd_log(power, 1, 10 ** (power - 9)))
            bare = Path(root, "spec/esd", f"{corner}_esd_0.0_pa_dbm_4.0")
            bare.mkdir(parents=True)
            bare.joinpath("run.log").write_text(esd_log(4, 0, 0.0, loss=0.65))

    def test_esd_known_turn_on(self):
        with tempfile.TemporaryDirectory() as root:
            self.esd_folder(root, summary.CORNERS)
            rows, lines = summary.esd_summary(root)
        values = summary.figures("\n".join(lines))
        # share is 10^(p - 9) mA over 10 mA, so 1 % at 8 dBm, where rf_min_v is -0.8 V
        self.assertAlmostEqual(values["turn_on_dbm_tt"], 8.0, places=2)
        self.assertAlmostEqual(values["turn_on_rf_min_v_tt"], -0.8, places=3)
        self.assertAlmostEqual(values["tx_loss_4dbm_bare_db_ff_hot"], 0.65)
        self.assertAlmostEqual(values["tx_loss_4dbm_esd_db_ff_hot"], 0.7)
        self.assertEqual(len(rows), 20)

    def test_esd_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as root:
            self.esd_folder(root, summary.CORNERS[:4])
            with self.assertRaises(summary.SummaryError):
                summary.esd_summary(root)

    def test_package_ends_worst_corner_in_both_orders(self):
        for values in ((40.0, 90.0), (90.0, 40.0)):
            with tempfile.TemporaryDirectory() as root:
                for corner, c_end in zip(summary.CORNERS, values + (120.0, 130.0, 140.0)):
                    folder = Path(root, "spec/package_search", corner)
                    folder.mkdir(parents=True)
                    folder.joinpath("command.log").write_text(f"c_pin_end_ff = {c_end}\nl_package_end_nh = 0.4\n")
                _, lines = summary.package_search_summary(root)
            self.assertEqual(summary.figures("\n".join(lines))["c_pin_end_ff"], 40.0)

    def test_package_search_of_two_corners(self):
        with tempfile.TemporaryDirectory() as root:
            for corner, l_end in (("ss_cold", 0.7), ("ff_hot", 0.3)):
                folder = Path(root, "spec/package_search", corner)
                folder.mkdir(parents=True)
                folder.joinpath("command.log").write_text(f"c_pin_end_ff = 50\nl_package_end_nh = {l_end}\n")
            _, lines = summary.package_search_summary(root)
        values = summary.figures("\n".join(lines))
        self.assertEqual(values["l_package_end_nh"], 0.3)
        self.assertEqual(values["l_package_end_nh_ss_cold"], 0.7)

    def test_package_point_with_a_refused_corner(self):
        with tempfile.TemporaryDirectory() as root:
            for corner in summary.CORNERS:
                for c_pin in (0, 50):
                    folder = Path(root, "spec/package", f"{corner}_c_pin_{c_pin}e-15_l_package_0.0")
                    folder.mkdir(parents=True)
                    if c_pin and corner == "ss_cold":
                        text = "c_pin_ff = 50\nl_package_nh = 0\nspare = 0\n"
                    else:
                        s11 = -20.0 - len(corner)
                        text = (f"c_pin_ff = {c_pin}\nl_package_nh = 0\nbias_code = 8\nmatch_code = 4\n"
                                f"spare = 1\ns11_db = {s11}\ngain_db = 20\n")
                    folder.joinpath("command.log").write_text(text)
            _, lines = summary.package_summary(root)
        values = summary.figures("\n".join(lines))
        self.assertEqual(values["spare_c0ff_l0nh"], 1)
        self.assertEqual(values["spare_c50ff_l0nh"], 0)
        self.assertEqual(values["s11_db_c0ff_l0nh"], -22.0)

    def test_iref_range_of_the_worst_corners(self):
        with tempfile.TemporaryDirectory() as root:
            for k, corner in enumerate(summary.CORNERS):
                # slope 0.25 mA/uA; tt sits at 2.5 mA, ss_cold 0.05 mA high, ff_hot 0.05 mA low
                offset = {"ss_cold": 0.05, "ff_hot": -0.05}.get(corner, 0.0)
                currents = {f"i_lna_{iref}ua_ma": 2.5 + offset + 0.25 * (iref - 10) for iref in (8, 9, 10, 11, 12)}
                text = "".join(f"{name} = {value}\n" for name, value in currents.items())
                text += "bias_code = 8\nmatch_code = 7\ni_lna_open_ma = 0.0012\ngain_open_db = -42\nopen_refused = 1\n"
                folder = Path(root, "spec/iref", corner)
                folder.mkdir(parents=True)
                folder.joinpath("command.log").write_text(text)
            _, lines = summary.iref_summary(root)
        values = summary.figures("\n".join(lines))
        self.assertAlmostEqual(values["iref_low_ua"], 9.7)
        self.assertAlmostEqual(values["iref_high_ua"], 10.3)
        self.assertAlmostEqual(values["iref_low_ua_ss_cold"], 9.3)
        self.assertEqual(values["open_refused_all"], 1)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(summary.SummaryError):
                summary.iref_summary(root)


class SpareTest(unittest.TestCase):
    def test_codes(self):
        self.assertTrue(codes_spare(8, 1))
        self.assertTrue(codes_spare(14, 8))
        self.assertFalse(codes_spare(8, 0))
        self.assertFalse(codes_spare(15, 8))

    def test_halving_finds_the_edge(self):
        calls = []

        def spare(value):
            calls.append(value)
            return value <= 0.3

        found = last_spare(spare, 1.0, 6)
        self.assertLessEqual(found, 0.3)
        self.assertGreater(found, 0.3 - 1.0 / 2 ** 6)
        self.assertEqual(len(calls), 8)
        self.assertIsNone(last_spare(lambda value: False, 1.0, 6))
        self.assertEqual(last_spare(lambda value: True, 1.0, 6), 1.0)
        self.assertTrue(math.isfinite(found))


if __name__ == "__main__":
    unittest.main()


class SteadyTest(unittest.TestCase):
    def log(self, folder, corner, late_less_ramp):
        run = Path(folder, "spec", "steady", f"{corner}_largest_dbm_-7.0")
        run.mkdir(parents=True)
        lines = ["ramp_p1db_dbm = -3.4"]
        for tone in ("p1db", "largest"):
            lines += [f"{tone}_{name} = 0.5" for name in summary.STEADY_FIGURES if name != "late_less_ramp_db"]
            lines.append(f"{tone}_late_less_ramp_db = {late_less_ramp}")
        Path(run, "command.log").write_text("\n".join(lines) + "\n")

    def test_known_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            self.log(folder, "tt", -0.25)
            self.log(folder, "ff_cold", -0.5)
            rows, lines = summary.steady_summary(folder)
        self.assertEqual(sorted((row["corner"], row["tone"]) for row in rows),
                         [("ff_cold", "largest"), ("ff_cold", "p1db"), ("tt", "largest"), ("tt", "p1db")])
        self.assertIn("largest_late_less_ramp_db_ff_cold = -0.5", lines)
        self.assertIn("p1db_late_less_ramp_db_tt = -0.25", lines)

    def test_largest_alone(self):
        with tempfile.TemporaryDirectory() as folder:
            self.log(folder, "ff_cold", -0.5)
            log = Path(folder, "spec", "steady", "ff_cold_largest_dbm_-7.0", "command.log")
            log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("p1db_")))
            rows, lines = summary.steady_summary(folder)
        self.assertEqual([(row["corner"], row["tone"]) for row in rows], [("ff_cold", "largest")])

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.log(folder, "tt", -0.25)
            log = Path(folder, "spec", "steady", "tt_largest_dbm_-7.0", "command.log")
            log.write_text(log.read_text().replace("largest_g_min_v", "garbled"))
            with self.assertRaises(summary.SummaryError):
                summary.steady_summary(folder)


class RampAtTest(unittest.TestCase):
    class Ramp:
        # levels from -30 to -2 dBm over 1 us, gain falling 0.1 dB a dB, g falling with level
        time = np.linspace(0, 1e-6, 1001)
        level = -30 + 28 * time / 1e-6
        curves = {True: (level, 10 - 0.1 * (level + 30))}
        records = {True: {"level": level, "envelope": np.maximum.accumulate(1.0 + 0.01 * (level + 30)),
                          "gate": 0.5 - 0.02 * (level + 30)}}

    def test_known_point(self):
        reference = ramp_at(self.Ramp(), -10.0)
        self.assertAlmostEqual(reference["gain_db"], 8.0, places=6)
        self.assertAlmostEqual(reference["v_device_v"], 1.2, places=3)
        self.assertAlmostEqual(reference["g_min_v"], 0.1, places=3)

    def test_outside_the_ramp_fails(self):
        with self.assertRaises(FigureError):
            ramp_at(self.Ramp(), 0.0)
