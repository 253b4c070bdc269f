# ---------------------------------------------------------------------------
# test_twins.py
# Separation rule, failures and trial runs of the twins bench
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import twins  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "twins")
GENERATOR_CASES = os.path.join(ROOT, "tests", "cases", "generator")
GENERATOR = os.path.join(ROOT, "build", "generator", "thxgen")
TRIALS = os.path.join(ROOT, "build", "twins", "tests")
SCRIPT = os.path.join(ROOT, "benches", "twins.py")

NAND2_CDL = os.path.join(GENERATOR_CASES, "trial_nand2.cdl")
NAND3_CDL = os.path.join(CASES, "trial_nand3.cdl")
LAYOUTS = {}


def case(name):
    return os.path.join(CASES, name)


def build_trial(name, cdl, recipe):
    os.makedirs(TRIALS, exist_ok=True)
    gds = os.path.join(TRIALS, name + ".gds")
    result = subprocess.run([GENERATOR, "--cdl", cdl, "--recipe", recipe, "--gds", gds,
                             "--lef", os.path.join(TRIALS, name + ".lef")],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"generator failed on {recipe}:\n{result.stdout}")
    return gds


def setUpModule():
    LAYOUTS["nand2"] = build_trial("trial_nand2", NAND2_CDL, os.path.join(GENERATOR_CASES, "trial_nand2.recipe"))
    LAYOUTS["nand3"] = build_trial("trial_nand3", NAND3_CDL, case("trial_nand3.recipe"))
    LAYOUTS["nand3_double"] = build_trial("trial_nand3_double", NAND3_CDL, case("trial_nand3_double.recipe"))


def run_bench(cell, gds, cdl, definition, folder, *extra, kit=None):
    return run_cells([(cell, gds, cdl)], definition, folder, *extra, kit=kit)


