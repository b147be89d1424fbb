# Two-tone IIP3 reduction

import sys
from pathlib import Path

import numpy as np

from .inputs import run_folder
from .wrdata import WrdataError, read_wrdata

F1_HZ = 2.09e9
F2_HZ = 2.11e9
WINDOW_S = (20e-9, 120e-9)
LOAD_OHM = 50.0
PIN_DBM = 0.0


def tone_amplitude(time, value, frequency, window=WINDOW_S):
    """Peak amplitude of one tone over the window."""
    return abs(tone_phasor(time, value, frequency, window))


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


def dbm(amplitude, load=LOAD_OHM):
    return 10.0 * np.log10(amplitude**2 / (2.0 * load) / 1e-3)


def two_tone(time, value, f1=F1_HZ, f2=F2_HZ, pin_dbm=PIN_DBM, window=WINDOW_S):
    """Output powers of both tones and both IM3 products, and the worst IIP3."""
    duration = window[1] - window[0]
    frequencies = {"f1": f1, "f2": f2, "im3_low": 2 * f1 - f2, "im3_high": 2 * f2 - f1}
    for name, frequency in frequencies.items():
        cycles = frequency * duration
        if abs(cycles - round(cycles)) > 1e-6:
            raise ValueError(f"{name} makes {cycles:.4f} cycles in the window, not a whole number")

    power = {name: dbm(tone_amplitude(time, value, frequency, window)) for name, frequency in frequencies.items()}
    iip3 = min(
        pin_dbm + (power[tone] - power[product]) / 2.0
        for tone in ("f1", "f2")
        for product in ("im3_low", "im3_high")
    )
    return power, iip3


def reduce_file(path):
    data = read_wrdata(path)
    if "v(rf_out)" in data.names:
        values = data.vector("v(rf_out)")
    elif len(data.names) == 1:
        values = data.values[0]
    else:
        raise WrdataError(path, f"{len(data.names)} vectors and none is v(rf_out)")
    try:
        return two_tone(data.scale, values)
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
    except (WrdataError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for state, (power, iip3) in results.items():
        print(f"iip3_{state}_dbm = {iip3:.3f}")
        for name, value in power.items():
            print(f"p_{name}_{state}_dbm = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
