# ---------------------------------------------------------------------------
# test_event_counter.py
# Event counter from RTL, plain and hardened
# ---------------------------------------------------------------------------
import json
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "block"))

import gate_level  # noqa: E402

DESIGN = os.path.join(ROOT, "block", "event_counter")
RTL = os.path.join(DESIGN, "event_counter.v")
TESTBENCH = os.path.join(DESIGN, "tb_event_counter.v")
BUILD = os.path.join(ROOT, "build", "event_counter")
FAULTS = os.path.join(ROOT, "tests", "faults")
FLIP_FLOPS = {"plain": "thx_dff_1", "hardened": "thx_sdtdff_1"}


def cell_counts(netlist):
    with open(netlist) as handle:
        return gate_level.instance_counts(handle.read())


def route_metrics(form):
    with open(os.path.join(BUILD, form, "logs", "5_2_route.json")) as handle:
        return json.load(handle)


def with_rtl_change(old, new):
    """A copy of the RTL with one change, for a testbench that must fail."""
    with open(RTL) as handle:
        text = handle.read()
    if old not in text:
        raise AssertionError(f"'{old}' is not in the RTL")
    folder = tempfile.mkdtemp()
    path = os.path.join(folder, "event_counter.v")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))
    return folder, path


class RtlTest(unittest.TestCase):
    def test_rtl_passes(self):
        passed, log = gate_level.run(RTL, testbench=TESTBENCH)
        self.assertTrue(passed, log)

    def test_changed_rtl_fails(self):
        for old, new in (("limit <= 8'hff", "limit <= 8'hfe"), ("count + 8'd1", "count + 8'd2"),
                         ("read_select ? limit : count", "read_select ? count : limit"),
                         ("match ? 8'd0", "1'b0 ? 8'd0")):
            with self.subTest(change=new):
                folder, path = with_rtl_change(old, new)
                try:
                    passed, log = gate_level.run(path, testbench=TESTBENCH)
                finally:
                    shutil.rmtree(folder)
                self.assertFalse(passed, log)
                self.assertIn("checks failed", log)

    def test_missing_testbench_fails(self):
        passed, log = gate_level.run(RTL, testbench=os.path.join(DESIGN, "absent.v"))
        self.assertFalse(passed, log)
        self.assertIn("no testbench", log)


class RoutedTest(unittest.TestCase):
    def test_final_netlists_pass(self):
        for form in FLIP_FLOPS:
            with self.subTest(form=form):
                passed, log = gate_level.run(os.path.join(BUILD, form, "6_final.v"), testbench=TESTBENCH)
                self.assertTrue(passed, log)

    def test_wrong_inverter_model_fails(self):
        passed, log = gate_level.run(os.path.join(BUILD, "plain", "6_final.v"),
                                     os.path.join(FAULTS, "inv_model_buffer.patch"), TESTBENCH)
        self.assertFalse(passed, log)
        self.assertIn("checks failed", log)

    def test_flip_flops_of_each_form(self):
        for form, flip_flop in FLIP_FLOPS.items():
            with self.subTest(form=form):
                counts = cell_counts(os.path.join(BUILD, form, "6_final.v"))
                self.assertEqual(counts[flip_flop], 16)
                other = ({"thx_dff_1", "thx_sdtdff_1"} - {flip_flop}).pop()
                self.assertEqual(counts[other], 0)

    def test_synthesis_buffers_not_kept(self):
        for form in FLIP_FLOPS:
            with self.subTest(form=form):
                with open(os.path.join(BUILD, form, "logs", "3_3_place_gp.log")) as handle:
                    self.assertIn("keep buffers: THOXGRID_KEEP_BUFFERS is not 1, no buffer kept", handle.read())

    def test_no_drive_violations(self):
        folders = [os.path.join(BUILD, form) for form in FLIP_FLOPS] + [os.path.join(ROOT, "build", "block")]
        for folder in folders:
            with self.subTest(folder=folder):
                with open(os.path.join(folder, "logs", "6_report.json")) as handle:
                    report = json.load(handle)
                self.assertEqual(report["finish__timing__drv__max_cap"], 0)
                self.assertEqual(report["finish__timing__drv__max_slew"], 0)
                self.assertEqual(report["finish__timing__drv__max_fanout"], 0)

    def test_routed_clean(self):
        for form in FLIP_FLOPS:
            with self.subTest(form=form):
                metrics = route_metrics(form)
                self.assertEqual(metrics["detailedroute__route__drc_errors"], 0)
                self.assertEqual(metrics["detailedroute__antenna__violating__nets"], 0)
                self.assertEqual(metrics["detailedroute__antenna__violating__pins"], 0)
                with open(os.path.join(BUILD, form, "reports", "5_route_drc.rpt")) as handle:
                    self.assertNotIn("violation", handle.read().lower())


if __name__ == "__main__":
    unittest.main()
