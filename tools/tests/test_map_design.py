# ---------------------------------------------------------------------------
# test_map_design.py
# Mapping of RTL onto the committed Liberty files
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import re
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import map_design  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "synthesis")
LIBERTY = {corner: os.path.join(ROOT, "lib", f"thoxgrid_{corner}.lib") for corner in ("tt_3p30V_25C", "ss_3p00V_125C")}
READBACK = os.path.join(CASES, "readback.v")


def one_point_short(text):
    """The first delay template with one index_1 point fewer than its tables."""
    match = re.search(r'(lu_table_template \((delay_\w+)\) \{[^}]*?index_1 \(")[^,"]*, ', text)
    if not match:
        raise AssertionError("no delay template to shorten")
    return text[:match.start()] + match.group(1) + text[match.end():], match.group(2)


class MapTest(unittest.TestCase):
    def test_readback_at_both_corners(self):
        for corner, liberty in LIBERTY.items():
            with self.subTest(corner=corner):
                counts = map_design.map_design(READBACK, "readback", liberty)
                self.assertEqual(counts.get("thx_dff_1"), 8)
                self.assertTrue(all(cell.startswith("thx_") for cell in counts))

    def test_hardened_storage(self):
        for corner, liberty in LIBERTY.items():
            with self.subTest(corner=corner):
                counts = map_design.map_design(READBACK, "readback", liberty, ["thx_dff_1"])
                self.assertEqual(counts.get("thx_sdtdff_1"), 8)
                self.assertNotIn("thx_dff_1", counts)

    def test_table_with_a_point_more_than_its_template(self):
        with open(LIBERTY["tt_3p30V_25C"]) as handle:
            text, template = one_point_short(handle.read())
        with tempfile.TemporaryDirectory() as folder:
            bad = os.path.join(folder, "extra_point.lib")
            with open(bad, "w") as handle:
                handle.write(text)
            with self.assertRaisesRegex(map_design.MapError, "yosys exited"):
                map_design.map_design(READBACK, "readback", bad)

    def test_asynchronous_reset_stops_yosys(self):
        with self.assertRaisesRegex(map_design.MapError, "async set or reset are not supported"):
            map_design.map_design(os.path.join(CASES, "async_reset.v"), "async_reset", LIBERTY["tt_3p30V_25C"])

    def test_inferred_latch_stops_yosys(self):
        with self.assertRaisesRegex(map_design.MapError, "latches are not supported"):
            map_design.map_design(os.path.join(CASES, "latch.v"), "latch", LIBERTY["tt_3p30V_25C"])

    def test_missing_liberty(self):
        with self.assertRaisesRegex(map_design.MapError, "cannot read"):
            map_design.map_design(READBACK, "readback", os.path.join(CASES, "nokit.lib"))

    def test_liberty_without_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = os.path.join(folder, "garbled.lib")
            with open(garbled, "w") as handle:
                handle.write("library (nokit) {\n")
            with self.assertRaisesRegex(map_design.MapError, "declares no cell"):
                map_design.map_design(READBACK, "readback", garbled)

    def test_dont_use_cell_outside_the_library(self):
        with self.assertRaisesRegex(map_design.MapError, "not in"):
            map_design.map_design(READBACK, "readback", LIBERTY["tt_3p30V_25C"], ["nokit_dff_1"])

    def test_wrong_top(self):
        with self.assertRaisesRegex(map_design.MapError, "yosys exited"):
            map_design.map_design(READBACK, "nokit_top", LIBERTY["tt_3p30V_25C"])

    def test_garbled_stat_report(self):
        with tempfile.TemporaryDirectory() as folder:
            report = os.path.join(folder, "stat.json")
            with open(report, "w") as handle:
                handle.write('{"modules": {')
            with self.assertRaisesRegex(map_design.MapError, "no cell count"):
                map_design.mapped_cells(report, "readback")

    def test_command_line_fails_on_either_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(LIBERTY["ss_3p00V_125C"]) as handle:
                text, _ = one_point_short(handle.read())
            bad = os.path.join(folder, "extra_point.lib")
            with open(bad, "w") as handle:
                handle.write(text)
            for order in ([LIBERTY["tt_3p30V_25C"], bad], [bad, LIBERTY["tt_3p30V_25C"]]):
                output = io.StringIO()
                with contextlib.redirect_stdout(output):
                    status = map_design.main([READBACK, "readback", "--liberty", order[0], "--liberty", order[1]])
                self.assertEqual(status, 1)
                self.assertIn(": PASS ", output.getvalue())
                self.assertIn("extra_point.lib: FAIL yosys exited", output.getvalue())


if __name__ == "__main__":
    unittest.main()
