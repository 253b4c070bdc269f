# ---------------------------------------------------------------------------
# test_sdt_setup.py
# Setup record script on bad input
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..")))

import sdt_setup  # noqa: E402


def run(argv):
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
        status = sdt_setup.main(argv)
    return status, errors.getvalue()


class BadInputTest(unittest.TestCase):
    def test_unknown_corner(self):
        status, errors = run(["nokit"])
        self.assertEqual(status, 2)
        self.assertIn("no corner nokit", errors)

    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            status, errors = run(["tt", "--netlist", os.path.join(folder, "absent.spice"), "--work", folder])
        self.assertEqual(status, 1)
        self.assertIn("cannot read the extracted netlist", errors)

    def test_missing_lef(self):
        with tempfile.TemporaryDirectory() as folder:
            status, errors = run(["tt", "--lef", os.path.join(folder, "absent.lef"), "--work", folder])
        self.assertEqual(status, 1)
        self.assertIn("cannot read the LEF", errors)

    def test_fast_corner_is_known(self):
        self.assertEqual((sdt_setup.FAST.process, sdt_setup.FAST.vdd, sdt_setup.FAST.temp), ("ff", 3.6, -40))


if __name__ == "__main__":
    unittest.main()
