#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gate_level.py
# Icarus run of a block's testbench on a netlist
# ---------------------------------------------------------------------------
import argparse
import collections
import glob
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TESTBENCH = os.path.join(ROOT, "block", "tb_thx_cfgreg16.v")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1",
            "always", "initial", "begin", "end", "if", "else", "case", "casez", "casex", "for", "while", "repeat",
            "forever", "function", "task", "parameter", "localparam", "integer", "real", "logic", "genvar"}


def modules(text):
    """Names of the modules and primitives that a Verilog text defines."""
    return set(re.findall(r"^\s*(?:module|primitive)\s+([A-Za-z_]\w*)", text, re.M))


def instance_counts(text):
    """Instances of each module that a structural netlist instantiates."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    found = re.findall(r"^\s*([A-Za-z_]\w*)\s+(?:\\\S+|[A-Za-z_][\w$]*)\s*\(", text, re.M)
    return collections.Counter(name for name in found if name not in KEYWORDS)


def instanced_cells(text):
    """Names of the modules that a structural netlist instantiates."""
    return set(instance_counts(text))


def missing_models(netlist_text, model_texts):
    """Cells of the netlist that neither it nor a model defines, sorted."""
    defined = modules(netlist_text)
    for text in model_texts:
        defined |= modules(text)
    return sorted(instanced_cells(netlist_text) - defined)


def run(netlist, patch=None, testbench=TESTBENCH):
    """Returns (passed, log); models come from verilog/, patched in a copy."""
    if not os.path.isfile(netlist):
        return False, f"gate-level: no netlist {netlist}"
    if not os.path.isfile(testbench):
        return False, f"gate-level: no testbench {testbench}"
    with tempfile.TemporaryDirectory() as folder:
        shutil.copytree(os.path.join(ROOT, "verilog"), os.path.join(folder, "verilog"))
        if patch:
            with open(patch) as text:
                applied = subprocess.run(["patch", "-p1", "-d", folder, "--batch", "--silent"], stdin=text,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            if applied.returncode != 0:
                return False, f"gate-level: patch {patch} does not apply:\n{applied.stdout}"

        models = sorted(glob.glob(os.path.join(folder, "verilog", "*.v")))
        with open(netlist) as text:
            netlist_text = text.read()
        if not modules(netlist_text):
            return False, f"gate-level: {netlist} defines no module"
        model_texts = []
        for model in models:
            with open(model) as text:
                model_texts.append(text.read())
        missing = missing_models(netlist_text, model_texts)
        if missing:
            return False, f"gate-level: no model in verilog/ for {', '.join(missing)}"

        program = os.path.join(folder, "bench.vvp")
        compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", program, testbench, netlist] + models,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if compiled.returncode != 0:
            return False, f"gate-level: iverilog failed:\n{compiled.stdout}"
        simulated = subprocess.run(["vvp", "-n", program], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log = simulated.stdout
        passed = simulated.returncode == 0 and re.search(r"^gate-level: [1-9]\d* checks passed$", log, re.M) is not None
        return passed, log


def main():
    parser = argparse.ArgumentParser(description="Gate-level test of a block.")
    parser.add_argument("netlist")
    parser.add_argument("--patch", help="a deliberate test bug applied to a copy of verilog/")
    parser.add_argument("--testbench", default=TESTBENCH, help="default: thx_cfgreg16's")
    arguments = parser.parse_args()
    passed, log = run(arguments.netlist, arguments.patch, arguments.testbench)
    print(log.strip())
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
