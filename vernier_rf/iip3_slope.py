# Third-order slope between two drive levels

import sys
from pathlib import Path

from .iip3 import reduce_file

STATES = ("on", "off")
PRODUCTS = ("im3_low", "im3_high")
TONES = ("f1", "f2")

# Accepted slopes, in dB of output per dB of input
# A product must grow as a cube, well clear of a floor (0), a leak of the tones (1) and a fifth order (5).
IM3_SLOPE = (2.5, 3.5)
TONE_SLOPE = (0.95, 1.05)

# Least drive step that reads a slope to a tenth
LEAST_STEP_DB = 5.0


def slopes(low, high):
    """Output slopes of the tones and products between two reductions of one state."""
    low_power, _ = low
    high_power, _ = high
    figures = {}
    for tone in TONES:
        step = high_power[f"in_{tone}"] - low_power[f"in_{tone}"]
        if step < LEAST_STEP_DB:
            raise ValueError(f"the drive of {tone} rises by {step:.2f} dB, less than {LEAST_STEP_DB:g} dB")
        figures[f"slope_{tone}"] = (high_power[tone] - low_power[tone]) / step

    # Each product grows with twice one tone and once the other
    step = sum(high_power[f"in_{tone}"] - low_power[f"in_{tone}"] for tone in TONES) / len(TONES)
    for product in PRODUCTS:
        figures[f"slope_{product}"] = (high_power[product] - low_power[product]) / step
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m vernier_rf.iip3_slope LOW_RUN_DIR HIGH_RUN_DIR", file=sys.stderr)
        return 2
    failures = []
    try:
        for state in STATES:
            low, high = (reduce_file(Path(folder) / f"iip3_{state}.txt") for folder in argv)
            print(f"{state}: drive {low[0]['in_f1']:.2f} and {high[0]['in_f1']:.2f} dBm per tone", file=sys.stderr)
            for level, (power, iip3) in zip(("low", "high"), (low, high)):
                print(f"p_in_{level}_{state}_dbm = {power['in_f1']:.3f}")
                print(f"iip3_{level}_{state}_dbm = {iip3:.3f}")
                print(f"p_floor_{level}_{state}_dbm = {power['floor']:.3f}")
            for name, value in slopes(low, high).items():
                print(f"{name}_{state} = {value:.3f}")
                bounds = IM3_SLOPE if name.startswith("slope_im3") else TONE_SLOPE
                if not bounds[0] <= value <= bounds[1]:
                    failures.append(f"{name}_{state} = {value:.3f} outside {bounds[0]:g} to {bounds[1]:g}")
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1
    print("third-order slope confirmed in both states", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
