# ---------------------------------------------------------------------------
# test_measure.py
# Decks, run folders and two table points in ngspice
# ---------------------------------------------------------------------------
import os
import tempfile
import threading
import tomllib
import unittest
from unittest import mock

from thoxchar.corners import read_corners
from thoxchar.latch import LARGEST_STEP_NS, LATCH_OPTIONS, NUMERICS, PRINT_STEP_NS, characterise_states, read_latch
from thoxchar.lefread import read_macro
from thoxchar.libread import parse_liberty, read_table
from thoxchar.logic import parse_function, sensitizing_states, timing_sense, when_text
from thoxchar.errors import CharacteriserError, TimestepAbort
from thoxchar.measure import (RAMP_PER_SLEW, ArcResult, Bench, Workers, characterise_capacitance,
                              characterise_leakage, run_timing, simulate_points, timing_deck, transient_step)
from thoxchar.spice import read_ports, run_deck
from thoxchar.tables import SLEWS_NS

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
TYPICAL = [corner for corner in read_corners(os.path.join(ROOT, "signoff", "thoxgrid.limits.toml"))
           if corner.name == "tt"][0]
LIBRARY = os.path.join(ROOT, "lib", TYPICAL.library_name + ".lib")

# One table point of the committed library, and the share by which a fresh
# run may differ from it.  Delays, slews and energies of the two edges differ
# by an eighth or more at these points, so a swapped edge or a doubled value
# lies far outside.  The latch has drive 0.5, which halves its load axis.
SLEW_NS        = 0.1
LOAD_PF        = 0.008
LATCH_LOAD_PF  = 0.004
TOLERANCE      = 0.01


class StepTest(unittest.TestCase):
    def test_ten_steps_per_ramp_between_floor_and_cap(self):
        self.assertEqual(transient_step(0.1), 0.01)
        self.assertEqual(transient_step(0.021), 0.0021)
        self.assertEqual(transient_step(0.019), 0.002)
        self.assertEqual(transient_step(0.19), 0.019)
        self.assertEqual(transient_step(0.21), 0.02)
        self.assertEqual(transient_step(SLEWS_NS[0] * RAMP_PER_SLEW), 0.0033)


class WorkersTest(unittest.TestCase):
    def test_every_thread_gets_its_own_folder(self):
        workers = Workers("work", 2)
        folders = []
        for _ in range(2):
            thread = threading.Thread(target=lambda: folders.append(workers.folder()))
            thread.start()
            thread.join()
        self.assertEqual(sorted(folders), [os.path.join("work", "worker_1"), os.path.join("work", "worker_2")])

    def test_one_job_runs_one_ngspice_at_a_time(self):
        lock = threading.Lock()
        running, most = [0], [0]

        def counted(*arguments):
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            try:
                return run_deck(*arguments)
            finally:
                with lock:
                    running[0] -= 1

        deck = ("* divider\nvin a 0 1\nrtop a b 1k\nrbottom b 0 1k\n"
                ".control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n")
        with tempfile.TemporaryDirectory() as folder, mock.patch("thoxchar.measure.run_deck", counted):
            values = Workers(folder, 1).run([(f"divider_{index}", deck, ["half"]) for index in range(4)])
            self.assertEqual(os.listdir(folder), ["worker_1"])
        self.assertEqual(most[0], 1)
        self.assertEqual([found["half"] for found in values], [0.5] * 4)


class DeckTest(unittest.TestCase):
    def test_numerics_replace_the_fine_steps(self):
        bench = Bench("thx_inv_1", TYPICAL, "thx_inv_1.spice", ["A", "Y", "VDD", "VSS"], "VDD", "VSS")
        text, _ = timing_deck(bench, "A", True, {}, "Y", False, SLEW_NS, [LOAD_PF], numerics=NUMERICS)
        lines = text.splitlines()
        self.assertIn(LATCH_OPTIONS, lines[:lines.index(".control")])
        self.assertTrue(any(line.startswith(f"tran {PRINT_STEP_NS:g}n ") and line.endswith(f" 0 {LARGEST_STEP_NS:g}n")
                            for line in lines), text)


class FailingWorkers:
    """Stands in for the pool: the first run fails with the given error."""

    def __init__(self, error):
        self.error = error
        self.decks = []

    def one(self, name, text, keys):
        self.decks.append((name, text))
        if len(self.decks) == 1:
            raise self.error
        return {"d0": 1.0}


class LeakageWorkers:
    def __init__(self, power_pw):
        self.power_pw = power_pw

    def run(self, decks):
        return [{"p0": self.power_pw}]


class LeakageFloorTest(unittest.TestCase):
    def bench(self):
        return Bench("thx_tiehi", TYPICAL, "thx_tiehi.spice", ["HI", "VDD", "VSS"], "VDD", "VSS")

    def test_numerical_zero_is_written_as_zero(self):
        self.assertEqual(characterise_leakage(self.bench(), [], LeakageWorkers(-0.0009)), {"": 0.0})
        self.assertEqual(characterise_leakage(self.bench(), [], LeakageWorkers(0.0009)), {"": 0.0009})

    def test_negative_leakage_past_the_band_stops(self):
        with self.assertRaisesRegex(CharacteriserError, "negative leakage"):
            characterise_leakage(self.bench(), [], LeakageWorkers(-0.0011))


