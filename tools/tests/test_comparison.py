# ---------------------------------------------------------------------------
# test_comparison.py
# Datasheet of thoxgrid against the kit's cells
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

import comparison  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "comparison")
THOXGRID = os.path.join(ROOT, "lib", "thoxgrid_tt_3p30V_25C.lib")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), comparison.KIT)
PAGE = os.path.join(ROOT, "doc", "comparison.rst")

TABLE = re.compile(r'(cell_rise|cell_fall|rise_power|fall_power) \(\w+\) \{\s*index_1 \("([^"]*)"\);\s*'
                   r'index_2 \("([^"]*)"\);\s*values \((.*?)\);', re.S)


# ---------------------------------------------------------------------------
# Independent reading of a Liberty file
# ---------------------------------------------------------------------------
def cell_text(text, name):
    start = re.search(r"\bcell \(\s*\"?" + re.escape(name) + r"\"?\s*\) \{", text)
    if not start:
        raise AssertionError(f"no cell {name}")
    depth, position = 0, start.end() - 1
    while True:
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start.start():position + 1]
        position += 1


def attribute(text, name):
    match = re.search(r"\b" + name + r"\s*:\s*([-0-9.eE+]+)\s*;", text)
    return float(match.group(1)) if match else None


def grid_values(text, related):
    """(kind, slews, loads, values) of the two-axis tables of the groups whose related_pin is in related."""
    found = []
    for chunk in re.split(r"\b(?:timing|internal_power) \(\) \{", text)[1:]:
        pin = re.search(r'related_pin : "(\w+)"', chunk)
        if not pin or pin.group(1) not in related:
            continue
        for kind, first, second, values in TABLE.findall(chunk):
            rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]
            found.append((kind, [float(v) for v in first.split(",")], [float(v) for v in second.split(",")], rows))
    return found


def page_rows(text, title):
    """Rows of the one table of the section named title."""
    body = text.split(f". {title}\n", 1)[1].split(".. list-table::", 1)[1]
    body = re.split(r"\n\S", body, 1)[0]
    rows = []
    for block in body.split("   * - ")[1:]:
        rows.append([entry.strip() for entry in block.split("\n     - ")])
    return rows[1:]


