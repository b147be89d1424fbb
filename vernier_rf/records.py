# Model records: trim tables from the model's phases, and steps with a table

import sys
from pathlib import Path

import numpy as np

from .inputs import InputError
from .model import read_model_run, read_table
from .trim import largest_step, linear_map, search_table, write_hex

# Frequencies of the record, with the suffix of each phase file
FREQUENCIES = {"1g8": 1.8e9, "2g1": 2.1e9, "2g4": 2.4e9}
TABLE_AT = "2g1"


def read_lags(path):
    """Lag of every bank word relative to word 0, from a model sweep.

    The model's phase_deg is a lag in [0, 360), so each word's lag is taken
    relative to word 0 and kept within half a turn of it.
    """
    phases, _ = read_model_run(path)
    return np.mod(phases - phases[0] + 180.0, 360.0) - 180.0


def phase_file(directory, suffix):
    return Path(directory) / f"model_phases_{suffix}.txt"


def run_figures(directory):
    """Search the 2.1 GHz table of one run and take the steps at each frequency with it."""
    lags = {suffix: read_lags(phase_file(directory, suffix)) for suffix in FREQUENCIES}
    table, _ = search_table(lags[TABLE_AT])
    figures = {f"model_step_{suffix}_deg": largest_step(lags[suffix][table]) for suffix in FREQUENCIES}
    figures["model_step_linear_2g1_deg"] = largest_step(lags[TABLE_AT][linear_map()])
    figures["model_range_2g1_deg"] = float(lags[TABLE_AT][-1] - lags[TABLE_AT][0])
    return table, figures


def held_figures(table, directory):
    """Steps of one run's model with a table trimmed elsewhere."""
    return {f"held_step_{suffix}_deg": largest_step(read_lags(phase_file(directory, suffix))[table])
            for suffix in FREQUENCIES}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = ("usage: python -m vernier_rf.records table PHASES TABLE | run DIR | "
             "held TABLE DIR [DIR ...]")
    # Arguments after the command: table takes two, run one, held two or more
    counts = {"table": (2, 2), "run": (1, 1), "held": (2, None)}
    least, most = counts.get(argv[0] if argv else None, (None, None))
    if least is None or len(argv) - 1 < least or (most is not None and len(argv) - 1 > most):
        print(usage, file=sys.stderr)
        return 2
    try:
        if argv[0] == "table":
            lags = read_lags(argv[1])
            table, step = search_table(lags)
            write_hex(argv[2], table)
            print(f"trim table from the model, largest step {step:.4f} deg, "
                  f"reset table {largest_step(lags[linear_map()]):.4f} deg")
        elif argv[0] == "run":
            table, figures = run_figures(argv[1])
            write_hex(Path(argv[1]) / "trim_table.hex", table)
            for name, value in figures.items():
                print(f"{name} = {value:.4f}")
        else:
            table = read_table(argv[1])
            for directory in argv[2:]:
                figures = held_figures(table, directory)
                print(f"{directory}: " + ", ".join(f"{name} = {value:.4f}" for name, value in figures.items()))
    except (InputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
