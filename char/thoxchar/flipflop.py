# ---------------------------------------------------------------------------
# flipflop.py
# Arcs, constraints, energy and leakage of a flip-flop
# ---------------------------------------------------------------------------
import itertools
from dataclasses import dataclass

from .errors import CharacteriserError
from .latch import (CONSTRAINT_SLEWS_NS, LATCH_OPTIONS, PRINT_STEP_NS, SEARCH_STEPS,
                    SEARCH_TAIL_NS, WALK_GAP_NS, WALK_SLEW_NS, Constraint, InputPower, Width, average_capacitance,
                    characterise_quiet_energy, characterise_states, charge_deck, constraint_tables, crossing_lines,
                    deck_start, entry_table, greatest, pulse_search, reference_deck, reference_delay, search_deck,
                    rising_enable_arc, search_limits, seconds, timely_condition, transient_line, wave, whole_steps)
from .logic import when_text
from . import edge as driver
from .measure import CAPACITANCE_SLEW_NS, RAMP_PER_SLEW, SETTLE_NS
from .tables import LOADS_PF

FLIPFLOP_KEYS = {"clock", "edge", "data", "output"}
EDGES = ("rising",)

# The D2 chain of an SDT flip-flop makes its setup three to four clock to
# output delays long, so the setup and hold brackets reach six of them.
SPAN_REFERENCES = 6

# Constraint searches pass or fail by 10% of a delay, so their
# transients take a looser tolerance and truncation error than the
# delay tables.  On the schematic at tt this cut their time by a third and
# moved no limit by more than one bisection step.
SEARCH_OPTIONS = ".option method=gear reltol=3e-3 trtol=0.3"

# A data edge reaches the master's D2 only through the chain, which with
# the master behind it takes up to 4 ns at ss on the extracted cell.  A walk
# waits WALK_SETTLE_NS after its data edge, and the data's energy window
# grows by DATA_TAIL_NS.
WALK_SETTLE_NS = 6.0
DATA_TAIL_NS   = 5.0


@dataclass(frozen=True)
class FlipFlop:
    clock: str
    data: str
    output: str

    # The latch's decks read the clock as their enable.
    @property
    def enable(self):
        return self.clock

    @property
    def data_pins(self):
        return [self.data]

    @property
    def together(self):
        return ()


# ---------------------------------------------------------------------------
# Cell table entry
# ---------------------------------------------------------------------------

def read_flipflop(where, name, entry, inputs, outputs):
    """The flip-flop of a cell table entry, checked against the pins of its LEF."""
    flipflop = entry_table(where, "flipflop", name, entry, FLIPFLOP_KEYS)
    if not all(isinstance(flipflop[key], str) for key in FLIPFLOP_KEYS):
        raise CharacteriserError(f"{where}: flipflop of {name} names its pins and edge as text")
    if flipflop["edge"] not in EDGES:
        raise CharacteriserError(f"{where}: flipflop of {name} has edge {flipflop['edge']}; only "
                                 f"{', '.join(EDGES)} is characterised")

    named = [flipflop["clock"], flipflop["data"]]
    if flipflop["clock"] == flipflop["data"]:
        raise CharacteriserError(f"{where}: flipflop of {name} names a pin twice")
    if sorted(named) != sorted(inputs):
        raise CharacteriserError(f"{where}: flipflop of {name} names {', '.join(named)}, and the LEF's inputs are "
                                 f"{', '.join(inputs)}")
    if [flipflop["output"]] != list(outputs):
        raise CharacteriserError(f"{where}: flipflop of {name} has output {flipflop['output']}, and the LEF's outputs "
                                 f"are {', '.join(outputs)}")
    return FlipFlop(flipflop["clock"], flipflop["data"], flipflop["output"])


# ---------------------------------------------------------------------------
# States
# ---------------------------------------------------------------------------

def flipflop_when(flipflop, clock, data, level):
    return when_text({flipflop.clock: clock, flipflop.data: data, flipflop.output: level})


