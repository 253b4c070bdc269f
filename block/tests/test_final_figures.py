# ---------------------------------------------------------------------------
# test_final_figures.py
# Event counter's final figures against a separate OpenROAD run
# ---------------------------------------------------------------------------
import collections
import json
import os
import shutil
import stat
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "block"))

import final_figures  # noqa: E402
from final_figures import FiguresError  # noqa: E402

BUILD = os.path.join(ROOT, "build", "event_counter")
FORMS = ("plain", "hardened")

RERUN_OUTPUT = """OpenROAD 26Q2
[INFO ORD-0030] Using 2 thread(s).
final_figures cell thx_dff_1 16 logic
final_figures cell thx_inv_1 30 logic
final_figures cell thx_tap 80 physical
final_figures setup_ws ss 11.5299
final_figures setup_ws tt 11.6907
final_figures wire_length 2874.000
final_figures end
"""

NETLIST = """module event_counter (clk, read_data);
 input clk;
 output [7:0] read_data;
 wire _000_;

 thx_dff_1 \\count[0]$_DFF_P_  (.CLK(clk),
    .D(_000_),
    .Q(read_data[0]));
 thx_inv_1 _175_ (.A(_000_),
    .Y(read_data[1]));
 // thx_inv_1 old (.A(a), .Y(b));
 /* thx_tap old (); */
 assign read_data[7] = 1'b0;
endmodule
"""

COMPONENTS = """DESIGN event_counter ;
COMPONENTS 3 ;
    - TAP_0 thx_tap + SOURCE DIST + FIXED ( 0 3780 ) N ;
    - TAP_1 thx_tap + SOURCE DIST + FIXED ( 30240 3780 ) N ;
    - _175_ thx_inv_1 + PLACED ( 6240 3780 ) N ;
END COMPONENTS
"""


def figures(ss=11.5299, tt=11.6907, wire_length=2874.0, cells=None, kinds=None):
    cells = cells or {"thx_dff_1": 16, "thx_inv_1": 30, "thx_tap": 80}
    kinds = kinds or {master: "physical" if master == "thx_tap" else "logic" for master in cells}
    return {"cells": cells, "kinds": kinds, "setup_ws": {"ss": ss, "tt": tt}, "wire_length": wire_length}


def flow(worst=11.5299, wire_length=2874.0, netlist=None, components=None, **corners):
    return {"netlist":     collections.Counter(netlist or {"thx_dff_1": 16, "thx_inv_1": 30}),
            "components":  collections.Counter(components or {"thx_dff_1": 16, "thx_inv_1": 30, "thx_tap": 80}),
            "setup_ws":    dict(worst=worst, **corners),
            "wire_length": wire_length}


def failures(flow_figures, rerun_figures):
    return final_figures.compare(flow_figures, rerun_figures)[1]


def built(test, form):
    folder = os.path.join(BUILD, form)
    if not os.path.isfile(os.path.join(folder, "6_final.odb")):
        test.fail(f"no 6_final.odb in {folder}; make rtl builds it")
    return folder


class FormFolder:
    """A form folder of small flow outputs, for the readers."""

    def __init__(self, report=None, route=None):
        self.path = tempfile.mkdtemp()
        os.makedirs(os.path.join(self.path, "logs"))
        self.write("6_final.v", NETLIST)
        self.write("6_final.def", COMPONENTS)
        self.write("6_final.odb", "")
        self.write("6_final.sdc", "")
        self.write("logs/6_report.json", json.dumps(report or {"finish__timing__setup__ws": 11.5299}))
        self.write("logs/5_2_route.json", json.dumps(route or {"detailedroute__route__wirelength": 2874}))

    def write(self, name, text):
        with open(os.path.join(self.path, name), "w") as handle:
            handle.write(text)

    def openroad(self, script):
        """A stand-in for openroad that runs a shell script."""
        path = os.path.join(self.path, "openroad")
        self.write("openroad", "#!/bin/sh\n" + script)
        os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
        return path

    def remove(self):
        shutil.rmtree(self.path)


