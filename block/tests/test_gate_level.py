# ---------------------------------------------------------------------------
# test_gate_level.py
# Routed thx_cfgreg16 against its testbench, and the runner's model check
# ---------------------------------------------------------------------------
import os
import sys
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "block"))

import gate_level  # noqa: E402

ROUTED = os.path.join(ROOT, "build", "block", "6_final.v")
FAULTS = os.path.join(ROOT, "tests", "faults")
CASES = os.path.join(ROOT, "tests", "cases", "block")

ROUTED_STYLE = """module thx_cfgreg16 (shift_clk,
    cfg);
 input shift_clk;
 output [15:0] cfg;

 wire [14:0] chain;

 thx_sdtdff_1 bit0_shift (.CLK(shift_clk),
    .D(shift_in),
    .Q(chain[0]));
 thx_inv_1 \\bit0/high  (.A(cfg_n[0]),
    .Y(cfg[0]));
 // thx_commented_1 old (.A(a), .Y(b));
 /* thx_blocked_1 old (.A(a),
    .Y(b)); */
endmodule
"""


class GateLevelTest(unittest.TestCase):
    def test_routed_netlist_passes(self):
        passed, log = gate_level.run(ROUTED)
        self.assertTrue(passed, log)

    def test_wrong_inverter_model_fails(self):
        passed, log = gate_level.run(ROUTED, os.path.join(FAULTS, "inv_model_buffer.patch"))
        self.assertFalse(passed, log)
        self.assertIn("checks failed", log)

    def test_exchanged_mux_inputs_fail(self):
        passed, log = gate_level.run(ROUTED, os.path.join(FAULTS, "mux_swapped_model.patch"))
        self.assertFalse(passed, log)
        self.assertIn("checks failed", log)

    def test_missing_netlist_fails(self):
        passed, log = gate_level.run(os.path.join(ROOT, "build", "block", "absent.v"))
        self.assertFalse(passed, log)

    def test_cell_without_model_fails(self):
        passed, log = gate_level.run(os.path.join(CASES, "unknown_cell.v"))
        self.assertFalse(passed, log)
        self.assertIn("no model in verilog/ for thx_nocell_1", log)

    def test_netlist_without_module_fails(self):
        passed, log = gate_level.run(os.path.join(CASES, "no_module.v"))
        self.assertFalse(passed, log)
        self.assertIn("defines no module", log)

    def test_patch_that_does_not_apply_fails(self):
        passed, log = gate_level.run(ROUTED, os.path.join(ROOT, "tests", "cases", "block", "stale.patch"))
        self.assertFalse(passed, log)
        self.assertIn("does not apply", log)


class ModelCheckTest(unittest.TestCase):
    def test_instances_of_a_routed_netlist(self):
        self.assertEqual(gate_level.instanced_cells(ROUTED_STYLE), {"thx_sdtdff_1", "thx_inv_1"})

    def test_every_cell_with_a_model(self):
        models = ["module thx_inv_1 (A, Y);\nendmodule\n", "module thx_sdtdff_1 (CLK, D, Q);\nendmodule\n"]
        self.assertEqual(gate_level.missing_models(ROUTED_STYLE, models), [])

    def test_primitive_counts_as_a_model(self):
        models = ["module thx_inv_1 (A, Y);\nendmodule\n", "primitive thx_sdtdff_1 (Q, CLK, D);\nendprimitive\n"]
        self.assertEqual(gate_level.missing_models(ROUTED_STYLE, models), [])

    def test_missing_models_in_either_order(self):
        self.assertEqual(gate_level.missing_models(ROUTED_STYLE, ["module thx_inv_1 (A, Y);\nendmodule\n"]),
                         ["thx_sdtdff_1"])
        self.assertEqual(gate_level.missing_models(ROUTED_STYLE, ["module thx_sdtdff_1 (CLK, D, Q);\nendmodule\n"]),
                         ["thx_inv_1"])
        self.assertEqual(gate_level.missing_models(ROUTED_STYLE, []), ["thx_inv_1", "thx_sdtdff_1"])

    def test_behavioural_code_is_no_instance(self):
        rtl = "module counter (clk);\n always @(posedge clk) begin\n  if (reset) count <= 0;\n  else if (enable) count <= count + 1;\n end\nendmodule\n"
        self.assertEqual(gate_level.instanced_cells(rtl), set())
        self.assertEqual(gate_level.instanced_cells(rtl + "thx_inv_1 invert (.A(a), .Y(y));\n"), {"thx_inv_1"})

    def test_model_named_in_a_comment_does_not_count(self):
        models = ["// module thx_sdtdff_1 (CLK, D, Q);\nmodule thx_inv_1 (A, Y);\nendmodule\n"]
        self.assertEqual(gate_level.missing_models(ROUTED_STYLE, models), ["thx_sdtdff_1"])


if __name__ == "__main__":
    unittest.main()
