# Datasheet plots

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .sparams import GRID_HZ
from .states import STATES
from .trim import largest_step, lags_at, linear_map, search_table

MARKED_HZ = (1.8e9, 2.1e9, 2.4e9)
COLUMNS = ("state", "freq_hz", "lag_deg", "il_db", "rl_in_db", "rl_out_db")


def read_summary(path, frequencies=GRID_HZ, states=STATES):
    """Columns of sparams_summary.csv, as arrays shaped (state, frequency).

    Every state must come in order on exactly the sweep's grid.
    """
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    if not rows or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = rows[1:]
    points = len(frequencies)
    if len(rows) != states * points:
        raise ValueError(f"{path}: {len(rows)} rows, expected {states} states of {points} frequencies")

    # Check every row against its state and grid point
    values = np.empty((len(rows), len(COLUMNS)))
    for index, row in enumerate(rows):
        line = index + 2
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}:{line}: {len(row)} fields, expected {len(COLUMNS)}")
        try:
            values[index] = [float(field) for field in row]
        except ValueError:
            raise ValueError(f"{path}:{line}: non-numeric field") from None
        if not np.all(np.isfinite(values[index])):
            raise ValueError(f"{path}:{line}: non-finite field")
        state, point = divmod(index, points)
        if values[index, 0] != state:
            raise ValueError(f"{path}:{line}: state {row[0]}, expected {state}")
        if abs(values[index, 1] - frequencies[point]) > 1e-6 * frequencies[point]:
            raise ValueError(f"{path}:{line}: {row[1]} Hz where the grid has {frequencies[point]:.0f} Hz")

    table = values.reshape(states, points, len(COLUMNS))
    return {key: table[:, :, column] for column, key in enumerate(COLUMNS) if key != "state"}


def plot_sweep(summary, folder):
    frequencies = summary["freq_hz"][0]
    states = np.arange(summary["lag_deg"].shape[0])
    figure, (phase, loss) = plt.subplots(2, 1, figsize=(6.4, 6.4), sharex=True)
    for hz in MARKED_HZ:
        column = int(np.argmin(np.abs(frequencies - hz)))
        lag = summary["lag_deg"][:, column]
        phase.plot(states, lag - lag[0], label=f"{hz / 1e9:.1f} GHz")
        loss.plot(states, summary["il_db"][:, column], label=f"{hz / 1e9:.1f} GHz")
    phase.set_ylabel("phase lag from bank 0 (deg)")
    phase.legend()
    phase.grid(True)
    loss.set_ylabel("insertion loss (dB)")
    loss.set_xlabel("bank word")
    loss.grid(True)
    figure.tight_layout()
    figure.savefig(folder / "phase_loss.png", dpi=90)
    plt.close(figure)


def plot_steps(lags, folder):
    table, step_max = search_table(lags)
    mapped = np.diff(lags[table])
    linear = np.diff(lags[linear_map()])
    words = np.arange(1, len(table))
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(words, linear, ".", color="0.6", label=f"reset table, largest {largest_step(lags[linear_map()]):.2f} deg")
    axes.plot(words, mapped, ".", label=f"trimmed table, largest {step_max:.2f} deg")
    axes.axhline(0.9, color="r", linewidth=0.8)
    axes.set_xlabel("phase word")
    axes.set_ylabel("step at 2.1 GHz (deg)")
    axes.legend()
    axes.grid(True)
    figure.tight_layout()
    figure.savefig(folder / "steps.png", dpi=90)
    plt.close(figure)


def plot_frequency(summary, folder, words=(0, 64, 128, 192, 255)):
    frequencies = summary["freq_hz"][0] / 1e9
    figure, (phase, loss, match) = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
    for word in words:
        phase.plot(frequencies, summary["lag_deg"][word], label=f"bank {word}")
        loss.plot(frequencies, -summary["il_db"][word], label=f"bank {word}")
        match.plot(frequencies, -summary["rl_in_db"][word], label=f"bank {word}")
    phase.set_ylabel("phase lag of S21 (deg)")
    phase.legend(fontsize="small")
    loss.set_ylabel("|S21| (dB)")
    match.set_ylabel("|S11| (dB)")
    match.set_xlabel("frequency (GHz)")
    for axes in (phase, loss, match):
        axes.grid(True)
    figure.tight_layout()
    figure.savefig(folder / "frequency.png", dpi=90)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m vernier_rf.plots SPARAMS_DIR TRIM_DIR OUT_DIR", file=sys.stderr)
        return 2
    sweep, trim, out = (Path(arg) for arg in argv)
    try:
        print(f"reading the sweep in {sweep}", file=sys.stderr)
        summary = read_summary(sweep / "sparams_summary.csv")
        print(f"reading the trim states in {trim}", file=sys.stderr)
        lags = lags_at(trim)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    plot_sweep(summary, out)
    plot_steps(lags, out)
    plot_frequency(summary, out)
    print(f"wrote {out}/phase_loss.png, {out}/steps.png and {out}/frequency.png", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
