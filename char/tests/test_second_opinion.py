# ---------------------------------------------------------------------------
# test_second_opinion.py
# Leakage, capacitance and energy against simulations of another kind
# ---------------------------------------------------------------------------
import os
import tempfile
import unittest

from thoxchar.corners import model_lines, read_corners
from thoxchar.libread import parse_liberty, read_table
from thoxchar.spice import run_deck

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
NETLIST = os.path.join(ROOT, "build", "extracted", "thx_inv_1.spice")
SLOW = [corner for corner in read_corners(os.path.join(ROOT, "signoff", "thoxgrid.limits.toml"))
        if corner.name == "ss"][0]
LIBRARY = os.path.join(ROOT, "build", "lib", SLOW.library_name + ".lib")


def inverter_cell():
    with open(LIBRARY) as file:
        return parse_liberty(file.read()).one("cell", "thx_inv_1")


def extracted_device(model):
    """Instance line parameters of one transistor of the extracted inverter."""
    with open(NETLIST) as file:
        for line in file:
            words = line.split()
            if len(words) > 5 and words[5] == model:
                return " ".join(word for word in words[6:] if word.split("=")[0] in ("w", "l", "ad", "as", "pd", "ps"))
    raise AssertionError(f"{NETLIST} has no {model}")


def simulate(name, body, keys):
    with tempfile.TemporaryDirectory() as folder:
        return run_deck(folder, name, f"* {name}\n{model_lines(SLOW)}{body}\n.end\n", keys)


class SecondOpinionTest(unittest.TestCase):
    def setUp(self):
        for path in (NETLIST, LIBRARY):
            self.assertTrue(os.path.isfile(path), f"{path} is missing: run make first")

    def test_leakage_against_lone_transistors(self):
        # In each state one transistor is off with the whole supply across it,
        # so a lone device with the extracted junctions gives the cell's leakage.
        vdd = SLOW.vdd
        nmos = extracted_device("sg13_hv_nmos")
        pmos = extracted_device("sg13_hv_pmos")
        values = simulate("lone_devices",
                          f"xn dn 0 0 0 sg13_hv_nmos {nmos}\nvn dn 0 {vdd}\n"
                          f"xp 0 sp sp sp sg13_hv_pmos {pmos}\nvp sp 0 {vdd}\n"
                          f".control\nop\nlet off_n = -i(vn) * {vdd} * 1e12\nlet off_p = -i(vp) * {vdd} * 1e12\n"
                          "print off_n\nprint off_p\n.endc",
                          ["off_n", "off_p"])
        states = {group.attributes["when"]: float(group.attributes["value"])
                  for group in inverter_cell().find("leakage_power")}
        self.assertAlmostEqual(states["!A"] / values["off_n"], 1.0, delta=0.05)
        self.assertAlmostEqual(states["A"] / values["off_p"], 1.0, delta=0.05)

    def test_capacitance_against_resistor_charging(self):
        # The pin charged through 100 kOhm reaches half the supply after
        # R C ln 2, which gives the capacitance from a time constant.
        vdd = SLOW.vdd
        resistance = 1e5
        values = simulate("rc_charging",
                          f'.include "{NETLIST}"\nxdut a y vdd 0 thx_inv_1\nvvdd vdd 0 {vdd}\n'
                          f"vs s 0 pwl(0 0 1n 0 1.001n {vdd})\nrs s a {resistance:g}\ncl y 0 1f\n"
                          ".control\ntran 1p 10n\n"
                          f"meas tran tstart when v(s)={vdd / 2} rise=1\nmeas tran thalf when v(a)={vdd / 2} rise=1\n"
                          f"let c = (thalf - tstart) / ({resistance:g} * 0.693147) * 1e12\nprint c\n.endc",
                          ["c"])
        pin = inverter_cell().one("pin", "A")
        self.assertAlmostEqual(float(pin.attributes["rise_capacitance"]) / values["c"], 1.0, delta=0.10)

    def test_energy_against_periodic_power(self):
        # Average supply power over whole periods of a square wave holds both
        # edges, the load's C V^2 and the leakage.
        vdd = SLOW.vdd
        slew, load, period = 0.1, 0.001, 20.0
        ramp = slew / 0.6
        values = simulate("periodic_power",
                          f'.include "{NETLIST}"\nxdut a y vdd 0 thx_inv_1\nvvdd vdd 0 {vdd}\n'
                          f"va a 0 pulse(0 {vdd} 1n {ramp:g}n {ramp:g}n {period / 2 - ramp:g}n {period:g}n)\n"
                          f"cl y 0 {load:g}p\n.control\ntran 2p {1 + 3 * period:g}n 0 1p\n"
                          f"meas tran charge integ i(vvdd) from={1 + period:g}n to={1 + 3 * period:g}n\n"
                          f"let energy = -charge * {vdd} / 2 * 1e12\nprint energy\n.endc",
                          ["energy"])
        cell = inverter_cell()
        power = cell.one("pin", "Y").one("internal_power")
        table_energy = 0.0
        for quantity in ("rise_power", "fall_power"):
            slews, loads, table = read_table(power.one(quantity))
            table_energy += table[slews.index(slew)][loads.index(load)]
        leakage = float(cell.attributes["cell_leakage_power"]) * 1e-12 * period * 1e-9 * 1e12
        expected = table_energy + load * vdd * vdd + leakage
        self.assertAlmostEqual(expected / values["energy"], 1.0, delta=0.05)

    def test_load_energy_belongs_to_the_rising_edge(self):
        # A falling output takes no charge from VDD for its load, so at the
        # largest load fall_power must stay far below C V^2 in size while
        # rise_power stays positive; swapped edges would give about -C V^2.
        power = inverter_cell().one("pin", "Y").one("internal_power")
        slews, loads, rise = read_table(power.one("rise_power"))
        _, _, fall = read_table(power.one("fall_power"))
        load_energy = loads[-1] * SLOW.vdd ** 2
        for row in range(len(slews)):
            self.assertGreater(rise[row][-1], 0.0)
            self.assertGreater(fall[row][-1], -0.1 * load_energy)


if __name__ == "__main__":
    unittest.main()
