#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# table_shift.py
# One table point of two Liberty files side by side
# ---------------------------------------------------------------------------
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))

from thoxchar.errors import CharacteriserError  # noqa: E402
from thoxchar.libread import parse_liberty, read_table  # noqa: E402
from thoxchar.tables import bilinear  # noqa: E402

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def read_library(path):
    try:
        with open(path) as handle:
            return parse_liberty(handle.read())
    except OSError as error:
        raise CharacteriserError(f"cannot read {path}: {error.strerror}")


def point(library, cell, pin, related, slew_ns, load_pf):
    """Delays and transitions of one arc at one point, in ns."""
    timings = [timing for timing in library.one("cell", cell).one("pin", pin).find("timing")
               if timing.attributes.get("related_pin") == related]
    if not timings:
        raise CharacteriserError(f"{cell} has no arc from {related} to {pin}")
    values = {}
    for quantity in QUANTITIES:
        tables = [timing.one(quantity) for timing in timings if timing.find(quantity)]
        if not tables:
            raise CharacteriserError(f"{cell} {related} to {pin} has no {quantity}")
        values[quantity] = max(bilinear(*read_table(table), slew_ns, load_pf) for table in tables)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="One table point of two Liberty files.")
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("arcs", nargs="+", help="CELL:RELATED:PIN")
    parser.add_argument("--slew", type=float, default=0.1)
    parser.add_argument("--load", type=float, default=0.004)
    arguments = parser.parse_args(argv)
    try:
        before, after = read_library(arguments.before), read_library(arguments.after)
        print(f"{'arc':<28} {'quantity':<16} {'before':>9} {'after':>9} {'change':>8}")
        for arc in arguments.arcs:
            cell, related, pin = arc.split(":")
            old = point(before, cell, pin, related, arguments.slew, arguments.load)
            new = point(after, cell, pin, related, arguments.slew, arguments.load)
            for quantity in QUANTITIES:
                change = 100 * (new[quantity] / old[quantity] - 1)
                print(f"{arc:<28} {quantity:<16} {1000 * old[quantity]:8.1f}p {1000 * new[quantity]:8.1f}p "
                      f"{change:+7.1f}%")
    except (CharacteriserError, ValueError) as error:
        print(f"table_shift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
