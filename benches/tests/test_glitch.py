# ---------------------------------------------------------------------------
# test_glitch.py
# Glitch bench: decks, upsets, searches and second opinions
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import re
import subprocess
import sys
import tempfile
import unittest
import unittest.mock

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import d2  # noqa: E402
import glitch  # noqa: E402
from glitch import Run  # noqa: E402
from thoxchar.corners import Corner, model_lines  # noqa: E402
from thoxchar.libread import parse_liberty, read_table  # noqa: E402
from thoxchar.measure import Workers  # noqa: E402
from thoxchar.spice import run_deck  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "glitch")
SCRIPT = os.path.join(ROOT, "benches", "glitch.py")
TRIALS = os.path.join(ROOT, "build", "glitch", "tests")
EXTRACTED = os.path.join(ROOT, "build", "extracted")
SDT = os.path.join(EXTRACTED, "thx_sdtdff_1.spice")
REF = os.path.join(EXTRACTED, "thx_dff_1.spice")
LIBERTY = os.path.join(ROOT, "lib", "thoxgrid_tt_3p30V_25C.lib")
TT = Corner("tt", "tt", 3.3, 25)
VDD = 3.3


def case(name):
    return os.path.join(CASES, name)


def run(argv, environment=None):
    errors = io.StringIO()
    output = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(output):
        status = glitch.main(argv, environment if environment is not None else {})
    return status, output.getvalue(), errors.getvalue()


def tt_bench():
    deck = d2.Deck(TT, ["* models"], SDT, ["CLK", "D", "Q", "VDD", "VSS"])
    return glitch.Bench(deck, REF)


def kit_bench():
    deck = d2.Deck(TT, model_lines(TT).rstrip().splitlines(), SDT, d2.port_order(SDT))
    return glitch.Bench(deck, REF)


def given_path(setup_rise=0.3, setup_fall=0.44, inverter_010=0.066, inverter_101=0.158):
    return glitch.InputPath({True: setup_rise, False: setup_fall}, {"010": inverter_010, "101": inverter_101}, {})


