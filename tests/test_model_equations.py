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
               "mirror_gain": 24.6, "mirror_offset": 2e-5}
    per_code = {code: {"gm": 27e-3 + 0.7e-3 * code, "c_gs": 600e-15 + code * 1e-15, "r_g": 5 - 0.25 * code,
                       "c_gate": 10e-15 * (code % 3), "r_source": 1.5, "l_source": 0.29e-9,
                       "alpha": 1.02, "tau": 15e-12, "g_tank": 6.7e-3, "c_tank": 900e-15, "l_tank": 3.7e-9,
                       "load_c_ratio": 0.038, "load_g_ratio": 2.5e7} for code in range(16)}
    return scalars, per_code


def nodal(scalars, p, match, freq):
    """The macro as a nodal network: pad, gate, M1's inner gate and source, with the tester's EMF."""
    w = 2 * np.pi * freq
    y_tester = 1 / (R_TESTER + 1 / (1j * w * C_TESTER))
    y_pad = scalars["g_pad"] + scalars["g_pad_lna"] + 1j * w * (scalars["c_pad"] + scalars["c_pad_lna"])
    y_pad += sum(scalars["g_bit"][k] + 1j * w * scalars["c_bit"][k] for k in range(4) if match >> k & 1)
    y_coil = 1 / (scalars["r_gate_coil"] + 1j * w * scalars["l_gate_coil"])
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
        cls.points = run_model(cls.folder, extract.parameter_text(cls.scalars, cls.per_code))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_against_nodal_solution(self):
        for bias, match, freq in [(0, 0, 2.40e9), (8, 7, 2.44e9), (15, 15, 2.48e9), (5, 10, 2.44e9)]:
            pad, emf, gamma = nodal(self.scalars, self.per_code[bias], match, freq)
            point = self.points[(bias, match, round(freq))]
            self.assertAlmostEqual(point["pad_gain_db"], 20 * np.log10(abs(pad)), places=4)
            self.assertAlmostEqual(point["emf_gain_db"], 20 * np.log10(abs(emf)), places=4)
            self.assertAlmostEqual(point["reflection"], gamma, places=6)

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
                 "empty": ""}
        for name, text in cases.items():
            with self.assertRaises((extract.ExtractionError, subprocess.CalledProcessError), msg=name):
                self.run_with(text)


if __name__ == "__main__":
    unittest.main()
