# ---------------------------------------------------------------------------
# test_latch.py
# Latch searches, cell table entry, Liberty and Verilog
# ---------------------------------------------------------------------------
import contextlib
import io
import math
import os
import re
import subprocess
import tempfile
import unittest

from thoxchar import edge
from thoxchar.corners import Corner
from thoxchar.errors import CharacteriserError
from thoxchar.latch import (wave_points, CONSTRAINT_SLEWS_NS, HOLD_GLITCH, SEARCH_STEPS, SETTLED, Constraint, InputPower, Latch, Width,
                            characterise_states, greatest, hold_search, pulse_search, read_latch, reference_deck,
                            reference_delay, search_limit, setup_search, stored, wave)
from thoxchar.libread import parse_liberty, read_table
from thoxchar.liberty import library_text
from thoxchar.main import entry_kind, main
from thoxchar.measure import ArcResult, Bench
from thoxchar.spice import run_deck
from thoxchar.tables import SLEWS_NS
from thoxchar.verilog import latch_module_text

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "char", "latch")
TYPICAL = Corner("tt", "tt", 3.3, 25)
SLOW = Corner("ss", "ss", 3.0, 125)
LATCH = Latch("G", "D1", ("D2",), "Q")
PORTS = ["D1", "D2", "G", "Q", "VDD", "VSS"]

# The ideal latch of tests/cases/char/latch: node a charges through 1 kOhm
# into 100 fF while G is above 1.65 V, and Q follows a at 1.65 V.
TAU_NS = 0.1
GAIN = 40.0


def charged(time_ns, slew_ns, vdd=3.3):
    """Node a after a driver edge of D centred at time 0: each bend of the
    piecewise-linear edge starts a ramp whose RC response is exact."""
    points = edge.edge_points(0.0, slew_ns, 0.0, vdd)
    level, slope = 0.0, 0.0
    for (start, low), (end, high) in zip(points, points[1:]):
        change = (high - low) / (end - start) - slope
        slope += change
        elapsed = time_ns - start
        if elapsed > 0:
            level += change * (elapsed - TAU_NS * (1 - math.exp(-elapsed / TAU_NS)))
    elapsed = time_ns - points[-1][0]
    if elapsed > 0:
        level -= slope * (elapsed - TAU_NS * (1 - math.exp(-elapsed / TAU_NS)))
    return level


def reaching(level, slew_ns):
    """Time from the data edge's 50% point until node a reaches level."""
    low, high = -edge.lead(slew_ns), 2.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if charged(middle, slew_ns) < level else (low, middle)
    return high


# Node a at which Q is stored (within SETTLED of the rail) or moves by HOLD_GLITCH
STORED_AT = 1.65 + math.atanh(1 - 2 * SETTLED) / GAIN
GLITCH_AT = 1.65 + math.atanh(2 * HOLD_GLITCH - 1) / GAIN


