import unittest

import numpy as np

from benches.model import extract
from benches.model.extract import ExtractionError

FREQ = np.linspace(2.36e9, 2.52e9, 9)
W = 2 * np.pi * FREQ


# RECEIVE ARM

def arm_readings(z_coil, y_pad, y_gate):
    # pad driven with the gate floating, then the gate driven with the pad floating
    v_gate = (1 / y_gate) / (z_coil + 1 / y_gate)
    i_pad = y_pad + 1 / (z_coil + 1 / y_gate)
    v_pad = (1 / y_pad) / (z_coil + 1 / y_pad)
    return i_pad, v_gate, v_pad


class ReceiveArmTest(unittest.TestCase):
    def setUp(self):
        self.z_coil = 16 + 1j * W * 8.3e-9
        self.y_pad = 2e-6 + 1j * W * 73e-15
        self.y_gate = 1 / (20 - 1j / (W * 600e-15)) + 1j * W * 60e-15

    def test_known_network(self):
        arm = extract.receive_arm(FREQ, *arm_readings(self.z_coil, self.y_pad, self.y_gate))
        self.assertAlmostEqual(arm["l_gate_coil"], 8.3e-9, delta=1e-15)
        self.assertAlmostEqual(arm["r_gate_coil"], 16, delta=1e-6)
        self.assertAlmostEqual(arm["c_pad_lna"], 73e-15, delta=1e-20)
        self.assertAlmostEqual(arm["g_pad_lna"], 2e-6, delta=1e-10)
        np.testing.assert_allclose(arm["y_gate"], self.y_gate, rtol=1e-9)

    def test_doubled_coil_is_seen(self):
        arm = extract.receive_arm(FREQ, *arm_readings(2 * self.z_coil, self.y_pad, self.y_gate))
        self.assertAlmostEqual(arm["l_gate_coil"], 16.6e-9, delta=1e-15)

    def test_garbled_readings_fail(self):
        i_pad, v_gate, v_pad = arm_readings(self.z_coil, self.y_pad, self.y_gate)
        with self.assertRaises(ExtractionError):
            extract.receive_arm(FREQ, i_pad[:-1], v_gate, v_pad)
        v_gate = v_gate.copy()
        v_gate[3] = np.nan
        with self.assertRaises(ExtractionError):
            extract.receive_arm(FREQ, i_pad, v_gate, v_pad)
        with self.assertRaises(ExtractionError):
            extract.receive_arm(FREQ[::-1], i_pad, v_pad, v_pad)
        with self.assertRaises(ExtractionError):
            extract.receive_arm(FREQ, "pad current", v_gate, v_pad)


# INPUT DEVICE

def device_readings(c_wiring, r_g, c_gs, r_source, l_source, gm):
    w_gs = 1 / (1j * W * c_gs)
    z_source = r_source + 1j * W * l_source
    z_m1 = r_g + w_gs + z_source * (1 + gm * w_gs)
    y_gate = 1j * W * c_wiring + 1 / z_m1
    ratio = z_source * (1 + gm * w_gs) / z_m1
    return y_gate, ratio


