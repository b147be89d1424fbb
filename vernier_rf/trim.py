# Trim table search

import sys
from pathlib import Path

import numpy as np

from .inputs import run_folder
from .sparams import check_finite, phase_lag_deg
from .states import STATES, read_states
from .touchstone import TouchstoneError

ENTRIES = 128
TRIM_HZ = 2.1e9
TRIM_GRID_HZ = np.array([TRIM_HZ])


def linear_map(entries=ENTRIES):
    """Bank word of each entry after reset: entry p is {p, p[6]}."""
    return [(entry << 1) | (entry >> 6) for entry in range(entries)]


def largest_step(lags):
    """Largest step between neighbouring entries, either sign."""
    return float(np.max(np.abs(np.diff(np.asarray(lags, dtype=float)))))


def _fewest_entries(sorted_lags, step):
    """Fewest entries from first to last state with no step above step, or None."""
    count = 1
    current = 0
    last = len(sorted_lags) - 1
    while current < last:
        reach = int(np.searchsorted(sorted_lags, sorted_lags[current] + step, side="right")) - 1
        if reach <= current:
            return None
        current = reach
        count += 1
    return count


def search_table(lags, entries=ENTRIES):
    """Choose entries bank states with phase rising that minimise the largest step.

    State 0 must lag least and the last state most. Returns the bank words in
    table order and the largest step.
    """
    lags = np.asarray(lags, dtype=float)
    states = len(lags)
    if entries < 2 or entries > states:
        raise ValueError(f"cannot pick {entries} entries from {states} states")
    if lags.min() < lags[0]:
        raise ValueError(f"state {int(np.argmin(lags))} lags less than state 0")
    if lags.max() > lags[-1]:
        raise ValueError(f"state {int(np.argmax(lags))} lags more than state {states - 1}")

    # Sort by lag, ties by state, so state 0 leads and the last state closes
    order = np.lexsort((np.arange(states), lags))
    sorted_lags = lags[order]

    # Search the candidate steps for the least feasible one
    candidates = np.unique((sorted_lags[None, :] - sorted_lags[:, None])[np.triu_indices(states, 1)])
    low, high = 0, len(candidates) - 1
    while low < high:
        middle = (low + high) // 2
        count = _fewest_entries(sorted_lags, candidates[middle])
        if count is not None and count <= entries:
            high = middle
        else:
            low = middle + 1
    step = candidates[low]

    # Take the greedy path at that step
    chosen = [0]
    last = states - 1
    while chosen[-1] < last:
        reach = int(np.searchsorted(sorted_lags, sorted_lags[chosen[-1]] + step, side="right")) - 1
        chosen.append(reach)

    # Fill up to the entry count by splitting the widest gaps
    # Splitting a gap never widens any step, so the optimum stands.
    chosen_set = set(chosen)
    while len(chosen_set) < entries:
        path = sorted(chosen_set)
        gaps = sorted(
            ((sorted_lags[right] - sorted_lags[left], left, right) for left, right in zip(path, path[1:]) if right - left > 1),
            reverse=True,
        )
        _, left, right = gaps[0]
        middle = 0.5 * (sorted_lags[left] + sorted_lags[right])
        inner = np.arange(left + 1, right)
        chosen_set.add(int(inner[np.argmin(np.abs(sorted_lags[inner] - middle))]))

    path = sorted(chosen_set)
    table = [int(order[index]) for index in path]
    return table, largest_step(lags[table])


def lags_at(directory, frequencies=TRIM_GRID_HZ, frequency=TRIM_HZ, states=STATES):
    """Phase lag of every bank state at one frequency, from state files on exactly the given grid."""
    frequencies = np.asarray(frequencies, dtype=float)
    index = int(np.argmin(np.abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > 1.0:
        raise ValueError(f"the grid has no point at {frequency / 1e9:g} GHz")
    s = read_states(directory, frequencies, states)
    return phase_lag_deg(s[:, :, 1, 0])[:, index]


def write_hex(path, table):
    Path(path).write_text("".join(f"{word:02x}\n" for word in table))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        directory = run_folder(argv)
        print(f"reading {STATES} states at {TRIM_HZ / 1e9:g} GHz from {directory}", file=sys.stderr)
        lags = lags_at(directory)
        table, step_max = search_table(lags)
        figures = {
            "step_max_deg": step_max,
            "step_max_linear_deg": largest_step(lags[linear_map()]),
            "range_2g1_deg": lags[-1] - lags[0],
        }
        check_finite(figures)
    except (TouchstoneError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    hex_path = Path(directory) / "trim_table.hex"
    write_hex(hex_path, table)
    print(f"wrote {hex_path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
