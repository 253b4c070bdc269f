#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# comparison.py
# Writes the datasheet of thoxgrid against the kit's cells
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from dataclasses import dataclass

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))

from thoxchar.errors import CharacteriserError  # noqa: E402
from thoxchar.libread import parse_liberty, read_table  # noqa: E402
from thoxchar.tables import bilinear  # noqa: E402

SLEW_NS = 0.1
LOAD_PF = 0.01

THOXGRID = os.path.join(ROOT, "build", "lib", "thoxgrid_tt_3p30V_25C.lib")
KIT = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
OUTPUT = os.path.join(ROOT, "build", "doc", "comparison.rst")


class ComparisonError(Exception):
    pass


@dataclass(frozen=True)
class Counterpart:
    cell: str
    kit: str | None
    pins: tuple = ()            # (thoxgrid pin, kit pin) for each input
    clock: tuple | None = None  # (thoxgrid pin, kit pin) of the one named arc


COUNTERPARTS = (
    Counterpart("thx_inv_1",    "sg13g2_inv_1",    (("A", "A"),)),
    Counterpart("thx_inv_4",    "sg13g2_inv_4",    (("A", "A"),)),
    Counterpart("thx_buf_2",    "sg13g2_buf_2",    (("A", "A"),)),
    Counterpart("thx_nand2_1",  "sg13g2_nand2_1",  (("A", "A"), ("B", "B"))),
    Counterpart("thx_nor2_1",   "sg13g2_nor2_1",   (("A", "A"), ("B", "B"))),
    Counterpart("thx_mux2_1",   "sg13g2_mux2_1",   (("A0", "A0"), ("A1", "A1"), ("S", "S"))),
    Counterpart("thx_tiehi",    "sg13g2_tiehi"),
    Counterpart("thx_tielo",    "sg13g2_tielo"),
    Counterpart("thx_dff_1",    "sg13g2_dfrbpq_1", (("CLK", "CLK"), ("D", "D")), ("CLK", "CLK")),
    Counterpart("thx_sdtdff_1", "sg13g2_dfrbpq_1", (("CLK", "CLK"), ("D", "D")), ("CLK", "CLK")),
    Counterpart("thx_sdtlat_1", "sg13g2_dlhq_1",   (("D1", "D"), ("D2", "D"), ("G", "GATE")), ("G", "GATE")),
    Counterpart("thx_fill_1",   "sg13g2_fill_1"),
    Counterpart("thx_fill_2",   "sg13g2_fill_2"),
    Counterpart("thx_tap",      None),
)

# Liberty's defaults where a header leaves a threshold out
THRESHOLDS = {
    "input_threshold_pct_rise":      50.0,
    "input_threshold_pct_fall":      50.0,
    "output_threshold_pct_rise":     50.0,
    "output_threshold_pct_fall":     50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library":      1.0,
}

PREFIX = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0}
UNIT = re.compile(r"^([0-9.]+)([fpnum]?)(s|f|w|v)$", re.I)
DIMENSIONS = {"s": "time", "f": "capacitance", "w": "power", "v": "voltage"}


# ---------------------------------------------------------------------------
# Libraries and units
# ---------------------------------------------------------------------------
@dataclass
class Library:
    path: str
    group: object
    units: dict
    thresholds: dict
    time_ps: float
    capacitance_ff: float
    leakage_pw: float
    energy_fj: float
    widest: tuple = (0.0, 0.0, 0.0, "")     # widest load step at the point, fF, and its cell

    @property
    def name(self):
        return os.path.basename(self.path)

    def cell(self, name):
        found = self.group.find("cell", name)
        if not found:
            raise ComparisonError(f"{self.name}: no cell {name}")
        if len(found) > 1:
            raise ComparisonError(f"{self.name}: {len(found)} cells named {name}")
        return found[0]


def unit_size(text, dimension, where):
    """Count and power of ten of a unit such as 1ns or 10ps."""
    match = UNIT.match(text.strip())
    if not match or match.group(3).lower() != dimension:
        raise ComparisonError(f"{where}: '{text}' is not a {DIMENSIONS[dimension]} unit")
    return float(match.group(1)), PREFIX[match.group(2).lower()]


