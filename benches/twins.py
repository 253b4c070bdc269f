#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# twins.py
# Twin separation and keep-apart distances on the GDS
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
import tomllib

import klayout.db as db

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DEFINITION = os.path.join(ROOT, "benches", "twins.toml")
LVS_SCRIPT = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"

TAP = "thx_tap"
ROW_HEIGHT = 3780
BOUNDARY = (189, 4)


class TwinsError(Exception):
    pass


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------
# Boxes are (left, bottom, right, top) in database units.

def bounding_box(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def centre(boxes):
    left, bottom, right, top = bounding_box(boxes)
    return ((left + right) / 2, (bottom + top) / 2)


def segment_crosses_box(start, end, box):
    """True when the segment passes through the open interior of the box."""
    enter, leave = 0.0, 1.0
    for axis in (0, 1):
        origin = start[axis]
        step = end[axis] - start[axis]
        low, high = box[axis], box[axis + 2]
        if step == 0:
            if not low < origin < high:
                return False
            continue
        first, second = (low - origin) / step, (high - origin) / step
        enter = max(enter, min(first, second))
        leave = min(leave, max(first, second))
    return enter < leave


def segment_crosses(start, end, boxes):
    return any(segment_crosses_box(start, end, box) for box in boxes)


def box_distance(first, second):
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def least_distance(boxes, others):
    return min(box_distance(a, b) for a in boxes for b in others)


# ---------------------------------------------------------------------------
# Separation rule
# ---------------------------------------------------------------------------
# A device is a dict: name, kind ("nmos" or "pmos"), gate (net name) and
# channel (list of boxes). Net and device names compare without case, as in
# SPICE.

def gate_value(device, state):
    return state["nets"].get(device["gate"].upper())


def is_on(device, state):
    value = gate_value(device, state)
    return value is not None and value == (1 if device["kind"] == "nmos" else 0)


def is_off(device, state):
    value = gate_value(device, state)
    return value is not None and value == (0 if device["kind"] == "nmos" else 1)


def in_latch(name, latch):
    return name.upper().startswith(latch.upper())


def separators(first, second, latch, state, devices):
    start, end = centre(first["channel"]), centre(second["channel"])
    found = []
    for device in devices:
        if device["name"] in (first["name"], second["name"]):
            continue
        if not in_latch(device["name"], latch) or not is_on(device, state):
            continue
        if segment_crosses(start, end, device["channel"]):
            found.append(device["name"])
    return sorted(found)


def judge_pair(pair, states, devices):
    """Returns the distance, the separators per OFF state, and whether one of those states has none."""
    by_name = {device["name"].upper(): device for device in devices}
    first, second = (by_name[name.upper()] for name in pair["twins"])
    cases = []
    for state in states:
        if is_off(first, state) and is_off(second, state):
            cases.append((state["name"], separators(first, second, pair["latch"], state, devices)))
    unseparated = any(not found for _, found in cases)
    return least_distance(first["channel"], second["channel"]), cases, unseparated


# ---------------------------------------------------------------------------
# Definition file
# ---------------------------------------------------------------------------

def read_definition(path, cell):
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TwinsError(f"cannot read the definition {path}: {error}")
    section = data.get(cell)
    if not isinstance(section, dict):
        raise TwinsError(f"{path} has no section [{cell}]")

    states = []
    for index, state in enumerate(section.get("state", [])):
        nets = state.get("nets") if isinstance(state, dict) else None
        if not isinstance(state.get("name"), str) or not isinstance(nets, dict) or not nets:
            raise TwinsError(f"{path}: state {index + 1} of {cell} needs a name and net values")
        for net, value in nets.items():
            if value not in (0, 1) or isinstance(value, bool):
                raise TwinsError(f"{path}: state {state['name']} gives {net} the value {value!r}, not 0 or 1")
        states.append({"name": state["name"], "nets": {net.upper(): value for net, value in nets.items()}})

    pairs = []
    for index, pair in enumerate(section.get("pairs", [])):
        twins, latch = (pair.get("twins"), pair.get("latch")) if isinstance(pair, dict) else (None, None)
        if not (isinstance(twins, list) and len(twins) == 2 and all(isinstance(n, str) for n in twins)
                and isinstance(latch, str)):
            raise TwinsError(f"{path}: pair {index + 1} of {cell} needs two twins and a latch prefix")
        if twins[0].upper() == twins[1].upper():
            raise TwinsError(f"{path}: pair {index + 1} of {cell} names {twins[0]} twice")
        pairs.append({"twins": twins, "latch": latch})

    keepapart = section.get("keepapart", [])
    if not (isinstance(keepapart, list) and all(isinstance(nets, list) and len(nets) == 2 and
                                                all(isinstance(net, str) for net in nets) for nets in keepapart)):
        raise TwinsError(f"{path}: keepapart of {cell} must be a list of net pairs")

    if not pairs or not states or not keepapart:
        raise TwinsError(f"{path}: [{cell}] needs pairs, states and keep-apart nets")
    return {"pairs": pairs, "states": states, "keepapart": keepapart}


def check_definition(definition, devices, nets):
    by_name = {device["name"].upper(): device for device in devices}
    known_nets = {net.upper() for net in nets}
    for state in definition["states"]:
        for net in state["nets"]:
            if net not in known_nets:
                raise TwinsError(f"state {state['name']} names {net}, which is not a net of the schematic")
    for pair in definition["pairs"]:
        for name in pair["twins"]:
            if name.upper() not in by_name:
                raise TwinsError(f"twin {name} is not a device of the schematic")
            if not in_latch(name, pair["latch"]):
                raise TwinsError(f"twin {name} is outside its latch '{pair['latch']}'")
        first, second = (by_name[name.upper()] for name in pair["twins"])
        if not any(is_off(first, state) and is_off(second, state) for state in definition["states"]):
            raise TwinsError(f"twins {' '.join(pair['twins'])} are OFF together in no stored state")
    for pair in definition["keepapart"]:
        for net in pair:
            if net.upper() not in known_nets:
                raise TwinsError(f"keep-apart net {net} is not a net of the schematic")


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------

def read_subcircuit(path, name):
    """Returns the pins and element lines of subcircuit NAME, continuation lines joined."""
    try:
        with open(path) as file:
            text = file.read()
    except (OSError, UnicodeDecodeError) as error:
        raise TwinsError(f"cannot read the schematic {path}: {error}")

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())

    pins, body = None, []
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].upper()
        if pins is None:
            if keyword == ".SUBCKT" and len(words) > 1 and words[1].upper() == name.upper():
                pins = words[2:]
            continue
        if keyword == ".ENDS":
            return pins, body
        if keyword.startswith("."):
            raise TwinsError(f"{path}: {words[0]} inside subcircuit {name}")
        body.append(line)
    if pins is None:
        raise TwinsError(f"{path}: no subcircuit {name}")
    raise TwinsError(f"{path}: subcircuit {name} has no .ENDS")


