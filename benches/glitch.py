#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# glitch.py
# Glitches on D of thx_sdtdff_1 and thx_dff_1
# ---------------------------------------------------------------------------
import argparse
import math
import os
import resource
import sys
from dataclasses import dataclass

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import d2  # noqa: E402
from late_change import level  # noqa: E402
from d2 import CELL, CLOCK_SLEW_NS, EDGE_SLEW_NS, GLITCH_NS, SENSES, D2Error  # noqa: E402
from thoxchar.corners import model_lines  # noqa: E402
from thoxchar.errors import CharacteriserError  # noqa: E402
from thoxchar.latch import LATCH_OPTIONS, PRINT_STEP_NS, transient_line, wave, wave_points, whole_steps  # noqa: E402
from thoxchar.measure import RAMP_PER_SLEW, Workers  # noqa: E402
from thoxchar.spice import read_ports  # noqa: E402

REFERENCE = "thx_dff_1"
PORTS     = ("CLK", "D", "Q", "VDD", "VSS")

# Phases are counts of PHASE_STEP_PS from the CLK edge to the glitch's
# leading edge, both at VDD/2, negative before the edge.
PHASE_STEP_PS = 20
LATEST_STEP   = 5

# Least lead of the earliest phase at the sign-off corners.  The master's
# setup, the input inverter and the glitch fall short of it at both.
LEAST_LEAD_PS = {"tt": 1000, "ss": 1300}

FIRST_NS  = 1.0       # rising CLK that stores the steady D
OPEN_NS   = 3.0       # falling CLK, the master opens
QUIET_NS  = 1.0       # from the falling CLK to the earliest glitch
PERIOD_NS = 20.0      # from the CLK edge under test to the check of Q
LOAD_FF   = 4.0       # on each Q

# Width search, in phase steps and counts of probes
STRADDLE_STEPS = 64       # each side of the estimated straddle phase
TAIL_PS        = 500      # end of a lasting glitch after the CLK edge
WIDTH_OFFSETS  = (1, 2, 4, 8, 16, 32)
WIDTH_PROBES   = 6

CELLS = {"sdt": CELL, "ref": REFERENCE}


class GlitchError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    sense: str
    step: int                   # phase, in PHASE_STEP_PS
    width_ps: float = GLITCH_NS * 1000

    @property
    def phase_ps(self):
        return self.step * PHASE_STEP_PS


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

def holds(netlist, cell):
    try:
        read_ports(netlist, cell)
    except CharacteriserError:
        return False
    return True


