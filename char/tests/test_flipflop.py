# ---------------------------------------------------------------------------
# test_flipflop.py
# Flip-flop searches, states, cell table entry, Liberty and Verilog
# ---------------------------------------------------------------------------
import contextlib
import io
import math
import os
import re
import subprocess
import tempfile
import unittest

from thoxchar.corners import Corner
from thoxchar.errors import CharacteriserError
from thoxchar.flipflop import (SEARCH_OPTIONS, FlipFlop, characterise_flipflop, constraint_brackets, flipflop_states,
                               hold_search, pulse_widths, read_flipflop, setup_search, walk_deck)
from thoxchar.latch import (CONSTRAINT_SLEWS_NS, PRINT_STEP_NS, PUSH_OUT, SEARCH_STEPS, SEARCH_TAIL_NS, SETTLED,
                            Constraint, InputPower, Width, characterise_states, pulse_search, quiet_deck,
                            reference_deck, reference_delay, search_limit)
from thoxchar.libread import parse_liberty, read_table
from thoxchar.liberty import library_text
from thoxchar.main import entry_kind, main, processor_seconds
from thoxchar.measure import ArcResult, Bench
from thoxchar.spice import run_deck
from thoxchar.tables import SLEWS_NS
from thoxchar.verilog import flipflop_module_text
from tests.test_latch import GAIN, TAU_NS, reaching

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "char", "flipflop")
TYPICAL = Corner("tt", "tt", 3.3, 25)
SLOW = Corner("ss", "ss", 3.0, 125)
FLOP = FlipFlop("CLK", "D", "Q")
PORTS = ["CLK", "D", "Q", "VDD", "VSS"]

# Levels of the ideal flip-flop of tests/cases/char/flipflop.  The slave
# node s charges towards the comparator's output mb, and Q crosses half the
# supply tau ln(mb / (mb - 1.65)) after the clock, which must stay within
# PUSH_OUT of tau ln 2.  In a hold probe s falls from 3.3 V towards mb and
# crosses half the supply tau ln((3.3 - mb) / (1.65 - mb)) after the clock.
GROWTH = 2 ** (1 + PUSH_OUT)
TIMELY_MB = 1.65 * GROWTH / (GROWTH - 1)
STORED_AT = 1.65 + math.atanh(TIMELY_MB / 1.65 - 1) / GAIN
HOLD_MB = 1.65 * (GROWTH - 2) / (GROWTH - 1)
HOLD_AT = 1.65 + math.atanh(HOLD_MB / 1.65 - 1) / GAIN


def charging_time(level):
    """Time for m or s to reach level from 0 towards 3.3 V."""
    return TAU_NS * math.log(3.3 / (3.3 - level))


