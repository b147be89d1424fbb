# Largest ground inductance in the package

import math
import re
import sys
from pathlib import Path

from .inputs import InputError

# Limits of the rl and range_1g8 rows of the specification
LIMITS = {"rl_min_db": 10.0, "range_1g8_deg": 45.0}

PARAMETER = "lgnd"
FIGURE_LINE = re.compile(r"^(\S+) (\S+) (\w+)=(\S+): (.+)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
TRAILER = re.compile(r"^Not a sign-off\.")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def spice_value(text):
    """Value of a SPICE number such as 0.5n or 1.2e-9."""
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def read_record(path):
    """Swept points of a sparams_package record as {corner: {henries: figures}}."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, "no such file")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or TRAILER.match(line):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise InputError(path, f"not a figure line: {line!r}", number)
        _, corner, parameter, setting, rest = match.groups()
        if parameter != PARAMETER:
            raise InputError(path, f"swept {parameter}, not {PARAMETER}", number)
        try:
            henries = spice_value(setting)
        except ValueError as error:
            raise InputError(path, str(error), number) from None
        if henries < 0:
            raise InputError(path, f"negative ground inductance {setting}", number)

        # Read the figures
        figures = {}
        for item in rest.split(","):
            figure = FIGURE.match(item.strip())
            if not figure:
                raise InputError(path, f"not a figure: {item.strip()!r}", number)
            name, value = figure.groups()
            try:
                figures[name] = float(value)
            except ValueError:
                raise InputError(path, f"{name} is not a number: {value!r}", number) from None
        for name in LIMITS:
            if name not in figures:
                raise InputError(path, f"no {name} at {corner} {PARAMETER}={setting}", number)
            if not math.isfinite(figures[name]):
                raise InputError(path, f"{name} is not finite at {corner} {PARAMETER}={setting}", number)

        corner_points = points.setdefault(corner, {})
        if henries in corner_points:
            raise InputError(path, f"{corner} {PARAMETER}={setting} is printed twice", number)
        corner_points[henries] = figures
    if not points:
        raise InputError(path, "no swept point")
    return points


def merge(records):
    """Join the points of several records, refusing a point given twice."""
    merged = {}
    for path, points in records:
        for corner, swept in points.items():
            corner_points = merged.setdefault(corner, {})
            for henries, figures in swept.items():
                if henries in corner_points:
                    raise InputError(path, f"{corner} at {henries * 1e9:g} nH is also in another record")
                corner_points[henries] = figures
    return merged


def failing(figures, limits=LIMITS):
    return [name for name, least in limits.items() if figures[name] < least]


def largest_inductance(swept, limits=LIMITS):
    """Largest ground inductance up to which every figure meets its limit.

    swept maps inductance to figures, in any order. Between the last point
    that passes and the first that fails, each failing figure is interpolated
    linearly and the lowest crossing is kept. Returns (henries, how, figure),
    where how is "interpolated", "above" (every point passes, henries is the
    largest swept) or "below" (the smallest swept point fails already).
    """
    if len(swept) < 2:
        raise ValueError("at least two inductances are needed")
    ordered = sorted(swept.items())
    first_henries, first_figures = ordered[0]
    first_fails = failing(first_figures, limits)
    if first_fails:
        return first_henries, "below", first_fails[0]
    for (low, low_figures), (high, high_figures) in zip(ordered, ordered[1:]):
        fails = failing(high_figures, limits)
        if not fails:
            continue
        crossings = []
        for name in fails:
            share = (low_figures[name] - limits[name]) / (low_figures[name] - high_figures[name])
            crossings.append((low + share * (high - low), name))
        henries, name = min(crossings)
        return henries, "interpolated", name
    return ordered[-1][0], "above", None


def overall(results):
    """Least of the corners' results; a bound stays a bound."""
    below = [(henries, corner) for corner, (henries, how, _) in results.items() if how == "below"]
    if below:
        henries, corner = min(below)
        return henries, "below", corner
    henries, corner = min((henries, corner) for corner, (henries, _, _) in results.items())
    return henries, results[corner][1], corner


def describe(henries, how, figure):
    nh = henries * 1e9
    if how == "interpolated":
        return f"{nh:.3f} nH, interpolated linearly between swept points, limited by {figure}"
    if how == "above":
        return f"above {nh:.3f} nH, every swept point passes"
    return f"below {nh:.3f} nH, the smallest swept point fails {figure}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m vernier_rf.ground_lead RECORD [RECORD ...]", file=sys.stderr)
        return 2
    try:
        records = []
        for path in argv:
            print(f"reading {path}", file=sys.stderr)
            records.append((path, read_record(path)))
        points = merge(records)
        results = {corner: largest_inductance(swept) for corner, swept in points.items()}
    except (InputError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print the swept figures
    limits = ", ".join(f"{name} at least {least:g}" for name, least in LIMITS.items())
    print(f"Ground lead sweep, sparams_package ({limits})")
    print(f"{'corner':<10} {'lgnd_nh':>8} {'rl_min_db':>10} {'range_1g8_deg':>14}  verdict")
    for corner, swept in points.items():
        for henries, figures in sorted(swept.items()):
            verdict = "fails " + ", ".join(failing(figures)) if failing(figures) else "passes"
            print(f"{corner:<10} {henries * 1e9:>8.3f} {figures['rl_min_db']:>10.3f} "
                  f"{figures['range_1g8_deg']:>14.3f}  {verdict}")

    # Print the largest inductance
    print()
    for corner, (henries, how, figure) in results.items():
        print(f"{corner}: largest ground inductance {describe(henries, how, figure)}")
    henries, how, corner = overall(results)
    figure = results[corner][2]
    print(f"overall: largest ground inductance {describe(henries, how, figure)}, set by {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
