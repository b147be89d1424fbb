# Midscale step through the shifters: the line's phase, cycle by cycle

import os
import sys

from .function import FunctionError, finite, lock_in, transition
from .inputs import run_folder
from .wrdata import read_wrdata

# Word edges of benches/midscale.sp and the phase words on either side
EDGES = (20e-9, 170e-9, 320e-9)
WORDS = (85, 63, 64, 63)
STOP = 470e-9
# End of each segment after a word edge
ENDS = EDGES[1:] + (STOP,)
# Settled phasor: the last 30 ns before an edge (before the first edge, the
# 10 ns after the tone has filled the line)
WINDOW = 30e-9
FIRST_WINDOW = (10e-9, 20e-9)


def settled_windows():
    """Window of the settled phasor in each segment."""
    return [FIRST_WINDOW] + [(end - WINDOW, end) for end in ENDS]


def reduce(time, output):
    """Every figure of the midscale run, as (name, value) pairs."""
    if time[-1] < STOP - 1e-12:
        raise FunctionError(f"the record ends at {time[-1]:g} s, before {STOP:g} s")
    phasors = [lock_in(time, output, start, stop) for start, stop in settled_windows()]
    figures = []
    midscale = []
    for index, (edge, end) in enumerate(zip(EDGES, ENDS)):
        step, excursion, outside_ns, latency_ns = transition(
            time, output, edge, end - WINDOW, phasors[index], phasors[index + 1]
        )
        name = f"{WORDS[index]}_to_{WORDS[index + 1]}"
        figures += [
            (f"step_{name}_deg", step),
            (f"excursion_{name}_deg", excursion),
            (f"outside_{name}_ns", outside_ns),
            (f"latency_{name}_ns", latency_ns),
        ]
        if {WORDS[index], WORDS[index + 1]} == {63, 64}:
            midscale.append((excursion, outside_ns, latency_ns))
    figures.append(("excursion_deg", max(item[0] for item in midscale)))
    figures.append(("outside_ns", max(item[1] for item in midscale)))
    figures.append(("latency_ns", max(item[2] for item in midscale)))
    return finite(figures)


def main(argv):
    folder = run_folder(argv[1:])
    record = read_wrdata(os.path.join(folder, "midscale.txt"))
    if len(record.values) != 1:
        raise FunctionError(f"midscale.txt holds {len(record.values)} vectors, expected rf_out")
    for name, value in reduce(record.scale, record.values[0]):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (FunctionError, ValueError, OSError) as error:
        print(f"midscale: {error}", file=sys.stderr)
        sys.exit(1)
