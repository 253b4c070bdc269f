# ---------------------------------------------------------------------------
# test_platform_checks.py
# Tap columns, tap fit and rail parity on small databases
# ---------------------------------------------------------------------------
import glob
import itertools
import os
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "platform")
TECH = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                    "lef", "sg13g2_tech.lef")
SITES = os.path.join(ROOT, "lef", "thoxgrid_sites.lef")
TAP = os.path.join(ROOT, "lef", "thx_tap.lef")


def run(check, lefs, definition="", pitch="63", tap="thx_tap"):
    with tempfile.TemporaryDirectory() as folder:
        environment = dict(os.environ, THX_CHECK=check, THX_LEFS=":".join(lefs), THX_DEF=definition,
                           TAP_PITCH_SITES=pitch, TAP_CELL_NAME=tap, THX_REPORT=os.path.join(folder, "report"))
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                                 os.path.join(os.path.dirname(__file__), "run_check.tcl")],
                                env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    passed = result.returncode == 0 and "check passed" in result.stdout
    return passed, result.stdout


def case(name):
    return os.path.join(CASES, name)


class RailParityTest(unittest.TestCase):
    lefs = [TECH, SITES, case("double_cell.lef")]

    def test_right_rows_pass(self):
        passed, log = run("parity", self.lefs, case("right_rows.def"))
        self.assertTrue(passed, log)
        self.assertIn("1 double-height instances on rails of their own nets", log)

    def test_mirrored_cell_passes(self):
        passed, log = run("parity", self.lefs, case("mirrored_cell.def"))
        self.assertTrue(passed, log)

    def test_rotated_cell_passes(self):
        passed, log = run("parity", self.lefs, case("rotated_cell.def"))
        self.assertTrue(passed, log)
        self.assertIn("1 double-height instances on rails of their own nets", log)

    def test_taps_are_not_counted(self):
        passed, log = run("parity", self.lefs + [TAP], case("tap_beside_cell.def"))
        self.assertTrue(passed, log)
        self.assertIn("1 double-height instances on rails of their own nets", log)

    def test_metal2_supply_shape_is_left_out(self):
        passed, log = run("parity", [TECH, SITES, case("metal2_supply.lef")], case("right_rows.def"))
        self.assertTrue(passed, log)
        self.assertIn("1 double-height instances on rails of their own nets", log)

    def test_flipped_rows_fail(self):
        passed, log = run("parity", self.lefs, case("flipped_rows.def"))
        self.assertFalse(passed, log)
        self.assertIn("on the wrong rail", log)
        self.assertIn("pin VSS", log)

    def test_cell_off_its_row_pair_fails(self):
        passed, log = run("parity", self.lefs, case("off_row.def"))
        self.assertFalse(passed, log)

    def test_missing_database_fails(self):
        passed, log = run("parity", self.lefs, case("absent.def"))
        self.assertFalse(passed, log)


class AntennaTest(unittest.TestCase):
    lefs = [TECH, SITES, case("antenna_cell.lef")]

    def test_wire_just_under_the_ratio_passes(self):
        passed, log = run("antennas", self.lefs, case("antenna_under.def"))
        self.assertTrue(passed, log)
        self.assertIn("antennas: no violation", log)

    def test_wire_just_over_the_ratio_fails(self):
        passed, log = run("antennas", self.lefs, case("antenna_over.def"))
        self.assertFalse(passed, log)
        self.assertIn("1 nets over the kit's ratios and no diode cell to repair them: wire0", log)

    def test_input_without_gate_area_fails(self):
        passed, log = run("antennas", [TECH, SITES, case("antenna_cell_bare.lef")], case("antenna_under.def"))
        self.assertFalse(passed, log)
        self.assertIn("no antenna area on thx_testgate/A", log)

    def test_input_with_diffusion_only_passes(self):
        passed, log = run("antennas", [TECH, SITES, case("antenna_cell_diffusion.lef")], case("antenna_under.def"))
        self.assertTrue(passed, log)
        self.assertIn("0 inputs with gate areas", log)

    def test_lone_terminal_without_wire_passes(self):
        passed, log = run("antennas", self.lefs, case("antenna_lone_terminal.def"))
        self.assertTrue(passed, log)
        self.assertIn("no violation on 1 routed nets, 2 inputs with gate areas", log)

    def test_unrouted_net_fails(self):
        passed, log = run("antennas", self.lefs, case("antenna_unrouted.def"))
        self.assertFalse(passed, log)
        self.assertIn("1 nets without a detailed route", log)

    def test_missing_database_fails(self):
        passed, log = run("antennas", self.lefs, case("absent.def"))
        self.assertFalse(passed, log)


