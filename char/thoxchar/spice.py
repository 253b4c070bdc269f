# ---------------------------------------------------------------------------
# spice.py
# Extracted netlists and ngspice runs
# ---------------------------------------------------------------------------
import math
import os
import re
import subprocess

from .corners import spiceinit_text
from .errors import CharacteriserError, TimestepAbort

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


def read_ports(netlist_path, cell):
    """Port order of the cell's subcircuit in an extracted netlist."""
    try:
        with open(netlist_path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise CharacteriserError(f"{netlist_path}: cannot read the extracted netlist ({error.strerror})")

    ports = None
    devices = 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if len(words) >= 2 and words[1] == cell:
                ports = [word for word in words[2:] if "=" not in word]
        elif ports is not None and words[0][0] in "XxMm":
            devices += 1
        elif words[0].lower() == ".ends":
            break
    if ports is None:
        raise CharacteriserError(f"{netlist_path}: no subcircuit {cell}")
    if not ports:
        raise CharacteriserError(f"{netlist_path}: subcircuit {cell} has no ports")
    return ports, devices


def parse_values(text, keys):
    """Values printed as 'name = number' for each key; every key must be there."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1) in keys and match.group(1) not in found:
            found[match.group(1)] = match.group(2)

    values = {}
    for key in keys:
        if key not in found:
            raise CharacteriserError(f"ngspice printed no measurement {key}")
        try:
            value = float(found[key])
        except ValueError:
            raise CharacteriserError(f"measurement {key} is not a number: '{found[key]}'")
        if not math.isfinite(value):
            raise CharacteriserError(f"measurement {key} is not a number: '{found[key]}'")
        values[key] = value
    return values


def run_deck(folder, name, text, keys):
    """Runs one deck in the worker's folder and returns the named values."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(folder, ".spiceinit")
    if not os.path.exists(init):
        with open(init, "w") as file:
            file.write(spiceinit_text())

    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as file:
        file.write(text)

    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise CharacteriserError("ngspice is not on PATH")
    with open(log, "w") as file:
        file.write(result.stdout)

    if "Timestep too small" in result.stdout:
        raise TimestepAbort(f"ngspice stopped a transient of {deck} with 'timestep too small' (log {log})")
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-8:])
        raise CharacteriserError(f"ngspice failed on {deck} (exit {result.returncode}):\n{tail}")
    try:
        return parse_values(result.stdout, keys)
    except CharacteriserError as error:
        raise CharacteriserError(f"{deck}: {error} (log {log})")
