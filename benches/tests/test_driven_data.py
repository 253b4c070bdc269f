# ---------------------------------------------------------------------------
# test_driven_data.py
# Latch with cell-driven data: limits, bad input and the extracted cell
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import driven_data  # noqa: E402
from driven_data import Case, DrivenDataError, Result  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "driven_data")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
VDD = 3.3


def values(**changes):
    """A delay run in which Q rises 500 ps after G."""
    found = {"tg": 13.1e-9, "tq": 13.6e-9, "q_before": 0.0, "d_before": 3.3, "d_far": 3.2, "final": 3.3}
    found.update(changes)
    return found


def run(argv):
    errors = io.StringIO()
    output = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(output):
        status = driven_data.main(argv)
    return status, output.getvalue(), errors.getvalue()


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

class DelayLimitTest(unittest.TestCase):
    def judge(self, delay_ps, table_ps=500.0, edge="rise"):
        case = Case("delay", "thx_inv_1", edge, 0.1)
        found = values(tq=13.1e-9 + delay_ps * 1e-12)
        if edge == "fall":
            found.update(q_before=3.3, d_before=0.0, d_far=0.1, final=0.0)
        return driven_data.judge(case, table_ps, found, VDD)

    def test_five_percent_of_the_table(self):
        self.assertEqual(self.judge(524.9).missed, ())
        self.assertEqual(len(self.judge(525.1).missed), 1)
        self.assertEqual(len(self.judge(525.1, edge="fall").missed), 1)

    def test_two_picoseconds_on_a_short_table(self):
        self.assertEqual(self.judge(21.9, table_ps=20.0).missed, ())
        self.assertEqual(len(self.judge(22.1, table_ps=20.0).missed), 1)

    def test_delay_is_from_g_to_q(self):
        self.assertAlmostEqual(self.judge(510.0).measured, 510.0, places=6)

    def test_output_that_never_crosses_is_a_miss(self):
        case = Case("delay", "ideal", "rise", 0.1)
        result = driven_data.judge(case, 500.0, values(tq=-1, final=0.2), VDD)
        self.assertIsNone(result.measured)
        self.assertIn("not the new level", result.missed[0])

    def test_enable_that_never_rises_is_an_error(self):
        with self.assertRaises(DrivenDataError):
            driven_data.judge(Case("delay", "ideal", "rise", 0.1), 500.0, values(tg=-1), VDD)


class PulseLimitTest(unittest.TestCase):
    def judge(self, final, edge="rise"):
        case = Case("pulse", "thx_sdtdff_1", edge, 0.3)
        found = values(tg=-1, tq=-1, final=final)
        if edge == "fall":
            found.update(q_before=3.3, d_before=0.0, d_far=0.1)
        return driven_data.judge(case, 313.5, found, VDD)

    def test_stored_within_ten_percent(self):
        self.assertEqual(self.judge(0.91 * VDD).missed, ())
        self.assertEqual(len(self.judge(0.89 * VDD).missed), 1)
        self.assertEqual(self.judge(0.09 * VDD, "fall").missed, ())
        self.assertEqual(len(self.judge(0.11 * VDD, "fall").missed), 1)

    def test_dip_is_a_share_of_the_supply(self):
        result = driven_data.judge(Case("pulse", "thx_inv_1", "rise", 0.3), 313.5,
                                   values(d_far=1.65, final=3.3), VDD)
        self.assertAlmostEqual(result.dip_share, 0.5)


class StartTest(unittest.TestCase):
    def test_q_must_start_at_the_old_level(self):
        with self.assertRaises(DrivenDataError):
            driven_data.judge(Case("delay", "ideal", "rise", 0.1), 500.0, values(q_before=0.34), VDD)

    def test_d_must_wait_at_the_new_level(self):
        with self.assertRaises(DrivenDataError):
            driven_data.judge(Case("delay", "ideal", "rise", 0.1), 500.0, values(d_before=2.96), VDD)


class GreatestRatioTest(unittest.TestCase):
    def result(self, measured, table):
        return Result(Case("delay", "ideal", "rise", 0.1), table, measured, 3.3, 0.0, ())

    def test_both_orders(self):
        low, high = self.result(510.0, 500.0), self.result(600.0, 550.0)
        self.assertIs(driven_data.greatest_ratio([low, high]), high)
        self.assertIs(driven_data.greatest_ratio([high, low]), high)

    def test_pulse_cases_and_missing_delays_are_left_out(self):
        pulse = Result(Case("pulse", "ideal", "rise", 0.3), 300.0, None, 3.3, 0.0, ())
        with self.assertRaises(DrivenDataError):
            driven_data.greatest_ratio([pulse, self.result(None, 500.0)])


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def points(source):
    words = source[len("pwl("):-1].split()
    return [(float(time.rstrip("n")), float(volts)) for time, volts in zip(words[::2], words[1::2])]


