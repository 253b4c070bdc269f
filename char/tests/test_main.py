# ---------------------------------------------------------------------------
# test_main.py
# Bad input stops the characteriser with no Liberty written
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import tempfile
import unittest

from thoxchar.main import main

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "char")


def run(extracted, cells=("thx_inv_1",), cell_table=None):
    with tempfile.TemporaryDirectory() as folder:
        errors = io.StringIO()
        arguments = list(cells) + [
            "--limits", os.path.join(ROOT, "signoff", "thoxgrid.limits.toml"),
            "--cell-table", cell_table or os.path.join(ROOT, "char", "cells.toml"),
            "--extracted", extracted,
            "--lef", os.path.join(ROOT, "lef"),
            "--lib-out", os.path.join(folder, "lib"),
            "--verilog-out", os.path.join(folder, "verilog"),
            "--work", os.path.join(folder, "work"),
            "--jobs", "2"]
        with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            status = main(arguments)
        written = os.path.isdir(os.path.join(folder, "lib")) and os.listdir(os.path.join(folder, "lib"))
        return status, errors.getvalue(), written


class BadInputTest(unittest.TestCase):
    def test_missing_netlist(self):
        status, errors, written = run(os.path.join(CASES, "absent"))
        self.assertEqual(status, 1)
        self.assertIn("cannot read the extracted netlist", errors)
        self.assertFalse(written)

    def test_garbled_netlist(self):
        status, errors, written = run(os.path.join(CASES, "garbled"))
        self.assertEqual(status, 1)
        self.assertIn("no subcircuit thx_inv_1", errors)
        self.assertFalse(written)

    def test_run_without_measurement(self):
        status, errors, written = run(os.path.join(CASES, "stuck"))
        self.assertEqual(status, 1)
        self.assertRegex(errors, "no measurement|output ended at")
        self.assertFalse(written)

    def test_unknown_cell(self):
        status, errors, written = run(os.path.join(CASES, "stuck"), cells=("thx_nand9_1",))
        self.assertEqual(status, 1)
        self.assertIn("no entry for thx_nand9_1", errors)
        self.assertFalse(written)

    def test_missing_cell_table(self):
        status, errors, written = run(os.path.join(CASES, "stuck"), cell_table=os.path.join(CASES, "absent.toml"))
        self.assertEqual(status, 1)
        self.assertIn("cannot read", errors)
        self.assertFalse(written)


if __name__ == "__main__":
    unittest.main()