class IdealSearchTest(unittest.TestCase):
    def setUp(self):
        self.bench = Bench("thx_sdtdff_1", TYPICAL, os.path.join(CASES, "ideal.spice"), PORTS, "VDD", "VSS")
        self.held = {(False, False, False): [".ic v(xdut.s)=0"], (False, True, False): [".ic v(xdut.s)=0"],
                     (True, True, False): [".ic v(xdut.m)=0"], (False, False, True): [".ic v(xdut.s)=3.3"]}
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def run_search(self, name, deck):
        return run_deck(self.folder.name, name, *deck)

    def reference(self):
        deck = reference_deck(self.bench, FLOP, self.held, "clock", True, 0.02, 0.001, SEARCH_OPTIONS)
        return reference_delay(run_deck(self.folder.name, "reference", *deck), "clock")

    def assert_limit(self, values, low, high, expected):
        limit = search_limit(values, low, high)
        self.assertGreaterEqual(limit, expected - 0.001)
        self.assertLessEqual(limit, expected + (high - low) / 2 ** SEARCH_STEPS + 0.001)

    def setup_deck(self, reference, low, high):
        return setup_search(self.bench, FLOP, self.held, True, 0.02, 0.02, reference, low, high, 0.001)

    def hold_deck(self, reference, low, high):
        return hold_search(self.bench, FLOP, self.held, True, 0.02, 0.02, reference, low, high, 0.001)

    def pulse_deck(self, reference, low, high, positive):
        return pulse_search(self.bench, FLOP, self.held, True, 0.02, reference, low, high, 0.001, positive=positive,
                            options=SEARCH_OPTIONS)

    def test_reference_delay(self):
        self.assertAlmostEqual(self.reference(), TAU_NS * math.log(2), delta=0.001)

    def test_setup(self):
        self.assert_limit(self.run_search("setup", self.setup_deck(self.reference(), -0.3, 0.3)), -0.3, 0.3,
                          reaching(STORED_AT, 0.02))

    def test_hold(self):
        values = self.run_search("hold", self.hold_deck(self.reference(), -0.3, 0.3))
        self.assert_limit(values, -0.3, 0.3, -reaching(HOLD_AT, 0.02))

    def test_high_pulse(self):
        stored_s = 1.65 + math.atanh(1 - 2 * SETTLED) / GAIN
        values = self.run_search("high", self.pulse_deck(self.reference(), 0.0, 0.3, True))
        self.assert_limit(values, 0.0, 0.3, charging_time(stored_s))

    def test_low_pulse(self):
        values = self.run_search("low", self.pulse_deck(self.reference(), 0.0, 0.3, False))
        self.assert_limit(values, 0.0, 0.3, charging_time(STORED_AT))

    def test_setup_bracket_just_past_the_limit(self):
        reference = self.reference()
        expected = reaching(STORED_AT, 0.02)
        low, high = expected + 0.003, 0.3
        with self.assertRaisesRegex(CharacteriserError, "every probe passed"):
            search_limit(self.run_search("above", self.setup_deck(reference, low, high)), low, high)
        low, high = -0.3, expected - 0.003
        with self.assertRaisesRegex(CharacteriserError, "no probe passed"):
            search_limit(self.run_search("below", self.setup_deck(reference, low, high)), low, high)

    def test_hold_bracket_just_past_the_limit(self):
        reference = self.reference()
        expected = -reaching(HOLD_AT, 0.02)
        low, high = expected + 0.003, 0.3
        with self.assertRaisesRegex(CharacteriserError, "every probe passed"):
            search_limit(self.run_search("above", self.hold_deck(reference, low, high)), low, high)
        low, high = -0.3, expected - 0.003
        with self.assertRaisesRegex(CharacteriserError, "no probe passed"):
            search_limit(self.run_search("below", self.hold_deck(reference, low, high)), low, high)

    def test_low_pulse_bracket_just_past_the_limit(self):
        reference = self.reference()
        expected = charging_time(STORED_AT)
        low, high = expected + 0.003, 0.3
        with self.assertRaisesRegex(CharacteriserError, "every probe passed"):
            search_limit(self.run_search("above", self.pulse_deck(reference, low, high, False)), low, high)
        low, high = 0.0, expected - 0.003
        with self.assertRaisesRegex(CharacteriserError, "no probe passed"):
            search_limit(self.run_search("below", self.pulse_deck(reference, low, high, False)), low, high)


def plateaus(pwl):
    """Rail levels that a PWL source text visits, in order."""
    levels = []
    for volts in pwl[1::2]:
        value = round(float(volts), 6)
        if value in (0.0, 3.3) and (not levels or levels[-1] != value):
            levels.append(value)
    return levels


