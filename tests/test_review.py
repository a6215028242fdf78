import unittest

from benches.review.lna_paths import paths
from benches.review.path_resistance import ExtractionError, resistance, unit_paths
from benches.review.split_holds import SplitError, figures, split_holds

BANK = """.subckt trimbank rf m0 vss
X1 rf mid0_0 cap_cmim l=4.4u w=4.4u
X2 mid0_0__a m0 vss vss sg13_lv_nmos w=5u l=0.13u
X3 vss m0 mid0_0__b vss sg13_lv_nmos w=5u l=0.13u
X4 bias0 mid0_0__c vss rhigh l=50u w=0.5u postsim=1
Rw1 mid0_0 mid0_0__n 1.0
Rw2 mid0_0__n mid0_0__a 2.0
Rw3 mid0_0__n mid0_0__b 6.0
Rw4 mid0_0__n mid0_0__c 30.0
.ends trimbank
"""


class ResistanceTest(unittest.TestCase):
    def test_series_and_parallel(self):
        network = [("a", "b", 2.0), ("b", "c", 3.0), ("a", "c", 5.0)]
        self.assertAlmostEqual(resistance(network, "a", "c"), 2.5)
        self.assertAlmostEqual(resistance(network, "c", "a"), 2.5)

    def test_worst_terminal_in_either_order(self):
        self.assertAlmostEqual(unit_paths(BANK)["mid0_0"], 7.0)
        swapped = BANK.replace("Rw2 mid0_0__n mid0_0__a 2.0", "Rw2 mid0_0__n mid0_0__a 6.0") \
            .replace("Rw3 mid0_0__n mid0_0__b 6.0", "Rw3 mid0_0__n mid0_0__b 2.0")
        self.assertAlmostEqual(unit_paths(swapped)["mid0_0"], 7.0)

    def test_unreached_terminal_fails(self):
        with self.assertRaises(ExtractionError):
            unit_paths(BANK.replace("Rw3 mid0_0__n mid0_0__b 6.0\n", ""))

    def test_no_unit_fails(self):
        with self.assertRaises(ExtractionError):
            unit_paths("garbled\n")


CORE = """.subckt lna g source cascode vss
X1 cascode g__1 source__1 vss sg13_lv_nmos w=1.75u l=0.13u
X2 source__2 g__2 cascode vss sg13_lv_nmos w=1.75u l=0.13u
X3 cascode g__3 source__3 vss sg13_lv_nmos w=1.75u l=0.13u
X4 cascode g__4 source__4 vss sg13_lv_nmos w=1.75u l=0.13u
X5 mid vb vss vss sg13_lv_nmos w=1.75u l=0.13u
Rg1 g g__a 2.0
Rg2 g__a g__1 1.0
Rg3 g__a g__2 1.0
Rg4 g g__b 4.0
Rg5 g__b g__3 1.0
Rg6 g__b g__4 1.0
Rs1 source source__1 3.0
Rs2 source source__2 3.0
Rs3 source source__3 5.0
Rs4 source source__4 5.0
.ends lna
"""


class CorePathTest(unittest.TestCase):
    def test_cells_and_paths(self):
        figures, whole, count = paths(CORE, count=2)
        self.assertEqual(count, 4)
        gates, sources = zip(*sorted(figures))
        self.assertEqual([round(value, 6) for value in gates], [2.5, 4.5])
        self.assertEqual([round(value, 6) for value in sources], [1.5, 2.5])
        self.assertAlmostEqual(whole[0], 2.5 * 4.5 / 7)
        self.assertAlmostEqual(whole[1], 1 / (2 / 3 + 2 / 5))

    def test_missing_gate_net_fails(self):
        with self.assertRaises(ExtractionError):
            paths(CORE.replace("g__", "x__"), count=2)

    def test_finger_off_the_source_fails(self):
        with self.assertRaises(ExtractionError):
            paths(CORE.replace("source__4", "drain__4"), count=2)


class SplitTest(unittest.TestCase):
    def test_hold_becomes_a_chain(self):
        text, count = split_holds(BANK, "trimbank", 50, 10)
        self.assertEqual(count, 1)
        pieces = [line for line in text.splitlines() if " rhigh " in line]
        self.assertEqual(len(pieces), 10)
        self.assertTrue(all("l=5u" in line and "postsim=1" in line for line in pieces))
        self.assertTrue(pieces[0].split()[1] == "bias0" and pieces[-1].split()[2] == "mid0_0__c")
        for before, after in zip(pieces, pieces[1:]):
            self.assertEqual(before.split()[2], after.split()[1])

    def test_other_cell_and_length_untouched(self):
        with self.assertRaises(SplitError):
            split_holds(BANK, "lna", 50, 10)
        with self.assertRaises(SplitError):
            split_holds(BANK, "trimbank", 60, 10)

    def test_figures(self):
        log = "q_code0 = 2.290560e+01\ns11_db = -2.28e+01 at= 2.4e+09\nnoise\nbad = nan\n"
        self.assertEqual(figures(log), {"q_code0": 22.9056, "s11_db": -22.8})


if __name__ == "__main__":
    unittest.main()