def flipflop_states(flipflop):
    """Every (clock, data, stored level) with its when text."""
    return [((clock, data, level), flipflop_when(flipflop, clock, data, level))
            for clock, data, level in itertools.product((False, True), repeat=3)]


def walk_deck(bench, flipflop, clock, data, level):
    """Stores level on a rising clock edge, takes the clock and the data to
    the state, and writes its node voltages."""
    vdd = bench.corner.vdd
    capture = SETTLE_NS + driver.lead(WALK_SLEW_NS)
    change = capture + 2 * WALK_GAP_NS
    clock_edges = [(capture, WALK_SLEW_NS)] + ([] if clock else [(capture + WALK_GAP_NS, WALK_SLEW_NS)])
    drives = {flipflop.clock: wave(vdd, False, clock_edges),
              flipflop.data: wave(vdd, level, [] if data == level else [(change, WALK_SLEW_NS)])}
    nodes = f"state_{int(clock)}{int(data)}{int(level)}.nodes"
    stop = whole_steps(change + WALK_SETTLE_NS)
    title = f"state {flipflop.clock}={int(clock)} {flipflop.data}={int(data)} {flipflop.output}={int(level)}"
    lines = bench.header(title, drives)
    lines += [LATCH_OPTIONS, ".control", transient_line(stop), f"wrnodev {nodes}",
              f"meas tran final find v({bench.node(flipflop.output)}) at={stop - PRINT_STEP_NS:.6g}n",
              "print final", ".endc", ".end", ""]
    return "\n".join(lines), ["final"], nodes


# ---------------------------------------------------------------------------
# Capacitance
# ---------------------------------------------------------------------------

def characterise_flipflop_capacitance(bench, flipflop, workers, held):
    """Data while the clock is low; the clock with data equal to the stored
    level, averaged over both levels."""
    vdd = bench.corner.vdd
    edge = [(SETTLE_NS + driver.lead(CAPACITANCE_SLEW_NS), CAPACITANCE_SLEW_NS)]
    tag = f"{bench.cell}_{bench.corner.name}"
    decks, plans = [], []
    for rising in (True, False):
        drives = {flipflop.clock: False, flipflop.data: wave(vdd, not rising, edge)}
        text, keys = charge_deck(bench, f"data {'rise' if rising else 'fall'} capacitance", drives,
                                 held[(False, not rising, not rising)], [flipflop.data], rising)
        decks.append((f"{tag}_data_{'r' if rising else 'f'}_cap", text, keys))
        plans.append(([flipflop.data], rising))
        for level in (False, True):
            drives = {flipflop.data: level, flipflop.clock: wave(vdd, not rising, edge)}
            text, keys = charge_deck(bench, f"clock {'rise' if rising else 'fall'} capacitance, data {int(level)}",
                                     drives, held[(not rising, level, level)], [flipflop.clock], rising)
            decks.append((f"{tag}_clock_{'r' if rising else 'f'}{int(level)}_cap", text, keys))
            plans.append(([flipflop.clock], rising))
    return average_capacitance(bench, plans, workers.run(decks))


# ---------------------------------------------------------------------------
# Constraint searches
# ---------------------------------------------------------------------------

def storage_measures(bench, flipflop, stored_rising):
    """Clock edge, last output edge towards the stored level, and the final level."""
    return (crossing_lines(bench, flipflop.clock, "tin", True, 1)
            + crossing_lines(bench, flipflop.output, "tout", stored_rising, "last")
            + [f"meas tran final find v({bench.node(flipflop.output)}) at=LASTn"])


