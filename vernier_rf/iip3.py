# Two-tone IIP3 reduction

import sys
from pathlib import Path

import numpy as np

from .inputs import run_folder
from .wrdata import WrdataError, read_wrdata

F1_HZ = 2.09e9
F2_HZ = 2.11e9
WINDOW_S = (20e-9, 120e-9)
SOURCE_OHM = 50.0
LOAD_OHM = 50.0

# Bins on the 10 MHz grid of the window that no odd-order product of the two tones reaches
EMPTY_HZ = (2.04e9, 2.06e9, 2.08e9, 2.10e9, 2.12e9, 2.14e9, 2.16e9)

# Least height of a tone and of a product above the largest empty bin
TONE_MARGIN_DB = 40.0
PRODUCT_MARGIN_DB = 10.0

# Printed times carry eleven digits, so equal steps read equal to about 1e-6
STEP_RTOL = 1e-4


class ToneError(ValueError):
    """A record that holds no usable tone or is not uniformly sampled."""


def tone_phasor(time, value, frequency, window=WINDOW_S):
    """Complex peak amplitude of one tone over the window, from unevenly spaced samples.

    The samples are joined by straight lines and each segment's product with
    the complex exponential is integrated exactly, so uneven steps leak nothing
    between coherent bins beyond the interpolation error.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start, stop = window
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"samples span {time[0]:.4g} to {time[-1]:.4g} s, the window needs {start:.4g} to {stop:.4g} s")

    # Clip to the window, with interpolated end points
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))

    # Integrate v(t) exp(-j w t) segment by segment
    omega = 2.0 * np.pi * frequency
    h = np.diff(t)
    keep = h > 0
    t0, h = t[:-1][keep], h[keep]
    v0, v1 = v[:-1][keep], v[1:][keep]
    x = omega * h
    phase = np.exp(-1j * omega * t0)
    small = x < 1e-4
    xs = np.where(small, 1.0, x)
    e = np.exp(-1j * xs)
    # Weights of the two end values: integral over [0, 1] of (1 - u) and u times exp(-j x u)
    w0 = np.where(small, 0.5 - 1j * x / 6.0, -(1j / xs) - (e - 1.0) / xs**2)
    w1 = np.where(small, 0.5 - 1j * x / 3.0, (1j * e / xs) + (e - 1.0) / xs**2)
    integral = np.sum(h * phase * (v0 * w0 + v1 * w1))
    return 2.0 * integral / (stop - start)


def uniform_window(time, window=WINDOW_S, rtol=STEP_RTOL):
    """Indices of the samples that fill the window at one fixed step.

    A record whose steps vary inside the window is refused: uneven sampling
    lays a comb of spurious lines on the product bins.
    """
    time = np.asarray(time, dtype=float)
    start, stop = window
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise ToneError("time does not rise from sample to sample")
    if time[0] > start or time[-1] < stop:
        raise ToneError(f"samples span {time[0]:.4g} to {time[-1]:.4g} s, the window needs {start:.4g} to {stop:.4g} s")

    # Check every step in the window against the first
    # The simulator clips its last step to the stop time, so the steps are taken up to the last sample that a whole window needs.
    first = int(np.searchsorted(time, start))
    step = time[first + 1] - time[first]
    count = (stop - start) / step
    needed = min(first + int(np.floor(count + 1e-3)), len(time))
    steps = np.diff(time[first:needed])
    differ = np.abs(steps - step) > rtol * step
    if np.any(differ):
        worst = int(np.argmax(np.abs(steps - step)))
        raise ToneError(
            f"steps are not uniform: {steps[worst]:.6g} s at {time[first + worst]:.6g} s against {step:.6g} s "
            f"({np.count_nonzero(differ)} of {len(steps)} steps differ)"
        )

    # Fill the window with whole steps
    if abs(count - round(count)) > 1e-3:
        raise ToneError(f"the window of {stop - start:.4g} s is {count:.4f} steps of {step:.4g} s, not a whole number")
    count = int(round(count))
    if first + count > len(time):
        raise ToneError(f"the window holds {len(time) - first} samples, expected {count}")
    return np.arange(first, first + count)


def spectrum(time, value, frequencies, window=WINDOW_S):
    """Complex peak amplitude at each frequency, by a rectangular DFT of a uniform record."""
    duration = window[1] - window[0]
    for frequency in frequencies:
        cycles = frequency * duration
        if abs(cycles - round(cycles)) > 1e-6:
            raise ToneError(f"{frequency:.6g} Hz makes {cycles:.4f} cycles in the window, not a whole number")
    index = uniform_window(time, window)
    t = np.asarray(time, dtype=float)[index]
    v = np.asarray(value, dtype=float)[index]
    kernel = np.exp(-2j * np.pi * np.outer(frequencies, t))
    return 2.0 * (kernel @ v) / len(t)


def dbm(amplitude, load=LOAD_OHM):
    """Power in dBm of a peak amplitude across a load."""
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(np.abs(amplitude) ** 2 / (2.0 * load) / 1e-3)


def available_dbm(amplitude, source=SOURCE_OHM):
    """Available power in dBm of an open-circuit peak amplitude behind a source resistance."""
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(np.abs(amplitude) ** 2 / (8.0 * source) / 1e-3)


def two_tone(time, output, source, f1=F1_HZ, f2=F2_HZ, window=WINDOW_S):
    """Input and output powers, empty-bin floor and worst IIP3 of one uniform record.

    The input level of each tone is the power available from the open-circuit
    source node behind its 50 ohm, read from the record, so a port mismatch
    counts against the vernier as it does on a bench.
    """
    products = {"im3_low": 2 * f1 - f2, "im3_high": 2 * f2 - f1}
    tones = {"f1": f1, "f2": f2}
    names = list(tones) + list(products)
    lines = spectrum(time, output, [*tones.values(), *products.values(), *EMPTY_HZ], window)
    drive = spectrum(time, source, list(tones.values()), window)

    # Check that the source carries both tones
    index = uniform_window(time, window)
    source_power = np.mean(np.asarray(source, dtype=float)[index] ** 2)
    tone_power = np.sum(np.abs(drive) ** 2) / 2
    if not source_power > 0 or tone_power < 0.99 * source_power:
        raise ToneError("the source node does not carry the two tones")

    power = dict(zip(names, dbm(lines[: len(names)])))
    power.update({f"in_{name}": value for name, value in zip(tones, available_dbm(drive))})
    floor = float(np.max(dbm(lines[len(names) :])))
    power["floor"] = floor

    # Check that each line stands clear of the empty bins
    for name in names:
        margin = TONE_MARGIN_DB if name in tones else PRODUCT_MARGIN_DB
        if not np.isfinite(power[name]) or power[name] < floor + margin:
            raise ToneError(
                f"{name} at {power[name]:.1f} dBm is not {margin:g} dB above the largest empty bin ({floor:.1f} dBm)"
            )

    iip3 = min(
        power[f"in_{tone}"] + (power[tone] - power[product]) / 2.0 for tone in tones for product in products
    )
    if not np.isfinite(iip3):
        raise ToneError(f"IIP3 is not finite ({iip3})")
    return power, iip3


def reduce_file(path):
    """Powers and IIP3 of one wrdata file holding v(rf_out) and v(src)."""
    data = read_wrdata(path)
    try:
        output = data.vector("v(rf_out)")
        source = data.vector("v(src)")
    except KeyError as error:
        raise WrdataError(path, str(error.args[0])) from None
    try:
        return two_tone(data.scale, output, source)
    except ValueError as error:
        raise WrdataError(path, str(error)) from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    results = {}
    try:
        directory = run_folder(argv)
        for state in ("on", "off"):
            path = Path(directory) / f"iip3_{state}.txt"
            print(f"reading {path}", file=sys.stderr)
            results[state] = reduce_file(path)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for state, (power, iip3) in results.items():
        print(f"iip3_{state}_dbm = {iip3:.3f}")
        print(f"p_floor_{state}_dbm = {power['floor']:.3f}")
        for name, value in power.items():
            if name != "floor":
                print(f"p_{name}_{state}_dbm = {value + 0.0:.3f}".replace("= -0.000", "= 0.000"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