class IdealSearchTest(unittest.TestCase):
    def setUp(self):
        self.bench = Bench("thx_sdtlat_1", TYPICAL, os.path.join(CASES, "ideal.spice"), PORTS, "VDD", "VSS")
        self.held = {(False, True, False): [".ic v(xdut.a)=0"]}
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def run_search(self, name, deck):
        return run_deck(self.folder.name, name, *deck)

    def reference(self, kind):
        deck = reference_deck(self.bench, LATCH, self.held, kind, True, 0.02, 0.001)
        values = run_deck(self.folder.name, f"reference_{kind}", *deck)
        return reference_delay(values, kind)

    def test_reference_delay(self):
        self.assertAlmostEqual(self.reference("data"), reaching(1.65, 0.02), delta=0.001)

    def test_setup(self):
        low, high = -0.3, 0.3
        deck = setup_search(self.bench, LATCH, True, 0.02, 0.02, self.reference("data"), low, high, 0.001)
        values = self.run_search("setup", deck)
        limit = search_limit(values, low, high)
        expected = reaching(STORED_AT, 0.02)
        self.assertGreaterEqual(limit, expected - 0.001)
        self.assertLessEqual(limit, expected + (high - low) / 2 ** SEARCH_STEPS + 0.001)

    def test_hold(self):
        low, high = -0.3, 0.3
        values = self.run_search("hold", hold_search(self.bench, LATCH, True, 0.02, 0.02, low, high, 0.001))
        limit = search_limit(values, low, high)
        expected = -reaching(GLITCH_AT, 0.02)
        self.assertGreaterEqual(limit, expected - 0.001)
        self.assertLessEqual(limit, expected + (high - low) / 2 ** SEARCH_STEPS + 0.001)

    def test_pulse(self):
        low, high = 0.0, 0.3
        values = self.run_search("pulse", pulse_search(self.bench, LATCH, self.held, True, 0.02, self.reference("enable"),
                                                       low, high, 0.001))
        limit = search_limit(values, low, high)
        expected = TAU_NS * math.log(3.3 / (3.3 - STORED_AT))
        self.assertGreaterEqual(limit, expected - 0.001)
        self.assertLessEqual(limit, expected + (high - low) / 2 ** SEARCH_STEPS + 0.001)

    def test_setup_bracket_just_past_the_limit(self):
        reference = self.reference("data")
        expected = reaching(STORED_AT, 0.02)
        low, high = expected + 0.003, 0.3
        values = self.run_search("above", setup_search(self.bench, LATCH, True, 0.02, 0.02, reference, low, high, 0.001))
        with self.assertRaisesRegex(CharacteriserError, "every probe passed"):
            search_limit(values, low, high)
        low, high = -0.3, expected - 0.003
        values = self.run_search("below", setup_search(self.bench, LATCH, True, 0.02, 0.02, reference, low, high, 0.001))
        with self.assertRaisesRegex(CharacteriserError, "no probe passed"):
            search_limit(values, low, high)

    def test_hold_bracket_just_past_the_limit(self):
        expected = -reaching(GLITCH_AT, 0.02)
        low, high = expected + 0.003, 0.3
        values = self.run_search("above", hold_search(self.bench, LATCH, True, 0.02, 0.02, low, high, 0.001))
        with self.assertRaisesRegex(CharacteriserError, "every probe passed"):
            search_limit(values, low, high)
        low, high = -0.3, expected - 0.003
        values = self.run_search("below", hold_search(self.bench, LATCH, True, 0.02, 0.02, low, high, 0.001))
        with self.assertRaisesRegex(CharacteriserError, "no probe passed"):
            search_limit(values, low, high)


class PickTest(unittest.TestCase):
    def test_greatest_in_both_orders(self):
        self.assertEqual(greatest([0.209, 0.211]), 0.211)
        self.assertEqual(greatest([0.211, 0.209]), 0.211)
        with self.assertRaises(CharacteriserError):
            greatest([])

    def test_stored_just_inside_and_past(self):
        self.assertTrue(stored(3.3 * (1 - SETTLED) + 0.001, 3.3, True))
        self.assertFalse(stored(3.3 * (1 - SETTLED) - 0.001, 3.3, True))
        self.assertTrue(stored(3.3 * SETTLED - 0.001, 3.3, False))
        self.assertFalse(stored(3.3 * SETTLED + 0.001, 3.3, False))

    def test_search_needs_both_sides(self):
        self.assertEqual(search_limit({"limit": 0.1, "passed": 3, "failed": 4}, -1, 1), 0.1)
        with self.assertRaisesRegex(CharacteriserError, "no probe passed"):
            search_limit({"limit": 1.0, "passed": 0, "failed": 7}, -1, 1)
        with self.assertRaisesRegex(CharacteriserError, "every probe passed"):
            search_limit({"limit": -0.98, "passed": 7, "failed": 0}, -1, 1)

    def test_reference_without_crossing(self):
        with self.assertRaisesRegex(CharacteriserError, "never switched"):
            reference_delay({"tin": 1e-9, "tout": -1}, "data reference")