class DeckTest(unittest.TestCase):
    def setUp(self):
        self.bench = Bench("thx_sdtdff_1", TYPICAL, "thx_sdtdff_1.spice", PORTS, "VDD", "VSS")
        self.held = {state: [] for state, _ in flipflop_states(FLOP)}

    def test_searches_take_the_looser_options(self):
        for text, _ in (setup_search(self.bench, FLOP, self.held, False, 0.3, 0.3, 0.5, -1, 3, 0.0005),
                        hold_search(self.bench, FLOP, self.held, False, 0.3, 0.3, 0.5, -3, 1, 0.0005)):
            lines = text.splitlines()
            self.assertIn(SEARCH_OPTIONS, lines[:lines.index(".control")])

    def test_setup_probe_raises_the_clock(self):
        text, _ = setup_search(self.bench, FLOP, self.held, False, 0.3, 0.3, 0.5, -1, 3, 0.0005)
        self.assertRegex(text, r"alter @vclk\[pwl\] = \[ 0 0 \$&edge0 0 \$&edge1 0\.033 .* \$&edge16 3\.3 \]")
        self.assertRegex(text, r"let edge8 = [0-9.e-]+ \+ value \+ 0\n")
        self.assertIn("meas tran tout when v(q)=1.65 fall=last", text)

    def test_walk_stores_then_changes_the_data(self):
        text, _, nodes = walk_deck(self.bench, FLOP, False, True, False)
        self.assertEqual(nodes, "state_010.nodes")
        clock = re.search(r"^vclk clk 0 pwl\((.*)\)$", text, re.M).group(1).split()
        data = re.search(r"^vd d 0 pwl\((.*)\)$", text, re.M).group(1).split()
        self.assertEqual(plateaus(clock), [0, 3.3, 0])
        self.assertEqual(plateaus(data), [0, 3.3])
        text, _, _ = walk_deck(self.bench, FLOP, True, True, True)
        clock = re.search(r"^vclk clk 0 pwl\((.*)\)$", text, re.M).group(1).split()
        self.assertEqual(plateaus(clock), [0, 3.3])
        self.assertRegex(text, r"(?m)^vd d 0 pwl\(0\.000000n 3\.3\)$")

    def test_data_energy_waits_for_the_chain(self):
        def stops(pin_kind, tail):
            text, _, _ = quiet_deck(self.bench, FLOP, self.held, pin_kind, True, False, True, tail)
            return [float(stop) for stop in re.findall(r"^tran \S+ (\S+)n ", text, re.M)]

        longer = [late - early for late, early in zip(stops("data", 5.0), stops("data", 0.0))]
        self.assertEqual(len(longer), len(SLEWS_NS))
        for difference in longer:
            self.assertLessEqual(abs(difference - 5.0), PRINT_STEP_NS)
        self.assertEqual(stops("enable", 5.0), stops("enable", 0.0))

    def test_setup_search_outlasts_a_slow_data_edge(self):
        text, _ = setup_search(self.bench, FLOP, self.held, True, 3.0, 0.02, 0.5, -0.3, 0.3, 0.0005)
        data = re.search(r"^vd d 0 pwl\((.*)\)$", text, re.M).group(1).split()
        ramp_end = float(data[-2].rstrip("n"))
        stop = float(re.search(r"^\s*tran \S+ (\S+)n ", text, re.M).group(1))
        self.assertGreaterEqual(stop, ramp_end + SEARCH_TAIL_NS - 1e-6)

    def test_every_state(self):
        states = flipflop_states(FLOP)
        self.assertEqual(len(states), 8)
        self.assertEqual(states[0], ((False, False, False), "!CLK&!D&!Q"))
        self.assertEqual(states[6], ((True, True, False), "CLK&D&!Q"))


class PickTest(unittest.TestCase):
    def test_brackets(self):
        brackets = constraint_brackets(0.3, 0.3, 0.5)
        self.assertAlmostEqual(brackets["setup"][0], -1.0)
        self.assertAlmostEqual(brackets["setup"][1], 3.5)
        self.assertAlmostEqual(brackets["hold"][0], -3.5)
        self.assertAlmostEqual(brackets["hold"][1], 1.0)

    def test_greater_pulse_in_both_orders(self):
        limits = {("high", True, 0.3): 0.31, ("high", False, 0.3): 0.29,
                  ("low", True, 0.3): 0.46, ("low", False, 0.3): 0.75}
        self.assertEqual(pulse_widths(limits, [0.3]), {"high": [0.31], "low": [0.75]})
        swapped = {(level, not rising, slew): value for (level, rising, slew), value in limits.items()}
        self.assertEqual(pulse_widths(swapped, [0.3]), {"high": [0.31], "low": [0.75]})

    def test_missing_pulse_fails(self):
        limits = {("high", True, 0.3): 0.31, ("high", False, 0.3): 0.29, ("low", True, 0.3): 0.46}
        with self.assertRaisesRegex(CharacteriserError, "no low pulse width for both data edges"):
            pulse_widths(limits, [0.3])


# ---------------------------------------------------------------------------
# States
# ---------------------------------------------------------------------------

class FakeWorkers:
    """Runs nothing: walks store their level and write an empty node file,
    and an operating point holds its state only from the starts in holding."""

    def __init__(self, folder, holding):
        self.folder_name = folder
        self.holding = holding
        self.names = []

    def folder(self):
        return self.folder_name

    def map(self, function, items):
        return [function(item) for item in items]

    def run(self, decks):
        return [self.one(*deck) for deck in decks]

    def one(self, name, text, keys):
        self.names.append(name)
        for nodes in re.findall(r"wrnodev (\S+)", text):
            open(os.path.join(self.folder_name, nodes), "w").close()
        match = re.search(r"state_(\d)(\d)(\d)$", name)
        if match:
            return {"final": 3.3 * int(match.group(3))}
        index, start = re.search(r"leakage_(\d+)_(\w+)$", name).groups()
        level = flipflop_states(FLOP)[int(index)][0][2]
        held = start in self.holding
        return {"p0": {"walk": 5.0, "clipped": 6.0, "rails": 7.0}[start], "q0": 3.3 * (level == held)}