def read(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def run(*arguments):
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
        status = comparison.main(list(arguments))
    return status, errors.getvalue()


# ---------------------------------------------------------------------------
# Figures against the files
# ---------------------------------------------------------------------------
class FiguresTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.thoxgrid = comparison.load_library(THOXGRID)
        cls.kit = comparison.load_library(KIT)
        cls.texts = {cls.thoxgrid.path: read(THOXGRID), cls.kit.path: read(KIT)}
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "comparison.rst")
            comparison.write(output, THOXGRID, KIT)
            cls.page = read(output)

    def test_area_and_leakage_of_every_cell(self):
        rows = {row[0]: row for row in page_rows(self.page, "Area and leakage")}
        self.assertEqual(sorted(rows), sorted(pair.cell for pair in comparison.COUNTERPARTS))
        for pair in comparison.COUNTERPARTS:
            with self.subTest(cell=pair.cell):
                ours = cell_text(self.texts[THOXGRID], pair.cell)
                self.assertEqual(rows[pair.cell][2], f"{attribute(ours, 'area'):.2f}")
                self.assertEqual(rows[pair.cell][4], f"{attribute(ours, 'cell_leakage_power') or 0:.2f}")
                if pair.kit is None:
                    self.assertEqual([rows[pair.cell][n] for n in (1, 3, 5)], ["none"] * 3)
                    continue
                theirs = cell_text(self.texts[KIT], pair.kit)
                self.assertEqual(rows[pair.cell][3], f"{attribute(theirs, 'area'):.2f}")
                self.assertEqual(rows[pair.cell][5], f"{attribute(theirs, 'cell_leakage_power') or 0:.2f}")

    def test_input_capacitance_of_every_pin(self):
        rows = page_rows(self.page, "Input capacitance")
        pairs = {pair.cell: pair for pair in comparison.COUNTERPARTS}
        self.assertEqual(len(rows), sum(len(pair.pins) for pair in comparison.COUNTERPARTS))
        for cell, pin, ours, kit_pin, theirs in rows:
            with self.subTest(cell=cell, pin=pin):
                text = cell_text(self.texts[THOXGRID], cell)
                pin_text = re.search(r"pin \(" + pin + r"\) \{.*?capacitance : ([0-9.eE+-]+);", text, re.S)
                self.assertEqual(ours, f"{1000 * float(pin_text.group(1)):.2f}")
                text = cell_text(self.texts[KIT], pairs[cell].kit)
                pin_text = re.search(r"pin \(" + kit_pin + r"\) \{.*?capacitance : ([0-9.eE+-]+);", text, re.S)
                self.assertEqual(theirs, f"{1000 * float(pin_text.group(1)):.2f}")

    def test_delay_and_energy_at_a_grid_point(self):
        """Each timed cell's figures at a point on the grid of all its tables equal the
        greatest entry there, in both files."""
        for pair in comparison.COUNTERPARTS:
            if not pair.pins:
                continue
            for library, cell, pins, clock in (
                    (self.thoxgrid, pair.cell, [pin for pin, _ in pair.pins], pair.clock and pair.clock[0]),
                    (self.kit, pair.kit, sorted({pin for _, pin in pair.pins}), pair.clock and pair.clock[1])):
                with self.subTest(cell=cell):
                    tables = grid_values(cell_text(self.texts[library.path], cell), [clock] if clock else pins)
                    slews = set.intersection(*(set(slews) for _, slews, _, _ in tables))
                    loads = set.intersection(*(set(loads) for _, _, loads, _ in tables))
                    slew = min(slew for slew in slews if slew >= 0.09)
                    load = min(load for load in loads if load >= 0.009)
                    found = comparison.figures(library, cell, pins, clock, slew, load)
                    for kind, field, unit in (("cell_rise", "rise", 1000), ("cell_fall", "fall", 1000),
                                              ("rise_power", "rise_energy", 1000),
                                              ("fall_power", "fall_energy", 1000)):
                        expected = max(values[slews.index(slew)][loads.index(load)]
                                       for table_kind, slews, loads, values in tables if table_kind == kind)
                        self.assertAlmostEqual(getattr(found, field).value, unit * expected, places=6)

    def test_inverter_rise_on_the_page(self):
        """0.1 ns is on thoxgrid's slew axis, so the page's figure is a line between two loads."""
        (kind, slews, loads, values), = [table for table in grid_values(
            cell_text(self.texts[THOXGRID], "thx_inv_1"), ["A"]) if table[0] == "cell_rise"]
        row = values[slews.index(0.1)]
        upper = next(n for n, load in enumerate(loads) if load > 0.01)
        share = (0.01 - loads[upper - 1]) / (loads[upper] - loads[upper - 1])
        expected = 1000 * (row[upper - 1] + share * (row[upper] - row[upper - 1]))
        rows = {row[0]: row for row in page_rows(self.page, "Delay")}
        self.assertEqual(rows["thx_inv_1"][2], f"{expected:.0f}")

    def test_committed_page_is_current(self):
        self.assertEqual(read(PAGE), self.page, "doc/comparison.rst differs from a fresh one; "
                                                "run python3 tools/comparison.py doc/comparison.rst")


