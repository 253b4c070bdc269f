# ---------------------------------------------------------------------------
# test_late_change.py
# Late D change bench: decisions, bad input and a plain ngspice run
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import re
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import late_change  # noqa: E402
from d2 import Deck, port_order  # noqa: E402
from late_change import Point  # noqa: E402
from thoxchar.corners import Corner, model_lines  # noqa: E402
from thoxchar.measure import Workers  # noqa: E402
from thoxchar.spice import run_deck  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "late_change")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "thx_sdtdff_1.spice")
TT = Corner("tt", "tt", 3.3, 25)
VDD = 3.3
BAND = late_change.SETTLED * VDD


def values(**changes):
    """A run in which Q rises from low once, 750 ps after the CLK edge at 10.5 ns."""
    found = {"clock": 10.5e-9, "q_first": 11.25e-9, "q_second": -1.0, "q_before": 0.0,
             "q_top": 3.3, "q_bottom": -0.05, "q_final": 3.3}
    found.update(changes)
    return found


def held(**changes):
    """A run in which Q stays low."""
    return values(**{"q_first": -1.0, "q_top": 0.05, "q_final": 0.0, **changes})


def judge(found, sense="rise", start="old", step=-40):
    return late_change.outcome(found, VDD, sense, start, step)


def sweep(sense, start, outcomes, first_step=-3):
    return [Point(sense, start, first_step + index, outcome, None) for index, outcome in enumerate(outcomes)]


def run(argv):
    errors = io.StringIO()
    output = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(output):
        status = late_change.main(argv)
    return status, output.getvalue(), errors.getvalue()


# ---------------------------------------------------------------------------
# Decisions
# ---------------------------------------------------------------------------


def middles(text, source, level=1.65):
    """Times at which a PWL source of a deck stands at half the supply."""
    body = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.M).group(1).split()
    return [round(float(time.rstrip("n")), 6) for time, volts in zip(body[::2], body[1::2])
            if abs(float(volts) - level) < 1e-9]

class OutcomeTest(unittest.TestCase):
    def test_q_takes_the_new_d(self):
        point = judge(values())
        self.assertEqual(point.outcome, "new")
        self.assertAlmostEqual(point.delay_ps, 750.0)
        self.assertEqual(point.change_ps, -2000)

    def test_q_keeps_the_old_d(self):
        point = judge(held())
        self.assertEqual((point.outcome, point.delay_ps), ("old", None))

    def test_q_takes_the_old_d_from_the_new(self):
        found = values(q_before=3.3, q_first=12.2e-9, q_top=3.35, q_bottom=0.0, q_final=0.0)
        point = judge(found, start="new")
        self.assertEqual(point.outcome, "old")
        self.assertAlmostEqual(point.delay_ps, 1700.0)

    def test_falling_d(self):
        self.assertEqual(judge(values(), sense="fall", start="new").outcome, "old")
        self.assertEqual(judge(held(), sense="fall", start="new").outcome, "new")

    def test_final_level_limit(self):
        self.assertEqual(judge(values(q_final=VDD - BAND + 1e-6)).outcome, "new")
        self.assertEqual(judge(values(q_final=VDD - BAND - 1e-6)).outcome, "undecided")
        self.assertEqual(judge(held(q_final=BAND - 1e-6)).outcome, "old")
        self.assertEqual(judge(held(q_final=BAND + 1e-6)).outcome, "undecided")

    def test_stray_limit(self):
        self.assertEqual(judge(held(q_top=BAND - 1e-6)).outcome, "old")
        self.assertEqual(judge(held(q_top=BAND + 1e-6)).outcome, "glitch")
        self.assertEqual(judge(held(q_bottom=-BAND - 1e-6)).outcome, "glitch")

    def test_crossings(self):
        self.assertEqual(judge(values(q_second=12e-9)).outcome, "glitch")
        self.assertEqual(judge(held(q_first=11e-9, q_top=1.7)).outcome, "glitch")
        self.assertEqual(judge(values(q_first=-1.0)).outcome, "glitch")

    def test_starting_level_limit(self):
        self.assertEqual(judge(values(q_before=BAND - 1e-6)).outcome, "new")
        with self.assertRaisesRegex(late_change.LateChangeError, "before the clock edge, not low"):
            judge(values(q_before=BAND + 1e-6))
        with self.assertRaisesRegex(late_change.LateChangeError, "not high"):
            judge(values(q_before=VDD - BAND - 1e-6), start="new")

    def test_no_second_clock_edge(self):
        with self.assertRaisesRegex(late_change.LateChangeError, "no second rising CLK edge"):
            judge(values(clock=-1.0))