class InputDeviceTest(unittest.TestCase):
    def test_known_device(self):
        device = extract.input_device(FREQ, *device_readings(50e-15, 3.0, 610e-15, 1.5, 0.29e-9, 32.7e-3), 32.7e-3)
        self.assertAlmostEqual(device["c_gate"], 50e-15, delta=0.05e-15)
        self.assertAlmostEqual(device["c_gs"], 610e-15, delta=0.5e-15)
        self.assertAlmostEqual(device["r_g"], 3.0, delta=0.01)
        self.assertAlmostEqual(device["l_source"], 0.29e-9, delta=1e-12)
        self.assertAlmostEqual(device["r_source"], 1.5, delta=0.01)

    def test_halved_cgs_is_seen(self):
        device = extract.input_device(FREQ, *device_readings(50e-15, 3.0, 305e-15, 1.5, 0.29e-9, 32.7e-3), 32.7e-3)
        self.assertAlmostEqual(device["c_gs"], 305e-15, delta=0.5e-15)

    def test_vgs_ratio(self):
        c_gs, r_g = 610e-15, 3.0
        y_gate, ratio = device_readings(50e-15, r_g, c_gs, 1.5, 0.29e-9, 32.7e-3)
        device = extract.input_device(FREQ, y_gate, ratio, 32.7e-3)
        w_gs = 1 / (1j * W * c_gs)
        np.testing.assert_allclose(device["vgs_ratio"], (1 - ratio) * w_gs / (r_g + w_gs), rtol=1e-3)

    def test_bad_gm_fails(self):
        y_gate, ratio = device_readings(50e-15, 3.0, 610e-15, 1.5, 0.29e-9, 32.7e-3)
        for gm in (0.0, -32.7e-3, float("nan")):
            with self.assertRaises(ExtractionError):
                extract.input_device(FREQ, y_gate, ratio, gm)
        with self.assertRaises(ExtractionError):
            extract.input_device(FREQ, y_gate, ratio[:4], 32.7e-3)


# DRAIN SIDE

class DrainTest(unittest.TestCase):
    @staticmethod
    def output_drive(y_load, y_couple, y_mixer):
        # pad drive: drain current into the load, the divider and the mixer gate
        r = (y_couple + y_mixer) / y_couple
        y_through = y_couple * y_mixer / (y_couple + y_mixer)

        # output drive at 1 V: the drain's own load, without the divider, behind Cc
        y_own = y_load - y_through
        v_drain = y_couple / (y_couple + y_own)
        i_out = y_mixer + y_couple * (1 - v_drain)
        return i_out, np.ones(FREQ.size, dtype=complex), v_drain, r, np.ones(FREQ.size, dtype=complex)

    def test_tank(self):
        y_load = 1 / (1j * W * 4e-9) + 1j * W * 900e-15 + 1 / 290 + 0.5e-3
        y_couple, y_mixer = 1j * W * 1e-12 + 1e-5, 2.5e-5 + 1j * W * 38e-15
        fit = extract.tank(FREQ, *self.output_drive(y_load, y_couple, y_mixer))
        self.assertAlmostEqual(fit["l_tank"], 4e-9, delta=1e-14)
        self.assertAlmostEqual(fit["c_tank"], 900e-15, delta=1e-19)
        self.assertAlmostEqual(fit["g_tank"], 1 / 290 + 0.5e-3, delta=1e-9)

    def test_coupling_capacitor_drops_out(self):
        # Cc is taken from the readings, so halving it leaves the same tank
        y_load = 1 / (1j * W * 4e-9) + 1j * W * 900e-15 + 1 / 290
        y_mixer = 1j * W * 38e-15
        one = extract.tank(FREQ, *self.output_drive(y_load, 1j * W * 1e-12, y_mixer))
        half = extract.tank(FREQ, *self.output_drive(y_load, 1j * W * 0.5e-12, y_mixer))
        self.assertAlmostEqual(half["c_tank"], one["c_tank"], delta=1e-19)
        self.assertAlmostEqual(half["l_tank"], one["l_tank"], delta=1e-14)

    def test_tank_without_inductance_fails(self):
        y_load = 1 / 290 + 1j * W * 900e-15
        with self.assertRaises(ExtractionError):
            extract.tank(FREQ, *self.output_drive(y_load, 1j * W * 1e-12, 1j * W * 38e-15))

    def test_garbled_tank_readings_fail(self):
        readings = list(self.output_drive(1 / (1j * W * 4e-9) + 1 / 290, 1j * W * 1e-12, 1j * W * 38e-15))
        for k, bad in ((0, readings[0][:-1]), (2, np.zeros(FREQ.size)), (3, ["x"] * FREQ.size)):
            broken = list(readings)
            broken[k] = bad
            with self.assertRaises(ExtractionError, msg=str(k)):
                extract.tank(FREQ, *broken)

    def test_cascode(self):
        gm, y_load = 32e-3, 5e-3 + 1j * W * 1e-13
        v_gate = np.full(FREQ.size, 1.3 + 0.2j)
        vgs_ratio = np.full(FREQ.size, 0.9 - 0.5j)
        current_gain = 0.97 / (1 + 1j * W * 16e-12)
        v_drain = -current_gain * gm * vgs_ratio * v_gate / y_load
        fit = extract.cascode(FREQ, v_drain, vgs_ratio, v_gate, gm, y_load)
        self.assertAlmostEqual(fit["alpha"], 0.97, delta=1e-9)
        self.assertAlmostEqual(fit["tau"], 16e-12, delta=1e-18)

    def test_inverted_cascode_fails(self):
        gm, y_load = 32e-3, 5e-3 + 0j * W
        v_drain = np.full(FREQ.size, 1.0 + 0j)
        with self.assertRaises(ExtractionError):
            extract.cascode(FREQ, v_drain, np.ones(FREQ.size), np.ones(FREQ.size), gm, y_load)

    def test_output_load(self):
        c_couple, c_load, g_load = 1e-12, 38e-15, 2.5e-5
        v_drain = np.ones(FREQ.size, dtype=complex)
        v_out = (1 / (g_load + 1j * W * c_load)) / (1 / (1j * W * c_couple) + 1 / (g_load + 1j * W * c_load))
        fit = extract.output_load(FREQ, v_out, v_drain)
        self.assertAlmostEqual(fit["load_c_ratio"], 0.038, delta=1e-9)
        self.assertAlmostEqual(fit["load_g_ratio"], g_load / c_couple, delta=1)


