#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# library_cdl.py
# Gathers every cell's schematic into the library CDL
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from dataclasses import dataclass

LIBRARY = "thoxgrid"
RULE = "*" * 72
BANNER_RULE = "* " + "-" * 75
PIN_KINDS = ("I", "O", "B")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
VALUE = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([unpm]?)")


class SchematicError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width_um: float
    length_um: float


@dataclass(frozen=True)
class Schematic:
    name: str
    description: str
    ports: list
    kinds: dict
    devices: list
    lines: list


def micrometres(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise SchematicError(f"{where}: '{text}' is not a length")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_device(fields, where):
    if len(fields) < 6:
        raise SchematicError(f"{where}: an M element needs drain, gate, source, bulk and model")
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not value:
            raise SchematicError(f"{where}: '{field}' is not a parameter")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise SchematicError(f"{where}: {fields[0]} has no {key}=")
    return Device(*fields[:6], micrometres(parameters["w"], where), micrometres(parameters["l"], where))


def read_schematic(path, cell):
    """The one .SUBCKT of a cell's CDL, with its banner description."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise SchematicError(f"{path}: no schematic for {cell}")
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(f"{path}: cannot read the schematic ({error})")
    lines = text.splitlines()

    # Banner
    title = f"* {cell}.cdl"
    if len(lines) < 4 or lines[1].strip() != title or not lines[2].startswith("* ") \
            or lines[2][2:].strip() == "" or lines[2].startswith("* ---"):
        raise SchematicError(f"{path}: no banner with '{title}' and a description")
    description = lines[2][2:].strip()

    # Subcircuit
    starts = [number for number, line in enumerate(lines) if line.split()[:1] and line.split()[0].upper() == ".SUBCKT"]
    if len(starts) != 1:
        raise SchematicError(f"{path}: {len(starts)} .SUBCKT lines, not one")
    start = starts[0]
    header = lines[start].split()
    if len(header) < 2 or header[1] != cell:
        raise SchematicError(f"{path}:{start + 1}: the .SUBCKT is named {header[1] if len(header) > 1 else 'nothing'}, "
                             f"not {cell}")
    ports = header[2:]
    if not ports or len(set(ports)) != len(ports):
        raise SchematicError(f"{path}:{start + 1}: the ports of {cell} are empty or repeated")

    kinds, devices, end = None, [], None
    for number in range(start + 1, len(lines)):
        where = f"{path}:{number + 1}"
        fields = lines[number].split()
        if not fields:
            continue
        word = fields[0].upper()
        if word == ".ENDS":
            end = number
            break
        if word == "*.PININFO":
            if kinds is not None:
                raise SchematicError(f"{where}: a second *.PININFO line")
            kinds = {}
            for field in fields[1:]:
                pin, colon, kind = field.rpartition(":")
                if not colon or kind not in PIN_KINDS or pin in kinds:
                    raise SchematicError(f"{where}: '{field}' is not PIN:I, PIN:O or PIN:B")
                kinds[pin] = kind
        elif word.startswith("*"):
            continue
        elif word.startswith("M"):
            devices.append(read_device(fields, where))
        else:
            raise SchematicError(f"{where}: '{fields[0]}' is not an M element")
    if end is None:
        raise SchematicError(f"{path}: the .SUBCKT of {cell} has no .ENDS")
    if any(line.strip() and not line.lstrip().startswith("*") for line in lines[end + 1:]):
        raise SchematicError(f"{path}: lines after .ENDS")
    if kinds is None:
        raise SchematicError(f"{path}: no *.PININFO line")
    if set(kinds) != set(ports):
        raise SchematicError(f"{path}: *.PININFO names {' '.join(sorted(kinds))}, "
                             f"the ports are {' '.join(sorted(ports))}")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise SchematicError(f"{path}: a device name appears twice")

    body = [line.rstrip() for line in lines[start:end + 1] if line.strip()]
    return Schematic(cell, description, ports, kinds, devices, body)


# ---------------------------------------------------------------------------
# Library file
# ---------------------------------------------------------------------------

def library_text(schematics):
    models = sorted({device.model for schematic in schematics for device in schematic.devices})
    lines = [
        BANNER_RULE,
        f"* {LIBRARY}.cdl",
        f"* Schematics of every {LIBRARY} cell",
        BANNER_RULE,
        "* Generated by tools/library_cdl.py from cells/NAME.cdl, one .SUBCKT a",
        "* cell in the order of CELLS in the Makefile. Change a cell's own CDL",
        "* and run make, never this file.",
        f"* Devices: {', '.join(models) or 'none'}",
        "",
    ]
    for schematic in schematics:
        lines += [
            RULE,
            f"* Library Name: {LIBRARY}",
            f"* Cell Name:    {schematic.name}",
            "* View Name:    schematic",
            RULE,
            "",
            *schematic.lines,
            "",
        ]
    return "\n".join(lines)


def write_atomically(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    partial = path + ".part"
    with open(partial, "w", encoding="utf-8") as handle:
        handle.write(text)
    os.replace(partial, path)


def main():
    parser = argparse.ArgumentParser(description="Writes the library CDL from cells/NAME.cdl")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--out", default=os.path.join("build", "cdl", f"{LIBRARY}.cdl"))
    arguments = parser.parse_args()

    try:
        repeated = sorted({cell for cell in arguments.cells if arguments.cells.count(cell) > 1})
        if repeated:
            raise SchematicError(f"cells named twice: {' '.join(repeated)}")
        schematics = [read_schematic(os.path.join(arguments.cells_dir, f"{cell}.cdl"), cell)
                      for cell in arguments.cells]
        write_atomically(arguments.out, library_text(schematics))
    except (SchematicError, OSError) as error:
        print(f"library_cdl: {error}", file=sys.stderr)
        return 1
    print(f"library_cdl: {arguments.out}, {len(schematics)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