def crossing(points, level, after=0.0):
    """First time (ns) after the given one at which a PWL crosses level."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1 and (v0 - level) * (v1 - level) <= 0:
            time = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            if time > after:
                return time
    raise AssertionError(f"no crossing of {level} V after {after} ns")


def altered(text):
    """(ns, volts) of every D waveform that the control section sets."""
    found = []
    for body in re.findall(r"^alter @vd\[pwl\] = \[ (.*) \]$", text, re.M):
        words = body.split()
        found.append([(float(words[index].replace("e-9", "")), float(words[index + 1]))
                      for index in range(0, len(words), 2)])
    return found


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

class PhaseTest(unittest.TestCase):
    def test_plan_reach_where_the_measured_lead_is_shorter(self):
        step, measured = glitch.earliest_phase(given_path(0.2975, 0.4375, 0.066, 0.1583), TT)
        self.assertAlmostEqual(measured, 895.8)
        self.assertEqual(step, -50)

    def test_measured_lead_beyond_the_plan(self):
        step, measured = glitch.earliest_phase(given_path(setup_fall=0.8), TT)
        self.assertAlmostEqual(measured, 1258.0)
        self.assertEqual(step, -63)

    def test_lead_on_a_whole_step_is_not_widened(self):
        step, _ = glitch.earliest_phase(given_path(setup_fall=0.542, inverter_101=0.158), TT)
        self.assertEqual(step, -50)
        step, _ = glitch.earliest_phase(given_path(setup_fall=0.5421, inverter_101=0.158), TT)
        self.assertEqual(step, -51)

    def test_corner_without_a_plan_reach(self):
        step, measured = glitch.earliest_phase(given_path(0.24, 0.33, 0.05, 0.12), d2.FAST)
        self.assertAlmostEqual(measured, 750.0)
        self.assertEqual(step, -38)

    def test_missing_inverter_delay_counts_nothing(self):
        _, measured = glitch.earliest_phase(given_path(inverter_010=None, inverter_101=None), TT)
        self.assertAlmostEqual(measured, 740.0)

    def test_phase_list_of_each_sense(self):
        runs = glitch.scan_runs(-50)
        for sense in ("010", "101"):
            phases = [run.phase_ps for run in runs if run.sense == sense]
            self.assertEqual(phases, list(range(-1000, 101, 20)))
        self.assertTrue(all(run.width_ps == 300 for run in runs))

    def test_earliest_phase_after_the_latest_fails(self):
        with self.assertRaisesRegex(glitch.GlitchError, "after the latest"):
            glitch.scan_runs(6)


class DeckTest(unittest.TestCase):
    def setUp(self):
        self.runs = [Run("010", -50), Run("010", 5), Run("101", -8), Run("101", 0, 1234.5)]
        self.text, self.keys = glitch.glitch_deck(tt_bench(), self.runs, ["sdt", "ref"], "trial")
        self.edge = glitch.clock_edge_ns(self.runs)

    def test_clock_edge_leaves_room_for_the_earliest_glitch(self):
        self.assertAlmostEqual(self.edge, 5.0)
        self.assertAlmostEqual(glitch.clock_edge_ns([Run("010", 5)]), 4.0)

    def test_glitch_width_phase_and_edge_rate(self):
        waves = altered(self.text)
        self.assertEqual(len(waves), len(self.runs))
        for run, points in zip(self.runs, waves):
            with self.subTest(run=run):
                high = run.sense == "010"
                self.assertEqual(points[0][1], 0.0 if high else VDD)
                self.assertEqual(points[-1][1], 0.0 if high else VDD)
                lead = crossing(points, VDD / 2)
                trail = crossing(points, VDD / 2, lead + 0.001)
                self.assertAlmostEqual(lead, self.edge + run.phase_ps / 1000, places=5)
                self.assertAlmostEqual(trail - lead, run.width_ps / 1000, places=5)
                low_share, high_share = (0.2, 0.8) if high else (0.8, 0.2)
                rise = crossing(points, high_share * VDD) - crossing(points, low_share * VDD)
                self.assertAlmostEqual(rise, 0.02, places=5)

    def test_clock_edges(self):
        clock = re.search(r"^vclk clk 0 pwl\((.*)\)$", self.text, re.M).group(1).split()
        points = [(float(clock[index].rstrip("n")), float(clock[index + 1])) for index in range(0, len(clock), 2)]
        first = crossing(points, VDD / 2)
        fall = crossing(points, VDD / 2, first + 0.01)
        edge = crossing(points, VDD / 2, fall + 0.01)
        self.assertAlmostEqual(first, glitch.FIRST_NS, places=5)
        self.assertAlmostEqual(fall, glitch.OPEN_NS, places=5)
        self.assertAlmostEqual(edge, self.edge, places=5)
        ramp = crossing(points, 0.8 * VDD, edge - 0.4) - crossing(points, 0.2 * VDD, edge - 0.4)
        self.assertAlmostEqual(ramp, 0.3, places=5)

    def test_q_read_before_the_edge_and_one_period_after(self):
        for cell in ("sdt", "ref"):
            for index in range(len(self.runs)):
                self.assertIn(f"meas tran {cell}_set_{index} find v(q{cell}) at=4.75n", self.text)
                self.assertIn(f"meas tran {cell}_end_{index} find v(q{cell}) at=25n", self.text)
        self.assertEqual(len(self.keys), 4 * len(self.runs))
        self.assertEqual(re.findall(r"^tran .*$", self.text, re.M), ["tran 0.4n 26n 0 0.2n"] * len(self.runs))
        self.assertEqual(self.text.count("destroy all"), len(self.runs))

    def test_each_q_has_its_own_load(self):
        self.assertIn("xsdt clk d qsdt vdd vss thx_sdtdff_1", self.text)
        self.assertIn("xref clk d qref vdd vss thx_dff_1", self.text)
        self.assertIn("csdt qsdt 0 4f", self.text)
        self.assertIn("cref qref 0 4f", self.text)
        self.assertIn(f'.include "{REF}"', self.text)

    def test_sdt_alone(self):
        text, keys = glitch.glitch_deck(tt_bench(), self.runs, ["sdt"], "trial")
        self.assertNotIn("thx_dff_1", text)
        self.assertEqual(keys, [f"sdt_{moment}_{index}" for index in range(4) for moment in ("set", "end")])

    def test_no_runs_fails(self):
        with self.assertRaisesRegex(glitch.GlitchError, "no glitch"):
            glitch.glitch_deck(tt_bench(), [], ["sdt"], "trial")


# ---------------------------------------------------------------------------
# Upsets and figures
# ---------------------------------------------------------------------------

class UpsetTest(unittest.TestCase):
    def judge(self, sense, end, before=None):
        steady = 0.0 if sense == "010" else VDD
        values = {"sdt_set_0": steady if before is None else before, "sdt_end_0": end}
        return glitch.upsets(values, VDD, [Run(sense, -5)], "sdt")[0]

    def test_low_steady_d(self):
        self.assertFalse(self.judge("010", 0.0))
        self.assertFalse(self.judge("010", 0.1 * VDD))
        self.assertTrue(self.judge("010", 0.1 * VDD + 1e-6))
        self.assertTrue(self.judge("010", VDD / 2))
        self.assertTrue(self.judge("010", VDD))

    def test_high_steady_d(self):
        self.assertFalse(self.judge("101", VDD))
        self.assertFalse(self.judge("101", 0.9 * VDD))
        self.assertTrue(self.judge("101", 0.9 * VDD - 1e-6))
        self.assertTrue(self.judge("101", 0.0))

    def test_q_must_hold_the_steady_d_before_the_edge(self):
        self.assertFalse(self.judge("010", 0.0, before=0.1 * VDD))
        with self.assertRaisesRegex(glitch.GlitchError, "earlier edge did not store D"):
            self.judge("010", 0.0, before=0.1 * VDD + 1e-6)
        self.assertFalse(self.judge("101", VDD, before=0.9 * VDD))
        with self.assertRaisesRegex(glitch.GlitchError, "not high"):
            self.judge("101", VDD, before=0.9 * VDD - 1e-6)

    def test_counts_and_figures(self):
        runs = [Run(sense, step) for sense in ("010", "101") for step in range(-3, 2)]
        found = {"sdt": [False] * 10,
                 "ref": [False, True, True, False, True, False, False, True, True, True]}
        upsets = glitch.counts(runs, found)
        self.assertEqual(upsets[("ref", "010")], [-2, -1, 1])
        self.assertEqual(upsets[("ref", "101")], [-1, 0, 1])
        result = glitch.figures(runs, upsets, None)
        self.assertEqual((result["ref_upsets"], result["ref_upsets_010"], result["ref_upsets_101"]), (6, 3, 3))
        self.assertEqual((result["ref_first_010_ps"], result["ref_last_010_ps"]), (-40, 20))
        self.assertEqual(result["sdt_upsets"], 0)
        self.assertNotIn("sdt_first_010_ps", result)
        self.assertEqual((result["phases"], result["lead_ps"]), (5, 60))
        self.assertNotIn("sdt_width_ps", result)
        self.assertEqual(glitch.span_text(upsets[("ref", "010")]), "-40 to -20 ps, +20 ps (3 phases)")
        self.assertEqual(glitch.span_text([]), "none")

    def test_least_width_of_the_senses(self):
        widths = {"010": glitch.WidthResult("010", -96, 1830.0, 1700.5, 1724.4),
                  "101": glitch.WidthResult("101", -82, 1969.0, 1969.0)}
        found = {(cell, sense): [] for cell in ("sdt", "ref") for sense in ("010", "101")}
        result = glitch.figures(glitch.scan_runs(-50), found, widths)
        self.assertEqual(result["sdt_width_ps"], 1700.5)
        self.assertEqual(result["sdt_width_101_ps"], 1969.0)
        self.assertEqual(result["straddle_010_ps"], -1920)
        self.assertNotIn("ref_first_010_ps", result)
        self.assertEqual(result["phases"], 56)


class BisectionTest(unittest.TestCase):
    def test_width_when_the_first_probe_holds(self):
        probes = []

        def held(width):
            probes.append(width)
            return width < 1500
        low, high = glitch.bisect_width(held, 300, 1900, probes=6)
        self.assertEqual(probes[:2], [1100, 1500])
        self.assertLess(low, 1500)
        self.assertGreaterEqual(high, 1500)
        self.assertAlmostEqual(high - low, 1600 / 64, places=1)

    def test_width_when_the_first_probe_stores(self):
        probes = []

        def held(width):
            probes.append(width)
            return width < 700
        low, high = glitch.bisect_width(held, 300, 1900, probes=6)
        self.assertEqual(probes[:2], [1100, 700])
        self.assertLess(low, 700)
        self.assertGreaterEqual(high, 700)
        self.assertEqual(len(probes), 6)

    def test_width_that_holds_every_probe(self):
        low, high = glitch.bisect_width(lambda width: True, 300, 1900, probes=6)
        self.assertEqual(high, 1900)
        self.assertAlmostEqual(low, 1900 - 1600 / 64, places=1)

    def test_step_in_both_orders(self):
        for boundary in (-100, -60):
            with self.subTest(boundary=boundary):
                probes = []

                def stored(step):
                    probes.append(step)
                    return step <= boundary
                self.assertEqual(glitch.bisect_step(stored, -150, -22), boundary)
                self.assertEqual(probes[0], -86)
                self.assertEqual(len(probes), 7)


class FakeWorkers:
    """Answers the width search's decks from a model of the SDT flip-flop:
    a glitch is stored from the straddle phase back, where it is at least
    NARROWEST wide, plus 10 ps for each step away from eight steps before
    the straddle phase."""

    def __init__(self, straddle=-96, narrowest=1700.0):
        self.straddle = straddle
        self.narrowest = narrowest
        self.names = []

    def stored(self, step, width):
        return step <= self.straddle and width >= self.narrowest + 10 * abs(self.straddle - 8 - step)

    def one(self, name, text, keys):
        self.names.append(name)
        values = {}
        runs = re.findall(r"^\* (\d+) at ([+-]\d+) ps, ([\d.]+) ps$", text, re.M)
        for index, (sense, phase, width) in enumerate(runs):
            steady = 0.0 if sense == "010" else VDD
            values[f"sdt_set_{index}"] = steady
            values[f"sdt_end_{index}"] = VDD - steady if self.stored(int(phase) // 20, float(width)) else steady
        return values


class WidthSearchTest(unittest.TestCase):
    def path(self):
        opened = {"010": {"lead": 0.5e-9, "trail": 0.8e-9, "a_end": 0.95e-9, "b_start": 2.0e-9,
                          "d1_edge": 0.55e-9, "d2_edge": 2.08e-9}}
        return glitch.InputPath({True: 0.297, False: 0.44}, {"010": 0.066, "101": 0.158}, opened)

    def test_straddle_and_width(self):
        workers = FakeWorkers()
        result = glitch.width_search(tt_bench(), workers, self.path(), "010")
        self.assertEqual(result.straddle, -96)
        self.assertEqual(result.cap_ps, 1830.0)
        self.assertEqual(result.steps, [-128, -112, -104, -100, -98, -97])
        self.assertLess(result.held_ps, 1700)
        self.assertGreaterEqual(result.stored_ps, 1700)
        self.assertLess(result.stored_ps - result.held_ps, 25)
        self.assertEqual(workers.names[0], "straddle_010_bounds")
        self.assertEqual(len([name for name in workers.names if name.startswith("width_")]), glitch.WIDTH_PROBES)

    def test_no_probe_stores_below_the_cap(self):
        result = glitch.width_search(tt_bench(), FakeWorkers(narrowest=1900.0), self.path(), "010")
        self.assertIsNone(result.stored_ps)
        self.assertAlmostEqual(result.held_ps, 1830 - 1530 / 64, places=0)

    def test_straddle_outside_the_search_fails(self):
        with self.assertRaisesRegex(glitch.GlitchError, "straddle search"):
            glitch.width_search(tt_bench(), FakeWorkers(straddle=-200), self.path(), "010")

    def test_no_chain_delay(self):
        broken = self.path()
        broken.opened["010"]["d2_edge"] = -1
        with self.assertRaisesRegex(glitch.GlitchError, "chain delay is not known"):
            glitch.width_search(tt_bench(), FakeWorkers(), broken, "010")


class MeasureTest(unittest.TestCase):
    """The width search runs only where the SDT flip-flop held every phase,
    and its failure costs the width alone."""

    def measure(self, sdt_upsets, width_search):
        deck = tt_bench().deck
        runs = glitch.scan_runs(-50)
        found = {"sdt": [run.step in sdt_upsets for run in runs], "ref": [run.step == -8 for run in runs]}
        with unittest.mock.patch.object(glitch, "input_path", return_value=given_path()), \
                unittest.mock.patch.object(glitch, "scan", return_value=found), \
                unittest.mock.patch.object(glitch, "width_search", side_effect=width_search) as search:
            outcome = glitch.measure(deck, tt_bench(), Workers(TRIALS, 2))
        return outcome, search

    def test_no_width_after_an_upset(self):
        outcome, search = self.measure([-9], None)
        self.assertIsNone(outcome.widths)
        self.assertFalse(search.called)
        self.assertIn("stored the 300 ps glitch at 2 phases", outcome.reason)
        self.assertNotIn("width search", outcome.seconds)
        lines = glitch.report(TT, "cells.spice", "reference.spice", outcome)
        self.assertIn("glitch: no width search, since thx_sdtdff_1 stored the 300 ps glitch at 2 phases", lines)
        self.assertNotIn("sdt_width_ps", "\n".join(lines))

    def test_failed_width_search_leaves_the_other_figures(self):
        def fail(bench, workers, path, sense):
            raise glitch.GlitchError("the straddle search found no bounds")
        outcome, _ = self.measure([], fail)
        self.assertIsNone(outcome.widths)
        self.assertEqual(outcome.reason, "since the straddle search found no bounds")
        lines = glitch.report(TT, "cells.spice", "reference.spice", outcome)
        figures = dict(re.findall(r"^(\w+) = (-?[\d.]+)$", "\n".join(lines), re.M))
        self.assertEqual(figures["sdt_upsets"], "0")
        self.assertEqual(figures["ref_upsets"], "2")
        self.assertEqual(figures["phases"], "56")
        self.assertEqual(len(figures), len([line for line in lines if " = " in line]))

    def test_width_of_each_sense(self):
        def search(bench, workers, path, sense):
            return glitch.WidthResult(sense, -90, 1800.0, 1500.0 if sense == "101" else 1700.0, 1520.0)
        outcome, _ = self.measure([], search)
        self.assertEqual(sorted(outcome.widths), ["010", "101"])
        lines = glitch.report(TT, "cells.spice", "reference.spice", outcome)
        self.assertIn("sdt_width_ps = 1500.0", lines)
        self.assertIn("glitch: thx_dff_1 upsets, 1-0-1: -160 ps (1 phase)", lines)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

class BadInputTest(unittest.TestCase):
    def test_unknown_corner(self):
        status, _, errors = run(["--corner", "nokit"])
        self.assertEqual(status, 2)
        self.assertIn("no corner nokit", errors)

    def test_netlist_without_corner(self):
        status, _, errors = run(["--netlist", SDT])
        self.assertEqual(status, 2)
        self.assertIn("needs --corner", errors)

    def test_missing_corner_under_signoff(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "25",
                           "SIGNOFF_HEADER": os.path.join(folder, "header.spice"), "SIGNOFF_NETLIST": SDT,
                           "SIGNOFF_DIR": folder}
            status, _, errors = run([], environment)
        self.assertEqual(status, 1)
        self.assertIn("no SIGNOFF_CORNER", errors)

    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            status, _, errors = run(["--corner", "tt", "--netlist", os.path.join(folder, "absent.spice"),
                                     "--run-dir", folder])
        self.assertEqual(status, 1)
        self.assertIn("cannot read the extracted netlist", errors)

    def test_missing_reference(self):
        with tempfile.TemporaryDirectory() as folder:
            status, _, errors = run(["--corner", "tt", "--reference", os.path.join(folder, "absent.spice"),
                                     "--run-dir", folder])
        self.assertEqual(status, 1)
        self.assertIn("cannot read the extracted netlist", errors)

    def test_reference_with_wrong_ports(self):
        status, _, errors = run(["--corner", "tt", "--reference", case("reference_ports.spice"),
                                 "--run-dir", TRIALS])
        self.assertEqual(status, 1)
        self.assertIn("thx_dff_1 has ports CLK D QN VDD VSS", errors)

    def test_netlist_that_ngspice_refuses(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, "--corner", "tt", "--netlist", case("garbled.spice"),
                                     "--run-dir", folder],
                                    stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("glitch: error", result.stderr)
        self.assertNotIn("sdt_upsets", result.stdout)

    def test_reference_taken_from_a_netlist_that_holds_it(self):
        self.assertTrue(glitch.holds(REF, "thx_dff_1"))
        self.assertFalse(glitch.holds(SDT, "thx_dff_1"))
        self.assertFalse(glitch.holds(case("garbled.spice"), "thx_dff_1"))


# ---------------------------------------------------------------------------
# Second opinions
# ---------------------------------------------------------------------------

def constraint(library, kind, edge):
    """thx_dff_1's setup or hold (ps) at 20 ps on D and 300 ps on CLK."""
    pin = library.one("cell", "thx_dff_1").one("pin", "D")
    for timing in pin.find("timing"):
        if timing.attributes.get("timing_type") == f"{kind}_rising":
            data, clock, values = read_table(timing.one(f"{edge}_constraint"))
            return values[data.index(0.02)][clock.index(0.3)] * 1000
    raise AssertionError(f"no {kind} of thx_dff_1")