# ===========================================================================
# Real build
# ===========================================================================
class BuildTest(unittest.TestCase):
    runs = {}

    def figures_of(self, form):
        if form not in self.runs:
            folder = built(self, form)
            self.runs[form] = (final_figures.flow_figures(folder), final_figures.rerun(folder)[0])
        return self.runs[form]

    def test_forms_pass(self):
        for form in FORMS:
            with self.subTest(form=form):
                passed, report = final_figures.check(built(self, form))
                self.assertTrue(passed, report)
                self.assertEqual(report.splitlines()[-1], "final figures: PASS")

    def test_doubled_or_halved_wire_length_fails(self):
        for form in FORMS:
            flow_figures, rerun_figures = self.figures_of(form)
            for factor in (2.0, 0.5):
                with self.subTest(form=form, factor=factor):
                    changed = dict(rerun_figures, wire_length=rerun_figures["wire_length"] * factor)
                    self.assertEqual(failures(flow_figures, changed), ["wire length (um)"])

    def test_slack_of_the_wrong_corner_fails(self):
        for form in FORMS:
            flow_figures, rerun_figures = self.figures_of(form)
            slacks = rerun_figures["setup_ws"]
            with self.subTest(form=form):
                swapped = dict(rerun_figures, setup_ws={"ss": slacks["tt"], "tt": slacks["ss"]})
                self.assertIn("worst setup corner is tt, not ss", failures(flow_figures, swapped))

        # In the plain form the worst path is one mux between two ports, so
        # tt lies within the slack tolerance of ss; only the hardened form
        # tells the corners apart by value.
        flow_figures, rerun_figures = self.figures_of("hardened")
        slacks = rerun_figures["setup_ws"]
        typical = dict(rerun_figures, setup_ws={"ss": slacks["tt"], "tt": slacks["tt"]})
        self.assertIn("setup ws ss (ns)", failures(flow_figures, typical))


# ===========================================================================
# Parser of the OpenROAD lines
# ===========================================================================
class ParserTest(unittest.TestCase):
    def test_figures_among_log_lines(self):
        parsed = final_figures.parse_figures(RERUN_OUTPUT)
        self.assertEqual(parsed["cells"], {"thx_dff_1": 16, "thx_inv_1": 30, "thx_tap": 80})
        self.assertEqual(parsed["kinds"]["thx_tap"], "physical")
        self.assertEqual(parsed["setup_ws"], {"ss": 11.5299, "tt": 11.6907})
        self.assertEqual(parsed["wire_length"], 2874.0)

    def test_negative_slack(self):
        parsed = final_figures.parse_figures(RERUN_OUTPUT.replace("setup_ws ss 11.5299", "setup_ws ss -0.2500"))
        self.assertEqual(parsed["setup_ws"]["ss"], -0.25)

    def test_garbled_lines_fail(self):
        for old, new in (("setup_ws ss 11.5299", "setup_ws ss 11.5x"),
                         ("setup_ws ss 11.5299", "setup_ws ss nan"),
                         ("setup_ws ss 11.5299", "setup_ws ff 11.5299"),
                         ("cell thx_inv_1 30 logic", "cell thx_inv_1 thirty logic"),
                         ("cell thx_inv_1 30 logic", "cell thx_inv_1 30"),
                         ("wire_length 2874.000", "wire_length"),
                         ("final_figures end", "final_figures ended")):
            with self.subTest(line=new):
                with self.assertRaisesRegex(FiguresError, "garbled line"):
                    final_figures.parse_figures(RERUN_OUTPUT.replace(old, new))

    def test_missing_figures_fail(self):
        for line, message in (("final_figures setup_ws tt 11.6907\n", "no setup slack at tt"),
                              ("final_figures wire_length 2874.000\n", "no wire length"),
                              ("final_figures end\n", "before their end line")):
            with self.subTest(line=line):
                with self.assertRaisesRegex(FiguresError, message):
                    final_figures.parse_figures(RERUN_OUTPUT.replace(line, ""))
        no_cells = "".join(line + "\n" for line in RERUN_OUTPUT.splitlines() if " cell " not in line)
        with self.assertRaisesRegex(FiguresError, "no cell count"):
            final_figures.parse_figures(no_cells)

    def test_repeated_figures_fail(self):
        for line in ("final_figures setup_ws ss 11.5299\n", "final_figures cell thx_tap 80 physical\n",
                     "final_figures wire_length 2874.000\n"):
            with self.subTest(line=line):
                with self.assertRaisesRegex(FiguresError, "twice"):
                    final_figures.parse_figures(RERUN_OUTPUT.replace(line, line + line))

    def test_figure_after_end_fails(self):
        with self.assertRaisesRegex(FiguresError, "after the end line"):
            final_figures.parse_figures(RERUN_OUTPUT + "final_figures wire_length 1.000\n")


