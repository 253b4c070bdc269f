# ---------------------------------------------------------------------------
# latch.py
# Arcs, constraints, energy and leakage of a latch
# ---------------------------------------------------------------------------
import itertools
import math
import os
import re
from dataclasses import dataclass

from .errors import CharacteriserError
from .logic import when_text
from . import edge as driver
from .measure import (CAPACITANCE_SLEW_NS, RAMP_PER_SLEW, SETTLE_NS, ArcResult, edge_measures, simulate_points,
                      window_ns)
from .tables import LOADS_PF, SLEWS_NS, refine

# Data slew by enable slew of the constraint tables (ns)
CONSTRAINT_SLEWS_NS = [0.02, 0.3, 3.0]

SEARCH_STEPS     = 7
PUSH_OUT         = 0.10     # growth of the delay that setup and pulse width allow
HOLD_GLITCH      = 0.02     # share of VDD by which Q may move at the hold limit
SETTLED          = 0.10     # share of VDD from the rail that counts as stored
SEARCH_TAIL_NS   = 3.0
WALK_SLEW_NS     = 0.1
WALK_GAP_NS      = 1.0

# Transients as the sign-off command runs them: gear and a tight truncation
# error set the steps, which may grow to 0.2 ns between edges.  This is four
# times faster than steps held under a tenth of the ramp and within 2% of it.
# The print step is twice the largest step, as ngspice 45 needs for a second
# transient in one session.
LATCH_OPTIONS   = ".option method=gear reltol=1e-3 trtol=0.15"
PRINT_STEP_NS   = 0.4
LARGEST_STEP_NS = 0.2
NUMERICS        = (LATCH_OPTIONS, PRINT_STEP_NS, LARGEST_STEP_NS)

# Midpoints of the delay tables are held to 3%, which leaves room for the 1%
# by which the sign-off command's transients differ at slow enable edges.
MIDPOINT_SHARE = 0.03

LATCH_KEYS = {"enable", "data", "together", "output"}
OPERATING_STARTS = ("walk", "clipped", "rails")


@dataclass(frozen=True)
class Latch:
    enable: str
    data: str
    together: tuple
    output: str

    @property
    def data_pins(self):
        return [self.data, *self.together]


@dataclass
class Constraint:
    pin: str
    related: str
    kind: str
    tables: dict            # rise_constraint and fall_constraint, data slew by enable slew


@dataclass
class Width:
    pin: str
    table: list             # high pulse, one value for each enable slew
    low: list = None        # low pulse of a flip-flop's clock, likewise


@dataclass
class InputPower:
    pin: str
    when: str
    rise: list              # one value for each slew of SLEWS_NS
    fall: list


# ---------------------------------------------------------------------------
# Cell table entry
# ---------------------------------------------------------------------------

def entry_table(where, kind, name, entry, keys):
    """The table of one kind in a cell table entry, holding exactly keys."""
    table = entry.get(kind)
    if not isinstance(table, dict):
        raise CharacteriserError(f"{where}: {kind} of {name} must be a table with {', '.join(sorted(keys))}")
    problems = []
    if keys - set(table):
        problems.append(f"lacks {', '.join(sorted(keys - set(table)))}")
    if set(table) - keys:
        problems.append(f"has unknown {', '.join(sorted(set(table) - keys))}")
    if problems:
        raise CharacteriserError(f"{where}: {kind} of {name} {' and '.join(problems)}")
    return table


def read_latch(where, name, entry, inputs, outputs):
    """The latch of a cell table entry, checked against the pins of its LEF."""
    latch = entry_table(where, "latch", name, entry, LATCH_KEYS)
    together = latch["together"]
    if not all(isinstance(latch[key], str) for key in ("enable", "data", "output")) \
            or not isinstance(together, list) or not all(isinstance(pin, str) for pin in together):
        raise CharacteriserError(f"{where}: latch of {name} names its pins as text, and together as a list")

    named = [latch["enable"], latch["data"], *together]
    if len(set(named)) != len(named):
        raise CharacteriserError(f"{where}: latch of {name} names a pin twice")
    if sorted(named) != sorted(inputs):
        raise CharacteriserError(f"{where}: latch of {name} names {', '.join(named)}, and the LEF's inputs are "
                                 f"{', '.join(inputs)}")
    if [latch["output"]] != list(outputs):
        raise CharacteriserError(f"{where}: latch of {name} has output {latch['output']}, and the LEF's outputs are "
                                 f"{', '.join(outputs)}")
    return Latch(latch["enable"], latch["data"], tuple(together), latch["output"])


# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------

def wave_points(vdd, high, edges):
    """(time in ns, volts) of a pin that starts at a rail and toggles at each
    (50% time, slew) in ns, with driver edges.  Edges that overlap add up, as
    in a pulse shorter than its edges."""
    toggles = []
    sign = -1 if high else 1
    for middle, slew in edges:
        toggles.append((middle, slew, sign))
        sign = -sign
    times = sorted({0.0} | {round(time, 6) for middle, slew, _ in toggles for time in driver.edge_times(middle, slew)})
    if times[0] < 0:
        raise CharacteriserError(f"an input edge starts before time zero ({times[0]:g} ns)")
    points = []
    for time in times:
        share = float(high) + sum(sign * driver.share_at(time, middle, slew) for middle, slew, sign in toggles)
        points.append((time, round(vdd * min(max(share, 0.0), 1.0), 9)))
    return points


