# Real-number model parameters and agreement

import sys
from pathlib import Path

import numpy as np
import skrf

from .inputs import InputError
from .sparams import GRID_HZ, check_finite, loss_db, phase_lag_deg
from .states import STATES, read_states
from .touchstone import TouchstoneError, read_s2p
from .trim import ENTRIES, TRIM_GRID_HZ, TRIM_HZ

BITS = 8
BANKS = ("end", "mid")
Z0 = 50.0


def columns(bits=BITS):
    """Names of the parameter table's columns, in file order."""
    names = ["frequency_hz", "coil_l_h", "coil_q", "coil_in_g", "coil_in_b", "coil_out_g", "coil_out_b"]
    for bank in BANKS:
        names += [f"{bank}_fixed_g", f"{bank}_fixed_b"]
        for bit in range(bits):
            names += [f"{bank}_bit{bit}_g", f"{bank}_bit{bit}_b"]
    return names


def port_admittance(network, port):
    """Admittance into one port of a network whose ports are separate one-ports."""
    single = skrf.Network(frequency=network.frequency, s=network.s[:, port, port], z0=network.z0[:, port])
    return single.y[:, 0, 0]


def bank_admittances(off, bits):
    """Fixed part and per-bit on-state difference of each bank from its one-port runs.

    off is the two-port run with every bit off, bits the runs with one bit on,
    each holding the end bank at port 1 and the middle bank at port 2.
    Returns {bank: (fixed, [difference of bit k])}, complex arrays over frequency.
    """
    result = {}
    for port, bank in enumerate(BANKS):
        fixed = port_admittance(off, port)
        differences = [port_admittance(run, port) - fixed for run in bits]
        result[bank] = (fixed, differences)
    return result


def coil_sections(coil):
    """Series impedance and end admittances of a coil from its two-port, as a pi."""
    y = coil.y
    series = -1.0 / y[:, 1, 0]
    end_in = y[:, 0, 0] + y[:, 0, 1]
    end_out = y[:, 1, 1] + y[:, 1, 0]
    return series, end_in, end_out


def parameter_table(off, bits, coil):
    """Rows of the parameter table, one per frequency, from the block runs."""
    frequencies = coil.f
    omega = 2 * np.pi * frequencies
    series, end_in, end_out = coil_sections(coil)
    inductance = series.imag / omega
    quality = series.imag / series.real
    table = [frequencies, inductance, quality, end_in.real, end_in.imag, end_out.real, end_out.imag]
    for fixed, differences in bank_admittances(off, bits).values():
        table += [fixed.real, fixed.imag]
        for difference in differences:
            table += [difference.real, difference.imag]
    return np.column_stack(table)


def check_blocks(off, bits, coil):
    """Refuse block runs that a model of shunt banks and series coils cannot take."""
    if len(bits) != BITS:
        raise ValueError(f"{len(bits)} bit runs, expected {BITS}")
    series, _, _ = coil_sections(coil)
    if np.any(series.real <= 0) or np.any(series.imag <= 0):
        raise ValueError("the coil's series impedance is not a lossy inductance")
    for bank, (fixed, differences) in bank_admittances(off, bits).items():
        if np.any(fixed.imag <= 0):
            raise ValueError(f"the {bank} bank is not capacitive with every bit off")
        for bit, difference in enumerate(differences):
            if np.any(difference.imag <= 0):
                raise ValueError(f"bit {bit} of the {bank} bank adds no capacitance when on")


def read_blocks(directory, frequencies=GRID_HZ):
    directory = Path(directory)
    off = read_s2p(directory / "bank_off.s2p", frequencies)
    bits = [read_s2p(directory / f"bank_bit{bit}.s2p", frequencies) for bit in range(BITS)]
    coil = read_s2p(directory / "coil.s2p", frequencies)
    return off, bits, coil


def write_parameters(path, table):
    header = "# " + " ".join(columns()) + "\n"
    rows = "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in table)
    Path(path).write_text(header + rows)