# ===========================================================================
# Readers of the flow's files
# ===========================================================================
class FlowFiguresTest(unittest.TestCase):
    def test_small_folder(self):
        folder = FormFolder()
        try:
            read = final_figures.flow_figures(folder.path)
        finally:
            folder.remove()
        self.assertEqual(read["netlist"], {"thx_dff_1": 1, "thx_inv_1": 1})
        self.assertEqual(read["components"], {"thx_tap": 2, "thx_inv_1": 1})
        self.assertEqual(read["setup_ws"], {"worst": 11.5299})
        self.assertEqual(read["wire_length"], 2874.0)

    def test_per_corner_slacks_are_read(self):
        report = {"finish__timing__setup__ws": 9.5345, "finish__timing__setup__ws__corner:ss": 9.5345,
                  "finish__timing__setup__ws__corner:tt": 11.6763}
        folder = FormFolder(report=report)
        try:
            read = final_figures.flow_figures(folder.path)
        finally:
            folder.remove()
        self.assertEqual(read["setup_ws"], {"worst": 9.5345, "ss": 9.5345, "tt": 11.6763})

    def test_missing_key_fails(self):
        for report, route, key in (({"finish__timing__hold__ws": 0.96}, None, "finish__timing__setup__ws"),
                                   (None, {"detailedroute__route__vias": 919}, "detailedroute__route__wirelength")):
            with self.subTest(key=key):
                folder = FormFolder(report, route)
                try:
                    passed, report_text = final_figures.check(folder.path, openroad=folder.openroad("exit 0\n"))
                finally:
                    folder.remove()
                self.assertFalse(passed, report_text)
                self.assertIn(f"final figures: FAIL no {key}", report_text)

    def test_value_that_is_no_number_fails(self):
        folder = FormFolder(report={"finish__timing__setup__ws": "N/A"})
        try:
            with self.assertRaisesRegex(FiguresError, "is not a number"):
                final_figures.flow_figures(folder.path)
        finally:
            folder.remove()

    def test_missing_files_fail(self):
        for name in ("6_final.odb", "6_final.v", "6_final.def", "logs/6_report.json", "logs/5_2_route.json"):
            with self.subTest(name=name):
                folder = FormFolder()
                try:
                    os.remove(os.path.join(folder.path, name))
                    passed, report = final_figures.check(folder.path, openroad=folder.openroad("exit 0\n"))
                finally:
                    folder.remove()
                self.assertFalse(passed, report)
                self.assertTrue(report.startswith("final figures: FAIL"), report)
                self.assertIn(os.path.basename(name), report)

    def test_short_component_list_fails(self):
        with self.assertRaisesRegex(FiguresError, "declares 4 components and lists 3"):
            final_figures.def_counts(COMPONENTS.replace("COMPONENTS 3", "COMPONENTS 4"))

    def test_netlist_counts_skip_comments_and_keywords(self):
        self.assertEqual(final_figures.netlist_counts(NETLIST), {"thx_dff_1": 1, "thx_inv_1": 1})


# ===========================================================================
# The OpenROAD run as a whole, with a stand-in
# ===========================================================================
class RunTest(unittest.TestCase):
    def check_with(self, script):
        folder = FormFolder()
        try:
            return final_figures.check(folder.path, openroad=folder.openroad(script))
        finally:
            folder.remove()

    def test_agreeing_stand_in_passes(self):
        lines = ["final_figures cell thx_dff_1 1 logic", "final_figures cell thx_inv_1 1 logic",
                 "final_figures cell thx_tap 2 physical", "final_figures setup_ws ss 11.5299",
                 "final_figures setup_ws tt 11.6907", "final_figures wire_length 2874.000", "final_figures end"]
        script = "".join(f"echo '{line}'\n" for line in lines)
        passed, report = self.check_with(script)
        self.assertTrue(passed, report)
        self.assertEqual(report.splitlines()[-1], "final figures: PASS")

    def test_openroad_failure_fails(self):
        passed, report = self.check_with("echo 'final_figures.tcl: no setup slack at corner ss' >&2\nexit 1\n")
        self.assertFalse(passed, report)
        self.assertIn("openroad exits with 1", report)
        self.assertIn("no setup slack at corner ss", report)

    def test_garbled_output_fails(self):
        passed, report = self.check_with("echo 'final_figures setup_ws ss 11.5299.1'\n")
        self.assertFalse(passed, report)
        self.assertIn("garbled line", report)

    def test_missing_openroad_fails(self):
        folder = FormFolder()
        try:
            passed, report = final_figures.check(folder.path, openroad=os.path.join(folder.path, "absent"))
        finally:
            folder.remove()
        self.assertFalse(passed, report)
        self.assertIn("final figures: FAIL no ", report)


