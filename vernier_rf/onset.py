# Junction onset against drive level

import re
import sys
from pathlib import Path

from .iip3 import reduce_file
from .inputs import InputError

STATES = ("off", "on")

# A channel node is taken to conduct into the substrate once its junction is
# forward biased by this much
FORWARD_V = 0.3

FIGURE = re.compile(r"^min_channel_(off|on)_v\s*=\s*(\S+)\s*$")


def lowest_channel(log_path):
    """Lowest channel node voltage of each state, as the iip3 deck printed it."""
    found = {}
    text = Path(log_path).read_text().splitlines()
    for number, line in enumerate(text, 1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        state, value = match.groups()
        try:
            volts = float(value)
        except ValueError:
            raise InputError(log_path, f"min_channel_{state}_v is not a number: {value!r}", number) from None
        if state in found:
            raise InputError(log_path, f"min_channel_{state}_v is printed twice", number)
        if volts != volts or abs(volts) == float("inf"):
            raise InputError(log_path, f"min_channel_{state}_v is not finite", number)
        found[state] = volts
    missing = [state for state in STATES if state not in found]
    if missing:
        raise InputError(log_path, "no min_channel_" + "_v, min_channel_".join(missing) + "_v line")
    return found


def onset_dbm(points, forward_v=FORWARD_V):
    """Drive at which the lowest channel node first falls to -forward_v.

    points are (drive in dBm, lowest channel voltage), in any order. Returns
    the drive found by linear interpolation, or None when no point reaches the
    threshold. A run whose weakest drive is already past it has no onset in
    range, and is refused.
    """
    if len(points) < 2:
        raise ValueError("at least two drive levels are needed")
    ordered = sorted(points)
    drives = [drive for drive, _ in ordered]
    if len(set(drives)) != len(drives):
        raise ValueError("two runs have the same drive level")
    threshold = -forward_v
    if ordered[0][1] <= threshold:
        raise ValueError(f"the weakest drive, {ordered[0][0]:.2f} dBm, is already past the onset")
    for (low_drive, low_v), (high_drive, high_v) in zip(ordered, ordered[1:]):
        if high_v <= threshold:
            share = (low_v - threshold) / (low_v - high_v)
            return low_drive + share * (high_drive - low_drive)
    return None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m vernier_rf.onset RUN_DIR RUN_DIR [RUN_DIR ...]", file=sys.stderr)
        return 2
    points = {state: [] for state in STATES}
    try:
        for folder in argv:
            lowest = lowest_channel(Path(folder) / "run.log")
            for state in STATES:
                drive = reduce_file(Path(folder) / f"iip3_{state}.txt")[0]["in_f1"]
                print(f"{folder}: {state} at {drive:.2f} dBm per tone, lowest channel {lowest[state]:.3f} V",
                      file=sys.stderr)
                points[state].append((drive, lowest[state]))
        for state in STATES:
            onset = onset_dbm(points[state])
            highest = max(drive for drive, _ in points[state])
            if onset is None:
                print(f"onset_{state}_above_dbm = {highest:.2f}")
            else:
                print(f"onset_{state}_dbm = {onset:.2f}")
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
