# ---------------------------------------------------------------------------
# test_logic.py
# Boolean functions, side states and senses
# ---------------------------------------------------------------------------
import unittest

from thoxchar.errors import CharacteriserError
from thoxchar.logic import parse_function, sensitizing_states, timing_sense, when_text


class FunctionTest(unittest.TestCase):
    def test_evaluate(self):
        nand = parse_function("!(A & B)")
        self.assertTrue(nand.evaluate({"A": False, "B": True}))
        self.assertFalse(nand.evaluate({"A": True, "B": True}))
        mux = parse_function("(A0 & !S) | (A1 & S)")
        self.assertTrue(mux.evaluate({"A0": True, "A1": False, "S": False}))
        self.assertFalse(mux.evaluate({"A0": True, "A1": False, "S": True}))
        self.assertTrue(parse_function("A'").evaluate({"A": False}))
        self.assertTrue(parse_function("A ^ B").evaluate({"A": True, "B": False}))
        self.assertEqual(parse_function("A + B * C").pins(), {"A", "B", "C"})

    def test_verilog(self):
        self.assertEqual(parse_function("!A").verilog(), "~A")
        self.assertEqual(parse_function("!(A & B)").verilog(), "~(A & B)")

    def test_garbled(self):
        for text in ("", "A &", "(A | B", "A B", "A $ B"):
            with self.assertRaises(CharacteriserError, msg=text):
                parse_function(text)

    def test_sensitizing_states(self):
        nand = parse_function("!(A & B)")
        states = sensitizing_states(nand, ["A", "B"], "A")
        self.assertEqual(states, [({"B": True}, False)])
        self.assertEqual(timing_sense(states), "negative_unate")

    def test_sense_in_both_orders(self):
        self.assertEqual(timing_sense([({}, True), ({}, False)]), "non_unate")
        self.assertEqual(timing_sense([({}, False), ({}, True)]), "non_unate")
        self.assertEqual(timing_sense([({}, True)]), "positive_unate")

    def test_when(self):
        self.assertEqual(when_text({"A": True, "B": False}), "A&!B")


if __name__ == "__main__":
    unittest.main()
