#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# late_change.py
# Late D changes around the clock edge of thx_sdtdff_1
# ---------------------------------------------------------------------------
import argparse
import os
import resource
import sys
from dataclasses import dataclass

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from d2 import CELL, D2Error, Deck, crossing, known_corners, port_order  # noqa: E402
from thoxchar.corners import model_lines  # noqa: E402
from thoxchar.errors import CharacteriserError  # noqa: E402
from thoxchar.latch import wave  # noqa: E402
from thoxchar.measure import RAMP_PER_SLEW, Workers  # noqa: E402

# D change times, in counts of STEP_PS from the CLK edge, both at VDD/2
STEP_PS = 50
STEPS   = tuple(range(-100, 21))

SLEW_NS      = 0.3       # D and CLK, 20% to 80%, the datasheet's constraint point
LOAD_PF      = 0.004
FIRST_NS     = 1.0       # rising CLK that stores the starting Q
OLD_DATA_NS  = 1.5       # D takes the old level where Q starts at the new one
CLOCK_LOW_NS = 3.0       # falling CLK, the master opens
QUIET_NS     = 4.0       # old D on the chain before the earliest change
WINDOW_NS    = 6.0       # from the end of the later ramp to the check of Q
SETTLED      = 0.10      # share of VDD from the rail that counts as a level

OPTIONS         = ".option method=gear reltol=1e-3"
PRINT_STEP_NS   = 0.02
LARGEST_STEP_NS = 0.01

SENSES = {"rise": True, "fall": False}      # D edge, and whether the new D is high
STARTS = ("old", "new")                     # Q before the edge equals the old or the new D


class LateChangeError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    sense: str
    start: str
    step: int
    outcome: str                # new, old, glitch or undecided
    delay_ps: float = None      # CLK to Q where Q moved

    @property
    def change_ps(self):
        return self.step * STEP_PS


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def clock_edge_ns(steps):
    """The rising CLK edge under test, late enough that the old D has passed
    the chain before the earliest change."""
    return OLD_DATA_NS + QUIET_NS - min(0, min(steps)) * STEP_PS / 1000


def point_deck(deck, sense, start, step, edge_ns):
    vdd, half = deck.corner.vdd, deck.half
    new = SENSES[sense]
    ramp_half = SLEW_NS * RAMP_PER_SLEW / 2
    change_ns = edge_ns + step * STEP_PS / 1000
    stop = edge_ns + max(0.0, change_ns - edge_ns) + ramp_half + WINDOW_NS
    quiet = edge_ns - ramp_half

    if start == "old":
        data = wave(vdd, not new, [(change_ns, SLEW_NS)])
    else:
        data = wave(vdd, new, [(OLD_DATA_NS, SLEW_NS), (change_ns, SLEW_NS)])
    clock = wave(vdd, False, [(FIRST_NS, SLEW_NS), (CLOCK_LOW_NS, SLEW_NS), (edge_ns, SLEW_NS)])

    lines = deck.start(f"D {sense} {step * STEP_PS:+d} ps from the CLK edge, Q at the {start} D")
    lines += [deck.instance("xdut", {"CLK": "clk", "D": "d", "Q": "q"}),
              f"vclk clk 0 {clock}",
              f"vd d 0 {data}",
              f"cload q 0 {LOAD_PF * 1000:g}f",
              OPTIONS,
              ".control",
              f"tran {PRINT_STEP_NS:g}n {stop:.6g}n 0 {LARGEST_STEP_NS:g}n"]

    lines += crossing("clock", "clk", half, True, 2)
    for name, which in (("q_first", 1), ("q_second", 2)):
        lines += [f"let {name} = -1", f"meas tran {name} when v(q)={half:g} cross={which} td={quiet:.6g}n"]
    lines += [f"meas tran q_before find v(q) at={quiet:.6g}n",
              f"meas tran q_top max v(q) from={quiet:.6g}n to={stop:.6g}n",
              f"meas tran q_bottom min v(q) from={quiet:.6g}n to={stop:.6g}n",
              f"meas tran q_final find v(q) at={stop - 2 * PRINT_STEP_NS:.6g}n"]
    keys = ["clock", "q_first", "q_second", "q_before", "q_top", "q_bottom", "q_final"]
    lines += [f"print {key}" for key in keys] + [".endc", ".end", ""]
    return "\n".join(lines), keys


