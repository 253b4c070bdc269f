# ---------------------------------------------------------------------------
# test_table_shift.py
# One table point of two Liberty files
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import re
import sys
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import table_shift  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "table_shift")
TYPICAL = os.path.join(ROOT, "lib", "thoxgrid_tt_3p30V_25C.lib")


def run(*arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = table_shift.main(list(arguments))
    return status, output.getvalue(), errors.getvalue()


class ShiftTest(unittest.TestCase):
    def test_slower_state_in_either_order(self):
        status, output, _ = run(os.path.join(CASES, "slower_first.lib"), os.path.join(CASES, "slower_second.lib"),
                                "nokit_inv:A:Y", "--slew", "0.15", "--load", "0.005")
        self.assertEqual(status, 0, output)
        line = [row for row in output.splitlines() if "cell_rise" in row][0]
        self.assertRegex(line, r"200\.0p +300\.0p +\+50\.0%")

    def test_grid_point_of_the_library(self):
        with open(TYPICAL) as handle:
            text = handle.read()
        block = text[text.index("cell (thx_inv_1)"):]
        block = block[block.index("cell_rise"):]
        slews = [float(value) for value in re.search(r'index_1 \("([^"]+)"', block).group(1).split(",")]
        loads = [float(value) for value in re.search(r'index_2 \("([^"]+)"', block).group(1).split(",")]
        first_row = re.search(r'values \( \\\s*"([^"]+)"', block).group(1).split(",")
        status, output, _ = run(TYPICAL, TYPICAL, "thx_inv_1:A:Y", "--slew", str(slews[0]), "--load", str(loads[0]))
        self.assertEqual(status, 0)
        line = [row for row in output.splitlines() if "cell_rise" in row][0]
        self.assertIn(f"{1000 * float(first_row[0]):8.1f}p", line)

    def test_missing_arc_and_files(self):
        self.assertEqual(run(TYPICAL, TYPICAL, "thx_inv_1:B:Y")[0], 1)
        self.assertEqual(run(os.path.join(CASES, "nokit.lib"), TYPICAL, "thx_inv_1:A:Y")[0], 1)
        status, _, errors = run(TYPICAL, TYPICAL, "thx_inv_1:A:Y", "--slew", "9")
        self.assertEqual(status, 1)
        self.assertIn("outside the table", errors)


if __name__ == "__main__":
    unittest.main()