class BoundaryTest(unittest.TestCase):
    def test_runs_of_new_and_old(self):
        points = sweep("rise", "old", ["new", "new", "glitch", "undecided", "old", "old"])
        self.assertEqual(late_change.boundary(points), (-2 * late_change.STEP_PS, 1 * late_change.STEP_PS))

    def test_adjacent_runs(self):
        self.assertEqual(late_change.boundary(sweep("rise", "old", ["new", "old"])), (-150, -100))

    def test_order_of_the_points_does_not_matter(self):
        points = sweep("fall", "new", ["new", "new", "old", "old"])
        self.assertEqual(late_change.boundary(points[::-1]), late_change.boundary(points))

    def test_a_late_new_does_not_end_the_old_run_early(self):
        points = sweep("rise", "new", ["new", "old", "new", "old", "old"])
        self.assertEqual(late_change.boundary(points), (-150, 0))

    def test_sweep_must_bracket(self):
        with self.assertRaisesRegex(late_change.LateChangeError, "must start earlier"):
            late_change.boundary(sweep("rise", "old", ["old", "old"]))
        with self.assertRaisesRegex(late_change.LateChangeError, "must end later"):
            late_change.boundary(sweep("rise", "old", ["new", "undecided"]))
        with self.assertRaisesRegex(late_change.LateChangeError, "no points"):
            late_change.boundary([])


class FiguresTest(unittest.TestCase):
    @staticmethod
    def points(rise_new, fall_new, delays=(700.0, 1700.0)):
        """Every sense and start with the new run ending at the given count."""
        found = []
        for sense, last in (("rise", rise_new), ("fall", fall_new)):
            for start in late_change.STARTS:
                found += [Point(sense, start, step, "new" if step <= last else "old", None)
                          for step in range(-5, 3)]
        found[0] = Point("rise", "old", -5, "new", delays[0])
        found[-1] = Point("fall", "new", 2, "old", delays[1])
        return found

    def test_earliest_new_and_latest_old_in_both_orders(self):
        for rise_new, fall_new in ((-3, -1), (-1, -3)):
            with self.subTest(rise=rise_new, fall=fall_new):
                result = late_change.figures(self.points(rise_new, fall_new))
                self.assertEqual(result["new_until_ps"], -3 * late_change.STEP_PS)
                self.assertEqual(result["old_from_ps"], 0)

    def test_least_and_greatest_delay_in_both_orders(self):
        for delays in ((700.0, 1700.0), (1700.0, 700.0)):
            with self.subTest(delays=delays):
                result = late_change.figures(self.points(-2, -2, delays))
                self.assertEqual((result["clk_to_q_least_ps"], result["clk_to_q_greatest_ps"]), (700.0, 1700.0))

    def test_counts_of_wrong_points(self):
        points = self.points(-2, -2)
        points[3] = Point("rise", "old", -2, "glitch", None)
        points[4] = Point("rise", "old", -1, "undecided", None)
        result = late_change.figures(points)
        self.assertEqual((result["glitch_points"], result["undecided_points"]), (1, 1))
        self.assertEqual(result["new_until_rise_old_ps"], -150)
        self.assertEqual(result["old_from_rise_old_ps"], 0)

    def test_a_missing_start_fails(self):
        points = [entry for entry in self.points(-2, -2) if entry.start != "new" or entry.sense != "fall"]
        with self.assertRaisesRegex(late_change.LateChangeError, "no points for D fall with Q at the new D"):
            late_change.figures(points)

    def test_empty_pick_fails(self):
        with self.assertRaises(late_change.LateChangeError):
            late_change.least([])
        with self.assertRaises(late_change.LateChangeError):
            late_change.greatest([])

    def test_report_lines(self):
        points = self.points(-2, -2)
        lines = late_change.report(TT, "cells.spice", points, late_change.figures(points))
        self.assertIn("rise  old D           -250  new                700.0", lines)
        self.assertIn("new_until_ps = -100.0", lines)
        self.assertIn("glitch_points = 0", lines)