# ---------------------------------------------------------------------------
# Outcome
# ---------------------------------------------------------------------------

def level(volts, vdd):
    """True or False for a rail within SETTLED of VDD, None in between."""
    if volts >= (1 - SETTLED) * vdd:
        return True
    if volts <= SETTLED * vdd:
        return False
    return None


def outcome(values, vdd, sense, start, step):
    new = SENSES[sense]
    start_high = new if start == "new" else not new
    where = f"D {sense} at {step * STEP_PS:+d} ps, Q at the {start} D"

    if level(values["q_before"], vdd) != start_high:
        raise LateChangeError(f"{where}: Q is {values['q_before']:.3g} V before the clock edge, "
                              f"not {'high' if start_high else 'low'}")
    if values["clock"] < 0:
        raise LateChangeError(f"{where}: no second rising CLK edge")

    def point(result, delay_ps=None):
        return Point(sense, start, step, result, delay_ps)

    final = level(values["q_final"], vdd)
    if final is None:
        return point("undecided")
    crossings = sum(values[key] >= 0 for key in ("q_first", "q_second"))
    taken = "new" if final == new else "old"

    if final == start_high:
        rail = vdd if start_high else 0.0
        stray = max(abs(values["q_top"] - rail), abs(values["q_bottom"] - rail))
        if crossings or stray > SETTLED * vdd:
            return point("glitch")
        return point(taken)
    if crossings != 1:
        return point("glitch")
    return point(taken, (values["q_first"] - values["clock"]) * 1e12)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def least(values):
    if not values:
        raise LateChangeError("no value to pick the least from")
    return min(values)


def greatest(values):
    if not values:
        raise LateChangeError("no value to pick the greatest from")
    return max(values)


def boundary(points):
    """Last change of the leading run of new outcomes and first change of the
    trailing run of old ones, in ps, of one sense and start in step order."""
    points = sorted(points, key=lambda entry: entry.step)
    if not points:
        raise LateChangeError("no points")
    name = f"D {points[0].sense}, Q at the {points[0].start} D"
    if points[0].outcome != "new":
        raise LateChangeError(f"{name}: the earliest change ({points[0].change_ps} ps) gives {points[0].outcome}, "
                              f"not new; the steps must start earlier")
    if points[-1].outcome != "old":
        raise LateChangeError(f"{name}: the latest change ({points[-1].change_ps} ps) gives {points[-1].outcome}, "
                              f"not old; the steps must end later")
    leading = 0
    while points[leading + 1].outcome == "new":
        leading += 1
    trailing = len(points) - 1
    while points[trailing - 1].outcome == "old":
        trailing -= 1
    return points[leading].change_ps, points[trailing].change_ps


def figures(points):
    """new_until and old_from of each sense and start, and the worst of them:
    the earliest new_until and the latest old_from."""
    result = {}
    for sense in SENSES:
        for start in STARTS:
            chosen = [entry for entry in points if entry.sense == sense and entry.start == start]
            if not chosen:
                raise LateChangeError(f"no points for D {sense} with Q at the {start} D")
            result[f"new_until_{sense}_{start}_ps"], result[f"old_from_{sense}_{start}_ps"] = boundary(chosen)
    result["new_until_ps"] = least([value for name, value in result.items() if name.startswith("new_until_")])
    result["old_from_ps"] = greatest([value for name, value in result.items() if name.startswith("old_from_")])

    delays = [entry.delay_ps for entry in points if entry.delay_ps is not None]
    result["clk_to_q_least_ps"] = least(delays)
    result["clk_to_q_greatest_ps"] = greatest(delays)
    result["glitch_points"] = sum(entry.outcome == "glitch" for entry in points)
    result["undecided_points"] = sum(entry.outcome == "undecided" for entry in points)
    return result