def wave(vdd, high, edges):
    """PWL source text of wave_points."""
    return "pwl(" + " ".join(f"{time:.6f}n {volts:.6g}" for time, volts in wave_points(vdd, high, edges)) + ")"


def alter_line(bench, pin, vdd, high, edges):
    """The same waveform set on the pin's source from the control section."""
    points = " ".join(f"{time:.6f}e-9 {volts:.6g}" for time, volts in wave_points(vdd, high, edges))
    return f"alter @v{bench.node(pin)}[pwl] = [ {points} ]"


def seconds(ns):
    return f"{ns:.9g}e-9"


def whole_steps(stop):
    return math.ceil(stop / PRINT_STEP_NS - 1e-9) * PRINT_STEP_NS


def transient_line(stop):
    return f"tran {PRINT_STEP_NS:g}n {stop:.6g}n 0 {LARGEST_STEP_NS:g}n"


def stored(final, vdd, high):
    return abs(final - (vdd if high else 0.0)) <= SETTLED * vdd


def deck_start(bench, title, drives, held, output, load, options=LATCH_OPTIONS):
    """Header, held node voltages of a closed latch, load and options."""
    return bench.header(title, drives) + list(held) + [f"cload {bench.node(output)} 0 {load:g}p", options]


def crossing_lines(bench, pin, name, rising, which):
    """ngspice leaves a failed measure's vector as it was: -1 marks no crossing."""
    level = bench.corner.vdd / 2
    edge = "rise" if rising else "fall"
    return [f"let {name} = -1", f"meas tran {name} when v({bench.node(pin)})={level:g} {edge}={which}"]


def single_deck(bench, title, drives, held, output, load, stop, measures, keys, options=LATCH_OPTIONS):
    """One transient; measures are control lines."""
    stop = whole_steps(stop)
    lines = deck_start(bench, title, drives, held, output, load, options) + [".control", transient_line(stop)]
    lines += [line.replace("STOP", f"{stop:.6g}").replace("LAST", f"{stop - 2 * PRINT_STEP_NS:.6g}") for line in measures]
    lines += [f"print {key}" for key in keys] + [".endc", ".end", ""]
    return "\n".join(lines), keys


# ---------------------------------------------------------------------------
# States and leakage
# ---------------------------------------------------------------------------

def latch_states(latch):
    """Legal states as (enable, data, stored level) with their when text."""
    states = []
    for enable, data in itertools.product((False, True), repeat=2):
        for level in ((data,) if enable else (False, True)):
            vector = {pin: data for pin in latch.data_pins}
            vector.update({latch.enable: enable, latch.output: level})
            states.append(((enable, data, level), when_text(vector)))
    return states


def state_deck(bench, latch, enable, data, level):
    """Walks into a state and writes its node voltages."""
    vdd = bench.corner.vdd
    close = SETTLE_NS + driver.lead(WALK_SLEW_NS)
    change = close + WALK_GAP_NS
    drives = {pin: wave(vdd, level, [] if data == level else [(change, WALK_SLEW_NS)]) for pin in latch.data_pins}
    drives[latch.enable] = wave(vdd, True, [] if enable else [(close, WALK_SLEW_NS)])
    nodes = f"state_{int(enable)}{int(data)}{int(level)}.nodes"
    stop = whole_steps(change + 2 * WALK_GAP_NS)
    lines = bench.header(f"state G={int(enable)} D={int(data)} Q={int(level)}", drives)
    lines += [LATCH_OPTIONS, ".control", transient_line(stop), f"wrnodev {nodes}",
              f"meas tran final find v({bench.node(latch.output)}) at={stop - PRINT_STEP_NS:.6g}n",
              "print final", ".endc", ".end", ""]
    return "\n".join(lines), ["final"], nodes


def held_lines(text, output_node):
    """Node voltages of the cell and its output from a wrnodev file, as .ic
    lines.  Without uic, ngspice holds them through the operating point and
    frees them when the transient starts."""
    found = re.findall(r"v\((\S+?)\)\s*=\s*(\S+)", text)
    return [f".ic v({node})={volts}" for node, volts in found if node.startswith("xdut.") or node == output_node]


