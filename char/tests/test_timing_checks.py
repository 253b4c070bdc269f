# ---------------------------------------------------------------------------
# test_timing_checks.py
# Setup check of the committed latch model in Icarus Verilog
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
MODEL = os.path.join(ROOT, "verilog", "thx_sdtlat_1.v")
BENCH = os.path.join(ROOT, "tests", "cases", "verilog", "sdtlat_setup.v")

# Lead beyond the setup limit of the passing case (ns)
SETUP_MARGIN_NS = 1.0


def setup_window(text):
    """Leads of a rising data edge before the closing edge of G (ns) that the
    model's checks flag: above the negated hold and below the setup."""
    limits = re.findall(r"^\s*\$setuphold\(negedge G, posedge (D1|D2), (-?\d+\.\d+), (-?\d+\.\d+), notifier,", text, re.M)
    if sorted(pin for pin, _, _ in limits) != ["D1", "D2"]:
        raise ValueError("thx_sdtlat_1 model: no single rising data check of D1 and of D2")
    earliest = max(-float(hold) for _, _, hold in limits)
    latest = min(float(setup) for _, setup, _ in limits)
    if earliest >= latest:
        raise ValueError(f"thx_sdtlat_1 model: empty setup window ({earliest:g} to {latest:g} ns)")
    return earliest, latest


def simulate(lead):
    """Compile and run the testbench; returns the compile log and the levels of Q."""
    with tempfile.TemporaryDirectory() as folder:
        program = os.path.join(folder, "bench.vvp")
        compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", f"-Psdtlat_setup.LEAD={lead:.4f}", "-o", program,
                                   BENCH, MODEL], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if compiled.returncode != 0:
            raise AssertionError(f"iverilog failed:\n{compiled.stdout}")
        simulated = subprocess.run(["vvp", "-n", program], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if simulated.returncode != 0:
            raise AssertionError(f"vvp failed:\n{simulated.stdout}")
    return compiled.stdout, re.findall(r"^sdtlat_setup: Q (\S+)$", simulated.stdout, re.M)


class WindowTest(unittest.TestCase):
    def test_unequal_limits_in_both_orders(self):
        lines = ["    $setuphold(negedge G, posedge D1, 0.210, -0.126, notifier, , , delayed_G, delayed_D1);",
                 "    $setuphold(negedge G, posedge D2, 0.250, -0.100, notifier, , , delayed_G, delayed_D2);"]
        self.assertEqual(setup_window("\n".join(lines)), (0.126, 0.21))
        self.assertEqual(setup_window("\n".join(reversed(lines))), (0.126, 0.21))

    def test_missing_or_garbled_check_fails(self):
        one = "    $setuphold(negedge G, posedge D1, 0.210, -0.126, notifier, , , delayed_G, delayed_D1);"
        for text in ("", one, one + "\n" + one.replace("D1", "D2").replace("0.210", "0.2.0")):
            with self.assertRaisesRegex(ValueError, "no single rising data check"):
                setup_window(text)

    def test_empty_window_fails(self):
        text = "\n".join(f"    $setuphold(negedge G, posedge {pin}, 0.100, -0.126, notifier, , , delayed_G, delayed_{pin});"
                         for pin in ("D1", "D2"))
        with self.assertRaisesRegex(ValueError, "empty setup window"):
            setup_window(text)


class SetupTest(unittest.TestCase):
    def setUp(self):
        with open(MODEL) as file:
            self.earliest, self.latest = setup_window(file.read())

    def test_setup_met_stores_the_data(self):
        log, levels = simulate(self.latest + SETUP_MARGIN_NS)
        self.assertNotIn("will not be driven", log, "this Icarus Verilog leaves the delayed nets of the model undriven")
        self.assertEqual(levels, ["1"], log)

    # Icarus Verilog 13: "Timing checks are not supported. Delayed reference and data signals become copies"
    @unittest.expectedFailure
    def test_setup_violation_stores_x(self):
        log, levels = simulate((self.earliest + self.latest) / 2)
        self.assertEqual(levels, ["x"], log)


if __name__ == "__main__":
    unittest.main()
