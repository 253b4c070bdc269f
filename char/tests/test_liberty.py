# ---------------------------------------------------------------------------
# test_liberty.py
# Liberty text, its checks and the reader
# ---------------------------------------------------------------------------
import unittest

from thoxchar.corners import Corner
from thoxchar.errors import CharacteriserError
from thoxchar.libread import parse_liberty, read_table
from thoxchar.liberty import check_tables, library_text
from thoxchar.measure import ArcResult
from thoxchar.tables import SLEWS_NS

CORNER = Corner("tt", "tt", 3.3, 25)


def arc(transition=0.1, rise_power=0.01, fall_power=0.005):
    result = ArcResult("Y", "A", "negative_unate")
    result.slews = [0.1, 0.2]
    result.loads = [0.001, 0.01]
    table = lambda value: [[value, value], [value, value]]
    result.tables = {"cell_rise": table(0.05), "cell_fall": table(0.04),
                     "rise_transition": table(transition), "fall_transition": table(0.08),
                     "rise_power": table(rise_power), "fall_power": table(fall_power)}
    return result


def cell(arcs):
    return {"name": "thx_inv_1", "area": 5.4432, "inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "!A"},
            "leakage": {"!A": 0.25, "A": 0.38}, "capacitance": {"A": {"rise": 0.0033, "fall": 0.0034}},
            "arcs": arcs}


class CheckTest(unittest.TestCase):
    def test_slew_at_and_past_the_axis(self):
        check_tables("c", arc(transition=SLEWS_NS[-1]), CORNER)
        with self.assertRaisesRegex(CharacteriserError, "beyond the slew axis"):
            check_tables("c", arc(transition=SLEWS_NS[-1] + 0.0001), CORNER)

    def test_negative_energy(self):
        with self.assertRaisesRegex(CharacteriserError, "negative energy"):
            check_tables("c", arc(rise_power=-0.0001), CORNER)
        with self.assertRaisesRegex(CharacteriserError, "negative energy"):
            check_tables("c", arc(rise_power=0.001, fall_power=-0.0011), CORNER)
        check_tables("c", arc(rise_power=0.001, fall_power=-0.0009), CORNER)


class TextTest(unittest.TestCase):
    def test_round_trip(self):
        library = parse_liberty(library_text(CORNER, [cell([arc()]), {"name": "thx_tap", "area": 3.6288}], "test"))
        self.assertEqual(library.names, ["thoxgrid_tt_3p30V_25C"])
        self.assertEqual(library.attributes["nom_voltage"], "3.3")
        self.assertEqual(library.attributes["slew_lower_threshold_pct_rise"], "20")
        inverter = library.one("cell", "thx_inv_1")
        self.assertEqual(inverter.attributes["area"], "5.4432")
        self.assertEqual(inverter.one("pin", "A").attributes["capacitance"], "0.00335")
        timing = inverter.one("pin", "Y").one("timing")
        self.assertEqual(timing.attributes["timing_sense"], "negative_unate")
        slews, loads, values = read_table(timing.one("cell_rise"))
        self.assertEqual((slews, loads, values[1][1]), ([0.1, 0.2], [0.001, 0.01], 0.05))
        self.assertEqual(library.one("cell", "thx_tap").attributes["dont_use"], "true")

    def test_tie_cell(self):
        tie = {"name": "thx_tiehi", "area": 5.4432, "inputs": [], "outputs": ["HI"], "functions": {"HI": "1"},
               "leakage": {"": 0.0}, "capacitance": {}, "arcs": []}
        library = parse_liberty(library_text(CORNER, [tie], "test"))
        cell = library.one("cell", "thx_tiehi")
        self.assertEqual(cell.attributes["cell_leakage_power"], "0")
        self.assertEqual(cell.find("leakage_power"), [])
        pin = cell.one("pin", "HI")
        self.assertEqual(pin.attributes["function"], "1")
        self.assertNotIn("max_capacitance", pin.attributes)

    def test_garbled_text(self):
        with self.assertRaises(CharacteriserError):
            parse_liberty("library (x) { cell (a) { area : 1; ")
        with self.assertRaises(CharacteriserError):
            parse_liberty("cell (a) { }")


if __name__ == "__main__":
    unittest.main()