def operating_deck(bench, latch, states, nodesets, start="walk"):
    """Supply power of every state at once, each a copy of the cell started
    from its own node voltages (start walk), from those clipped to the rails
    (clipped) or from the nearer rail of each (rails)."""
    vdd = bench.corner.vdd
    header = bench.header("leakage", {})
    lines = header[:3]
    keys = []
    for index, ((enable, data, level), _) in enumerate(states):
        levels = {pin: data for pin in latch.data_pins}
        levels[latch.enable] = enable
        lines += [f".subckt state{index}"] + header[3:6]
        lines += [f"v{bench.node(pin)} {bench.node(pin)} 0 {vdd if high else 0:g}" for pin, high in levels.items()]
        lines += [".ends", f"x{index} state{index}"]
        for node, volts in re.findall(r"v\((\S+?)\)\s*=\s*(\S+)", nodesets[index]):
            if start == "clipped":
                volts = f"{min(max(float(volts), 0.0), vdd):.6g}"
            elif start == "rails":
                volts = f"{vdd if float(volts) > vdd / 2 else 0:g}"
            lines.append(f".nodeset v(x{index}.{node})={volts}")
    lines += [".control", "op"]
    for index in range(len(states)):
        lines += [f"let p{index} = -i(v.x{index}.vvdd) * {vdd:g} * 1e12",
                  f"let q{index} = v(x{index}.{bench.node(latch.output)})", f"print p{index}", f"print q{index}"]
        keys += [f"p{index}", f"q{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), keys


def characterise_states(bench, latch, workers, states=None, walk_deck=state_deck, retry=False):
    """Leakage of every legal state, and the held node voltages of each.
    states and walk_deck default to the latch's own.  With retry, each state's
    operating point runs on its own and, where it loses the state, again
    from the other starts of operating_deck."""
    states = states or latch_states(latch)
    tag = f"{bench.cell}_{bench.corner.name}"

    def walk(state):
        enable, data, level = state
        text, keys, nodes = walk_deck(bench, latch, enable, data, level)
        if not stored(workers.one(f"{tag}_state_{int(enable)}{int(data)}{int(level)}", text, keys)["final"],
                      bench.corner.vdd, level):
            raise CharacteriserError(f"{bench.cell} at {bench.corner.name}: the walk into state "
                                     f"{latch.enable}={int(enable)} {latch.data}={int(data)} did not store "
                                     f"{int(level)}")
        with open(os.path.join(workers.folder(), nodes)) as file:
            return file.read()

    nodesets = workers.map(walk, [state for state, _ in states])
    if not retry:
        values = workers.run([(f"{tag}_leakage", *operating_deck(bench, latch, states, nodesets))])[0]
    else:
        # Newton's method can lose a held state from any one start: floating
        # stack nodes that coupling left beyond the rails, or node sets
        # rounded to the wrong rail, send it to gmin stepping.
        def settle(index):
            level = states[index][0][2]
            for start in OPERATING_STARTS:
                text, keys = operating_deck(bench, latch, [states[index]], [nodesets[index]], start)
                found = workers.one(f"{tag}_leakage_{index}_{start}", text, keys)
                if stored(found["q0"], bench.corner.vdd, level):
                    break
            return found

        values = {}
        for index, found in enumerate(workers.map(settle, range(len(states)))):
            values.update({f"p{index}": found["p0"], f"q{index}": found["q0"]})
    leakage, held = {}, {}
    for index, ((enable, data, level), when) in enumerate(states):
        if not stored(values[f"q{index}"], bench.corner.vdd, level):
            raise CharacteriserError(f"{bench.cell} at {bench.corner.name}: the operating point lost state {when}")
        if values[f"p{index}"] < 0:
            raise CharacteriserError(f"{bench.cell}: negative leakage {values[f'p{index}']:g} pW in state {when}")
        leakage[when] = values[f"p{index}"]
        held[(enable, data, level)] = held_lines(nodesets[index], bench.node(latch.output))
    return leakage, held


# ---------------------------------------------------------------------------
# Capacitance
# ---------------------------------------------------------------------------

def charge_deck(bench, title, drives, held, pins, rising):
    """Charge through each of pins over one edge that starts at SETTLE_NS."""
    stop = whole_steps(SETTLE_NS + driver.span(CAPACITANCE_SLEW_NS) + 3.0)
    sign = -1 if rising else 1
    lines = bench.header(title, drives) + list(held) + [LATCH_OPTIONS, ".control", transient_line(stop)]
    keys = []
    for index, pin in enumerate(pins):
        lines += [f"meas tran charge{index} integ i(v{bench.node(pin)}) from={SETTLE_NS:g}n to={stop:.6g}n",
                  f"let c{index} = {sign} * charge{index} / {bench.corner.vdd:g} * 1e12", f"print c{index}"]
        keys.append(f"c{index}")
    return "\n".join(lines + [".endc", ".end", ""]), keys


def characterise_latch_capacitance(bench, latch, workers, held):
    """Data pins while the latch is open; the enable with data equal to the
    stored level, averaged over both levels."""
    vdd = bench.corner.vdd
    edge = [(SETTLE_NS + driver.lead(CAPACITANCE_SLEW_NS), CAPACITANCE_SLEW_NS)]
    decks, plans = [], []
    for rising in (True, False):
        drives = {pin: wave(vdd, not rising, edge) for pin in latch.data_pins}
        drives[latch.enable] = True
        text, keys = charge_deck(bench, f"data {'rise' if rising else 'fall'} capacitance", drives, [],
                                 latch.data_pins, rising)
        decks.append((f"{bench.cell}_{bench.corner.name}_data_{'r' if rising else 'f'}_cap", text, keys))
        plans.append((latch.data_pins, rising))
        for level in (False, True):
            drives = {pin: level for pin in latch.data_pins}
            drives[latch.enable] = wave(vdd, not rising, edge)
            text, keys = charge_deck(bench, f"enable {'rise' if rising else 'fall'} capacitance, data {int(level)}", drives,
                                     held[(False, level, level)] if rising else [], [latch.enable], rising)
            decks.append((f"{bench.cell}_{bench.corner.name}_enable_{'r' if rising else 'f'}{int(level)}_cap", text, keys))
            plans.append(([latch.enable], rising))

    return average_capacitance(bench, plans, workers.run(decks))


def average_capacitance(bench, plans, results):
    """{pin: {rise, fall}} from charge decks, each plan (pins, rising), averaged
    over the runs of each pin and edge."""
    found = {}
    for (pins, rising), values in zip(plans, results):
        for index, pin in enumerate(pins):
            found.setdefault(pin, {}).setdefault("rise" if rising else "fall", []).append(values[f"c{index}"])
    capacitance = {}
    for pin, edges in found.items():
        for edge_name, values in edges.items():
            if min(values) <= 0:
                raise CharacteriserError(f"{bench.cell}: pin {pin} draws no charge ({min(values):g} pF)")
            capacitance.setdefault(pin, {})[edge_name] = sum(values) / len(values)
    return capacitance


# ---------------------------------------------------------------------------
# Input energy with the output standing
# ---------------------------------------------------------------------------

def quiet_deck(bench, latch, held, pin_kind, rising, level, held_high=False, data_tail_ns=0.0):
    """An edge of the enable with data equal to the stored level, or of the
    data while the latch is closed and stores level, looped over SLEWS_NS.
    With held_high, a falling enable starts from the held state at 1.  The
    energy window of a data edge grows by data_tail_ns."""
    vdd = bench.corner.vdd
    load = LOADS_PF[0]
    moving = [latch.enable] if pin_kind == "enable" else latch.data_pins
    if pin_kind == "enable":
        drives = {pin: level for pin in latch.data_pins}
        start_state = (False, level, level) if rising else ((True, level, level) if held_high else None)
        final = (rising, level, level)
    else:
        drives = {latch.enable: False}
        start_state = (False, not rising, level)
        final = (False, rising, level)
    first = [(SETTLE_NS + driver.lead(SLEWS_NS[0]), SLEWS_NS[0])]
    drives.update({pin: wave(vdd, not rising, first) for pin in moving})
    title = f"{pin_kind} {'rise' if rising else 'fall'}, stored {int(level)}"
    lines = deck_start(bench, title, drives, held[start_state] if start_state else [], latch.output, load)
    lines.append(".control")
    keys = []
    tail = data_tail_ns if pin_kind == "data" else 0.0
    for index, slew in enumerate(SLEWS_NS):
        ramp = driver.span(slew)
        stop = whole_steps(SETTLE_NS + ramp + window_ns(ramp, load) + tail)
        lines += [alter_line(bench, pin, vdd, not rising, [(SETTLE_NS + driver.lead(slew), slew)]) for pin in moving]
        lines += [transient_line(stop),
                  f"meas tran charge integ i(vvdd) from={SETTLE_NS:g}n to={stop:.6g}n",
                  f"meas tran final find v({bench.node(latch.output)}) at={stop - 2 * PRINT_STEP_NS:.6g}n",
                  f"let e{index} = -charge * {vdd:g} * 1e12", f"let w{index} = ({stop:.6g} - {SETTLE_NS:g}) * 1e-9",
                  f"let f{index} = final", f"print e{index}", f"print w{index}", f"print f{index}"]
        keys += [f"e{index}", f"w{index}", f"f{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), keys, final


def characterise_quiet_energy(bench, latch, workers, held, leakage, when_of, held_high=False, data_tail_ns=0.0):
    """{(pin kind, rising): energy for each slew of SLEWS_NS}, averaged over the stored level."""
    decks, plans = [], []
    for pin_kind, rising, level in itertools.product(("enable", "data"), (True, False), (False, True)):
        text, keys, final = quiet_deck(bench, latch, held, pin_kind, rising, level, held_high, data_tail_ns)
        decks.append((f"{bench.cell}_{bench.corner.name}_{pin_kind}_{'r' if rising else 'f'}{int(level)}_quiet", text, keys))
        plans.append((pin_kind, rising, final))
    energies = {}
    for (pin_kind, rising, final), values in zip(plans, workers.run(decks)):
        for index, slew in enumerate(SLEWS_NS):
            if not stored(values[f"f{index}"], bench.corner.vdd, final[2]):
                raise CharacteriserError(f"{bench.cell} {pin_kind} {'rise' if rising else 'fall'} at slew {slew:g} ns, "
                                         f"{bench.corner.name}: the output moved while it should stand")
            energy = values[f"e{index}"] - leakage[when_of(*final)] * values[f"w{index}"]
            energies.setdefault((pin_kind, rising), {}).setdefault(slew, []).append(energy)
    return {key: [sum(by_slew[slew]) / len(by_slew[slew]) for slew in SLEWS_NS] for key, by_slew in energies.items()}


def interpolate(axis, values, point):
    if point <= axis[0]:
        return values[0]
    for left in range(len(axis) - 1):
        if point <= axis[left + 1]:
            share = (point - axis[left]) / (axis[left + 1] - axis[left])
            return values[left] + share * (values[left + 1] - values[left])
    return values[-1]


# ---------------------------------------------------------------------------
# Enable to output
# ---------------------------------------------------------------------------

def enable_deck(bench, latch, held, data_rising, slew_ns, loads_pf):
    """Opening edge of the enable with new data waiting, looped over the loads."""
    vdd = bench.corner.vdd
    ramp = driver.span(slew_ns)
    drives = {pin: data_rising for pin in latch.data_pins}
    drives[latch.enable] = wave(vdd, False, [(SETTLE_NS + driver.lead(slew_ns), slew_ns)])
    out = bench.node(latch.output)
    title = f"{latch.enable} rise to {latch.output} {'rise' if data_rising else 'fall'}, slew {slew_ns:g} ns"
    lines = deck_start(bench, title, drives, held[(False, data_rising, not data_rising)], latch.output, loads_pf[0])
    lines.append(".control")
    keys = []
    for index, load in enumerate(loads_pf):
        stop = whole_steps(SETTLE_NS + ramp + window_ns(ramp, load))
        lines += [f"alter cload {load:g}p", transient_line(stop)]
        lines += edge_measures(bench, f"v({bench.node(latch.enable)})={vdd / 2:g} rise=1", out, index, stop,
                               PRINT_STEP_NS)
        keys += [f"d{index}", f"s{index}", f"e{index}", f"w{index}", f"f{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), keys


def simulate_enable(bench, latch, held, points, workers, leakage, when_of, quiet_rise):
    """Delay, slew and energy of the opening edge at each (slew, load).  The
    enable's own energy with the output standing is taken out, since the
    enable pin carries it."""
    by_slew = {}
    for slew, load in points:
        by_slew.setdefault(slew, []).append(load)
    decks, plans = [], []
    for slew, loads in sorted(by_slew.items()):
        for data_rising in (True, False):
            name = f"{bench.cell}_{bench.corner.name}_{latch.enable}_{latch.output}_{'r' if data_rising else 'f'}_{slew:g}"
            text, keys = enable_deck(bench, latch, held, data_rising, slew, loads)
            decks.append((name.replace(".", "p"), text, keys))
            plans.append((slew, loads, data_rising))

    vdd = bench.corner.vdd
    grid = {}
    for (slew, loads, data_rising), values in zip(plans, workers.run(decks)):
        own = interpolate(SLEWS_NS, quiet_rise, slew)
        leak_pw = leakage[when_of(True, data_rising, data_rising)]
        edge = "rise" if data_rising else "fall"
        for index, load in enumerate(loads):
            if not stored(values[f"f{index}"], vdd, data_rising):
                raise CharacteriserError(f"{bench.cell} {latch.enable} to {latch.output} at slew {slew:g} ns, "
                                         f"load {load:g} pF: output ended at {values[f'f{index}']:.3g} V")
            energy = values[f"e{index}"] - leak_pw * values[f"w{index}"] - own
            if data_rising:
                energy -= load * vdd * vdd
            grid.setdefault((slew, load), {}).update({f"cell_{edge}": values[f"d{index}"],
                                                      f"{edge}_transition": values[f"s{index}"],
                                                      f"{edge}_power": energy})
    return grid


# ---------------------------------------------------------------------------
# Constraint searches
# ---------------------------------------------------------------------------

def reference_deck(bench, latch, held, kind, data_rising, slew, load, options=LATCH_OPTIONS):
    """Delay with the enable held open (a data edge) or opened for good."""
    vdd = bench.corner.vdd
    edge = [(SETTLE_NS + driver.lead(slew), slew)]
    if kind == "data":
        drives = {pin: wave(vdd, not data_rising, edge) for pin in latch.data_pins}
        drives[latch.enable] = True
        state, pin = [], latch.data
    else:
        drives = {pin: data_rising for pin in latch.data_pins}
        drives[latch.enable] = wave(vdd, False, edge)
        state, pin = held[(False, data_rising, not data_rising)], latch.enable
    measures = (crossing_lines(bench, pin, "tin", data_rising or kind != "data", 1)
                + crossing_lines(bench, latch.output, "tout", data_rising, "last"))
    stop = SETTLE_NS + driver.span(slew) + SEARCH_TAIL_NS
    return single_deck(bench, f"{kind} reference, data {'rise' if data_rising else 'fall'}, slew {slew:g} ns", drives,
                       state, latch.output, load, stop, measures, ["tin", "tout"], options)


def reference_delay(values, what):
    if values["tin"] < 0 or values["tout"] < 0:
        raise CharacteriserError(f"{what}: the output never switched")
    return (values["tout"] - values["tin"]) * 1e9


def search_deck(start, stop, low, high, probe_lines, measures, good, steps, baseline=None):
    """Bisection in one ngspice session for the least value in [low, high]
    (ns) at which good holds, below which it must fail.  probe_lines set the
    sources from the vector value (s); measures and good follow each transient.
    baseline (expression, margin) first runs value = high and sets the vector
    allowed to the expression there plus the margin.  A third entry, a
    ceiling, fails every probe where the expression at high exceeds it."""
    stop = whole_steps(stop)
    last = f"{stop - 2 * PRINT_STEP_NS:.6g}"
    trial = probe_lines + [transient_line(stop)]
    trial += [line.replace("LAST", last).replace("STOP", f"{stop:.6g}") for line in measures]
    lines = start + [".control"]
    if baseline:
        # The session's first transient is plot tran1.
        lines += [f"let value = {seconds(high)}"] + trial
        lines += [f"let far = {baseline[0]}", "setplot const", f"let allowed = tran1.far + {baseline[1]:.6g}"]
        if len(baseline) > 2:
            lines += [f"if tran1.far > {baseline[2]:.6g}", "  let allowed = -1", "end"]
        lines.append("destroy all")
    lines += [f"let low = {seconds(low)}", f"let high = {seconds(high)}",
              "let passed = 0", "let failed = 0", "let probe = 0",
              f"while probe < {steps}",
              "  let value = (low + high) / 2"]
    lines += ["  " + line for line in trial]
    # Vectors made after a transient belong to its plot, so the bounds are kept in const.
    lines += [f"  if {good}",
              "    setplot const", "    let high = value", "    let passed = passed + 1", '    echo "probe $&value passes"',
              "  else",
              "    setplot const", "    let low = value", "    let failed = failed + 1", '    echo "probe $&value fails"',
              "  end",
              "  destroy all",
              "  let probe = probe + 1",
              "end",
              "let limit = high * 1e9", "print limit", "print passed", "print failed", ".endc", ".end", ""]
    return "\n".join(lines), ["limit", "passed", "failed"]


def stored_condition(vdd, high):
    return f"final >= {(1 - SETTLED) * vdd:.6g}" if high else f"final <= {SETTLED * vdd:.6g}"


def timely_condition(vdd, high, reference_ns):
    """Output stored, with a delay at most PUSH_OUT beyond the reference."""
    return (f"(tin > 0) & (tout > 0) & ({stored_condition(vdd, high)}) & "
            f"(tout - tin <= {seconds((1 + PUSH_OUT) * reference_ns)})")


def setup_search(bench, latch, data_rising, data_slew, enable_slew, reference_ns, low, high, load, steps=SEARCH_STEPS):
    """Data edge, then the closing edge of the enable value ns later."""
    vdd = bench.corner.vdd
    data_time = SETTLE_NS + max(driver.lead(data_slew), driver.lead(enable_slew) - low)
    drives = {pin: wave(vdd, not data_rising, [(data_time, data_slew)]) for pin in latch.data_pins}
    drives[latch.enable] = wave(vdd, True, [(data_time + high, enable_slew)])
    probe_lines = driver.alter_lines(f"v{bench.node(latch.enable)}", f"{seconds(data_time)} + value", enable_slew,
                                     vdd, 0.0)
    measures = (crossing_lines(bench, latch.data, "tin", data_rising, 1)
                + crossing_lines(bench, latch.output, "tout", data_rising, "last")
                + [f"meas tran final find v({bench.node(latch.output)}) at=LASTn"])
    start = deck_start(bench, f"setup search, data {'rise' if data_rising else 'fall'}", drives, [], latch.output, load)
    stop = max(data_time + driver.tail(data_slew), data_time + high + driver.tail(enable_slew)) + SEARCH_TAIL_NS
    return search_deck(start, stop, low, high, probe_lines, measures,
                       timely_condition(vdd, data_rising, reference_ns), steps)


def hold_search(bench, latch, data_rising, data_slew, enable_slew, low, high, load, steps=SEARCH_STEPS):
    """Closing edge of the enable, then the data edge value ns later.  Passes
    while the output moves by at most HOLD_GLITCH of VDD beyond its move with
    the data edge at high, where only coupling moves it."""
    vdd = bench.corner.vdd
    enable_time = SETTLE_NS + max(driver.lead(enable_slew), driver.lead(data_slew) - low)
    drives = {pin: wave(vdd, not data_rising, [(enable_time + high, data_slew)]) for pin in latch.data_pins}
    drives[latch.enable] = wave(vdd, True, [(enable_time, enable_slew)])
    old, new = (0.0, vdd) if data_rising else (vdd, 0.0)
    probe_lines = []
    for index, pin in enumerate(latch.data_pins):
        probe_lines += driver.alter_lines(f"v{bench.node(pin)}", f"{seconds(enable_time)} + value", data_slew, old, new,
                                          f"data{index}_")
    out = bench.node(latch.output)
    measures = [f"meas tran top max v({out}) from=0n to=STOPn", f"meas tran bottom min v({out}) from=0n to=STOPn"]
    moved = "top" if data_rising else f"{vdd:g} - bottom"
    start = deck_start(bench, f"hold search, data {'rise' if data_rising else 'fall'}", drives, [], latch.output, load)
    stop = max(enable_time + driver.tail(enable_slew), enable_time + high + driver.tail(data_slew)) + SEARCH_TAIL_NS
    return search_deck(start, stop, low, high, probe_lines, measures, f"{moved} <= allowed", steps,
                       (moved, HOLD_GLITCH * vdd))


def pulse_search(bench, latch, held, data_rising, enable_slew, reference_ns, low, high, load, steps=SEARCH_STEPS,
                 positive=True, options=LATCH_OPTIONS):
    """High pulse of the enable, value ns wide at 50%, that should store new
    data.  Edges of a pulse shorter than its ramps add up to a lower peak.
    A pulse that is not positive is a low pulse from the held state at 1,
    after whose rising edge the output should follow."""
    vdd = bench.corner.vdd
    rest = 0.0 if positive else vdd
    ramp = enable_slew * RAMP_PER_SLEW
    drives = {pin: data_rising for pin in latch.data_pins}
    opened = SETTLE_NS + ramp / 2
    drives[latch.enable] = wave(vdd, not positive, [(opened, enable_slew), (opened + high, enable_slew)])
    peak = f"{vdd:g} * shorter / {seconds(ramp)}" if positive else f"{vdd:g} - {vdd:g} * shorter / {seconds(ramp)}"
    probe_lines = ["let shorter = value",
                   f"if value > {seconds(ramp)}",
                   f"  let shorter = {seconds(ramp)}",
                   "end",
                   f"let second = {seconds(SETTLE_NS)} + shorter",
                   f"let third = {seconds(SETTLE_NS + ramp)} + value - shorter + 1e-14",
                   f"let fourth = {seconds(SETTLE_NS + ramp)} + value",
                   f"let peak = {peak}",
                   f"alter @v{bench.node(latch.enable)}[pwl] = [ 0 {rest:g} {seconds(SETTLE_NS)} {rest:g} "
                   f"$&second $&peak $&third $&peak $&fourth {rest:g} ]"]
    measures = (crossing_lines(bench, latch.enable, "tin", True, 1)
                + crossing_lines(bench, latch.output, "tout", data_rising, "last")
                + [f"meas tran final find v({bench.node(latch.output)}) at=LASTn"])
    title = f"{'pulse' if positive else 'low pulse'} search, data {'rise' if data_rising else 'fall'}"
    start = deck_start(bench, title, drives, held[(not positive, data_rising, not data_rising)], latch.output, load,
                       options)
    stop = SETTLE_NS + ramp + high + SEARCH_TAIL_NS
    return search_deck(start, stop, low, high, probe_lines, measures,
                       timely_condition(vdd, data_rising, reference_ns), steps)


def search_limit(values, low, high):
    """The least passing probe, once the search has seen both sides."""
    if values["passed"] < 1:
        raise CharacteriserError(f"no probe passed up to {high:.4g} ns")
    if values["failed"] < 1:
        raise CharacteriserError(f"every probe passed, down to {values['limit']:.4g} ns (search from {low:.4g} ns)")
    return values["limit"]


def greatest(values):
    """Largest of the limits, for the level that is harder to store."""
    if not values:
        raise CharacteriserError("no limit to pick from")
    return max(values)


def search_limits(searches, results, where, clock_word):
    """Limit of each search, keyed by kind, data edge, data slew and clock slew."""
    limits = {}
    for (kind, data_rising, data_slew, clock_slew, low, high), values in zip(searches, results):
        try:
            limits[(kind, data_rising, data_slew, clock_slew)] = search_limit(values, low, high)
        except CharacteriserError as error:
            slews = f"{clock_word} slew {clock_slew:g} ns" + (f", data slew {data_slew:g} ns" if data_slew else "")
            raise CharacteriserError(f"{where}: {kind} search, data {'rise' if data_rising else 'fall'}, {slews}: {error}")
    return limits


def constraint_tables(limits, kind):
    """Rise and fall constraint tables of one kind, data slew by clock slew."""
    tables = {}
    for data_rising in (True, False):
        tables[f"{'rise' if data_rising else 'fall'}_constraint"] = [
            [limits[(kind, data_rising, data, clock)] for clock in CONSTRAINT_SLEWS_NS]
            for data in CONSTRAINT_SLEWS_NS]
    return tables


def characterise_constraints(bench, latch, workers, held, load):
    """Setup and hold tables of the data pins and the enable's pulse width."""
    where = f"{bench.cell} at {bench.corner.name}"
    tag = f"{bench.cell}_{bench.corner.name}"

    plans = list(itertools.product(("data", "enable"), (True, False), CONSTRAINT_SLEWS_NS))
    decks = []
    for kind, data_rising, slew in plans:
        name = f"{tag}_{kind}_{'r' if data_rising else 'f'}_{slew:g}_reference".replace(".", "p")
        decks.append((name, *reference_deck(bench, latch, held, kind, data_rising, slew, load)))
    references = {plan: reference_delay(values, f"{where}, {plan[0]} reference at slew {plan[2]:g} ns")
                  for plan, values in zip(plans, workers.run(decks))}

    # Brackets of the edges and twice the delay, which hold every limit seen
    searches, decks = [], []
    for kind, data_rising in itertools.product(("setup", "hold"), (True, False)):
        for data_slew, enable_slew in itertools.product(CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS):
            reference = references[("data", data_rising, data_slew)]
            span = (data_slew + enable_slew) * RAMP_PER_SLEW / 2 + 2 * reference
            if kind == "setup":
                text, keys = setup_search(bench, latch, data_rising, data_slew, enable_slew, reference, -span, span, load)
            else:
                text, keys = hold_search(bench, latch, data_rising, data_slew, enable_slew, -span, span, load)
            searches.append((kind, data_rising, data_slew, enable_slew, -span, span))
            name = f"{tag}_{kind}_{'r' if data_rising else 'f'}_{data_slew:g}_{enable_slew:g}"
            decks.append((name.replace(".", "p"), text, keys))
    for data_rising, enable_slew in itertools.product((True, False), CONSTRAINT_SLEWS_NS):
        reference = references[("enable", data_rising, enable_slew)]
        high = enable_slew * RAMP_PER_SLEW + 4 * reference
        text, keys = pulse_search(bench, latch, held, data_rising, enable_slew, reference, 0.0, high, load)
        searches.append(("pulse", data_rising, None, enable_slew, 0.0, high))
        decks.append((f"{tag}_pulse_{'r' if data_rising else 'f'}_{enable_slew:g}".replace(".", "p"), text, keys))

    limits = search_limits(searches, workers.run(decks), where, "enable")
    constraints = []
    for kind in ("setup", "hold"):
        tables = constraint_tables(limits, kind)
        for pin in latch.data_pins:
            constraints.append(Constraint(pin, latch.enable, f"{kind}_falling", tables))
    width = Width(latch.enable, [greatest([limits[("pulse", rising, None, enable)] for rising in (True, False)])
                                 for enable in CONSTRAINT_SLEWS_NS])
    return constraints, width


# ---------------------------------------------------------------------------
# Whole cell
# ---------------------------------------------------------------------------

def rising_enable_arc(bench, cell, pin, held, workers, leakage, when_of, quiet, loads):
    """Output arc of the rising edge of an enable or clock pin, with new data waiting."""
    quantities = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    arc = ArcResult(cell.output, pin, None, "rising_edge")

    def simulate(points):
        return simulate_enable(bench, cell, held, points, workers, leakage, when_of, quiet[("enable", True)])

    arc.slews, arc.loads, grid, arc.notes = refine(SLEWS_NS, loads, simulate, quantities, error_share=MIDPOINT_SHARE)
    for quantity in quantities + ["rise_power", "fall_power"]:
        arc.tables[quantity] = [[grid[(s, c)][quantity] for c in arc.loads] for s in arc.slews]
    return arc


def characterise_latch(bench, latch, drive, workers):
    """Everything that the Liberty cell of a latch holds, at one corner."""
    loads = [load * drive for load in LOADS_PF]
    others = [pin for pin in latch.data_pins if pin != latch.data]
    share = len(latch.data_pins)

    def when_of(enable, data, level):
        vector = {pin: data for pin in latch.data_pins}
        vector.update({latch.enable: enable, latch.output: level})
        return when_text(vector)

    leakage, held = characterise_states(bench, latch, workers, retry=True)
    capacitance = characterise_latch_capacitance(bench, latch, workers, held)
    quiet = characterise_quiet_energy(bench, latch, workers, held, leakage, when_of)

    # Data to output while open, every data pin making the same edge
    quantities = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    data_arc = ArcResult(latch.output, latch.data, "positive_unate")
    states = [({latch.enable: True}, True)]

    def simulate_data(points):
        return simulate_points(bench, [latch.data], data_arc, states, points, workers, leakage, together=others,
                               state_of=lambda final, high: when_of(True, high, high), numerics=NUMERICS)

    data_arc.slews, data_arc.loads, grid, data_arc.notes = refine(SLEWS_NS, loads, simulate_data, quantities,
                                                                  error_share=MIDPOINT_SHARE)
    arcs = []
    for pin in latch.data_pins:
        arc = ArcResult(latch.output, pin, "positive_unate")
        arc.slews, arc.loads, arc.notes = data_arc.slews, data_arc.loads, data_arc.notes if pin == latch.data else []
        for quantity in quantities + ["rise_power", "fall_power"]:
            scale = 1 / share if quantity.endswith("_power") else 1
            arc.tables[quantity] = [[grid[(s, c)][quantity] * scale for c in arc.loads] for s in arc.slews]
        arcs.append(arc)

    # Opening edge of the enable
    arcs.append(rising_enable_arc(bench, latch, latch.enable, held, workers, leakage, when_of, quiet, loads))

    constraints, width = characterise_constraints(bench, latch, workers, held, loads[0])
    powers = [InputPower(latch.enable, None, quiet[("enable", True)], quiet[("enable", False)])]
    powers += [InputPower(pin, f"!{latch.enable}", [value / share for value in quiet[("data", True)]],
                          [value / share for value in quiet[("data", False)]]) for pin in latch.data_pins]
    return {"latch": latch, "leakage": leakage, "capacitance": capacitance, "arcs": arcs, "constraints": constraints,
            "width": width, "input_power": powers}
