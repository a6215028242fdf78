import shutil
import subprocess
import tempfile
import unittest

import numpy as np

from benches.model import extract
from benches.model.bench import run_model

R_TESTER, C_TESTER = 50.0, 10e-12


def parameters():
    scalars = {"r_gate_coil": 15.9, "l_gate_coil": 8.3e-9, "g_pad_lna": 1e-6, "c_pad_lna": 73e-15,
               "g_trigger": 6e-6, "c_trigger": 41e-15, "g_pad": 4e-6, "c_pad": 540e-15,
               "g_bit": [2e-6, 3e-6, -1e-6, 5e-6], "c_bit": [21e-15, 43e-15, 87e-15, 175e-15],
               "i_dac_zero": 75e-6, "i_dac_step": [3.1e-6, 6.2e-6, 12.5e-6, 25e-6],
               "mirror_gain": 24.6, "mirror_offset": 2e-5, "mirror_gain_low": 26.1, "mirror_offset_low": -3e-5,
               "g_gate_off": 1.8e-4, "c_gate_off": 353e-15, "g_trigger_off": 2e-6, "c_trigger_off": 52e-15,
               "g_pad_off": 7e-6, "c_pad_off": 610e-15,
               "g_bit_off": [1e-6, 4e-6, 2e-6, 6e-6], "c_bit_off": [24e-15, 47e-15, 95e-15, 190e-15],
               "feed_off": 3.5e-14, "i_lna_off": 3e-9, "i_power_down": 0.42e-6}
    per_code = {code: {"gm": 27e-3 + 0.7e-3 * code, "c_gs": 600e-15 + code * 1e-15, "r_g": 5 - 0.25 * code,
                       "c_gate": 10e-15 * (code % 3), "r_source": 1.5, "l_source": 0.29e-9,
                       "alpha": 1.02, "tau": 15e-12, "g_tank": 6.7e-3, "c_tank": 900e-15, "l_tank": 3.7e-9,
                       "load_c_ratio": 0.038, "load_g_ratio": 2.5e7,
                       "gm_low": 28.5e-3 + 0.7e-3 * code, "c_gs_low": 560e-15 + code * 1e-15, "r_g_low": 2.0,
                       "c_gate_low": 30e-15, "r_source_low": 1.4, "l_source_low": 0.31e-9,
                       "alpha_low": 0.21, "tau_low": -3e-12} for code in range(16)}
    return scalars, per_code


def nodal(scalars, p, match, freq, en=1, lg=0):
    """The macro as a nodal network: pad, gate, M1's inner gate and source, with the tester's EMF. In
    power-down the gate node is a plain shunt and the output follows the gate through j w K."""
    w = 2 * np.pi * freq
    off = "" if en else "_off"
    if en and lg:
        p = {**p, **{name: p[f"{name}_low"] for name in extract.LOW_GAIN}}
    y_tester = 1 / (R_TESTER + 1 / (1j * w * C_TESTER))
    y_pad = scalars["g_pad" + off] + scalars["g_pad_lna"] + 1j * w * (scalars["c_pad" + off] + scalars["c_pad_lna"])
    y_pad += sum(scalars["g_bit" + off][k] + 1j * w * scalars["c_bit" + off][k] for k in range(4) if match >> k & 1)
    y_coil = 1 / (scalars["r_gate_coil"] + 1j * w * scalars["l_gate_coil"])

    if not en:
        y_gate = (scalars["g_gate_off"] + scalars["g_trigger_off"]
                  + 1j * w * (scalars["c_gate_off"] + scalars["c_trigger_off"]))
        matrix = np.array([[y_tester + y_pad + y_coil, -y_coil], [-y_coil, y_coil + y_gate]], dtype=complex)
        v_pad, v_gate = np.linalg.solve(matrix, np.array([y_tester, 0], dtype=complex))
        v_out = 1j * w * scalars["feed_off"] * v_gate
    else:
        y_gate = scalars["g_trigger"] + 1j * w * (p["c_gate"] + scalars["c_trigger"])
        y_rg, y_cgs = 1 / p["r_g"], 1j * w * p["c_gs"]
        y_source = 1 / (p["r_source"] + 1j * w * p["l_source"])

        # nodes: pad, gate, inner gate, source; M1's drain current gm (v_inner - v_source) enters the source
        gm = p["gm"]
        matrix = np.array([
            [y_tester + y_pad + y_coil, -y_coil, 0, 0],
            [-y_coil, y_coil + y_gate + y_rg, -y_rg, 0],
            [0, -y_rg, y_rg + y_cgs, -y_cgs],
            [0, 0, -y_cgs - gm, y_cgs + y_source + gm]], dtype=complex)
        drive = np.array([y_tester, 0, 0, 0], dtype=complex)
        v_pad, _, v_inner, v_source = np.linalg.solve(matrix, drive)

        alpha = p["alpha"] / (1 + 1j * w * p["tau"])
        y_load = p["g_tank"] + 1j * w * p["c_tank"] + 1 / (1j * w * p["l_tank"])
        v_drain = -alpha * gm * (v_inner - v_source) / y_load
        v_out = v_drain / (1 + p["load_c_ratio"] - 1j * p["load_g_ratio"] / w)

    # reflection at the tester's port from the current it delivers
    current = (1 - v_pad) * y_tester
    z_port = (1 - R_TESTER * current) / current
    return v_out / v_pad, v_out, (z_port - R_TESTER) / (z_port + R_TESTER)


class ModelEquationTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.scalars, cls.per_code = parameters()
        cls.folder = tempfile.mkdtemp()
        cls.modes = run_model(cls.folder, extract.parameter_text(cls.scalars, cls.per_code))
        cls.points = cls.modes[(1, 0)]

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_against_nodal_solution(self):
        self.check_mode(1, 0)

    def check_mode(self, en, lg):
        for bias, match, freq in [(0, 0, 2.40e9), (8, 7, 2.44e9), (15, 15, 2.48e9), (5, 10, 2.44e9)]:
            pad, emf, gamma = nodal(self.scalars, self.per_code[bias], match, freq, en, lg)
            point = self.modes[(en, lg)][(bias, match, round(freq))]
            self.assertAlmostEqual(point["pad_gain_db"], 20 * np.log10(abs(pad)), places=4)
            self.assertAlmostEqual(point["emf_gain_db"], 20 * np.log10(abs(emf)), places=4)
            self.assertAlmostEqual(point["reflection"], gamma, places=6)

    def test_low_gain_against_nodal_solution(self):
        self.check_mode(1, 1)

    def test_power_down_against_nodal_solution(self):
        self.check_mode(0, 0)
        self.check_mode(0, 1)

    def test_modes_differ(self):
        # 20 log(1.02/0.21) of cascode share alone, and no gm at all in power-down
        key = (8, 7, round(2.44e9))
        high, low, off = (self.modes[mode][key]["pad_gain_db"] for mode in ((1, 0), (1, 1), (0, 0)))
        self.assertGreater(high - low, 10.0)
        self.assertGreater(low - off, 20.0)
        self.assertNotAlmostEqual(self.modes[(1, 0)][key]["reflection"], self.modes[(1, 1)][key]["reflection"],
                                  places=3)

    def test_low_gain_current_from_its_own_line(self):
        point = self.modes[(1, 1)][(11, 3, round(2.44e9))]
        i_dac = 75e-6 + 3.1e-6 + 6.2e-6 + 25e-6
        self.assertAlmostEqual(point["i_lna_a"], 26.1 * i_dac - 3e-5, places=10)

    def test_power_down_currents(self):
        for mode in self.modes:
            for key in ((0, 0, round(2.40e9)), (15, 9, round(2.48e9))):
                self.assertAlmostEqual(self.modes[mode][key]["i_power_down_a"], 0.42e-6, places=12)
        for lg in (0, 1):
            self.assertAlmostEqual(self.modes[(0, lg)][(11, 3, round(2.44e9))]["i_lna_a"], 3e-9, places=14)

    def test_current_from_dac_steps(self):
        point = self.points[(11, 3, round(2.44e9))]
        i_dac = 75e-6 + 3.1e-6 + 6.2e-6 + 25e-6
        self.assertAlmostEqual(point["i_lna_a"], 24.6 * i_dac + 2e-5, places=10)

    def test_match_code_leaves_pad_gain(self):
        self.assertAlmostEqual(self.points[(8, 0, round(2.44e9))]["pad_gain_db"],
                               self.points[(8, 15, round(2.44e9))]["pad_gain_db"], places=9)


class ModelParameterFileTest(unittest.TestCase):
    def run_with(self, text):
        folder = tempfile.mkdtemp()
        try:
            return run_model(folder, text)
        finally:
            shutil.rmtree(folder)

    def test_bad_files_stop_the_model(self):
        good = extract.parameter_text(*parameters())
        lines = good.splitlines(keepends=True)
        cases = {"missing entry": "".join(lines[1:]),
                 "repeated entry": good + lines[0],
                 "unknown name": good.replace("r_gate_coil 0", "r_gate_coils 0"),
                 "index out of range": good.replace("g_bit 3", "g_bit 4"),
                 "garbled value": good.replace("c_trigger 0 ", "c_trigger 0 x"),
                 "missing low-gain entry": "".join(line for line in lines if not line.startswith("alpha_low 3 ")),
                 "repeated power-down entry": good + next(line for line in lines if line.startswith("i_power_down")),
                 "power-down bit out of range": good.replace("c_bit_off 3", "c_bit_off 4"),
                 "garbled power-down value": good.replace("feed_off 0 ", "feed_off 0 1e-1e"),
                 "empty": ""}
        for name, text in cases.items():
            with self.assertRaises((extract.ExtractionError, subprocess.CalledProcessError), msg=name):
                self.run_with(text)


if __name__ == "__main__":
    unittest.main()