class SecondOpinionTest(unittest.TestCase):
    """At -160 ps a 0-1-0 glitch covers the setup-hold window of thx_dff_1
    and reaches only M_A of thx_sdtdff_1."""

    def test_plain_deck_agrees_with_the_bench(self):
        folder = os.path.join(TRIALS, "second_opinion")
        runs = [Run("010", -8)]
        text, keys = glitch.glitch_deck(kit_bench(), runs, ["sdt", "ref"], "second opinion")
        values = Workers(os.path.join(folder, "bench"), 1).one("bench", text, keys)
        bench = {cell: glitch.upsets(values, VDD, runs, cell)[0] for cell in ("sdt", "ref")}

        models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models",
                              "cornerMOShv.lib")
        with open(case("second_opinion.sp")) as file:
            plain_text = file.read().replace("{models}", models).replace("{sdt}", SDT).replace("{ref}", REF)
        plain = run_deck(os.path.join(folder, "plain"), "plain", plain_text,
                         ["sdt_set", "ref_set", "sdt_end", "ref_end"])

        self.assertEqual(bench, {"sdt": False, "ref": True})
        for cell in ("sdt", "ref"):
            with self.subTest(cell=cell):
                self.assertLess(plain[f"{cell}_set"], 0.1 * VDD)
        self.assertLess(plain["sdt_end"], 0.1 * VDD)
        self.assertGreater(plain["ref_end"], 0.9 * VDD)


