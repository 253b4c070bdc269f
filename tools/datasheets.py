#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheets.py
# Writes one datasheet page a cell from its views
# ---------------------------------------------------------------------------
import argparse
import bisect
import itertools
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))

from library_cdl import SchematicError, read_schematic  # noqa: E402
from thoxchar.errors import CharacteriserError  # noqa: E402
from thoxchar.lefread import Words, read_size  # noqa: E402
from thoxchar.libread import parse_liberty, read_curve, read_table  # noqa: E402
from thoxchar.tables import bilinear  # noqa: E402

SLEWS_NS = (0.1, 0.5, 1.2)
LOADS_FF = (4, 20, 40)
ENERGY_SLEW_NS = 0.1
ENERGY_LOAD_FF = 4
CHECK_SLEWS_NS = (0.02, 0.3, 3.0)
SITES_LEF = "thoxgrid_sites.lef"
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW"}
LOAD_UNIT = [["1", "pf"]]
WIDTH = 76

DELAY_TYPES = {"combinational": "", "rising_edge": " rising", "falling_edge": " falling"}
CHECK_TYPES = {"setup_rising": ("Setup", "before", "rises"), "setup_falling": ("Setup", "before", "falls"),
               "hold_rising": ("Hold", "after", "rises"), "hold_falling": ("Hold", "after", "falls")}
KIND_NOTES = {
    "tap": "The flow places it in the tap columns and at both ends of every row.",
    "fill": "The flow fills the gaps that placement leaves in each row with it.",
}


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------------------
# Liberty functions
# ---------------------------------------------------------------------------

class Expression:
    """A Liberty function: ! and ' invert, then ^, then & * or a space, then | +."""

    TOKEN = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()])")

    def __init__(self, text):
        self.text = text
        self.tokens = []
        position = 0
        while text[position:].strip():
            match = self.TOKEN.match(text, position)
            if not match:
                raise DatasheetError(f"function '{text}' cannot be read at '{text[position:].strip()}'")
            self.tokens.append(match.group(1))
            position = match.end()
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise DatasheetError(f"function '{text}' has '{self.tokens[self.position]}' left over")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise DatasheetError(f"function '{self.text}' ends too early")
        self.position += 1
        return token

    def either(self):
        node = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.both())
        return node

    def both(self):
        node = self.exclusive()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif token is None or token in ("|", "+", ")", "^", "'"):
                return node
            node = ("and", node, self.exclusive())

    def exclusive(self):
        node = self.unary()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.unary())
        return node

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        node = self.primary()
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def primary(self):
        token = self.take()
        if token == "(":
            node = self.either()
            if self.take() != ")":
                raise DatasheetError(f"function '{self.text}' misses a ')'")
            return node
        if token in ("0", "1"):
            return ("constant", token == "1")
        if re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            return ("pin", token)
        raise DatasheetError(f"function '{self.text}' has '{token}' where a pin is expected")

    def names(self, node=None):
        node = node or self.tree
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "constant":
            return set()
        return set().union(*(self.names(child) for child in node[1:]))

    def value(self, levels, node=None):
        node = node or self.tree
        kind = node[0]
        if kind == "pin":
            if node[1] not in levels:
                raise DatasheetError(f"function '{self.text}' names {node[1]}, which has no level here")
            return levels[node[1]]
        if kind == "constant":
            return node[1]
        if kind == "not":
            return not self.value(levels, node[1])
        left, right = self.value(levels, node[1]), self.value(levels, node[2])
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]


# ---------------------------------------------------------------------------
# Liberty views
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    path: str
    voltage: float
    temperature: float
    library: object
    thresholds: tuple

    @property
    def label(self):
        return f"{self.name} ({self.voltage:.1f} V, {self.temperature:g} C)"


def read_corner(name, path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no Liberty file for corner {name}")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the Liberty file ({error})")
    try:
        library = parse_liberty(text)
    except CharacteriserError as error:
        raise DatasheetError(f"{path}: {error}")

    for key, unit in UNITS.items():
        if library.attributes.get(key) != unit:
            raise DatasheetError(f"{path}: {key} is {library.attributes.get(key)}, not {unit}")
    if library.complex.get("capacitive_load_unit") != LOAD_UNIT:
        raise DatasheetError(f"{path}: capacitive_load_unit is not 1 pf")
    try:
        voltage = float(library.attributes["nom_voltage"])
        temperature = float(library.attributes["nom_temperature"])
        thresholds = tuple(float(library.attributes[key]) for key in (
            "input_threshold_pct_rise", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"))
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: no usable nominal conditions or thresholds ({error})")
    return Corner(name, path, voltage, temperature, library, thresholds)


def cell_group(corner, cell):
    found = corner.library.find("cell", cell)
    if len(found) != 1:
        raise DatasheetError(f"{corner.path}: {len(found)} cells named {cell}, not one")
    return found[0]


def number(group, key, where):
    try:
        return float(group.attributes[key])
    except KeyError:
        raise DatasheetError(f"{where}: no {key}")
    except ValueError:
        raise DatasheetError(f"{where}: {key} '{group.attributes[key]}' is not a number")


def table(group, kind, where):
    found = group.find(kind)
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} {kind} tables, not one")
    try:
        return read_table(found[0])
    except CharacteriserError as error:
        raise DatasheetError(f"{where}: {error}")


def curve(group, kind, where):
    """index_1 and values of a one-dimensional table."""
    found = group.find(kind)
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} {kind} tables, not one")
    try:
        return read_curve(found[0])
    except CharacteriserError as error:
        raise DatasheetError(f"{where}: {error}")