class StateTest(unittest.TestCase):
    def characterise(self, holding):
        bench = Bench("thx_sdtdff_1", TYPICAL, os.path.join(CASES, "ideal.spice"), PORTS, "VDD", "VSS")
        with tempfile.TemporaryDirectory() as folder:
            workers = FakeWorkers(folder, holding)
            leakage, _ = characterise_states(bench, FLOP, workers, flipflop_states(FLOP), walk_deck, retry=True)
        return leakage, workers.names

    def test_first_start_that_holds(self):
        leakage, names = self.characterise({"walk", "clipped", "rails"})
        self.assertEqual(set(leakage.values()), {5.0})
        leakage, names = self.characterise({"rails"})
        self.assertEqual(set(leakage.values()), {7.0})
        self.assertIn("thx_sdtdff_1_tt_leakage_3_clipped", names)

    def test_lost_from_every_start(self):
        with self.assertRaisesRegex(CharacteriserError, "operating point lost state !CLK&!D&!Q"):
            self.characterise(set())


class Handed(Exception):
    pass


class HandingWorkers(FakeWorkers):
    """Walks and operating points as FakeWorkers, 2 fF from every charge
    deck, and a stop at the first batch of quiet energy decks."""

    def __init__(self, folder):
        super().__init__(folder, {"walk"})
        self.decks = {}

    def run(self, decks):
        self.decks.update({name: text for name, text, _ in decks})
        if any(name.endswith("_quiet") for name, _, _ in decks):
            raise Handed()
        return [{key: 0.002 for key in keys} for _, _, keys in decks]


def pwl_points(text, pin):
    points = re.search(rf"^v{pin} {pin} 0 pwl\((.*)\)$", text, re.M).group(1).split()
    return [(float(time.rstrip("n")), float(volts)) for time, volts in zip(points[::2], points[1::2])]


class HandedDeckTest(unittest.TestCase):
    def setUp(self):
        bench = Bench("thx_sdtdff_1", SLOW, os.path.join(CASES, "ideal.spice"), PORTS, "VDD", "VSS")
        with tempfile.TemporaryDirectory() as folder:
            workers = HandingWorkers(folder)
            with self.assertRaises(Handed):
                characterise_flipflop(bench, FLOP, 1.0, workers)
        self.decks = workers.decks

    def quiet_stops(self, pin_kind):
        return {name: [float(stop) for stop in re.findall(r"^tran \S+ (\S+)n ", text, re.M)]
                for name, text in self.decks.items() if name.endswith("_quiet") and f"_{pin_kind}_" in name}

    def test_data_windows_hold_the_chain(self):
        # Data windows run 5 ns past the clock's, since the D2 chain takes up
        # to 4 ns at ss.
        enable = self.quiet_stops("enable")
        data = self.quiet_stops("data")
        self.assertEqual((len(enable), len(data)), (4, 4))
        clock_stops = list(enable.values())[0]
        for name, stops in data.items():
            self.assertEqual(len(stops), len(SLEWS_NS))
            for late, early in zip(stops, clock_stops):
                self.assertLessEqual(abs(late - early - 5.0), PRINT_STEP_NS, name)

    def test_capacitance_edges_start_where_the_charge_is_counted(self):
        charged = {name: text for name, text in self.decks.items() if name.endswith("_cap")}
        self.assertEqual(len(charged), 6)
        for name, text in charged.items():
            pin = "d" if "_data_" in name else "clk"
            start = float(re.search(r"integ i\(v" + pin + r"\) from=(\S+)n", text).group(1))
            stop = float(re.search(r"^tran \S+ (\S+)n ", text, re.M).group(1))
            points = pwl_points(text, pin)
            steady = [time for time, volts in points if abs(volts - points[0][1]) < 1e-6]
            moving = [time for time, volts in points if abs(volts - points[0][1]) >= 1e-6]
            self.assertAlmostEqual(max(steady), start, places=6, msg=name)
            self.assertLess(max(moving), stop, name)


# ---------------------------------------------------------------------------
# Cell table entry
# ---------------------------------------------------------------------------