def report(corner, netlist, points, result):
    lines = [f"late_change: {CELL} at {corner.name} (mos_{corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
             f"{netlist}",
             f"late_change: D and CLK edges {SLEW_NS * 1000:g} ps (20% to 80%), load {LOAD_PF * 1000:g} fF, "
             f"D changes in steps of {STEP_PS} ps from the rising CLK edge at VDD/2",
             f"{'D':<6}{'Q from':<8}{'change (ps)':>12}  {'Q takes':<10}{'CLK to Q (ps)':>14}"]
    for entry in sorted(points, key=lambda entry: (list(SENSES).index(entry.sense), STARTS.index(entry.start),
                                                   entry.step)):
        delay = "" if entry.delay_ps is None else f"{entry.delay_ps:.1f}"
        lines.append(f"{entry.sense:<6}{entry.start + ' D':<8}{entry.change_ps:>12d}  {entry.outcome:<10}{delay:>14}")
    lines += [f"{name} = {value:.1f}" if name.endswith("_ps") else f"{name} = {value}"
              for name, value in result.items()]
    return lines


def measure(deck, workers, steps):
    edge_ns = clock_edge_ns(steps)
    plans = [(sense, start, step) for sense in SENSES for start in STARTS for step in steps]
    decks = [(f"{sense}_{start}_{step:+d}".replace("+", "p").replace("-", "m"),
              *point_deck(deck, sense, start, step, edge_ns)) for sense, start, step in plans]
    results = workers.run(decks)
    return [outcome(values, deck.corner.vdd, *plan) for plan, values in zip(plans, results)]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
HELP = """\
  python3 benches/late_change.py --corner tt --jobs 2
  python3 benches/late_change.py --corner ss --steps=-60,-40,0

--steps runs only the counts it names and prints no figures.

Each line gives the D edge, the level Q starts from (that of the old or of
the new D), the D change from the rising CLK edge, the level that Q takes
(new, old, glitch where Q strays by more than 10% of VDD and returns, or
undecided where it ends more than 10% of VDD from both rails) and the CLK
to Q delay where Q moved.  Figures follow as NAME = VALUE:

  new_until_ps          earliest of the new_until_SENSE_START_ps, the last
                        change of the leading run of new outcomes
  old_from_ps           latest of the old_from_SENSE_START_ps, the first
                        change of the trailing run of old outcomes
  clk_to_q_least_ps     least and greatest CLK to Q where Q moved
  clk_to_q_greatest_ps
  glitch_points         points of each kind over the whole sweep
  undecided_points

The exit code is 1 when a simulation or a measurement fails, 2 for a wrong
command line."""


def parse_steps(text):
    try:
        steps = sorted({int(word) for word in text.split(",")})
    except ValueError:
        raise LateChangeError(f"--steps '{text}' is not a list of whole numbers")
    return tuple(steps)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Late D changes around the rising CLK edge of {CELL}.",
                                     epilog=HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", required=True, help="tt or ss (from the limits file) or ff")
    parser.add_argument("--netlist", help=f"netlist holding {CELL} (default build/extracted/{CELL}.spice)")
    parser.add_argument("--steps", help=f"D changes as counts of {STEP_PS} ps, comma separated "
                                        f"(default {STEPS[0]} to {STEPS[-1]})")
    parser.add_argument("--run-dir", help="default build/late_change/CORNER")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, one thread each (default 1)")
    arguments = parser.parse_args(argv)

    try:
        steps = parse_steps(arguments.steps) if arguments.steps is not None else STEPS
    except LateChangeError as error:
        print(f"late_change: {error}", file=sys.stderr)
        return 2
    corners = known_corners()
    if arguments.corner not in corners:
        print(f"late_change: no corner {arguments.corner} (known: {', '.join(sorted(corners))})", file=sys.stderr)
        return 2
    corner = corners[arguments.corner]
    netlist = arguments.netlist or os.path.join(ROOT, "build", "extracted", CELL + ".spice")
    folder = arguments.run_dir or os.path.join(ROOT, "build", "late_change", corner.name)

    try:
        deck = Deck(corner, model_lines(corner).rstrip().splitlines(), netlist, port_order(netlist))
        points = measure(deck, Workers(os.path.abspath(folder), arguments.jobs), steps)
        result = figures(points) if arguments.steps is None else {}
    except (LateChangeError, D2Error, CharacteriserError, OSError) as error:
        print(f"late_change: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(corner, netlist, points, result)))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"late_change: processor time of the ngspice runs {used.ru_utime + used.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