# PAD

class PadTest(unittest.TestCase):
    def readings(self):
        base = 4e-6 + 1j * W * 540e-15
        steps = [(1e-6 * (k + 1), 21e-15 * 2 ** k) for k in range(4)]
        readings = {0: base}
        for k, (g, c) in enumerate(steps):
            readings[1 << k] = base + g + 1j * W * c
        return readings

    def test_known_bank(self):
        bits = extract.bank_bits(FREQ, self.readings())
        self.assertAlmostEqual(bits["c_pad"], 540e-15, delta=1e-20)
        self.assertAlmostEqual(bits["g_pad"], 4e-6, delta=1e-12)
        for k in range(4):
            self.assertAlmostEqual(bits["c_bit"][k], 21e-15 * 2 ** k, delta=1e-20)
            self.assertAlmostEqual(bits["g_bit"][k], 1e-6 * (k + 1), delta=1e-12)

    def test_missing_code_fails(self):
        readings = self.readings()
        del readings[4]
        with self.assertRaises(ExtractionError):
            extract.bank_bits(FREQ, readings)

    def test_feedthrough(self):
        self.assertAlmostEqual(extract.feedthrough(FREQ, 1j * W * 3.5e-14 * (0.8 - 0.1j), np.full(FREQ.size, 0.8 - 0.1j)), 3.5e-14,
                               delta=1e-20)
        self.assertAlmostEqual(extract.feedthrough(FREQ, -1j * W * 3.5e-14, np.ones(FREQ.size)), -3.5e-14,
                               delta=1e-20)
        with self.assertRaises(ExtractionError):
            extract.feedthrough(FREQ, np.ones(FREQ.size - 1), np.ones(FREQ.size))
        with self.assertRaises(ExtractionError):
            extract.feedthrough(FREQ, [None] * FREQ.size, np.ones(FREQ.size))

    def test_shunt_sign(self):
        g, c = extract.shunt(FREQ, -1j * W * 40e-15, "trigger")
        self.assertAlmostEqual(c, -40e-15, delta=1e-21)


# BIAS

