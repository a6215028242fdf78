import math
import unittest

import numpy as np

from benches.tester.figures import (FigureError, NoCompression, available_power_dbm, compression_point_dbm, crossing_s,
                                    cycle_amplitudes, cycle_means, device_stress_v, emf_peak_v, group_delay_s,
                                    mos_devices, settling_time, stress_envelope, window_level_db)
from benches.tester.modes import gate_points, read_spans

TONE = 2.44e9
PERIOD = 1 / TONE


def uneven_time(stop, seed=5):
    # simulator-like steps of 5 to 25 ps
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 25e-12, int(stop / 5e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


class PowerTest(unittest.TestCase):
    def test_known_levels(self):
        # 0.2 V peak behind 50 Ohm is 100 uW available
        self.assertAlmostEqual(float(available_power_dbm([0.2])[0]), -10.0, places=9)
        self.assertAlmostEqual(emf_peak_v(-40), 6.3246e-3, places=7)
        self.assertAlmostEqual(float(available_power_dbm([emf_peak_v(3.0)])[0]), 3.0, places=9)

    def test_garbled(self):
        for bad in ([], [0.0], [-0.1], None, ["x"]):
            with self.assertRaises(FigureError):
                available_power_dbm(bad)


class CycleAmplitudeTest(unittest.TestCase):
    def test_constant_tone_with_offset(self):
        time = uneven_time(40 * PERIOD)
        signal = 0.5 + 0.03 * np.sin(2 * np.pi * TONE * time + 0.7)
        ends, amplitude = cycle_amplitudes(time, signal, TONE, 2 * PERIOD, 40 * PERIOD)
        self.assertEqual(ends.size, 38)
        self.assertAlmostEqual(ends[0], 3 * PERIOD, places=18)
        np.testing.assert_allclose(amplitude, 0.03, rtol=3e-4)

    def test_step_in_amplitude(self):
        # amplitude 10 mV, then 40 mV from cycle 20: a factor of 4, not 2
        time = np.linspace(0, 40 * PERIOD, 40 * 64 + 1)
        envelope = np.where(time < 20 * PERIOD, 0.01, 0.04)
        _, amplitude = cycle_amplitudes(time, envelope * np.cos(2 * np.pi * TONE * time), TONE, 0, time[-1])
        self.assertAlmostEqual(amplitude[5], 0.01, places=5)
        self.assertAlmostEqual(amplitude[30], 0.04, places=5)

    def test_garbled(self):
        time = np.linspace(0, 10 * PERIOD, 200)
        signal = np.sin(2 * np.pi * TONE * time)
        with self.assertRaises(FigureError):
            cycle_amplitudes(time, signal[:-1], TONE, 0, time[-1])
        with self.assertRaises(FigureError):
            cycle_amplitudes(time[::-1], signal, TONE, 0, time[-1])
        with self.assertRaises(FigureError):
            cycle_amplitudes(time, signal, TONE, 0, 2 * time[-1])
        with self.assertRaises(FigureError):
            cycle_amplitudes(time, signal, TONE, 0, 0.5 * PERIOD)
        with self.assertRaises(FigureError):
            cycle_amplitudes(time, [math.nan] * 200, TONE, 0, time[-1])


class CycleMeanTest(unittest.TestCase):
    def test_tone_on_a_step(self):
        # 2.5 mA with 0.3 mA of tone, then 1.1 mA: the tone leaves the cycle means alone
        time = uneven_time(40 * PERIOD)
        level = np.where(time < 20 * PERIOD, 2.5e-3, 1.1e-3)
        current = level + 0.3e-3 * np.sin(2 * np.pi * TONE * time + 0.4)
        ends, means = cycle_means(time, current, TONE, 0, 40 * PERIOD)
        self.assertEqual(ends.size, 40)
        np.testing.assert_allclose(means[2:18], 2.5e-3, rtol=1e-4)
        np.testing.assert_allclose(means[22:], 1.1e-3, rtol=1e-4)

    def test_garbled(self):
        time = np.linspace(0, 10 * PERIOD, 200)
        with self.assertRaises(FigureError):
            cycle_means(time, np.ones(199), TONE, 0, time[-1])
        with self.assertRaises(FigureError):
            cycle_means(time, np.ones(200), TONE, 0, 0.5 * PERIOD)


class CompressionTest(unittest.TestCase):
    def test_known_point(self):
        # flat at 20 dB, then 0.1 dB less for each dBm above -20 dBm: 1 dB down at -10 dBm
        levels = np.linspace(-40, 0, 401)
        gains = 20 - 0.1 * np.clip(levels + 20, 0, None)
        self.assertAlmostEqual(compression_point_dbm(levels, gains, 20.0), -10.0, places=6)
        self.assertAlmostEqual(compression_point_dbm(levels, gains, 20.0, drop_db=2.0), 0.0, places=6)

    def test_expansion_first(self):
        # gain rises 0.5 dB before it falls, and the point is still 1 dB under the small-signal gain
        levels = np.linspace(-30, 0, 301)
        gains = 10 + 0.5 * np.sin(np.pi * np.clip(levels + 30, 0, 10) / 10) - 0.2 * np.clip(levels + 20, 0, None)
        self.assertAlmostEqual(compression_point_dbm(levels, gains, 10.0), -15.0, places=6)

    def test_no_compression_gives_the_top_level(self):
        levels = np.linspace(-40, -2, 39)
        with self.assertRaises(NoCompression) as raised:
            compression_point_dbm(levels, np.full(39, 20.0) - 0.02 * np.arange(39), 20.0)
        self.assertAlmostEqual(raised.exception.top_dbm, -2.0, places=9)

    def test_garbled(self):
        with self.assertRaises(FigureError):
            compression_point_dbm([0, 1, 2], [20, 19], 20)
        with self.assertRaises(FigureError):
            compression_point_dbm([0, 2, 1], [20, 19, 18], 20)
        with self.assertRaises(FigureError):
            compression_point_dbm([0, 1, 2], [18, 18, 18], 20)


class GroupDelayTest(unittest.TestCase):
    def test_known_delay(self):
        freq = np.linspace(2.40e9, 2.48e9, 81)
        response = 3 * np.exp(-2j * np.pi * freq * 0.8e-9)
        self.assertAlmostEqual(group_delay_s(freq, response, 2.44e9) * 1e9, 0.8, places=9)
        self.assertAlmostEqual(group_delay_s(freq, np.conj(response), 2.44e9) * 1e9, -0.8, places=9)

    def test_garbled(self):
        freq = np.linspace(2.40e9, 2.48e9, 81)
        with self.assertRaises(FigureError):
            group_delay_s(freq, np.ones(80), 2.44e9)
        with self.assertRaises(FigureError):
            group_delay_s(freq, np.ones(81), 2.50e9)


class SettlingTest(unittest.TestCase):
    def cycles(self, start_db, final_db, tau, stop=300e-9, event=20e-9):
        ends = np.arange(1, int(stop / PERIOD) + 1) * PERIOD
        level = np.where(ends < event, start_db, final_db + (start_db - final_db) * np.exp(-(ends - event) / tau))
        return ends, 10 ** (level / 20)

    def test_known_time(self):
        # 16 dB down, settling with 10 ns: within 0.5 dB after 10 ns * ln(32)
        ends, amplitude = self.cycles(-30, -46, 10e-9)
        settle = settling_time(ends, amplitude, 20e-9, -46, 0.5, PERIOD)
        self.assertAlmostEqual(settle * 1e9, 10 * math.log(32), delta=PERIOD * 1e9)

    def test_both_directions(self):
        for start_db, final_db in ((-30, -46), (-46, -30)):
            ends, amplitude = self.cycles(start_db, final_db, 20e-9)
            settle = settling_time(ends, amplitude, 20e-9, final_db, 0.5, PERIOD)
            self.assertAlmostEqual(settle * 1e9, 20 * math.log(32), delta=PERIOD * 1e9)

    def test_cycles_before_the_event_do_not_count(self):
        ends, amplitude = self.cycles(-46, -46, 20e-9)
        amplitude[:10] *= 10
        self.assertEqual(settling_time(ends, amplitude, 20e-9, -46, 0.5, PERIOD), 0.0)

    def test_gap_gives_the_next_cycle_read(self):
        # outside until a gap, then inside in a window from 1 us: the figure is that window's first cycle
        near = np.arange(1, 101) * PERIOD
        window = 1e-6 + np.arange(1, 13) * PERIOD
        ends = np.concatenate((near, window))
        amplitude = np.concatenate((np.full(100, 2.0), np.ones(12)))
        self.assertAlmostEqual(settling_time(ends, amplitude, 0.0, 0.0, 0.5, PERIOD), 1e-6, places=15)

    def test_unsettled_and_garbled(self):
        ends, amplitude = self.cycles(-30, -46, 100e-9)
        with self.assertRaises(FigureError):
            settling_time(ends, amplitude, 20e-9, -46, 0.5, PERIOD)
        ends, amplitude = self.cycles(-30, -46, 10e-9)
        with self.assertRaises(FigureError):
            settling_time(ends, amplitude[:-1], 20e-9, -46, 0.5, PERIOD)
        with self.assertRaises(FigureError):
            settling_time(ends[::-1], amplitude, 20e-9, -46, 0.5, PERIOD)
        with self.assertRaises(FigureError):
            settling_time(ends, -amplitude, 20e-9, -46, 0.5, PERIOD)
        with self.assertRaises(FigureError):
            settling_time(ends, amplitude, 400e-9, -46, 0.5, PERIOD)
        with self.assertRaises(FigureError):
            settling_time(ends, amplitude, 20e-9, -46, 0.5, 0.0)


class WindowLevelTest(unittest.TestCase):
    def test_known_mean(self):
        ends = np.arange(1, 21) * 1e-9
        amplitude = np.where(ends <= 10e-9, 0.1, 1.0)
        self.assertAlmostEqual(window_level_db(ends, amplitude, 10.5e-9, 20.5e-9), 0.0, places=9)
        self.assertAlmostEqual(window_level_db(ends, amplitude, 0, 10.5e-9), -20.0, places=9)
        self.assertAlmostEqual(window_level_db(ends, amplitude, 5.5e-9, 15.5e-9), -10.0, places=9)

    def test_garbled(self):
        ends = np.arange(1, 21) * 1e-9
        with self.assertRaises(FigureError):
            window_level_db(ends, np.ones(20), 30e-9, 40e-9)
        with self.assertRaises(FigureError):
            window_level_db(ends, np.zeros(20), 0, 20e-9)
        with self.assertRaises(FigureError):
            window_level_db(ends, np.ones(19), 0, 20e-9)


class GateTest(unittest.TestCase):
    EDGES = (20e-9, 2.02e-6)

    def test_gate_rises_and_covers_every_read(self):
        points = gate_points(self.EDGES)
        times = np.array([time for time, _ in points])
        values = np.array([value for _, value in points])
        self.assertTrue(np.all(np.diff(times) > 0))
        for start, end in read_spans(self.EDGES):
            inside = np.linspace(start, end, 50)
            np.testing.assert_array_equal(np.interp(inside, times, values), 1.0)
        # off between windows, and on to the end
        self.assertEqual(np.interp(0.6e-6, times, values), 0.0)
        self.assertEqual(values[-1], 1.0)
        self.assertAlmostEqual(times[-1], self.EDGES[1] + 2e-6, places=15)


class CrossingTest(unittest.TestCase):
    def test_edges(self):
        time = np.linspace(0, 10e-9, 1001)
        pin = np.interp(time, [0, 2e-9, 3e-9, 6e-9, 7e-9, 10e-9], [0, 0, 1.2, 1.2, 0, 0])
        self.assertAlmostEqual(crossing_s(time, pin, 0.6, rising=True) * 1e9, 2.5, places=6)
        self.assertAlmostEqual(crossing_s(time, pin, 0.6, rising=False) * 1e9, 6.5, places=6)
        with self.assertRaises(FigureError):
            crossing_s(time, pin, 0.6, rising=True, after_s=3e-9)


LISTING = """\
     1 : * WHEAT trimmed bench
   404 : n.xdut.xlna.xm1a.nsg13_lv_nmos xdut.xlna.cascode xdut.g xdut.xlna.source 0 xdut.xlna.xm1a:sg13g2_lv_nmos_psp_rf w=1.75e-05 l=1.3e-07
   518 : n.xdut.xlna.xmhp.nsg13_lv_pmos xdut.ibias lg xdut.xlna.high vdd xdut.xlna.xmhp:sg13g2_lv_pmos_psp w=4e-06 l=1.3e-07
   394 : n.xdut.xbank.x5.nsg13_lv_nmos 0 xdut.bank_m3 xdut.xbank.mid3_7 0 xdut.xbank.x5:sg13g2_lv_nmos_psp w=5e-06
   600 : n.xmixer.xmgm.nsg13_lv_nmos mixer_supply out 0 0 xmixer.xmgm:sg13g2_lv_nmos_psp w=2e-05
   601 : n.xdut.xlna.xrq.nrppd xdut.xlna.drain vdd_lna 0 xdut.xlna.xrq:rppd_r3 w=4e-06
   700 : .model xdut.xlna.xm1a:sg13g2_lv_nmos_psp_rf psp103va type=+1
"""


class DeviceTest(unittest.TestCase):
    def test_listing(self):
        devices = mos_devices(LISTING.splitlines(), "n.xdut.")
        self.assertEqual(sorted(devices), ["n.xdut.xbank.x5.nsg13_lv_nmos", "n.xdut.xlna.xm1a.nsg13_lv_nmos",
                                           "n.xdut.xlna.xmhp.nsg13_lv_pmos"])
        self.assertEqual(devices["n.xdut.xlna.xmhp.nsg13_lv_pmos"], ("xdut.ibias", "lg", "xdut.xlna.high", "vdd"))

    def test_no_devices_fails(self):
        with self.assertRaises(FigureError):
            mos_devices(LISTING.splitlines(), "n.xnothing.")
        with self.assertRaises(FigureError):
            mos_devices([], "n.xdut.")

    def test_worst_pair(self):
        time = np.linspace(0, 1e-9, 101)
        swing = np.sin(2 * np.pi * 2.44e9 * time)
        voltages = {"d": 1.2 + 0.3 * swing, "g": np.full(101, 0.8), "s": np.full(101, 0.3), "b": np.zeros(101),
                    "x": np.full(101, 1.2), "y": 1.2 - 0.5 * swing}
        first = {"one": ("d", "g", "s", "b")}
        second = {"two": ("x", "y", "0", "0")}
        # drain to body peaks at 1.5 V, and y to ground at 1.7 V
        self.assertAlmostEqual(device_stress_v(first, voltages)[0], 1.5, places=3)
        for order in ({**first, **second}, {**second, **first}):
            stress, name = device_stress_v(order, voltages)
            self.assertAlmostEqual(stress, 1.7, places=3)
            self.assertEqual(name, "two")

    def test_envelope(self):
        voltages = {"d": np.array([1.0, 0.2, 0.5]), "g": np.array([0.0, 0.0, 0.4]), "x": np.array([0.3, 1.4, 0.1])}
        first = {"one": ("d", "g", "0", "0")}
        second = {"two": ("x", "0", "0", "0")}
        for order in ({**first, **second}, {**second, **first}):
            np.testing.assert_allclose(stress_envelope(order, voltages), [1.0, 1.4, 0.5])
        with self.assertRaises(FigureError):
            stress_envelope({"one": ("d", "g", "s", "0")}, voltages)
        with self.assertRaises(FigureError):
            stress_envelope({}, voltages)

    def test_missing_node_fails(self):
        with self.assertRaises(FigureError):
            device_stress_v({"one": ("d", "g", "s", "b")}, {"d": np.zeros(3), "g": np.zeros(3)})
        with self.assertRaises(FigureError):
            device_stress_v({}, {})
        with self.assertRaises(FigureError):
            device_stress_v({"one": ("d", "g", "s")}, {"d": np.zeros(3), "g": np.zeros(3), "s": np.zeros(3)})


if __name__ == "__main__":
    unittest.main()
