# ---------------------------------------------------------------------------
# test_datasheets.py
# Datasheet pages and library CDL against their sources
# ---------------------------------------------------------------------------
import collections
import glob
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))

from thoxchar.libread import parse_liberty, read_table  # noqa: E402
from thoxchar.tables import bilinear  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheets")
DATASHEETS = os.path.join(ROOT, "tools", "datasheets.py")
LIBRARY_CDL = os.path.join(ROOT, "tools", "library_cdl.py")
SIGNOFF = os.path.join(ROOT, "signoff", "thoxgrid.toml")
LIB_DIR = os.path.join(ROOT, "lib")
LEF_DIR = os.path.join(ROOT, "lef")
CELLS_DIR = os.path.join(ROOT, "cells")
TT = "thoxgrid_tt_3p30V_25C.lib"
SS = "thoxgrid_ss_3p00V_125C.lib"


def makefile_cells():
    with open(os.path.join(ROOT, "Makefile")) as handle:
        match = re.search(r"^CELLS\s*:=\s*(.+)$", handle.read(), re.M)
    return match.group(1).split()


CELLS = makefile_cells()


def datasheets(out, lib_dir=LIB_DIR, lef_dir=LEF_DIR, cells_dir=CELLS_DIR, cells=CELLS):
    return subprocess.run([sys.executable, DATASHEETS, "--out", out, "--lib-dir", lib_dir, "--lef-dir", lef_dir,
                           "--cells-dir", cells_dir, "--signoff", SIGNOFF, *cells],
                          capture_output=True, text=True, cwd=ROOT)


def library_cdl(out, cells_dir=CELLS_DIR, cells=CELLS):
    return subprocess.run([sys.executable, LIBRARY_CDL, "--out", out, "--cells-dir", cells_dir, *cells],
                          capture_output=True, text=True, cwd=ROOT)


