#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# final_figures.py
# Flow's final figures against a separate OpenROAD reading
# ---------------------------------------------------------------------------
import argparse
import collections
import json
import os
import re
import subprocess
import sys
import time

ROOT   = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "block", "final_figures.tcl")
TT_LIB = os.path.join(ROOT, "build", "lib", "thoxgrid_tt_3p30V_25C.lib")
SS_LIB = os.path.join(ROOT, "build", "lib", "thoxgrid_ss_3p00V_125C.lib")
SET_RC = os.path.join(ROOT, "platform", "setRC.tcl")

sys.path.insert(0, os.path.join(ROOT, "block"))

import gate_level  # noqa: E402

CORNERS      = ("ss", "tt")
SLOW_CORNER  = "ss"
SETUP_KEY    = "finish__timing__setup__ws"
WIRE_KEY     = "detailedroute__route__wirelength"
WIRE_SHARE   = 0.02
SLACK_SHARE  = 0.02
SLACK_FLOOR  = 0.05
THREADS      = 2
TIME_LIMIT_S = 600

NUMBER   = re.compile(r"-?\d+(?:\.\d+)?")


class FiguresError(Exception):
    pass


# ===========================================================================
# Readers
# ===========================================================================
def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FiguresError(f"cannot read {path}: {error.strerror}")


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FiguresError(f"{path} is no JSON: {error.msg} at line {error.lineno}")


def metric(report, key, path):
    if key not in report:
        raise FiguresError(f"no {key} in {path}")
    value = report[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FiguresError(f"{key} in {path} is not a number: {value!r}")
    return float(value)


def netlist_counts(text):
    """Instances per cell name of a structural netlist."""
    return gate_level.instance_counts(text)


def def_counts(text):
    """Components per master of a DEF, checked against its declared count."""
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.M | re.S)
    if section is None:
        raise FiguresError("DEF has no COMPONENTS section")
    masters = re.findall(r"^\s*-\s+\S+\s+(\S+)", section.group(2), re.M)
    if len(masters) != int(section.group(1)):
        raise FiguresError(f"DEF declares {section.group(1)} components and lists {len(masters)}")
    return collections.Counter(masters)


def flow_slacks(report, path):
    """The flow's worst setup slack, and per corner where the report has it."""
    slacks = {"worst": metric(report, SETUP_KEY, path)}
    for corner in CORNERS:
        key = f"{SETUP_KEY}__corner:{corner}"
        if key in report:
            slacks[corner] = metric(report, key, path)
    return slacks


def flow_figures(folder):
    """Figures that the flow wrote for one form folder."""
    report_path = os.path.join(folder, "logs", "6_report.json")
    route_path  = os.path.join(folder, "logs", "5_2_route.json")
    return {
        "netlist":     netlist_counts(read_text(os.path.join(folder, "6_final.v"))),
        "components":  def_counts(read_text(os.path.join(folder, "6_final.def"))),
        "setup_ws":    flow_slacks(read_json(report_path), report_path),
        "wire_length": metric(read_json(route_path), WIRE_KEY, route_path),
    }


# ===========================================================================
# Separate OpenROAD run
# ===========================================================================
def parse_figures(text):
    """Figures from the lines of final_figures.tcl."""
    cells, kinds, slacks, wire_length, ended = {}, {}, {}, None, False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "final_figures":
            continue
        if ended:
            raise FiguresError(f"figure after the end line: {line!r}")
        if len(fields) == 5 and fields[1] == "cell" and fields[3].isdigit() and fields[4] in ("logic", "physical"):
            if fields[2] in cells:
                raise FiguresError(f"master {fields[2]} given twice")
            cells[fields[2]] = int(fields[3])
            kinds[fields[2]] = fields[4]
        elif len(fields) == 4 and fields[1] == "setup_ws" and fields[2] in CORNERS and NUMBER.fullmatch(fields[3]):
            if fields[2] in slacks:
                raise FiguresError(f"corner {fields[2]} given twice")
            slacks[fields[2]] = float(fields[3])
        elif len(fields) == 3 and fields[1] == "wire_length" and NUMBER.fullmatch(fields[2]):
            if wire_length is not None:
                raise FiguresError("wire length given twice")
            wire_length = float(fields[2])
        elif fields == ["final_figures", "end"]:
            ended = True
        else:
            raise FiguresError(f"garbled line: {line!r}")

    if not ended:
        raise FiguresError("the figures stop before their end line")
    if not cells:
        raise FiguresError("no cell count")
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FiguresError(f"no setup slack at {', '.join(missing)}")
    if wire_length is None:
        raise FiguresError("no wire length")
    return {"cells": cells, "kinds": kinds, "setup_ws": slacks, "wire_length": wire_length}


def rerun(folder, openroad="openroad", tt_lib=TT_LIB, ss_lib=SS_LIB, set_rc=SET_RC):
    """Returns (figures, seconds) of final_figures.tcl on a form folder."""
    environment = dict(os.environ, OMP_NUM_THREADS=str(THREADS),
                       FIGURES_ODB=os.path.join(folder, "6_final.odb"),
                       FIGURES_SDC=os.path.join(folder, "6_final.sdc"),
                       FIGURES_TT_LIB=tt_lib, FIGURES_SS_LIB=ss_lib, FIGURES_RC=set_rc)
    command = [openroad, "-threads", str(THREADS), "-exit", "-no_init", SCRIPT]
    start = time.monotonic()
    try:
        finished = subprocess.run(command, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                  text=True, timeout=TIME_LIMIT_S)
    except FileNotFoundError:
        raise FiguresError(f"no {openroad} to run")
    except subprocess.TimeoutExpired:
        raise FiguresError(f"openroad ran past {TIME_LIMIT_S} s")
    seconds = time.monotonic() - start
    if finished.returncode != 0:
        tail = "\n".join((finished.stdout + finished.stderr).strip().splitlines()[-10:])
        raise FiguresError(f"openroad exits with {finished.returncode}:\n{tail}")
    return parse_figures(finished.stdout), seconds