def at(grid, slew, load, where):
    try:
        return bilinear(*grid, slew, load)
    except CharacteriserError as error:
        raise DatasheetError(f"{where}: {error}")


def along(points, slew, where):
    axis, values = points
    if not axis[0] <= slew <= axis[-1]:
        raise DatasheetError(f"{where}: slew {slew} ns lies outside the table")
    i = min(max(bisect.bisect_right(axis, slew) - 1, 0), len(axis) - 2)
    share = (slew - axis[i]) / (axis[i + 1] - axis[i])
    return (1 - share) * values[i] + share * values[i + 1]


def related(group, where):
    pins = group.attributes.get("related_pin", "").split()
    if len(pins) != 1:
        raise DatasheetError(f"{where}: related_pin '{group.attributes.get('related_pin', '')}' is not one pin")
    return pins[0]


# ---------------------------------------------------------------------------
# LEF, recipe and sign-off configuration
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Macro:
    name: str
    kind: str
    width: float
    height: float
    site: str
    pins: dict


def lef_words(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no LEF file")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the LEF ({error})")
    return Words(path, [word for line in text.splitlines() for word in line.split("#")[0].split()])


def read_sites(path):
    words = lef_words(path)
    sites = {}
    try:
        while words.position < len(words.words):
            if words.next("the sites") != "SITE":
                continue
            name = words.next("SITE")
            while (word := words.next(f"SITE {name}")) != "END":
                if word == "SIZE":
                    sites[name] = read_size(words, name)
                else:
                    words.statement(f"SITE {name}")
            words.next(f"SITE {name}")
    except CharacteriserError as error:
        raise DatasheetError(str(error))
    if not sites:
        raise DatasheetError(f"{path}: no SITE with a SIZE")
    return sites


def read_macro(path, cell):
    words = lef_words(path)
    starts = [i for i in range(len(words.words) - 1) if words.words[i:i + 2] == ["MACRO", cell]]
    if len(starts) != 1:
        raise DatasheetError(f"{path}: {len(starts)} macros named {cell}, not one")
    words.position = starts[0] + 2

    inside = f"MACRO {cell}"
    kind, size, site, pins = None, None, None, {}
    try:
        while (word := words.next(inside)) != "END":
            if word == "CLASS":
                kind = " ".join(words.statement(inside))
            elif word == "SIZE":
                size = read_size(words, cell)
            elif word == "SITE":
                site = " ".join(words.statement(inside))
            elif word == "PIN":
                name = words.next(inside)
                pins[name] = {}
                while (item := words.next(f"pin {name}")) != "END":
                    if item == "PORT":
                        words.block(f"pin {name}")
                    else:
                        pins[name][item] = " ".join(words.statement(f"pin {name}"))
                words.next(f"pin {name}")
            elif word == "OBS":
                words.block(inside)
            else:
                words.statement(inside)
        end = words.next(inside)
    except CharacteriserError as error:
        raise DatasheetError(str(error))
    if end != cell:
        raise DatasheetError(f"{path}: {inside} ends with END {end}")
    if size is None or site is None or kind is None:
        raise DatasheetError(f"{path}: {cell} lacks a CLASS, SIZE or SITE")
    return Macro(cell, kind, size[0], size[1], site, pins)


def read_recipe(path, cell):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no recipe for {cell}")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the recipe ({error})")
    recipe = {}
    for line in lines:
        fields = line.split("#")[0].split()
        if fields:
            recipe.setdefault(fields[0], []).append(fields[1:])
    if recipe.get("cell") != [[cell]]:
        raise DatasheetError(f"{path}: the recipe is not that of {cell}")
    for key in ("kind", "height"):
        if len(recipe.get(key, [])) != 1 or len(recipe[key][0]) != 1:
            raise DatasheetError(f"{path}: the recipe has no single {key}")
    return recipe


def read_signoff(path):
    try:
        with open(path, "rb") as handle:
            configuration = tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no sign-off configuration")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read the sign-off configuration ({error})")
    corners = []
    for corner in configuration.get("corner", []):
        if len(corner.get("lib", [])) != 1:
            raise DatasheetError(f"{path}: corner {corner.get('name')} does not name one Liberty file")
        corners.append((corner["name"], os.path.basename(corner["lib"][0])))
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    legal = {cell["name"]: cell["legal"] for cell in configuration.get("cell", []) if "legal" in cell}
    return corners, legal


# ---------------------------------------------------------------------------
# reStructuredText
# ---------------------------------------------------------------------------

def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), WIDTH, break_long_words=False, break_on_hyphens=False).split("\n") + [""]


def heading(text, mark="="):
    return [text, mark * len(text), ""]


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        for position, entry in enumerate(row):
            lines.append(f"   {'*' if position == 0 else ' '} - {entry}")
    return lines + [""]


