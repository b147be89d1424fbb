# Datasheet plots

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .trim import largest_step, lags_at, linear_map, search_table

MARKED_HZ = (1.8e9, 2.1e9, 2.4e9)


def read_summary(path):
    """Columns of sparams_summary.csv, as arrays shaped (state, frequency)."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    states = max(int(row["state"]) for row in rows) + 1
    columns = {key: np.array([float(row[key]) for row in rows]).reshape(states, -1) for key in rows[0] if key != "state"}
    return columns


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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m vernier_rf.plots SPARAMS_DIR TRIM_DIR OUT_DIR", file=sys.stderr)
        return 2
    sweep, trim, out = (Path(arg) for arg in argv)
    out.mkdir(parents=True, exist_ok=True)
    print(f"plotting the sweep in {sweep}", file=sys.stderr)
    plot_sweep(read_summary(sweep / "sparams_summary.csv"), out)
    print(f"plotting the trim steps in {trim}", file=sys.stderr)
    plot_steps(lags_at(trim), out)
    print(f"wrote {out}/phase_loss.png and {out}/steps.png", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