class WaveTest(unittest.TestCase):
    def test_pulse_shorter_than_its_edges(self):
        # Edges of 0.6 ns slew centred 0.5 ns apart: the falling edge starts
        # before the rising one has reached the rail, so the peak stays lower.
        text = wave(3.3, False, [(2.0, 0.6), (2.5, 0.6)])
        points = [(float(time), float(volts)) for time, volts in re.findall(r"([\d.]+)n ([\d.e-]+)", text)]
        peak = max(volts for _, volts in points)
        top = 3.3 * (edge.share_at(2.5 - edge.lead(0.6), 2.0, 0.6))
        self.assertLess(peak, 3.3 * 0.95)
        self.assertGreaterEqual(peak, top - 1e-6)
        self.assertEqual(points[0], (0.0, 0.0))
        self.assertEqual(points[-1][1], 0.0)
        self.assertAlmostEqual(points[1][0], 2.0 - edge.lead(0.6), places=5)

    def test_single_edge_crosses_half_at_its_middle(self):
        points = wave_points(3.3, False, [(2.0, 0.3)])
        middle = [time for time, volts in points if abs(volts - 1.65) < 1e-9]
        self.assertEqual(middle, [2.0])
        low = [time for time, volts in points if abs(volts - 0.2 * 3.3) < 1e-9]
        high = [time for time, volts in points if abs(volts - 0.8 * 3.3) < 1e-9]
        self.assertAlmostEqual(high[0] - low[0], 0.3, places=5)

    def test_edge_before_time_zero(self):
        with self.assertRaisesRegex(CharacteriserError, "before time zero"):
            wave(3.3, True, [(0.1, 0.6)])


class FakeWorkers:
    """Runs nothing: every walk ends at final, and writes an empty node file."""

    def __init__(self, folder, final):
        self.folder_name = folder
        self.final = final

    def folder(self):
        return self.folder_name

    def map(self, function, items):
        return [function(item) for item in items]

    def one(self, name, text, keys):
        for nodes in re.findall(r"wrnodev (\S+)", text):
            open(os.path.join(self.folder_name, nodes), "w").close()
        return {"final": self.final}


class StateTest(unittest.TestCase):
    def test_lost_state(self):
        bench = Bench("thx_sdtlat_1", TYPICAL, os.path.join(CASES, "ideal.spice"), PORTS, "VDD", "VSS")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(CharacteriserError, "did not store"):
                characterise_states(bench, LATCH, FakeWorkers(folder, 1.65))


class EntryTest(unittest.TestCase):
    def read(self, latch, inputs=("D1", "D2", "G"), outputs=("Q",)):
        return read_latch("cells.toml", "thx_sdtlat_1", {"latch": latch}, list(inputs), list(outputs))

    def test_good_entry(self):
        self.assertEqual(self.read({"enable": "G", "data": "D1", "together": ["D2"], "output": "Q"}), LATCH)

    def test_garbled_entries(self):
        cases = [
            ("G", "must be a table"),
            ({"enable": "G", "data": "D1", "output": "Q"}, "lacks together"),
            ({"enable": "G", "data": "D1", "together": ["D2"], "output": "Q", "clear": "R"}, "has unknown clear"),
            ({"enable": "G", "data": "D1", "together": "D2", "output": "Q"}, "together as a list"),
            ({"enable": "G", "data": "D1", "together": ["D1"], "output": "Q"}, "names a pin twice"),
            ({"enable": "G", "data": "D1", "together": ["D3"], "output": "Q"}, "LEF's inputs"),
            ({"enable": "G", "data": "D1", "together": ["D2"], "output": "QN"}, "LEF's outputs"),
        ]
        for latch, message in cases:
            with self.assertRaisesRegex(CharacteriserError, message, msg=str(latch)):
                self.read(latch)

    def test_kinds(self):
        self.assertEqual(entry_kind("cells.toml", "thx_inv_1", {"functions": {"Y": "!A"}, "drive": 1}), "functions")
        cases = [
            ({"functions": {"Y": "!A"}, "latch": {}}, "exactly one"),
            ({"drive": 1}, "exactly one"),
            ({"latch": {}, "clock": "G"}, "unknown keys clock"),
            ({"latch": {}, "drive": 0}, "positive number"),
            ({"latch": {}, "drive": "1"}, "positive number"),
        ]
        for entry, message in cases:
            with self.assertRaisesRegex(CharacteriserError, message, msg=str(entry)):
                entry_kind("cells.toml", "thx_sdtlat_1", entry)

    def test_garbled_cell_table_stops_the_run(self):
        with tempfile.TemporaryDirectory() as folder:
            errors = io.StringIO()
            arguments = ["thx_sdtlat_1",
                         "--limits", os.path.join(ROOT, "signoff", "thoxgrid.limits.toml"),
                         "--cell-table", os.path.join(CASES, "garbled.toml"),
                         "--extracted", CASES,
                         "--lef", os.path.join(ROOT, "lef"),
                         "--lib-out", os.path.join(folder, "lib"),
                         "--verilog-out", os.path.join(folder, "verilog"),
                         "--work", os.path.join(folder, "work")]
            with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                status = main(arguments)
            self.assertEqual(status, 1)
            self.assertIn("latch of thx_sdtlat_1 names G, D1, D3", errors.getvalue())
            self.assertFalse(os.path.exists(os.path.join(folder, "lib")))
            self.assertFalse(os.path.exists(os.path.join(folder, "work")))


# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

def latch_cell(scale):
    slews, loads = [0.02, 0.05, 0.1, 0.2], [0.0005, 0.0015, 0.004, 0.01]
    arcs = []
    for pin, sense, kind, base in (("D1", "positive_unate", "combinational", 0.3), ("D2", "positive_unate", "combinational", 0.3),
                                   ("G", None, "rising_edge", 0.25)):
        arc = ArcResult("Q", pin, sense, kind)
        arc.slews, arc.loads = slews, loads
        for quantity, share in (("cell_rise", 1.0), ("cell_fall", 1.1), ("rise_transition", 0.2), ("fall_transition", 0.15),
                                ("rise_power", 0.1), ("fall_power", 0.3)):
            arc.tables[quantity] = [[base * share * scale * (1 + 0.2 * (i + j)) for j in range(4)] for i in range(4)]
        arcs.append(arc)
    size = len(CONSTRAINT_SLEWS_NS)
    setup = {quantity: [[scale * (0.1 + 0.05 * i + 0.2 * j + offset) for j in range(size)] for i in range(size)]
             for quantity, offset in (("rise_constraint", 0.0), ("fall_constraint", 0.07))}
    hold = {quantity: [[scale * (-0.05 - 0.03 * i + 0.1 * j - offset) for j in range(size)] for i in range(size)]
            for quantity, offset in (("rise_constraint", 0.0), ("fall_constraint", 0.05))}
    constraints = [Constraint(pin, "G", kind, tables) for pin in ("D1", "D2")
                   for kind, tables in (("setup_falling", setup), ("hold_falling", hold))]
    energies = [0.01 * (index + 1) for index in range(len(SLEWS_NS))]
    powers = [InputPower("G", None, energies, energies)] + [InputPower(pin, "!G", energies, energies) for pin in ("D1", "D2")]
    return {"name": "thx_sdtlat_1", "area": 38.1024, "inputs": ["D1", "D2", "G"], "outputs": ["Q"], "latch": LATCH,
            "leakage": {"!D1&!D2&!G&!Q": 2.7, "D1&D2&G&Q": 2.1},
            "capacitance": {pin: {"rise": 0.009, "fall": 0.0089} for pin in ("D1", "D2", "G")},
            "arcs": arcs, "constraints": constraints, "width": Width("G", [0.2 * scale, 0.29 * scale, 2.5 * scale]),
            "input_power": powers}


def libraries():
    return [parse_liberty(library_text(TYPICAL, [latch_cell(1.0)], "test")),
            parse_liberty(library_text(SLOW, [latch_cell(1.9)], "test"))]