def read(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def garble_table(text, cell):
    """Drops the first number of the first table row of CELL."""
    start = text.index(f"cell ({cell})")
    match = re.compile(r'values \( \\\n\s*"(-?[0-9.e+-]+), ').search(text, start)
    return text[:match.start(1)] + text[match.end():]


# ---------------------------------------------------------------------------
# Page reading
# ---------------------------------------------------------------------------

def section(page, title):
    lines = page.splitlines()
    for number, line in enumerate(lines[:-1]):
        if line == title and set(lines[number + 1]) in ({"="}, {"-"}):
            end = number + 2
            while end < len(lines) - 1 and not (lines[end] and set(lines[end + 1]) in ({"="}, {"-"})
                                                  and len(lines[end + 1]) == len(lines[end])):
                end += 1
            return lines[number + 2:end]
    raise AssertionError(f"no section {title}")


def table_rows(lines):
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return rows


def row(lines, *leading):
    for entries in table_rows(lines):
        if entries[:len(leading)] == list(leading):
            return entries
    raise AssertionError(f"no row {leading}")


def liberty_cell(corner, cell):
    library = parse_liberty(read(os.path.join(LIB_DIR, corner)))
    return library.one("cell", cell)


def timing(cell_group, pin, related, kind):
    for group in cell_group.one("pin", pin).find("timing"):
        if group.attributes.get("related_pin") == related and group.attributes.get("timing_type") == kind:
            return group
    raise AssertionError(f"no {kind} timing of {pin} on {related}")


def at(group, table, slew, load):
    return bilinear(*read_table(group.one(table)), slew, load)


def picoseconds(value_ns):
    return f"{value_ns * 1000:.0f}"


# ---------------------------------------------------------------------------
# Faults that stop the generator
# ---------------------------------------------------------------------------

class StopTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.out = os.path.join(self.folder, "pages")
        os.makedirs(self.out)
        with open(os.path.join(self.out, "thx_inv_1.rst"), "w") as handle:
            handle.write("previous page\n")

    def copy(self, source, name):
        target = os.path.join(self.folder, name)
        shutil.copytree(source, target)
        return target

    def assertStopped(self, run, message):
        self.assertNotEqual(run.returncode, 0)
        self.assertIn(message, run.stderr)
        self.assertEqual(sorted(os.listdir(self.out)), ["thx_inv_1.rst"])
        self.assertEqual(read(os.path.join(self.out, "thx_inv_1.rst")), "previous page\n")

    def test_missing_liberty(self):
        lib_dir = self.copy(LIB_DIR, "lib")
        os.remove(os.path.join(lib_dir, SS))
        self.assertStopped(datasheets(self.out, lib_dir=lib_dir), f"{SS}: no Liberty file for corner ss")

    def test_cell_missing_from_lef(self):
        lef_dir = self.copy(LEF_DIR, "lef")
        shutil.copy(os.path.join(CASES, "missing_macro", "thx_inv_1.lef"), lef_dir)
        self.assertStopped(datasheets(self.out, lef_dir=lef_dir), "0 macros named thx_inv_1, not one")

    def test_missing_lef(self):
        lef_dir = self.copy(LEF_DIR, "lef")
        os.remove(os.path.join(lef_dir, "thx_mux2_1.lef"))
        self.assertStopped(datasheets(self.out, lef_dir=lef_dir), "thx_mux2_1.lef: no LEF file")

    def test_garbled_table(self):
        lib_dir = self.copy(LIB_DIR, "lib")
        path = os.path.join(lib_dir, TT)
        text = garble_table(read(path), "thx_nand2_1")
        with open(path, "w") as handle:
            handle.write(text)
        self.assertStopped(datasheets(self.out, lib_dir=lib_dir), "does not match its indices")

    def test_unreadable_liberty(self):
        lib_dir = self.copy(LIB_DIR, "lib")
        path = os.path.join(lib_dir, SS)
        text = read(path)
        with open(path, "w") as handle:
            handle.write(text[:text.index("\n", len(text) // 2) + 1])
        self.assertStopped(datasheets(self.out, lib_dir=lib_dir), f"{SS}: Liberty: text ends inside a group")

    def test_garbled_cell_cdl(self):
        cells_dir = self.copy(CELLS_DIR, "cells")
        shutil.copy(os.path.join(CASES, "no_ends", "thx_inv_1.cdl"), cells_dir)
        self.assertStopped(datasheets(self.out, cells_dir=cells_dir), "has no .ENDS")


# ---------------------------------------------------------------------------
# Figures against the Liberty files
# ---------------------------------------------------------------------------

class FigureTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        run = datasheets(cls.folder)
        if run.returncode != 0:
            raise AssertionError(run.stderr)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def page(self, cell):
        return read(os.path.join(self.folder, f"{cell}.rst"))

    def test_logic_delay_and_energy(self):
        page = self.page("thx_nand2_1")
        entries = row(section(page, "3.2 B to Y"), "0.5", "20")
        for column, corner in ((2, TT), (3, SS)):
            arc = timing(liberty_cell(corner, "thx_nand2_1"), "Y", "B", "combinational")
            expected = f"{picoseconds(at(arc, 'cell_rise', 0.5, 0.02))}, {picoseconds(at(arc, 'cell_fall', 0.5, 0.02))}"
            self.assertEqual(entries[column], expected, corner)

        energy = row(section(page, "4. Power"), "A to Y, Y rise and fall (fJ)")
        power = liberty_cell(TT, "thx_nand2_1").one("pin", "Y").find("internal_power")[0]
        self.assertEqual(power.attributes["related_pin"], "A")
        self.assertEqual(energy[1].split(", ")[0], f"{at(power, 'rise_power', 0.1, 0.004) * 1000:.1f}")

    def test_latch_capacitance_and_legal_input(self):
        page = self.page("thx_sdtlat_1")
        capacitance = float(liberty_cell(SS, "thx_sdtlat_1").one("pin", "D2").attributes["capacitance"])
        self.assertEqual(row(section(page, "2. Pins"), "D2")[3], f"{capacitance * 1000:.1f}")
        self.assertEqual(row(section(page, "1. Function"), "1", "0", "1")[3], "outside the legal input")
        self.assertEqual(row(section(page, "1. Function"), "1", "1", "1")[3], "1")

    def test_flipflop_setup(self):
        page = self.page("thx_sdtdff_1")
        entries = row(section(page, "3.2 Timing checks"), "Setup of D before CLK rises, D rise and fall", "0.3")
        check = timing(liberty_cell(SS, "thx_sdtdff_1"), "D", "CLK", "setup_rising")
        expected = f"{picoseconds(at(check, 'rise_constraint', 0.3, 0.3))}, " \
                   f"{picoseconds(at(check, 'fall_constraint', 0.3, 0.3))}"
        self.assertEqual(entries[3], expected)

    def test_tie_leakage(self):
        page = self.page("thx_tielo")
        leakage = float(liberty_cell(TT, "thx_tielo").attributes["cell_leakage_power"])
        shown = float(row(section(page, "3. Timing and power"), "Leakage, mean of the states (pW)")[1])
        self.assertAlmostEqual(shown, leakage, delta=0.06 * abs(leakage))
        self.assertNotIn("3. Timing\n", page)

    def test_filler_area_and_sites(self):
        page = self.page("thx_fill_2")
        area = float(liberty_cell(SS, "thx_fill_2").attributes["area"])
        self.assertIn(f"its area, {area:.2f} um2", " ".join(section(page, "3. Timing and power")))
        size = re.search(r"SIZE ([0-9.]+) BY", read(os.path.join(LEF_DIR, "thx_fill_2.lef")))
        sites = round(float(size.group(1)) / 0.48)
        self.assertEqual(row(section(page, "4. Layout"), "Width")[1], f"{float(size.group(1)):.2f} um, {sites} sites")


# ---------------------------------------------------------------------------
# Committed pages
# ---------------------------------------------------------------------------

class CommittedPagesTest(unittest.TestCase):
    def test_generated_pages_equal_committed(self):
        with tempfile.TemporaryDirectory() as folder:
            run = datasheets(folder)
            self.assertEqual(run.returncode, 0, run.stderr)
            committed = sorted(os.path.basename(path)
                               for path in glob.glob(os.path.join(ROOT, "doc", "cells", "*.rst")))
            self.assertEqual(sorted(os.listdir(folder)), committed)
            self.assertEqual(committed, sorted(f"{cell}.rst" for cell in CELLS))
            for name in committed:
                with self.subTest(page=name):
                    with open(os.path.join(folder, name), "rb") as built, \
                            open(os.path.join(ROOT, "doc", "cells", name), "rb") as kept:
                        self.assertEqual(built.read(), kept.read())

    def test_pages_hold_no_date_or_commit(self):
        for path in glob.glob(os.path.join(ROOT, "doc", "cells", "*.rst")):
            with self.subTest(page=os.path.basename(path)):
                text = read(path)
                self.assertIsNone(re.search(r"\b20\d\d-\d\d-\d\d\b", text))
                self.assertIsNone(re.search(r"\bcommit\b|\b[0-9a-f]{7,40}\b", text))


# ---------------------------------------------------------------------------
# Library CDL
# ---------------------------------------------------------------------------

class LibraryCdlTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.out = os.path.join(self.folder, "thoxgrid.cdl")

    def test_every_cell_once(self):
        names = re.findall(r"^\.SUBCKT\s+(\S+)", read(os.path.join(ROOT, "cdl", "thoxgrid.cdl")), re.M | re.I)
        cells = sorted(os.path.basename(path)[:-4] for path in glob.glob(os.path.join(CELLS_DIR, "*.cdl")))
        self.assertEqual(sorted(names), cells)
        self.assertEqual([name for name, count in collections.Counter(names).items() if count > 1], [])
        self.assertEqual(names, CELLS)

    def test_subcircuits_are_the_cell_schematics(self):
        text = read(os.path.join(ROOT, "cdl", "thoxgrid.cdl"))
        for cell in CELLS:
            with self.subTest(cell=cell):
                own = read(os.path.join(CELLS_DIR, f"{cell}.cdl")).splitlines()
                start = next(i for i, line in enumerate(own) if line.upper().startswith(".SUBCKT"))
                end = next(i for i, line in enumerate(own) if line.upper().startswith(".ENDS"))
                body = "\n".join(line.rstrip() for line in own[start:end + 1] if line.strip())
                self.assertIn(f"* Cell Name:    {cell}\n* View Name:    schematic\n{'*' * 72}\n\n{body}\n", text)

    def test_generated_equals_committed(self):
        run = library_cdl(self.out)
        self.assertEqual(run.returncode, 0, run.stderr)
        with open(self.out, "rb") as built, open(os.path.join(ROOT, "cdl", "thoxgrid.cdl"), "rb") as kept:
            self.assertEqual(built.read(), kept.read())
        self.assertIn("Generated by tools/library_cdl.py", read(self.out))

    def test_missing_cell_cdl(self):
        cells_dir = os.path.join(self.folder, "cells")
        shutil.copytree(CELLS_DIR, cells_dir)
        os.remove(os.path.join(cells_dir, "thx_nor2_1.cdl"))
        run = library_cdl(self.out, cells_dir=cells_dir)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("thx_nor2_1.cdl: no schematic for thx_nor2_1", run.stderr)
        self.assertFalse(os.path.exists(self.out))

    def test_garbled_cell_cdl(self):
        messages = {
            "no_ends": "has no .ENDS",
            "wrong_name": "the .SUBCKT is named thx_inv_2, not thx_inv_1",
            "pininfo": "*.PININFO names",
            "not_m": "'R0' is not an M element",
            "no_width": "MN0 has no w=",
        }
        for case, message in messages.items():
            with self.subTest(case=case):
                cells_dir = os.path.join(self.folder, case)
                shutil.copytree(CELLS_DIR, cells_dir)
                shutil.copy(os.path.join(CASES, case, "thx_inv_1.cdl"), cells_dir)
                run = library_cdl(self.out, cells_dir=cells_dir)
                self.assertNotEqual(run.returncode, 0)
                self.assertIn(message, run.stderr)
                self.assertFalse(os.path.exists(self.out))
                self.assertFalse(os.path.exists(self.out + ".part"))


if __name__ == "__main__":
    unittest.main()