class FallbackTest(unittest.TestCase):
    def arguments(self):
        bench = Bench("thx_inv_1", TYPICAL, "thx_inv_1.spice", ["A", "Y", "VDD", "VSS"], "VDD", "VSS")
        return (bench, "A", True, {}, "Y", False, SLEW_NS, [LOAD_PF, 2 * LOAD_PF], (), None)

    @staticmethod
    def largest_steps(text):
        return [float(line.split()[-1].rstrip("n")) for line in text.splitlines() if line.startswith("tran ")]

    def test_timestep_abort_runs_again_with_finer_steps(self):
        workers = FailingWorkers(TimestepAbort("timestep too small"))
        self.assertEqual(run_timing(workers, "deck", self.arguments()), {"d0": 1.0})
        first, second = (self.largest_steps(text) for _, text in workers.decks)
        self.assertEqual([name for name, _ in workers.decks], ["deck", "deck_fine"])
        for coarse, fine in zip(first, second):
            self.assertAlmostEqual(fine, coarse / 4)

    def test_other_failures_stop(self):
        workers = FailingWorkers(CharacteriserError("ngspice failed"))
        with self.assertRaisesRegex(CharacteriserError, "ngspice failed"):
            run_timing(workers, "deck", self.arguments())
        self.assertEqual(len(workers.decks), 1)


# ---------------------------------------------------------------------------
# One table point against the committed library
# ---------------------------------------------------------------------------

def cell_bench(name):
    netlist = os.path.join(ROOT, "build", "extracted", name + ".spice")
    lef = os.path.join(ROOT, "build", "lef", name + ".lef")
    for path in (netlist, lef):
        if not os.path.isfile(path):
            raise AssertionError(f"{path} is missing: run make first")
    ports, _ = read_ports(netlist, name)
    macro = read_macro(lef, name)
    return Bench(name, TYPICAL, netlist, ports, macro.power, macro.ground), macro


def library_point(name, pin, slew, load):
    """Capacitances of PIN, and the table values of its arcs at one point."""
    with open(LIBRARY) as file:
        cell = parse_liberty(file.read()).one("cell", name)
    values = dict(cell.one("pin", pin).attributes)
    for output in cell.find("pin"):
        for group in output.find("timing") + output.find("internal_power"):
            if group.attributes.get("related_pin") == pin:
                for table in group.groups:
                    slews, loads, rows = read_table(table)
                    values[table.kind] = rows[slews.index(slew)][loads.index(load)]
    return values


class PointTest(unittest.TestCase):
    def expect(self, measured, committed, what):
        self.assertAlmostEqual(measured / float(committed), 1.0, delta=TOLERANCE,
                               msg=f"{what}: ngspice {measured:.6g}, library {committed}")


class InverterPointTest(PointTest):
    @classmethod
    def setUpClass(cls):
        bench, _ = cell_bench("thx_inv_1")
        functions = {"Y": parse_function("!A")}
        states = sensitizing_states(functions["Y"], ["A"], "A")
        arc = ArcResult("Y", "A", timing_sense(states))
        with tempfile.TemporaryDirectory() as folder:
            workers = Workers(folder, 1)
            leakage = characterise_leakage(bench, ["A"], workers)
            cls.capacitance = characterise_capacitance(bench, ["A"], functions, workers)["A"]
            cls.point = simulate_points(bench, ["A"], arc, states, [(SLEW_NS, LOAD_PF)], workers,
                                        leakage, numerics=NUMERICS)[(SLEW_NS, LOAD_PF)]
        cls.library = library_point("thx_inv_1", "A", SLEW_NS, LOAD_PF)

    def test_delay_and_transition(self):
        for quantity in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            self.expect(self.point[quantity], self.library[quantity], quantity)

    def test_energy(self):
        for quantity in ("rise_power", "fall_power"):
            self.expect(self.point[quantity], self.library[quantity], quantity)

    def test_capacitance(self):
        for edge in ("rise", "fall"):
            self.expect(self.capacitance[edge], self.library[f"{edge}_capacitance"], f"{edge}_capacitance")


class LatchPointTest(PointTest):
    """D1 and D2 switching together while G is open, with the latch's own
    numerics.  Q follows about 0.5 ns after the input, four times later than
    the inverter's output, and the settling window must still hold the edge."""

    @classmethod
    def setUpClass(cls):
        bench, macro = cell_bench("thx_sdtlat_1")
        with open(os.path.join(ROOT, "char", "cells.toml"), "rb") as file:
            entry = tomllib.load(file)["thx_sdtlat_1"]
        latch = read_latch("cells.toml", "thx_sdtlat_1", entry, macro.inputs, macro.outputs)

        def state_of(_, high):
            return when_text({**{pin: high for pin in latch.data_pins}, latch.enable: True, latch.output: high})

        arc = ArcResult(latch.output, latch.data, "positive_unate")
        with tempfile.TemporaryDirectory() as folder:
            workers = Workers(folder, 1)
            leakage, _ = characterise_states(bench, latch, workers)
            point = (SLEW_NS, LATCH_LOAD_PF)
            cls.point = simulate_points(bench, [latch.data], arc, [({latch.enable: True}, True)], [point], workers,
                                        leakage, together=latch.together, state_of=state_of, numerics=NUMERICS)[point]
        cls.share = len(latch.data_pins)
        cls.library = library_point("thx_sdtlat_1", latch.data, SLEW_NS, LATCH_LOAD_PF)

    def test_delay_and_transition(self):
        for quantity in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            self.expect(self.point[quantity], self.library[quantity], quantity)

    def test_energy_split_over_the_data_pins(self):
        for quantity in ("rise_power", "fall_power"):
            self.expect(self.point[quantity] / self.share, self.library[quantity], quantity)


if __name__ == "__main__":
    unittest.main()
