# ---------------------------------------------------------------------------
# test_wiring.py
# Wiring reader: hand-summed nodes and bad netlists
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import wiring  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "wiring")
TWIN_NODES = os.path.join(CASES, "twin_nodes.spice")


def run(argv):
    errors = io.StringIO()
    output = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(output):
        status = wiring.main(argv)
    return status, output.getvalue(), errors.getvalue()


def netlist_with(folder, *lines):
    path = os.path.join(folder, "cell.spice")
    with open(path, "w") as file:
        file.write("\n".join([".subckt cell A B VDD VSS", *lines, ".ends", ""]))
    return path


class SpiceNumberTest(unittest.TestCase):
    def test_scales(self):
        for text, farads in (("1f", 1e-15), ("0.5e-15", 0.5e-15), ("250a", 250e-18), ("0.0001p", 1e-16),
                             ("89.49999f", 89.49999e-15), ("2MEG", 2e6), ("3F", 3e-15), (".5n", 0.5e-9)):
            with self.subTest(text=text):
                self.assertAlmostEqual(wiring.spice_number(text), farads, delta=abs(farads) * 1e-12)

    def test_garbled(self):
        for text in ("1.2.3f", "f", "1fx", "1 f", "", "e-15"):
            with self.subTest(text=text):
                with self.assertRaisesRegex(wiring.WiringError, "is not a SPICE number"):
                    wiring.spice_number(text)


class HandSumTest(unittest.TestCase):
    """Sums given in the head of tests/cases/wiring/twin_nodes.spice."""

    @classmethod
    def setUpClass(cls):
        cls.found = wiring.capacitors(TWIN_NODES, "twin_nodes")

    def test_only_the_named_cell(self):
        self.assertEqual([entry[0] for entry in self.found], ["C0", "C1", "C2", "C3", "C4", "C5"])
        self.assertAlmostEqual(wiring.cell_total(self.found), 6.85)

    def test_node_a(self):
        entry = wiring.node_wiring(self.found, "A")
        self.assertAlmostEqual(entry["total"], 3.85)
        self.assertAlmostEqual(entry["ground"], 1.5)
        self.assertAlmostEqual(entry["coupling"], 2.35)
        self.assertEqual(sorted(entry["partners"]), ["B", "IN"])
        self.assertAlmostEqual(entry["partners"]["B"], 2.25)
        self.assertAlmostEqual(entry["partners"]["IN"], 0.1)

    def test_node_b_with_a_continued_line(self):
        entry = wiring.node_wiring(self.found, "b")
        self.assertAlmostEqual(entry["total"], 5.25)
        self.assertAlmostEqual(entry["ground"], 3.0)
        self.assertEqual(list(entry["partners"]), ["A"])

    def test_both_orders_of_a_coupling(self):
        with tempfile.TemporaryDirectory() as folder:
            for first, second in (("A", "B"), ("B", "A")):
                with self.subTest(order=f"{first} {second}"):
                    found = wiring.capacitors(netlist_with(folder, f"C0 {first} {second} 1.06f", "C1 A VSS 2f"),
                                              "cell")
                    self.assertAlmostEqual(wiring.node_wiring(found, "A")["partners"]["B"], 1.06)
                    self.assertAlmostEqual(wiring.node_wiring(found, "B")["partners"]["A"], 1.06)
                    self.assertAlmostEqual(wiring.node_wiring(found, "A")["total"], 3.06)

    def test_supplies_in_both_orders_are_ground(self):
        with tempfile.TemporaryDirectory() as folder:
            found = wiring.capacitors(netlist_with(folder, "C0 A VDD 1f", "C1 VSS A 2f", "C2 0 A 4f"), "cell")
        entry = wiring.node_wiring(found, "a")
        self.assertAlmostEqual(entry["ground"], 7.0)
        self.assertEqual(entry["partners"], {})

    def test_report_names_the_twin(self):
        lines = wiring.report("twin_nodes.spice", "twin_nodes", self.found, ["A", "B"], (("A", "B"),))
        self.assertIn("6 capacitors, 6.850 fF in all", lines[0])
        self.assertEqual(lines[2].split()[:5], ["A", "3.850", "1.500", "2.350", "2.250"])
        self.assertEqual(lines[-1], "B couples to A 2.250")


class BadNetlistTest(unittest.TestCase):
    def test_missing_node(self):
        status, _, errors = run(["--netlist", TWIN_NODES, "--cell", "twin_nodes", "A", "M_X"])
        self.assertEqual(status, 1)
        self.assertIn("no capacitor on node M_X", errors)

    def test_garbled_value(self):
        status, output, errors = run(["--netlist", os.path.join(CASES, "garbled_value.spice"), "--cell",
                                      "twin_nodes", "A"])
        self.assertEqual(status, 1)
        self.assertIn("capacitor C1: '1.2.3f' is not a SPICE number", errors)
        self.assertEqual(output, "")

    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            status, _, errors = run(["--netlist", os.path.join(folder, "absent.spice"), "A"])
        self.assertEqual(status, 1)
        self.assertIn("cannot read the extracted netlist", errors)

    def test_missing_cell(self):
        status, _, errors = run(["--netlist", TWIN_NODES, "A"])
        self.assertEqual(status, 1)
        self.assertIn("no subcircuit thx_sdtdff_1", errors)

    def test_cell_without_end(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "open.spice")
            with open(path, "w") as file:
                file.write(".subckt cell A VDD VSS\nC0 A VSS 1f\n")
            with self.assertRaisesRegex(wiring.WiringError, "has no .ends"):
                wiring.capacitors(path, "cell")

    def test_odd_capacitor_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            for line, message in (("C0 A B 1f m=2", "is not NAME NET NET VALUE"), ("C0 A B", "is not NAME NET"),
                                  ("C0 A B -1f", "is negative"), ("C0 A a 1f", "joins A to itself")):
                with self.subTest(line=line):
                    with self.assertRaisesRegex(wiring.WiringError, message):
                        wiring.capacitors(netlist_with(folder, line), "cell")


if __name__ == "__main__":
    unittest.main()
