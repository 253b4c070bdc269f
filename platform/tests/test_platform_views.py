# ---------------------------------------------------------------------------
# test_platform_views.py
# View folder checks of the platform configuration
# ---------------------------------------------------------------------------
import os
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PLATFORM = os.path.join(ROOT, "platform")
LIBS = ["thoxgrid_tt_3p30V_25C.lib", "thoxgrid_ss_3p00V_125C.lib"]


def read_config(view_dir=None, platform=PLATFORM):
    """Returns (passed, output) of make reading platform/config.mk."""
    program = f"include {platform}/config.mk\nviews:\n\t@echo view_dir=$(THOXGRID_VIEW_DIR)\n\t@echo lefs=$(ADDITIONAL_LEFS)\n"
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("THOXGRID_VIEW_DIR", "MAKEFLAGS", "MAKELEVEL")}
    environment["PLATFORM_DIR"] = platform
    if view_dir is not None:
        environment["THOXGRID_VIEW_DIR"] = view_dir
    result = subprocess.run(["make", "--no-print-directory", "-f", "-", "views"], input=program, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return result.returncode == 0, result.stdout


def write_views(folder, lefs, gds, libs=LIBS, sites=True):
    for kind in ("lef", "lib", "gds"):
        os.makedirs(os.path.join(folder, kind), exist_ok=True)
    names = [f"lef/{name}.lef" for name in lefs] + [f"gds/{name}.gds" for name in gds] + [f"lib/{name}" for name in libs]
    if sites:
        names.append("lef/thoxgrid_sites.lef")
    for name in names:
        open(os.path.join(folder, name), "w").close()


class ViewFolderTest(unittest.TestCase):
    def test_complete_views_pass(self):
        with tempfile.TemporaryDirectory() as folder:
            write_views(folder, ["thx_a", "thx_b"], ["thx_a", "thx_b"])
            passed, log = read_config(folder)
            self.assertTrue(passed, log)
            self.assertIn(f"lefs={folder}/lef/thx_a.lef {folder}/lef/thx_b.lef\n", log)

    def test_default_is_the_build_folder_beside_the_platform(self):
        with tempfile.TemporaryDirectory() as folder:
            os.mkdir(os.path.join(folder, "platform"))
            os.symlink(os.path.join(PLATFORM, "config.mk"), os.path.join(folder, "platform", "config.mk"))
            write_views(os.path.join(folder, "build"), ["thx_a"], ["thx_a"])
            passed, log = read_config(platform=os.path.join(folder, "platform"))
            self.assertTrue(passed, log)
            self.assertIn(f"view_dir={folder}/build\n", log)

    def test_missing_sites_lef_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_views(folder, ["thx_a"], ["thx_a"], sites=False)
            passed, log = read_config(folder)
            self.assertFalse(passed, log)
            self.assertIn("thoxgrid_sites.lef", log)

    def test_missing_liberty_fails(self):
        for present in LIBS:
            with tempfile.TemporaryDirectory() as folder:
                write_views(folder, ["thx_a"], ["thx_a"], libs=[present])
                passed, log = read_config(folder)
                self.assertFalse(passed, log)
                self.assertIn([name for name in LIBS if name != present][0], log)

    def test_cells_of_lef_and_gds_differ_in_both_directions(self):
        for lefs, gds in ((["thx_a", "thx_b"], ["thx_a"]), (["thx_a"], ["thx_a", "thx_b"])):
            with tempfile.TemporaryDirectory() as folder:
                write_views(folder, lefs, gds)
                passed, log = read_config(folder)
                self.assertFalse(passed, log)
                self.assertIn("differ", log)

    def test_no_cell_lef_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_views(folder, [], [])
            passed, log = read_config(folder)
            self.assertFalse(passed, log)
            self.assertIn("no cell LEF", log)

    def test_absent_folder_fails(self):
        passed, log = read_config(os.path.join(ROOT, "build", "absent"))
        self.assertFalse(passed, log)


if __name__ == "__main__":
    unittest.main()
