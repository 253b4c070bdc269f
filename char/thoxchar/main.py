# ---------------------------------------------------------------------------
# main.py
# Characterisation of the library at every corner
# ---------------------------------------------------------------------------
import argparse
import os
import sys
import time
import tomllib

from .corners import read_corners
from .errors import CharacteriserError
from .flipflop import characterise_flipflop, read_flipflop
from .latch import NUMERICS, characterise_latch, read_latch
from .lefread import read_macro
from .libread import parse_liberty
from .liberty import library_text
from .logic import parse_function
from .measure import (Bench, Workers, characterise_capacitance, characterise_combinational,
                      characterise_leakage)
from .spice import read_ports
from .verilog import flipflop_module_text, latch_module_text, module_text, physical_module_text

GENERATOR = "char/characterise.py"
KINDS = ("functions", "latch", "flipflop", "physical")


def read_cell_table(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise CharacteriserError(f"{path}: cannot read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise CharacteriserError(f"{path}: not TOML ({error})")


def entry_kind(where, name, entry):
    """functions, latch, flipflop or physical, of which an entry has exactly one."""
    if not isinstance(entry, dict):
        raise CharacteriserError(f"{where}: {name} is not a table")
    kinds = [key for key in KINDS if key in entry]
    unknown = sorted(set(entry) - set(KINDS) - {"drive"})
    if unknown:
        raise CharacteriserError(f"{where}: {name} has unknown keys {', '.join(unknown)}")
    if len(kinds) != 1:
        raise CharacteriserError(f"{where}: {name} needs exactly one of {', '.join(KINDS)}")
    drive = entry.get("drive", 1)
    if isinstance(drive, bool) or not isinstance(drive, (int, float)) or drive <= 0:
        raise CharacteriserError(f"{where}: drive of {name} must be a positive number")
    return kinds[0]


def read_plans(arguments, table, cells):
    """Kind, LEF macro and logic of every cell, checked before any simulation."""
    plans = {}
    for name in cells:
        if name not in table:
            raise CharacteriserError(f"{arguments.cell_table}: no entry for {name}")
        entry = table[name]
        kind = entry_kind(arguments.cell_table, name, entry)
        macro = read_macro(os.path.join(arguments.lef, name + ".lef"), name)
        if kind == "physical":
            plans[name] = {"kind": kind, "macro": macro, "reason": entry["physical"]}
            continue
        plan = {"kind": kind, "macro": macro, "drive": entry.get("drive", 1)}
        if kind == "latch":
            plan["latch"] = read_latch(arguments.cell_table, name, entry, macro.inputs, macro.outputs)
        elif kind == "flipflop":
            plan["flipflop"] = read_flipflop(arguments.cell_table, name, entry, macro.inputs, macro.outputs)
        else:
            texts = entry["functions"]
            if not isinstance(texts, dict) or not all(isinstance(text, str) for text in texts.values()):
                raise CharacteriserError(f"{arguments.cell_table}: functions of {name} must map outputs to text")
            plan["texts"] = texts
            plan["functions"] = {output: parse_function(text) for output, text in texts.items()}
            for output, expression in plan["functions"].items():
                unknown = expression.pins() - set(macro.inputs)
                if output not in macro.outputs or unknown:
                    raise CharacteriserError(f"{arguments.cell_table}: function of {name}.{output} does not fit its pins")
        plans[name] = plan
    return plans


def characterise(arguments):
    corners = read_corners(arguments.limits)
    table = read_cell_table(arguments.cell_table)
    cells = arguments.cells or list(table)
    plans = read_plans(arguments, table, cells)
    workers = Workers(arguments.work, arguments.jobs)

    libraries = {}
    descriptions = {}
    for corner in corners:
        entries = []
        for name in cells:
            plan = plans[name]
            macro = plan["macro"]
            if plan["kind"] == "physical":
                entries.append({"name": name, "area": macro.area})
                descriptions[name] = {"physical": plan["reason"]}
                continue

            netlist = os.path.join(arguments.extracted, name + ".spice")
            ports, devices = read_ports(netlist, name)
            if devices == 0:
                raise CharacteriserError(f"{netlist}: {name} has no transistor")
            for pin in macro.inputs + macro.outputs + [macro.power, macro.ground]:
                if pin not in ports:
                    raise CharacteriserError(f"{netlist}: port {pin} of the LEF is missing")
            bench = Bench(name, corner, netlist, ports, macro.power, macro.ground)
            named = [port for port in ports if port in macro.inputs + macro.outputs]
            started = processor_seconds()
            if plan["kind"] == "latch":
                result = characterise_latch(bench, plan["latch"], plan["drive"], workers)
                entry = {"name": name, "area": macro.area, "inputs": macro.inputs, "outputs": macro.outputs, **result}
                descriptions[name] = {"ports": named, "latch": plan["latch"]}
            elif plan["kind"] == "flipflop":
                result = characterise_flipflop(bench, plan["flipflop"], plan["drive"], workers)
                entry = {"name": name, "area": macro.area, "inputs": macro.inputs, "outputs": macro.outputs, **result}
                descriptions[name] = {"ports": named, "flipflop": plan["flipflop"]}
            else:
                leakage = characterise_leakage(bench, macro.inputs, workers)
                capacitance = characterise_capacitance(bench, macro.inputs, plan["functions"], workers)
                # Gear steps as the latch takes them: on a multiplexer arc
                # within 2.2% of steps held under a tenth of the ramp, and
                # five times faster.
                arcs = characterise_combinational(bench, macro.inputs, plan["functions"], plan["drive"], workers, leakage,
                                                  numerics=NUMERICS)
                entry = {"name": name, "area": macro.area, "inputs": macro.inputs, "outputs": macro.outputs,
                         "functions": plan["texts"], "leakage": leakage, "capacitance": capacitance, "arcs": arcs}
                descriptions[name] = {"ports": named, "inputs": macro.inputs, "outputs": macro.outputs,
                                      "functions": plan["texts"]}
            for arc in entry["arcs"]:
                for note in arc.notes:
                    print(f"{name} {corner.name} {arc.pin}->{arc.output}: {note}")
            print(f"{name} {corner.name}: {processor_seconds() - started:.1f} s of processor time")
            entries.append(entry)
        libraries[corner] = library_text(corner, entries, GENERATOR)

    # Verilog from the Liberty just written, typical corner first
    parsed = [parse_liberty(libraries[corner]) for corner in corners]
    modules = {}
    for name in cells:
        description = descriptions[name]
        if "physical" in description:
            modules[name] = physical_module_text(name, description["physical"], GENERATOR)
        elif "latch" in description:
            modules[name] = latch_module_text(name, description["ports"], description["latch"], parsed, GENERATOR)
        elif "flipflop" in description:
            modules[name] = flipflop_module_text(name, description["ports"], description["flipflop"], parsed,
                                                 GENERATOR)
        else:
            modules[name] = module_text(name, description["inputs"], description["outputs"],
                                        description["functions"], parsed, GENERATOR)

    # Nothing is written unless every corner and cell succeeded
    os.makedirs(arguments.lib_out, exist_ok=True)
    os.makedirs(arguments.verilog_out, exist_ok=True)
    for corner in corners:
        write_file(os.path.join(arguments.lib_out, corner.library_name + ".lib"), libraries[corner])
    for name, text in modules.items():
        write_file(os.path.join(arguments.verilog_out, name + ".v"), text)


def processor_seconds():
    """User and system time of this process and of the ngspice runs it waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def write_file(path, text):
    part = path + ".part"
    with open(part, "w") as file:
        file.write(text)
    os.replace(part, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the thoxgrid cells with ngspice.")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every cell of the cell table)")
    parser.add_argument("--limits", default="signoff/thoxgrid.limits.toml")
    parser.add_argument("--cell-table", default="char/cells.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--lib-out", default="build/lib")
    parser.add_argument("--verilog-out", default="build/verilog")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        characterise(arguments)
    except CharacteriserError as error:
        print(f"characterise: {error}", file=sys.stderr)
        print("characterise: no Liberty or Verilog written", file=sys.stderr)
        return 1
    print(f"characterise: done in {time.monotonic() - start:.1f} s")
    return 0
