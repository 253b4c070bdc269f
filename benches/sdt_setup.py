#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sdt_setup.py
# Setup record of thx_sdtlat_1 at a corner
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))

from thoxchar.corners import Corner, read_corners  # noqa: E402
from thoxchar.errors import CharacteriserError  # noqa: E402
from thoxchar.latch import (CONSTRAINT_SLEWS_NS, characterise_states, read_latch, reference_deck,  # noqa: E402
                            reference_delay, search_limit, setup_search)
from thoxchar.lefread import read_macro  # noqa: E402
from thoxchar.measure import RAMP_PER_SLEW  # noqa: E402
from thoxchar.measure import Bench, Workers  # noqa: E402
from thoxchar.spice import read_ports  # noqa: E402
from thoxchar.tables import LOADS_PF  # noqa: E402

CELL = "thx_sdtlat_1"

# The fast corner is not one of the specification's, so it is named here.
FAST = Corner("ff", "ff", 3.6, -40)


def schematic_netlist(folder):
    """The CDL with its M elements as X calls of the kit's model subcircuits."""
    with open(os.path.join(ROOT, "cells", CELL + ".cdl")) as file:
        text = file.read()
    path = os.path.join(folder, CELL + ".schematic.spice")
    with open(path, "w") as file:
        file.write(re.sub(r"(?m)^M", "XM", text))
    return path


def setup_table(bench, latch, workers, held, load):
    """Setup searches as the characteriser runs them, without hold and width."""
    references = {}
    decks = [(f"reference_{'r' if rising else 'f'}_{slew:g}".replace(".", "p"),
              *reference_deck(bench, latch, held, "data", rising, slew, load))
             for rising in (True, False) for slew in CONSTRAINT_SLEWS_NS]
    plans = [(rising, slew) for rising in (True, False) for slew in CONSTRAINT_SLEWS_NS]
    for plan, values in zip(plans, workers.run(decks)):
        references[plan] = reference_delay(values, f"reference at slew {plan[1]:g} ns")

    searches, decks = [], []
    for rising in (True, False):
        for data_slew in CONSTRAINT_SLEWS_NS:
            for enable_slew in CONSTRAINT_SLEWS_NS:
                reference = references[(rising, data_slew)]
                span = (data_slew + enable_slew) * RAMP_PER_SLEW / 2 + 2 * reference
                text, keys = setup_search(bench, latch, rising, data_slew, enable_slew, reference, -span, span, load)
                searches.append((rising, data_slew, enable_slew, -span, span))
                decks.append((f"setup_{'r' if rising else 'f'}_{data_slew:g}_{enable_slew:g}".replace(".", "p"), text, keys))
    return {(rising, data_slew, enable_slew): search_limit(values, low, high)
            for (rising, data_slew, enable_slew, low, high), values in zip(searches, workers.run(decks))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Setup times of thx_sdtlat_1 at one corner.")
    parser.add_argument("corner", help="tt or ss (the specification's), or ff")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic, not the extracted cell")
    parser.add_argument("--netlist", help="extracted netlist (default build/extracted/thx_sdtlat_1.spice)")
    parser.add_argument("--lef", default=os.path.join(ROOT, "build", "lef", CELL + ".lef"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "sdt_setup"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    corners = {corner.name: corner for corner in read_corners(os.path.join(ROOT, "signoff", "thoxgrid.limits.toml"))}
    corners[FAST.name] = FAST
    if arguments.corner not in corners:
        print(f"sdt_setup: no corner {arguments.corner}", file=sys.stderr)
        return 2
    corner = corners[arguments.corner]

    try:
        work = os.path.join(arguments.work, f"{corner.name}_{'schematic' if arguments.schematic else 'extracted'}")
        os.makedirs(work, exist_ok=True)
        extracted = arguments.netlist or os.path.join(ROOT, "build", "extracted", CELL + ".spice")
        netlist = schematic_netlist(work) if arguments.schematic else extracted
        ports, _ = read_ports(netlist, CELL)
        macro = read_macro(arguments.lef, CELL)
        with open(os.path.join(ROOT, "char", "cells.toml"), "rb") as file:
            entry = tomllib.load(file)[CELL]
        latch = read_latch("char/cells.toml", CELL, entry, macro.inputs, macro.outputs)

        bench = Bench(CELL, corner, netlist, ports, macro.power, macro.ground)
        workers = Workers(work, arguments.jobs)
        _, held = characterise_states(bench, latch, workers)
        load = LOADS_PF[0] * entry.get("drive", 1)
        setup = setup_table(bench, latch, workers, held, load)
    except (CharacteriserError, OSError, KeyError) as error:
        print(f"sdt_setup: {error}", file=sys.stderr)
        return 1

    print(f"{CELL} setup against the falling edge of G, {corner.name} (mos_{corner.process}, {corner.vdd:g} V, "
          f"{corner.temp:g} C), {'schematic' if arguments.schematic else 'extracted'} netlist, in ps")
    print("data slew  G slew   D rise   D fall   slower edge")
    for i, data_slew in enumerate(CONSTRAINT_SLEWS_NS):
        for j, enable_slew in enumerate(CONSTRAINT_SLEWS_NS):
            rise = setup[(True, data_slew, enable_slew)] * 1000
            fall = setup[(False, data_slew, enable_slew)] * 1000
            print(f"{data_slew:9g}  {enable_slew:6g}  {rise:7.0f}  {fall:7.0f}  {max(rise, fall):7.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