def reference_ports(netlist):
    ports, _ = read_ports(netlist, REFERENCE)
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise GlitchError(f"{netlist}: {REFERENCE} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return [port.upper() for port in ports]


class Bench:
    """Both flip-flops on shared D and CLK, each with its own Q load."""

    def __init__(self, deck, reference):
        self.deck = deck
        self.reference = os.path.abspath(reference)
        self.reference_ports = reference_ports(reference)

    @property
    def vdd(self):
        return self.deck.corner.vdd

    def lines(self, title, cells):
        lines = self.deck.start(title)
        if "ref" in cells and self.reference != self.deck.netlist:
            lines.append(f'.include "{self.reference}"')
        if "sdt" in cells:
            lines += [self.deck.instance("xsdt", {"CLK": "clk", "D": "d", "Q": "qsdt"}), f"csdt qsdt 0 {LOAD_FF:g}f"]
        if "ref" in cells:
            nodes = {"CLK": "clk", "D": "d", "Q": "qref", "VDD": "vdd", "VSS": "vss"}
            lines += [f"xref {' '.join(nodes[port] for port in self.reference_ports)} {REFERENCE}",
                      f"cref qref 0 {LOAD_FF:g}f"]
        return lines


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def clock_edge_ns(runs):
    """The rising CLK edge under test, late enough that the earliest glitch
    starts QUIET_NS after the falling CLK."""
    earliest = min(run.phase_ps for run in runs) / 1000
    return OPEN_NS + QUIET_NS + max(0.0, -earliest)


def data_points(vdd, run, edge_ns):
    """Steady D with one glitch, as (ns, volts)."""
    start = edge_ns + run.phase_ps / 1000
    high = SENSES[run.sense]
    return wave_points(vdd, not high, [(start, EDGE_SLEW_NS), (start + run.width_ps / 1000, EDGE_SLEW_NS)])


def glitch_deck(bench, runs, cells, title):
    """One session: D is altered before each transient and Q of each cell
    is read before the CLK edge under test and PERIOD_NS after it."""
    if not runs:
        raise GlitchError("no glitch to simulate")
    vdd = bench.vdd
    edge_ns = clock_edge_ns(runs)
    before_ns = edge_ns - CLOCK_SLEW_NS * RAMP_PER_SLEW / 2
    check_ns = edge_ns + PERIOD_NS
    stop = whole_steps(check_ns + 2 * PRINT_STEP_NS)
    clock = wave(vdd, False, [(FIRST_NS, CLOCK_SLEW_NS), (OPEN_NS, CLOCK_SLEW_NS), (edge_ns, CLOCK_SLEW_NS)])

    first = data_points(vdd, runs[0], edge_ns)
    lines = bench.lines(title, cells)
    lines += [f"vclk clk 0 {clock}",
              "vd d 0 pwl(" + " ".join(f"{time:.6f}n {volts:.6g}" for time, volts in first) + ")",
              LATCH_OPTIONS,
              ".control"]

    keys = []
    for index, run in enumerate(runs):
        points = data_points(vdd, run, edge_ns)
        lines += [f"* {run.sense} at {run.phase_ps:+d} ps, {run.width_ps:g} ps",
                  "alter @vd[pwl] = [ " + " ".join(f"{time:.6f}e-9 {volts:.6g}" for time, volts in points) + " ]",
                  transient_line(stop)]
        for cell in cells:
            for moment, time in (("set", before_ns), ("end", check_ns)):
                key = f"{cell}_{moment}_{index}"
                lines += [f"meas tran {key} find v(q{cell}) at={time:.6g}n", f"print {key}"]
                keys.append(key)
        # Each transient's vectors would stay in memory for the whole session.
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), keys


# ---------------------------------------------------------------------------
# Upsets
# ---------------------------------------------------------------------------

def upsets(values, vdd, runs, cell):
    """Whether Q of the cell is wrong PERIOD_NS after the edge, for each run.
    Q must hold the steady D before the edge, or the run tells nothing."""
    found = []
    for index, run in enumerate(runs):
        steady = not SENSES[run.sense]
        before = values[f"{cell}_set_{index}"]
        if level(before, vdd) is not steady:
            raise GlitchError(f"{CELLS[cell]}: Q is {before:.3g} V before the CLK edge ({run.sense} at "
                              f"{run.phase_ps:+d} ps), not {'high' if steady else 'low'}; the earlier edge "
                              f"did not store D")
        found.append(level(values[f"{cell}_end_{index}"], vdd) is not steady)
    return found


def spans(steps):
    """Runs of neighbouring phase steps as (first, last) in ps."""
    result = []
    for step in sorted(steps):
        if result and step * PHASE_STEP_PS == result[-1][1] + PHASE_STEP_PS:
            result[-1] = (result[-1][0], step * PHASE_STEP_PS)
        else:
            result.append((step * PHASE_STEP_PS, step * PHASE_STEP_PS))
    return result


def span_text(steps):
    if not steps:
        return "none"
    parts = [f"{first:+d} ps" if first == last else f"{first:+d} to {last:+d} ps" for first, last in spans(steps)]
    return ", ".join(parts) + f" ({len(steps)} {'phase' if len(steps) == 1 else 'phases'})"


# ---------------------------------------------------------------------------
# Phases
# ---------------------------------------------------------------------------