def model_s(table, word, frequency):
    """S of the model at one frequency and bank word, from the table, for checks in Python."""
    names = columns()
    row = {name: np.interp(frequency, table[:, 0], table[:, index]) for index, name in enumerate(names)}
    omega = 2 * np.pi * frequency
    z = omega * row["coil_l_h"] / row["coil_q"] + 1j * omega * row["coil_l_h"]
    banks = {}
    for bank in BANKS:
        y = row[f"{bank}_fixed_g"] + 1j * row[f"{bank}_fixed_b"]
        for bit in range(BITS):
            if (word >> bit) & 1:
                y += row[f"{bank}_bit{bit}_g"] + 1j * row[f"{bank}_bit{bit}_b"]
        banks[bank] = y
    coil_in = row["coil_in_g"] + 1j * row["coil_in_b"]
    coil_out = row["coil_out_g"] + 1j * row["coil_out_b"]
    shunts = [banks["end"] + coil_in, coil_out + banks["mid"] + coil_in, coil_out + banks["end"]]
    abcd = np.eye(2, dtype=complex)
    for index, y in enumerate(shunts):
        abcd = abcd @ np.array([[1, 0], [y, 1]])
        if index < 2:
            abcd = abcd @ np.array([[1, z], [0, 1]])
    return skrf.network.a2s(abcd[None], Z0)[0]


def read_model_run(path, words=STATES):
    """Phase lag and loss of every bank word from a model sweep (tb/map_tb.sv, model_sweep).

    Each line holds a word, its phase_deg (a lag in [0, 360)), loss_db and
    the two return losses.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(path, f"cannot read ({error.strerror})") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 5:
            raise InputError(path, f"{len(fields)} fields, expected 5", number)
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(path, "non-numeric field", number) from None
        if not np.all(np.isfinite(values)):
            raise InputError(path, "non-finite value", number)
        rows.append(values)
    if len(rows) != words:
        raise InputError(path, f"{len(rows)} bank words, expected {words}")
    rows = np.array(rows)
    if not np.array_equal(rows[:, 0], np.arange(words)):
        raise InputError(path, "bank words out of order")
    return rows[:, 1], rows[:, 2]


def read_table(path, entries=ENTRIES):
    path = Path(path)
    try:
        words = [int(line, 16) for line in path.read_text().split()]
    except OSError as error:
        raise InputError(path, f"cannot read ({error.strerror})") from None
    except ValueError:
        raise InputError(path, "not a hex table") from None
    if len(words) != entries:
        raise InputError(path, f"{len(words)} entries, expected {entries}")
    return words


def wrapped(difference):
    return (np.asarray(difference) + 180.0) % 360.0 - 180.0


def agreement(model_lag, transistor_lag, model_loss, transistor_loss):
    """Phase errors of the model, its largest step along the table, and its largest loss error."""
    error = wrapped(np.asarray(model_lag) - np.asarray(transistor_lag))
    return {
        "rms_err_deg": float(np.sqrt(np.mean(error**2))),
        "max_err_deg": float(np.max(np.abs(error))),
        "model_step_max_deg": float(np.max(np.abs(wrapped(np.diff(model_lag))))),
        "loss_err_max_db": float(np.max(np.abs(np.asarray(model_loss) - np.asarray(transistor_loss)))),
    }


def main_parameters(blocks, output):
    print(f"reading the block runs in {blocks}", file=sys.stderr)
    off, bits, coil = read_blocks(blocks)
    check_blocks(off, bits, coil)
    table = parameter_table(off, bits, coil)
    if not np.all(np.isfinite(table)):
        raise ValueError("a model parameter is not finite")
    write_parameters(output, table)
    print(f"wrote {output}", file=sys.stderr)
    at = int(np.argmin(np.abs(table[:, 0] - TRIM_HZ)))
    names = columns()
    omega = 2 * np.pi * table[at, 0]
    figures = {"coil_q_2g1": table[at, names.index("coil_q")]}
    for bank in BANKS:
        figures[f"{bank}_off_ff"] = table[at, names.index(f"{bank}_fixed_b")] / omega * 1e15
        figures[f"{bank}_lsb_ff"] = table[at, names.index(f"{bank}_bit0_b")] / omega * 1e15
    return figures


def main_compare(reference, model_run):
    """The model against the transistors along the reference's trim table."""
    table = read_table(Path(reference) / "trim_table.hex")
    lags, losses = read_model_run(model_run)
    model_lag, model_loss = lags[table], losses[table]
    print(f"reading the transistor states in {reference}", file=sys.stderr)
    s21 = read_states(reference, TRIM_GRID_HZ)[table, 0, 1, 0]
    return agreement(model_lag, phase_lag_deg(s21[:, None])[:, 0], model_loss, loss_db(s21))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = "usage: python -m vernier_rf.model parameters BLOCKS OUTPUT | compare REFERENCE MODEL_SWEEP"
    if len(argv) != 3 or argv[0] not in ("parameters", "compare"):
        print(usage, file=sys.stderr)
        return 2
    try:
        if argv[0] == "parameters":
            figures = main_parameters(argv[1], argv[2])
        else:
            figures = main_compare(argv[1], argv[2])
        check_finite(figures)
    except (TouchstoneError, InputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
