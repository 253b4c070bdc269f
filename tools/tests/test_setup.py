# ---------------------------------------------------------------------------
# test_setup.py
# Set-up check without the flow or the kit
# ---------------------------------------------------------------------------
import os
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SETUP = os.path.join(ROOT, "tools", "setup.sh")


def run(**changes):
    environment = dict(os.environ)
    for key, value in changes.items():
        if value is None:
            environment.pop(key, None)
        else:
            environment[key] = value
    result = subprocess.run(["bash", SETUP], env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    return result.returncode, result.stdout


class SetupTest(unittest.TestCase):
    def test_unset_flow_home_stops(self):
        status, log = run(FLOW_HOME=None)
        self.assertEqual(status, 1, log)
        self.assertIn("FLOW_HOME must name the flow folder of OpenROAD-flow-scripts", log)

    def test_flow_home_without_makefile_stops(self):
        with tempfile.TemporaryDirectory() as folder:
            status, log = run(FLOW_HOME=folder)
        self.assertEqual(status, 1, log)
        self.assertIn("FLOW_HOME must name", log)

    def test_kit_missing_from_pdk_root_stops(self):
        with tempfile.TemporaryDirectory() as folder:
            os.mkdir(os.path.join(folder, "nokit"))
            status, log = run(PDK_ROOT=folder)
        self.assertEqual(status, 1, log)
        self.assertIn("PDK_ROOT must name the folder that holds the ihp-sg13g2 kit", log)

    def test_unset_pdk_root_stops(self):
        status, log = run(PDK_ROOT=None)
        self.assertEqual(status, 1, log)
        self.assertIn("PDK_ROOT must name", log)


if __name__ == "__main__":
    unittest.main()