@dataclass
class InputPath:
    setups: dict                # master setup (ns) of each D edge, keyed by rising
    inverter: dict              # D to M_D1 (ns) of each glitch's leading edge, None without a crossing
    opened: dict                # open-master values of each sense

    @property
    def setup_ps(self):
        return max(self.setups.values()) * 1000

    @property
    def inverter_ps(self):
        known = [value for value in self.inverter.values() if value is not None]
        return max(known) * 1000 if known else None


def input_path(deck, workers):
    """The master's setup and the input inverter's delay, from the d2 bench's decks."""
    decks = [(f"open_{sense}", *d2.open_deck(deck, sense)) for sense in SENSES]
    decks += [(f"setup_{'rise' if rising else 'fall'}", *d2.setup_deck(deck, rising)) for rising in (True, False)]
    results = workers.run(decks)
    opened = dict(zip(SENSES, results))
    setups = {rising: d2.setup_figure(values, rising) for rising, values in zip((True, False), results[len(SENSES):])}
    inverter = {}
    for sense, values in opened.items():
        crossed = values["lead"] >= 0 and values["d1_edge"] >= 0
        inverter[sense] = (values["d1_edge"] - values["lead"]) * 1e9 if crossed else None
    return InputPath(setups, inverter, opened)


def earliest_phase(path, corner):
    """Earliest phase step, and the lead (ps) of the master's slower setup,
    the slower input inverter edge and the glitch.  The step reaches back
    to that lead or to LEAST_LEAD_PS at the corner, whichever is longer."""
    measured = path.setup_ps + (path.inverter_ps or 0.0) + GLITCH_NS * 1000
    lead = max(measured, LEAST_LEAD_PS.get(corner.name, 0))
    return -math.ceil(lead / PHASE_STEP_PS - 1e-9), measured


def scan_runs(earliest):
    if earliest > LATEST_STEP:
        raise GlitchError(f"the earliest phase ({earliest * PHASE_STEP_PS:+d} ps) lies after the latest")
    return [Run(sense, step) for sense in SENSES for step in range(earliest, LATEST_STEP + 1)]


def scan(bench, workers, runs):
    text, keys = glitch_deck(bench, runs, list(CELLS), f"and {REFERENCE}, 300 ps glitches on D")
    values = workers.one("scan", text, keys)
    return {cell: upsets(values, bench.vdd, runs, cell) for cell in CELLS}


def counts(runs, found):
    """Upset steps of each cell and sense."""
    result = {}
    for cell, flags in found.items():
        for sense in SENSES:
            steps = [run.step for run, upset in zip(runs, flags) if upset and run.sense == sense]
            result[(cell, sense)] = steps
    return result


# ---------------------------------------------------------------------------
# Widest held glitch
# ---------------------------------------------------------------------------

def bisect_width(held, low_ps, high_ps, probes=WIDTH_PROBES):
    """Widest held and narrowest stored probe (ps) after a count of probes
    from a held low end.  The high end comes back unchanged where no probe
    stored."""
    for _ in range(probes):
        width = round((low_ps + high_ps) / 2, 1)
        if held(width):
            low_ps = width
        else:
            high_ps = width
    return low_ps, high_ps


def bisect_step(stored, early, late):
    """Latest phase step that stores, from a storing early step and a
    holding late one."""
    while late - early > 1:
        middle = (early + late) // 2
        if stored(middle):
            early = middle
        else:
            late = middle
    return early


def step_name(step):
    return f"{'m' if step < 0 else 'p'}{abs(step)}"


def lasting(sense, step):
    """A glitch that ends TAIL_PS after the CLK edge, past any hold."""
    return Run(sense, step, TAIL_PS - step * PHASE_STEP_PS)


@dataclass
class WidthResult:
    sense: str
    straddle: int               # latest step that stores a lasting glitch
    cap_ps: float
    held_ps: float              # widest probe held at every step searched
    stored_ps: float = None     # narrowest probe stored at one of them, None where none was

    @property
    def steps(self):
        return [self.straddle - offset for offset in reversed(WIDTH_OFFSETS)]


