import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches.tester.figures import FigureError, final_value, settled_after_s, transmit_loss_db
from benches.tester.tx_wake import pa_wait_s


class LossTest(unittest.TestCase):
    def test_known_loss(self):
        # a matched antenna takes half the EMF: no loss
        self.assertAlmostEqual(transmit_loss_db(1.0, 0.5), 0.0, places=12)
        self.assertAlmostEqual(transmit_loss_db(1.0024, 0.5012 / math.sqrt(2)), 10 * math.log10(2), places=9)

    def test_garbled(self):
        for emf, antenna in ((0.0, 0.5), (1.0, 0.0), (-1.0, 0.5), (math.nan, 0.5), ("x", 0.5)):
            with self.assertRaises(FigureError):
                transmit_loss_db(emf, antenna)


class FinalValueTest(unittest.TestCase):
    def test_known_final_on_uneven_steps(self):
        time = np.concatenate((np.linspace(0, 5e-6, 11), np.linspace(5.1e-6, 10e-6, 200)))
        wave = 0.54 - 0.5 * np.exp(-time / 0.5e-6)
        self.assertAlmostEqual(final_value(time, wave, 1e-6, 2e-3), 0.54, places=6)

    def test_still_moving_fails(self):
        time = np.linspace(0, 10e-6, 1001)
        with self.assertRaises(FigureError):
            final_value(time, 0.54 - 0.5 * np.exp(-time / 3e-6), 1e-6, 2e-3)

    def test_garbled(self):
        time = np.linspace(0, 10e-6, 101)
        with self.assertRaises(FigureError):
            final_value(time, np.ones(100), 1e-6, 2e-3)
        with self.assertRaises(FigureError):
            final_value(time[::-1], np.ones(101), 1e-6, 2e-3)
        with self.assertRaises(FigureError):
            final_value(time, np.ones(101), 6e-6, 2e-3)


class SettledTest(unittest.TestCase):
    TIME = np.linspace(0, 10e-6, 10001)

    def line(self, delay, tau):
        # rises from 0 at delay towards 0.54 V
        return np.where(self.TIME < delay, 0.0, 0.54 * (1 - np.exp(-(self.TIME - delay) / tau)))

    def test_known_time(self):
        # 10 mV from 0.54 V after tau * ln(54)
        settle = settled_after_s(self.TIME, [self.line(0.1e-6, 0.5e-6)], [0.54], 10e-3, 0.1e-6)
        self.assertAlmostEqual(settle * 1e6, 0.5 * math.log(54), delta=2e-3)

    def test_slowest_wave_in_either_order(self):
        fast, slow = self.line(0.1e-6, 0.2e-6), self.line(0.1e-6, 0.6e-6)
        for waves in ([fast, slow], [slow, fast]):
            settle = settled_after_s(self.TIME, waves, [0.54, 0.54], 10e-3, 0.1e-6)
            self.assertAlmostEqual(settle * 1e6, 0.6 * math.log(54), delta=2e-3)

    def test_already_settled(self):
        self.assertEqual(settled_after_s(self.TIME, [np.full(10001, 0.54)], [0.54], 10e-3, 0.1e-6), 0.0)

    def test_garbled(self):
        wave = self.line(0.1e-6, 0.5e-6)
        with self.assertRaises(FigureError):
            settled_after_s(self.TIME, [wave], [0.54, 0.54], 10e-3, 0.1e-6)
        with self.assertRaises(FigureError):
            settled_after_s(self.TIME, [wave[:-1]], [0.54], 10e-3, 0.1e-6)
        with self.assertRaises(FigureError):
            settled_after_s(self.TIME, [wave], [0.6], 10e-3, 0.1e-6)
        with self.assertRaises(FigureError):
            settled_after_s(self.TIME, [wave], [0.54], 10e-3, 20e-6)
        with self.assertRaises(FigureError):
            settled_after_s(self.TIME, [], [], 10e-3, 0.1e-6)


class WaitTest(unittest.TestCase):
    def write(self, folder, text):
        path = Path(folder, "wheat.toml")
        path.write_text(text)
        return path

    def test_wait_from_the_row(self):
        with tempfile.TemporaryDirectory() as folder:
            row = '[[spec]]\nname = "tx_wake_hold"\nfigure = "tx_wake.hold_settle_us"\nmax = 5\nunit = "us"\n'
            self.assertAlmostEqual(pa_wait_s(self.write(folder, row)), 5e-6, places=15)

    def test_missing_or_garbled_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in ('[[spec]]\nname = "other"\nmax = 5\nunit = "us"\n',
                         '[[spec]]\nname = "tx_wake_hold"\nmax = "5"\nunit = "us"\n',
                         '[[spec]]\nname = "tx_wake_hold"\nmax = 5\nunit = "ns"\n'):
                with self.assertRaises(FigureError):
                    pa_wait_s(self.write(folder, text))


if __name__ == "__main__":
    unittest.main()
