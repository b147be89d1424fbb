# IIP3 reduction tests

import subprocess
import sys

import numpy as np
import pytest

from vernier_rf.iip3 import F1_HZ, F2_HZ, dbm, two_tone


def uneven_time(seed=11, stop=125e-9):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 4e-12, int(stop / 2.5e-12) + 2000))))
    return time[time <= stop]


def tones(time, fundamental, low, high):
    phase = np.random.default_rng(5).uniform(0, 2 * np.pi, 4)
    return (
        fundamental * np.cos(2 * np.pi * F1_HZ * time + phase[0])
        + fundamental * np.cos(2 * np.pi * F2_HZ * time + phase[1])
        + low * np.cos(2 * np.pi * (2 * F1_HZ - F2_HZ) * time + phase[2])
        + high * np.cos(2 * np.pi * (2 * F2_HZ - F1_HZ) * time + phase[3])
    )


def test_recovers_cubic_intercept():
    # y = x - k x^3 has its input intercept where A^2 = 4 / (3 k)
    time = uneven_time()
    amplitude = np.sqrt(2 * 50 * 1e-3)
    intercept = np.sqrt(2 * 50 * 10 ** (25 / 10) * 1e-3)
    k = 4 / (3 * intercept**2)
    x = amplitude * (np.cos(2 * np.pi * F1_HZ * time) + np.cos(2 * np.pi * F2_HZ * time + 0.4))
    power, iip3 = two_tone(time, x - k * x**3)
    assert iip3 == pytest.approx(25.0, abs=0.1)
    assert power["f1"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("low, high", [(0.002, 0.001), (0.001, 0.002)])
def test_takes_worst_product(low, high):
    time = uneven_time()
    power, iip3 = two_tone(time, tones(time, 0.2, low, high))
    assert iip3 == pytest.approx((dbm(0.2) - dbm(0.002)) / 2, abs=0.05)
    assert max(power["im3_low"], power["im3_high"]) == pytest.approx(dbm(0.002), abs=0.05)


def test_fails_when_window_not_covered():
    time = uneven_time(stop=110e-9)
    with pytest.raises(ValueError, match="window needs"):
        two_tone(time, tones(time, 0.2, 0.002, 0.002))


def test_fails_on_incoherent_tone():
    time = uneven_time()
    with pytest.raises(ValueError, match="not a whole number"):
        two_tone(time, tones(time, 0.2, 0.002, 0.002), f1=2.095e9)


def write_wrdata(path, time, value):
    np.savetxt(path, np.column_stack((time, value)), fmt=" %.8e")


def test_command_prints_both_states(tmp_path):
    time = uneven_time()
    write_wrdata(tmp_path / "iip3_on.txt", time, tones(time, 0.2, 0.0002, 0.0001))
    write_wrdata(tmp_path / "iip3_off.txt", time, tones(time, 0.25, 0.001, 0.002))
    run = subprocess.run([sys.executable, "-m", "vernier_rf.iip3", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}
    assert printed["iip3_on_dbm"] == pytest.approx((dbm(0.2) - dbm(0.0002)) / 2, abs=0.05)
    assert printed["iip3_off_dbm"] == pytest.approx((dbm(0.25) - dbm(0.002)) / 2, abs=0.05)
    assert printed["p_im3_high_off_dbm"] == pytest.approx(dbm(0.002), abs=0.05)


def test_command_fails_on_missing_file(tmp_path):
    time = uneven_time()
    write_wrdata(tmp_path / "iip3_on.txt", time, tones(time, 0.2, 0.002, 0.001))
    run = subprocess.run([sys.executable, "-m", "vernier_rf.iip3", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0 and "iip3_off.txt" in run.stderr