def width_search(bench, workers, path, sense):
    """The straddle phase, where the copy on M_D2 reaches the master as it
    closes, and the widest glitch held at the phases before it.

    The straddle phase is the latest at which a glitch lasting past the CLK
    edge is stored, found by bisection around the master's setup plus the
    chain delay.  That estimate missed by up to 520 ps, because M_D2's
    slow edges move the master's capture away from their VDD/2 crossing.

    A glitch that outlasts the chain is stored from earlier phases too: its
    copy on M_B meets it on M_A while the master is open, so the C-elements
    can take it and keep it while the copy lasts.  The least stored width
    changes slowly over those phases and rises steeply at the straddle
    phase.  At tt it was least 40 ps before it in the 1-0-1 sense and 180
    to 340 ps before it in the 0-1-0 sense, so the width is bisected at
    every one of WIDTH_OFFSETS at once."""
    opened = d2.open_figures(path.opened[sense], sense)
    if opened["chain"] is None:
        raise GlitchError(f"M_D1 or M_D2 did not cross VDD/2 in the {sense} open-master run, so the chain "
                          f"delay is not known")
    cap = round((opened["chain"] + GLITCH_NS) * 1000, 1)

    def stored(runs, name):
        text, keys = glitch_deck(bench, runs, ["sdt"], f"{sense} glitch, width search")
        flags = upsets(workers.one(name, text, keys), bench.vdd, runs, "sdt")
        return [run.step for run, upset in zip(runs, flags) if upset]

    centre = round(-(path.setups[SENSES[sense]] + opened["chain"]) * 1000 / PHASE_STEP_PS)
    early, late = centre - STRADDLE_STEPS, centre + STRADDLE_STEPS
    ends = stored([lasting(sense, early), lasting(sense, late)], f"straddle_{sense}_bounds")
    if ends != [early]:
        raise GlitchError(f"the straddle search needs a {sense} glitch lasting past the CLK edge to be stored at "
                          f"{early * PHASE_STEP_PS:+d} ps and held at {late * PHASE_STEP_PS:+d} ps, and it was "
                          f"stored at {', '.join(f'{step * PHASE_STEP_PS:+d}' for step in ends) or 'neither'}")
    straddle = bisect_step(lambda step: bool(stored([lasting(sense, step)], f"straddle_{sense}_{step_name(step)}")),
                           early, late)

    result = WidthResult(sense, straddle, cap, cap)

    def held(width):
        runs = [Run(sense, step, width) for step in result.steps]
        return not stored(runs, f"width_{sense}_{width:g}".replace(".", "p"))

    result.held_ps, stored_ps = bisect_width(held, GLITCH_NS * 1000, cap)
    result.stored_ps = stored_ps if stored_ps < cap else None
    return result


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def figures(runs, found, widths):
    """Figures of the scan's runs, the upset steps of each cell and sense
    (found) and the WidthResult of each sense, or None."""
    result = {}
    for cell in CELLS:
        for sense in SENSES:
            result[f"{cell}_upsets_{sense}"] = len(found[(cell, sense)])
        result[f"{cell}_upsets"] = sum(result[f"{cell}_upsets_{sense}"] for sense in SENSES)
    for sense in SENSES:
        if found[("ref", sense)]:
            result[f"ref_first_{sense}_ps"] = min(found[("ref", sense)]) * PHASE_STEP_PS
            result[f"ref_last_{sense}_ps"] = max(found[("ref", sense)]) * PHASE_STEP_PS
    result["phases"] = min(sum(run.sense == sense for run in runs) for sense in SENSES)
    result["lead_ps"] = -min(run.step for run in runs) * PHASE_STEP_PS
    if widths:
        for sense, entry in sorted(widths.items()):
            result[f"straddle_{sense}_ps"] = entry.straddle * PHASE_STEP_PS
            result[f"sdt_width_{sense}_ps"] = entry.held_ps
        result["sdt_width_ps"] = min(entry.held_ps for entry in widths.values())
    return result