# ---------------------------------------------------------------------------
# Arcs, units and refusals on small libraries
# ---------------------------------------------------------------------------
class CasesTest(unittest.TestCase):
    def setUp(self):
        self.typical = comparison.load_library(os.path.join(CASES, "nokit_typ.lib"))

    def test_worst_arc_in_either_order(self):
        for cell in ("nokit_nand2_a", "nokit_nand2_b"):
            with self.subTest(cell=cell):
                found = comparison.figures(self.typical, cell, ("A", "B"))
                self.assertEqual((found.rise.arc, round(found.rise.value, 6)), ("A", 110))
                self.assertEqual((found.fall.arc, round(found.fall.value, 6)), ("B", 80))
                self.assertEqual((found.rise_energy.arc, round(found.rise_energy.value, 6)), ("A", 6))
                self.assertEqual((found.fall_energy.arc, round(found.fall_energy.value, 6)), ("B", 7))

    def test_equal_arcs_pick_by_name(self):
        picks = [comparison.Pick(1.0, "B"), comparison.Pick(1.0, "A")]
        self.assertEqual(comparison.greatest(picks).arc, "A")
        self.assertEqual(comparison.greatest(picks[::-1]).arc, "A")

    def test_table_with_load_on_index_1(self):
        found = comparison.figures(self.typical, "nokit_inv_1", ("A",))
        self.assertAlmostEqual(found.rise.value, 110)
        self.assertAlmostEqual(found.fall.value, 70)

    def test_units_of_ps_ff_and_nw(self):
        scaled = comparison.load_library(os.path.join(CASES, "nokit_ps.lib"))
        self.assertEqual(scaled.units["energy"], "1fJ")
        first = comparison.figures(self.typical, "nokit_nand2_a", ("A", "B"))
        second = comparison.figures(scaled, "nokit_nand2_a", ("A", "B"))
        for field in ("area", "leakage", "capacitance"):
            self.assertEqual(getattr(first, field), getattr(second, field), field)
        for field in ("rise", "fall", "rise_energy", "fall_energy"):
            self.assertAlmostEqual(getattr(first, field).value, getattr(second, field).value, places=9)

    def test_point_outside_a_table_refused(self):
        for slew, load in ((0.01, 0.01), (0.6, 0.01), (0.1, 0.001), (0.1, 0.06)):
            with self.subTest(slew=slew, load=load):
                with self.assertRaisesRegex(comparison.ComparisonError, "lies outside the table"):
                    comparison.figures(self.typical, "nokit_nand2_a", ("A", "B"), None, slew, load)

    def test_point_outside_the_kit_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "comparison.rst")
            status, message = run(output, "--thoxgrid", THOXGRID, "--kit", KIT, "--slew", "2.8")
            self.assertFalse(os.path.exists(output))
        self.assertEqual(status, 1)
        self.assertRegex(message, r"sg13g2_stdcell_typ_1p20V_25C\.lib: .* lies outside the table")

    def test_garbled_table_stops(self):
        garbled = comparison.load_library(os.path.join(CASES, "garbled.lib"))
        with self.assertRaisesRegex(comparison.ComparisonError, "cell_fall .*does not match its indices"):
            comparison.figures(garbled, "nokit_inv_1", ("A",))

    def test_thresholds_that_differ_stop(self):
        other = comparison.load_library(os.path.join(CASES, "thresholds.lib"))
        with self.assertRaisesRegex(comparison.ComparisonError, "slew_lower_threshold_pct_rise is 20 in"):
            comparison.compare(self.typical, other, counterparts=())


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
class CommandTest(unittest.TestCase):
    def test_missing_liberty_stops(self):
        with tempfile.TemporaryDirectory() as folder:
            status, message = run(os.path.join(folder, "comparison.rst"), "--thoxgrid", THOXGRID,
                                  "--kit", os.path.join(CASES, "nokit.lib"))
            self.assertEqual(status, 1)
            self.assertIn("cannot read", message)
            self.assertIn("nokit.lib", message)
            self.assertEqual(os.listdir(folder), [])

    def test_missing_kit_counterpart_stops(self):
        with tempfile.TemporaryDirectory() as folder:
            status, message = run(os.path.join(folder, "comparison.rst"), "--thoxgrid", THOXGRID,
                                  "--kit", os.path.join(CASES, "nokit_typ.lib"))
        self.assertEqual(status, 1)
        self.assertIn("nokit_typ.lib: no cell sg13g2_inv_1", message)

    def test_missing_thoxgrid_cell_stops(self):
        with tempfile.TemporaryDirectory() as folder:
            status, message = run(os.path.join(folder, "comparison.rst"), "--thoxgrid",
                                  os.path.join(CASES, "nokit_typ.lib"), "--kit", KIT)
        self.assertEqual(status, 1)
        self.assertIn("nokit_typ.lib: no cell thx_inv_1", message)

    def test_thresholds_that_differ_stop(self):
        with tempfile.TemporaryDirectory() as folder:
            status, message = run(os.path.join(folder, "comparison.rst"), "--thoxgrid", THOXGRID,
                                  "--kit", os.path.join(CASES, "thresholds.lib"))
        self.assertEqual(status, 1)
        self.assertIn("slew_lower_threshold_pct_rise", message)


if __name__ == "__main__":
    unittest.main()