def picoseconds(value_ns):
    text = f"{value_ns * 1000:.0f}"
    return "0" if text == "-0" else text


def femto(value_pico, digits=1):
    text = f"{value_pico * 1000:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def significant(value):
    """Three significant digits, trailing zeros kept."""
    if value == 0:
        return "0"
    if abs(value) < 0.001:
        return f"{value:.1e}"
    return f"{value:.{max(0, 2 - math.floor(math.log10(abs(value))))}f}"


def pair(first, second):
    return f"{first}, {second}"


def bits(values):
    return [str(int(value)) for value in values]


def sentence_case(text):
    if len(text) > 1 and text[0].isupper() and text[1].islower():
        return text[0].lower() + text[1:]
    return text


def number_word(count, one, many):
    return f"{count} {one if count == 1 else many}"


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

class Cell:
    def __init__(self, name, corners, macro, sites, recipe, schematic, legal):
        self.name = name
        self.corners = corners
        self.macro = macro
        self.sites = sites
        self.recipe = recipe
        self.schematic = schematic
        self.legal = Expression(legal) if legal else None
        self.groups = [cell_group(corner, name) for corner in corners]
        self.where = [f"{corner.path}: cell {name}" for corner in corners]
        self.check_views()

    @property
    def first(self):
        return self.groups[0]

    def check_views(self):
        ports = self.schematic.ports
        if set(self.macro.pins) != set(ports):
            raise DatasheetError(f"{self.name}: the LEF pins {' '.join(sorted(self.macro.pins))} differ from the "
                                 f"schematic's ports {' '.join(sorted(ports))}")
        signals = [pin for pin in ports if self.macro.pins[pin].get("USE", "SIGNAL") == "SIGNAL"]
        for pin in signals:
            if self.macro.pins[pin].get("DIRECTION") not in ("INPUT", "OUTPUT"):
                raise DatasheetError(f"{self.name}: LEF pin {pin} is neither INPUT nor OUTPUT")
        for group, where in zip(self.groups, self.where):
            pins = [pin.names[0] for pin in group.find("pin")]
            if sorted(pins) != sorted(signals):
                raise DatasheetError(f"{where}: pins {' '.join(sorted(pins)) or 'none'}, the LEF has signal pins "
                                     f"{' '.join(sorted(signals)) or 'none'}")
            for pin in signals:
                direction = group.one("pin", pin).attributes.get("direction", "")
                if direction.upper() != self.macro.pins[pin].get("DIRECTION"):
                    raise DatasheetError(f"{where}: pin {pin} is {direction or 'without direction'} in the Liberty "
                                         f"view and {self.macro.pins[pin].get('DIRECTION')} in the LEF")
            area = number(group, "area", where)
            if abs(area - self.macro.width * self.macro.height) > 0.01:
                raise DatasheetError(f"{where}: area {area} differs from the LEF's "
                                     f"{self.macro.width:.3f} by {self.macro.height:.3f}")
        for kind in ("ff", "latch"):
            shapes = [[storage.attributes for storage in group.find(kind)] for group in self.groups]
            if any(shape != shapes[0] for shape in shapes):
                raise DatasheetError(f"{self.name}: the {kind} groups differ between {self.corners[0].path} and "
                                     f"another corner")
        for pin in signals:
            functions = {group.one("pin", pin).attributes.get("function") for group in self.groups}
            if len(functions) != 1:
                raise DatasheetError(f"{self.name}: pin {pin} has a different function in each corner "
                                     f"({' and '.join(sorted(map(str, functions)))})")
        self.signals = signals
        self.inputs = [pin for pin in signals if self.macro.pins[pin]["DIRECTION"] == "INPUT"]
        self.outputs = [pin for pin in signals if self.macro.pins[pin]["DIRECTION"] == "OUTPUT"]

    def pin(self, corner_index, name):
        return self.groups[corner_index].one("pin", name)

    def pin_number(self, corner_index, name, key):
        group = self.pin(corner_index, name)
        return number(group, key, f"{self.where[corner_index]} pin {name}") if key in group.attributes else None

    # Storage
    def storage(self):
        """('ff' or 'latch', group) of the typical view, or None."""
        found = [(kind, group) for kind in ("ff", "latch") for group in self.first.find(kind)]
        if len(found) > 1:
            raise DatasheetError(f"{self.where[0]}: more than one ff or latch group")
        if found:
            kind, group = found[0]
            extra = set(group.attributes) - {"clocked_on", "next_state", "enable", "data_in"}
            if extra:
                raise DatasheetError(f"{self.where[0]}: {kind} group has {' '.join(sorted(extra))}, "
                                     f"which the datasheet does not describe")
        return found[0] if found else None

    def functions(self):
        functions = {}
        for output in self.outputs:
            text = self.pin(0, output).attributes.get("function")
            if text is None:
                raise DatasheetError(f"{self.where[0]}: output {output} has no function")
            functions[output] = Expression(text)
        return functions

    # Arcs
    def arcs(self):
        """(output, related pin, timing type) -> timing group, one dict a corner."""
        per_corner = []
        for index, group in enumerate(self.groups):
            arcs = {}
            for output in self.outputs:
                for timing in self.pin(index, output).find("timing"):
                    kind = timing.attributes.get("timing_type", "combinational")
                    if kind not in DELAY_TYPES:
                        raise DatasheetError(f"{self.where[index]}: arc to {output} has timing_type {kind}")
                    key = (output, related(timing, self.where[index]), kind)
                    if key in arcs:
                        raise DatasheetError(f"{self.where[index]}: two arcs {key[1]} to {output}")
                    arcs[key] = timing
            per_corner.append(arcs)
        self.same_keys(per_corner, "arc")
        return per_corner

    def checks(self):
        """(pin, related pin, timing type) -> timing group, one dict a corner."""
        per_corner = []
        for index, group in enumerate(self.groups):
            checks = {}
            for pin in self.inputs:
                for timing in self.pin(index, pin).find("timing"):
                    kind = timing.attributes.get("timing_type")
                    if kind not in CHECK_TYPES and kind != "min_pulse_width":
                        raise DatasheetError(f"{self.where[index]}: check on {pin} has timing_type {kind}")
                    checks[(pin, related(timing, self.where[index]), kind)] = timing
            per_corner.append(checks)
        self.same_keys(per_corner, "check")
        return per_corner

    def same_keys(self, per_corner, what):
        for index, found in enumerate(per_corner[1:], 1):
            if set(found) != set(per_corner[0]):
                difference = sorted(set(found) ^ set(per_corner[0]))
                raise DatasheetError(f"{self.name}: {what} {' '.join(difference[0])} is in one corner's view only "
                                     f"({self.corners[0].path}, {self.corners[index].path})")


