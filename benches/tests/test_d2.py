# ---------------------------------------------------------------------------
# test_d2.py
# D2 margin bench: arithmetic, bad input and a second opinion
# ---------------------------------------------------------------------------
import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
import unittest.mock

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import d2  # noqa: E402
from thoxchar.corners import Corner  # noqa: E402
from thoxchar.errors import CharacteriserError  # noqa: E402
from thoxchar.measure import Workers  # noqa: E402
from thoxchar.spice import run_deck  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "d2")
SCRIPT = os.path.join(ROOT, "benches", "d2.py")
TRIALS = os.path.join(ROOT, "build", "d2", "tests")
CDL = os.path.join(ROOT, "cells", "thx_sdtdff_1.cdl")
FAULT = os.path.join(ROOT, "tests", "faults", "d2_chain_short.patch")
TT = Corner("tt", "tt", 3.3, 25)


def case(name):
    return os.path.join(CASES, name)


def crossings(**changes):
    """Open-run values in seconds, the copy on M_B starting 1.05 ns after the glitch has left M_A."""
    values = {"lead": 0.5e-9, "trail": 0.8e-9, "a_end": 0.95e-9, "b_start": 2.0e-9,
              "d1_edge": 0.55e-9, "d2_edge": 1.9e-9}
    values.update(changes)
    return values


def opened(gap_010, gap_101, chain_010=1.2, chain_101=1.3):
    return {"010": {"gap": gap_010, "chain": chain_010}, "101": {"gap": gap_101, "chain": chain_101}}


def run(argv, environment=None):
    errors = io.StringIO()
    output = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(output):
        status = d2.main(argv, environment if environment is not None else {})
    return status, output.getvalue(), errors.getvalue()


def signoff_environment(folder, **changes):
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "25",
                   "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                   "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice"), "SIGNOFF_DIR": folder}
    environment.update(changes)
    return environment


