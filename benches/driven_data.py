#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# driven_data.py
# thx_sdtlat_1 with D1 and D2 driven by library cells
# ---------------------------------------------------------------------------
import argparse
import os
import resource
import sys
from dataclasses import dataclass

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))

from thoxchar.corners import model_lines, read_corners  # noqa: E402
from thoxchar.edge import lead, span as driver_span  # noqa: E402
from thoxchar.errors import CharacteriserError  # noqa: E402
from thoxchar.latch import LATCH_OPTIONS, LARGEST_STEP_NS, PRINT_STEP_NS, wave, wave_points  # noqa: E402
from thoxchar.libread import parse_liberty, read_curve, read_table  # noqa: E402
from thoxchar.measure import RAMP_PER_SLEW, Workers  # noqa: E402
from thoxchar.spice import read_ports  # noqa: E402

CELL = "thx_sdtlat_1"
LATCH_PORTS = ("D1", "D2", "G", "Q", "VDD", "VSS")

# Ports of the cells around the latch
DRIVER_PORTS = {
    "thx_inv_1": ("A", "Y", "VDD", "VSS"),
    "thx_sdtdff_1": ("CLK", "D", "Q", "VDD", "VSS"),
    "thx_mux2_1": ("A0", "A1", "S", "X", "VDD", "VSS"),
}
DRIVERS = ("ideal", "thx_inv_1", "thx_sdtdff_1")

DELAY_SLEW_NS  = 0.1        # G edge of the delay check, 20% to 80%
LOAD_PF        = 0.004
PULSE_SLEWS_NS = (0.02, 0.3, 3.0)
INPUT_SLEW_NS  = 0.1        # edges at the driver cells' inputs

# Times of every run (ns)
CLOCK_FIRST_NS = 0.5        # the flip-flop stores the old level
CLOCK_LOW_NS   = 3.0
DATA_NS        = 1.5        # D of the flip-flop takes the new level
G_CLOSE_NS     = 4.0        # the latch has stored the old level
CHANGE_NS      = 5.0        # driver input, or the flip-flop's second CLK edge
G_OPEN_NS      = 13.0       # start of the G edge, D settled long before
TAIL_NS        = 4.0

# Limits of this bench
DELAY_SHARE    = 0.05       # of the table, or DELAY_FLOOR_PS where larger
DELAY_FLOOR_PS = 2.0
SETTLED        = 0.10       # share of VDD from the rail that counts as stored

LEVELS = {"rise": True, "fall": False}      # Q edge, and whether the new level is high


class DrivenDataError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    kind: str                   # delay or pulse
    driver: str
    edge: str                   # rise or fall of Q
    slew_ns: float

    @property
    def name(self):
        slew = f"{self.slew_ns:g}".replace(".", "p")
        return f"{self.kind}_{self.driver}_{self.edge}_{slew}"


@dataclass(frozen=True)
class Result:
    case: Case
    table: float                # ps, G to Q of the table or the least G pulse
    measured: float             # ps, G to Q, or None where Q never crossed
    final_v: float
    dip_share: float            # furthest move of the D net towards the old level, share of VDD
    missed: tuple               # texts of the limits missed


# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------

def table_point(group, what, slew, load=None):
    """Value of a Liberty table at an index point of its own; one-dimensional
    where no load is given."""
    try:
        if load is None:
            slews, values = read_curve(group)
            loads, rows = [None], [[value] for value in values]
        else:
            slews, loads, rows = read_table(group)
    except CharacteriserError as error:
        raise DrivenDataError(f"{what}: {error}")
    matches = [index for index, value in enumerate(slews) if abs(value - slew) < 1e-9]
    columns = [0] if load is None else [index for index, value in enumerate(loads) if abs(value - load) < 1e-9]
    if not matches or not columns:
        raise DrivenDataError(f"{what}: no index point at {slew:g} ns" + ("" if load is None else f", {load:g} pF"))
    return rows[matches[0]][columns[0]]


