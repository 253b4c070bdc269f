# ---------------------------------------------------------------------------
# measure.py
# ngspice decks for delay, slew, energy, capacitance and leakage
# ---------------------------------------------------------------------------
import math
import os
import threading
from concurrent.futures import ThreadPoolExecutor, wait

from . import edge as driver
from .corners import model_lines
from .errors import CharacteriserError, TimestepAbort
from .logic import input_vectors, sensitizing_states, timing_sense, when_text
from .spice import run_deck
from .tables import SLEWS_NS, LOADS_PF, refine, worst

SETTLE_NS = 1.0
RAMP_PER_SLEW = 1 / 0.6        # a straight ramp whose 20% to 80% time is the slew, for time steps
FALLBACK_SCALE = 0.25           # largest step after a timestep abort

# A tie cell has no path between its supplies, and ngspice gives it a supply
# power of a few aW of either sign.  Within this band a leakage is written as 0.
LEAKAGE_ZERO_PW = 1e-3
CAPACITANCE_SLEW_NS = 0.1


def window_ns(ramp_ns, load_pf):
    """Settling time after the input ramp for the energy integral."""
    return 3.0 + 1.5 * ramp_ns + 120.0 * load_pf


# ---------------------------------------------------------------------------
# Workers
# ---------------------------------------------------------------------------

class Workers:
    """Thread pool in which every thread owns one run folder."""

    def __init__(self, work_folder, jobs):
        self.work_folder = work_folder
        self.jobs = max(1, jobs)
        self.local = threading.local()
        self.counter = 0
        self.lock = threading.Lock()
        self.pool = None

    def folder(self):
        if not hasattr(self.local, "folder"):
            with self.lock:
                self.counter += 1
                self.local.folder = os.path.join(self.work_folder, f"worker_{self.counter}")
        return self.local.folder

    def run(self, decks):
        """decks: list of (name, text, keys); returns the values in the same order."""
        return self.map(lambda deck: self.one(*deck), decks)

    def one(self, name, text, keys):
        """One deck in the calling thread's own folder."""
        return run_deck(self.folder(), name, text, keys)

    def map(self, function, items):
        """function(item) for every item, spread over the threads; a function
        that runs decks through one() keeps them in its thread's folder."""
        with self.lock:
            if self.pool is None:
                self.pool = ThreadPoolExecutor(max_workers=self.jobs)
        # Every run ends before a failure is raised, so that no ngspice still
        # writes into a run folder that the caller removes.
        futures = [self.pool.submit(function, item) for item in items]
        wait(futures)
        return [future.result() for future in futures]


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

class Bench:
    """The cell's netlist, corner and supply in a deck."""

    def __init__(self, cell, corner, netlist_path, ports, power, ground):
        self.cell = cell
        self.corner = corner
        self.netlist_path = os.path.abspath(netlist_path)
        self.ports = ports
        self.power = power
        self.ground = ground

    def node(self, port):
        return port.lower()

    def header(self, title, drives):
        vdd = self.corner.vdd
        lines = [f"* {self.cell} {title}, {self.corner.name} ({self.corner.process}, {vdd:g} V, {self.corner.temp:g} C)",
                 model_lines(self.corner).rstrip(),
                 f'.include "{self.netlist_path}"',
                 f"xdut {' '.join(self.node(port) for port in self.ports)} {self.cell}",
                 f"vvdd {self.node(self.power)} 0 {vdd:g}",
                 f"vvss {self.node(self.ground)} 0 0"]
        for pin, level in drives.items():
            if isinstance(level, str):
                lines.append(f"v{self.node(pin)} {self.node(pin)} 0 {level}")
            else:
                lines.append(f"v{self.node(pin)} {self.node(pin)} 0 {vdd if level else 0:g}")
        return lines

    def edge(self, rising, slew_ns):
        """Driver edge that starts at SETTLE_NS."""
        vdd = self.corner.vdd
        first, last = (0, vdd) if rising else (vdd, 0)
        points = driver.edge_points(SETTLE_NS + driver.lead(slew_ns), slew_ns, first, last)
        return f"pwl(0 {first:g} " + " ".join(f"{time:.6f}n {volts:.6g}" for time, volts in points) + ")"


def transient_step(ramp_ns):
    return round(min(max(ramp_ns / 10, 0.002), 0.02), 4)