class EntryTest(unittest.TestCase):
    def read(self, flipflop, inputs=("CLK", "D"), outputs=("Q",)):
        return read_flipflop("cells.toml", "thx_sdtdff_1", {"flipflop": flipflop}, list(inputs), list(outputs))

    def test_good_entry(self):
        self.assertEqual(self.read({"clock": "CLK", "edge": "rising", "data": "D", "output": "Q"}), FLOP)
        self.assertEqual((FLOP.enable, FLOP.data_pins, FLOP.together), ("CLK", ["D"], ()))

    def test_garbled_entries(self):
        good = {"clock": "CLK", "edge": "rising", "data": "D", "output": "Q"}
        cases = [
            ("CLK", "must be a table"),
            ({key: value for key, value in good.items() if key != "edge"}, "lacks edge"),
            ({**good, "reset": "R"}, "has unknown reset"),
            ({**good, "data": ["D"]}, "as text"),
            ({**good, "edge": "falling"}, "only rising"),
            ({**good, "data": "CLK"}, "names a pin twice"),
            ({**good, "data": "D3"}, "LEF's inputs"),
            ({**good, "output": "QN"}, "LEF's outputs"),
        ]
        for flipflop, message in cases:
            with self.assertRaisesRegex(CharacteriserError, message, msg=str(flipflop)):
                self.read(flipflop)

    def test_kinds(self):
        self.assertEqual(entry_kind("cells.toml", "thx_sdtdff_1", {"flipflop": {}, "drive": 0.5}), "flipflop")
        with self.assertRaisesRegex(CharacteriserError, "exactly one"):
            entry_kind("cells.toml", "thx_sdtdff_1", {"flipflop": {}, "latch": {}})

    def run_main(self, cell_table, extracted):
        with tempfile.TemporaryDirectory() as folder:
            errors = io.StringIO()
            arguments = ["thx_sdtdff_1",
                         "--limits", os.path.join(ROOT, "signoff", "thoxgrid.limits.toml"),
                         "--cell-table", cell_table,
                         "--extracted", extracted,
                         "--lef", CASES,
                         "--lib-out", os.path.join(folder, "lib"),
                         "--verilog-out", os.path.join(folder, "verilog"),
                         "--work", os.path.join(folder, "work")]
            with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                status = main(arguments)
            written = [name for name in ("lib", "verilog", "work") if os.path.exists(os.path.join(folder, name))]
        return status, errors.getvalue(), written

    def test_garbled_cell_table_stops_the_run(self):
        status, errors, written = self.run_main(os.path.join(CASES, "garbled.toml"), CASES)
        self.assertEqual(status, 1)
        self.assertIn("flipflop of thx_sdtdff_1 names CLK, D3", errors)
        self.assertEqual(written, [])

    def test_missing_netlist_stops_the_run(self):
        status, errors, written = self.run_main(os.path.join(ROOT, "char", "cells.toml"), os.path.join(CASES, "absent"))
        self.assertEqual(status, 1)
        self.assertIn("cannot read the extracted netlist", errors)
        self.assertNotIn("lib", written)

    def test_processor_time_counts_ngspice(self):
        before = processor_seconds()
        subprocess.run(["python3", "-c", "sum(range(3000000))"], check=True)
        self.assertGreater(processor_seconds() - before, 0.0)


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

def flipflop_cell(scale):
    slews, loads = [0.02, 0.05, 0.1, 0.2], [0.0005, 0.0015, 0.004, 0.01]
    arc = ArcResult("Q", "CLK", None, "rising_edge")
    arc.slews, arc.loads = slews, loads
    for quantity, share in (("cell_rise", 1.0), ("cell_fall", 0.85), ("rise_transition", 0.3), ("fall_transition", 0.25),
                            ("rise_power", 0.2), ("fall_power", 0.25)):
        arc.tables[quantity] = [[0.6 * share * scale * (1 + 0.2 * (i + j)) for j in range(4)] for i in range(4)]
    size = len(CONSTRAINT_SLEWS_NS)
    setup = {quantity: [[scale * (1.5 + 0.05 * i + 0.1 * j + offset) for j in range(size)] for i in range(size)]
             for quantity, offset in (("rise_constraint", 0.0), ("fall_constraint", 0.3))}
    hold = {quantity: [[scale * (-1.4 - 0.03 * i - 0.1 * j - offset) for j in range(size)] for i in range(size)]
            for quantity, offset in (("rise_constraint", 0.0), ("fall_constraint", 0.15))}
    constraints = [Constraint("D", "CLK", "setup_rising", setup), Constraint("D", "CLK", "hold_rising", hold)]
    energies = [0.1 * (index + 1) for index in range(len(SLEWS_NS))]
    powers = [InputPower("CLK", None, energies, energies), InputPower("D", "!CLK", energies, energies)]
    leakage = {text: 5.0 + index for index, (_, text) in enumerate(flipflop_states(FLOP))}
    return {"name": "thx_sdtdff_1", "area": 203.2128, "inputs": ["CLK", "D"], "outputs": ["Q"], "flipflop": FLOP,
            "leakage": leakage, "capacitance": {pin: {"rise": 0.0175, "fall": 0.0176} for pin in ("CLK", "D")},
            "arcs": [arc], "constraints": constraints,
            "width": Width("CLK", [0.23 * scale, 0.31 * scale, 2.5 * scale], [0.65 * scale, 0.74 * scale, 3.0 * scale]),
            "input_power": powers}


