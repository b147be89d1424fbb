# Two-port Touchstone reader

import warnings
from pathlib import Path

import numpy as np
import skrf

from .inputs import InputError


class TouchstoneError(InputError):
    """A Touchstone file that is missing, cut short, garbled or off its grid."""


UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
COLUMNS = 9


def _scan(path, text):
    """Check the option line and every data row, and return the frequencies in Hz."""
    option = None
    frequencies = []
    rows = [(number, line.split("!", 1)[0].split()) for number, line in enumerate(text.splitlines(), 1)]
    rows = [(number, tokens) for number, tokens in rows if tokens]

    for index, (number, tokens) in enumerate(rows):
        # Read the option line
        if tokens[0].startswith("#"):
            if option is not None:
                raise TouchstoneError(path, "second option line", number)
            words = [word.lower() for word in " ".join(tokens)[1:].split()]
            option = words
            unit = next((word for word in words if word in UNITS), "ghz")
            kind = next((word for word in words if word in ("s", "y", "z", "h", "g")), "s")
            form = next((word for word in words if word in FORMATS), "ma")
            if kind != "s":
                raise TouchstoneError(path, f"parameter type {kind.upper()}, expected S", number)
            if "r" in words:
                position = words.index("r")
                if position + 1 >= len(words) or not _is_number(words[position + 1]):
                    raise TouchstoneError(path, "reference impedance missing", number)
            continue
        if tokens[0].startswith("["):
            raise TouchstoneError(path, "Touchstone 2 keywords are not supported", number)
        if option is None:
            raise TouchstoneError(path, "data before the option line", number)

        # Check the row
        if len(tokens) != COLUMNS:
            last = index == len(rows) - 1
            reason = "truncated row" if last and len(tokens) < COLUMNS else "wrong column count"
            raise TouchstoneError(path, f"{reason}: {len(tokens)} fields, expected {COLUMNS}", number)
        for token in tokens:
            if not _is_number(token):
                raise TouchstoneError(path, f"non-numeric field '{token}'", number)
        frequency = float(tokens[0]) * UNITS[unit]
        if frequencies and frequency <= frequencies[-1]:
            raise TouchstoneError(path, "frequencies do not rise", number)
        frequencies.append(frequency)

    if option is None:
        raise TouchstoneError(path, "no option line (# Hz S RI R 50)")
    if not frequencies:
        raise TouchstoneError(path, "no data rows")
    return np.array(frequencies), form


def _is_number(token):
    try:
        value = float(token)
    except ValueError:
        return False
    return np.isfinite(value)


def read_s2p(path, frequencies=None, rtol=1e-6):
    """Read a two-port Touchstone file into a skrf Network.

    When frequencies (Hz) is given, the file must hold exactly that grid.
    """
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(path, "a two-port file must end in .s2p")
    try:
        text = path.read_text()
    except OSError as error:
        raise TouchstoneError(path, f"cannot read ({error.strerror})") from None
    if not text.strip():
        raise TouchstoneError(path, "empty file")

    # Reject a last row cut before its line end
    # A number cut short can still parse (1.5e-01 cut to 1.5e-0), so the missing line end is the only sign.
    if not text.endswith("\n"):
        last = len(text.splitlines())
        raise TouchstoneError(path, "truncated: the last row has no line end", last)
    found, _ = _scan(path, text)

    # Compare with the expected grid
    if frequencies is not None:
        expected = np.asarray(frequencies, dtype=float)
        if len(found) < len(expected):
            raise TouchstoneError(path, f"truncated: {len(found)} frequencies, expected {len(expected)}")
        if len(found) != len(expected):
            raise TouchstoneError(path, f"{len(found)} frequencies, expected {len(expected)}")
        if not np.allclose(found, expected, rtol=rtol, atol=0):
            worst = int(np.argmax(np.abs(found - expected)))
            raise TouchstoneError(
                path, f"frequency {found[worst]:.6g} Hz where the grid has {expected[worst]:.6g} Hz"
            )

    # Parse with skrf and cross-check
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            network = skrf.Network(str(path))
        except Exception as error:
            raise TouchstoneError(path, f"skrf cannot read it ({error})") from None
    if network.nports != 2:
        raise TouchstoneError(path, f"{network.nports} ports, expected 2")
    if len(network.f) != len(found) or not np.allclose(network.f, found, rtol=1e-9):
        raise TouchstoneError(path, "skrf read a different frequency grid")
    if not np.all(np.isfinite(network.s)):
        raise TouchstoneError(path, "non-finite S-parameter")
    return network
