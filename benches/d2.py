#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# d2.py
# D2 chain margin of thx_sdtdff_1 at a corner
# ---------------------------------------------------------------------------
import argparse
import os
import re
import resource
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))

from thoxchar.corners import Corner, model_lines, read_corners  # noqa: E402
from thoxchar.errors import CharacteriserError  # noqa: E402
from thoxchar.latch import LATCH_OPTIONS, PRINT_STEP_NS, search_deck, search_limit, seconds, wave  # noqa: E402
from thoxchar.measure import RAMP_PER_SLEW, Workers  # noqa: E402
from thoxchar.spice import read_ports  # noqa: E402

CELL = "thx_sdtdff_1"
PORTS = ("CLK", "D", "Q", "VDD", "VSS")

# The fast corner is not one of the specification's, so it is named here.
FAST = Corner("ff", "ff", 3.6, -40)

GLITCH_NS      = 0.3      # width at VDD/2
EDGE_SLEW_NS   = 0.02     # every edge of D, 20% to 80%
CLOCK_SLEW_NS  = 0.3      # rising CLK edge of the setup search
EDGE_NS        = 0.5      # first edge of D
OPEN_WINDOW_NS = 5.0      # open-master run after the trailing edge of D
SEARCH_STEPS   = 9
SEARCH_LOW_NS  = -0.5     # lead of D before CLK, bounds of the setup search
SEARCH_HIGH_NS = 1.5
CHECK_NS       = 2.0      # from the end of the latest clock ramp to the check of Q
SETTLED        = 0.10     # share of VDD from the rail that counts as stored

OPEN_OPTIONS       = ".option method=gear reltol=1e-3"
OPEN_STEP_NS       = 0.02
WIDTH_TOLERANCE_NS = 0.001    # of the glitch on D, at VDD/2

SENSES = {"010": True, "101": False}    # glitch on D, and whether it is high


class D2Error(Exception):
    pass


# ---------------------------------------------------------------------------
# Netlist and corner
# ---------------------------------------------------------------------------

def schematic_netlist(cdl, folder):
    """The CDL with its M elements as X calls of the kit's model subcircuits."""
    try:
        with open(cdl) as file:
            text = file.read()
    except OSError as error:
        raise D2Error(f"cannot read the schematic {cdl}: {error.strerror}")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, CELL + ".schematic.spice")
    with open(path, "w") as file:
        file.write(re.sub(r"(?m)^M", "XM", text))
    return path