class ReferenceWindowTest(unittest.TestCase):
    """The glitch is stored where it covers the setup-hold window: its
    leading edge at least the setup of that edge before the CLK edge, and
    its trailing edge no earlier than the hold of that edge after it.  The
    Liberty constraints are referred to pin D, so the input inverter is
    already in them.  Their 10% push-out puts the bench's window up to
    42 ps outside them, so each end must agree within 50 ps.  With the D
    edges swapped, the hand calculation misses the start of the 0-1-0
    window by 77 ps and both ends of the 1-0-1 window by over 100 ps, and
    with the 0-1-0 setup or hold doubled it misses by over 100 ps."""

    def test_window_of_thx_dff_1_at_tt(self):
        with open(LIBERTY) as file:
            library = parse_liberty(file.read())
        windows = {}
        for sense, leading, trailing in (("010", "rise", "fall"), ("101", "fall", "rise")):
            windows[sense] = (constraint(library, "hold", trailing) - 300, -constraint(library, "setup", leading))

        runs = [Run(sense, step) for sense in ("010", "101") for step in range(-22, 3)]
        bench = kit_bench()
        workers = Workers(os.path.join(TRIALS, "window"), 2)

        def simulate(sense):
            chosen = [entry for entry in runs if entry.sense == sense]
            text, keys = glitch.glitch_deck(bench, chosen, ["ref"], f"{sense} window")
            flags = glitch.upsets(workers.one(f"window_{sense}", text, keys), VDD, chosen, "ref")
            return [entry.phase_ps for entry, upset in zip(chosen, flags) if upset]

        for sense, phases in zip(("010", "101"), workers.map(simulate, ["010", "101"])):
            with self.subTest(sense=sense):
                first, last = windows[sense]
                self.assertTrue(phases, "thx_dff_1 stored no glitch")
                self.assertEqual(phases, list(range(phases[0], phases[-1] + 1, 20)), "the window has a gap")
                self.assertGreater(phases[0], -440)
                self.assertLess(phases[-1], 40)
                self.assertAlmostEqual(phases[0], first, delta=50)
                self.assertAlmostEqual(phases[-1], last, delta=50)


if __name__ == "__main__":
    unittest.main()