class LibertyTest(unittest.TestCase):
    def test_latch_read_back(self):
        library = libraries()[0]
        self.assertEqual([group.names[0] for group in library.find("lu_table_template")],
                         ["delay_4x4", "driver_waveform_template", "constraint_template", "width_template"])
        cell = library.one("cell", "thx_sdtlat_1")
        latch = cell.one("latch")
        self.assertEqual(latch.names, ["IQ", "IQN"])
        self.assertEqual((latch.attributes["enable"], latch.attributes["data_in"]), ("G", "D1"))
        self.assertEqual(cell.one("pin", "Q").attributes["function"], "IQ")
        self.assertEqual(cell.one("pin", "G").attributes["clock"], "true")

        kinds = {group.attributes["timing_type"]: group for group in cell.one("pin", "D2").find("timing")}
        self.assertEqual(set(kinds), {"setup_falling", "hold_falling"})
        data_slews, enable_slews, values = read_table(kinds["setup_falling"].one("fall_constraint"))
        self.assertEqual((data_slews, enable_slews), (CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS))
        self.assertAlmostEqual(values[1][2], 0.1 + 0.05 + 0.4 + 0.07)
        self.assertEqual(kinds["hold_falling"].attributes["related_pin"], "G")

        width = cell.one("pin", "G").one("timing")
        self.assertEqual(width.attributes["timing_type"], "min_pulse_width")
        self.assertEqual(width.one("rise_constraint").complex["values"][0][0], "0.2, 0.29, 2.5")

        timing = {group.attributes["related_pin"]: group for group in cell.one("pin", "Q").find("timing")}
        self.assertEqual(timing["G"].attributes["timing_type"], "rising_edge")
        self.assertNotIn("timing_sense", timing["G"].attributes)
        self.assertEqual(timing["D1"].attributes["timing_sense"], "positive_unate")
        self.assertEqual(cell.one("pin", "D1").one("internal_power").attributes["when"], "!G")

    def test_latch_header_only_with_a_latch(self):
        text = library_text(TYPICAL, [latch_cell(1.0)], "test")
        self.assertIn("lu_table_template (constraint_template)", text)
        self.assertIn(f"at most {100 * HOLD_GLITCH:g}% of VDD", text)
        plain = library_text(TYPICAL, [{"name": "thx_tap", "area": 3.6288}], "test")
        self.assertNotIn("constraint_template", plain)
        self.assertNotIn("Latches", plain)


class VerilogTest(unittest.TestCase):
    def test_specify_from_liberty(self):
        text = latch_module_text("thx_sdtlat_1", ["D1", "D2", "G", "Q"], LATCH, libraries(), "test")
        # At the third load the typical delay (0.3 * 1.8) lies under the slow
        # corner's table (0.3 * 1.9 and up), so the fourth load is taken.
        self.assertIn("at 0.1 ns and 0.01 pF", text)
        self.assertIn("(D1 => Q) = (0.600, 0.660);", text)
        self.assertIn("(posedge G => (Q +: D1)) = (", text)
        self.assertIn("$setuphold(negedge G, posedge D1, 0.350, 0.020, notifier, , , delayed_G, delayed_D1);", text)
        self.assertIn("$setuphold(negedge G, negedge D2, 0.420, -0.030, notifier, , , delayed_G, delayed_D2);", text)
        self.assertIn("$width(posedge G, 0.290, 0, notifier);", text)

    def test_holds_while_data_differ(self):
        model = latch_module_text("thx_sdtlat_1", ["D1", "D2", "G", "Q"], LATCH, libraries(), "test")
        steps = [("G = 1; D1 = 1; D2 = 1;", "1"), ("D1 = 0;", "1"), ("D2 = 0;", "0"), ("D2 = 1;", "0"),
                 ("D1 = 1;", "1"), ("G = 0; D1 = 0; D2 = 0;", "1"), ("D1 = 1;", "1"), ("D1 = 0; G = 1;", "0")]
        bench = ["`timescale 1ns / 1ps", "module bench;", "  reg D1, D2, G;", "  wire Q;",
                 "  thx_sdtlat_1 dut (.D1(D1), .D2(D2), .G(G), .Q(Q));", "  initial begin"]
        bench += [f'    {change} #10 $display("STEP %b", Q);' for change, _ in steps]
        bench += ["    $finish;", "  end", "endmodule", ""]
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "thx_sdtlat_1.v"), "w") as file:
                file.write(model)
            with open(os.path.join(folder, "bench.v"), "w") as file:
                file.write("\n".join(bench))
            subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "bench.vvp", "bench.v", "thx_sdtlat_1.v"],
                           cwd=folder, check=True, capture_output=True)
            result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, check=True, capture_output=True, text=True)
        self.assertEqual(re.findall(r"^STEP (\S)$", result.stdout, re.M), [level for _, level in steps])


if __name__ == "__main__":
    unittest.main()