# ---------------------------------------------------------------------------
# Page sections
# ---------------------------------------------------------------------------

def truth_rows_combinational(cell, functions):
    rows = []
    for levels in itertools.product((False, True), repeat=len(cell.inputs)):
        named = dict(zip(cell.inputs, levels))
        if cell.legal and not cell.legal.value(named):
            outputs = ["outside the legal input"] * len(cell.outputs)
        else:
            outputs = bits(functions[output].value(named) for output in cell.outputs)
        rows.append(bits(levels) + outputs)
    return rows


def storage_section(cell, kind, group, functions):
    where = cell.where[0]
    if kind == "ff":
        control_key, data_key = "clocked_on", "next_state"
    else:
        control_key, data_key = "enable", "data_in"
    for key in (control_key, data_key):
        if key not in group.attributes:
            raise DatasheetError(f"{where}: {kind} group has no {key}")
    control = Expression(group.attributes[control_key])
    data = Expression(group.attributes[data_key])
    controls = sorted(control.names())
    if len(controls) != 1 or controls[0] not in cell.inputs:
        raise DatasheetError(f"{where}: {control_key} '{control.text}' is not one input pin")
    clock = controls[0]
    active = control.value({clock: True})
    if control.value({clock: not active}) == active:
        raise DatasheetError(f"{where}: {control_key} '{control.text}' does not depend on {clock}")
    others = [pin for pin in cell.inputs if pin != clock]
    unknown = data.names() - set(others)
    if unknown:
        raise DatasheetError(f"{where}: {data_key} names {' '.join(sorted(unknown))}, not a data input")

    def outputs(stored):
        return bits(functions[output].value({"IQ": stored, "IQN": not stored}) for output in cell.outputs)

    if kind == "ff":
        edge = "rising" if active else "falling"
        lines = paragraph(
            f"The cell is a flip-flop. Its Liberty view stores {data.text} at the {edge} edge of {clock}",
            f"(clocked_on {control.text}, next_state {data.text}), and",
            " and ".join(f"{output} = {functions[output].text}" for output in cell.outputs)
            + " gives the stored value. The truth table follows.")
        first, held = edge, f"0, 1 or {'falling' if active else 'rising'}"
    else:
        level = "1" if active else "0"
        lines = paragraph(
            f"The cell is a latch. Its Liberty view passes {data.text} while {clock} = {level} and holds",
            f"while {clock} = {1 - int(level)} (enable {control.text}, data_in {data.text}), and",
            " and ".join(f"{output} = {functions[output].text}" for output in cell.outputs)
            + " gives the stored value. The truth table follows.")
        first, held = level, str(1 - int(level))

    rows = []
    for levels in itertools.product((False, True), repeat=len(others)):
        named = dict(zip(others, levels))
        if cell.legal and not cell.legal.value(named):
            result = ["outside the legal input"] * len(cell.outputs)
        else:
            result = outputs(data.value(named))
        rows.append([first] + bits(levels) + result)
    rows.append([held] + ["any"] * len(others) + ["unchanged"] * len(cell.outputs))
    header = [clock] + others + cell.outputs
    return lines + list_table(header, rows, [100 // len(header)] * len(header))


def legal_note(cell, legal_text):
    pins = sorted(cell.legal.names())
    together = all(cell.legal.value(dict(zip(pins, levels))) == (len(set(levels)) == 1)
                   for levels in itertools.product((False, True), repeat=len(pins)))
    sentences = [f"The sign-off allows only the inputs for which {legal_text} holds (key legal of",
                 "signoff/thoxgrid.toml),"]
    if together:
        sentences.append(f"so {' and '.join(pins)} switch together,")
    sentences.append("and the Liberty views describe the cell on those inputs only.")
    if together and cell.recipe.get("twin"):
        sentences.append("doc/sdt.rst tells how the cell holds while they differ.")
    return paragraph(*sentences)


def function_section(cell, legal_text):
    lines = []
    functions = cell.functions()
    found = cell.storage()
    if not cell.signals:
        lines += paragraph(
            f"{cell.name} has no signal pin and no logic function. Its recipe makes it a cell of kind",
            f"{cell.recipe['kind'][0][0]}, and its Liberty views hold only its area and mark it",
            f"{attribute_list(cell.first)}, so synthesis never picks it.",
            KIND_NOTES.get(cell.recipe["kind"][0][0], ""))
    elif found:
        lines += storage_section(cell, *found, functions)
    elif not cell.inputs:
        values = [f"{output} = {functions[output].text}" for output in cell.outputs]
        lines += paragraph(f"The cell has no input, and its Liberty function is {' and '.join(values)}.",
                           "The table gives its output.")
        rows = [bits(functions[output].value({}) for output in cell.outputs)]
        lines += list_table(cell.outputs, rows, [100 // len(cell.outputs)] * len(cell.outputs))
    else:
        values = [f"{output} = {functions[output].text}" for output in cell.outputs]
        lines += paragraph(f"The Liberty function of the cell is {' and '.join(values)}, with the truth table",
                           "below.")
        header = cell.inputs + cell.outputs
        lines += list_table(header, truth_rows_combinational(cell, functions), [100 // len(header)] * len(header))
    if cell.legal:
        lines += legal_note(cell, legal_text)
    return lines


def attribute_list(group):
    flags = [key for key in ("dont_use", "dont_touch") if group.attributes.get(key) == "true"]
    return " and ".join(flags) if flags else "with no flag"


def pins_section(cell):
    if not cell.signals:
        rows = [[pin, f"supply, {cell.macro.pins[pin].get('USE', 'SIGNAL').lower()}"] for pin in cell.schematic.ports]
        return paragraph("The cell has the supply pins below and no signal pin.") \
            + list_table(["Pin", "Direction"], rows, [30, 70])
    names = [corner.name for corner in cell.corners]
    header = ["Pin", "Direction"] + [f"Capacitance at {name} (fF)" for name in names] \
        + [f"Load limit at {name} (fF)" for name in names]
    rows = []
    for pin in cell.schematic.ports:
        lef = cell.macro.pins[pin]
        use = lef.get("USE", "SIGNAL")
        if use != "SIGNAL":
            rows.append([pin, f"supply, {use.lower()}"] + ["-"] * (2 * len(names)))
            continue
        direction = lef["DIRECTION"].lower()
        if cell.pin(0, pin).attributes.get("clock") == "true":
            direction += ", clock"
        capacitance, limit = [], []
        for index in range(len(cell.corners)):
            value = cell.pin_number(index, pin, "capacitance")
            capacitance.append("-" if value is None else femto(value))
            value = cell.pin_number(index, pin, "max_capacitance")
            limit.append("-" if value is None else femto(value, 0))
        rows.append([pin, direction] + capacitance + limit)
    widths = [12, 16] + [18] * len(names) + [18] * len(names)
    return paragraph("The pins are the following, in the order of the schematic. Input capacitances and the",
                     "load limit of each output (max_capacitance) come from the Liberty views.") \
        + list_table(header, rows, widths)


def arc_name(key):
    output, pin, kind = key
    return f"{pin}{DELAY_TYPES[kind]} to {output}"


def timing_section(cell, number_prefix):
    arcs = cell.arcs()
    checks = cell.checks()
    corners = cell.corners
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    body = []
    negative = False
    order = sorted(arcs[0], key=lambda item: (item[0], cell.inputs.index(item[1]), item[2]))
    for position, key in enumerate(order, 1):
        wheres = [f"{cell.where[index]} arc {arc_name(key)}" for index in range(len(corners))]
        grids = [{kind: table(arcs[index][key], kind, wheres[index]) for kind in kinds}
                 for index in range(len(corners))]
        rows = []
        for slew in SLEWS_NS:
            for load in LOADS_FF:
                row = [f"{slew:g}", f"{load:g}"]
                for rise, fall in (kinds[:2], kinds[2:]):
                    for index in range(len(corners)):
                        values = [at(grids[index][kind], slew, load / 1000, wheres[index]) for kind in (rise, fall)]
                        negative |= rise == "cell_rise" and min(values) < 0
                        row.append(pair(*(picoseconds(value) for value in values)))
                rows.append(row)
        header = ["Slew (ns)", "Load (fF)"] \
            + [f"Delay at {corner.name} (ps)" for corner in corners] \
            + [f"Transition at {corner.name} (ps)" for corner in corners]
        body += heading(f"{number_prefix}.{position} {arc_name(key)}", "-")
        body += paragraph(f"The arc from {key[1]} to {key[0]} gives the following, each entry as the rise and",
                          f"fall of {key[0]}.")
        body += list_table(header, rows, [10, 10] + [20] * (2 * len(corners)))

    if checks[0]:
        body += heading(f"{number_prefix}.{len(order) + 1} Timing checks", "-")
        body += check_table(cell, checks)

    delay, low, high = corners[0].thresholds
    sentences = [
        f"The corners are {' and '.join(corner.label for corner in corners)}.",
        f"Delays run from {delay:g}% of the supply on the input to {delay:g}% on the output, and",
        f"transitions from {low:g}% to {high:g}% of the output edge. Each table gives the output's",
        f"rise and fall at {number_word(len(SLEWS_NS), 'input slew', 'input slews')} and",
        f"{number_word(len(LOADS_FF), 'load', 'loads')}, read from the Liberty tables by bilinear",
        "interpolation."]
    if negative:
        sentences += ["A negative delay means that the output crosses its threshold before a slow input",
                      "edge does, which a light load allows."]
    return paragraph(*sentences) + body


def check_name(key):
    pin, clock, kind = key
    if kind == "min_pulse_width":
        return f"Least pulse of {pin}, high and low"
    title, side, edge = CHECK_TYPES[kind]
    return f"{title} of {pin} {side} {clock} {edge}, {pin} rise and fall"


def check_table(cell, checks):
    corners = cell.corners
    rows = []
    order = {"setup_rising": 0, "setup_falling": 0, "hold_rising": 1, "hold_falling": 1, "min_pulse_width": 2}
    for key in sorted(checks[0], key=lambda item: (order[item[2]], cell.inputs.index(item[0]))):
        for slew in CHECK_SLEWS_NS:
            row = [check_name(key), f"{slew:g}"]
            for index in range(len(corners)):
                group = checks[index][key]
                where = f"{cell.where[index]} check {check_name(key)}"
                values = []
                for kind in ("rise_constraint", "fall_constraint"):
                    if not group.find(kind):
                        values.append("-")
                    elif key[2] == "min_pulse_width":
                        values.append(picoseconds(along(curve(group, kind, where), slew, where)))
                    else:
                        values.append(picoseconds(at(table(group, kind, where), slew, slew, where)))
                row.append(pair(*values))
            rows.append(row)
    header = ["Check", "Slews (ns)"] + [f"{corner.name} (ps)" for corner in corners]
    return paragraph(
        "The setup, hold and least pulse widths of the Liberty views are the following, with the data",
        "and clock slews equal. A dash stands for a check that the view does not hold.") \
        + list_table(header, rows, [44, 12] + [22] * len(corners))


def leakage_rows(cell):
    rows = []
    means, extremes = [], []
    for index, group in enumerate(cell.groups):
        where = cell.where[index]
        means.append(significant(number(group, "cell_leakage_power", where)))
        states = [number(state, "value", where) for state in group.find("leakage_power")]
        extremes.append(pair(significant(min(states)), significant(max(states))) if states else "-")
    rows.append(["Leakage, mean of the states (pW)"] + means)
    if any(value != "-" for value in extremes):
        rows.append(["Leakage, least and greatest state (pW)"] + extremes)
    return rows


def energy_rows(cell):
    rows = []
    for output in cell.outputs:
        for pin in [related(power, cell.where[0]) for power in cell.pin(0, output).find("internal_power")]:
            row = [f"{pin} to {output}, {output} rise and fall (fJ)"]
            for index in range(len(cell.corners)):
                where = f"{cell.where[index]} energy {pin} to {output}"
                found = [power for power in cell.pin(index, output).find("internal_power")
                         if related(power, where) == pin]
                if len(found) != 1:
                    raise DatasheetError(f"{where}: {len(found)} internal_power groups, not one")
                values = [at(table(found[0], kind, where), ENERGY_SLEW_NS, ENERGY_LOAD_FF / 1000, where)
                          for kind in ("rise_power", "fall_power")]
                row.append(pair(*(femto(value) for value in values)))
            rows.append(row)
    for pin in cell.inputs:
        groups = [cell.pin(index, pin).find("internal_power") for index in range(len(cell.corners))]
        if len(groups[0]) > 1 or any(len(found) != len(groups[0]) for found in groups):
            raise DatasheetError(f"{cell.name}: pin {pin} has no single internal_power group in every corner")
        if not groups[0]:
            continue
        when = groups[0][0].attributes.get("when")
        row = [f"{pin} input{f' while {when}' if when else ''}, rise and fall (fJ)"]
        for index in range(len(cell.corners)):
            where = f"{cell.where[index]} energy of {pin}"
            values = [along(curve(groups[index][0], kind, where), ENERGY_SLEW_NS, where)
                      for kind in ("rise_power", "fall_power")]
            row.append(pair(*(femto(value) for value in values)))
        rows.append(row)
    return rows


def power_section(cell):
    header = ["Figure"] + [corner.label for corner in cell.corners]
    rows = leakage_rows(cell) + energy_rows(cell)
    return paragraph(
        "Leakage is the mean over the input states (cell_leakage_power), with the least and greatest",
        f"state beside it. Energies are internal, per edge, at {ENERGY_SLEW_NS:g} ns input slew and",
        f"{ENERGY_LOAD_FF:g} fF load, without the C V^2 of the load. A small negative entry is charge",
        "that returns to the supply. The power figures are the following.") \
        + list_table(header, rows, [52] + [24] * len(cell.corners))


def no_arc_section(cell):
    if cell.signals:
        lines = paragraph(
            "The cell has no input, so its Liberty views hold no timing arc and no switching energy,",
            "and the sign-off's arcs check has nothing to simulate. benches/ties.py, run by the unit",
            "tests, checks the output's level, leakage and recovery from a coupled edge instead. The",
            "leakage of the Liberty views is the following.")
        header = ["Figure"] + [corner.label for corner in cell.corners]
        return lines + list_table(header, leakage_rows(cell), [52] + [24] * len(cell.corners))
    return paragraph(
        "The cell has no arc, no switching energy and no leakage in its Liberty views, which give",
        f"its area, {number(cell.first, 'area', cell.where[0]):.2f} um2, at every corner.")


def layout_section(cell):
    macro = cell.macro
    if macro.site not in cell.sites:
        raise DatasheetError(f"{macro.name}: site {macro.site} is not in {SITES_LEF}")
    site_width, site_height = cell.sites[macro.site]
    sites = macro.width / site_width
    if abs(sites - round(sites)) > 1e-6 or abs(macro.height - site_height) > 1e-6:
        raise DatasheetError(f"{macro.name}: SIZE {macro.width} BY {macro.height} is not a whole number of "
                             f"{macro.site} sites")
    devices = cell.schematic.devices
    rows = [
        ["Site", f"{macro.site}, {site_width:.2f} um by {site_height:.2f} um"],
        ["Width", f"{macro.width:.2f} um, {number_word(round(sites), 'site', 'sites')}"],
        ["Height", f"{macro.height:.2f} um, {cell.recipe['height'][0][0]} height"],
        ["Area", f"{macro.width * macro.height:.2f} um2"],
        ["LEF class", macro.kind],
        ["Recipe kind", cell.recipe["kind"][0][0]],
    ]
    if "seed" in cell.recipe:
        rows.append(["Placer seed of the recipe", cell.recipe["seed"][0][0]])
    rows.append(["Transistors", str(len(devices))])

    lines = paragraph(
        "The generator drew the cell from its schematic and recipe on the template of",
        "doc/template.rst. The LEF gives the size below.") \
        + list_table(["Figure", "Value"], rows, [40, 60])

    if devices:
        models = sorted({device.model for device in devices})
        model_rows = []
        for model in models:
            own = [device for device in devices if device.model == model]
            widths = sorted({device.width_um for device in own})
            lengths = sorted({device.length_um for device in own})
            model_rows.append([model, str(len(own)),
                               f"{widths[0]:.2f}" if len(widths) == 1 else f"{widths[0]:.2f} to {widths[-1]:.2f}",
                               ", ".join(f"{length:.2f}" for length in lengths)])
        lines += paragraph(f"The schematic cells/{cell.name}.cdl holds the devices below.")
        lines += list_table(["Model", "Devices", "Widths (um)", "Lengths (um)"], model_rows, [34, 16, 25, 25])

    lines += paragraph(
        f"The figure shows the layout, build/gds/{cell.name}.gds, in the kit's layer colours.",
        f"``make datasheets`` draws it into build/datasheets/{cell.name}.png.")
    lines += [
        f".. figure:: ../../build/datasheets/{cell.name}.png",
        f"   :alt: Layout of {cell.name}",
        "",
        f"   Layout of {cell.name}",
        "",
    ]
    return lines


def hardening_section(cell):
    twins = [" and ".join(entry[:2]) for entry in cell.recipe.get("twin", [])]
    apart = [" and ".join(entry) for entry in cell.recipe.get("keepapart", [])]
    lines = paragraph(
        f"The recipe names {number_word(len(twins), 'twin pair', 'twin pairs')}. In a stored state where",
        "both twins of a pair are off, the placer must put a transistor that is on between them.",
        f"The recipe also names {number_word(len(apart), 'pair', 'pairs')} of nets whose drains and wires",
        "the generator keeps apart. The pairs are the following.")
    rows = [["Twin pairs", ", ".join(twins)]]
    if apart:
        rows.append(["Nets kept apart", ", ".join(apart)])
    lines += list_table(["Rule", "Devices or nets"], rows, [20, 80])
    lines += paragraph(
        "doc/sdt.rst gives the measured twin separation and keep-apart distances, the figures",
        "of the hardness study and the circuit behind them.")
    return lines


def recipe_figures(recipe):
    figures = ["kind", "height"] + [name for key, name in (("seed", "seed"), ("twin", "twin pairs"),
                                                            ("keepapart", "nets kept apart")) if key in recipe]
    return ", ".join(figures[:-1]) + " and " + figures[-1]


def sources_section(cell):
    corners = cell.corners
    rows = []
    for corner in corners:
        basename = os.path.basename(corner.path)
        rows.append([f"build/lib/{basename}, committed as lib/{basename}",
                     f"function, pin capacitance, timing and power at {corner.name}",
                     "``make characterise`` (char/characterise.py on the netlist of ``signoff extract``)"])
    rows += [
        [f"build/lef/{cell.name}.lef, committed as lef/{cell.name}.lef", "pins, class, width and height",
         "``make layout`` (build/generator/thxgen)"],
        [f"build/lef/{SITES_LEF}, committed as lef/{SITES_LEF}", "site", "``make layout`` (thxgen --sites)"],
        [f"cells/{cell.name}.cdl", "description, ports and devices", "source"],
        [f"cells/{cell.name}.recipe", recipe_figures(cell.recipe), "source"],
        ["signoff/thoxgrid.toml", "corners and legal input" if cell.legal else "corners", "source"],
        [f"build/datasheets/{cell.name}.png", "layout picture",
         f"``make datasheets`` (tools/layout_picture.py on build/gds/{cell.name}.gds)"],
    ]
    return paragraph(
        "tools/datasheets.py generates this page, so a change belongs in the files below and not",
        "here. ``make`` writes the page to build/doc/cells/ from the built views, ``make views``",
        "copies it to doc/cells/, and every landing compares the two byte for byte. The page",
        "takes its figures from the following files.") \
        + list_table(["File", "Figures", "Made by"], rows, [36, 30, 34])


def page(cell, legal_text):
    lines = [
        ".. " + "-" * 75,
        f".. {cell.name}.rst",
        f".. Datasheet of {cell.name}, written by tools/datasheets.py",
        ".. " + "-" * 75,
        "",
    ]
    title = f"{cell.name} datasheet"
    lines += ["=" * len(title), title, "=" * len(title), ""]

    sites = round(cell.macro.width / cell.sites[cell.macro.site][0]) if cell.macro.site in cell.sites else 0
    devices = len(cell.schematic.devices)
    lines += paragraph(
        f"{cell.name} ({sentence_case(cell.schematic.description)}) is a",
        f"{cell.recipe['height'][0][0]}-height cell of {number_word(sites, 'site', 'sites')},",
        f"{cell.macro.width:.2f} um wide, with",
        f"{number_word(devices, 'transistor', 'transistors') if devices else 'no transistor'}.")

    sections = [("Function", function_section(cell, legal_text)), ("Pins", pins_section(cell))]
    if cell.inputs and not cell.arcs()[0]:
        raise DatasheetError(f"{cell.where[0]}: inputs {' '.join(cell.inputs)} but no arc")
    if cell.arcs()[0]:
        sections.append(("Timing", None))
        sections.append(("Power", power_section(cell)))
    else:
        sections.append(("Timing and power", no_arc_section(cell)))
    sections.append(("Layout", layout_section(cell)))
    if cell.recipe.get("twin"):
        sections.append(("Hardening", hardening_section(cell)))
    sections.append(("Sources", sources_section(cell)))

    for position, (title, body) in enumerate(sections, 1):
        lines += heading(f"{position}. {title}")
        lines += body if body is not None else timing_section(cell, position)
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def build_pages(cells, lib_dir, lef_dir, cells_dir, signoff):
    corner_files, legal = read_signoff(signoff)
    corners = [read_corner(name, os.path.join(lib_dir, basename)) for name, basename in corner_files]
    sites = read_sites(os.path.join(lef_dir, SITES_LEF))
    pages = {}
    for name in cells:
        try:
            schematic = read_schematic(os.path.join(cells_dir, f"{name}.cdl"), name)
        except SchematicError as error:
            raise DatasheetError(str(error))
        try:
            cell = Cell(name, corners,
                        read_macro(os.path.join(lef_dir, f"{name}.lef"), name), sites,
                        read_recipe(os.path.join(cells_dir, f"{name}.recipe"), name), schematic, legal.get(name))
            pages[name] = page(cell, legal.get(name))
        except CharacteriserError as error:
            raise DatasheetError(f"{name}: {error}")
    return pages


def write_pages(pages, folder):
    os.makedirs(folder, exist_ok=True)
    for name, text in pages.items():
        path = os.path.join(folder, f"{name}.rst")
        with open(path + ".part", "w", encoding="utf-8") as handle:
            handle.write(text)
        os.replace(path + ".part", path)


def main():
    parser = argparse.ArgumentParser(description="Writes one datasheet page a cell from its views")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--out", default=os.path.join("build", "doc", "cells"))
    parser.add_argument("--lib-dir", default=os.path.join("build", "lib"))
    parser.add_argument("--lef-dir", default=os.path.join("build", "lef"))
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--signoff", default=os.path.join("signoff", "thoxgrid.toml"))
    arguments = parser.parse_args()

    try:
        repeated = sorted({cell for cell in arguments.cells if arguments.cells.count(cell) > 1})
        if repeated:
            raise DatasheetError(f"cells named twice: {' '.join(repeated)}")
        pages = build_pages(arguments.cells, arguments.lib_dir, arguments.lef_dir, arguments.cells_dir,
                            arguments.signoff)
        write_pages(pages, arguments.out)
    except (DatasheetError, OSError) as error:
        print(f"datasheets: {error}", file=sys.stderr)
        return 1
    print(f"datasheets: {len(pages)} pages in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