def libraries():
    return [parse_liberty(library_text(TYPICAL, [flipflop_cell(1.0)], "test")),
            parse_liberty(library_text(SLOW, [flipflop_cell(1.6)], "test"))]


def timing_group(library, pin, kind):
    cell = library.one("cell", "thx_sdtdff_1")
    return next(group for group in cell.one("pin", pin).find("timing") if group.attributes["timing_type"] == kind)


class LibertyTest(unittest.TestCase):
    def test_flipflop_read_back(self):
        library = libraries()[0]
        cell = library.one("cell", "thx_sdtdff_1")
        flop = cell.one("ff")
        self.assertEqual(flop.names, ["IQ", "IQN"])
        self.assertEqual((flop.attributes["clocked_on"], flop.attributes["next_state"]), ("CLK", "D"))
        self.assertEqual(cell.find("latch"), [])
        self.assertEqual(cell.one("pin", "Q").attributes["function"], "IQ")
        self.assertEqual(cell.one("pin", "CLK").attributes["clock"], "true")
        self.assertNotIn("clock", cell.one("pin", "D").attributes)
        self.assertEqual(len(cell.find("leakage_power")), 8)

        setup = timing_group(library, "D", "setup_rising")
        self.assertEqual(setup.attributes["related_pin"], "CLK")
        data_slews, clock_slews, values = read_table(setup.one("fall_constraint"))
        self.assertEqual((data_slews, clock_slews), (CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS))
        self.assertAlmostEqual(values[2][1], 1.5 + 0.1 + 0.1 + 0.3)
        _, _, values = read_table(timing_group(library, "D", "hold_rising").one("rise_constraint"))
        self.assertAlmostEqual(values[0][2], -1.4 - 0.2)

        width = timing_group(library, "CLK", "min_pulse_width")
        self.assertEqual(width.one("rise_constraint").complex["values"][0][0], "0.23, 0.31, 2.5")
        self.assertEqual(width.one("fall_constraint").complex["values"][0][0], "0.65, 0.74, 3")

        timing = cell.one("pin", "Q").one("timing")
        self.assertEqual((timing.attributes["related_pin"], timing.attributes["timing_type"]), ("CLK", "rising_edge"))
        self.assertNotIn("timing_sense", timing.attributes)
        self.assertEqual(cell.one("pin", "D").one("internal_power").attributes["when"], "!CLK")
        self.assertNotIn("when", cell.one("pin", "CLK").one("internal_power").attributes)

    def test_notes_follow_the_cells(self):
        text = library_text(TYPICAL, [flipflop_cell(1.0)], "test")
        self.assertIn("Flip-flops are characterised", text)
        self.assertIn("lu_table_template (constraint_template)", text)
        self.assertNotIn("Latches are characterised", text)
        plain = library_text(TYPICAL, [{"name": "thx_tap", "area": 3.6288}], "test")
        self.assertNotIn("Flip-flops", plain)


def timing_checks(text):
    return [(match.group(1), [argument.strip() for argument in match.group(2).split(",")])
            for match in re.finditer(r"^\s*\$(setuphold|width)\((.*)\);$", text, re.M)]


