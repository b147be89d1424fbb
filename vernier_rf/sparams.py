# Bank-state S-parameter reduction

import csv
import sys
from pathlib import Path

import numpy as np

from .inputs import run_folder
from .states import STATES, read_states
from .touchstone import TouchstoneError

GRID_HZ = np.linspace(1.8e9, 2.4e9, 13)


def load_states(directory, frequencies=GRID_HZ, states=STATES):
    """Return S of every bank state as an array (state, frequency, 2, 2)."""
    return read_states(directory, frequencies, states)


def check_finite(figures):
    """Refuse to print a figure that is not a finite number."""
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"{', '.join(bad)} not finite ({', '.join(str(figures[name]) for name in bad)})")


def phase_lag_deg(s21):
    """Insertion phase lag in degrees along the last axis (frequency).

    The lag at the first frequency is taken in [0, 360), because the line is a
    low-pass ladder whose lag lies in that range below 2.4 GHz, and the rest is
    unwrapped from it.
    """
    lag = -np.degrees(np.unwrap(np.angle(s21), axis=-1))
    first = lag[..., :1]
    return lag - first + np.mod(first, 360.0)


def loss_db(s):
    return -20.0 * np.log10(np.abs(s))


def reduce_states(s, frequencies):
    """Figures of a sweep S (state, frequency, 2, 2) over frequencies in Hz."""
    frequencies = np.asarray(frequencies, dtype=float)
    lag = phase_lag_deg(s[:, :, 1, 0])
    insertion = loss_db(s[:, :, 1, 0])
    return_in = loss_db(s[:, :, 0, 0])
    return_out = loss_db(s[:, :, 1, 1])

    def column(hz):
        index = int(np.argmin(np.abs(frequencies - hz)))
        if abs(frequencies[index] - hz) > 1.0:
            raise ValueError(f"the grid has no point at {hz / 1e9:g} GHz")
        return index

    figures = {
        "range_1g8_deg": lag[-1, column(1.8e9)] - lag[0, column(1.8e9)],
        "range_2g1_deg": lag[-1, column(2.1e9)] - lag[0, column(2.1e9)],
        "range_2g4_deg": lag[-1, column(2.4e9)] - lag[0, column(2.4e9)],
        "il_2g4_db": insertion[:, column(2.4e9)].max(),
        "rl_min_db": min(return_in.min(), return_out.min()),
        "loss_spread_db": (insertion.max(axis=0) - insertion.min(axis=0)).max(),
    }
    table = {"lag_deg": lag, "il_db": insertion, "rl_in_db": return_in, "rl_out_db": return_out}
    return figures, table


def write_summary(path, frequencies, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["state", "freq_hz", "lag_deg", "il_db", "rl_in_db", "rl_out_db"])
        states, points = table["lag_deg"].shape
        for state in range(states):
            for point in range(points):
                writer.writerow(
                    [state, f"{frequencies[point]:.0f}"]
                    + [f"{table[key][state, point]:.6f}" for key in ("lag_deg", "il_db", "rl_in_db", "rl_out_db")]
                )


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        directory = run_folder(argv)
        print(f"reading {STATES} states from {directory}", file=sys.stderr)
        s = load_states(directory)
        figures, table = reduce_states(s, GRID_HZ)
        check_finite(figures)
    except (TouchstoneError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    summary = Path(directory) / "sparams_summary.csv"
    write_summary(summary, GRID_HZ, table)
    print(f"wrote {summary}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