def liberty_figures(path):
    """G to Q at DELAY_SLEW_NS and LOAD_PF for each Q edge, and the least
    high G pulse at each of PULSE_SLEWS_NS, in ps."""
    try:
        with open(path) as file:
            library = parse_liberty(file.read())
    except OSError as error:
        raise DrivenDataError(f"{path}: cannot read the Liberty ({error.strerror})")
    except CharacteriserError as error:
        raise DrivenDataError(f"{path}: {error}")
    try:
        cell = library.one("cell", CELL)
        arcs = [group for group in cell.one("pin", "Q").find("timing")
                if group.attributes.get("related_pin", "").strip('"') == "G"]
        widths = [group for group in cell.one("pin", "G").find("timing")
                  if group.attributes.get("timing_type") == "min_pulse_width"]
        if len(arcs) != 1 or len(widths) != 1:
            raise DrivenDataError(f"{path}: {CELL} needs one G to Q arc and one min_pulse_width of G, "
                                  f"found {len(arcs)} and {len(widths)}")
        figures = {}
        for edge in LEVELS:
            figures[("delay", edge)] = 1000 * table_point(arcs[0].one(f"cell_{edge}"), f"{path}: G to Q cell_{edge}",
                                                          DELAY_SLEW_NS, LOAD_PF)
        for slew in PULSE_SLEWS_NS:
            figures[("pulse", slew)] = 1000 * table_point(widths[0].one("rise_constraint"),
                                                          f"{path}: least G pulse", slew)
    except CharacteriserError as error:
        raise DrivenDataError(f"{path}: {error}")
    return figures


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

class Netlists:
    """Extracted netlists and port orders of the latch and the drivers."""

    def __init__(self, folder):
        self.paths, self.ports = {}, {}
        for cell, expected in [(CELL, LATCH_PORTS)] + list(DRIVER_PORTS.items()):
            path = os.path.abspath(os.path.join(folder, cell + ".spice"))
            try:
                ports, _ = read_ports(path, cell)
            except CharacteriserError as error:
                raise DrivenDataError(str(error))
            if sorted(port.upper() for port in ports) != sorted(expected):
                raise DrivenDataError(f"{path}: {cell} has ports {' '.join(ports)}, not {' '.join(expected)}")
            self.paths[cell] = path
            self.ports[cell] = [port.upper() for port in ports]

    def instance(self, name, cell, nodes):
        nodes = dict(nodes, VDD="vdd", VSS="vss")
        return f"{name} {' '.join(nodes[port] for port in self.ports[cell])} {cell}"


def driver_lines(netlists, driver, vdd, high):
    """Sources and cells that bring the data net d from the old level to the new one."""
    change = [(CHANGE_NS, INPUT_SLEW_NS)]
    if driver == "ideal":
        return [f"vdata d 0 {wave(vdd, not high, change)}"]
    if driver == "thx_inv_1":
        return [f"vinput a 0 {wave(vdd, high, change)}",
                netlists.instance("xdriver", "thx_inv_1", {"A": "a", "Y": "d"})]
    clock = wave(vdd, False, [(CLOCK_FIRST_NS, INPUT_SLEW_NS), (CLOCK_LOW_NS, INPUT_SLEW_NS),
                              (CHANGE_NS, INPUT_SLEW_NS)])
    data = wave(vdd, not high, [(DATA_NS, INPUT_SLEW_NS)])
    return [f"vclock clk 0 {clock}", f"vinput a 0 {data}",
            netlists.instance("xdriver", "thx_sdtdff_1", {"CLK": "clk", "D": "a", "Q": "d"}),
            netlists.instance("xmux", "thx_mux2_1", {"A0": "d", "A1": "vss", "S": "vss", "X": "x"}),
            f"cmux x 0 {LOAD_PF * 1000:g}f"]


def enable_source(vdd, case, width_ns=None):
    """G open from the start, closed at G_CLOSE_NS, then opened at G_OPEN_NS
    by a driver edge (delay) or by a pulse of straight ramps."""
    if case.kind == "delay":
        points = wave_points(vdd, True, [(G_CLOSE_NS, INPUT_SLEW_NS), (G_OPEN_NS + lead(case.slew_ns), case.slew_ns)])
    else:
        ramp = case.slew_ns * RAMP_PER_SLEW
        shorter = min(width_ns, ramp)
        peak = vdd * shorter / ramp
        points = wave_points(vdd, True, [(G_CLOSE_NS, INPUT_SLEW_NS)])
        points += [(G_OPEN_NS, 0.0), (G_OPEN_NS + shorter, peak),
                   (G_OPEN_NS + ramp + width_ns - shorter + 1e-5, peak), (G_OPEN_NS + ramp + width_ns, 0.0)]
    return "pwl(" + " ".join(f"{time:.6f}n {volts:.6g}" for time, volts in points) + ")"


def stop_ns(case, width_ns=None):
    if case.kind == "delay":
        return G_OPEN_NS + driver_span(case.slew_ns) + TAIL_NS
    return G_OPEN_NS + case.slew_ns * RAMP_PER_SLEW + width_ns + TAIL_NS


