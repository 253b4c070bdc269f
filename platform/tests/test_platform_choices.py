# ---------------------------------------------------------------------------
# test_platform_choices.py
# Design settings against the platform's defaults
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import tempfile
import unittest

from tests.test_platform_views import PLATFORM, ROOT, write_views

CHOICES = ["DONT_USE_CELLS", "CORNERS", "PLACE_DENSITY", "CTS_BUF_LIST", "PRE_GLOBAL_PLACE_TCL", "PRE_CTS_TCL",
           "POST_CTS_TCL", "THOXGRID_CTS_FANOUT", "THOXGRID_KEEP_BUFFERS", "THOXGRID_HARDENED", "CAP_MARGIN"]
FIXED = ["ABC_DRIVER_CELL", "ABC_LOAD_IN_FF", "MIN_BUF_CELL_AND_PORTS", "TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT"]


def settings(design=""):
    """Values after a design's config.mk and then the platform's, as ORFS reads them."""
    with tempfile.TemporaryDirectory() as folder:
        write_views(folder, ["thx_a"], ["thx_a"])
        design_file = os.path.join(folder, "design.mk")
        with open(design_file, "w") as handle:
            handle.write(design)
        program = (f"include {design_file}\ninclude {PLATFORM}/config.mk\nshow:\n"
                   + "".join(f"\t@echo '{name}=$({name})'\n" for name in CHOICES + FIXED))
        environment = {key: value for key, value in os.environ.items()
                       if key not in CHOICES + FIXED + ["MAKEFLAGS", "MAKELEVEL"]}
        environment.update(PLATFORM_DIR=PLATFORM, THOXGRID_VIEW_DIR=folder)
        result = subprocess.run(["make", "--no-print-directory", "-f", "-", "show"], input=program, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise AssertionError(result.stdout)
    return dict(line.split("=", 1) for line in result.stdout.splitlines() if "=" in line)


class ChoiceTest(unittest.TestCase):
    def test_defaults(self):
        values = settings()
        self.assertEqual(values["DONT_USE_CELLS"], "thx_tap thx_fill_1 thx_fill_2")
        self.assertEqual(values["CORNERS"], "tt ss")
        self.assertEqual(values["PLACE_DENSITY"], "0.60")
        self.assertEqual(values["CTS_BUF_LIST"], "thx_buf_2")
        self.assertEqual(values["PRE_GLOBAL_PLACE_TCL"], f"{PLATFORM}/keep_buffers.tcl")
        self.assertEqual(values["THOXGRID_KEEP_BUFFERS"], "0")
        self.assertEqual(values["PRE_CTS_TCL"], f"{PLATFORM}/pre_cts.tcl")
        self.assertEqual(values["POST_CTS_TCL"], f"{PLATFORM}/post_cts.tcl")
        self.assertEqual(values["THOXGRID_CTS_FANOUT"], "6")
        self.assertEqual(values["CAP_MARGIN"], "10")

    def test_design_wins(self):
        design = ("export DONT_USE_CELLS = thx_mux2_1\nexport CORNERS = ss\nexport PLACE_DENSITY = 0.75\n"
                  "export CTS_BUF_LIST = thx_inv_4\nexport PRE_GLOBAL_PLACE_TCL = /nokit/own.tcl\n"
                  "export THOXGRID_KEEP_BUFFERS = 1\nexport THOXGRID_CTS_FANOUT = 4\nexport PRE_CTS_TCL = /nokit/cts.tcl\n"
                  "export CAP_MARGIN = 0\n")
        values = settings(design)
        self.assertEqual(values["DONT_USE_CELLS"], "thx_mux2_1")
        self.assertEqual(values["CORNERS"], "ss")
        self.assertEqual(values["PLACE_DENSITY"], "0.75")
        self.assertEqual(values["CTS_BUF_LIST"], "thx_inv_4")
        self.assertEqual(values["PRE_GLOBAL_PLACE_TCL"], "/nokit/own.tcl")
        self.assertEqual(values["THOXGRID_KEEP_BUFFERS"], "1")
        self.assertEqual(values["THOXGRID_CTS_FANOUT"], "4")
        self.assertEqual(values["PRE_CTS_TCL"], "/nokit/cts.tcl")
        self.assertEqual(values["CAP_MARGIN"], "0")

    def test_hardened_adds_the_plain_flip_flop(self):
        self.assertEqual(settings("export THOXGRID_HARDENED = 1\n")["DONT_USE_CELLS"],
                         "thx_tap thx_fill_1 thx_fill_2 thx_dff_1")
        self.assertEqual(settings("export DONT_USE_CELLS = thx_mux2_1\nexport THOXGRID_HARDENED = 1\n")["DONT_USE_CELLS"],
                         "thx_mux2_1 thx_dff_1")
        self.assertNotIn("thx_dff_1", settings("export THOXGRID_HARDENED = 0\n")["DONT_USE_CELLS"])

    def test_synthesis_settings(self):
        values = settings()
        self.assertEqual(values["ABC_DRIVER_CELL"], "thx_buf_2")
        self.assertEqual(values["ABC_LOAD_IN_FF"], "13")
        self.assertEqual(values["MIN_BUF_CELL_AND_PORTS"], "thx_buf_2 A X")
        self.assertEqual(values["TIEHI_CELL_AND_PORT"], "thx_tiehi HI")
        self.assertEqual(values["TIELO_CELL_AND_PORT"], "thx_tielo LO")

    def test_abc_load_is_in_femtofarad(self):
        with open(os.path.join(ROOT, "lib", "thoxgrid_tt_3p30V_25C.lib")) as handle:
            text = handle.read()
        self.assertIn("capacitive_load_unit (1,pf);", text)
        inverter = re.search(r"cell \(thx_inv_1\).*?pin \(A\).*?capacitance : ([0-9.e-]+);", text, re.S)
        inputs = float(settings()["ABC_LOAD_IN_FF"]) / 1000 / float(inverter.group(1))
        self.assertTrue(3 < inputs < 5, f"ABC load is {inputs:.2f} thx_inv_1 inputs")


if __name__ == "__main__":
    unittest.main()