def setup_search(bench, flipflop, held, data_rising, data_slew, clock_slew, reference_ns, low, high, load,
                 steps=SEARCH_STEPS):
    """Data edge, then the rising clock edge value ns later, which must store
    the new data with at most PUSH_OUT more delay than the reference."""
    vdd = bench.corner.vdd
    data_time = SETTLE_NS + max(driver.lead(data_slew), driver.lead(clock_slew) - low)
    drives = {flipflop.data: wave(vdd, not data_rising, [(data_time, data_slew)]),
              flipflop.clock: wave(vdd, False, [(data_time + high, clock_slew)])}
    probe_lines = driver.alter_lines(f"v{bench.node(flipflop.clock)}", f"{seconds(data_time)} + value", clock_slew,
                                     0.0, vdd)
    measures = storage_measures(bench, flipflop, data_rising)
    start = deck_start(bench, f"setup search, data {'rise' if data_rising else 'fall'}", drives,
                       held[(False, not data_rising, not data_rising)], flipflop.output, load, SEARCH_OPTIONS)
    stop = max(data_time + driver.tail(data_slew), data_time + high + driver.tail(clock_slew)) + SEARCH_TAIL_NS
    return search_deck(start, stop, low, high, probe_lines, measures,
                       timely_condition(vdd, data_rising, reference_ns), steps)


def hold_search(bench, flipflop, held, data_rising, data_slew, clock_slew, reference_ns, low, high, load,
                steps=SEARCH_STEPS):
    """Rising clock edge that stores the old data over the opposite output,
    then the data edge value ns later.  Passes while the output takes the
    old data with at most PUSH_OUT more delay than the reference, as a setup
    probe does.  Starting from the stored old data would hide a late data
    edge that the master passes on only partly."""
    vdd = bench.corner.vdd
    stored_rising = not data_rising
    clock_time = SETTLE_NS + max(driver.lead(clock_slew), driver.lead(data_slew) - low)
    drives = {flipflop.data: wave(vdd, not data_rising, [(clock_time + high, data_slew)]),
              flipflop.clock: wave(vdd, False, [(clock_time, clock_slew)])}
    old, new = (0.0, vdd) if data_rising else (vdd, 0.0)
    probe_lines = driver.alter_lines(f"v{bench.node(flipflop.data)}", f"{seconds(clock_time)} + value", data_slew,
                                     old, new)
    measures = storage_measures(bench, flipflop, stored_rising)
    start = deck_start(bench, f"hold search, data {'rise' if data_rising else 'fall'}", drives,
                       held[(False, not data_rising, data_rising)], flipflop.output, load, SEARCH_OPTIONS)
    stop = max(clock_time + driver.tail(clock_slew), clock_time + high + driver.tail(data_slew)) + SEARCH_TAIL_NS
    return search_deck(start, stop, low, high, probe_lines, measures,
                       timely_condition(vdd, stored_rising, reference_ns), steps)


def constraint_brackets(data_slew, clock_slew, reference_ns):
    """(low, high) of the setup and of the hold search in ns.  Each reaches
    past both ramps, one reference on its passing side and SPAN_REFERENCES
    on the side where the setup lies."""
    reach = (data_slew + clock_slew) * RAMP_PER_SLEW / 2
    return {"setup": (-(reach + reference_ns), reach + SPAN_REFERENCES * reference_ns),
            "hold": (-(reach + SPAN_REFERENCES * reference_ns), reach + reference_ns)}


def pulse_widths(limits, slews):
    """High and low widths for each clock slew, the greater of the two data
    edges.  limits: {(level, data rising, slew): width}."""
    widths = {}
    for level in ("high", "low"):
        widths[level] = []
        for slew in slews:
            keys = [(level, rising, slew) for rising in (True, False)]
            if not all(key in limits for key in keys):
                raise CharacteriserError(f"no {level} pulse width for both data edges at clock slew {slew:g} ns")
            widths[level].append(greatest([limits[key] for key in keys]))
    return widths