def report(corner, netlist, reference, outcome):
    path, runs, found, widths = outcome.path, outcome.runs, outcome.found, outcome.widths
    steps = sorted({run.step for run in runs})
    inverter = "no M_D1 crossing" if path.inverter_ps is None else f"{path.inverter_ps:.1f} ps"
    least = LEAST_LEAD_PS.get(corner.name)
    asked = f", and {corner.name} asks at least {least} ps" if least else ""
    lines = [f"glitch: {CELL} and {REFERENCE} at {corner.name} (mos_{corner.process}, {corner.vdd:g} V, "
             f"{corner.temp:g} C), {netlist} and {reference}",
             f"glitch: {GLITCH_NS * 1000:g} ps on D at VDD/2, D edges {EDGE_SLEW_NS * 1000:g} ps and CLK edges "
             f"{CLOCK_SLEW_NS * 1000:g} ps (20% to 80%), {LOAD_FF:g} fF on each Q",
             f"glitch: phases {steps[0] * PHASE_STEP_PS:+d} to {steps[-1] * PHASE_STEP_PS:+d} ps from the rising "
             f"CLK edge in steps of {PHASE_STEP_PS} ps; master setup {path.setup_ps:.1f} ps, input inverter "
             f"{inverter} and glitch give {outcome.measured_ps:.1f} ps{asked}",
             f"glitch: Q checked {PERIOD_NS:g} ns after the edge, an earlier edge having stored the steady D"]
    for cell in CELLS:
        for sense in SENSES:
            lines.append(f"glitch: {CELLS[cell]} upsets, {'-'.join(sense)}: {span_text(found[(cell, sense)])}")

    if widths:
        for sense, entry in sorted(widths.items()):
            lines.append(f"glitch: {CELL}, {'-'.join(sense)}: a glitch lasting to {TAIL_PS} ps after the edge is "
                         f"stored up to {entry.straddle * PHASE_STEP_PS:+d} ps")
            where = ", ".join(f"{step * PHASE_STEP_PS:+d}" for step in entry.steps)
            stored = "no probe" if entry.stored_ps is None else f"{entry.stored_ps:.1f} ps"
            lines.append(f"glitch: {CELL}, {'-'.join(sense)}: at {where} ps it holds {entry.held_ps:.1f} ps and "
                         f"stores {stored}, searched up to the chain delay and {GLITCH_NS * 1000:g} ps "
                         f"({entry.cap_ps:.1f} ps)")
    else:
        lines.append(f"glitch: no width search, {outcome.reason}")

    for name, value in figures(runs, found, widths).items():
        lines.append(f"{name} = {value:.1f}" if name.endswith("_ps") else f"{name} = {value}")
    return lines


@dataclass
class Outcome:
    path: InputPath
    measured_ps: float          # lead from the input path
    runs: list                  # of the scan
    found: dict                 # upset steps by cell and sense
    widths: dict = None         # WidthResult by sense
    reason: str = ""            # why there is no width
    seconds: dict = None        # processor time of each stage's ngspice runs


