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


def write_s2p(path, frequencies, s, title="test network"):
    rows = [
        "!2-port S-parameter file",
        f"!Title: {title}",
        "# Hz S RI R 50",
        "!freq           ReS11          ImS11          ReS21          ImS21          ReS12          ImS12          ReS22          ImS22",
    ]
    for frequency, matrix in zip(frequencies, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        fields = [f"{frequency:.6e}"] + [f"{part:.9e}" for value in values for part in (value.real, value.imag)]
        rows.append(" " + "  ".join(fields) + "  ")
    Path(path).write_text("\n".join(rows) + "\n")


@pytest.fixture
def state_dir(tmp_path):
    """A folder of 256 state files from the lumped line."""
    s = line_states()
    for state in range(256):
        write_s2p(tmp_path / f"state_{state:03d}.s2p", GRID_HZ, s[state])
    return tmp_path