def characterise_flipflop_constraints(bench, flipflop, workers, held, load):
    """Setup and hold tables of the data and both pulse widths of the clock."""
    where = f"{bench.cell} at {bench.corner.name}"
    tag = f"{bench.cell}_{bench.corner.name}"

    # Clock to output with the data long settled
    plans = list(itertools.product((True, False), CONSTRAINT_SLEWS_NS))
    decks = [(f"{tag}_reference_{'r' if rising else 'f'}_{slew:g}".replace(".", "p"),
              *reference_deck(bench, flipflop, held, "clock", rising, slew, load, SEARCH_OPTIONS))
             for rising, slew in plans]
    references = {plan: reference_delay(values, f"{where}, clock reference at slew {plan[1]:g} ns")
                  for plan, values in zip(plans, workers.run(decks))}

    searches, decks = [], []
    for kind, data_rising in itertools.product(("setup", "hold"), (True, False)):
        # The output takes the new data in a setup probe and the old in a hold probe
        stored_rising = data_rising if kind == "setup" else not data_rising
        for data_slew, clock_slew in itertools.product(CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS):
            reference = references[(stored_rising, clock_slew)]
            low, high = constraint_brackets(data_slew, clock_slew, reference)[kind]
            search = setup_search if kind == "setup" else hold_search
            text, keys = search(bench, flipflop, held, data_rising, data_slew, clock_slew, reference, low, high, load)
            searches.append((kind, data_rising, data_slew, clock_slew, low, high))
            name = f"{tag}_{kind}_{'r' if data_rising else 'f'}_{data_slew:g}_{clock_slew:g}"
            decks.append((name.replace(".", "p"), text, keys))
    for level, data_rising, clock_slew in itertools.product(("high", "low"), (True, False), CONSTRAINT_SLEWS_NS):
        reference = references[(data_rising, clock_slew)]
        high = clock_slew * RAMP_PER_SLEW + 4 * reference
        text, keys = pulse_search(bench, flipflop, held, data_rising, clock_slew, reference, 0.0, high, load,
                                  positive=level == "high", options=SEARCH_OPTIONS)
        searches.append((f"{level} pulse", data_rising, None, clock_slew, 0.0, high))
        name = f"{tag}_{level}_{'r' if data_rising else 'f'}_{clock_slew:g}"
        decks.append((name.replace(".", "p"), text, keys))

    limits = search_limits(searches, workers.run(decks), where, "clock")
    constraints = [Constraint(flipflop.data, flipflop.clock, f"{kind}_rising", constraint_tables(limits, kind))
                   for kind in ("setup", "hold")]
    widths = pulse_widths({(kind.split()[0], rising, clock): value
                           for (kind, rising, _, clock), value in limits.items() if kind.endswith("pulse")},
                          CONSTRAINT_SLEWS_NS)
    return constraints, Width(flipflop.clock, widths["high"], widths["low"])


# ---------------------------------------------------------------------------
# Whole cell
# ---------------------------------------------------------------------------

def characterise_flipflop(bench, flipflop, drive, workers):
    """Everything that the Liberty cell of a flip-flop holds, at one corner."""
    loads = [load * drive for load in LOADS_PF]

    def when_of(clock, data, level):
        return flipflop_when(flipflop, clock, data, level)

    leakage, held = characterise_states(bench, flipflop, workers, flipflop_states(flipflop), walk_deck,
                                        retry=True)
    capacitance = characterise_flipflop_capacitance(bench, flipflop, workers, held)
    quiet = characterise_quiet_energy(bench, flipflop, workers, held, leakage, when_of, held_high=True,
                                      data_tail_ns=DATA_TAIL_NS)

    arc = rising_enable_arc(bench, flipflop, flipflop.clock, held, workers, leakage, when_of, quiet, loads)
    constraints, width = characterise_flipflop_constraints(bench, flipflop, workers, held, loads[0])
    powers = [InputPower(flipflop.clock, None, quiet[("enable", True)], quiet[("enable", False)]),
              InputPower(flipflop.data, f"!{flipflop.clock}", quiet[("data", True)], quiet[("data", False)])]
    return {"flipflop": flipflop, "leakage": leakage, "capacitance": capacitance, "arcs": [arc],
            "constraints": constraints, "width": width, "input_power": powers}