class TapFitTest(unittest.TestCase):
    def test_cell_that_fits(self):
        passed, log = run("fit", [TECH, SITES, TAP, case("fit_61_sites.lef")])
        self.assertTrue(passed, log)
        self.assertIn("at 61 sites, fits the 61 free sites", log)

    def test_cell_one_site_too_wide(self):
        passed, log = run("fit", [TECH, SITES, TAP, case("wide_62_sites.lef")])
        self.assertFalse(passed, log)
        self.assertIn("62 sites wide", log)

    def test_pitch_one_site_longer_fits_the_wider_cell(self):
        passed, log = run("fit", [TECH, SITES, TAP, case("wide_62_sites.lef")], pitch="64")
        self.assertTrue(passed, log)
        self.assertIn("at 62 sites, fits the 62 free sites", log)

    def test_pitch_one_site_shorter_fails(self):
        passed, log = run("fit", [TECH, SITES, TAP, case("fit_61_sites.lef")], pitch="62")
        self.assertFalse(passed, log)
        self.assertIn("every 62 sites leave 60", log)

    def test_wider_tap_leaves_less(self):
        passed, log = run("fit", [TECH, SITES, case("tap_3_sites.lef"), case("fit_61_sites.lef")], tap="thx_testtap")
        self.assertFalse(passed, log)
        self.assertIn("every 63 sites leave 60", log)

    def test_widest_is_taken_in_both_orders(self):
        for order in (["fit_61_sites.lef", "double_cell.lef"], ["double_cell.lef", "fit_61_sites.lef"]):
            passed, log = run("fit", [TECH, SITES, TAP] + [case(name) for name in order])
            self.assertTrue(passed, log)
            self.assertIn("thx_testwide, the widest", log)

    def test_wide_single_height_cell_is_left_out(self):
        for order in (["wide_single.lef", "fit_61_sites.lef"], ["fit_61_sites.lef", "wide_single.lef"]):
            passed, log = run("fit", [TECH, SITES, TAP] + [case(name) for name in order])
            self.assertTrue(passed, log)
            self.assertIn("thx_testwide, the widest double-height cell at 61 sites", log)

    def test_no_double_height_cell(self):
        passed, log = run("fit", [TECH, SITES, TAP, case("wide_single.lef")])
        self.assertTrue(passed, log)
        self.assertIn("nothing to fit", log)

    def test_missing_tap_fails(self):
        passed, log = run("fit", [TECH, SITES, case("fit_61_sites.lef")])
        self.assertFalse(passed, log)
        self.assertIn("no master thx_tap", log)

    def test_garbled_pitch_fails(self):
        for pitch in ("6x3", "63.5", "0", "-63", ""):
            passed, log = run("fit", [TECH, SITES, TAP, case("fit_61_sites.lef")], pitch=pitch)
            self.assertFalse(passed, log)
            self.assertIn("is not a whole number of sites", log)

    def test_garbled_lef_fails(self):
        passed, log = run("fit", [TECH, SITES, TAP, case("garbled.lef")])
        self.assertFalse(passed, log)

    def test_missing_lef_fails(self):
        passed, log = run("fit", [TECH, SITES, TAP, case("absent.lef")])
        self.assertFalse(passed, log)


