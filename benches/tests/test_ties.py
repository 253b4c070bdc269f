# ---------------------------------------------------------------------------
# test_ties.py
# Ties bench: hand calculation, limits, bad input and the drawn ties
# ---------------------------------------------------------------------------
import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ties  # noqa: E402
from thoxchar.corners import Corner  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "ties")
TT = Corner("tt", "tt", 3.3, 25)

# One resistor of 10 kOhm holds the output.  A sharp edge through the
# coupling capacitor moves it by VDD Cc / (Cc + Cl) at once, and it returns
# with the time constant R (Cc + Cl).
RESISTOR_OHM = 10e3
SHARP_RAMP_NS = 0.001


def hand_figures():
    total_f = (ties.LOAD_FF + ties.COUPLING_FF) * 1e-15
    dip = TT.vdd * ties.COUPLING_FF / (ties.LOAD_FF + ties.COUPLING_FF)
    recovery_ps = RESISTOR_OHM * total_f * math.log(dip / (ties.RECOVERED * TT.vdd)) * 1e12
    return dip, recovery_ps


class DeckTest(unittest.TestCase):
    def test_load_and_coupling(self):
        text, _ = ties.tie_deck(TT, "cells.spice", "thx_tiehi", ["HI", "VDD", "VSS"], "HI", True)
        self.assertIn("cload out 0 20f", text.splitlines())
        self.assertIn("ccouple wire out 10f", text.splitlines())


class HandTest(unittest.TestCase):
    def check(self, cell, netlist):
        dip, recovery_ps = hand_figures()
        with tempfile.TemporaryDirectory() as folder:
            values = ties.measure(TT, os.path.join(CASES, netlist), cell, folder, ramp_ns=SHARP_RAMP_NS)
        self.assertAlmostEqual(values["dip_v"] / dip, 1.0, delta=0.02)
        self.assertAlmostEqual(values["recovery_ps"] / recovery_ps, 1.0, delta=0.03)

    def test_high_tie(self):
        self.check("thx_tiehi", "resistor_hi.spice")

    def test_low_tie(self):
        self.check("thx_tielo", "resistor_lo.spice")

    def test_tie_still_out_of_band_at_the_stop(self):
        # 150 kOhm into 30 fF comes back within 10% of VDD some 5.4 ns after
        # the edge, past the end of the run, so the bench finds no recovery.
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ties.TieError, "no measurement recovery_ps"):
                ties.measure(TT, os.path.join(CASES, "unrecovered_hi.spice"), "thx_tiehi", folder)


class LimitTest(unittest.TestCase):
    @staticmethod
    def values(level, leakage=0.0, recovery=100.0):
        return {"level_v": level, "leakage_pw": leakage, "dip_v": 1.0, "recovery_ps": recovery}

    def test_level_just_past_the_limit(self):
        share = ties.LEVEL_SHARE * TT.vdd
        self.assertEqual(ties.failures(TT, "thx_tiehi", self.values(3.3 - 0.99 * share)), [])
        self.assertEqual(len(ties.failures(TT, "thx_tiehi", self.values(3.3 - 1.01 * share))), 1)
        self.assertEqual(ties.failures(TT, "thx_tielo", self.values(0.99 * share)), [])
        self.assertEqual(len(ties.failures(TT, "thx_tielo", self.values(1.01 * share))), 1)

    def test_leakage_just_past_the_limit(self):
        for sign in (1, -1):
            self.assertEqual(ties.failures(TT, "thx_tielo", self.values(0.0, sign * 0.0009)), [])
            self.assertEqual(len(ties.failures(TT, "thx_tielo", self.values(0.0, sign * 0.0011))), 1)

    def test_recovery_just_past_the_limit(self):
        self.assertEqual(ties.failures(TT, "thx_tiehi", self.values(3.3, recovery=ties.RECOVERY_PS - 0.1)), [])
        self.assertEqual(len(ties.failures(TT, "thx_tiehi", self.values(3.3, recovery=ties.RECOVERY_PS + 0.1))), 1)

    def test_recovery_half_a_picosecond_past_the_limit(self):
        found = ties.failures(TT, "thx_tiehi", self.values(3.3, recovery=1000.5))
        self.assertEqual(len(found), 1, found)
        self.assertTrue(found[0].startswith("recovery"), found)

    def test_wrong_rail(self):
        self.assertEqual(len(ties.failures(TT, "thx_tiehi", self.values(0.0))), 1)


class BadInputTest(unittest.TestCase):
    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ties.TieError, "no netlist"):
                ties.measure(TT, os.path.join(folder, "thx_tiehi.spice"), "thx_tiehi", folder)

    def test_ports_of_another_cell(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ties.TieError, "has ports"):
                ties.measure(TT, os.path.join(CASES, "wrong_ports.spice"), "thx_tiehi", folder)

    def test_not_a_tie(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ties.TieError, "not a tie"):
                ties.measure(TT, os.path.join(CASES, "resistor_hi.spice"), "thx_inv_1", folder)

    def test_command_fails_without_netlists(self):
        with tempfile.TemporaryDirectory() as folder:
            with contextlib.redirect_stderr(io.StringIO()), contextlib.redirect_stdout(io.StringIO()):
                self.assertEqual(ties.main(["--extracted", folder]), 2)


class MissedLimitTest(unittest.TestCase):
    def test_command_exits_1_on_a_slow_tie(self):
        # 50 kOhm into 30 fF recovers in some 1.8 ns.  The limits file holds
        # tt alone, so that the slow tie misses its limit once.
        output = io.StringIO()
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(CASES, "slow_hi.spice"), os.path.join(folder, "thx_tiehi.spice"))
            shutil.copy(os.path.join(CASES, "resistor_lo.spice"), os.path.join(folder, "thx_tielo.spice"))
            with contextlib.redirect_stdout(output):
                code = ties.main(["--extracted", folder, "--limits", os.path.join(CASES, "typical.limits.toml")])
        self.assertEqual(code, 1, output.getvalue())
        self.assertIn("ties: thx_tiehi at tt: recovery", output.getvalue())
        self.assertIn("ties: 1 limit missed", output.getvalue())


class DrawnTiesTest(unittest.TestCase):
    """The extracted ties at both corners: the stand-in for the sign-off,
    whose arcs check has no arc to simulate on a tie."""

    def test_every_limit_met(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            code = ties.main([])
        self.assertEqual(code, 0, output.getvalue())
        self.assertIn("ties: 0 limits missed", output.getvalue())


if __name__ == "__main__":
    unittest.main()