def port_order(netlist):
    ports, _ = read_ports(netlist, CELL)
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise D2Error(f"{netlist}: {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return [port.upper() for port in ports]


def signoff_corner(environment):
    """The corner that sign-off runs, from its variables."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise D2Error(f"no {', '.join(missing)}; outside sign-off, give --corner")
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise D2Error(f"SIGNOFF_VDD '{environment['SIGNOFF_VDD']}' or SIGNOFF_TEMP "
                      f"'{environment['SIGNOFF_TEMP']}' is not a number")
    if not 0 < vdd < 10:
        raise D2Error(f"SIGNOFF_VDD {vdd:g} V is no supply")
    corner = Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"], vdd, temp)
    return corner, [f'.include "{environment["SIGNOFF_HEADER"]}"']


def known_corners():
    """The limits file's corners and the fast one."""
    corners = {corner.name: corner for corner in read_corners(os.path.join(ROOT, "signoff", "thoxgrid.limits.toml"))}
    corners[FAST.name] = FAST
    return corners


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

class Deck:
    """Header, netlist and supplies shared by every run of one corner."""

    def __init__(self, corner, header, netlist, ports):
        self.corner = corner
        self.header = header
        self.netlist = os.path.abspath(netlist)
        self.ports = ports

    @property
    def half(self):
        return self.corner.vdd / 2

    def start(self, title):
        return [f"* {CELL} {title}, {self.corner.name} ({self.corner.process}, {self.corner.vdd:g} V, "
                f"{self.corner.temp:g} C)",
                *self.header,
                f'.include "{self.netlist}"',
                f"vvdd vdd 0 {self.corner.vdd:g}",
                "vvss vss 0 0"]

    def instance(self, name, nodes):
        """X line of the cell; nodes maps CLK, D and Q, the supplies are shared."""
        nodes = dict(nodes, VDD="vdd", VSS="vss")
        return f"{name} {' '.join(nodes[port] for port in self.ports)} {CELL}"


def crossing(name, node, level, rising, which=1):
    """ngspice leaves a failed measure's vector as it was, so -1 marks no crossing."""
    return [f"let {name} = -1", f"meas tran {name} when v({node})={level:g} {'rise' if rising else 'fall'}={which}"]


def open_deck(deck, sense):
    """The glitch's two edges on D with the master open (CLK = 0), each in a
    cell of its own.  A 300 ps glitch can die out on the way (in the chain
    always, and on M_A at ss once wiring loads it), so each end is taken
    from an edge that has room to arrive: the start of the copy on M_B from
    a cell that sees only the leading edge, and the end of the glitch on M_A
    from a cell that starts at the glitch level and sees only the trailing
    edge.  Where the glitch swings fully on M_A the two ends agree within a
    few ps, and where it dies out it ends earlier."""
    vdd, half = deck.corner.vdd, deck.half
    high = SENSES[sense]
    stop = EDGE_NS + GLITCH_NS + OPEN_WINDOW_NS
    lines = deck.start(f"open master, glitch {sense} on D")
    lines += [deck.instance("xlead", {"CLK": "clk", "D": "dlead", "Q": "qlead"}),
              deck.instance("xtrail", {"CLK": "clk", "D": "dtrail", "Q": "qtrail"}),
              "vclk clk 0 0",
              f"vdlead dlead 0 {wave(vdd, not high, [(EDGE_NS, EDGE_SLEW_NS)])}",
              f"vdtrail dtrail 0 {wave(vdd, high, [(EDGE_NS + GLITCH_NS, EDGE_SLEW_NS)])}",
              OPEN_OPTIONS,
              ".control",
              f"tran {OPEN_STEP_NS:g}n {stop:g}n 0 {OPEN_STEP_NS / 2:g}n"]

    # D1, A and B follow the inverted D
    lines += crossing("lead", "dlead", half, high)
    lines += crossing("trail", "dtrail", half, not high)
    lines += crossing("a_end", "xtrail.m_a", half, high)
    lines += crossing("b_start", "xlead.m_b", half, not high)
    lines += crossing("d1_edge", "xlead.m_d1", half, not high)
    lines += crossing("d2_edge", "xlead.m_d2", half, not high)
    keys = ["lead", "trail", "a_end", "b_start", "d1_edge", "d2_edge"]
    lines += [f"print {key}" for key in keys] + [".endc", ".end", ""]
    return "\n".join(lines), keys


def open_figures(values, sense):
    """Gap and chain delay of one glitch sense, in ns.  The gap runs from
    the end of the glitch on M_A to the start of its copy on M_B.  The chain
    delay is None when M_D1 or M_D2 shows no crossing, which a netlist whose
    D2 is wired to D1 can give, and the gap does not rest on them."""
    named = {"lead": "the leading edge on D", "trail": "the trailing edge on D",
             "a_end": "the glitch's end on M_A", "b_start": "the copy's start on M_B"}
    for key, what in named.items():
        if key not in values:
            raise D2Error(f"glitch {sense}: no value for {what}")
        if values[key] < 0:
            raise D2Error(f"glitch {sense}: no VDD/2 crossing for {what}")
    width = (values["trail"] - values["lead"]) * 1e9
    if abs(width - GLITCH_NS) > WIDTH_TOLERANCE_NS:
        raise D2Error(f"glitch {sense}: the edges on D are {width * 1000:.1f} ps apart, not {GLITCH_NS * 1000:g} ps")
    if values["a_end"] <= values["trail"]:
        raise D2Error(f"glitch {sense}: M_A moves before the trailing edge on D")
    if values["b_start"] <= values["lead"]:
        raise D2Error(f"glitch {sense}: M_B moves before the leading edge on D")

    chain = None
    if values.get("d1_edge", -1) >= 0 and values.get("d2_edge", -1) >= 0:
        chain = (values["d2_edge"] - values["d1_edge"]) * 1e9
    return {"gap": (values["b_start"] - values["a_end"]) * 1e9, "chain": chain}


def setup_deck(deck, rising, steps=SEARCH_STEPS):
    """Bisection on the lead of D before the rising CLK edge.

    Setup is the least lead at which the flip-flop stores the new D.  The
    master starts open (CLK = 0) with D at the old level, D makes one edge
    (EDGE_SLEW_NS) and CLK rises (CLOCK_SLEW_NS), and the lead runs from D's
    VDD/2 crossing to CLK's.  A lead passes when Q lies within SETTLED of
    VDD from the new D's rail at a check time at least CHECK_NS after the end
    of the latest clock ramp of the search.  Both edges of D use this
    criterion, in SEARCH_STEPS probes between SEARCH_LOW_NS and
    SEARCH_HIGH_NS (4 ps apart at the end), and the search must see a pass
    and a fail.

    A controlled source holds M_D2 equal to M_D1, so that the master sees
    its D1 and D2 change together, and the input inverter, the master's
    clock polarity and its loads stay as drawn.  Without it the chain delay
    would be part of the setup.  Returns the deck and its keys."""
    vdd = deck.corner.vdd
    clock_half = CLOCK_SLEW_NS * RAMP_PER_SLEW / 2
    data_time = EDGE_NS + max(0.0, clock_half - SEARCH_LOW_NS)
    stop = data_time + SEARCH_HIGH_NS + clock_half + CHECK_NS + 2 * PRINT_STEP_NS

    start = deck.start(f"setup search, D {'rise' if rising else 'fall'}")
    start += [deck.instance("xdut", {"CLK": "clk", "D": "d", "Q": "q"}),
              "ecopy xdut.m_d2 0 xdut.m_d1 0 1",
              f"vd d 0 {wave(vdd, not rising, [(data_time, EDGE_SLEW_NS)])}",
              f"vclk clk 0 {wave(vdd, False, [(data_time + SEARCH_HIGH_NS, CLOCK_SLEW_NS)])}",
              LATCH_OPTIONS]
    probe_lines = [f"let first = {seconds(data_time - clock_half)} + value",
                   f"let second = {seconds(data_time + clock_half)} + value",
                   f"alter @vclk[pwl] = [ 0 0 $&first 0 $&second {vdd:g} ]"]
    measures = ["meas tran final find v(q) at=LASTn"]
    good = f"final >= {(1 - SETTLED) * vdd:.6g}" if rising else f"final <= {SETTLED * vdd:.6g}"
    return search_deck(start, stop, SEARCH_LOW_NS, SEARCH_HIGH_NS, probe_lines, measures, good, steps)


def setup_figure(values, rising):
    """The least passing lead (ns) of a finished search."""
    try:
        return search_limit(values, SEARCH_LOW_NS, SEARCH_HIGH_NS)
    except CharacteriserError as error:
        raise D2Error(f"setup search, D {'rise' if rising else 'fall'}: {error}")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def least(values):
    if not values:
        raise D2Error("no value to pick the least from")
    return min(values)


def greatest(values):
    if not values:
        raise D2Error("no value to pick the greatest from")
    return max(values)


def figures(opened, setups):
    """Sign-off figures in ps.  opened: open_figures of each sense; setups:
    master setup (ns) of each D edge.  The margin is the least gap less the
    setup of the slower edge, and the margin of a sense its own gap less the
    same setup."""
    if set(opened) != set(SENSES):
        raise D2Error(f"glitch senses {', '.join(sorted(opened))}, not {', '.join(sorted(SENSES))}")
    if set(setups) != {True, False}:
        raise D2Error("the setup of both D edges is needed")
    setup = greatest(list(setups.values())) * 1000
    gap = least([entry["gap"] for entry in opened.values()]) * 1000

    result = {}
    for sense, entry in sorted(opened.items()):
        result[f"gap_{sense}_ps"] = entry["gap"] * 1000
        result[f"margin_{sense}_ps"] = entry["gap"] * 1000 - setup
    result["setup_rise_ps"] = setups[True] * 1000
    result["setup_fall_ps"] = setups[False] * 1000

    # A high glitch leads with a falling M_D1, so its chain edge falls.
    chains = {"fall" if SENSES[sense] else "rise": entry["chain"] for sense, entry in opened.items()}
    if all(value is not None for value in chains.values()):
        for edge, value in sorted(chains.items()):
            result[f"chain_{edge}_ps"] = value * 1000
        result["chain_ps"] = least(list(chains.values())) * 1000

    result.update({"gap_ps": gap, "setup_ps": setup, "margin_ps": gap - setup})
    return result


def measure(deck, workers):
    decks = [(f"open_{sense}", *open_deck(deck, sense)) for sense in SENSES]
    decks += [(f"setup_{'rise' if rising else 'fall'}", *setup_deck(deck, rising)) for rising in (True, False)]
    results = workers.run(decks)
    opened = {sense: open_figures(values, sense) for sense, values in zip(SENSES, results)}
    setups = {rising: setup_figure(values, rising) for rising, values in zip((True, False), results[len(SENSES):])}
    return figures(opened, setups)


def report(corner, netlist, result):
    lines = [f"d2: {CELL} at {corner.name} (mos_{corner.process}, {corner.vdd:g} V, {corner.temp:g} C), {netlist}",
             f"d2: glitch of {GLITCH_NS * 1000:g} ps on D at VDD/2, D edges {EDGE_SLEW_NS * 1000:g} ps and "
             f"CLK edge {CLOCK_SLEW_NS * 1000:g} ps (20% to 80%)"]
    if "chain_ps" not in result:
        lines.append("d2: M_D1 or M_D2 did not cross VDD/2, so the chain delay is not given")
    lines += [f"{name} = {value:.1f}" for name, value in result.items()]
    return lines


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
HELP = """\
Under sign-off, as a [[bench]] with cell = "thx_sdtdff_1" and no arguments,
the script reads SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP,
SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, and works in SIGNOFF_DIR.
While designing, `signoff sim signoff/thoxgrid.toml d2 --corner tt
[--schematic]` runs it in the same way.

Outside sign-off, --corner takes tt or ss (from the limits file) or ff
(mos_ff, 3.6 V, -40 C), which sign-off does not run:

  python3 benches/d2.py --corner ff --schematic
  python3 benches/d2.py --corner ff --netlist build/extracted/thx_sdtdff_1.spice

Figures are printed as NAME = VALUE in ps:

  margin_ps                     gap_ps less setup_ps, the sign-off figure
  gap_ps                        least of gap_010_ps and gap_101_ps, from the
                                end of the glitch on M_A to the start of its
                                copy on M_B
  setup_ps                      greater of setup_rise_ps and setup_fall_ps
                                (edge of D), the master's setup
  chain_ps                      lesser of chain_fall_ps and chain_rise_ps
                                (edge of M_D2), from M_D1 to M_D2
  margin_010_ps, margin_101_ps  the gap of one sense less setup_ps

The exit code is 1 when a simulation or a measurement fails, 2 for a wrong
command line."""


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(description=f"D2 chain margin of {CELL} at one corner.", epilog=HELP,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="tt, ss or ff; without it, the corner and netlist come from sign-off")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--schematic", action="store_true", help=f"simulate cells/{CELL}.cdl")
    source.add_argument("--netlist", help=f"netlist holding {CELL} (default build/extracted/{CELL}.spice)")
    parser.add_argument("--run-dir", help="default $SIGNOFF_DIR, else build/d2/CORNER_NETLIST")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time, one thread each (default 1)")
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    if not arguments.corner and (arguments.schematic or arguments.netlist):
        print("d2: --schematic and --netlist need --corner; under sign-off the netlist is SIGNOFF_NETLIST",
              file=sys.stderr)
        return 2

    try:
        if arguments.corner:
            corners = known_corners()
            if arguments.corner not in corners:
                print(f"d2: no corner {arguments.corner} (known: {', '.join(sorted(corners))})", file=sys.stderr)
                return 2
            corner = corners[arguments.corner]
            header = model_lines(corner).rstrip().splitlines()
            kind = "schematic" if arguments.schematic else "extracted"
            folder = arguments.run_dir or os.path.join(ROOT, "build", "d2", f"{corner.name}_{kind}")
            if arguments.schematic:
                netlist = schematic_netlist(os.path.join(ROOT, "cells", CELL + ".cdl"), folder)
            else:
                netlist = arguments.netlist or os.path.join(ROOT, "build", "extracted", CELL + ".spice")
        else:
            corner, header = signoff_corner(environment)
            folder = arguments.run_dir or environment["SIGNOFF_DIR"]
            netlist = environment["SIGNOFF_NETLIST"]

        deck = Deck(corner, header, netlist, port_order(netlist))
        result = measure(deck, Workers(os.path.abspath(folder), arguments.jobs))
    except (D2Error, CharacteriserError, OSError) as error:
        print(f"d2: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(corner, netlist, result)))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"d2: processor time of the ngspice runs {used.ru_utime + used.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
