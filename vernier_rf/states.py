# Folder of bank-state Touchstone files

import re
from pathlib import Path

import numpy as np

from .touchstone import TouchstoneError, read_s2p

STATES = 256
NAME = re.compile(r"state_(\d{3})\.s2p")

# Weakest transmission whose phase is still read, -120 dB
LEAST_S21 = 1e-6


def state_path(directory, state):
    return Path(directory) / f"state_{state:03d}.s2p"


def check_names(directory, states=STATES):
    """Refuse a folder that lacks a state file or holds one that the sweep did not write."""
    directory = Path(directory)
    if not directory.is_dir():
        raise TouchstoneError(directory, "no such folder")

    # Find stray names
    stray = []
    for path in sorted(directory.iterdir()):
        name = path.name.lower()
        if not (name.startswith("state") or name.endswith(".s2p")):
            continue
        match = NAME.fullmatch(path.name)
        if not match or int(match.group(1)) >= states or not path.is_file():
            stray.append(path.name)
    if stray:
        shown = ", ".join(stray[:4])
        more = f" and {len(stray) - 4} more" if len(stray) > 4 else ""
        raise TouchstoneError(directory, f"stray state file {shown}{more}; only state_000.s2p to state_{states - 1:03d}.s2p belong here")

    # Find missing states
    missing = [state for state in range(states) if not state_path(directory, state).is_file()]
    if missing:
        shown = ", ".join(state_path(directory, state).name for state in missing[:4])
        more = f" and {len(missing) - 4} more" if len(missing) > 4 else ""
        raise TouchstoneError(directory, f"missing {shown}{more}")


def read_states(directory, frequencies, states=STATES):
    """S of every bank state as an array (state, frequency, 2, 2), each file on exactly the given grid."""
    check_names(directory, states)
    s = np.stack([read_s2p(state_path(directory, state), frequencies).s for state in range(states)])

    # Refuse a state written twice
    # Neighbouring states differ by at least half an LSB, far above the file's six decimals.
    seen = {}
    for state in range(states):
        key = s[state].tobytes()
        if key in seen:
            raise TouchstoneError(
                state_path(directory, state),
                f"same S-parameters as {state_path(directory, seen[key]).name}, so one state was copied over another",
            )
        seen[key] = state

    # Refuse a state with no transmission to take a phase from
    weakest = np.unravel_index(np.argmin(np.abs(s[:, :, 1, 0])), s.shape[:2])
    if abs(s[weakest][1, 0]) < LEAST_S21:
        state, point = weakest
        raise TouchstoneError(
            state_path(directory, state), f"|S21| = {abs(s[weakest][1, 0]):.3g} at {frequencies[point] / 1e9:g} GHz, no transmission"
        )
    return s
