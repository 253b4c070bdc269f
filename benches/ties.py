#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ties.py
# Level, leakage and recovery of the tie cells
# ---------------------------------------------------------------------------
import argparse
import os
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "char"))

from thoxchar.corners import model_lines, read_corners  # noqa: E402
from thoxchar.errors import CharacteriserError  # noqa: E402
from thoxchar.spice import read_ports, run_deck  # noqa: E402

# Output pin and the rail that it must show
TIES = {"thx_tiehi": ("HI", True), "thx_tielo": ("LO", False)}

LOAD_FF        = 20.0     # about six drive-1 inputs and their wiring
COUPLING_FF    = 10.0     # from a neighbouring wire that switches
EDGE_NS        = 1.0      # start of the coupled edge
EDGE_RAMP_NS   = 0.05
STOP_NS        = 6.0
STEP_NS        = 0.002
RECOVERED      = 0.10     # share of VDD from the rail that counts as recovered

# Limits of this bench
LEVEL_SHARE    = 0.01     # of VDD, from the rail with the coupled wire still
LEAKAGE_PW     = 0.001    # supply power that the Liberty's zero stands for
RECOVERY_PS    = 1000.0   # from the start of the coupled edge


class TieError(Exception):
    pass


def tie_deck(corner, netlist, cell, ports, pin, high, ramp_ns=EDGE_RAMP_NS):
    """The tie with its load, and a wire coupled to its output that switches
    away from the tie's rail."""
    vdd = corner.vdd
    first, last = (vdd, 0.0) if high else (0.0, vdd)
    nodes = {"VDD": "vdd", "VSS": "vss", pin: "out"}
    lines = [f"* {cell} against a coupled edge, {corner.name}", model_lines(corner).rstrip("\n"),
             f'.include "{netlist}"',
             f"xdut {' '.join(nodes[port] for port in ports)} {cell}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
             f"vwire wire 0 pwl(0 {first:g} {EDGE_NS:g}n {first:g} {EDGE_NS + ramp_ns:g}n {last:g})",
             f"cload out 0 {LOAD_FF:g}f", f"ccouple wire out {COUPLING_FF:g}f",
             ".control",
             f"tran {STEP_NS:g}n {STOP_NS:g}n 0 {STEP_NS:g}n",
             f"meas tran level find v(out) at={EDGE_NS * 0.9:g}n",
             f"meas tran supply find i(vvdd) at={EDGE_NS * 0.9:g}n",
             f"meas tran worst {'min' if high else 'max'} v(out) from={EDGE_NS:g}n to={STOP_NS:g}n",
             f"meas tran back when v(out)={vdd * (1 - RECOVERED) if high else vdd * RECOVERED:g} "
             f"{'rise' if high else 'fall'}=last",
             f"let level_v = level", f"let leakage_pw = -supply * {vdd:g} * 1e12",
             f"let dip_v = {'(' + format(vdd, 'g') + ' - worst)' if high else 'worst'}",
             f"let recovery_ps = (back - {EDGE_NS:g}e-9) * 1e12",
             "print level_v", "print leakage_pw", "print dip_v", "print recovery_ps",
             ".endc", ".end", ""]
    return "\n".join(lines), ["level_v", "leakage_pw", "dip_v", "recovery_ps"]


def measure(corner, netlist, cell, folder, ramp_ns=EDGE_RAMP_NS):
    if cell not in TIES:
        raise TieError(f"{cell} is not a tie cell")
    if not os.path.isfile(netlist):
        raise TieError(f"no netlist {netlist}: run make extract first")
    pin, high = TIES[cell]
    netlist = os.path.abspath(netlist)
    try:
        ports, _ = read_ports(netlist, cell)
        if sorted(ports) != sorted([pin, "VDD", "VSS"]):
            raise TieError(f"{netlist}: {cell} has ports {' '.join(ports)}, not {pin} VDD VSS")
        text, keys = tie_deck(corner, netlist, cell, ports, pin, high, ramp_ns)
        return run_deck(folder, f"{cell}_{corner.name}", text, keys)
    except CharacteriserError as error:
        raise TieError(str(error))


def failures(corner, cell, values):
    """Limits of the bench that the values miss, as text."""
    _, high = TIES[cell]
    rail = corner.vdd if high else 0.0
    found = []
    if abs(values["level_v"] - rail) > LEVEL_SHARE * corner.vdd:
        found.append(f"level {values['level_v']:.4g} V, more than {LEVEL_SHARE * corner.vdd:.3g} V from {rail:g} V")
    if abs(values["leakage_pw"]) > LEAKAGE_PW:
        found.append(f"supply power {values['leakage_pw']:.3g} pW, beyond {LEAKAGE_PW:g} pW")
    if values["recovery_ps"] > RECOVERY_PS:
        found.append(f"recovery {values['recovery_ps']:.0f} ps, beyond {RECOVERY_PS:.0f} ps")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Level, leakage and recovery of the tie cells.")
    parser.add_argument("cells", nargs="*", default=sorted(TIES))
    parser.add_argument("--extracted", default=os.path.join(ROOT, "build", "extracted"))
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "thoxgrid.limits.toml"))
    arguments = parser.parse_args(argv)

    missed = 0
    try:
        corners = read_corners(arguments.limits)
        with tempfile.TemporaryDirectory() as folder:
            for corner in corners:
                for cell in arguments.cells:
                    netlist = os.path.join(arguments.extracted, cell + ".spice")
                    values = measure(corner, netlist, cell, folder)
                    for key, value in values.items():
                        print(f"ties.{cell}.{corner.name}.{key} = {value:.6g}")
                    for text in failures(corner, cell, values):
                        print(f"ties: {cell} at {corner.name}: {text}")
                        missed += 1
    except (TieError, CharacteriserError) as error:
        print(f"ties: {error}", file=sys.stderr)
        return 2
    print(f"ties: {missed} limit{'s' if missed != 1 else ''} missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
