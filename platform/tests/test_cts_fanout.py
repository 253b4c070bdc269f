# ---------------------------------------------------------------------------
# test_cts_fanout.py
# Leaf fanout limit around clock tree synthesis
# ---------------------------------------------------------------------------
import os
import subprocess
import tempfile
import unittest

from tests.test_platform_checks import SITES, TECH
from tests.test_platform_views import PLATFORM, ROOT

NETLIST = """module fanout_case (clk, d, q);
  input clk;
  input d;
  output q;
  thx_dff_1 first (.CLK(clk), .D(d), .Q(q));
endmodule
"""


def limits(design_limit=None, cts_limit="6", skip_pre=False):
    """Fanout limits before, during and after the clock tree, as the platform's scripts leave them.
    Each script is sourced inside a procedure, as the flow does."""
    with tempfile.TemporaryDirectory() as folder:
        netlist = os.path.join(folder, "fanout_case.v")
        with open(netlist, "w") as handle:
            handle.write(NETLIST)
        script = os.path.join(folder, "run.tcl")
        with open(script, "w") as handle:
            handle.write(f"""read_lef {TECH}
read_lef {SITES}
read_lef {os.path.join(ROOT, "lef", "thx_dff_1.lef")}
read_liberty {os.path.join(ROOT, "lib", "thoxgrid_tt_3p30V_25C.lib")}
read_verilog {netlist}
link_design fanout_case
{"" if design_limit is None else f"set_max_fanout {design_limit} [current_design]"}
puts "limit before [sta::max_fanout_check_limit]"
proc step {{ name }} {{
  source {PLATFORM}/$name
}}
{"" if skip_pre else "step pre_cts.tcl"}
puts "limit during [sta::max_fanout_check_limit]"
step post_cts.tcl
puts "limit after [sta::max_fanout_check_limit]"
""")
        environment = dict(os.environ, THOXGRID_CTS_FANOUT=cts_limit)
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", script],
                                env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise AssertionError(result.stdout)
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("limit "):
            _, stage, value = line.split()
            values[stage] = float(value)
    return values


class CtsFanoutTest(unittest.TestCase):
    def test_no_limit_of_the_design(self):
        values = limits()
        self.assertEqual(values["during"], 6)
        self.assertGreater(values["after"], 1e29)

    def test_tighter_design_limit_kept(self):
        values = limits(design_limit=4)
        self.assertEqual((values["during"], values["after"]), (4, 4))

    def test_looser_design_limit_restored(self):
        values = limits(design_limit=8)
        self.assertEqual((values["during"], values["after"]), (6, 8))

    def test_limit_just_past_the_design_limit(self):
        self.assertEqual(limits(design_limit=6, cts_limit="7")["during"], 6)
        self.assertEqual(limits(design_limit=7, cts_limit="6")["during"], 6)

    def test_post_without_pre_fails(self):
        with self.assertRaisesRegex(AssertionError, "pre_cts.tcl did not run"):
            limits(skip_pre=True)

    def test_garbled_limit_fails(self):
        for garbled in ("six", "0", "2.5", ""):
            with self.subTest(limit=garbled):
                with self.assertRaisesRegex(AssertionError, "must be a whole number"):
                    limits(cts_limit=garbled)


if __name__ == "__main__":
    unittest.main()
