# ---------------------------------------------------------------------------
# test_lefread.py
# LEF macro reader on good and bad abstracts
# ---------------------------------------------------------------------------
import os
import unittest

from thoxchar.errors import CharacteriserError
from thoxchar.lefread import read_macro

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "char", "lef")


def case(name):
    return os.path.join(CASES, name)


class MacroTest(unittest.TestCase):
    def test_good_macro(self):
        macro = read_macro(case("good.lef"), "trial_inv")
        self.assertEqual((macro.width, macro.height), (1.44, 3.78))
        self.assertAlmostEqual(macro.area, 1.44 * 3.78)
        self.assertEqual((macro.inputs, macro.outputs, macro.power, macro.ground), (["A"], ["Y"], "VDD", "VSS"))

    def test_committed_latch_keeps_its_pin_order(self):
        macro = read_macro(os.path.join(ROOT, "lef", "thx_sdtlat_1.lef"), "thx_sdtlat_1")
        self.assertEqual((macro.inputs, macro.outputs, macro.power, macro.ground),
                         (["D1", "D2", "G"], ["Q"], "VDD", "VSS"))

    def expect_error(self, name, cell, text):
        with self.assertRaises(CharacteriserError) as raised:
            read_macro(case(name), cell)
        self.assertIn(text, str(raised.exception))

    def test_pin_without_direction_fails(self):
        self.expect_error("no_direction.lef", "trial_inv", "pin A of trial_inv has no DIRECTION")

    def test_garbled_size_fails(self):
        self.expect_error("garbled_size.lef", "trial_inv", "SIZE 1.440 3.780 of trial_inv")

    def test_two_power_pins_fail(self):
        self.expect_error("two_power.lef", "trial_inv", "2 power pins (VDD, VDDX)")

    def test_missing_file_fails(self):
        self.expect_error("absent.lef", "trial_inv", "cannot read the LEF")

    def test_macro_of_another_cell_fails(self):
        self.expect_error("good.lef", "trial_nand2", "0 macros named trial_nand2")


if __name__ == "__main__":
    unittest.main()
