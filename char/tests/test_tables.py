# ---------------------------------------------------------------------------
# test_tables.py
# Interpolation, worst picks and refinement of coarse tables
# ---------------------------------------------------------------------------
import os
import unittest

from thoxchar.errors import CharacteriserError
from thoxchar.libread import parse_liberty, read_table
from thoxchar.tables import LOADS_PF, SLEWS_NS, bilinear, midpoint_sample, refine, worst

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))


def simulator(function, calls):
    def simulate(points):
        calls.append(len(points))
        return {(s, c): {"cell_rise": function(s, c)} for s, c in points}
    return simulate


class TableTest(unittest.TestCase):
    def test_bilinear_is_exact_on_a_plane(self):
        slews, loads = [0.1, 0.2, 0.4], [1.0, 2.0, 4.0]
        values = [[3 * s + 2 * c for c in loads] for s in slews]
        self.assertAlmostEqual(bilinear(slews, loads, values, 0.3, 3.0), 3 * 0.3 + 2 * 3.0)
        self.assertAlmostEqual(bilinear(slews, loads, values, 0.4, 4.0), 3 * 0.4 + 2 * 4.0)
        with self.assertRaises(CharacteriserError):
            bilinear(slews, loads, values, 0.5, 1.0)

    def test_bilinear_picks_the_cell_of_the_point(self):
        # Delay that grows with the square of the load: the table is not a
        # plane, so a point read from a neighbouring cell comes out wrong.
        slews, loads = [0.1, 0.2, 0.4], [1.0, 2.0, 4.0]
        values = [[s * c * c for c in loads] for s in slews]
        self.assertAlmostEqual(bilinear(slews, loads, values, 0.3, 1.5), 0.75)
        self.assertAlmostEqual(bilinear(slews, loads, values, 0.3, 3.0), 3.0)
        self.assertAlmostEqual(bilinear(loads, slews, [list(row) for row in zip(*values)], 3.0, 0.3), 3.0)
        self.assertAlmostEqual(bilinear(loads, slews, [list(row) for row in zip(*values)], 1.5, 0.3), 0.75)

    def test_axes_rise_strictly(self):
        for axis in (SLEWS_NS, LOADS_PF):
            self.assertGreater(axis[0], 0)
            for low, high in zip(axis, axis[1:]):
                self.assertLess(low, high, axis)

    def test_axes_are_those_of_the_committed_library(self):
        # Refinement only adds index points, so every axis point of thx_inv_1
        # (drive 1) stands in each of its tables.
        with open(os.path.join(ROOT, "lib", "thoxgrid_tt_3p30V_25C.lib")) as file:
            cell = parse_liberty(file.read()).one("cell", "thx_inv_1")
        slews, loads, _ = read_table(cell.one("pin", "Y").one("timing").one("cell_rise"))
        self.assertLessEqual(set(SLEWS_NS), set(slews))
        self.assertLessEqual(set(LOADS_PF), set(loads))
        self.assertEqual((loads[0], loads[-1]), (LOADS_PF[0], LOADS_PF[-1]))

    def test_worst_in_both_orders(self):
        self.assertEqual(worst([0.120, 0.118]), 0.120)
        self.assertEqual(worst([0.118, 0.120]), 0.120)
        with self.assertRaises(CharacteriserError):
            worst([])

    def test_sample_covers_both_diagonals(self):
        sample = midpoint_sample([1, 2, 3, 4], [10, 20, 30, 40])
        cells = {(i, j) for _, _, i, j in sample}
        self.assertEqual(cells, {(0, 0), (1, 1), (2, 2), (0, 2), (2, 0)})

    def test_linear_table_needs_no_point(self):
        calls = []
        slews, loads, _, notes = refine([0.1, 0.2, 0.4], [1.0, 2.0, 4.0],
                                        simulator(lambda s, c: 0.05 + s + 0.01 * c, calls), ["cell_rise"])
        self.assertEqual((slews, loads, notes), ([0.1, 0.2, 0.4], [1.0, 2.0, 4.0], []))
        self.assertEqual(len(calls), 2)

    def test_coarse_table_is_refined(self):
        # Delay grows with the square of the slew: a 3-point axis from 0.1 to
        # 1.6 ns misses the midpoints by far more than 5% and 2 ps.
        calls = []
        slews, loads, grid, notes = refine([0.1, 0.8, 1.6], [1.0, 4.0],
                                           simulator(lambda s, c: 0.02 + 0.5 * s * s + 0.001 * c, calls),
                                           ["cell_rise"])
        self.assertGreater(len(slews), 3)
        self.assertIn(0.45, slews)
        self.assertTrue(any("index point added" in note for note in notes))
        for s in slews:
            for c in loads:
                self.assertIn((s, c), grid)

    def test_just_past_and_inside_five_percent(self):
        def fixed(midpoint_value):
            def simulate(points):
                return {(s, c): {"cell_rise": midpoint_value if (s, c) == (0.2, 1.5) else 1.0} for s, c in points}
            return simulate

        slews, _, _, notes = refine([0.1, 0.3], [1.0, 2.0], fixed(1 / 1.051), ["cell_rise"], rounds=1)
        self.assertEqual(slews, [0.1, 0.2, 0.3])
        self.assertEqual(len([note for note in notes if "index point added" in note]), 1)
        slews, _, _, notes = refine([0.1, 0.3], [1.0, 2.0], fixed(1 / 1.049), ["cell_rise"], rounds=1)
        self.assertEqual(slews, [0.1, 0.3])
        self.assertEqual(notes, [])

    def test_small_absolute_error_is_kept(self):
        # 10% off but under 2 ps: no point added
        calls = []
        slews, _, _, notes = refine([0.1, 0.3], [1.0, 2.0],
                                    simulator(lambda s, c: 0.001 * (1 + 40 * (s - 0.1) * (0.3 - s)), calls),
                                    ["cell_rise"])
        self.assertEqual(slews, [0.1, 0.3])
        self.assertEqual(notes, [])


if __name__ == "__main__":
    unittest.main()
