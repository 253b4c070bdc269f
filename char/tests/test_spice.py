# ---------------------------------------------------------------------------
# test_spice.py
# Netlist reading, measurement parsing and failing ngspice runs
# ---------------------------------------------------------------------------
import os
import tempfile
import unittest

from thoxchar.errors import CharacteriserError, TimestepAbort
from thoxchar.spice import parse_values, read_ports, run_deck

CASES = os.path.join(os.path.dirname(__file__), "..", "..", "tests", "cases", "char")


class ParseTest(unittest.TestCase):
    def test_values(self):
        values = parse_values("d0 = 1.5e-01\nnoise\ns0 = 2.0000000000e-02\n", ["d0", "s0"])
        self.assertEqual(values, {"d0": 0.15, "s0": 0.02})

    def test_missing_measurement(self):
        with self.assertRaisesRegex(CharacteriserError, "no measurement s0"):
            parse_values("d0 = 1.0\n", ["d0", "s0"])

    def test_not_a_number(self):
        with self.assertRaisesRegex(CharacteriserError, "not a number"):
            parse_values("d0 = nan\n", ["d0"])
        with self.assertRaisesRegex(CharacteriserError, "not a number"):
            parse_values("d0 = failed\n", ["d0"])


class NetlistTest(unittest.TestCase):
    def test_ports(self):
        ports, devices = read_ports(os.path.join(CASES, "inverter.spice"), "thx_inv_1")
        self.assertEqual(ports, ["A", "Y", "VDD", "VSS"])
        self.assertEqual(devices, 2)

    def test_missing(self):
        with self.assertRaisesRegex(CharacteriserError, "cannot read the extracted netlist"):
            read_ports(os.path.join(CASES, "absent.spice"), "thx_inv_1")

    def test_garbled(self):
        with self.assertRaisesRegex(CharacteriserError, "no subcircuit thx_inv_1"):
            read_ports(os.path.join(CASES, "garbled.spice"), "thx_inv_1")


class RunTest(unittest.TestCase):
    def test_failing_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(CharacteriserError):
                run_deck(folder, "broken", "* broken\nr1 a 0 nonsense\n.control\nop\nprint v(a)\n.endc\n.end\n", ["x"])

    def test_timestep_abort(self):
        deck = "* aborted\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho Timestep too small\nlet y = v(a)\nprint y\n" \
               ".endc\n.end\n"
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(TimestepAbort):
                run_deck(folder, "aborted", deck, ["y"])

    def test_deck_without_measurement(self):
        deck = "* no measurement\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet y = v(a)\nprint y\n.endc\n.end\n"
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(run_deck(folder, "plain", deck, ["y"]), {"y": 1.0})
            with self.assertRaisesRegex(CharacteriserError, "no measurement z"):
                run_deck(folder, "plain", deck, ["z"])


if __name__ == "__main__":
    unittest.main()
