# ---------------------------------------------------------------------------
# edge.py
# Driver-shaped input edge of every deck
# ---------------------------------------------------------------------------
import bisect
import os
import tomllib

from .errors import CharacteriserError

EDGE_FILE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "edge.toml")


def read_edge(path=EDGE_FILE):
    """(times, shares) of the edge, time in slews from its 50% point."""
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
        times = [float(value) for value in table["time"]]
        shares = [float(value) for value in table["share"]]
    except OSError as error:
        raise CharacteriserError(f"{path}: cannot read the driver edge ({error.strerror})")
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharacteriserError(f"{path}: the driver edge is garbled ({error})")
    if len(times) != len(shares) or len(times) < 3:
        raise CharacteriserError(f"{path}: time and share must pair, with three points or more")
    if shares[0] != 0.0 or shares[-1] != 1.0 or any(b <= a for a, b in zip(shares, shares[1:])):
        raise CharacteriserError(f"{path}: share must rise from 0 to 1")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise CharacteriserError(f"{path}: time must rise")
    if abs(crossing(times, shares, 0.5)) > 1e-3 or abs(crossing(times, shares, 0.8)
                                                       - crossing(times, shares, 0.2) - 1.0) > 1e-3:
        raise CharacteriserError(f"{path}: the edge must cross 50% at time 0 and take 1 from 20% to 80%")
    return times, shares


def crossing(times, shares, share):
    index = min(max(bisect.bisect_left(shares, share), 1), len(shares) - 1)
    low, high = shares[index - 1], shares[index]
    return times[index - 1] + (share - low) / (high - low) * (times[index] - times[index - 1])


TIMES, SHARES = read_edge()
LEAD = -TIMES[0]
TAIL = TIMES[-1]
SPAN = LEAD + TAIL


def lead(slew_ns):
    """Time from the start of an edge to its 50% point."""
    return LEAD * slew_ns


def tail(slew_ns):
    """Time from the 50% point of an edge to its end."""
    return TAIL * slew_ns


def span(slew_ns):
    return SPAN * slew_ns


def share_at(time_ns, middle_ns, slew_ns):
    """Part of the swing that an edge centred at middle has reached."""
    position = (time_ns - middle_ns) / slew_ns
    if position <= TIMES[0]:
        return 0.0
    if position >= TIMES[-1]:
        return 1.0
    index = bisect.bisect_right(TIMES, position)
    low, high = TIMES[index - 1], TIMES[index]
    return SHARES[index - 1] + (position - low) / (high - low) * (SHARES[index] - SHARES[index - 1])


def edge_times(middle_ns, slew_ns):
    return [middle_ns + time * slew_ns for time in TIMES]


def edge_points(middle_ns, slew_ns, start_volts, end_volts):
    """(time in ns, volts) of one edge."""
    return [(time, start_volts + share * (end_volts - start_volts))
            for time, share in zip(edge_times(middle_ns, slew_ns), SHARES)]


def alter_lines(source, middle_expression, slew_ns, start_volts, end_volts, name="edge"):
    """Control lines that set a source to one edge whose 50% time, in
    seconds, is an ngspice expression such as '2e-9 + value'."""
    lines = []
    points = [f"0 {start_volts:g}"]
    for index, (time, share) in enumerate(zip(TIMES, SHARES)):
        offset = time * slew_ns * 1e-9
        lines.append(f"let {name}{index} = {middle_expression} {'-' if offset < 0 else '+'} {abs(offset):.6g}")
        points.append(f"$&{name}{index} {start_volts + share * (end_volts - start_volts):.6g}")
    lines.append(f"alter @{source}[pwl] = [ {' '.join(points)} ]")
    return lines


def liberty_lines(slews_ns):
    """Template and normalized_driver_waveform of the library, times from the
    start of the edge for each slew of the axis."""
    axis = ", ".join(f"{slew:g}" for slew in slews_ns)
    shares = ", ".join(f"{share:g}" for share in SHARES)
    rows = [", ".join(f"{(time - TIMES[0]) * slew:.6g}" for time in TIMES) for slew in slews_ns]
    return (["  lu_table_template (driver_waveform_template) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : normalized_voltage;",
             f'    index_1 ("{axis}");',
             f'    index_2 ("{shares}");',
             "  }",
             "  normalized_driver_waveform (driver_waveform_template) {",
             f'    index_1 ("{axis}");',
             f'    index_2 ("{shares}");',
             "    values ( \\"]
            + [f'      "{row}"{"," if index < len(rows) - 1 else ""} \\' for index, row in enumerate(rows)]
            + ["    );", "  }"])


def signoff_points():
    """[time, share] pairs for the sign-off's [models] waveform, time in slews
    from the start of the edge."""
    return [[round(time - TIMES[0], 4), share] for time, share in zip(TIMES, SHARES)]
