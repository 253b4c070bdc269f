#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# map_design.py
# Maps RTL onto one Liberty with Yosys and ABC
# ---------------------------------------------------------------------------
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile

CELL = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z_][\w$]*)"?\s*\)', re.M)
TIME_LIMIT_S = 600


class MapError(Exception):
    pass


def library_cells(liberty):
    try:
        with open(liberty, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise MapError(f"cannot read {liberty}: {error.strerror}")
    cells = CELL.findall(text)
    if not cells:
        raise MapError(f"{liberty} declares no cell")
    return set(cells)


def yosys_script(design, top, liberty, dont_use, stat_path):
    excluded = " ".join(f"-dont_use {cell}" for cell in dont_use)
    return "; ".join([
        f"read_verilog -sv {design}",
        f"synth -top {top}",
        f"dfflibmap -liberty {liberty} {excluded}",
        f"abc -liberty {liberty} {excluded}",
        "opt_clean -purge",
        f"tee -q -o {stat_path} stat -json -liberty {liberty}",
    ])


def mapped_cells(stat_path, top):
    try:
        with open(stat_path, encoding="utf-8") as handle:
            report = json.load(handle)
        return report["modules"]["\\" + top]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MapError(f"no cell count for {top} in the stat report ({error})")


def map_design(design, top, liberty, dont_use=(), work=None):
    """Cell counts of the mapped design, by cell."""
    cells = library_cells(liberty)
    for cell in dont_use:
        if cell not in cells:
            raise MapError(f"dont_use cell {cell} is not in {liberty}")

    with tempfile.TemporaryDirectory(dir=work) as folder:
        stat_path = os.path.join(folder, "stat.json")
        environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
        try:
            run = subprocess.run(["yosys", "-q", "-l", os.path.join(folder, "yosys.log"),
                                  "-p", yosys_script(design, top, liberty, dont_use, stat_path)],
                                 capture_output=True, text=True, env=environment, timeout=TIME_LIMIT_S)
        except FileNotFoundError:
            raise MapError("yosys is not on PATH")
        except subprocess.TimeoutExpired:
            raise MapError(f"yosys did not finish within {TIME_LIMIT_S} s")
        output = run.stdout + run.stderr
        if run.returncode != 0 or "ABC failed" in output or "Assertion" in output:
            tail = "\n".join(output.strip().splitlines()[-5:])
            raise MapError(f"yosys exited with {run.returncode}:\n{tail}")
        counts = mapped_cells(stat_path, top)

    if not counts:
        raise MapError(f"{top} mapped to no cell")
    foreign = sorted(cell for cell in counts if cell not in cells)
    if foreign:
        raise MapError("cells outside the library: " + ", ".join(f"{cell} ({counts[cell]})" for cell in foreign))
    banned = sorted(cell for cell in counts if cell in dont_use)
    if banned:
        raise MapError("dont_use cells in the netlist: " + ", ".join(f"{cell} ({counts[cell]})" for cell in banned))
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Maps a design onto Liberty files with Yosys and ABC.")
    parser.add_argument("design")
    parser.add_argument("top")
    parser.add_argument("--liberty", required=True, action="append")
    parser.add_argument("--dont-use", action="append", default=[])
    arguments = parser.parse_args(argv)

    failed = False
    for liberty in arguments.liberty:
        try:
            counts = map_design(arguments.design, arguments.top, liberty, arguments.dont_use)
        except MapError as error:
            print(f"map {os.path.basename(liberty)}: FAIL {error}")
            failed = True
            continue
        listing = ", ".join(f"{cell} {count}" for cell, count in sorted(counts.items()))
        print(f"map {os.path.basename(liberty)}: PASS {sum(counts.values())} cells ({listing})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