def timing_deck(bench, pin, rising, side, output, output_rises, slew_ns, loads_pf, together=(), numerics=None,
                largest_scale=1.0):
    """One input edge at one slew, looped over the loads.  Pins in together
    make the same edge as pin.  numerics (option line, print step, largest
    step) replace the default fine steps.  largest_scale shrinks the
    largest step."""
    vdd = bench.corner.vdd
    ramp = driver.span(slew_ns)
    drives = dict(side)
    for name in (pin, *together):
        drives[name] = bench.edge(rising, slew_ns)
    out = bench.node(output)
    edge = "rise" if output_rises else "fall"
    lines = bench.header(f"{pin} {'rise' if rising else 'fall'} to {output} {edge}, slew {slew_ns:g} ns", drives)
    lines.append(f"cload {out} 0 {loads_pf[0]:g}p")
    if numerics:
        lines.append(numerics[0])
    lines.append(".control")
    keys = []
    for index, load in enumerate(loads_pf):
        # ngspice 45 aborts the second transient of a session with 'timestep
        # too small' at its stop time unless the largest step is held to half
        # the print step, and the stop time is a whole number of steps.
        step = numerics[1] if numerics else transient_step(slew_ns * RAMP_PER_SLEW)
        largest = (numerics[2] if numerics else step / 2) * largest_scale
        stop = math.ceil((SETTLE_NS + ramp + window_ns(ramp, load)) / step) * step
        lines += [f"alter cload {load:g}p", f"tran {step:.6g}n {stop:.6g}n 0 {largest:.6g}n"]
        lines += edge_measures(bench, f"v({bench.node(pin)})={vdd / 2:g} cross=1", out, index, stop, step)
        keys += [f"d{index}", f"s{index}", f"e{index}", f"w{index}", f"f{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), keys


def run_timing(workers, name, arguments):
    """A timing deck, run once more with a quarter of the largest step if
    ngspice 45 stops it with 'timestep too small', as it can in the second
    transient of a session."""
    text, keys = timing_deck(*arguments)
    try:
        return workers.one(name, text, keys)
    except TimestepAbort:
        text, keys = timing_deck(*arguments, largest_scale=FALLBACK_SCALE)
        return workers.one(name + "_fine", text, keys)


def edge_measures(bench, input_crossing, out, index, stop, step):
    """Delay, 20% to 80% slew, supply energy, window and final level of one run."""
    vdd = bench.corner.vdd
    return [f"meas tran tin when {input_crossing}",
            f"meas tran tout when v({out})={vdd / 2:g} cross=1",
            f"meas tran tlow when v({out})={0.2 * vdd:g} cross=1",
            f"meas tran thigh when v({out})={0.8 * vdd:g} cross=1",
            f"meas tran charge integ i(vvdd) from={SETTLE_NS:g}n to={stop:.6g}n",
            f"meas tran final find v({out}) at={stop - 2 * step:.6g}n",
            f"let d{index} = (tout - tin) * 1e9",
            f"let s{index} = abs(thigh - tlow) * 1e9",
            f"let e{index} = -charge * {vdd:g} * 1e12",
            f"let w{index} = ({stop:.6g} - {SETTLE_NS:g}) * 1e-9",
            f"let f{index} = final",
            f"print d{index}", f"print s{index}", f"print e{index}", f"print w{index}", f"print f{index}"]


def leakage_deck(bench, inputs):
    """Supply power in every input state."""
    vectors = list(input_vectors(inputs))
    lines = bench.header("leakage", {pin: False for pin in inputs})
    lines.append(".control")
    keys = []
    for index, vector in enumerate(vectors):
        for pin, level in vector.items():
            lines.append(f"alter v{bench.node(pin)} dc={bench.corner.vdd if level else 0:g}")
        lines += ["op", f"let p{index} = -i(vvdd) * {bench.corner.vdd:g} * 1e12", f"print p{index}"]
        keys.append(f"p{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), keys, vectors


def capacitance_deck(bench, pin, rising, side):
    """Charge drawn through the input over one edge."""
    ramp = driver.span(CAPACITANCE_SLEW_NS)
    drives = dict(side)
    drives[pin] = bench.edge(rising, CAPACITANCE_SLEW_NS)
    step = round(CAPACITANCE_SLEW_NS * RAMP_PER_SLEW / 40, 4)
    stop = math.ceil((SETTLE_NS + ramp + 3.0) / step) * step
    sign = -1 if rising else 1
    lines = bench.header(f"{pin} {'rise' if rising else 'fall'} capacitance", drives)
    lines += [".control",
              f"tran {step:.6g}n {stop:.6g}n",
              f"meas tran charge integ i(v{bench.node(pin)}) from=0 to={stop:.6g}n",
              f"let c = {sign} * charge / {bench.corner.vdd:g} * 1e12",
              "print c", ".endc", ".end", ""]
    return "\n".join(lines), ["c"]


# ---------------------------------------------------------------------------
# Combinational cell
# ---------------------------------------------------------------------------

class ArcResult:
    def __init__(self, output, pin, sense, kind="combinational"):
        self.output = output
        self.pin = pin
        self.sense = sense
        self.kind = kind
        self.slews = []
        self.loads = []
        self.tables = {}       # cell_rise, rise_transition, cell_fall, fall_transition, rise_power, fall_power
        self.notes = []


def characterise_combinational(bench, inputs, functions, drive, workers, leakage_by_state, numerics=None):
    """Arcs of every output from every input that it depends on; numerics as
    in timing_deck."""
    loads = [load * drive for load in LOADS_PF]
    arcs = []
    for output, expression in functions.items():
        for pin in inputs:
            states = sensitizing_states(expression, inputs, pin)
            if not states:
                continue
            arc = ArcResult(output, pin, timing_sense(states))

            def simulate(points, arc=arc, states=states):
                return simulate_points(bench, inputs, arc, states, points, workers, leakage_by_state,
                                       numerics=numerics)

            quantities = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
            arc.slews, arc.loads, grid, arc.notes = refine(SLEWS_NS, loads, simulate, quantities)
            for quantity in quantities + ["rise_power", "fall_power"]:
                arc.tables[quantity] = [[grid[(s, c)][quantity] for c in arc.loads] for s in arc.slews]
            arcs.append(arc)
    return arcs


def simulate_points(bench, inputs, arc, states, points, workers, leakage_by_state, together=(), state_of=None,
                    numerics=None):
    """Delay, slew and energy at each (slew, load), the slowest side state for
    timing.  state_of(final inputs, output level) names the leakage state after
    the edge, where the inputs alone do not."""
    by_slew = {}
    for slew, load in points:
        by_slew.setdefault(slew, []).append(load)

    decks, plans = [], []
    for slew, loads in sorted(by_slew.items()):
        for state_index, (side, high) in enumerate(states):
            for rising in (True, False):
                output_rises = rising == high
                name = f"{bench.cell}_{bench.corner.name}_{arc.pin}_{arc.output}_s{state_index}_" \
                       f"{'r' if rising else 'f'}_{slew:g}".replace(".", "p")
                arguments = (bench, arc.pin, rising, side, arc.output, output_rises, slew, loads, together, numerics)
                decks.append((name, arguments))
                final_state = {**side, arc.pin: rising}
                plans.append((slew, loads, output_rises, final_state))

    results = workers.map(lambda deck: run_timing(workers, *deck), decks)
    collected = {}
    vdd = bench.corner.vdd
    for (slew, loads, output_rises, final_state), values in zip(plans, results):
        if state_of:
            leak_pw = leakage_by_state[state_of(final_state, output_rises)]
        else:
            leak_pw = leakage_by_state[when_text({pin: final_state[pin] for pin in inputs})]
        for index, load in enumerate(loads):
            final = values[f"f{index}"]
            target = vdd if output_rises else 0.0
            if abs(final - target) > 0.1 * vdd:
                raise CharacteriserError(f"{bench.cell} {arc.pin} to {arc.output} at slew {slew:g} ns, load {load:g} pF: "
                                         f"output ended at {final:.3g} V, not {target:g} V")
            energy = values[f"e{index}"] - leak_pw * values[f"w{index}"]
            if output_rises:
                energy -= load * vdd * vdd
            edge = "rise" if output_rises else "fall"
            entry = collected.setdefault((slew, load), {})
            entry.setdefault(f"cell_{edge}", []).append(values[f"d{index}"])
            entry.setdefault(f"{edge}_transition", []).append(values[f"s{index}"])
            entry.setdefault(f"{edge}_power", []).append(energy)

    grid = {}
    for point, entry in collected.items():
        grid[point] = {}
        for quantity, values in entry.items():
            if quantity.endswith("_power"):
                grid[point][quantity] = sum(values) / len(values)
            else:
                grid[point][quantity] = worst(values)
    return grid


def characterise_leakage(bench, inputs, workers):
    text, keys, vectors = leakage_deck(bench, inputs)
    values = workers.run([(f"{bench.cell}_{bench.corner.name}_leakage", text, keys)])[0]
    leakage = {}
    for index, vector in enumerate(vectors):
        power = values[f"p{index}"]
        if power < -LEAKAGE_ZERO_PW:
            raise CharacteriserError(f"{bench.cell}: negative leakage {power:g} pW in state {when_text(vector)}")
        leakage[when_text(vector)] = max(power, 0.0)
    return leakage


def characterise_capacitance(bench, inputs, functions, workers):
    decks, names = [], []
    for pin in inputs:
        side = {name: False for name in inputs if name != pin}
        for expression in functions.values():
            states = sensitizing_states(expression, inputs, pin)
            if states:
                side = states[0][0]
                break
        for rising in (True, False):
            text, keys = capacitance_deck(bench, pin, rising, side)
            decks.append((f"{bench.cell}_{bench.corner.name}_{pin}_{'r' if rising else 'f'}_cap", text, keys))
            names.append((pin, rising))
    results = workers.run(decks)
    capacitance = {}
    for (pin, rising), values in zip(names, results):
        if values["c"] <= 0:
            raise CharacteriserError(f"{bench.cell}: pin {pin} draws no charge ({values['c']:g} pF)")
        capacitance.setdefault(pin, {})["rise" if rising else "fall"] = values["c"]
    return capacitance
