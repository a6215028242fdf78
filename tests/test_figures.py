import math
import unittest

import numpy as np

from benches.tester.figures import (FigureError, noise_figure_db, reflection, tx_isolation_db, tx_loss_db,
                                    worst, worst_s11_db)

FREQ = np.linspace(2.36e9, 2.52e9, 41)


def gamma_of(z):
    return (z - 50) / (z + 50)


class ReflectionTest(unittest.TestCase):
    def test_known_loads(self):
        # 1 V of EMF behind 50 Ohm: the port voltage is z/(z + 50)
        for z, expected in ((50, 0), (150, 0.5), (50 / 3, -0.5), (1e12, 1)):
            self.assertAlmostEqual(abs(reflection([z / (z + 50)])[0] - expected), 0, places=9)

    def test_sign_of_a_reactive_load(self):
        z = 50 + 50j
        self.assertAlmostEqual(reflection([z / (z + 50)])[0], gamma_of(z))

    def test_garbled(self):
        for bad in ([], None, ["x"], [math.nan]):
            with self.assertRaises(FigureError):
                reflection(bad)


class WorstS11Test(unittest.TestCase):
    def setUp(self):
        # -30 dB inside the band except -12 dB at 2.40 GHz, and -3 dB just outside it
        self.gamma = np.full(FREQ.size, 10 ** (-30 / 20), dtype=complex)
        self.gamma[FREQ == 2.40e9] = 10 ** (-12 / 20)
        self.gamma[FREQ == 2.396e9] = 10 ** (-3 / 20)

    def test_band_edge_counts_and_outside_does_not(self):
        self.assertAlmostEqual(worst_s11_db(FREQ, self.gamma, 2.40e9, 2.48e9), -12, places=9)

    def test_both_orders(self):
        # mirrored about 2.44 GHz the bad point lands on 2.48 GHz and the worse one outside at 2.484 GHz
        flipped = self.gamma[::-1].copy()
        self.assertAlmostEqual(worst_s11_db(FREQ, flipped, 2.40e9, 2.48e9), -12, places=9)
        self.assertAlmostEqual(worst_s11_db(FREQ[::-1], flipped, 2.40e9, 2.48e9), -12, places=9)
        self.assertAlmostEqual(worst_s11_db(FREQ, flipped, 2.40e9, 2.47e9), -30, places=6)

    def test_phase_does_not_matter(self):
        self.assertAlmostEqual(worst_s11_db(FREQ, -1j * self.gamma, 2.40e9, 2.48e9), -12, places=9)

    def test_garbled(self):
        with self.assertRaises(FigureError):
            worst_s11_db(FREQ, self.gamma[:-1], 2.40e9, 2.48e9)
        with self.assertRaises(FigureError):
            worst_s11_db(FREQ, self.gamma, 3e9, 4e9)
        with self.assertRaises(FigureError):
            worst_s11_db(FREQ, [], 2.40e9, 2.48e9)


class NoiseFigureTest(unittest.TestCase):
    def test_known_figures(self):
        source = math.sqrt(4 * 1.380649e-23 * 290 * 50)
        nf = noise_figure_db([source * math.sqrt(1.0), source, source * math.sqrt(3)])
        self.assertAlmostEqual(nf[0], 10 * math.log10(2), places=9)
        self.assertAlmostEqual(nf[2], 10 * math.log10(4), places=9)

    def test_voltage_not_power(self):
        # doubling the noise voltage quadruples the added noise power
        source = math.sqrt(4 * 1.380649e-23 * 290 * 50)
        self.assertAlmostEqual(noise_figure_db([2 * source])[0], 10 * math.log10(5), places=9)

    def test_garbled(self):
        for bad in ([], [0.0], [-1e-9], [math.inf], "noise"):
            with self.assertRaises(FigureError):
                noise_figure_db(bad)


class TransmitTest(unittest.TestCase):
    def test_loss_of_a_matched_load(self):
        # all available power reaches the antenna: half the EMF across it
        self.assertAlmostEqual(tx_loss_db(FREQ, np.full(FREQ.size, 0.5), 2.40e9, 2.48e9), 0, places=9)

    def test_loss_is_the_worst_point_in_band(self):
        v = np.full(FREQ.size, 0.5, dtype=complex)
        v[FREQ == 2.44e9] = 0.25j
        v[FREQ == 2.52e9] = 0.05
        self.assertAlmostEqual(tx_loss_db(FREQ, v, 2.40e9, 2.48e9), 20 * math.log10(2), places=9)
        self.assertAlmostEqual(tx_loss_db(FREQ[::-1], v[::-1], 2.40e9, 2.48e9), 20 * math.log10(2), places=9)

    def test_isolation_is_pad_over_gate(self):
        pad = np.full(FREQ.size, 0.5)
        gate = np.full(FREQ.size, 0.05)
        gate[FREQ == 2.48e9] = 0.1
        self.assertAlmostEqual(tx_isolation_db(FREQ, pad, gate, 2.40e9, 2.48e9), 20 * math.log10(5), places=9)
        self.assertAlmostEqual(tx_isolation_db(FREQ, gate, pad, 2.40e9, 2.48e9), -20, places=9)

    def test_garbled(self):
        with self.assertRaises(FigureError):
            tx_isolation_db(FREQ, np.ones(FREQ.size), np.ones(3), 2.40e9, 2.48e9)
        with self.assertRaises(FigureError):
            tx_loss_db(FREQ, [math.nan] * FREQ.size, 2.40e9, 2.48e9)


class WorstTest(unittest.TestCase):
    def test_senses_in_both_orders(self):
        values = [20.1, 18.4, 19.7]
        for ordered in (values, values[::-1]):
            self.assertEqual(worst(ordered, "min"), 18.4)
            self.assertEqual(worst(ordered, "max"), 20.1)

    def test_farthest_from_target_on_either_side(self):
        self.assertEqual(worst([2.49, 2.56, 2.47], "far", 2.5), 2.56)
        self.assertEqual(worst([2.51, 2.44, 2.53], "far", 2.5), 2.44)
        self.assertEqual(worst([2.44, 2.51, 2.53][::-1], "far", 2.5), 2.44)

    def test_garbled(self):
        with self.assertRaises(FigureError):
            worst([], "min")
        with self.assertRaises(FigureError):
            worst([1.0, math.nan], "max")
        with self.assertRaises(FigureError):
            worst([1.0], "median")
        with self.assertRaises(FigureError):
            worst([1.0], "far")
