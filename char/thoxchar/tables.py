# ---------------------------------------------------------------------------
# tables.py
# Index axes, interpolation and table refinement
# ---------------------------------------------------------------------------
import bisect

from .errors import CharacteriserError

# Input slew (20% to 80%, ns) and output load (pF) of a drive-1 cell.  Loads
# scale with the cell's drive.
SLEWS_NS = [0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3.0]
LOADS_PF = [0.001, 0.003, 0.008, 0.02, 0.04, 0.07, 0.12]

MIDPOINT_ERROR = 0.05
MIDPOINT_FLOOR_NS = 0.002
REFINE_ROUNDS = 3


def bilinear(slews, loads, values, slew, load):
    """Linear interpolation between grid points, as timing tools read a table."""
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise CharacteriserError(f"point ({slew}, {load}) lies outside the table")
    i = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def midpoint_sample(slews, loads):
    """Centres of the grid cells on both diagonals."""
    rows, columns = len(slews) - 1, len(loads) - 1
    picks = []
    for i in range(rows):
        for j in {round(i * (columns - 1) / max(rows - 1, 1)), round((rows - 1 - i) * (columns - 1) / max(rows - 1, 1))}:
            picks.append(((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2, i, j))
    return sorted(set(picks))


def worst(values):
    """Greatest value, for the slowest side state."""
    if not values:
        raise CharacteriserError("no value to pick from")
    return max(values)


def refine(slews, loads, simulate, quantities, rounds=REFINE_ROUNDS, error_share=MIDPOINT_ERROR):
    """Fills the grid through simulate(points) -> {(slew, load): {quantity: value}},
    checks a sample of midpoints and adds index points where the table's
    interpolation misses ngspice by more than error_share and 2 ps.  Returns
    the axes, the grid and one note per midpoint that missed."""
    slews, loads = list(slews), list(loads)
    grid = simulate([(s, c) for s in slews for c in loads])
    notes = []

    for round_number in range(rounds + 1):
        sample = midpoint_sample(slews, loads)
        truth = simulate([(s, c) for s, c, _, _ in sample])
        new_slews, new_loads = set(), set()
        for slew, load, _, _ in sample:
            for quantity in quantities:
                table = [[grid[(s, c)][quantity] for c in loads] for s in slews]
                predicted = bilinear(slews, loads, table, slew, load)
                actual = truth[(slew, load)][quantity]
                error = abs(predicted - actual)
                if error > error_share * abs(actual) and error > MIDPOINT_FLOOR_NS:
                    new_slews.add(slew)
                    new_loads.add(load)
                    action = "index point added" if round_number < rounds else "still off, no rounds left"
                    notes.append(f"{action}: {quantity} at slew {slew:.4g} ns, load {load:.4g} pF, table "
                                 f"{predicted:.4g}, ngspice {actual:.4g} ({100 * error / abs(actual):.1f}%)")
        if not new_slews or round_number == rounds:
            break
        slews = sorted(set(slews) | new_slews)
        loads = sorted(set(loads) | new_loads)
        grid.update(truth)
        missing = [(s, c) for s in slews for c in loads if (s, c) not in grid]
        if missing:
            grid.update(simulate(missing))
    return slews, loads, grid, notes