def in_unit(size, exponent):
    count, power = size
    return count * 10.0 ** (power - exponent)


def energy_name(count, power):
    for prefix, exponent in PREFIX.items():
        value = count * 10.0 ** (power - exponent)
        if 1 <= value < 1000 and value == round(value):
            return f"{round(value)}{prefix}J"
    return f"{count:g}e{power}J"


def header_units(group, name):
    try:
        count, unit = group.complex["capacitive_load_unit"][0]
    except (KeyError, ValueError):
        raise ComparisonError(f"{name}: no capacitive_load_unit")
    if "leakage_power_unit" not in group.attributes:
        raise ComparisonError(f"{name}: no leakage_power_unit")
    units = {
        "time": group.attributes.get("time_unit", "1ns"),
        "capacitance": f"{count}{unit}",
        "leakage": group.attributes["leakage_power_unit"],
        "voltage": group.attributes.get("voltage_unit", "1V"),
    }
    time = unit_size(units["time"], "s", name)
    capacitance = unit_size(units["capacitance"], "f", name)
    leakage = unit_size(units["leakage"], "w", name)
    voltage = unit_size(units["voltage"], "v", name)

    # Liberty gives internal energy in capacitance times voltage squared
    energy = (capacitance[0] * voltage[0] ** 2, capacitance[1] + 2 * voltage[1])
    units["energy"] = energy_name(*energy)
    return units, in_unit(time, -12), in_unit(capacitance, -15), in_unit(leakage, -12), in_unit(energy, -15)