def processor_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def measure(deck, bench, workers):
    seconds = {}
    start = processor_seconds()
    path = input_path(deck, workers)
    seconds["input path"] = processor_seconds() - start

    earliest, measured = earliest_phase(path, deck.corner)
    runs = scan_runs(earliest)
    start = processor_seconds()
    found = counts(runs, scan(bench, workers, runs))
    seconds["scan"] = processor_seconds() - start
    outcome = Outcome(path, measured, runs, found, seconds=seconds)

    stored = sum(len(found[("sdt", sense)]) for sense in SENSES)
    if stored:
        outcome.reason = f"since {CELL} stored the {GLITCH_NS * 1000:g} ps glitch at {stored} phases"
        return outcome
    start = processor_seconds()
    try:
        outcome.widths = dict(zip(SENSES, workers.map(lambda sense: width_search(bench, workers, path, sense),
                                                      list(SENSES))))
    except (GlitchError, D2Error) as error:
        outcome.reason = f"since {error}"
    seconds["width search"] = processor_seconds() - start
    return outcome


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
HELP = """\
Under sign-off, as a [[bench]] with cell = "thx_sdtdff_1" and no arguments,
the script reads SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, works in SIGNOFF_DIR, and
takes thx_dff_1 from build/extracted/thx_dff_1.spice unless SIGNOFF_NETLIST
holds it.  Outside sign-off:

  python3 benches/glitch.py --corner tt --jobs 2
  python3 benches/glitch.py --corner ss --netlist build/extracted/thx_sdtdff_1.spice

A phase is the time from the rising CLK edge to the glitch's leading
edge, both at VDD/2.  An upset is a Q more than 10% of VDD away from the
steady D's rail 20 ns after the edge.  Figures are printed as NAME = VALUE:

  sdt_upsets             phases at which thx_sdtdff_1 stores the glitch,
                         both senses (sdt_upsets_010, sdt_upsets_101)
  ref_upsets             the same for thx_dff_1
  ref_first_010_ps       first and last upset phase of thx_dff_1 in each
  ref_last_010_ps        sense, likewise for 101
  phases                 phases stepped in each glitch sense
  lead_ps                lead of the earliest phase before the CLK edge
  straddle_010_ps        latest phase at which thx_sdtdff_1 stores a glitch
                         lasting past the CLK edge, likewise for 101
  sdt_width_ps           widest glitch that thx_sdtdff_1 holds at the
                         phases before the straddle phase, the lesser of
                         sdt_width_010_ps and sdt_width_101_ps; printed only
                         where thx_sdtdff_1 held 300 ps at every phase

The exit code is 1 when a simulation or a measurement fails, 2 for a wrong
command line."""


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(description=f"300 ps glitches on D of {CELL} and {REFERENCE}.", epilog=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="tt, ss or ff; without it, the corner and netlist come from sign-off")
    parser.add_argument("--netlist", help=f"netlist holding {CELL} (default build/extracted/{CELL}.spice)")
    parser.add_argument("--reference", help=f"netlist holding {REFERENCE} (default build/extracted/{REFERENCE}.spice)")
    parser.add_argument("--run-dir", help="default $SIGNOFF_DIR, else build/glitch/CORNER")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, one thread each (default 1)")
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    if not arguments.corner and arguments.netlist:
        print("glitch: --netlist needs --corner; under sign-off the netlist is SIGNOFF_NETLIST", file=sys.stderr)
        return 2

    try:
        if arguments.corner:
            corners = d2.known_corners()
            if arguments.corner not in corners:
                print(f"glitch: no corner {arguments.corner} (known: {', '.join(sorted(corners))})", file=sys.stderr)
                return 2
            corner = corners[arguments.corner]
            header = model_lines(corner).rstrip().splitlines()
            folder = arguments.run_dir or os.path.join(ROOT, "build", "glitch", corner.name)
            netlist = arguments.netlist or os.path.join(ROOT, "build", "extracted", CELL + ".spice")
        else:
            corner, header = d2.signoff_corner(environment)
            folder = arguments.run_dir or environment["SIGNOFF_DIR"]
            netlist = environment["SIGNOFF_NETLIST"]

        if arguments.reference:
            reference = arguments.reference
        elif holds(netlist, REFERENCE):
            reference = netlist
        else:
            reference = os.path.join(ROOT, "build", "extracted", REFERENCE + ".spice")

        deck = d2.Deck(corner, header, netlist, d2.port_order(netlist))
        bench = Bench(deck, reference)
        outcome = measure(deck, bench, Workers(os.path.abspath(folder), arguments.jobs))
    except (GlitchError, D2Error, CharacteriserError, OSError) as error:
        print(f"glitch: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(corner, netlist, reference, outcome)))
    stages = ", ".join(f"{stage} {value:.1f} s" for stage, value in outcome.seconds.items())
    print(f"glitch: processor time of the ngspice runs {processor_seconds():.1f} s ({stages})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