# ===========================================================================
# Comparison
# ===========================================================================
class CompareTest(unittest.TestCase):
    def test_agreeing_figures_pass(self):
        rows, found = final_figures.compare(flow(), figures())
        self.assertEqual(found, [])
        self.assertEqual([row[0] for row in rows],
                         ["cells thx_dff_1", "cells thx_inv_1", "cells thx_tap",
                          "setup ws ss (ns)", "setup ws tt (ns)", "wire length (um)"])

    def test_wire_length_tolerance(self):
        for share, expected in ((1.0199, []), (1.0201, ["wire length (um)"]),
                                (0.9801, []), (0.9799, ["wire length (um)"])):
            with self.subTest(share=share):
                self.assertEqual(failures(flow(), figures(wire_length=2874.0 * share)), expected)

    def test_slack_tolerance_by_share(self):
        # 2% of 11.5299 ns is 0.2306 ns, above the 0.05 ns floor
        for ss, expected in ((11.5299 + 0.2300, []), (11.5299 + 0.2310, ["setup ws ss (ns)"]),
                             (11.5299 - 0.2300, []), (11.5299 - 0.2310, ["setup ws ss (ns)"])):
            with self.subTest(ss=ss):
                self.assertEqual(failures(flow(), figures(ss=ss, tt=12.5)), expected)

    def test_slack_tolerance_by_floor(self):
        for worst, ss, expected in ((1.0, 1.049, []), (1.0, 1.051, ["setup ws ss (ns)"]),
                                    (-1.0, -1.049, []), (-1.0, -1.051, ["setup ws ss (ns)"]),
                                    (0.0, 0.049, []), (0.0, -0.051, ["setup ws ss (ns)"])):
            with self.subTest(worst=worst, ss=ss):
                self.assertEqual(failures(flow(worst=worst), figures(ss=ss, tt=5.0)), expected)

    def test_worst_corner_in_either_order(self):
        self.assertEqual(final_figures.worst_corner({"ss": 9.5, "tt": 11.7}), "ss")
        self.assertEqual(final_figures.worst_corner({"ss": 11.7, "tt": 9.5}), "tt")
        self.assertEqual(final_figures.worst_corner({"ss": -0.3, "tt": -0.2}), "ss")
        self.assertEqual(final_figures.worst_corner({"ss": -0.2, "tt": -0.3}), "tt")
        self.assertEqual(final_figures.worst_corner({"ss": 9.5, "tt": 9.5}), "ss")

    def test_typical_corner_worst_fails(self):
        found = failures(flow(worst=11.5299), figures(ss=11.6907, tt=11.5299))
        self.assertIn("worst setup corner is tt, not ss", found)

    def test_per_corner_slacks_compared_like_with_like(self):
        self.assertEqual(failures(flow(worst=9.5345, ss=9.5345, tt=11.6763), figures(ss=9.5345, tt=11.6763)), [])
        self.assertEqual(failures(flow(worst=9.5345, ss=9.5345, tt=11.6763), figures(ss=9.5345, tt=12.5)),
                         ["setup ws tt (ns)"])

    def test_unequal_cell_counts_fail_in_either_order(self):
        for counts, master in (({"thx_dff_1": 16, "thx_inv_1": 31, "thx_tap": 80}, "cells thx_inv_1"),
                               ({"thx_dff_1": 16, "thx_inv_1": 29, "thx_tap": 80}, "cells thx_inv_1"),
                               ({"thx_dff_1": 16, "thx_inv_1": 30, "thx_tap": 81}, "cells thx_tap"),
                               ({"thx_dff_1": 16, "thx_inv_1": 30, "thx_tap": 79}, "cells thx_tap")):
            with self.subTest(counts=counts):
                self.assertEqual(failures(flow(), figures(cells=counts)), [master])

    def test_master_on_one_side_only_fails(self):
        self.assertEqual(failures(flow(), figures(cells={"thx_dff_1": 16, "thx_tap": 80})), ["cells thx_inv_1"])
        self.assertEqual(failures(flow(), figures(cells={"thx_dff_1": 16, "thx_inv_1": 30})), ["cells thx_tap"])
        extra = {"thx_dff_1": 16, "thx_inv_1": 30, "thx_tap": 80, "thx_buf_2": 3}
        self.assertEqual(failures(flow(), figures(cells=extra)), ["cells thx_buf_2"])

    def test_tap_in_the_netlist_fails(self):
        netlist = {"thx_dff_1": 16, "thx_inv_1": 30, "thx_tap": 80}
        self.assertEqual(failures(flow(netlist=netlist), figures()), ["cells thx_tap"])


if __name__ == "__main__":
    unittest.main()