def load_library(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise ComparisonError(f"cannot read {path}: {error.strerror}")
    try:
        group = parse_liberty(text)
    except CharacteriserError as error:
        raise ComparisonError(f"{os.path.basename(path)}: {error}")

    thresholds = {}
    for name, default in THRESHOLDS.items():
        try:
            thresholds[name] = float(group.attributes.get(name, default))
        except ValueError:
            raise ComparisonError(f"{os.path.basename(path)}: {name} is not a number")
    units, time_ps, capacitance_ff, leakage_pw, energy_fj = header_units(group, os.path.basename(path))
    return Library(path, group, units, thresholds, time_ps, capacitance_ff, leakage_pw, energy_fj)


def check_thresholds(first, second):
    for name in THRESHOLDS:
        if first.thresholds[name] != second.thresholds[name]:
            raise ComparisonError(f"{name} is {first.thresholds[name]:g} in {first.name} and "
                                  f"{second.thresholds[name]:g} in {second.name}, so their delays do not compare")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"


def template_axes(library, table):
    name = table.names[0] if table.names else ""
    for kind in ("lu_table_template", "power_lut_template"):
        for template in library.group.find(kind, name):
            return template.attributes.get("variable_1"), template.attributes.get("variable_2")
    raise ComparisonError(f"{library.name}: no template {name or '(unnamed)'} for a {table.kind} table")


def table_at(library, table, slew_ns, load_pf, cell, where):
    """The table's value at the point, in the library's own unit."""
    first, second = template_axes(library, table)
    try:
        index_1, index_2, values = read_table(table)
    except CharacteriserError as error:
        raise ComparisonError(f"{library.name}: {where}: {error}")

    # Some writers put the load on index_1
    if first in SLEW_VARIABLES and second == LOAD_VARIABLE:
        slews, loads = index_1, index_2
    elif first == LOAD_VARIABLE and second in SLEW_VARIABLES:
        slews, loads = index_2, index_1
        values = [list(column) for column in zip(*values)]
    else:
        raise ComparisonError(f"{library.name}: {where}: template {table.names[0]} is over {first} and {second}, "
                              "not input slew and output load")

    slew = slew_ns * 1000 / library.time_ps
    load = load_pf * 1000 / library.capacitance_ff
    if any(b <= a for a, b in zip(slews, slews[1:])) or any(b <= a for a, b in zip(loads, loads[1:])):
        raise ComparisonError(f"{library.name}: {where}: an index does not rise")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise ComparisonError(
            f"{library.name}: {where}: {slew_ns:g} ns, {load_pf:g} pF lies outside the table "
            f"({slews[0] * library.time_ps / 1000:g} to {slews[-1] * library.time_ps / 1000:g} ns, "
            f"{loads[0] * library.capacitance_ff / 1000:g} to {loads[-1] * library.capacitance_ff / 1000:g} pF)")

    below = max(point for point in loads if point <= load) * library.capacitance_ff
    above = min(point for point in loads if point >= load) * library.capacitance_ff
    if above - below > library.widest[0]:
        library.widest = (above - below, below, above, cell)
    return bilinear(slews, loads, values, slew, load)


# ---------------------------------------------------------------------------
# Figures of one cell
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Pick:
    value: float
    arc: str


@dataclass
class Figures:
    area: float
    leakage: float | None
    capacitance: dict
    rise: Pick | None = None
    fall: Pick | None = None
    rise_energy: Pick | None = None
    fall_energy: Pick | None = None


def number(text, what, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise ComparisonError(f"{where}: {what} '{text}' is not a number")


def related(group):
    return group.attributes.get("related_pin", "").split()


def arc_name(group):
    pins = " ".join(related(group))
    when = group.attributes.get("when", "").strip()
    while when.startswith("(") and when.endswith(")") and balanced(when[1:-1]):
        when = when[1:-1].strip()
    return f"{pins} ({when})" if when else pins


def balanced(text):
    depth = 0
    for character in text:
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth < 0:
            return False
    return depth == 0


def greatest(candidates):
    """Greatest value, and among equal values the first arc by name, so the file's order does not count."""
    if not candidates:
        return None
    return max(sorted(candidates, key=lambda pick: pick.arc), key=lambda pick: pick.value)


def output_pin(library, cell, name):
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise ComparisonError(f"{library.name}: {name} has {len(outputs)} output pins, the comparison takes one")
    return outputs[0]


def figures(library, name, inputs=(), clock=None, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    """Area, leakage, input capacitance, and the slowest delays and greatest energies
    of the arcs from clock, or from every input where clock is None."""
    cell = library.cell(name)
    where = f"{library.name}: {name}"
    area = number(cell.attributes.get("area"), "area", where)
    leakage = cell.attributes.get("cell_leakage_power", library.group.attributes.get("default_cell_leakage_power"))
    if leakage is not None:
        leakage = number(leakage, "cell_leakage_power", where) * library.leakage_pw

    capacitance = {}
    for pin in inputs:
        found = cell.find("pin", pin)
        if len(found) != 1:
            raise ComparisonError(f"{where}: no pin {pin}")
        capacitance[pin] = number(found[0].attributes.get("capacitance"), f"capacitance of {pin}", where) \
            * library.capacitance_ff
    result = Figures(area, leakage, capacitance)
    if not inputs:
        return result

    output = output_pin(library, cell, name)
    if clock:
        arcs = [group for group in output.find("timing") if related(group) == [clock]]
    else:
        arcs = [group for group in output.find("timing")
                if group.attributes.get("timing_type", "combinational") == "combinational"]
    if not arcs:
        raise ComparisonError(f"{where}: no arc from {clock or 'an input'} to {output.names[0]}")
    sources = {pin for group in arcs for pin in related(group)}

    def pick(groups, kind, unit):
        candidates = []
        for group in groups:
            for table in group.find(kind):
                arc = arc_name(group)
                value = table_at(library, table, slew_ns, load_pf, name, f"{name} {kind} from {arc}")
                candidates.append(Pick(value * unit, arc))
        if not candidates:
            raise ComparisonError(f"{where}: no {kind} table on the arcs to {output.names[0]}")
        return greatest(candidates)

    powers = [group for group in output.find("internal_power") if set(related(group)) & sources]
    result.rise = pick(arcs, "cell_rise", library.time_ps)
    result.fall = pick(arcs, "cell_fall", library.time_ps)
    result.rise_energy = pick(powers, "rise_power", library.energy_fj)
    result.fall_energy = pick(powers, "fall_power", library.energy_fj)
    return result


def compare(thoxgrid, kit, slew_ns=SLEW_NS, load_pf=LOAD_PF, counterparts=COUNTERPARTS):
    check_thresholds(thoxgrid, kit)
    rows = []
    for pair in counterparts:
        ours = figures(thoxgrid, pair.cell, [pin for pin, _ in pair.pins],
                       pair.clock and pair.clock[0], slew_ns, load_pf)
        theirs = None
        if pair.kit:
            theirs = figures(kit, pair.kit, sorted({pin for _, pin in pair.pins}),
                             pair.clock and pair.clock[1], slew_ns, load_pf)
        rows.append((pair, ours, theirs))
    return rows


# ---------------------------------------------------------------------------
# Page
# ---------------------------------------------------------------------------
def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(str(width) for width in widths), ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {entry}" for entry in row[1:])
    return lines + [""]


def section(number, title):
    heading = f"{number}. {title}"
    return [heading, "=" * len(heading), ""]


def paragraph(text):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 76:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""]


def shown(value, digits, missing="none"):
    if value is None:
        return missing
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def arc_text(pair, output):
    if pair.clock:
        ours, theirs = pair.clock
        text = f"{ours} to {output}"
        return text if ours == theirs else f"{text}, kit's {theirs} to {output}"
    return ", ".join(pin for pin, _ in pair.pins) + f" to {output}"


def corner(library):
    """Supply and temperature of the library's operating conditions."""
    conditions = library.group.find("operating_conditions")
    if len(conditions) != 1:
        raise ComparisonError(f"{library.name}: {len(conditions)} operating_conditions groups, the page needs one")
    values = []
    for name in ("voltage", "temperature"):
        values.append(f"{number(conditions[0].attributes.get(name), name, library.name):g}")
    return values


def page(thoxgrid, kit, rows, slew_ns, load_pf):
    outputs = {pair.cell: output_pin(thoxgrid, thoxgrid.cell(pair.cell), pair.cell).names[0]
               for pair, _, _ in rows if pair.pins}

    lines = [
        ".. " + "-" * 75,
        ".. comparison.rst",
        ".. thoxgrid cells beside the kit's thin-oxide cells",
        ".. " + "-" * 75,
        "",
        "=" * 42,
        "thoxgrid beside the kit's thin-oxide cells",
        "=" * 42,
        "",
    ]
    ours, theirs = corner(thoxgrid), corner(kit)
    lines += paragraph(
        "Each thoxgrid cell stands here beside the thin-oxide sg13g2 cell of the same function and drive, "
        f"thoxgrid at {ours[0]} V and {ours[1]} C from {thoxgrid.name} and the kit at {theirs[0]} V and "
        f"{theirs[1]} C from {kit.name}. tools/comparison.py writes this page from the two Liberty files, and "
        "it is written anew whenever either of them changes, so it is not edited by hand.")
    lines += paragraph(
        "thx_dff_1 and thx_sdtdff_1 stand beside sg13g2_dfrbpq_1, the kit's nearest flip-flop, which also "
        "has an active-low reset, RESET_B, that they lack. thx_sdtlat_1 stands beside sg13g2_dlhq_1, the "
        "kit's plain latch, transparent while GATE = 1, and each of its data inputs D1 and D2 is set beside "
        "the kit's D. The kit has no tap cell, so thx_tap stands alone.")

    # Libraries
    lines += section(1, "Libraries")
    lines += paragraph(
        "The two files are the following. Their delay and slew thresholds are the same, so their delays "
        "compare directly. The script stops on two files whose thresholds differ.")

    def percent(library, first, second, joint):
        return f"{library.thresholds[first]:g}%{joint}{library.thresholds[second]:g}%"

    header = ["Figure", "thoxgrid", "Kit"]
    table = [
        ["Liberty file", thoxgrid.name, kit.name],
        ["Supply (V)", ours[0], theirs[0]],
        ["Temperature (C)", ours[1], theirs[1]],
    ]
    for label, key in (("Time unit", "time"), ("Capacitance unit", "capacitance"),
                       ("Leakage unit", "leakage"), ("Energy unit", "energy")):
        table.append([label, thoxgrid.units[key], kit.units[key]])
    for label, first, second, joint in (
            ("Input threshold, rise and fall", "input_threshold_pct_rise", "input_threshold_pct_fall", ", "),
            ("Output threshold, rise and fall", "output_threshold_pct_rise", "output_threshold_pct_fall", ", "),
            ("Rising slew", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise", " to "),
            ("Falling slew", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", " to ")):
        table.append([label, percent(thoxgrid, first, second, joint), percent(kit, first, second, joint)])
    lines += list_table((34, 33, 33), header, table)
    lines += paragraph(
        "Liberty has no energy unit, and the script reads internal energy in the capacitance unit times the "
        "square of the voltage unit. The page gives delays in ps, capacitances in fF, leakage in pW and "
        "energies in fJ, converted from each file's units.")

    # Point
    lines += section(2, "Comparison point")
    lines += paragraph(
        f"Delays and energies are read at an input slew of {slew_ns:g} ns and an output load of "
        f"{load_pf:g} pF. Each table is interpolated bilinearly between its grid points, as a timing tool "
        "reads it. The point lies inside every table that the page reads in both files, and the script "
        "refuses a point outside one rather than extrapolate. The slew is that of the datasheet of the core "
        "cells (doc/cells.rst), and the load is about three inputs of either library.")
    lines += paragraph(
        f"Around the point the load axes step at their widest from {kit.widest[1]:g} fF to "
        f"{kit.widest[2]:g} fF in the kit ({kit.widest[3]}) and from {thoxgrid.widest[1]:g} fF to "
        f"{thoxgrid.widest[2]:g} fF in thoxgrid ({thoxgrid.widest[3]}).")

    # Area and leakage
    lines += section(3, "Area and leakage")
    lines += paragraph(
        "The area is each cell's area attribute in square micrometres, and the leakage its "
        "cell_leakage_power, where a cell without one takes the library's default.")
    table = []
    for pair, ours, theirs in rows:
        table.append([pair.cell, pair.kit or "none",
                      shown(ours.area, 2), shown(theirs and theirs.area, 2),
                      shown(ours.leakage, 2), shown(theirs and theirs.leakage, 2)])
    lines += list_table((18, 20, 15, 15, 16, 16),
                        ["Cell", "Kit cell", "Area (um2)", "Kit's area (um2)", "Leakage (pW)",
                         "Kit's leakage (pW)"], table)

    # Input capacitance
    lines += section(4, "Input capacitance")
    lines += paragraph("Each input's capacitance attribute stands beside that of the kit's pin of the same role.")
    table = []
    for pair, ours, theirs in rows:
        for pin, kit_pin in pair.pins:
            table.append([pair.cell, pin, shown(ours.capacitance[pin], 2),
                          kit_pin, shown(theirs.capacitance[kit_pin], 2)])
    lines += list_table((22, 14, 22, 14, 28), ["Cell", "Pin", "Input (fF)", "Kit's pin", "Kit's input (fF)"], table)

    # Delay
    timed = [(pair, ours, theirs) for pair, ours, theirs in rows if ours.rise]
    lines += section(5, "Delay")
    lines += paragraph(
        "The table gives cell rise and cell fall at the comparison point. A gate with more than one input "
        "gives its slowest arc for each edge, over every input and, in the kit, over every state condition "
        "of an arc, and section 7 names that arc. The flip-flops give CLK to Q and the latch its enable "
        "to Q, each at the rising edge of the clock or enable.")
    table = []
    for pair, ours, theirs in timed:
        table.append([pair.cell, arc_text(pair, outputs[pair.cell]),
                      shown(ours.rise.value, 0), shown(theirs.rise.value, 0),
                      shown(ours.fall.value, 0), shown(theirs.fall.value, 0)])
    lines += list_table((18, 22, 15, 15, 15, 15),
                        ["Cell", "Arc", "Rise (ps)", "Kit's rise (ps)", "Fall (ps)", "Kit's fall (ps)"], table)
    lines += paragraph(
        "A thick-oxide cell at 3.3 V is slower than a thin-oxide cell at 1.2 V. Its oxide is 7.4 nm thick "
        "against 2.2 nm (TOXO of sg13_hv_nmos and sg13_lv_nmos in the kit's sg13g2_moshv_parm.lib and "
        "sg13g2_moslv_parm.lib), so with its higher threshold and its 0.45 um channel a device at 3.3 V "
        "drives about the same current per micrometre of width as a 0.13 um thin-oxide device at 1.2 V, "
        "at most a third more in ngspice on the kit's tt models, while each edge must swing 2.75 times "
        "the voltage.")

    # Energy
    lines += section(6, "Energy")
    lines += paragraph(
        "The energy of one output edge is read at the comparison point from the internal power tables of "
        "the output pin, rise_power for a rising output and fall_power for a falling one, over the arcs of "
        "section 5, and a gate with more than one input gives its greatest. Internal energy leaves out the "
        "energy that charges the load, C V squared, which at 3.3 V is 7.6 times that at 1.2 V. A "
        "thoxgrid fall energy can be slightly negative, as the header of its Liberty file explains.")
    table = []
    for pair, ours, theirs in timed:
        table.append([pair.cell, arc_text(pair, outputs[pair.cell]),
                      shown(ours.rise_energy.value, 2), shown(theirs.rise_energy.value, 2),
                      shown(ours.fall_energy.value, 2), shown(theirs.fall_energy.value, 2)])
    lines += list_table((18, 22, 15, 15, 15, 15),
                        ["Cell", "Arc", "Rise (fJ)", "Kit's rise (fJ)", "Fall (fJ)", "Kit's fall (fJ)"], table)

    # Arcs behind the figures
    lines += section(7, "Arcs behind the figures")
    lines += paragraph(
        "The table names the input that gives each figure of sections 5 and 6 for the gates with more than "
        "one input. A condition in brackets is the state under which the kit's arc is characterised.")
    table = []
    for pair, ours, theirs in timed:
        if pair.clock or len(pair.pins) < 2:
            continue
        for label, field in (("Cell rise", "rise"), ("Cell fall", "fall"),
                             ("Rise energy", "rise_energy"), ("Fall energy", "fall_energy")):
            table.append([pair.cell, label, getattr(ours, field).arc, getattr(theirs, field).arc])
    lines += list_table((25, 25, 20, 30), ["Cell", "Figure", "Input", "Kit's input"], table)

    return "\n".join(lines).rstrip("\n") + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def kit_default():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ComparisonError("PDK_ROOT is not set, so name the kit's Liberty file with --kit")
    return os.path.join(root, KIT)


def write(output, thoxgrid_path, kit_path, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    thoxgrid = load_library(thoxgrid_path)
    kit = load_library(kit_path)
    rows = compare(thoxgrid, kit, slew_ns, load_pf)
    text = page(thoxgrid, kit, rows, slew_ns, load_pf)
    folder = os.path.dirname(os.path.abspath(output))
    try:
        os.makedirs(folder, exist_ok=True)
        with open(output, "w", encoding="utf-8") as handle:
            handle.write(text)
    except OSError as error:
        raise ComparisonError(f"cannot write {output}: {error.strerror}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet of thoxgrid against the kit's cells.")
    parser.add_argument("output", nargs="?", default=OUTPUT)
    parser.add_argument("--thoxgrid", default=THOXGRID, help="thoxgrid's typical Liberty file")
    parser.add_argument("--kit", help="the kit's typical Liberty file, by default the one under $PDK_ROOT")
    parser.add_argument("--slew", type=float, default=SLEW_NS, help="input slew, ns")
    parser.add_argument("--load", type=float, default=LOAD_PF, help="output load, pF")
    arguments = parser.parse_args(argv)

    try:
        write(arguments.output, arguments.thoxgrid, arguments.kit or kit_default(), arguments.slew, arguments.load)
    except ComparisonError as error:
        print(f"comparison: {error}", file=sys.stderr)
        return 1
    print(f"comparison: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