def run_cells(trials, definition, folder, *extra, kit=None):
    """Runs the bench on (cell, GDS, CDL) trials and returns (exit code, figures, whole output).

    Sign-off's own variables are kept out.
    """
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    if kit:
        environment["PDK_ROOT"] = kit
    command = [sys.executable, SCRIPT, *(cell for cell, _, _ in trials)]
    for cell, gds, cdl in trials:
        command += ["--gds", f"{cell}={gds}", "--cdl", f"{cell}={cdl}"]
    command += ["--definition", definition, "--run-dir", os.path.join(TRIALS, folder), *extra]
    result = subprocess.run(command, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stdout + result.stderr


def device(name, kind, gate, *boxes):
    return {"name": name, "kind": kind, "gate": gate, "channel": list(boxes)}


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

class GeometryTest(unittest.TestCase):
    box = (0, 0, 100, 100)

    def test_segment_just_inside_an_edge_crosses(self):
        self.assertTrue(twins.segment_crosses_box((-50, 1), (150, 1), self.box))
        self.assertTrue(twins.segment_crosses_box((99, -50), (99, 150), self.box))

    def test_segment_just_outside_an_edge_misses(self):
        self.assertFalse(twins.segment_crosses_box((-50, -1), (150, -1), self.box))
        self.assertFalse(twins.segment_crosses_box((101, -50), (101, 150), self.box))

    def test_segment_along_an_edge_misses(self):
        self.assertFalse(twins.segment_crosses_box((-50, 100), (150, 100), self.box))

    def test_diagonal_past_a_corner(self):
        self.assertTrue(twins.segment_crosses_box((-50, 49), (50, 149), self.box))
        self.assertFalse(twins.segment_crosses_box((-50, 50), (50, 150), self.box))
        self.assertFalse(twins.segment_crosses_box((-50, 51), (50, 151), self.box))

    def test_segment_that_stops_short_misses(self):
        self.assertFalse(twins.segment_crosses_box((-50, 50), (-1, 50), self.box))
        self.assertTrue(twins.segment_crosses_box((-50, 50), (1, 50), self.box))

    def test_box_distance(self):
        self.assertEqual(twins.box_distance((0, 0, 10, 10), (13, 14, 20, 20)), 5.0)
        self.assertEqual(twins.box_distance((13, 14, 20, 20), (0, 0, 10, 10)), 5.0)
        self.assertEqual(twins.box_distance((0, 0, 10, 10), (5, 5, 20, 20)), 0.0)

    def test_least_distance_in_both_orders(self):
        near, far = (0, 30, 10, 40), (0, 50, 10, 60)
        own = [(0, 0, 10, 10)]
        self.assertEqual(twins.least_distance(own, [near, far]), 20.0)
        self.assertEqual(twins.least_distance(own, [far, near]), 20.0)
        self.assertEqual(twins.least_distance([near, far], own), 20.0)
        self.assertEqual(twins.least_distance([far, near], own), 20.0)

    def test_centre_of_fingers_is_centre_of_their_box(self):
        self.assertEqual(twins.centre([(0, 0, 10, 40), (30, 0, 40, 40)]), (20.0, 20.0))


# ---------------------------------------------------------------------------
# Separation rule
# ---------------------------------------------------------------------------

class RuleTest(unittest.TestCase):
    pair = {"twins": ["MA_T1", "MA_T2"], "latch": "MA_"}

    def cell(self, separator="MA_S", kind="nmos", boxes=((200, 0, 300, 100),)):
        return [device("MA_T1", "nmos", "a", (0, 0, 100, 100)),
                device("MA_T2", "nmos", "b", (400, 0, 500, 100)),
                device(separator, kind, "s", *boxes)]

    def state(self, **nets):
        return [{"name": "held", "nets": {net.upper(): value for net, value in nets.items()}}]

    def test_device_on_between_twins_separates(self):
        distance, cases, unseparated = twins.judge_pair(self.pair, self.state(a=0, b=0, s=1), self.cell())
        self.assertEqual(cases, [("held", ["MA_S"])])
        self.assertFalse(unseparated)
        self.assertEqual(distance, 300.0)

    def test_separator_off_in_that_state_leaves_pair_unseparated(self):
        _, cases, unseparated = twins.judge_pair(self.pair, self.state(a=0, b=0, s=0), self.cell())
        self.assertEqual(cases, [("held", [])])
        self.assertTrue(unseparated)

    def test_pmos_separator_conducts_on_zero_only(self):
        _, _, unseparated = twins.judge_pair(self.pair, self.state(a=0, b=0, s=1), self.cell(kind="pmos"))
        self.assertTrue(unseparated)
        _, _, unseparated = twins.judge_pair(self.pair, self.state(a=0, b=0, s=0), self.cell(kind="pmos"))
        self.assertFalse(unseparated)

    def test_separator_of_other_latch_does_not_count(self):
        _, cases, unseparated = twins.judge_pair(self.pair, self.state(a=0, b=0, s=1), self.cell("MB_S"))
        self.assertEqual(cases, [("held", [])])
        self.assertTrue(unseparated)

    def test_empty_prefix_takes_every_device(self):
        pair = {"twins": self.pair["twins"], "latch": ""}
        _, _, unseparated = twins.judge_pair(pair, self.state(a=0, b=0, s=1), self.cell("MB_S"))
        self.assertFalse(unseparated)

    def test_separator_beside_the_segment_does_not_count(self):
        cell = self.cell(boxes=((200, 51, 300, 150),))
        _, _, unseparated = twins.judge_pair(self.pair, self.state(a=0, b=0, s=1), cell)
        self.assertTrue(unseparated)
        cell = self.cell(boxes=((200, 49, 300, 150),))
        _, _, unseparated = twins.judge_pair(self.pair, self.state(a=0, b=0, s=1), cell)
        self.assertFalse(unseparated)

    def test_any_finger_of_a_separator_counts(self):
        cell = self.cell(boxes=((200, 200, 300, 300), (200, 0, 300, 100)))
        _, _, unseparated = twins.judge_pair(self.pair, self.state(a=0, b=0, s=1), cell)
        self.assertFalse(unseparated)

    def test_pair_with_one_twin_on_is_not_judged(self):
        _, cases, unseparated = twins.judge_pair(self.pair, self.state(a=1, b=0, s=0), self.cell())
        self.assertEqual(cases, [])
        self.assertFalse(unseparated)

    def test_net_without_value_leaves_device_neither_on_nor_off(self):
        _, cases, _ = twins.judge_pair(self.pair, self.state(a=0, s=1), self.cell())
        self.assertEqual(cases, [])
        _, _, unseparated = twins.judge_pair(self.pair, self.state(a=0, b=0), self.cell())
        self.assertTrue(unseparated)


def result(cell, judged, spacings, netlist=None):
    return {"cell": cell, "judged": judged, "spacings": spacings, "netlist": netlist}


class PerLatchRuleTest(unittest.TestCase):
    """The flip-flop's own states and pairs, on made-up channels in a line."""

    def setUp(self):
        self.definition = twins.read_definition(twins.DEFINITION, "thx_sdtdff_1")
        devices, _ = schematic_devices(os.path.join(ROOT, "cells", "thx_sdtdff_1.cdl"))
        self.by_name = {d["name"]: d for d in devices}
        self.pair = next(p for p in self.definition["pairs"] if p["twins"] == ["MM_1_1", "MM_2_1"])

    def judge(self, between, states=None):
        cell = [dict(self.by_name["MM_1_1"], channel=[(0, 0, 100, 100)]),
                dict(self.by_name["MM_2_1"], channel=[(400, 0, 500, 100)]),
                dict(self.by_name[between], channel=[(200, 0, 300, 100)])]
        return twins.judge_pair(self.pair, states or self.definition["states"], cell)

    def test_master_pair_is_judged_in_master_states_only(self):
        _, cases, unseparated = self.judge("MM_5_1")
        self.assertEqual(cases, [("master_stored_0", ["MM_5_1"])])
        self.assertFalse(unseparated)

    def test_slave_separator_does_not_count(self):
        _, cases, unseparated = self.judge("MS_5_1")
        self.assertEqual(cases, [("master_stored_0", [])])
        self.assertTrue(unseparated)

    def test_slave_separator_does_not_count_where_it_is_on(self):
        both = {"name": "both_stored_0", "nets": {"M_A": 0, "M_B": 0, "M_QN1": 1, "M_QN2": 1, "S_A": 0}}
        self.assertTrue(twins.is_on(self.by_name["MS_5_1"], both))
        _, cases, unseparated = self.judge("MS_5_1", [both])
        self.assertEqual(cases, [("both_stored_0", [])])
        self.assertTrue(unseparated)

    def test_device_whose_gate_the_state_does_not_set_is_not_on(self):
        for name in ("MM_KP_1", "MM_TP_1"):
            _, cases, unseparated = self.judge(name)
            self.assertEqual(cases, [("master_stored_0", [])], name)
            self.assertTrue(unseparated, name)

    def test_twins_whose_gates_the_state_does_not_set_are_not_off(self):
        slave_states = [state for state in self.definition["states"] if state["name"].startswith("slave")]
        _, cases, unseparated = self.judge("MM_5_1", slave_states)
        self.assertEqual(cases, [])
        self.assertFalse(unseparated)


class ReportTest(unittest.TestCase):
    def figures(self, *results):
        lines = twins.report(list(results))
        return dict(line.split(" = ") for line in lines if " = " in line), lines

    def test_least_distances_in_both_orders(self):
        near = (["M1", "M2"], 0.9, [("s", ["M5"])], False)
        far = (["M3", "M4"], 2.5, [("s", [])], True)
        apart = [(("A", "B"), 3.1), (("QN1", "QN2"), 1.7)]
        for judged, spacings in (([near, far], apart), ([far, near], apart[::-1])):
            figures, lines = self.figures(result("cell", judged, spacings))
            self.assertEqual(figures["min_distance_um"], "0.900")
            self.assertEqual(figures["keepapart_min_um"], "1.700")
            self.assertEqual(figures["unseparated"], "1")
            self.assertEqual(figures["cell_pair_M3_M4_um"], "2.500")
            self.assertEqual(figures["cell_keepapart_QN1_QN2_um"], "1.700")
            self.assertIn("twins: cell M1 M2 off in s, separated by M5", lines)
            self.assertIn("twins: cell M3 M4 off in s, not separated", lines)

    def test_least_over_two_cells_in_both_orders(self):
        latch = result("latch", [(["M1", "M2"], 2.07, [("s", ["M5"])], False)],
                       [(("A", "B"), 4.9), (("QN1", "QN2"), 3.52)])
        flop = result("flop", [(["MM_1", "MM_2"], 2.91, [("m", [])], True),
                               (["MS_1", "MS_2"], 2.08, [("s", [])], True)],
                      [(("S_D1", "S_D2"), 1.72), (("M_A", "M_B"), 8.68)])
        for order in ((latch, flop), (flop, latch)):
            figures, lines = self.figures(*order)
            self.assertEqual(figures["min_distance_um"], "2.070")
            self.assertEqual(figures["keepapart_min_um"], "1.720")
            self.assertEqual(figures["unseparated"], "2")
            self.assertEqual(figures["latch_pair_M1_M2_um"], "2.070")
            self.assertEqual(figures["flop_pair_MS_1_MS_2_um"], "2.080")
            self.assertEqual(figures["flop_keepapart_S_D1_S_D2_um"], "1.720")
            self.assertIn("twins: least twin distance 2.070 um in latch M1/M2", lines)
            self.assertIn("twins: least keep-apart distance 1.720 um in flop S_D1/S_D2", lines)

    def test_least_names_every_tied_pair(self):
        first = result("latch", [(["M7", "M8"], 2.07, [], False)], [(("A", "B"), 3.0)])
        second = result("flop", [(["MM_7", "MM_8"], 2.07, [], False)], [(("M_A", "M_B"), 3.0)])
        _, lines = self.figures(first, second)
        self.assertIn("twins: least twin distance 2.070 um in latch M7/M8, flop MM_7/MM_8", lines)
        self.assertIn("twins: least keep-apart distance 3.000 um in latch A/B, flop M_A/M_B", lines)

    def test_text_lines_carry_no_figure(self):
        _, lines = self.figures(result("cell", [(["M1", "M2"], 1.0, [("s", ["M5"])], False)], [(("A", "B"), 2.0)],
                                       "cells.spice"))
        self.assertIn("twins: cell held to cells.spice (channel width per model)", lines)
        for line in lines:
            self.assertTrue(line.startswith("twins: ") != (" = " in line), line)


# ---------------------------------------------------------------------------
# Definition file
# ---------------------------------------------------------------------------

def schematic_devices(path):
    devices, nets = [], set()
    with open(path) as file:
        for line in file:
            words = line.split()
            if words and words[0][0].upper() == "M":
                kind = "nmos" if "nmos" in words[5] else "pmos"
                devices.append(device(words[0], kind, words[2], (0, 0, 1, 1)))
                nets.update(words[1:5])
    return devices, nets


class DefinitionTest(unittest.TestCase):
    def setUp(self):
        self.definition = twins.read_definition(twins.DEFINITION, "thx_sdtlat_1")
        self.devices, self.nets = schematic_devices(os.path.join(ROOT, "cells", "thx_sdtlat_1.cdl"))
        self.by_name = {d["name"]: d for d in self.devices}

    def test_latch_definition_fits_its_schematic(self):
        twins.check_definition(self.definition, self.devices, self.nets)
        self.assertEqual(len(self.definition["pairs"]), 8)
        self.assertEqual(sorted(map(sorted, self.definition["keepapart"])), [["A", "B"], ["QN1", "QN2"]])

    def test_off_pairs_and_separators_follow_the_plan(self):
        plan = {"stored_0": {("M1", "M2"): ("M5", "M6"), ("M7", "M8"): ("M3", "M4")},
                "stored_1": {("M5", "M6"): ("M1", "M2"), ("M3", "M4"): ("M7", "M8")}}
        for state in self.definition["states"]:
            off = set()
            for pair in self.definition["pairs"]:
                first, second = (self.by_name[name] for name in pair["twins"])
                if twins.is_off(first, state) and twins.is_off(second, state):
                    off.add(tuple(pair["twins"]))
            expected = {(f"{first}_{copy}", f"{second}_{copy}") for first, second in plan[state["name"]]
                        for copy in (1, 2)}
            self.assertEqual(off, expected, state["name"])
            for (first, second), separators in plan[state["name"]].items():
                for copy in (1, 2):
                    for separator in separators:
                        self.assertTrue(twins.is_on(self.by_name[f"{separator}_{copy}"], state))

    def expect_error(self, definition, text):
        with self.assertRaises(twins.TwinsError) as raised:
            twins.check_definition(definition, self.devices, self.nets)
        self.assertIn(text, str(raised.exception))

    def test_unknown_twin_fails(self):
        self.definition["pairs"][0]["twins"] = ["M1_1", "M9_1"]
        self.expect_error(self.definition, "M9_1 is not a device")

    def test_unknown_state_net_fails(self):
        self.definition["states"][0]["nets"]["QN3"] = 1
        self.expect_error(self.definition, "QN3")

    def test_unknown_keepapart_net_fails(self):
        self.definition["keepapart"][0] = ["A", "C"]
        self.expect_error(self.definition, "keep-apart net C")

    def test_twin_outside_its_latch_fails(self):
        self.definition["pairs"][0]["latch"] = "MS_"
        self.expect_error(self.definition, "outside its latch")

    def test_pair_never_off_together_fails(self):
        self.definition["pairs"][0]["twins"] = ["M1_1", "M3_1"]
        self.expect_error(self.definition, "OFF together in no stored state")

    def test_state_value_other_than_0_or_1_fails(self):
        for cell, value in (("value_two", "2"), ("value_true", "True")):
            with self.assertRaises(twins.TwinsError) as raised:
                twins.read_definition(case("state_values.toml"), cell)
            self.assertIn(f"gives B the value {value}, not 0 or 1", str(raised.exception))

    def test_missing_or_garbled_definition_fails(self):
        for path, cell in ((case("absent.toml"), "trial_nand2"), (case("garbled.cdl"), "trial_nand2"),
                           (case("nand2.toml"), "trial_nand3")):
            with self.assertRaises(twins.TwinsError):
                twins.read_definition(path, cell)


class FlipFlopDefinitionTest(unittest.TestCase):
    plan = {"stored_0": {("1", "2"): ("5", "6"), ("7", "8"): ("3", "4")},
            "stored_1": {("5", "6"): ("1", "2"), ("3", "4"): ("7", "8")}}
    latches = {"master": ("MM_", "M_"), "slave": ("MS_", "S_")}

    def setUp(self):
        self.definition = twins.read_definition(twins.DEFINITION, "thx_sdtdff_1")
        self.devices, self.nets = schematic_devices(os.path.join(ROOT, "cells", "thx_sdtdff_1.cdl"))
        self.by_name = {d["name"]: d for d in self.devices}

    def test_definition_fits_its_schematic(self):
        twins.check_definition(self.definition, self.devices, self.nets)
        pairs = {(pair["latch"], *pair["twins"]) for pair in self.definition["pairs"]}
        expected = {(prefix, f"{prefix}{first}_{copy}", f"{prefix}{second}_{copy}")
                    for prefix in ("MM_", "MS_") for first, second in (("1", "2"), ("3", "4"), ("5", "6"), ("7", "8"))
                    for copy in (1, 2)}
        self.assertEqual(pairs, expected)
        keepapart = sorted(map(tuple, self.definition["keepapart"]))
        self.assertEqual(keepapart, sorted((f"{net}_{first}", f"{net}_{second}") for net in ("M", "S")
                                           for first, second in (("A", "B"), ("QN1", "QN2"), ("GN1", "GN2"),
                                                                 ("D1", "D2"))))

    def test_off_pairs_and_separators_follow_the_plan_in_each_latch(self):
        for state in self.definition["states"]:
            latch, stored = state["name"].split("_", 1)
            prefix, nets = self.latches[latch]
            self.assertTrue(all(net.startswith(nets) for net in state["nets"]), state["name"])
            off = set()
            for pair in self.definition["pairs"]:
                first, second = (self.by_name[name] for name in pair["twins"])
                if twins.is_off(first, state) and twins.is_off(second, state):
                    off.add(tuple(pair["twins"]))
            expected = {(f"{prefix}{first}_{copy}", f"{prefix}{second}_{copy}")
                        for first, second in self.plan[stored] for copy in (1, 2)}
            self.assertEqual(off, expected, state["name"])
            for separators in self.plan[stored].values():
                for separator in separators:
                    for copy in (1, 2):
                        self.assertTrue(twins.is_on(self.by_name[f"{prefix}{separator}_{copy}"], state))

    def test_other_latch_and_clocked_devices_are_neither_on_nor_off(self):
        for state in self.definition["states"]:
            own = self.latches[state["name"].split("_")[0]][0]
            for device in self.devices:
                if not device["name"].startswith(("MM_", "MS_")):
                    continue
                if device["name"].startswith(own) and device["gate"].upper() in state["nets"]:
                    continue
                self.assertFalse(twins.is_on(device, state), (state["name"], device["name"]))
                self.assertFalse(twins.is_off(device, state), (state["name"], device["name"]))

    def test_pair_named_in_the_other_latch_fails(self):
        self.definition["pairs"][0]["latch"] = "MS_"
        with self.assertRaises(twins.TwinsError) as raised:
            twins.check_definition(self.definition, self.devices, self.nets)
        self.assertIn("outside its latch 'MS_'", str(raised.exception))

    def test_garbled_pairs_fail(self):
        for cell, text in (("one_twin", "pair 1 of one_twin needs two twins"),
                           ("no_latch", "pair 1 of no_latch needs two twins and a latch prefix"),
                           ("same_twin", "names MM_1_1 twice")):
            with self.assertRaises(twins.TwinsError) as raised:
                twins.read_definition(case("garbled_pairs.toml"), cell)
            self.assertIn(text, str(raised.exception))

    def test_missing_cell_table_fails(self):
        with self.assertRaises(twins.TwinsError) as raised:
            twins.read_definition(case("nand2.toml"), "thx_sdtdff_1")
        self.assertIn("has no section [thx_sdtdff_1]", str(raised.exception))


# ---------------------------------------------------------------------------
# LVS log and netlists
# ---------------------------------------------------------------------------

class LogTest(unittest.TestCase):
    def test_match_message_passes(self):
        twins.check_log(case("log_match.txt"))

    def test_mismatch_fails(self):
        with self.assertRaises(twins.TwinsError):
            twins.check_log(case("log_mismatch.txt"))

    def test_passing_summary_without_match_message_fails(self):
        with self.assertRaises(twins.TwinsError):
            twins.check_log(case("log_summary_only.txt"))

    def test_missing_log_fails(self):
        with self.assertRaises(twins.TwinsError):
            twins.check_log(case("absent.log"))


class SchematicTest(unittest.TestCase):
    def test_widths_per_model(self):
        widths = twins.netlist_widths(case("trial_nand2_extracted.spice"), "trial_nand2")
        self.assertEqual({model: round(width, 3) for model, width in widths.items()},
                         {"sg13_hv_pmos": 1.86, "sg13_hv_nmos": 1.54})

    def test_spice_numbers(self):
        self.assertAlmostEqual(twins.spice_number("0.93u"), 0.93e-6)
        self.assertAlmostEqual(twins.spice_number("2meg"), 2e6)
        self.assertAlmostEqual(twins.spice_number("1e-6"), 1e-6)
        with self.assertRaises(twins.TwinsError):
            twins.spice_number("wide")

    def test_every_suffix(self):
        scaled = {"1t": 1e12, "1g": 1e9,  "1meg": 1e6,   "1k": 1e3,   "1":  1.0, "1m":   1e-3,
                  "1u": 1e-6, "1n": 1e-9, "1p":   1e-12, "1f": 1e-15, "1G": 1e9, "1MEG": 1e6}
        for text, value in scaled.items():
            with self.subTest(text=text):
                self.assertEqual(twins.spice_number(text), value)

    def test_continuation_lines_join_their_device(self):
        _, body = twins.read_subcircuit(case("continued.cdl"), "trial_nand2")
        self.assertEqual(body[1], "MN1 n1 B VSS VSS sg13_hv_nmos w=0.77u l=0.45u")
        self.assertEqual(body[3], "MP1 Y B VDD VDD sg13_hv_pmos w=0.93u l=0.45u")
        widths = twins.netlist_widths(case("continued.cdl"), "trial_nand2")
        self.assertEqual({model: round(width, 3) for model, width in widths.items()},
                         {"sg13_hv_pmos": 1.86, "sg13_hv_nmos": 1.54})

    def test_subcircuit_without_ends_fails(self):
        with self.assertRaises(twins.TwinsError) as raised:
            twins.read_subcircuit(case("unended.cdl"), "trial_nand2")
        self.assertIn("no .ENDS", str(raised.exception))

    def test_garbled_schematic_has_no_subcircuit(self):
        with self.assertRaises(twins.TwinsError) as raised:
            twins.read_subcircuit(case("garbled.cdl"), "trial_nand2")
        self.assertIn("no subcircuit", str(raised.exception))


class HeldNetlistTest(unittest.TestCase):
    cells = ["trial_nand2", "trial_nand3"]

    def test_no_netlist_holds_no_cell(self):
        self.assertEqual(twins.held_netlists(self.cells, [], case("extracted")),
                         {"trial_nand2": None, "trial_nand3": None})

    def test_cell_outside_the_given_netlist_is_held_to_its_extracted_netlist(self):
        given = case("trial_nand2_extracted.spice")
        for cells in (self.cells, self.cells[::-1]):
            self.assertEqual(twins.held_netlists(cells, [given], case("extracted")),
                             {"trial_nand2": given, "trial_nand3": os.path.join(case("extracted"), "trial_nand3.spice")})

    def test_netlist_of_neither_cell_fails(self):
        with self.assertRaises(twins.TwinsError) as raised:
            twins.held_netlists(["trial_nand3"], [case("trial_nand2_extracted.spice")], case("extracted"))
        self.assertIn("holds none of the cells trial_nand3", str(raised.exception))

    def test_missing_netlists_fail(self):
        for given, extracted in (([case("absent.spice")], case("extracted")),
                                 ([case("trial_nand2_extracted.spice")], case("absent"))):
            with self.assertRaises(twins.TwinsError) as raised:
                twins.held_netlists(self.cells, given, extracted)
            self.assertIn("no netlist", str(raised.exception))


class RunFolderTest(unittest.TestCase):
    def test_only_files_of_an_earlier_run_are_removed(self):
        with tempfile.TemporaryDirectory() as folder:
            earlier = ["trial_nand2_twins.gds", "trial_nand2_twins.log", "run_lvs.out", "lvs_run_1.log"]
            kept = ["notes.txt", "trial_nand3_twins.gds"]
            for name in earlier + kept:
                with open(os.path.join(folder, name), "w") as file:
                    file.write(name + "\n")
            twins.clear_run_folder(folder, "trial_nand2_twins")
            self.assertEqual(sorted(os.listdir(folder)), sorted(kept))


# ---------------------------------------------------------------------------
# Runs that must fail
# ---------------------------------------------------------------------------

class FailureTest(unittest.TestCase):
    def expect_failure(self, text, gds=None, cdl=NAND2_CDL, *extra):
        code, figures, output = run_bench("trial_nand2", gds or LAYOUTS["nand2"], cdl, case("nand2.toml"),
                                          "failure", *extra)
        self.assertNotEqual(code, 0, output)
        self.assertEqual(figures, {}, output)
        self.assertIn(text, output)

    def test_missing_layout_fails(self):
        self.expect_failure("no layout", case("absent.gds"))

    def test_garbled_layout_fails(self):
        self.expect_failure("cannot read the layout", case("garbled.gds"))

    def test_missing_schematic_fails(self):
        self.expect_failure("cannot read the schematic", None, case("absent.cdl"))

    def test_garbled_schematic_fails(self):
        self.expect_failure("no subcircuit trial_nand2", None, case("garbled.cdl"))

    def test_lvs_mismatch_fails(self):
        self.expect_failure("LVS mismatch", None, case("trial_nand2_swapped.cdl"))

    def test_netlist_of_another_layout_fails(self):
        self.expect_failure("widths per model differ", None, NAND2_CDL, "--netlist", case("trial_nand2_other.spice"))

    def test_deck_that_passes_only_in_its_summary_fails(self):
        folder = os.path.join(TRIALS, "stale", "trial_nand2")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "trial_nand2_twins.log"), "w") as file:
            file.write(twins.MATCH + "\n")
        code, figures, output = run_bench("trial_nand2", LAYOUTS["nand2"], NAND2_CDL, case("nand2.toml"), "stale",
                                          kit=case("kit"))
        self.assertNotEqual(code, 0, output)
        self.assertEqual(figures, {}, output)
        self.assertIn("cannot read the LVS log", output)

    def test_missing_netlist_fails(self):
        self.expect_failure("no netlist", None, NAND2_CDL, "--netlist", case("absent.spice"))

    def expect_two_cell_failure(self, text, definition, folder, *extra, trials=None):
        shutil.rmtree(os.path.join(TRIALS, folder), ignore_errors=True)
        trials = trials or [("trial_nand2", LAYOUTS["nand2"], NAND2_CDL), ("trial_nand3", LAYOUTS["nand3"], NAND3_CDL)]
        code, figures, output = run_cells(trials, definition, folder, *extra)
        self.assertNotEqual(code, 0, output)
        self.assertEqual(figures, {}, output)
        self.assertIn(text, output)
        return output

    def test_missing_cell_table_fails_before_any_lvs(self):
        self.expect_two_cell_failure("has no section [trial_nand3]", case("nand2.toml"), "no_table")
        self.assertFalse(os.path.exists(os.path.join(TRIALS, "no_table")))

    def test_garbled_pair_of_the_second_cell_fails(self):
        self.expect_two_cell_failure("pair 1 of trial_nand3 needs two twins", case("two_cells_garbled_pair.toml"),
                                     "garbled_pair")

    def test_cell_named_twice_fails(self):
        self.expect_two_cell_failure("twice", case("two_cells.toml"), "twice",
                                     trials=[("trial_nand2", LAYOUTS["nand2"], NAND2_CDL)] * 2)

    def test_layout_of_an_unmeasured_cell_fails(self):
        self.expect_two_cell_failure("--gds trial_nand4=", case("two_cells.toml"), "unmeasured",
                                     "--gds", "trial_nand4=" + LAYOUTS["nand3"])

    def test_lvs_mismatch_of_the_second_cell_fails_the_run(self):
        trials = [("trial_nand3", LAYOUTS["nand3"], NAND3_CDL),
                  ("trial_nand2", LAYOUTS["nand2"], case("trial_nand2_swapped.cdl"))]
        self.expect_two_cell_failure("LVS mismatch", case("two_cells.toml"), "second_mismatch", trials=trials)

    def test_missing_extracted_netlist_of_the_second_cell_fails(self):
        self.expect_two_cell_failure("no netlist " + os.path.join(case("absent"), "trial_nand3.spice"),
                                     case("two_cells.toml"), "no_extracted", "--netlist",
                                     case("trial_nand2_extracted.spice"), "--extracted", case("absent"))