# ===========================================================================
# Comparison
# ===========================================================================
def within(flow, ours, share, floor=0.0):
    return abs(ours - flow) <= max(share * abs(flow), floor)


def worst_corner(slacks):
    """Corner of the lowest slack; a tie goes to the earlier of CORNERS."""
    return min(CORNERS, key=lambda corner: (slacks[corner], CORNERS.index(corner)))


def compare(flow, ours):
    """Returns (rows, failures); a row is figure, source, flow, rerun, verdict."""
    rows, failures = [], []

    def row(figure, source, flow_value, our_value, good):
        rows.append((figure, source, flow_value, our_value, "ok" if good else "DIFFERS"))
        if not good:
            failures.append(figure)

    # Cell counts
    # Taps and fillers are left out of 6_final.v, so their counts come from
    # 6_final.def, and the netlist must hold none of them.
    masters = set(ours["cells"]) | set(flow["netlist"]) | set(flow["components"])
    for master in sorted(masters):
        count = ours["cells"].get(master, 0)
        kind  = ours["kinds"].get(master, "logic" if flow["netlist"][master] else "physical")
        if kind == "physical":
            good = flow["components"][master] == count and flow["netlist"][master] == 0
            row(f"cells {master}", "6_final.def", str(flow["components"][master]), str(count), good)
        else:
            row(f"cells {master}", "6_final.v", str(flow["netlist"][master]), str(count),
                flow["netlist"][master] == count)

    # Setup slack
    # finish__timing__setup__ws is the worst over both corners, so it is
    # set against the rerun's worst corner, which must be the slow one for
    # the ss slack to have a flow figure at all.
    slacks = ours["setup_ws"]
    worst = worst_corner(slacks)
    for corner in CORNERS:
        figure = f"setup ws {corner} (ns)"
        if corner in flow["setup_ws"]:
            row(figure, f"{SETUP_KEY}__corner:{corner}", f"{flow['setup_ws'][corner]:.4f}", f"{slacks[corner]:.4f}",
                within(flow["setup_ws"][corner], slacks[corner], SLACK_SHARE, SLACK_FLOOR))
        elif corner == worst:
            row(figure, SETUP_KEY, f"{flow['setup_ws']['worst']:.4f}", f"{slacks[corner]:.4f}",
                within(flow["setup_ws"]["worst"], slacks[corner], SLACK_SHARE, SLACK_FLOOR))
        else:
            rows.append((figure, "-", "-", f"{slacks[corner]:.4f}", ""))
    if worst != SLOW_CORNER:
        failures.append(f"worst setup corner is {worst}, not {SLOW_CORNER}")

    # Wire length
    row("wire length (um)", WIRE_KEY, f"{flow['wire_length']:.0f}", f"{ours['wire_length']:.3f}",
        within(flow["wire_length"], ours["wire_length"], WIRE_SHARE))
    return rows, failures


def table(rows):
    header = ("figure", "flow source", "flow", "rerun", "")
    widths = [max(len(line[column]) for line in [header] + rows) for column in range(5)]
    lines = []
    for line in [header] + rows:
        lines.append(f"{line[0]:<{widths[0]}}  {line[1]:<{widths[1]}}  {line[2]:>{widths[2]}}  "
                     f"{line[3]:>{widths[3]}}  {line[4]}".rstrip())
    return "\n".join(lines)


def check(folder, openroad="openroad", tt_lib=TT_LIB, ss_lib=SS_LIB, set_rc=SET_RC):
    """Returns (passed, report) for one form folder."""
    try:
        for name in ("6_final.odb", "6_final.sdc"):
            if not os.path.isfile(os.path.join(folder, name)):
                raise FiguresError(f"no {name} in {folder}")
        flow = flow_figures(folder)
        ours, seconds = rerun(folder, openroad, tt_lib, ss_lib, set_rc)
    except FiguresError as error:
        return False, f"final figures: FAIL {error}"
    rows, failures = compare(flow, ours)
    verdict = "final figures: PASS" if not failures else f"final figures: FAIL {'; '.join(failures)}"
    return not failures, f"{table(rows)}\nopenroad run {seconds:.1f} s\n{verdict}"


def main():
    parser = argparse.ArgumentParser(description="Final figures of a form folder against a separate OpenROAD run.")
    parser.add_argument("folder", help="a form folder, such as build/event_counter/plain")
    parser.add_argument("--openroad", default="openroad")
    parser.add_argument("--tt-lib", default=TT_LIB)
    parser.add_argument("--ss-lib", default=SS_LIB)
    parser.add_argument("--rc", default=SET_RC, help="the platform's setRC.tcl")
    arguments = parser.parse_args()
    passed, report = check(arguments.folder, arguments.openroad, arguments.tt_lib, arguments.ss_lib, arguments.rc)
    print(report)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
