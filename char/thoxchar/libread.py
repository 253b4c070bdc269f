# ---------------------------------------------------------------------------
# libread.py
# Small Liberty reader for groups, attributes and tables
# ---------------------------------------------------------------------------
import re

from .errors import CharacteriserError

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.names and group.names[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise CharacteriserError(f"Liberty: expected one {kind} {name or ''} in {self.kind}, found {len(found)}")
        return found[0]


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            raise CharacteriserError(f"Liberty: cannot read at character {position}")
        position = match.end()
        if match.group(1) or match.group(4):
            continue
        if match.group(2):
            yield ("string", match.group(2)[1:-1])
        elif match.group(3):
            yield ("punct", match.group(3))
        elif match.group(5):
            yield ("word", match.group(5))


def parse_liberty(text):
    stream = list(tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise CharacteriserError("Liberty: text ends inside a group")
        token = stream[position]
        position += 1
        if expected and token[1] != expected:
            raise CharacteriserError(f"Liberty: expected '{expected}', found '{token[1]}'")
        return token

    def group_body(group):
        while True:
            kind, value = take()
            if value == "}":
                return
            name = value
            kind, value = take()
            if value == ":":
                parts = []
                while stream[position][1] != ";":
                    parts.append(take()[1])
                take(";")
                group.attributes[name] = " ".join(parts)
            elif value == "(":
                arguments = []
                while stream[position][1] != ")":
                    token = take()
                    if token[1] != ",":
                        arguments.append(token[1])
                take(")")
                if position < len(stream) and stream[position][1] == "{":
                    take("{")
                    child = Group(name, arguments)
                    group_body(child)
                    group.groups.append(child)
                else:
                    if position < len(stream) and stream[position][1] == ";":
                        take(";")
                    group.complex.setdefault(name, []).append(arguments)
            else:
                raise CharacteriserError(f"Liberty: unexpected '{value}' after {name}")

    # The loops look one token ahead, which runs past the end of a text cut
    # inside parentheses.
    try:
        kind, value = take()
        if value != "library":
            raise CharacteriserError("Liberty: the text does not start with a library group")
        take("(")
        names = []
        while stream[position][1] != ")":
            names.append(take()[1])
        take(")")
        take("{")
        library = Group("library", names)
        group_body(library)
    except IndexError:
        raise CharacteriserError("Liberty: text ends inside a group")
    return library


def read_table(group):
    """index_1, index_2 and values of a table group as floats."""
    try:
        slews = [float(value) for value in group.complex["index_1"][0][0].split(",")]
        loads = [float(value) for value in group.complex["index_2"][0][0].split(",")]
        values = [[float(value) for value in row.split(",")] for row in group.complex["values"][0]]
    except (KeyError, IndexError, ValueError) as error:
        raise CharacteriserError(f"Liberty: table {group.kind} is garbled ({error})")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise CharacteriserError(f"Liberty: table {group.kind} does not match its indices")
    return slews, loads, values


def read_curve(group):
    """index_1 and values of a one-dimensional table as floats."""
    try:
        axis = [float(value) for value in group.complex["index_1"][0][0].split(",")]
        rows = group.complex["values"][0]
        values = [float(value) for value in rows[0].split(",")]
    except (KeyError, IndexError, ValueError) as error:
        raise CharacteriserError(f"Liberty: table {group.kind} is garbled ({error})")
    if len(rows) != 1 or len(values) != len(axis):
        raise CharacteriserError(f"Liberty: table {group.kind} does not match its index")
    return axis, values


# ---------------------------------------------------------------------------
# Template shapes
# ---------------------------------------------------------------------------
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")


def index_count(group, index):
    try:
        return len(group.complex[index][0][0].split(","))
    except (KeyError, IndexError) as error:
        raise CharacteriserError(f"Liberty: {group.kind} {' '.join(group.names)} has no {index} ({error})")


def template_mismatches(library):
    """One line for each table whose index counts differ from its template's,
    or whose template is not declared."""
    templates = {}
    for kind in TEMPLATE_GROUPS:
        for template in library.find(kind):
            templates[template.names[0]] = template
    mismatches = []

    def visit(group, path):
        for child in group.groups:
            where = f"{path}/{child.kind}" + (f" {child.names[0]}" if child.names else "")
            has_index = "index_1" in child.complex and "values" in child.complex
            if has_index and child.names:
                template = templates.get(child.names[0])
                if template is None:
                    mismatches.append(f"{where}: no template {child.names[0]}")
                else:
                    for index in ("index_1", "index_2"):
                        if index not in template.complex and index not in child.complex:
                            continue
                        own, declared = index_count(child, index), index_count(template, index)
                        if own != declared:
                            mismatches.append(f"{where}: {index} has {own} points, template {child.names[0]} has "
                                              f"{declared}")
            visit(child, where)

    for cell in library.find("cell"):
        visit(cell, f"cell {cell.names[0]}")
    return mismatches
