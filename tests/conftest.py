# Shared test circuits

from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
GRID_HZ = np.linspace(1.8e9, 2.4e9, 13)


def abcd_to_s(abcd, z0=50.0):
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a + b / z0 + c * z0 + d
    s = np.empty(abcd.shape, dtype=complex)
    s[..., 0, 0] = (a + b / z0 - c * z0 - d) / denominator
    s[..., 0, 1] = 2 * (a * d - b * c) / denominator
    s[..., 1, 0] = 2 / denominator
    s[..., 1, 1] = (-a + b / z0 - c * z0 + d) / denominator
    return s


def series(z):
    m = np.zeros(np.shape(z) + (2, 2), dtype=complex)
    m[..., 0, 0] = m[..., 1, 1] = 1
    m[..., 0, 1] = z
    return m


def shunt(y):
    m = np.zeros(np.shape(y) + (2, 2), dtype=complex)
    m[..., 0, 0] = m[..., 1, 1] = 1
    m[..., 1, 0] = y
    return m


def line_states(frequencies=GRID_HZ, states=256):
    """S of a two-section lumped line whose banks step linearly with the bank word."""
    omega = 2 * np.pi * frequencies[None, :]
    word = np.arange(states)[:, None]
    c_end = 0.48e-12 + word * 3.9e-15
    coil = series(2.64 + 1j * omega * 3.0e-9 + 0 * word)
    bank_loss = 0.002 * (1 + word / 64)
    end = shunt(1j * omega * c_end + bank_loss)
    middle = shunt(2j * omega * c_end + 2 * bank_loss)
    return abcd_to_s(end @ coil @ middle @ coil @ end)


TRIM_GRID_HZ = np.array([2.1e9])
UNITS = {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9}


def write_s2p(path, frequencies, s, title="test network", unit="Hz"):
    rows = [
        "!2-port S-parameter file",
        f"!Title: {title}",
        f"# {unit} S RI R 50",
        "!freq           ReS11          ImS11          ReS21          ImS21          ReS12          ImS12          ReS22          ImS22",
    ]
    for frequency, matrix in zip(frequencies, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        fields = [f"{frequency / UNITS[unit]:.9e}"] + [f"{part:.9e}" for value in values for part in (value.real, value.imag)]
        rows.append(" " + "  ".join(fields) + "  ")
    Path(path).write_text("\n".join(rows) + "\n")


def write_states(folder, frequencies, s, unit="Hz"):
    """State files state_000.s2p up, with the files that a run folder holds beside them."""
    for state in range(len(s)):
        write_s2p(folder / f"state_{state:03d}.s2p", frequencies, s[state], unit=unit)
    for name in ("run.sp", "run.log", "cells.spice"):
        (folder / name).write_text("* not a state file\n")
    return folder


def lag_states(lags_deg, frequencies, loss_db=1.0):
    """S of states whose transmission lags by lags_deg (state, frequency) with a given loss."""
    lags = np.radians(np.asarray(lags_deg, dtype=float))
    s = np.zeros(lags.shape + (2, 2), dtype=complex)
    s[..., 1, 0] = s[..., 0, 1] = 10 ** (-np.asarray(loss_db) / 20) * np.exp(-1j * lags)
    s[..., 0, 0] = s[..., 1, 1] = 0.1
    return s


@pytest.fixture
def state_dir(tmp_path):
    """A folder of 256 state files from the lumped line."""
    folder = tmp_path / "sweep"
    folder.mkdir()
    return write_states(folder, GRID_HZ, line_states())


@pytest.fixture
def trim_dir(tmp_path):
    """A folder of 256 state files from the lumped line, on the trim run's one point at 2.1 GHz."""
    folder = tmp_path / "trim"
    folder.mkdir()
    return write_states(folder, TRIM_GRID_HZ, line_states(TRIM_GRID_HZ))
