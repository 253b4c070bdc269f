#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wiring.py
# Wiring capacitance of named nodes of an extracted cell
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

CELL   = "thx_sdtdff_1"
GROUND = ("VDD", "VSS", "0")
NODES  = ("M_A", "M_B", "M_QN1", "M_QN2", "S_A", "S_B", "S_QN1", "S_QN2")
TWINS  = (("M_A", "M_B"), ("M_QN1", "M_QN2"), ("S_A", "S_B"), ("S_QN1", "S_QN2"))

# SPICE ignores letters after the scale factor.  They are refused here, so
# that a garbled value cannot pass for a unit.
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
SCALE  = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class WiringError(Exception):
    pass


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise WiringError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE[match.group(2).lower() if match.group(2) else None]


def cell_lines(path, cell):
    """Lines of the cell's subcircuit, continuations joined, without comments."""
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise WiringError(f"cannot read the extracted netlist {path}: {error.strerror}")

    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    inside, found = False, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, []
        elif words[0].lower() == ".ends" and inside:
            return found
        elif inside:
            found.append(line)
    if found is None:
        raise WiringError(f"{path}: no subcircuit {cell}")
    raise WiringError(f"{path}: subcircuit {cell} has no .ends")


def capacitors(path, cell=CELL):
    """(name, first net, second net, farads) of every capacitor of the cell."""
    found = []
    for line in cell_lines(path, cell):
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise WiringError(f"{path}: capacitor line '{line}' is not NAME NET NET VALUE")
        name, first, second, value = words
        try:
            farads = spice_number(value)
        except WiringError as error:
            raise WiringError(f"{path}: capacitor {name}: {error}")
        if farads < 0:
            raise WiringError(f"{path}: capacitor {name} is negative ({value})")
        if first.lower() == second.lower():
            raise WiringError(f"{path}: capacitor {name} joins {first} to itself")
        found.append((name, first, second, farads))
    return found


# ---------------------------------------------------------------------------
# Sums
# ---------------------------------------------------------------------------

def node_wiring(found, node, ground=GROUND):
    """Total, ground and coupling capacitance of a node in fF, with the
    coupling to each partner.  The supplies count as ground, and SPICE names
    are matched without regard to case."""
    key = node.lower()
    grounded = {name.lower() for name in ground}
    partners = {}
    to_ground = 0.0
    hits = 0
    for _, first, second, farads in found:
        if key not in (first.lower(), second.lower()):
            continue
        hits += 1
        other = second if first.lower() == key else first
        if other.lower() in grounded:
            to_ground += farads * 1e15
        else:
            name = other.upper()
            partners[name] = partners.get(name, 0.0) + farads * 1e15
    if not hits:
        raise WiringError(f"no capacitor on node {node}")
    coupling = sum(partners.values())
    return {"total": to_ground + coupling, "ground": to_ground, "coupling": coupling, "partners": partners}


def cell_total(found):
    return sum(farads for *_, farads in found) * 1e15


def report(path, cell, found, nodes, twins):
    sums = {node: node_wiring(found, node) for node in nodes}
    twin_of = {}
    for first, second in twins:
        twin_of[first.upper()], twin_of[second.upper()] = second.upper(), first.upper()

    lines = [f"wiring: {cell} in {path}, {len(found)} capacitors, {cell_total(found):.3f} fF in all",
             f"{'Node':<8}{'Total':>8}{'Ground':>10}{'Coupling':>10}{'Twin':>8}  Largest partner (fF)"]
    for node, entry in sums.items():
        twin = twin_of.get(node.upper())
        twin_text = f"{entry['partners'].get(twin, 0.0):.3f}" if twin else ""
        partner, value = max(entry["partners"].items(), key=lambda item: item[1], default=("", 0.0))
        lines.append(f"{node.upper():<8}{entry['total']:>8.3f}{entry['ground']:>10.3f}{entry['coupling']:>10.3f}"
                     f"{twin_text:>8}  {partner} {value:.3f}")
    for node, entry in sums.items():
        ranked = sorted(entry["partners"].items(), key=lambda item: (-item[1], item[0]))
        lines.append(f"{node.upper()} couples to " + ", ".join(f"{name} {value:.3f}" for name, value in ranked))
    return lines


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of named nodes of an extracted cell, in fF, "
                                                 "split into ground (VDD and VSS) and the coupling to each other "
                                                 "net.")
    parser.add_argument("nodes", nargs="*", help=f"nodes to sum (default {' '.join(NODES)})")
    parser.add_argument("--netlist", help=f"extracted netlist (default build/extracted/{CELL}.spice)")
    parser.add_argument("--cell", default=CELL, help=f"subcircuit (default {CELL})")
    arguments = parser.parse_args(argv)

    netlist = arguments.netlist or os.path.join(ROOT, "build", "extracted", CELL + ".spice")
    nodes = arguments.nodes or list(NODES)
    try:
        found = capacitors(netlist, arguments.cell)
        lines = report(netlist, arguments.cell, found, nodes, TWINS)
    except WiringError as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