class TapColumnsTest(unittest.TestCase):
    def test_columns_align_and_cap_both_ends(self):
        passed, log = run("columns", [TECH, SITES, TAP], case("empty_rows.def"))
        self.assertTrue(passed, log)
        places = [line.split() for line in log.splitlines() if line.startswith("placed ")]
        by_row = {}
        for _, name, x, y, orient in places:
            by_row.setdefault(int(y), []).append(int(x))
        self.assertEqual(sorted(by_row), [0, 3780, 7560])
        for xs in by_row.values():
            self.assertEqual(sorted(xs), [0, 30240, 60480, 71040])

    def test_garbled_pitch_fails(self):
        for pitch in ("6x3", "0", "-63"):
            passed, log = run("columns", [TECH, SITES, TAP], case("empty_rows.def"), pitch=pitch)
            self.assertFalse(passed, log)
            self.assertIn("is not a whole number of sites", log)


if __name__ == "__main__":
    unittest.main()


class PinAccessTest(unittest.TestCase):
    def test_blocked_clock_pin_fails(self):
        passed, log = run("access", [TECH, SITES, case("blocked_clock_pin.lef")])
        self.assertFalse(passed, log)
        self.assertIn("No access point for thx_dff_1_R0/CLK", log)

    def test_open_pins_pass(self):
        passed, log = run("access", [TECH, SITES, os.path.join(ROOT, "lef", "thx_inv_1.lef")])
        self.assertTrue(passed, log)
        self.assertIn("pin access: 8 signal pins of 1 cells", log)

    def test_no_cell_fails(self):
        passed, log = run("access", [TECH, SITES])
        self.assertFalse(passed, log)
        self.assertIn("no cell with a signal pin", log)

    def test_tap_alone_fails(self):
        passed, log = run("access", [TECH, SITES, TAP])
        self.assertFalse(passed, log)
        self.assertIn("no cell with a signal pin", log)

    def layout(self):
        """Die, track layers, placements and rows of the check on an inverter and a double-height cell."""
        passed, log = run("access", [TECH, SITES, os.path.join(ROOT, "lef", "thx_inv_1.lef"), case("double_cell.lef")])
        self.assertTrue(passed, log)
        records = {}
        for line in log.splitlines():
            words = line.split()
            if words and words[0] in ("die", "tracks", "placed", "row"):
                records.setdefault(words[0], []).append(words[1:])
        boxes = [(name, *(int(value) for value in box)) for name, *box, _ in records["placed"]]
        return records, boxes

    def test_placements_on_rows_and_apart(self):
        records, boxes = self.layout()
        self.assertEqual(sorted(words[-1] for words in records["placed"]), sorted(["R0", "MY", "MX", "R180"] * 2))
        bottoms = {int(words[2]) for words in records["row"]}
        tops = {int(words[4]) for words in records["row"]}
        for name, _, bottom, _, top in boxes:
            self.assertIn(bottom, bottoms, name)
            self.assertIn(top, tops, name)
        for (first, *one), (second, *other) in itertools.combinations(boxes, 2):
            apart = one[2] <= other[0] or other[2] <= one[0] or one[3] <= other[1] or other[3] <= one[1]
            self.assertTrue(apart, f"{first} overlaps {second}")

    def test_tracks_over_every_placement(self):
        records, boxes = self.layout()
        self.assertEqual(sorted(words[0] for words in records.get("tracks", [])),
                         ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
        left, bottom, right, top = (int(value) for value in records["die"][0])
        for name, *box in boxes:
            self.assertTrue(left <= box[0] and box[2] <= right and bottom <= box[1] and box[3] <= top,
                            f"{name} {box} lies outside the die {records['die'][0]}")

    def test_every_library_cell(self):
        """The gate on the library: every built cell in four orientations."""
        lefs = sorted(glob.glob(os.path.join(ROOT, "build", "lef", "thx_*.lef")))
        if not lefs:
            self.fail("build/lef holds no cell LEF: run make layout first")
        passed, log = run("access", [TECH, os.path.join(ROOT, "build", "lef", "thoxgrid_sites.lef")] + lefs)
        self.assertTrue(passed, log)

        # Taps and fillers carry no signal pin and stay out
        self.assertIn(" signal pins of 11 cells ", log)