def crossings(source, level):
    """Times (ns) at which a PWL source text passes level."""
    found = []
    for (t0, v0), (t1, v1) in zip(points(source), points(source)[1:]):
        if v0 != level and (v1 == level or (v0 - level) * (v1 - level) < 0):
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


class EnableSourceTest(unittest.TestCase):
    def test_pulse_width_at_half_supply(self):
        for slew, width in ((0.02, 0.322), (0.3, 0.8)):
            with self.subTest(slew=slew):
                source = driven_data.enable_source(VDD, Case("pulse", "ideal", "rise", slew), width)
                times = crossings(source, VDD / 2)
                self.assertEqual(len(times), 3)
                self.assertAlmostEqual(times[2] - times[1], width, places=4)
                self.assertAlmostEqual(times[0], driven_data.G_CLOSE_NS, places=4)

    def test_pulse_shorter_than_its_ramps_peaks_low(self):
        source = driven_data.enable_source(VDD, Case("pulse", "ideal", "rise", 0.3), 0.25)
        peak = max(volts for time, volts in points(source) if time >= driven_data.G_OPEN_NS)
        self.assertAlmostEqual(peak, VDD * 0.25 / (0.3 / 0.6), places=4)

    def test_delay_edge_opens_at_its_middle(self):
        source = driven_data.enable_source(VDD, Case("delay", "ideal", "rise", 0.1))
        times = crossings(source, VDD / 2)
        self.assertEqual(len(times), 2)
        self.assertGreater(times[1], driven_data.G_OPEN_NS)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

class LibertyTest(unittest.TestCase):
    def test_index_points(self):
        figures = driven_data.liberty_figures(os.path.join(CASES, "small.lib"))
        self.assertAlmostEqual(figures[("delay", "rise")], 500.0)
        self.assertAlmostEqual(figures[("delay", "fall")], 520.0)
        self.assertAlmostEqual(figures[("pulse", 0.3)], 310.0)
        self.assertAlmostEqual(figures[("pulse", 3.0)], 2500.0)

    def test_bad_liberty_fails(self):
        for name in ("no_point.lib", "short_row.lib", "cut.lib", "missing.lib"):
            with self.subTest(name=name), self.assertRaises(DrivenDataError):
                driven_data.liberty_figures(os.path.join(CASES, name))

    def test_other_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "other.lib")
            with open(os.path.join(CASES, "small.lib")) as source, open(path, "w") as target:
                target.write(source.read().replace("thx_sdtlat_1", "nokit_latch"))
            with self.assertRaises(DrivenDataError):
                driven_data.liberty_figures(path)


class CommandTest(unittest.TestCase):
    def test_unknown_corner(self):
        status, _, errors = run(["--corner", "nokit"])
        self.assertEqual(status, 2)
        self.assertIn("no corner nokit", errors)

    def test_unknown_driver(self):
        status, _, errors = run(["--corner", "tt", "--drivers", "nokit_inv"])
        self.assertEqual(status, 2)
        self.assertIn("unknown driver", errors)

    def test_missing_netlists(self):
        with tempfile.TemporaryDirectory() as folder:
            status, _, errors = run(["--corner", "tt", "--extracted", folder,
                                     "--liberty", os.path.join(CASES, "small.lib")])
        self.assertEqual(status, 2)
        self.assertIn("cannot read", errors)

    def test_wrong_ports(self):
        with self.assertRaises(DrivenDataError):
            driven_data.Netlists(os.path.join(CASES, "wrong_ports"))


# ---------------------------------------------------------------------------
# Extracted cell
# ---------------------------------------------------------------------------

class ExtractedTest(unittest.TestCase):
    """Every case at both corners on the built netlists and the committed
    Liberty files."""

    def check(self, corner):
        with tempfile.TemporaryDirectory() as folder:
            status, output, errors = run(["--corner", corner, "--extracted", EXTRACTED, "--run-dir", folder,
                                          "--jobs", "4"])
        self.assertEqual(errors, "")
        self.assertIn(f"driven_data.{corner}.missed = 0", output, output)
        self.assertEqual(status, 0)

        # The ideal source is the characteriser's own case, so the bench
        # must give the table's G to Q.
        for edge in ("rise", "fall"):
            line = next(line for line in output.splitlines() if line.startswith(f"delay_ideal_{edge}_"))
            table, measured = (float(word) for word in line.split()[1:3])
            self.assertLess(abs(measured - table), 0.01 * table, line)

    def test_tt(self):
        self.check("tt")

    def test_ss(self):
        self.check("ss")


if __name__ == "__main__":
    unittest.main()