class BiasTest(unittest.TestCase):
    def test_dac_steps(self):
        currents = {code: 75e-6 + 3.125e-6 * code for code in range(16)}
        steps = extract.dac_steps(currents)
        self.assertAlmostEqual(steps["i_dac_zero"], 75e-6, delta=1e-15)
        for k, step in enumerate(steps["i_dac_step"]):
            self.assertAlmostEqual(step, 3.125e-6 * 2 ** k, delta=1e-15)

    def test_bad_dac_fails(self):
        with self.assertRaises(ExtractionError):
            extract.dac_steps({0: 75e-6, 1: 78e-6, 2: 81e-6, 4: 87e-6})
        with self.assertRaises(ExtractionError):
            extract.dac_steps({0: 75e-6, 1: 74e-6, 2: 81e-6, 4: 87e-6, 8: 100e-6})
        with self.assertRaises(ExtractionError):
            extract.dac_steps({0: "75u", 1: 78e-6, 2: 81e-6, 4: 87e-6, 8: 100e-6})

    def test_mirror(self):
        dac = np.linspace(75e-6, 122e-6, 16)
        fit = extract.mirror(dac, 25.1 * dac - 1e-5)
        self.assertAlmostEqual(fit["mirror_gain"], 25.1, delta=1e-9)
        self.assertAlmostEqual(fit["mirror_offset"], -1e-5, delta=1e-12)
        with self.assertRaises(ExtractionError):
            extract.mirror(np.full(16, 1e-4), dac)


# NETLIST

NETLIST = """* cells
.subckt other cascode g source vss
XMx cascode g source vss sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt lna rf g out ibias vdd_lna vss
XLg rf g vss coil l=8.3n
XM1a cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10
XM1b cascode g source vss
+ sg13_lv_nmos w=17.5u l=0.13u ng=10
* XM1c cascode g source vss sg13_lv_nmos w=17.5u
XM2 drain ibias cascode vss sg13_lv_nmos w=262.5u l=0.13u
.ends lna
"""


class NetlistTest(unittest.TestCase):
    def test_input_device_names(self):
        self.assertEqual(extract.input_device_names(NETLIST), ["xm1a", "xm1b"])

    def test_no_input_device_fails(self):
        with self.assertRaises(ExtractionError):
            extract.input_device_names(NETLIST.replace("cascode g source", "cascode g src"))


# PARAMETERS AND MODEL OUTPUT

def scalars():
    values = {name: 1.0 for name in extract.ORDER}
    for name in extract.BIT_NAMES:
        values[name] = [1.0, 2.0, 3.0, 4.0]
    return values


def per_code():
    return {code: {name: float(code) for name in extract.PER_CODE} for code in range(16)}


def model_text(skip=None, extra=""):
    lines = []
    for en, lg in extract.MODES:
        for bias in range(16):
            for match in range(16):
                for f in extract.BAND_HZ:
                    if (en, lg, bias, match, f) != skip:
                        lines.append(f"model {en} {lg} {bias} {match} {f:.6e} {20 * en - 15 * lg}.{bias:02d} "
                                     f"14.{match:02d} -0.1 0.05 {en * (1 + lg)}.5e-03 4.2e-07")
    return "\n".join(lines) + "\n" + extra


class ParameterTextTest(unittest.TestCase):
    def test_every_entry_once(self):
        lines = extract.parameter_text(scalars(), per_code()).splitlines()
        self.assertEqual(len(lines), 22 + 5 * 4 + 21 * 16)
        self.assertEqual(len(set(tuple(line.split()[:2]) for line in lines)), len(lines))
        self.assertIn("gm 15 1.500000000000e+01", lines)
        self.assertIn("alpha_low 15 1.500000000000e+01", lines)
        self.assertIn("c_bit_off 3 4.000000000000e+00", lines)

    def test_missing_fails(self):
        values = scalars()
        del values["c_trigger"]
        with self.assertRaises(ExtractionError):
            extract.parameter_text(values, per_code())
        values = scalars()
        del values["i_power_down"]
        with self.assertRaises(ExtractionError):
            extract.parameter_text(values, per_code())
        codes = per_code()
        del codes[7]["tau_low"]
        with self.assertRaises(ExtractionError):
            extract.parameter_text(scalars(), codes)
        codes = per_code()
        del codes[7]["tau"]
        with self.assertRaises(ExtractionError):
            extract.parameter_text(scalars(), codes)
        codes = per_code()
        codes[3]["gm"] = float("inf")
        with self.assertRaises(ExtractionError):
            extract.parameter_text(scalars(), codes)


