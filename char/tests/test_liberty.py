# ---------------------------------------------------------------------------
# test_liberty.py
# Liberty text, its checks and the reader
# ---------------------------------------------------------------------------
import unittest

from thoxchar.corners import Corner
from thoxchar.errors import CharacteriserError
from thoxchar.libread import parse_liberty, read_curve, read_table, template_mismatches
from thoxchar.liberty import check_tables, library_text
from thoxchar.measure import ArcResult
from thoxchar.tables import SLEWS_NS

CORNER = Corner("tt", "tt", 3.3, 25)


def arc(transition=0.1, rise_power=0.01, fall_power=0.005, slews=(0.1, 0.2), loads=(0.001, 0.01), pin="A"):
    result = ArcResult("Y", pin, "negative_unate")
    result.slews = list(slews)
    result.loads = list(loads)
    table = lambda value: [[value] * len(loads) for _ in slews]
    result.tables = {"cell_rise": table(0.05), "cell_fall": table(0.04),
                     "rise_transition": table(transition), "fall_transition": table(0.08),
                     "rise_power": table(rise_power), "fall_power": table(fall_power)}
    return result


def cell(arcs, name="thx_inv_1"):
    return {"name": name, "area": 5.4432, "inputs": ["A"], "outputs": ["Y"], "functions": {"Y": "!A"},
            "leakage": {"!A": 0.25, "A": 0.38}, "capacitance": {"A": {"rise": 0.0033, "fall": 0.0034}},
            "arcs": arcs}


TEMPLATE_CASE = """library (case) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.01");
  }
  cell (c) {
    pin (Y) {
      timing () {
        cell_rise (%s) {
          index_1 ("%s");
          index_2 ("0.001, 0.01");
          values ("1, 1", "1, 1"%s);
        }
      }
    }
  }
}
"""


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

    def test_one_template_a_shape(self):
        wide = arc(slews=(0.1, 0.15, 0.2), loads=(0.002, 0.02))
        text = library_text(CORNER, [cell([arc()]), cell([wide], "thx_inv_4")], "test")
        library = parse_liberty(text)
        names = [template.names[0] for template in library.find("lu_table_template")]
        self.assertEqual(names, ["delay_2x2", "delay_3x2", "driver_waveform_template"])
        energies = [template.names[0] for template in library.find("power_lut_template")]
        self.assertEqual(energies, ["energy_2x2", "energy_3x2"])
        template = library.one("lu_table_template", "delay_3x2")
        self.assertEqual(template.complex["index_1"][0][0], "0.1, 0.15, 0.2")
        timing = library.one("cell", "thx_inv_4").one("pin", "Y").one("timing")
        self.assertEqual(timing.one("cell_rise").names, ["delay_3x2"])
        self.assertEqual(template_mismatches(library), [])

    def test_driver_waveform(self):
        library = parse_liberty(library_text(CORNER, [cell([arc()])], "test"))
        waveform = library.one("normalized_driver_waveform")
        slews = [float(value) for value in waveform.complex["index_1"][0][0].split(",")]
        shares = [float(value) for value in waveform.complex["index_2"][0][0].split(",")]
        self.assertEqual(slews, SLEWS_NS)
        self.assertEqual((shares[0], shares[-1]), (0.0, 1.0))
        rows = [[float(value) for value in row.split(",")] for row in waveform.complex["values"][0]]
        for slew, row in zip(slews, rows):
            middle = row[shares.index(0.5)]
            self.assertEqual(row[0], 0.0)
            self.assertAlmostEqual(row[shares.index(0.8)] - row[shares.index(0.2)], slew, delta=slew * 1e-3)
            self.assertGreater(middle, 0.0)

    def test_template_counts(self):
        self.assertEqual(template_mismatches(parse_liberty(TEMPLATE_CASE % ("delay_2x2", "0.1, 0.2", ""))), [])
        more = template_mismatches(parse_liberty(TEMPLATE_CASE % ("delay_2x2", "0.1, 0.2, 0.3", ', "1, 1"')))
        self.assertEqual(len(more), 1)
        self.assertIn("index_1 has 3 points, template delay_2x2 has 2", more[0])
        fewer = template_mismatches(parse_liberty(TEMPLATE_CASE % ("delay_2x2", "0.1", "")))
        self.assertIn("index_1 has 1 points", fewer[0])
        unknown = template_mismatches(parse_liberty(TEMPLATE_CASE % ("delay_7x7", "0.1, 0.2", "")))
        self.assertIn("no template delay_7x7", unknown[0])

    def test_template_without_index(self):
        text = TEMPLATE_CASE.replace('    index_1 ("0.1, 0.2");\n    index_2', "    index_2", 1)
        with self.assertRaisesRegex(CharacteriserError, "has no index_1"):
            template_mismatches(parse_liberty(text % ("delay_2x2", "0.1, 0.2", "")))

    def test_garbled_text(self):
        with self.assertRaisesRegex(CharacteriserError, "ends inside a group"):
            parse_liberty("library (x) { cell (a) { pin (A")
        with self.assertRaisesRegex(CharacteriserError, "ends inside a group"):
            parse_liberty("library (x")
        with self.assertRaises(CharacteriserError):
            parse_liberty("library (x) { cell (a) { area : 1; ")
        with self.assertRaises(CharacteriserError):
            parse_liberty("cell (a) { }")


class CurveTest(unittest.TestCase):
    def curve(self, body):
        library = parse_liberty("library (trial) { cell (c) { pin (G) { timing () { "
                                f"rise_constraint (width_template) {{ {body} }} }} }} }} }}")
        return library.one("cell").one("pin").one("timing").one("rise_constraint")

    def test_axis_and_values(self):
        self.assertEqual(read_curve(self.curve('index_1 ("0.02, 0.3, 3"); values ("0.26, 0.31, 2.5");')),
                         ([0.02, 0.3, 3.0], [0.26, 0.31, 2.5]))

    def test_bad_curves_fail(self):
        for body in ('index_1 ("0.02, 0.3, 3"); values ("0.26, 0.31");',
                     'index_1 ("0.02, 0.3"); values ("0.26, 0.31", "0.4, 0.5");',
                     'index_1 ("0.02, 0.3"); values ("0.26, nokit");',
                     'values ("0.26, 0.31");'):
            with self.subTest(body=body), self.assertRaises(CharacteriserError):
                read_curve(self.curve(body))


if __name__ == "__main__":
    unittest.main()
