# Whole-circuit function run

import os
import sys

import numpy as np

from .iip3 import tone_phasor
from .inputs import run_folder
from .trim import linear_map as reset_table
from .wrdata import read_wrdata

FREQUENCY = 2.1e9
DWELL = 120e-9
WINDOW = 30e-9
SEGMENTS = (0, 127, 0, 85, 63, 64)

# Line budget at the bank nodes, for the expected phase of the middle words
BIT_WEIGHTS = (1, 2, 4, 8, 16, 30.5, 61, 122)
COIL_HENRY = 3.0e-9
COIL_Q = 15.0
END_FARAD = (0.48e-12, 1.47e-12)
MID_FARAD = (0.95e-12, 2.93e-12)
Z0 = 50.0


# Least share of a settled window's power in the tone, and least amplitude during a transition
TONE_SHARE = 0.5
DROPOUT = 0.1
# A phase this far from its settled value counts as not settled
BAND_DEG = 1.0
# The map loads a new phase word on the rising clock edge 25 ns into its dwell
LOAD_EDGE = 25e-9


class FunctionError(ValueError):
    """The function run's record is missing, short or inconsistent."""


def linear_map(word):
    """Bank word of the reset table."""
    return reset_table()[word]


def bank_fraction(bank):
    """Share of the full capacitance swing that a bank word switches in."""
    weights = np.array(BIT_WEIGHTS)
    bits = np.array([(bank >> k) & 1 for k in range(8)])
    return float(np.dot(bits, weights) / weights.sum())


def line_lag_deg(fraction, frequency=FREQUENCY):
    """Phase lag of the budget line with every bank a given share of its swing."""
    omega = 2 * np.pi * frequency
    coil = complex(omega * COIL_HENRY / COIL_Q * (frequency / 2.1e9), omega * COIL_HENRY)
    end = END_FARAD[0] + fraction * (END_FARAD[1] - END_FARAD[0])
    mid = MID_FARAD[0] + fraction * (MID_FARAD[1] - MID_FARAD[0])

    def shunt(farad):
        return np.array([[1, 0], [1j * omega * farad, 1]])

    series = np.array([[1, coil], [0, 1]])
    abcd = shunt(end) @ series @ shunt(mid) @ series @ shunt(end)
    a, b, c, d = abcd.ravel()
    s21 = 2 / (a + b / Z0 + c * Z0 + d)
    return -np.degrees(np.angle(s21))


def expected_share(word):
    """Expected phase change from word 0, as a share of the change to word 127."""
    low = line_lag_deg(0.0)
    high = line_lag_deg(1.0)
    return (line_lag_deg(bank_fraction(linear_map(word))) - low) / (high - low)


def lock_in(time, signal, start, stop, frequency=FREQUENCY):
    """Complex amplitude of one tone over a window of whole cycles."""
    try:
        return tone_phasor(time, signal, frequency, (start, stop))
    except ValueError as error:
        raise FunctionError(str(error)) from None


def lag_between(reference, phasor):
    """Extra phase lag of phasor behind reference, in degrees."""
    return -np.degrees(np.angle(phasor * np.conj(reference)))