class ReadModelTest(unittest.TestCase):
    def test_known_text(self):
        modes = extract.read_model("VCD info: dumpfile\n" + model_text())
        point = modes[(1, 0)][(9, 4, round(2.44e9))]
        self.assertAlmostEqual(point["pad_gain_db"], 20.09)
        self.assertAlmostEqual(point["emf_gain_db"], 14.04)
        self.assertEqual(point["reflection"], complex(-0.1, 0.05))
        self.assertAlmostEqual(point["i_lna_a"], 1.5e-3)
        self.assertAlmostEqual(point["i_power_down_a"], 4.2e-7)
        self.assertAlmostEqual(modes[(1, 1)][(9, 4, round(2.44e9))]["pad_gain_db"], 5.09)
        self.assertAlmostEqual(modes[(1, 1)][(9, 4, round(2.44e9))]["i_lna_a"], 2.5e-3)
        self.assertAlmostEqual(modes[(0, 1)][(9, 4, round(2.44e9))]["pad_gain_db"], -15.09)
        self.assertAlmostEqual(modes[(0, 0)][(9, 4, round(2.44e9))]["i_lna_a"], 0.5e-3)

    def test_missing_point_fails(self):
        for skip in ((1, 0, 3, 5, 2.48e9), (1, 1, 0, 0, 2.40e9), (0, 1, 15, 15, 2.44e9)):
            with self.assertRaises(ExtractionError, msg=str(skip)):
                extract.read_model(model_text(skip=skip))

    def test_garbled_lines_fail(self):
        for extra in ("model 1 0 1 2 2.44e9 20.0 14.0 -0.1 0.05 1e-3\n",
                      "model 1 0 1 2 2.44e9 20.0 x 14.0 -0.1 0.05 1e-3\n",
                      "model 1 0 16 2 2.44e9 20.0 14.0 -0.1 0.05 1e-3 4e-7\n",
                      "model 2 0 1 2 2.44e9 20.0 14.0 -0.1 0.05 1e-3 4e-7\n",
                      "model 1 x 1 2 2.44e9 20.0 14.0 -0.1 0.05 1e-3 4e-7\n",
                      "model 1 0 1 2 2.44e9 nan 14.0 -0.1 0.05 1e-3 4e-7\n",
                      "model 0 1 1 2 2.44e9 20.0 14.0 -0.1 0.05 1e-3 4e-7\n"):
            with self.assertRaises(ExtractionError, msg=extra):
                extract.read_model(model_text() + extra)

    def test_empty_fails(self):
        with self.assertRaises(ExtractionError):
            extract.read_model("")


class LargestErrorTest(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(extract.largest_error([20.0, 18.5, 19.0], [20.1, 19.3, 19.0]), (0.8000000000000007, 1))
        self.assertEqual(extract.largest_error([20.1, 19.3, 19.0], [20.0, 18.5, 19.0]), (0.8000000000000007, 1))
        self.assertEqual(extract.largest_error([19.0, 19.3, 20.1], [19.0, 18.5, 20.0])[1], 1)

    def test_sign_does_not_hide(self):
        self.assertAlmostEqual(extract.largest_error([10.0, 10.0], [10.6, 9.3])[0], 0.7)

    def test_unequal_fails(self):
        with self.assertRaises(ExtractionError):
            extract.largest_error([1.0, 2.0], [1.0])
        with self.assertRaises(ExtractionError):
            extract.largest_error([], [])


if __name__ == "__main__":
    unittest.main()
