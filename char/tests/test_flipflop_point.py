# ---------------------------------------------------------------------------
# test_flipflop_point.py
# Flip-flop clock to output and setup against plain ngspice runs
# ---------------------------------------------------------------------------
import os
import tempfile
import unittest

from thoxchar.corners import model_lines, read_corners
from thoxchar.libread import parse_liberty, read_table
from thoxchar.spice import read_ports, run_deck

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CELL = "thx_sdtdff_1"
NETLIST = os.path.join(ROOT, "build", "extracted", CELL + ".spice")
TYPICAL = [corner for corner in read_corners(os.path.join(ROOT, "signoff", "thoxgrid.limits.toml"))
           if corner.name == "tt"][0]
LIBRARY = os.path.join(ROOT, "build", "lib", TYPICAL.library_name + ".lib")

# Clock to output at one grid point.  Q rise and fall differ there by some
# 8% in delay and by two thirds in slew, so 3% tells a swapped edge apart.
SLEW_NS     = 0.1
LOAD_PF     = 0.02
DELAY_SHARE = 0.03

# Setup at the middle entry of both tables.  The flip-flop must store within
# 15% of its settled delay at the table's setup (10% and the difference of
# the numerics), and must miss 10% with a tenth less lead, some five
# bisection steps below the entry.  Falling D needs about a fifth more setup
# than rising D, so swapped tables fail one of the checks.
SETUP_SLEW_NS = 0.3
SETUP_LOAD_PF = 0.0005
STORED_GROWTH = 1.15
MISSED_GROWTH = 1.10
SHORT_LEAD    = 0.9

# Edges of the plain run (ns): a first rising clock edge stores the old
# data, and the second one, at SECOND_EDGE, the new data
FIRST_EDGE   = 2.0
CLOCK_LOW    = 4.0
SECOND_EDGE  = 10.0
SETTLED_LEAD = 5.0


def table_value(where, row, column):
    """One entry of a table of the typical library, where (pin, timing_type,
    table) and the entry by its index values."""
    with open(LIBRARY) as file:
        cell = parse_liberty(file.read()).one("cell", CELL)
    pin, kind, quantity = where
    groups = [group for group in cell.one("pin", pin).find("timing") if group.attributes.get("timing_type") == kind]
    if len(groups) != 1:
        raise AssertionError(f"{LIBRARY}: no single {kind} timing of {CELL}.{pin}")
    rows, columns, values = read_table(groups[0].one(quantity))
    return values[rows.index(row)][columns.index(column)]


def capture(data_rising, lead_ns, slew_ns, load_pf):
    """Clock to output delay (ns), 20% to 80% slew (ns) and final level (V)
    of the second rising clock edge, D moving lead_ns before it.  The delay
    is negative where Q never moved to the new level."""
    vdd = TYPICAL.vdd
    ramp = slew_ns / 0.6
    old, new = (0.0, vdd) if data_rising else (vdd, 0.0)
    clock = [(0, 0), (FIRST_EDGE - ramp / 2, 0), (FIRST_EDGE + ramp / 2, vdd), (CLOCK_LOW - ramp / 2, vdd),
             (CLOCK_LOW + ramp / 2, 0), (SECOND_EDGE - ramp / 2, 0), (SECOND_EDGE + ramp / 2, vdd)]
    moved = SECOND_EDGE - lead_ns
    data = [(0, old), (moved - ramp / 2, old), (moved + ramp / 2, new)]
    edge = "rise" if data_rising else "fall"
    low, high = (0.2 * vdd, 0.8 * vdd) if data_rising else (0.8 * vdd, 0.2 * vdd)
    stop = SECOND_EDGE + 4.0
    ports, _ = read_ports(NETLIST, CELL)
    nodes = {"CLK": "clk", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "0"}
    body = [f'.include "{NETLIST}"',
            f"xdut {' '.join(nodes[port] for port in ports)} {CELL}",
            f"vvdd vdd 0 {vdd}",
            "vclk clk 0 pwl(" + " ".join(f"{time:.6g}n {volts:g}" for time, volts in clock) + ")",
            "vd d 0 pwl(" + " ".join(f"{time:.6g}n {volts:g}" for time, volts in data) + ")",
            f"cl q 0 {load_pf:g}p",
            ".control",
            f"tran 2p {stop:g}n 0 10p",
            f"meas tran tclock when v(clk)={vdd / 2} rise=2",
            "let tq = -1", "let tlow = -1", "let thigh = -1",
            f"meas tran tq when v(q)={vdd / 2} {edge}=last",
            f"meas tran tlow when v(q)={low} {edge}=last",
            f"meas tran thigh when v(q)={high} {edge}=last",
            f"meas tran final find v(q) at={stop - 0.1:g}n",
            "let delay = (tq - tclock) * 1e9", "let slew = (thigh - tlow) * 1e9",
            "print delay", "print slew", "print final", ".endc"]
    deck = f"* {CELL} plain capture\n{model_lines(TYPICAL)}" + "\n".join(body) + "\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        values = run_deck(folder, "plain", deck, ["delay", "slew", "final"])
    return values["delay"], values["slew"], values["final"]


class FlipFlopPointTest(unittest.TestCase):
    def setUp(self):
        for path in (NETLIST, LIBRARY):
            self.assertTrue(os.path.isfile(path), f"{path} is missing: run make with {CELL} first")

    def expect(self, measured, table, what):
        self.assertAlmostEqual(measured / table, 1.0, delta=DELAY_SHARE,
                               msg=f"{what}: ngspice {measured:.4g}, table {table:.4g}")

    def test_clock_to_output(self):
        for data_rising, edge in ((True, "rise"), (False, "fall")):
            delay, slew, final = capture(data_rising, SETTLED_LEAD, SLEW_NS, LOAD_PF)
            self.assertAlmostEqual(final, TYPICAL.vdd if data_rising else 0.0, delta=0.1 * TYPICAL.vdd)
            self.expect(delay, table_value(("Q", "rising_edge", f"cell_{edge}"), SLEW_NS, LOAD_PF), f"cell_{edge}")
            self.expect(slew, table_value(("Q", "rising_edge", f"{edge}_transition"), SLEW_NS, LOAD_PF),
                        f"{edge}_transition")

    def test_setup(self):
        for data_rising, edge in ((True, "rise"), (False, "fall")):
            target = TYPICAL.vdd if data_rising else 0.0
            setup = table_value(("D", "setup_rising", f"{edge}_constraint"), SETUP_SLEW_NS, SETUP_SLEW_NS)
            settled, _, _ = capture(data_rising, SETTLED_LEAD, SETUP_SLEW_NS, SETUP_LOAD_PF)
            delay, _, final = capture(data_rising, setup, SETUP_SLEW_NS, SETUP_LOAD_PF)
            self.assertAlmostEqual(final, target, delta=0.1 * TYPICAL.vdd,
                                   msg=f"D {edge}: nothing stored at the setup of {setup:.4g} ns")
            self.assertLessEqual(delay, STORED_GROWTH * settled,
                                 f"D {edge}: delay {delay:.4g} ns at the setup, {settled:.4g} ns settled")
            delay, _, final = capture(data_rising, SHORT_LEAD * setup, SETUP_SLEW_NS, SETUP_LOAD_PF)
            missed = abs(final - target) > 0.1 * TYPICAL.vdd or delay < 0 or delay > MISSED_GROWTH * settled
            self.assertTrue(missed, f"D {edge}: stored in {delay:.4g} ns with {SHORT_LEAD * setup:.4g} ns lead")


if __name__ == "__main__":
    unittest.main()
