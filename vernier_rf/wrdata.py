# ngspice wrdata reader

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .inputs import InputError


class WrdataError(InputError):
    """A wrdata file that is missing, empty, cut short or garbled."""


@dataclass
class Wrdata:
    scale: np.ndarray
    values: np.ndarray
    names: list

    def vector(self, name):
        if name not in self.names:
            raise KeyError(f"no vector {name} among {', '.join(self.names)}")
        return self.values[self.names.index(name)]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read a wrdata file written with one scale column before each vector.

    A header line of vector names (set wr_vecnames) is taken when present,
    and a single scale column (set wr_singlescale) only together with it.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WrdataError(path, f"cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise WrdataError(path, "empty file")

    # Reject a last row cut before its line end
    if not text.endswith("\n"):
        raise WrdataError(path, "truncated: the last row has no line end", lines[-1][0])

    # Take the header of vector names
    names = None
    number, tokens = lines[0]
    if not any(_is_number(token) for token in tokens):
        names = tokens
        lines = lines[1:]
        if not lines:
            raise WrdataError(path, "header but no data", number)
    elif not all(_is_number(token) for token in tokens):
        raise WrdataError(path, "mixed names and numbers in the first line", number)

    # Check every row and convert it
    width = len(names) if names else len(lines[0][1])
    rows = []
    for index, (number, tokens) in enumerate(lines):
        if len(tokens) != width:
            last = index == len(lines) - 1
            reason = "truncated row" if last and len(tokens) < width else "wrong column count"
            raise WrdataError(path, f"{reason}: {len(tokens)} columns, expected {width}", number)
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            bad = next(token for token in tokens if not _is_number(token))
            raise WrdataError(path, f"non-numeric field '{bad}'", number) from None
        rows.append(row)
    data = np.array(rows)

    # Split into scale and vectors
    single_scale = names is not None and width > 2 and names.count(names[0]) == 1
    if single_scale:
        scale = data[:, 0]
        values = data[:, 1:].T
        vector_names = names[1:]
    else:
        if width % 2:
            raise WrdataError(path, f"{width} columns, expected scale and value pairs", lines[0][0])
        scale = data[:, 0]
        for column in range(2, width, 2):
            if not np.array_equal(data[:, column], scale):
                raise WrdataError(path, f"scale column {column + 1} differs from the first")
        values = data[:, 1::2].T
        vector_names = names[1::2] if names else [f"v{index}" for index in range(width // 2)]

    if not np.all(np.isfinite(data)):
        raise WrdataError(path, "non-finite value")
    return Wrdata(scale=scale, values=values, names=vector_names)