def mean_square(time, signal, start, stop):
    """Mean square of the straight-line joined samples over a window."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    h = np.diff(t)
    return float(np.sum(h * (v[:-1] ** 2 + v[:-1] * v[1:] + v[1:] ** 2) / 3) / (stop - start))


def segment_phasors(time, output):
    """Settled phasor of each segment, over the last WINDOW of its dwell."""
    phasors = []
    for index in range(len(SEGMENTS)):
        stop = (index + 1) * DWELL
        phasor = lock_in(time, output, stop - WINDOW, stop)

        # Refuse a window without the tone, whose phase would read as zero
        power = mean_square(time, output, stop - WINDOW, stop)
        if not power > 0 or abs(phasor) ** 2 / 2 < TONE_SHARE * power:
            raise FunctionError(
                f"no {FREQUENCY / 1e9:g} GHz tone in rf_out from {(stop - WINDOW) * 1e9:g} to {stop * 1e9:g} ns "
                f"(tone {abs(phasor):.3g} V peak, record {np.sqrt(power):.3g} V rms)"
            )
        phasors.append(phasor)
    return phasors


def bank_words(time, lines, threshold):
    """Bank word on the b0..b7 lines at the end of every segment."""
    words = []
    for index in range(len(SEGMENTS)):
        at = np.searchsorted(time, (index + 1) * DWELL - 1e-9)
        at = min(at, len(time) - 1)
        words.append(sum(int(lines[k][at] > threshold) << k for k in range(8)))
    return words


def cycle_lags(time, output, start, stop, reference, least):
    """Phase lag behind reference over two-cycle windows stepped by one cycle
    from start, the last ending by stop; a window whose tone falls below least fails."""
    cycle = 1 / FREQUENCY
    starts = np.arange(start, stop - cycle / 2, cycle)
    lags = []
    for window_start in starts:
        phasor = lock_in(time, output, window_start, window_start + 2 * cycle)
        if not abs(phasor) >= least:
            raise FunctionError(f"the tone drops to {abs(phasor):.3g} V peak at {window_start * 1e9:.2f} ns")
        lags.append(lag_between(reference, phasor))
    return starts, np.array(lags)


def transition(time, output, start, stop, before, after, edge=None, band_deg=BAND_DEG):
    """A word change's figures from the settled phasors on either side: the
    step between them, the largest swing of the cycle-by-cycle phase outside the two settled values
    from start to stop, and, from the edge that applies the new word (start
    unless given), the time the phase spends more than band_deg from the new
    value and the time to the end of the last window that is."""
    cycle = 1 / FREQUENCY
    edge = start if edge is None else edge
    least = DROPOUT * min(abs(before), abs(after))
    starts, lags = cycle_lags(time, output, start, stop, before, least)
    step = lag_between(before, after)
    low, high = min(0.0, step), max(0.0, step)
    excursion = float(max(0.0, np.max(lags - high), np.max(low - lags)))
    outside = (np.abs(lags - step) > band_deg) & (starts + 2 * cycle > edge)
    outside_ns = float(np.count_nonzero(outside) * cycle * 1e9)
    latency_ns = float((starts[outside][-1] + 2 * cycle - edge) * 1e9) if outside.any() else 0.0
    return step, excursion, outside_ns, latency_ns


def reduce(time, output, lines, vdd):
    """Every figure of the function run, as (name, value) pairs."""
    if time[-1] < len(SEGMENTS) * DWELL - 1e-12:
        raise FunctionError(f"the record ends at {time[-1]:g} s, before the last segment")
    phasors = segment_phasors(time, output)
    lags = [lag_between(phasors[0], phasor) for phasor in phasors]
    span = lags[1]
    figures = [("span_deg", span), ("return_deg", lags[2])]

    # Check the bank word that reached the shifters
    applied = bank_words(time, lines, vdd / 2)
    wrong = sum(int(word != linear_map(phase)) for word, phase in zip(applied, SEGMENTS))
    figures.append(("bank_word_errors", wrong))
    for phase, word in zip(SEGMENTS, applied):
        figures.append((f"bank_word_phase{phase}", word))

    # Compare the middle words with the line's expected shape
    errors = []
    for index, phase in enumerate(SEGMENTS):
        if phase in (0, 127):
            continue
        share = lags[index] / span if span != 0 else np.nan
        errors.append(100 * abs(share - expected_share(phase)))
        figures.append((f"share_phase{phase}_pct", 100 * share))
    figures.append(("word_err_pct", float(np.max(errors))))

    # Record the excursion of every transition, the time it spends more than
    # BAND_DEG from its settled value, and its latency from the clock edge
    # that loads the new word
    for index in range(1, len(SEGMENTS)):
        before = phasors[index - 1]
        after = phasors[index]
        name = f"{SEGMENTS[index - 1]}_to_{SEGMENTS[index]}"
        start = index * DWELL
        _, excursion, outside_ns, latency_ns = transition(
            time, output, start, start + DWELL - WINDOW, before, after, edge=start + LOAD_EDGE
        )
        figures.append((f"excursion_{name}_deg", excursion))
        figures.append((f"outside_{name}_ns", outside_ns))
        figures.append((f"latency_{name}_ns", latency_ns))

    return finite(figures)


def finite(figures):
    """The figures, refused if one is not a number, which max() and min() would drop."""
    bad = [name for name, value in figures if not np.isfinite(value)]
    if bad:
        raise FunctionError(f"{', '.join(bad)} not finite")
    return figures


def main(argv):
    folder = run_folder(argv[1:])
    record = read_wrdata(os.path.join(folder, "function.txt"))
    if len(record.values) != 9:
        raise FunctionError(f"function.txt holds {len(record.values)} vectors, expected rf_out and b0..b7")
    if "SIGNOFF_VDD" not in os.environ:
        raise FunctionError("SIGNOFF_VDD is not set, so the bank lines cannot be read")
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in reduce(record.scale, record.values[0], record.values[1:], vdd):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (FunctionError, ValueError, OSError) as error:
        print(f"function: {error}", file=sys.stderr)
        sys.exit(1)
