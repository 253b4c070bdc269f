#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# take_edge.py
# Driver edge of thx_inv_1 for the input of every deck
# ---------------------------------------------------------------------------
import argparse
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from thoxchar.corners import Corner, model_lines  # noqa: E402
from thoxchar.errors import CharacteriserError  # noqa: E402
from thoxchar.spice import read_ports, run_deck  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORNER = Corner("tt", "tt", 3.3, 25)
FANOUT = 4
INPUT_RAMP_NS = 0.1667          # a straight ramp of 0.1 ns from 20% to 80%
STEP_NS = 0.0005

# Shares of the swing at which the output is timed. The first and last are
# written as the rails, where the output has settled to 0.2% of its swing.
SHARES = [0.002, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 0.998]


def edge_deck(netlist, ports):
    vdd = CORNER.vdd
    order = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}
    driver = " ".join(order[port] for port in ports)
    lines = [f"* thx_inv_1 driving {FANOUT} thx_inv_1 inputs", model_lines(CORNER).rstrip(),
             f'.include "{netlist}"', f"xdriver {driver} thx_inv_1"]
    for index in range(FANOUT):
        load = {"A": "y", "Y": f"n{index}", "VDD": "vdd", "VSS": "vss"}
        lines.append(f"xload{index} {' '.join(load[port] for port in ports)} thx_inv_1")
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
              f"va a 0 pwl(0 0 1n 0 {1 + INPUT_RAMP_NS:g}n {vdd:g} 6n {vdd:g} {6 + INPUT_RAMP_NS:g}n 0)",
              ".control", f"tran {STEP_NS:g}n 12n"]
    keys = []
    for index, share in enumerate(SHARES):
        lines += [f"meas tran f{index} when v(y)={vdd * (1 - share):.6g} fall=1",
                  f"meas tran r{index} when v(y)={vdd * share:.6g} rise=1",
                  f"print f{index}", f"print r{index}"]
        keys += [f"f{index}", f"r{index}"]
    return "\n".join(lines + [".endc", ".end", ""]), keys


def shape(values):
    """Times of SHARES after the 50% point, in units of the 20% to 80% time,
    averaged over the falling and the rising output."""
    middle, low, high = SHARES.index(0.5), SHARES.index(0.2), SHARES.index(0.8)
    averaged = [0.0] * len(SHARES)
    for kind in ("f", "r"):
        times = [values[f"{kind}{index}"] for index in range(len(SHARES))]
        slew = times[high] - times[low]
        if slew <= 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise CharacteriserError(f"the {'falling' if kind == 'f' else 'rising'} output of thx_inv_1 is not monotonic")
        for index, time in enumerate(times):
            averaged[index] += (time - times[middle]) / slew / 2
    return averaged


def edge_text(times):
    lines = ["# ---------------------------------------------------------------------------",
             "# edge.toml",
             "# Driver edge of the characteriser, written by char/take_edge.py",
             "# ---------------------------------------------------------------------------",
             f"# thx_inv_1 at tt driving {FANOUT} thx_inv_1 inputs from a 0.1 ns ramp, the falling and",
             "# rising outputs averaged. Time is counted from the 50% point in units of",
             "# the 20% to 80% time, and share is the part of the swing.",
             "time  = [" + ", ".join(f"{time:.4f}" for time in times) + "]",
             "share = [" + ", ".join("0.0" if share == SHARES[0] else "1.0" if share == SHARES[-1] else f"{share:g}"
                                    for share in SHARES) + "]", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Takes the driver edge from thx_inv_1.")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "extracted", "thx_inv_1.spice"))
    parser.add_argument("--output", default=os.path.join(ROOT, "char", "edge.toml"))
    arguments = parser.parse_args(argv)
    try:
        ports, _ = read_ports(arguments.netlist, "thx_inv_1")
        if sorted(ports) != ["A", "VDD", "VSS", "Y"]:
            raise CharacteriserError(f"{arguments.netlist}: thx_inv_1 has ports {' '.join(ports)}")
        text, keys = edge_deck(os.path.abspath(arguments.netlist), ports)
        with tempfile.TemporaryDirectory() as folder:
            values = run_deck(folder, "edge", text, keys)
        times = shape(values)
    except CharacteriserError as error:
        print(f"take_edge: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as file:
        file.write(edge_text(times))
    print(f"take_edge: {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