class VerilogTest(unittest.TestCase):
    def model(self, libraries_=None):
        return flipflop_module_text("thx_sdtdff_1", ["CLK", "D", "Q"], FLOP, libraries_ or libraries(), "test")

    def test_timing_checks_from_the_middle_entries(self):
        text = self.model()
        self.assertIn("$setuphold(posedge CLK, posedge D, 1.650, -1.530, notifier, , , delayed_CLK, delayed_D);", text)
        self.assertIn("$setuphold(posedge CLK, negedge D, 1.950, -1.680, notifier, , , delayed_CLK, delayed_D);", text)
        self.assertIn("$width(posedge CLK, 0.310, 0, notifier);", text)
        self.assertIn("$width(negedge CLK, 0.740, 0, notifier);", text)
        self.assertEqual([kind for kind, _ in timing_checks(text)], ["setuphold", "setuphold", "width", "width"])
        for kind, arguments in timing_checks(text):
            self.assertEqual(arguments[4 if kind == "setuphold" else 3], "notifier")

    def test_clock_to_output_delay(self):
        # Third slew and third load: 0.6 * share * (1 + 0.2 * 4)
        text = self.model()
        self.assertIn("at 0.1 ns and 0.004 pF", text)
        self.assertIn("(posedge CLK => (Q +: D)) = (1.080, 0.918);", text)

    def test_function_reads_the_delayed_nets(self):
        text = self.model()
        self.assertIn("  wire   delayed_CLK, delayed_D;", text)
        function = text[text.index("  always"):text.index("  specify")]
        self.assertIn("always @(posedge delayed_CLK)", function)
        code = "\n".join(line for line in function.splitlines() if not line.lstrip().startswith("//"))
        self.assertIsNone(re.search(r"\b(CLK|D)\b", code))

    def test_stores_on_the_rising_edge(self):
        steps = [("CLK = 0; D = 1;", "x"), ("CLK = 1;", "1"), ("D = 0;", "1"), ("CLK = 0;", "1"), ("CLK = 1;", "0"),
                 ("D = 1;", "0"), ("CLK = 0;", "0"), ("CLK = 1'bx;", "x"), ("CLK = 1;", "1"), ("CLK = 0;", "1"),
                 ("CLK = 1'bx;", "1")]
        bench = ["`timescale 1ns / 1ps", "module bench;", "  reg CLK, D;", "  wire Q;",
                 "  thx_sdtdff_1 dut (.CLK(CLK), .D(D), .Q(Q));", "  initial begin"]
        bench += [f'    {change} #10 $display("STEP %b", Q);' for change, _ in steps]
        bench += ["    $finish;", "  end", "endmodule", ""]
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "thx_sdtdff_1.v"), "w") as file:
                file.write(self.model())
            with open(os.path.join(folder, "bench.v"), "w") as file:
                file.write("\n".join(bench))
            subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "bench.vvp", "bench.v", "thx_sdtdff_1.v"],
                           cwd=folder, check=True, capture_output=True)
            result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, check=True, capture_output=True, text=True)
        self.assertEqual(re.findall(r"^STEP (\S)$", result.stdout, re.M), [level for _, level in steps])

    def test_garbled_setup_table_fails(self):
        libraries_ = libraries()
        table = timing_group(libraries_[1], "D", "setup_rising").one("rise_constraint")
        table.complex["values"][0][2] = "1.7, 1.8.5, 1.9"
        with self.assertRaisesRegex(CharacteriserError, "rise_constraint is garbled"):
            self.model(libraries_)

    def test_missing_hold_table_fails(self):
        libraries_ = libraries()
        pin = libraries_[0].one("cell", "thx_sdtdff_1").one("pin", "D")
        pin.groups.remove(timing_group(libraries_[0], "D", "hold_rising"))
        with self.assertRaisesRegex(CharacteriserError, "no single hold_rising timing of D"):
            self.model(libraries_)

    def test_missing_low_width_fails(self):
        libraries_ = libraries()
        width = timing_group(libraries_[0], "CLK", "min_pulse_width")
        width.groups.remove(width.one("fall_constraint"))
        with self.assertRaisesRegex(CharacteriserError, "expected one fall_constraint"):
            self.model(libraries_)

    def test_garbled_low_width_fails(self):
        libraries_ = libraries()
        width = timing_group(libraries_[0], "CLK", "min_pulse_width")
        width.one("fall_constraint").complex["values"][0][0] = "0.65, low, 3"
        with self.assertRaisesRegex(CharacteriserError, "min_pulse_width of CLK is garbled"):
            self.model(libraries_)


if __name__ == "__main__":
    unittest.main()