# ---------------------------------------------------------------------------
# Trial cells
# ---------------------------------------------------------------------------

def drawn_gates(path, upper):
    """Poly over Activ in the PMOS (upper) or NMOS half of a single-height layout."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    active = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    half = db.Box(top.bbox().left, 1890, top.bbox().right, 3780) if upper else db.Box(top.bbox().left, 0,
                                                                                       top.bbox().right, 1890)
    gates = (poly & active & db.Region(half)).merged()
    return sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left), layout.dbu


class TrialRunTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.nand2 = run_bench("trial_nand2", LAYOUTS["nand2"], NAND2_CDL, case("nand2.toml"), "nand2",
                              "--netlist", case("trial_nand2_extracted.spice"))

    def test_nand2_runs_with_its_extracted_netlist(self):
        code, figures, output = self.nand2
        self.assertEqual(code, 0, output)
        self.assertEqual(figures["unseparated"], 2, output)
        self.assertIn("twins: trial_nand2 MP0 MP1 off in inputs_high, not separated", output)
        self.assertIn("twins: trial_nand2 MN0 MN1 off in inputs_low, not separated", output)
        self.assertEqual(figures["min_distance_um"],
                         min(figures["trial_nand2_pair_MP0_MP1_um"], figures["trial_nand2_pair_MN0_MN1_um"]))
        self.assertEqual(figures["keepapart_min_um"], figures["trial_nand2_keepapart_Y_n1_um"])

    def test_pmos_twin_distance_matches_drawn_gates(self):
        code, figures, output = self.nand2
        self.assertEqual(code, 0, output)
        gates, dbu = drawn_gates(LAYOUTS["nand2"], upper=True)
        self.assertEqual(len(gates), 2)
        first, second = gates
        dx = max(0, second.left - first.right, first.left - second.right)
        dy = max(0, second.bottom - first.top, first.bottom - second.top)
        drawn = math.hypot(dx, dy) * dbu
        self.assertAlmostEqual(figures["trial_nand2_pair_MP0_MP1_um"], drawn, places=3)

    def test_keepapart_distance_is_the_gate_between_the_nets(self):
        # Y and n1 are the diffusions on either side of MN0's gate.
        code, figures, output = self.nand2
        self.assertEqual(code, 0, output)
        gates, dbu = drawn_gates(LAYOUTS["nand2"], upper=False)
        self.assertEqual(len(gates), 2)
        self.assertAlmostEqual(figures["trial_nand2_keepapart_Y_n1_um"], gates[0].width() * dbu, places=3)
        self.assertAlmostEqual(figures["trial_nand2_keepapart_Y_n1_um"], 0.45, places=3)

    def test_series_neighbour_separates_within_its_latch(self):
        code, figures, output = run_bench("trial_nand3", LAYOUTS["nand3"], NAND3_CDL, case("nand3_one_latch.toml"),
                                          "nand3_one_latch")
        self.assertEqual(code, 0, output)
        self.assertEqual(figures["unseparated"], 0, output)
        self.assertIn("twins: trial_nand3 MLA_N0 MLA_N2 off in middle_on, separated by MLB_N1", output)

    def test_series_neighbour_of_other_latch_does_not_separate(self):
        code, figures, output = run_bench("trial_nand3", LAYOUTS["nand3"], NAND3_CDL,
                                          case("nand3_two_latches.toml"), "nand3_two_latches")
        self.assertEqual(code, 0, output)
        self.assertEqual(figures["unseparated"], 1, output)
        self.assertIn("twins: trial_nand3 MLA_N0 MLA_N2 off in middle_on, not separated", output)

    def test_double_height_cell_gets_a_tap_in_each_row(self):
        code, figures, output = run_bench("trial_nand3", LAYOUTS["nand3_double"], NAND3_CDL,
                                          case("nand3_one_latch.toml"), "nand3_double")
        self.assertEqual(code, 0, output)
        self.assertEqual(figures["unseparated"], 0, output)
        layout = db.Layout()
        layout.read(os.path.join(TRIALS, "nand3_double", "trial_nand3", "trial_nand3_twins.gds"))
        boundary = layout.top_cell().begin_shapes_rec(layout.layer(189, 4))
        boxes = sorted((shape.shape().bbox().transformed(shape.trans()).bottom for shape in boundary.each()))
        self.assertEqual(boxes, [0, 0, 3780])


class TwoCellRunTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        trials = [("trial_nand2", LAYOUTS["nand2"], NAND2_CDL), ("trial_nand3", LAYOUTS["nand3"], NAND3_CDL)]
        extra = ("--netlist", case("trial_nand2_extracted.spice"), "--extracted", case("extracted"))
        cls.runs = [run_cells(trials, case("two_cells.toml"), "two_cells", *extra),
                    run_cells(trials[::-1], case("two_cells.toml"), "two_cells_reversed", *extra)]

    def test_both_orders_give_the_same_figures(self):
        (first_code, first, first_output), (second_code, second, second_output) = self.runs
        self.assertEqual(first_code, 0, first_output)
        self.assertEqual(second_code, 0, second_output)
        self.assertEqual(first, second)

    def test_least_and_sum_over_both_cells(self):
        for code, figures, output in self.runs:
            self.assertEqual(code, 0, output)
            pairs = [value for name, value in figures.items() if "_pair_" in name]
            spacings = [value for name, value in figures.items() if "_keepapart_" in name]
            self.assertEqual(len(pairs), 3, output)
            self.assertEqual(len(spacings), 2, output)
            self.assertEqual(figures["min_distance_um"], min(pairs))
            self.assertEqual(figures["keepapart_min_um"], min(spacings))
            self.assertNotEqual(figures["trial_nand2_keepapart_Y_n1_um"], figures["trial_nand3_keepapart_Y_n2_um"])
            self.assertEqual(figures["unseparated"], 2, output)
            self.assertIn("twins: trial_nand3 MLA_N0 MLA_N2 off in middle_on, separated by MLB_N1", output)

    def test_least_line_names_the_cell(self):
        for code, figures, output in self.runs:
            self.assertEqual(code, 0, output)
            least = min(("trial_nand2", "Y/n1", figures["trial_nand2_keepapart_Y_n1_um"]),
                        ("trial_nand3", "Y/n2", figures["trial_nand3_keepapart_Y_n2_um"]), key=lambda entry: entry[2])
            self.assertIn(f"twins: least keep-apart distance {least[2]:.3f} um in {least[0]} {least[1]}\n", output)

    def test_each_cell_is_held_to_its_own_netlist_in_its_own_folder(self):
        for (code, _, output), folder in zip(self.runs, ("two_cells", "two_cells_reversed")):
            self.assertEqual(code, 0, output)
            self.assertIn(f"twins: trial_nand2 held to {case('trial_nand2_extracted.spice')}", output)
            self.assertIn(f"twins: trial_nand3 held to {os.path.join(case('extracted'), 'trial_nand3.spice')}", output)
            for cell in ("trial_nand2", "trial_nand3"):
                self.assertTrue(os.path.isfile(os.path.join(TRIALS, folder, cell, cell + "_twins.lvsdb")))


if __name__ == "__main__":
    unittest.main()
