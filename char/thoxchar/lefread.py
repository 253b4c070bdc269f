# ---------------------------------------------------------------------------
# lefread.py
# Size, pins and supplies of one LEF macro
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass

from .errors import CharacteriserError

NUMBER = re.compile(r"\d+(\.\d+)?")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")


@dataclass(frozen=True)
class Macro:
    name: str
    width: float
    height: float
    inputs: list
    outputs: list
    power: str
    ground: str

    @property
    def area(self):
        return self.width * self.height


class Words:
    def __init__(self, path, words):
        self.path = path
        self.words = words
        self.position = 0

    def next(self, inside):
        if self.position >= len(self.words):
            raise CharacteriserError(f"{self.path}: ends inside {inside}")
        self.position += 1
        return self.words[self.position - 1]

    def statement(self, inside):
        """Words up to the closing semicolon."""
        words = []
        while (word := self.next(inside)) != ";":
            words.append(word)
        return words

    def block(self, inside):
        """PORT or OBS, up to its bare END."""
        while self.next(inside) != "END":
            self.statement(inside)


# ---------------------------------------------------------------------------
# Macro
# ---------------------------------------------------------------------------

def read_pin(words, cell, name):
    inside = f"pin {name} of {cell}"
    found = {}
    while (word := words.next(inside)) != "END":
        if word == "PORT":
            words.block(inside)
            continue
        value = " ".join(words.statement(inside))
        if word in ("DIRECTION", "USE"):
            if word in found:
                raise CharacteriserError(f"{words.path}: {inside} has two {word} statements")
            found[word] = value
    end = words.next(inside)
    if end != name:
        raise CharacteriserError(f"{words.path}: {inside} ends with END {end}")

    for key, allowed in (("DIRECTION", DIRECTIONS), ("USE", USES)):
        if key not in found:
            raise CharacteriserError(f"{words.path}: {inside} has no {key}")
        if found[key] not in allowed:
            raise CharacteriserError(f"{words.path}: {inside} has {key} {found[key]}, not one of {', '.join(allowed)}")
    if found["USE"] == "SIGNAL" and found["DIRECTION"] == "INOUT":
        raise CharacteriserError(f"{words.path}: {inside} is an INOUT signal, which is not characterised")
    return found["DIRECTION"], found["USE"]


def read_size(words, cell):
    size = words.statement(f"SIZE of {cell}")
    if len(size) != 3 or size[1] != "BY" or not all(NUMBER.fullmatch(value) for value in size[::2]) \
            or float(size[0]) <= 0 or float(size[2]) <= 0:
        raise CharacteriserError(f"{words.path}: SIZE {' '.join(size)} of {cell} is not 'SIZE width BY height ;'")
    return float(size[0]), float(size[2])


def read_macro(path, cell):
    """The macro of CELL, as the generator writes it."""
    try:
        with open(path) as file:
            text = file.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriserError(f"{path}: cannot read the LEF ({error})")
    words = Words(path, [word for line in text.splitlines() for word in line.split("#")[0].split()])

    starts = [i for i in range(len(words.words) - 1) if words.words[i:i + 2] == ["MACRO", cell]]
    if len(starts) != 1:
        raise CharacteriserError(f"{path}: {len(starts)} macros named {cell}, not one")
    words.position = starts[0] + 2

    inside = f"MACRO {cell}"
    size, pins = None, {}
    while (word := words.next(inside)) != "END":
        if word == "SIZE":
            if size:
                raise CharacteriserError(f"{path}: {cell} has two SIZE statements")
            size = read_size(words, cell)
        elif word == "PIN":
            name = words.next(inside)
            if name in pins:
                raise CharacteriserError(f"{path}: pin {name} of {cell} appears twice")
            pins[name] = read_pin(words, cell, name)
        elif word == "OBS":
            words.block(inside)
        else:
            words.statement(inside)
    end = words.next(inside)
    if end != cell:
        raise CharacteriserError(f"{path}: {inside} ends with END {end}")
    if size is None:
        raise CharacteriserError(f"{path}: {cell} has no SIZE")

    # Supplies
    supplies = {}
    for use in ("POWER", "GROUND"):
        named = [name for name, (_, pin_use) in pins.items() if pin_use == use]
        if len(named) != 1:
            raise CharacteriserError(f"{path}: {cell} has {len(named)} {use.lower()} pins "
                                     f"({', '.join(named) or 'none'}), not one")
        supplies[use] = named[0]

    return Macro(cell, size[0], size[1],
                 [name for name, (direction, use) in pins.items() if use == "SIGNAL" and direction == "INPUT"],
                 [name for name, (direction, use) in pins.items() if use == "SIGNAL" and direction == "OUTPUT"],
                 supplies["POWER"], supplies["GROUND"])
