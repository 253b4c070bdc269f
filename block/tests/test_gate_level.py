# ---------------------------------------------------------------------------
# test_gate_level.py
# Routed thx_cfgreg16 against its testbench, clean and with a wrong model
# ---------------------------------------------------------------------------
import os
import sys
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "block"))

import gate_level  # noqa: E402

ROUTED = os.path.join(ROOT, "build", "block", "6_final.v")
FAULTS = os.path.join(ROOT, "tests", "faults")


class GateLevelTest(unittest.TestCase):
    def test_routed_netlist_passes(self):
        passed, log = gate_level.run(ROUTED)
        self.assertTrue(passed, log)

    def test_wrong_inverter_model_fails(self):
        passed, log = gate_level.run(ROUTED, os.path.join(FAULTS, "inv_model_buffer.patch"))
        self.assertFalse(passed, log)
        self.assertIn("checks failed", log)

    def test_missing_netlist_fails(self):
        passed, log = gate_level.run(os.path.join(ROOT, "build", "block", "absent.v"))
        self.assertFalse(passed, log)

    def test_patch_that_does_not_apply_fails(self):
        passed, log = gate_level.run(ROUTED, os.path.join(ROOT, "tests", "cases", "block", "stale.patch"))
        self.assertFalse(passed, log)
        self.assertIn("does not apply", log)


if __name__ == "__main__":
    unittest.main()