def filled(name, netlist):
    """A deck of tests/cases/d2 with the kit's models and the netlist put in."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOShv.lib")
    with open(case(name)) as file:
        return file.read().replace("{models}", models).replace("{netlist}", netlist)


# ---------------------------------------------------------------------------
# Arithmetic
# ---------------------------------------------------------------------------


def pwl_points(text, source):
    """(time in ns, volts) of one PWL source of a deck."""
    body = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.M).group(1).split()
    return [(float(time.rstrip("n")), float(volts)) for time, volts in zip(body[::2], body[1::2])]


def source_levels(text, source, level=1.65):
    """First and last level of a source, and the times at which it stands at level."""
    points = pwl_points(text, source)
    return (points[0][1], points[-1][1]), [round(time, 6) for time, volts in points if abs(volts - level) < 1e-9]


def twenty_to_eighty(text, source):
    points = pwl_points(text, source)
    swing = max(volts for _, volts in points)
    low = [time for time, volts in points if abs(volts - 0.2 * swing) < 1e-9 or abs(volts - 0.8 * swing) < 1e-9]
    return low[1] - low[0]

class OpenFiguresTest(unittest.TestCase):
    def test_gap_and_chain(self):
        figures = d2.open_figures(crossings(), "010")
        self.assertAlmostEqual(figures["gap"], 1.05)
        self.assertAlmostEqual(figures["chain"], 1.35)

    def test_negative_gap_is_kept(self):
        figures = d2.open_figures(crossings(b_start=0.7e-9), "010")
        self.assertAlmostEqual(figures["gap"], -0.25)

    def test_missing_crossing_fails(self):
        for key in ("lead", "trail", "a_end", "b_start"):
            with self.subTest(key=key):
                with self.assertRaisesRegex(d2.D2Error, "no VDD/2 crossing"):
                    d2.open_figures(crossings(**{key: -1.0}), "101")

    def test_missing_value_fails(self):
        values = crossings()
        del values["b_start"]
        with self.assertRaisesRegex(d2.D2Error, "no value"):
            d2.open_figures(values, "010")

    def test_glitch_width_on_d(self):
        for trail, good in ((0.8009e-9, True), (0.8011e-9, False), (0.7991e-9, True), (0.7989e-9, False)):
            with self.subTest(trail=trail):
                if good:
                    d2.open_figures(crossings(trail=trail), "010")
                else:
                    with self.assertRaisesRegex(d2.D2Error, "apart, not 300 ps"):
                        d2.open_figures(crossings(trail=trail), "010")

    def test_a_must_move_after_the_trailing_edge(self):
        with self.assertRaisesRegex(d2.D2Error, "M_A moves before"):
            d2.open_figures(crossings(a_end=0.8e-9), "010")
        d2.open_figures(crossings(a_end=0.8e-9 + 1e-15), "010")

    def test_b_must_move_after_the_leading_edge(self):
        with self.assertRaisesRegex(d2.D2Error, "M_B moves before"):
            d2.open_figures(crossings(b_start=0.5e-9), "010")
        self.assertAlmostEqual(d2.open_figures(crossings(b_start=0.5e-9 + 1e-15), "010")["gap"], -0.45, places=5)

    def test_chain_without_crossing_is_none(self):
        for key in ("d1_edge", "d2_edge"):
            with self.subTest(key=key):
                figures = d2.open_figures(crossings(**{key: -1.0}), "010")
                self.assertIsNone(figures["chain"])
                self.assertAlmostEqual(figures["gap"], 1.05)


class SetupFigureTest(unittest.TestCase):
    def test_limit_of_a_finished_search(self):
        self.assertEqual(d2.setup_figure({"limit": 0.34, "passed": 1, "failed": 1}, True), 0.34)

    def test_no_pass_fails(self):
        with self.assertRaisesRegex(d2.D2Error, "setup search, D fall: no probe passed"):
            d2.setup_figure({"limit": 1.5, "passed": 0, "failed": 9}, False)

    def test_no_fail_fails(self):
        with self.assertRaisesRegex(d2.D2Error, "setup search, D rise: every probe passed"):
            d2.setup_figure({"limit": -0.49, "passed": 9, "failed": 0}, True)


class FiguresTest(unittest.TestCase):
    def test_margin_is_least_gap_less_greatest_setup(self):
        result = d2.figures(opened(1.0, 1.3), {True: 0.2, False: 0.35})
        self.assertAlmostEqual(result["gap_ps"], 1000)
        self.assertAlmostEqual(result["setup_ps"], 350)
        self.assertAlmostEqual(result["margin_ps"], 650)
        self.assertAlmostEqual(result["margin_010_ps"], 650)
        self.assertAlmostEqual(result["margin_101_ps"], 950)

    def test_least_gap_in_either_sense(self):
        self.assertAlmostEqual(d2.figures(opened(1.0, 0.9), {True: 0.2, False: 0.2})["gap_ps"], 900)
        self.assertAlmostEqual(d2.figures(opened(0.9, 1.0), {True: 0.2, False: 0.2})["gap_ps"], 900)

    def test_greatest_setup_of_either_edge(self):
        self.assertAlmostEqual(d2.figures(opened(1.0, 1.0), {True: 0.3, False: 0.2})["setup_ps"], 300)
        self.assertAlmostEqual(d2.figures(opened(1.0, 1.0), {True: 0.2, False: 0.3})["setup_ps"], 300)

    def test_faster_chain_edge(self):
        fall_faster = d2.figures(opened(1.0, 1.0, 1.2, 1.3), {True: 0.2, False: 0.2})
        rise_faster = d2.figures(opened(1.0, 1.0, 1.3, 1.2), {True: 0.2, False: 0.2})
        self.assertAlmostEqual(fall_faster["chain_ps"], 1200)
        self.assertAlmostEqual(fall_faster["chain_fall_ps"], 1200)
        self.assertAlmostEqual(fall_faster["chain_rise_ps"], 1300)
        self.assertAlmostEqual(rise_faster["chain_ps"], 1200)
        self.assertAlmostEqual(rise_faster["chain_rise_ps"], 1200)

    def test_margin_just_below_zero(self):
        self.assertAlmostEqual(d2.figures(opened(0.35, 1.0), {True: 0.2, False: 0.3501})["margin_ps"], -0.1)

    def test_no_chain_leaves_its_figures_out(self):
        result = d2.figures(opened(1.0, 1.0, None, 1.3), {True: 0.2, False: 0.2})
        self.assertNotIn("chain_ps", result)
        self.assertNotIn("chain_rise_ps", result)
        self.assertIn("margin_ps", result)
        self.assertIn("chain delay is not given", "\n".join(d2.report(TT, "cells.spice", result)))

    def test_a_missing_sense_or_edge_fails(self):
        with self.assertRaisesRegex(d2.D2Error, "glitch senses"):
            d2.figures({"010": {"gap": 1.0, "chain": 1.0}}, {True: 0.2, False: 0.2})
        with self.assertRaisesRegex(d2.D2Error, "both D edges"):
            d2.figures(opened(1.0, 1.0), {True: 0.2})

    def test_empty_pick_fails(self):
        with self.assertRaises(d2.D2Error):
            d2.least([])
        with self.assertRaises(d2.D2Error):
            d2.greatest([])

    def test_report_lines_are_figures(self):
        lines = d2.report(TT, "cells.spice", d2.figures(opened(1.0, 1.3), {True: 0.2, False: 0.35}))
        figures = dict(re.findall(r"^(\w+) = (-?[\d.]+)$", "\n".join(lines), re.M))
        self.assertEqual(figures["margin_ps"], "650.0")
        self.assertEqual(len(figures), len([line for line in lines if "=" in line]))


class DeckTest(unittest.TestCase):
    def setUp(self):
        self.deck = d2.Deck(TT, ["* models"], "cells.spice", ["D", "CLK", "VSS", "VDD", "Q"])

    def test_instance_follows_the_port_order(self):
        self.assertEqual(self.deck.instance("xdut", {"CLK": "clk", "D": "d", "Q": "q"}),
                         "xdut d clk vss vdd q thx_sdtdff_1")

    def test_glitch_senses(self):
        high, _ = d2.open_deck(self.deck, "010")
        low, _ = d2.open_deck(self.deck, "101")
        # Driver edges of 20 ps, 50% points 300 ps apart
        self.assertEqual(source_levels(high, "vdlead"), ((0.0, 3.3), [0.5]))
        self.assertEqual(source_levels(high, "vdtrail"), ((3.3, 0.0), [0.8]))
        self.assertEqual(source_levels(low, "vdlead"), ((3.3, 0.0), [0.5]))
        self.assertEqual(source_levels(low, "vdtrail"), ((0.0, 3.3), [0.8]))
        self.assertAlmostEqual(twenty_to_eighty(high, "vdlead"), d2.EDGE_SLEW_NS, places=5)
        self.assertIn("meas tran a_end when v(xtrail.m_a)=1.65 rise=1", high)
        self.assertIn("meas tran b_start when v(xlead.m_b)=1.65 fall=1", high)
        self.assertIn("meas tran a_end when v(xtrail.m_a)=1.65 fall=1", low)
        self.assertIn("meas tran b_start when v(xlead.m_b)=1.65 rise=1", low)

    def test_setup_search_holds_d2_to_d1_and_checks_the_new_level(self):
        rise, keys = d2.setup_deck(self.deck, True)
        fall, _ = d2.setup_deck(self.deck, False)
        self.assertEqual(keys, ["limit", "passed", "failed"])
        self.assertIn("ecopy xdut.m_d2 0 xdut.m_d1 0 1", rise)
        self.assertIn("if final >= 2.97", rise)
        self.assertIn("if final <= 0.33", fall)
        self.assertIn(f"while probe < {d2.SEARCH_STEPS}", rise)

    def test_setup_search_reads_q_after_the_check_time(self):
        # The latest clock ramp ends at 3 ns.  With the 2 ns check and two
        # print steps the run stops at 6 ns, and Q is read 0.8 ns before it.
        for rising in (True, False):
            with self.subTest(rising=rising):
                text, _ = d2.setup_deck(self.deck, rising)
                lines = [line.strip() for line in text.splitlines()]
                self.assertEqual([line for line in lines if line.startswith("meas tran final")],
                                 ["meas tran final find v(q) at=5.2n"])
                self.assertEqual([line for line in lines if line.startswith("tran ")], ["tran 0.4n 6n 0 0.2n"])


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

class BadInputTest(unittest.TestCase):
    def test_unknown_corner(self):
        status, _, errors = run(["--corner", "nokit", "--schematic"])
        self.assertEqual(status, 2)
        self.assertIn("no corner nokit", errors)

    def test_netlist_without_corner(self):
        status, _, errors = run(["--schematic"])
        self.assertEqual(status, 2)
        self.assertIn("need --corner", errors)

    def test_missing_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            status, _, errors = run(["--corner", "tt", "--netlist", os.path.join(folder, "absent.spice"),
                                     "--run-dir", folder])
        self.assertEqual(status, 1)
        self.assertIn("cannot read the extracted netlist", errors)

    def test_netlist_without_the_cell(self):
        status, _, errors = run(["--corner", "tt", "--netlist", case("other_cell.spice"), "--run-dir", TRIALS])
        self.assertEqual(status, 1)
        self.assertIn("no subcircuit thx_sdtdff_1", errors)

    def test_wrong_ports(self):
        status, _, errors = run(["--corner", "tt", "--netlist", case("wrong_ports.spice"), "--run-dir", TRIALS])
        self.assertEqual(status, 1)
        self.assertIn("has ports CLK D QN VDD VSS", errors)

    def test_missing_signoff_variable(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = signoff_environment(folder)
            del environment["SIGNOFF_HEADER"]
            status, _, errors = run([], environment)
        self.assertEqual(status, 1)
        self.assertIn("no SIGNOFF_HEADER", errors)

    def test_garbled_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            status, _, errors = run([], signoff_environment(folder, SIGNOFF_VDD="3.3V"))
        self.assertEqual(status, 1)
        self.assertIn("is not a number", errors)

    def test_supply_limits(self):
        with tempfile.TemporaryDirectory() as folder:
            for volts, good in (("0", False), ("0.001", True), ("9.999", True), ("10", False)):
                with self.subTest(volts=volts):
                    if good:
                        corner, header = d2.signoff_corner(signoff_environment(folder, SIGNOFF_VDD=volts))
                        self.assertEqual(corner.vdd, float(volts))
                        self.assertEqual(header, [f'.include "{os.path.join(folder, "header.spice")}"'])
                    else:
                        with self.assertRaisesRegex(d2.D2Error, "no supply"):
                            d2.signoff_corner(signoff_environment(folder, SIGNOFF_VDD=volts))

    def test_fast_corner_is_known(self):
        self.assertEqual((d2.FAST.process, d2.FAST.vdd, d2.FAST.temp), ("ff", 3.6, -40))
        self.assertIn("ff", d2.known_corners())


class RunFolderTest(unittest.TestCase):
    def test_decks_land_in_the_given_folder(self):
        # An ngspice that fails at once is enough: every deck is written before its run.
        with tempfile.TemporaryDirectory() as folder:
            fake = os.path.join(folder, "bin", "ngspice")
            os.makedirs(os.path.dirname(fake))
            with open(fake, "w") as file:
                file.write("#!/bin/sh\nexit 1\n")
            os.chmod(fake, 0o755)
            run_folder = os.path.join(folder, "run")
            with unittest.mock.patch.dict(os.environ, PATH=os.path.dirname(fake) + os.pathsep + os.environ["PATH"]):
                status, _, errors = run(["--corner", "tt", "--schematic", "--run-dir", run_folder])
            self.assertEqual(status, 1, errors)
            for name in ("thx_sdtdff_1.schematic.spice", "worker_1/open_010.sp", "worker_1/open_101.sp",
                         "worker_1/setup_rise.sp", "worker_1/setup_fall.sp"):
                self.assertTrue(os.path.isfile(os.path.join(run_folder, name)), f"no {name} in the run folder")


class FailedRunTest(unittest.TestCase):
    """Both must leave the command with exit code 1, as sign-off asks."""

    def test_ngspice_that_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            fake = os.path.join(folder, "ngspice")
            with open(fake, "w") as file:
                file.write("#!/bin/sh\necho 'fake ngspice'\nexit 1\n")
            os.chmod(fake, 0o755)
            environment = dict(os.environ, PATH=folder + os.pathsep + os.environ["PATH"])
            result = subprocess.run([sys.executable, SCRIPT, "--corner", "tt", "--schematic",
                                     "--run-dir", os.path.join(folder, "run")],
                                    env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("ngspice failed", result.stderr)
        self.assertNotIn("margin_ps", result.stdout)

    def test_netlist_that_ngspice_refuses(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, SCRIPT, "--corner", "tt", "--netlist", case("garbled.spice"),
                                     "--run-dir", folder],
                                    stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("d2: error", result.stderr)
        self.assertNotIn("margin_ps", result.stdout)


# ---------------------------------------------------------------------------
# Second opinion and the planted fault
# ---------------------------------------------------------------------------

def schematic(folder, cdl=CDL):
    return d2.schematic_netlist(cdl, folder)


def open_runs(netlist, folder):
    deck = d2.Deck(TT, d2.model_lines(TT).rstrip().splitlines(), netlist, d2.port_order(netlist))
    decks = [(f"open_{sense}", *d2.open_deck(deck, sense)) for sense in d2.SENSES]
    return {sense: d2.open_figures(values, sense) for sense, values in zip(d2.SENSES, Workers(folder, 2).run(decks))}


class SecondOpinionTest(unittest.TestCase):
    """A plain deck takes both ends from one 3 ns glitch, which passes the
    chain and settles M_A, where the bench uses two cells with one edge
    each.  The two edges of the chain differ by some 8% at tt and the
    senses' gaps by some 4%, so 1% catches a swapped edge or sense and a
    factor of 2."""

    def test_gap_and_chain_at_tt(self):
        folder = os.path.join(TRIALS, "second_opinion")
        netlist = schematic(folder)
        bench = open_runs(netlist, os.path.join(folder, "bench"))
        plain = run_deck(os.path.join(folder, "plain"), "plain", filled("second_opinion.sp", netlist),
                         ["gap_010", "gap_101", "chain_fall", "chain_rise"])
        pairs = {"gap_010": bench["010"]["gap"], "gap_101": bench["101"]["gap"],
                 "chain_fall": bench["010"]["chain"], "chain_rise": bench["101"]["chain"]}
        for name, value in pairs.items():
            with self.subTest(figure=name):
                self.assertAlmostEqual(value * 1000, plain[name], delta=0.01 * abs(plain[name]))


class ChainShortTest(unittest.TestCase):
    """The planted fault leaves a working flip-flop whose glitch copy starts
    on B before the glitch has left A."""

    @classmethod
    def setUpClass(cls):
        cls.folder = os.path.join(TRIALS, "chain_short")
        shutil.rmtree(cls.folder, ignore_errors=True)
        os.makedirs(os.path.join(cls.folder, "cells"))
        shutil.copy(CDL, os.path.join(cls.folder, "cells"))
        with open(FAULT) as patch:
            result = subprocess.run(["patch", "-p1", "-d", cls.folder], stdin=patch, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"the fault does not apply:\n{result.stdout}")
        cls.netlist = schematic(cls.folder, os.path.join(cls.folder, "cells", "thx_sdtdff_1.cdl"))

    def test_fault_shortens_only_the_chain(self):
        with open(CDL) as file:
            before = file.read().splitlines()
        with open(os.path.join(self.folder, "cells", "thx_sdtdff_1.cdl")) as file:
            after = file.read().splitlines()
        changed = [(old, new) for old, new in zip(before, after) if old != new]
        self.assertEqual(len(before), len(after))
        self.assertEqual(sorted(new.split()[0] for _, new in changed), ["MC_N1", "MC_N2", "MC_P1", "MC_P2"])
        for old, new in changed:
            self.assertNotIn("l=0.45u", old)
            self.assertIn("l=0.45u", new)

    def test_faulty_flip_flop_stores(self):
        values = run_deck(os.path.join(self.folder, "shift"), "shift", filled("shift.sp", self.netlist),
                          ["q1", "q2", "q3", "q4"])
        for name, level in (("q1", 3.3), ("q2", 0.0), ("q3", 0.0), ("q4", 3.3)):
            with self.subTest(sample=name):
                self.assertAlmostEqual(values[name], level, delta=0.1 * 3.3)

    def test_glitch_overlaps_its_copy(self):
        opened = open_runs(self.netlist, os.path.join(self.folder, "bench"))
        self.assertLess(opened["010"]["gap"], 0)


if __name__ == "__main__":
    unittest.main()