def case_deck(corner, netlists, case, width_ns=None):
    """One transient of the latch, its driver and its load."""
    vdd, half = corner.vdd, corner.vdd / 2
    high = LEVELS[case.edge]
    stop = round(PRINT_STEP_NS * -(-stop_ns(case, width_ns) // PRINT_STEP_NS), 6)
    last = stop - 2 * PRINT_STEP_NS
    lines = [f"* {CELL} {case.name.replace('_', ' ')}, {corner.name} ({corner.process}, {vdd:g} V, {corner.temp:g} C)",
             model_lines(corner).rstrip()]
    lines += [f'.include "{netlists.paths[cell]}"' for cell in (CELL, *DRIVER_PORTS)]
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
              netlists.instance("xlatch", CELL, {"D1": "d", "D2": "d", "G": "g", "Q": "q"}),
              f"vg g 0 {enable_source(vdd, case, width_ns)}",
              f"cload q 0 {LOAD_PF * 1000:g}f"]
    lines += driver_lines(netlists, case.driver, vdd, high)
    lines += [LATCH_OPTIONS, ".control", f"tran {PRINT_STEP_NS:g}n {stop:.6g}n 0 {LARGEST_STEP_NS:g}n",
              "let tg = -1", f"meas tran tg when v(g)={half:g} rise=1 td={G_OPEN_NS:g}n",
              "let tq = -1", f"meas tran tq when v(q)={half:g} {case.edge}=1 td={G_OPEN_NS:g}n",
              f"meas tran q_before find v(q) at={G_OPEN_NS:g}n",
              f"meas tran d_before find v(d) at={G_OPEN_NS:g}n",
              f"meas tran d_far {'min' if high else 'max'} v(d) from={G_OPEN_NS:g}n to={stop:.6g}n",
              f"meas tran final find v(q) at={last:.6g}n"]
    keys = ["tg", "tq", "q_before", "d_before", "d_far", "final"]
    lines += [f"print {key}" for key in keys] + [".endc", ".end", ""]
    return "\n".join(lines), keys


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def allowed_ps(table_ps):
    return table_ps + max(DELAY_SHARE * table_ps, DELAY_FLOOR_PS)


def judge(case, table_ps, values, vdd):
    """The case's result; a run that did not start from the old level with
    the new level on D is an error of the bench, not a miss."""
    high = LEVELS[case.edge]
    old_rail, new_rail = (0.0, vdd) if high else (vdd, 0.0)
    if abs(values["q_before"] - old_rail) > SETTLED * vdd:
        raise DrivenDataError(f"{case.name}: Q is {values['q_before']:.3g} V before G opens, not at the old level")
    if abs(values["d_before"] - new_rail) > SETTLED * vdd:
        raise DrivenDataError(f"{case.name}: D is {values['d_before']:.3g} V before G opens, not at the new level")

    stored = abs(values["final"] - new_rail) <= SETTLED * vdd
    dip = abs(values["d_far"] - new_rail) / vdd
    missed = []
    measured = None
    if case.kind == "delay":
        if values["tg"] < 0:
            raise DrivenDataError(f"{case.name}: G never rose")
        if values["tq"] >= 0:
            measured = (values["tq"] - values["tg"]) * 1e12
        if not stored or measured is None:
            missed.append(f"Q ended at {values['final']:.3g} V, not the new level")
        elif measured > allowed_ps(table_ps):
            missed.append(f"G to Q {measured:.1f} ps, beyond {allowed_ps(table_ps):.1f} ps "
                          f"(table {table_ps:.1f} ps)")
    elif not stored:
        missed.append(f"Q ended at {values['final']:.3g} V after a G pulse of {table_ps:.1f} ps, "
                      f"not the new level")
    return Result(case, table_ps, measured, values["final"], dip, tuple(missed))


def greatest_ratio(results):
    """The delay result whose G to Q stands furthest above its table."""
    delays = [result for result in results if result.case.kind == "delay" and result.measured is not None]
    if not delays:
        raise DrivenDataError("no G to Q delay to compare")
    return max(delays, key=lambda result: result.measured / result.table)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def cases(drivers=DRIVERS):
    found = [Case("delay", driver, edge, DELAY_SLEW_NS) for driver in drivers for edge in LEVELS]
    found += [Case("pulse", driver, edge, slew) for driver in drivers for edge in LEVELS for slew in PULSE_SLEWS_NS]
    return found


def measure(corner, netlists, figures, workers, chosen):
    decks, tables = [], []
    for case in chosen:
        table = figures[("delay", case.edge)] if case.kind == "delay" else figures[("pulse", case.slew_ns)]
        width = None if case.kind == "delay" else table / 1000
        decks.append((f"{corner.name}_{case.name}", *case_deck(corner, netlists, case, width)))
        tables.append(table)
    try:
        runs = workers.run(decks)
    except CharacteriserError as error:
        raise DrivenDataError(str(error))
    return [judge(case, table, values, corner.vdd) for case, table, values in zip(chosen, tables, runs)]


def report(corner, results):
    lines = [f"driven_data: {CELL} at {corner.name} (mos_{corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
             f"D1 = D2, G to Q at {DELAY_SLEW_NS:g} ns and {LOAD_PF * 1000:g} fF, least G pulse of the Liberty",
             f"{'case':<36}{'table (ps)':>11}{'G to Q (ps)':>13}{'Q end (V)':>11}{'D dip':>8}  verdict"]
    for result in results:
        measured = "" if result.measured is None else f"{result.measured:.1f}"
        verdict = "; ".join(result.missed) if result.missed else "met"
        lines.append(f"{result.case.name:<36}{result.table:>11.1f}{measured:>13}{result.final_v:>11.3f}"
                     f"{result.dip_share:>8.3f}  {verdict}")
    worst = greatest_ratio(results)
    lines += [f"driven_data.{corner.name}.delay_ratio_greatest = {worst.measured / worst.table:.4f} ({worst.case.name})",
              f"driven_data.{corner.name}.dip_greatest = {max(result.dip_share for result in results):.3f}",
              f"driven_data.{corner.name}.missed = {sum(bool(result.missed) for result in results)}"]
    return lines


HELP = """  python3 benches/driven_data.py --corner tt --jobs 4
  python3 benches/driven_data.py --corner ss --drivers thx_inv_1

The latch first stores the old level with G open, then G closes, the
driver brings D1 = D2 to the new level, and G opens more than 5 ns later.
Drivers: ideal (a source), thx_inv_1, and thx_sdtdff_1 whose Q also drives
A0 of a thx_mux2_1.  Each delay case opens G with a driver edge and must
give G to Q within 5% (at least 2 ps) of the table; each pulse case opens G
for the Liberty's least high pulse at one slew, with straight ramps as the
characteriser's pulse search gives it, and Q must end within 10% of VDD of
the new level.  D dip is the furthest move of the D net towards the old
level after G opens, as a share of VDD.

The exit code is 1 when a case misses its limit, 2 when the bench cannot
run (netlist, Liberty, simulation or a wrong command line)."""


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{CELL} with D1 and D2 driven by library cells.",
                                     epilog=HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", required=True, help="a corner of the limits file (tt or ss)")
    parser.add_argument("--drivers", default=",".join(DRIVERS), help=f"comma separated (default {','.join(DRIVERS)})")
    parser.add_argument("--extracted", default=os.path.join(ROOT, "build", "extracted"))
    parser.add_argument("--liberty", help="default lib/ of the corner")
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "thoxgrid.limits.toml"))
    parser.add_argument("--run-dir", help="default build/driven_data/CORNER")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, one thread each (default 1)")
    arguments = parser.parse_args(argv)

    try:
        drivers = [name for name in arguments.drivers.split(",") if name]
        unknown = [name for name in drivers if name not in DRIVERS]
        if unknown or not drivers:
            raise DrivenDataError(f"unknown driver {', '.join(unknown) or '(none)'} (known: {', '.join(DRIVERS)})")
        corners = {corner.name: corner for corner in read_corners(arguments.limits)}
        if arguments.corner not in corners:
            raise DrivenDataError(f"no corner {arguments.corner} (known: {', '.join(sorted(corners))})")
        corner = corners[arguments.corner]
        liberty = arguments.liberty or os.path.join(ROOT, "lib", corner.library_name + ".lib")
        figures = liberty_figures(liberty)
        netlists = Netlists(arguments.extracted)
        folder = os.path.abspath(arguments.run_dir or os.path.join(ROOT, "build", "driven_data", corner.name))
        results = measure(corner, netlists, figures, Workers(folder, arguments.jobs), cases(drivers))
        lines = report(corner, results)
    except (DrivenDataError, CharacteriserError) as error:
        print(f"driven_data: error: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"driven_data: processor time of the ngspice runs {used.ru_utime + used.ru_stime:.1f} s")
    return 1 if any(result.missed for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