class DeckTest(unittest.TestCase):
    def setUp(self):
        self.deck = Deck(TT, ["* models"], "cells.spice", ["CLK", "D", "Q", "VDD", "VSS"])

    def test_clock_edge_leaves_the_chain_quiet(self):
        self.assertAlmostEqual(late_change.clock_edge_ns(late_change.STEPS), 10.5)
        self.assertAlmostEqual(late_change.clock_edge_ns((0, 10)), 5.5)

    def test_data_waves(self):
        old, _ = late_change.point_deck(self.deck, "rise", "old", -40, 10.5)
        new, keys = late_change.point_deck(self.deck, "fall", "new", 4, 10.5)
        # Driver edges, listed by their 50% points
        self.assertEqual(middles(old, "vd"), [8.5])
        self.assertEqual(middles(new, "vd"), [1.5, 10.7])
        self.assertEqual(middles(old, "vclk"), [1.0, 3.0, 10.5])
        self.assertIn("meas tran q_second when v(q)=1.65 cross=2 td=10.25n", old)
        self.assertIn("tran 0.02n 16.75n 0 0.01n", old)
        self.assertIn("tran 0.02n 16.95n 0 0.01n", new)
        self.assertEqual(keys, ["clock", "q_first", "q_second", "q_before", "q_top", "q_bottom", "q_final"])


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

class BadInputTest(unittest.TestCase):
    def test_unknown_corner(self):
        status, _, errors = run(["--corner", "nokit"])
        self.assertEqual(status, 2)
        self.assertIn("no corner nokit", errors)

    def test_garbled_steps(self):
        for text in ("-40,x", "1.5", ""):
            with self.subTest(steps=text):
                status, _, errors = run(["--corner", "tt", f"--steps={text}"])
                self.assertEqual(status, 2)
                self.assertIn("is not a list of whole numbers", errors)

    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output, errors = run(["--corner", "tt", "--netlist", os.path.join(folder, "absent.spice"),
                                          "--run-dir", folder])
        self.assertEqual(status, 1)
        self.assertIn("cannot read the extracted netlist", errors)
        self.assertEqual(output, "")

    def test_garbled_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output, errors = run(["--corner", "tt", "--netlist", os.path.join(CASES, "garbled.spice"),
                                          "--steps=0", "--run-dir", folder])
        self.assertEqual(status, 1)
        self.assertIn("late_change: error: ngspice failed", errors)
        self.assertEqual(output, "")


# ---------------------------------------------------------------------------
# Second opinion
# ---------------------------------------------------------------------------
# Q starts high from a first edge at 2 ns, D falls at 2.5 ns and rises
# again 1 ns before the second edge at 12 ns.  The bench times the same
# point from an edge at 10.5 ns.  Q takes the old D there about twice as
# late as a settled one, so 1% tells the two apart.
PLAIN = """\
* thx_sdtdff_1, D rising 1 ns before the CLK edge over a high Q
.lib {models} mos_tt
.temp 25
.include "{netlist}"
vvdd vdd 0 3.3
vvss vss 0 0
vclk clk 0 pwl(0 0 1.75n 0 2.25n 3.3 3.75n 3.3 4.25n 0 11.75n 0 12.25n 3.3)
vd d 0 pwl(0 3.3 2.25n 3.3 2.75n 0 10.75n 0 11.25n 3.3)
xdut clk d q vdd vss thx_sdtdff_1
cload q 0 4f
.option method=gear reltol=1e-4
.control
tran 10p 19n 0 10p
meas tran edge when v(clk)=1.65 rise=2
meas tran fall when v(q)=1.65 fall=1 td=11.5n
meas tran final find v(q) at=18.9n
let delay = (fall - edge) * 1e12
print delay final
.endc
.end
"""


class PlainRunTest(unittest.TestCase):
    def test_old_d_taken_late(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Deck(TT, model_lines(TT).rstrip().splitlines(), EXTRACTED, port_order(EXTRACTED))
            edge = late_change.clock_edge_ns(late_change.STEPS)
            found = Workers(os.path.join(folder, "bench"), 1).one(
                "bench", *late_change.point_deck(deck, "rise", "new", -20, edge))
            point = late_change.outcome(found, TT.vdd, "rise", "new", -20)

            models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models",
                                  "cornerMOShv.lib")
            plain = run_deck(os.path.join(folder, "plain"), "plain",
                             PLAIN.replace("{models}", models).replace("{netlist}", EXTRACTED), ["delay", "final"])

        self.assertEqual(point.outcome, "old")
        self.assertLess(plain["final"], 0.1 * TT.vdd)
        self.assertAlmostEqual(point.delay_ps, plain["delay"], delta=0.01 * plain["delay"])


if __name__ == "__main__":
    unittest.main()