def write_schematic(cell_path, cell, tap_path, tap, top, out):
    pins, body = read_subcircuit(cell_path, cell)
    _, tap_body = read_subcircuit(tap_path, tap)
    if not [line for line in body if line[0].upper() == "M"]:
        raise TwinsError(f"{cell_path}: subcircuit {cell} holds no M element")
    with open(out, "w") as file:
        file.write(f"* {cell} with a {tap} beside it\n")
        file.write(f".SUBCKT {top} {' '.join(pins)}\n")
        for line in body + tap_body:
            file.write(line + "\n")
        file.write(".ENDS\n")


def schematic_names(path, cell):
    """Maps KLayout's name of each M element (letter dropped, upper case) to its name in the CDL."""
    _, body = read_subcircuit(path, cell)
    return {line.split()[0][1:].upper(): line.split()[0] for line in body if line[0].upper() == "M"}


# ---------------------------------------------------------------------------
# Layout with a tap beside the cell
# ---------------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise TwinsError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise TwinsError(f"cannot read the layout {path}: {error}")
    return layout


def write_tapped_layout(cell_path, cell, tap_path, tap, top, out):
    layout = read_layout(cell_path)
    if not layout.has_cell(cell):
        raise TwinsError(f"{cell_path} holds no cell {cell}")
    target = layout.cell(cell)
    boundary = target.bbox_per_layer(layout.layer(*BOUNDARY))
    if boundary.empty():
        raise TwinsError(f"{cell} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    rows = round(boundary.height() / ROW_HEIGHT)
    if rows < 1 or rows * ROW_HEIGHT != boundary.height() or boundary.bottom != 0:
        raise TwinsError(f"{cell} boundary {boundary} is not a whole number of rows from y = 0")

    tap_layout = read_layout(tap_path)
    if not tap_layout.has_cell(tap):
        raise TwinsError(f"{tap_path} holds no cell {tap}")
    tap_cell = layout.create_cell(tap)
    tap_cell.copy_tree(tap_layout.cell(tap))

    # One tap per row, mirrored in odd rows like the cell's own bands
    tapped = layout.create_cell(top)
    tapped.insert(db.CellInstArray(target.cell_index(), db.Trans()))
    for row in range(rows):
        if row % 2 == 0:
            place = db.Trans(boundary.right, row * ROW_HEIGHT)
        else:
            place = db.Trans(db.Trans.M0, boundary.right, (row + 1) * ROW_HEIGHT)
        tapped.insert(db.CellInstArray(tap_cell.cell_index(), place))
    tapped.flatten(True)

    options = db.SaveLayoutOptions()
    options.add_cell(tapped.cell_index())
    layout.write(out, options)


# ---------------------------------------------------------------------------
# LVS
# ---------------------------------------------------------------------------

def check_log(path):
    """Only the deck's match message counts; run_lvs.py's own summary can pass on a mismatch."""
    try:
        with open(path, errors="replace") as file:
            text = file.read()
    except OSError as error:
        raise TwinsError(f"cannot read the LVS log {path}: {error}")
    if MISMATCH in text:
        raise TwinsError(f"LVS mismatch, see {path}")
    if MATCH not in text:
        raise TwinsError(f"no match message in the LVS log {path}")


def run_lvs(layout, schematic, top, folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isfile(os.path.join(pdk, LVS_SCRIPT)):
        raise TwinsError(f"no {LVS_SCRIPT} under PDK_ROOT ({pdk})")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, os.path.join(pdk, LVS_SCRIPT), f"--layout={layout}", f"--netlist={schematic}",
               f"--run_dir={folder}", f"--topcell={top}", "--run_mode=deep"]
    try:
        with open(os.path.join(folder, "run_lvs.out"), "w") as output:
            subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        raise TwinsError(f"cannot start LVS: {error}")

    base = os.path.splitext(os.path.basename(layout))[0]
    check_log(os.path.join(folder, base + ".log"))
    database = os.path.join(folder, base + ".lvsdb")
    if not os.path.isfile(database):
        raise TwinsError(f"LVS wrote no {database}")
    return database


# ---------------------------------------------------------------------------
# Cross reference
# ---------------------------------------------------------------------------

def region_boxes(region, what):
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids():
            if not part.is_box():
                raise TwinsError(f"{what} is not rectilinear")
            box = part.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    if not boxes:
        raise TwinsError(f"{what} has no shapes")
    return boxes


def terminal_ref(device, terminal):
    net = device.net_for_terminal(terminal)
    if net is None:
        raise TwinsError(f"device {device.expanded_name()} has no net on terminal {terminal}")
    for ref in net.each_terminal():
        if ref.device().id() == device.id() and ref.terminal_id() == terminal:
            return ref
    raise TwinsError(f"device {device.expanded_name()} is missing from its gate net")


def terminal_id(device, name):
    for definition in device.device_class().terminal_definitions():
        if definition.name == name:
            return definition.id()
    raise TwinsError(f"device class {device.device_class().name} has no terminal {name}")


def abstract_shapes(layout, abstract, layers):
    region = db.Region()
    cell = layout.cell(abstract.cell_index())
    for layer in layers:
        region.insert(cell.shapes(layer))
    return region


def channel_region(lvs, device, what):
    """Gate shapes of the device and of every finger merged into it."""
    gate = lvs.shapes_of_terminal(terminal_ref(device, terminal_id(device, "G")))
    layers = sorted(gate.keys())
    region = db.Region()
    for part in gate.values():
        region += part

    # The first finger's abstract must give back the terminal's shapes, or the
    # other fingers cannot be read from their abstracts on the same layers.
    layout = lvs.internal_layout()
    own = abstract_shapes(layout, device.device_abstract, layers).transformed(device.trans.to_itrans(layout.dbu))
    if not (own ^ region).is_empty():
        raise TwinsError(f"{what}: gate shapes of its abstract differ from its gate terminal")
    for ref in device.each_combined_abstract():
        place = (device.trans * ref.trans).to_itrans(layout.dbu)
        region += abstract_shapes(layout, ref.device_abstract, layers).transformed(place)
    return region


def read_cross_reference(path, top, names):
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(path)
    except RuntimeError as error:
        raise TwinsError(f"cannot read {path}: {error}")
    xref = lvs.xref()
    circuit = lvs.netlist().circuit_by_name(top) if lvs.netlist() else None
    if xref is None or circuit is None:
        raise TwinsError(f"{path} holds no cross reference for {top}")

    devices = {}
    for pair in xref.each_device_pair(circuit):
        extracted, drawn = pair.first(), pair.second()
        if extracted is None or drawn is None:
            raise TwinsError(f"{path}: a device is unpaired in the cross reference")
        name = names.get(drawn.name.upper())
        if name is None:
            raise TwinsError(f"{path}: schematic device {drawn.name} is not an M element of the cell")
        kind = drawn.device_class().name
        if "nmos" in kind:
            kind = "nmos"
        elif "pmos" in kind:
            kind = "pmos"
        else:
            raise TwinsError(f"device {name} is a {kind}, neither NMOS nor PMOS")
        gate = drawn.net_for_terminal(terminal_id(drawn, "G"))
        region = channel_region(lvs, extracted, name)
        devices[name] = {"name": name, "kind": kind, "gate": gate.name, "channel": region_boxes(region, name)}

    missing = sorted(set(names.values()) - set(devices))
    if missing:
        raise TwinsError(f"{path}: {', '.join(missing)} missing from the cross reference")

    nets = {}
    for pair in xref.each_net_pair(circuit):
        if pair.first() is not None and pair.second() is not None:
            nets[pair.second().name.upper()] = pair.first()
    return lvs, list(devices.values()), nets


def diffusion_boxes(lvs, net, name):
    """Source and drain diffusions on the net, over every finger."""
    layers = set()
    for ref in net.each_terminal():
        device = ref.device()
        if ref.terminal_id() in (terminal_id(device, "S"), terminal_id(device, "D")):
            layers.update(lvs.shapes_of_terminal(ref).keys())
    if not layers:
        raise TwinsError(f"net {name} has no source or drain diffusion")
    region = db.Region()
    for layer in layers:
        shapes = db.Shapes()
        lvs.shapes_of_net(net, layer, True, shapes)
        region.insert(shapes)
    return region_boxes(region, f"diffusion of {name}")


# ---------------------------------------------------------------------------
# Sign-off netlist
# ---------------------------------------------------------------------------
SCALE = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise TwinsError(f"{text} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def netlist_widths(path, cell):
    """Total channel width in um per device model of subcircuit CELL."""
    _, body = read_subcircuit(path, cell)
    widths = {}
    for line in body:
        words = line.split()
        if words[0][0].upper() not in "MX":
            continue
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if "w" not in parameters:
            continue
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        widths[model] = widths.get(model, 0.0) + spice_number(parameters["w"]) * 1e6
    return widths


def layout_widths(lvs, top):
    widths = {}
    for device in lvs.netlist().circuit_by_name(top).each_device():
        model = device.device_class().name.lower()
        widths[model] = widths.get(model, 0.0) + device.parameter("W")
    return widths


def check_netlist(path, cell, lvs, top):
    """The netlist that sign-off extracted must be of the layout measured here."""
    if not os.path.isfile(path):
        raise TwinsError(f"no netlist {path}")
    extracted = {model: round(width, 3) for model, width in netlist_widths(path, cell).items()}
    measured = {model: round(width, 3) for model, width in layout_widths(lvs, top).items()}
    if extracted != measured:
        raise TwinsError(f"widths per model differ between {path} {extracted} and the layout {measured}")


def subcircuit_names(path):
    if not os.path.isfile(path):
        raise TwinsError(f"no netlist {path}")
    try:
        with open(path) as file:
            return {line.split()[1].upper() for line in file
                    if len(line.split()) > 1 and line.split()[0].upper() == ".SUBCKT"}
    except (OSError, UnicodeDecodeError) as error:
        raise TwinsError(f"cannot read the netlist {path}: {error}")


def held_netlists(cells, given, extracted):
    """Netlist per cell that its layout is held to, None for every cell when none is given.

    Sign-off hands a command bench the netlist of its own cell only. Every
    other cell is held to the netlist that `signoff extract` wrote into
    EXTRACTED, from the same GDS path with the same extraction. That file is
    only as fresh as the last `make extract`, so a layout fault on such a cell
    must rebuild it.
    """
    if not given:
        return {cell: None for cell in cells}
    held = {}
    for path in given:
        names = subcircuit_names(path)
        matched = [cell for cell in cells if cell.upper() in names]
        if not matched:
            raise TwinsError(f"netlist {path} holds none of the cells {' '.join(cells)}")
        for cell in matched:
            held.setdefault(cell, path)
    for cell in cells:
        if cell not in held:
            held[cell] = os.path.join(extracted, cell + ".spice")
            if not os.path.isfile(held[cell]):
                raise TwinsError(f"no netlist {held[cell]}")
    return held


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def figure_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def clear_run_folder(folder, top):
    """Removes what an earlier run left, so that its log can not stand for this one."""
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(folder):
        path = os.path.join(folder, name)
        if os.path.isfile(path) and (name.startswith(top) or name == "run_lvs.out"
                                     or re.fullmatch(r"lvs_run_.*\.log", name)):
            os.remove(path)


def measure(cell, definition, layout, schematic, tap_layout, tap_schematic, folder, netlist=None):
    top = cell + "_twins"
    clear_run_folder(folder, top)
    tapped_layout = os.path.join(folder, top + ".gds")
    tapped_schematic = os.path.join(folder, top + ".cdl")
    write_schematic(schematic, cell, tap_schematic, TAP, top, tapped_schematic)
    write_tapped_layout(layout, cell, tap_layout, TAP, top, tapped_layout)
    database = run_lvs(tapped_layout, tapped_schematic, top, folder)

    lvs, devices, nets = read_cross_reference(database, top, schematic_names(schematic, cell))
    check_definition(definition, devices, nets)
    if netlist:
        check_netlist(netlist, cell, lvs, top)
    dbu = lvs.internal_layout().dbu

    judged = []
    for pair in definition["pairs"]:
        distance, cases, missed = judge_pair(pair, definition["states"], devices)
        judged.append((pair["twins"], distance * dbu, cases, missed))
    spacings = []
    for first, second in definition["keepapart"]:
        boxes = [diffusion_boxes(lvs, nets[net.upper()], net) for net in (first, second)]
        spacings.append(((first, second), least_distance(*boxes) * dbu))
    return {"cell": cell, "judged": judged, "spacings": spacings, "netlist": netlist}


def least(entries):
    """The least value and every (cell, names) that has it."""
    value = min(value for _, _, value in entries)
    return value, [(cell, names) for cell, names, value_here in entries if value_here == value]


def report(results):
    """Lines for sign-off, which reads NAME = NUMBER as figure twins.NAME and passes over the rest."""
    lines = []
    distances, spacings = [], []
    for result in results:
        cell = result["cell"]
        if result["netlist"]:
            lines.append(f"twins: {cell} held to {result['netlist']} (channel width per model)")
        for names, distance, cases, _ in result["judged"]:
            label = " ".join(names)
            for state, found in cases:
                if found:
                    lines.append(f"twins: {cell} {label} off in {state}, separated by {' '.join(found)}")
                else:
                    lines.append(f"twins: {cell} {label} off in {state}, not separated")
            lines.append(f"{figure_name(cell)}_pair_{figure_name('_'.join(names))}_um = {distance:.3f}")
            distances.append((cell, names, distance))
        for nets, spacing in result["spacings"]:
            lines.append(f"{figure_name(cell)}_keepapart_{figure_name('_'.join(nets))}_um = {spacing:.3f}")
            spacings.append((cell, nets, spacing))

    unseparated = sum(1 for result in results for *_, missed in result["judged"] if missed)
    least_distance_um, closest_pairs = least(distances)
    least_spacing_um, closest_nets = least(spacings)
    lines.append(f"twins: least twin distance {least_distance_um:.3f} um in "
                 + ", ".join(f"{cell} {'/'.join(names)}" for cell, names in closest_pairs))
    lines.append(f"twins: least keep-apart distance {least_spacing_um:.3f} um in "
                 + ", ".join(f"{cell} {'/'.join(nets)}" for cell, nets in closest_nets))
    lines.append(f"unseparated = {unseparated}")
    lines.append(f"min_distance_um = {least_distance_um:.3f}")
    lines.append(f"keepapart_min_um = {least_spacing_um:.3f}")
    return lines


def cell_paths(values, cells, option):
    """Reads CELL=PATH values of a repeated option."""
    paths = {}
    for value in values:
        cell, separator, path = value.partition("=")
        if not separator or not path or cell not in cells:
            raise TwinsError(f"{option} {value} is not CELL=PATH for one of the cells {' '.join(cells)}")
        if cell in paths:
            raise TwinsError(f"{option} names {cell} twice")
        paths[cell] = path
    return paths


def main():
    parser = argparse.ArgumentParser(description="Twin separation measured on the GDS of SDT cells.")
    parser.add_argument("cells", nargs="*", default=["thx_sdtlat_1"])
    parser.add_argument("--gds", action="append", default=[], metavar="CELL=PATH", help="default build/gds/CELL.gds")
    parser.add_argument("--cdl", action="append", default=[], metavar="CELL=PATH", help="default cells/CELL.cdl")
    parser.add_argument("--tap-gds", default=os.path.join(ROOT, "build", "gds", TAP + ".gds"))
    parser.add_argument("--tap-cdl", default=os.path.join(ROOT, "cells", TAP + ".cdl"))
    parser.add_argument("--definition", default=DEFINITION)
    parser.add_argument("--run-dir", help="holds a folder per cell, default $SIGNOFF_DIR/twins, else build/twins")
    parser.add_argument("--netlist", action="append",
                        help="extracted netlist to hold the layout of the cells it holds to, default $SIGNOFF_NETLIST")
    parser.add_argument("--extracted", default=os.path.join(ROOT, "build", "extracted"),
                        help="netlists of the cells that no --netlist holds, when a netlist is given")
    arguments = parser.parse_args()

    cells = arguments.cells
    folder = arguments.run_dir
    if folder is None:
        signoff = os.environ.get("SIGNOFF_DIR")
        folder = os.path.join(signoff, "twins") if signoff else os.path.join(ROOT, "build", "twins")
    given = arguments.netlist
    if given is None:
        given = [os.environ["SIGNOFF_NETLIST"]] if os.environ.get("SIGNOFF_NETLIST") else []

    try:
        if len(set(cells)) != len(cells):
            raise TwinsError(f"a cell is named twice in {' '.join(cells)}")
        layouts = cell_paths(arguments.gds, cells, "--gds")
        schematics = cell_paths(arguments.cdl, cells, "--cdl")
        netlists = held_netlists(cells, given, arguments.extracted)
        definitions = {cell: read_definition(arguments.definition, cell) for cell in cells}

        results = []
        for cell in cells:
            layout = layouts.get(cell, os.path.join(ROOT, "build", "gds", cell + ".gds"))
            schematic = schematics.get(cell, os.path.join(ROOT, "cells", cell + ".cdl"))
            results.append(measure(cell, definitions[cell], layout, schematic, arguments.tap_gds, arguments.tap_cdl,
                                   os.path.abspath(os.path.join(folder, cell)), netlists[cell]))
        lines = report(results)
    except TwinsError as error:
        print(f"twins: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
