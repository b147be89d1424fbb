# IIP3 reduction tests

import subprocess
import sys

import numpy as np
import pytest

from vernier_rf import iip3_slope
from vernier_rf.iip3 import F1_HZ, F2_HZ, ToneError, dbm, two_tone

STEP = 10e-12

# Open-circuit peak of 0 dBm available from 50 ohm, and its peak across a matched load
SOURCE_0DBM = np.sqrt(8 * 50 * 1e-3)
MATCHED_0DBM = SOURCE_0DBM / 2


def uniform_time(stop=125e-9, step=STEP, start=0.0):
    return start + step * np.arange(int(round((stop - start) / step)) + 1)


def uneven_time(seed=11, stop=125e-9):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 4e-12, int(stop / 2.5e-12) + 2000))))
    return time[time <= stop]


def source(time, level_dbm=0.0):
    """Open-circuit source node of two tones, each level_dbm available from 50 ohm."""
    amplitude = SOURCE_0DBM * 10 ** (level_dbm / 20)
    return amplitude * (np.cos(2 * np.pi * F1_HZ * time) + np.cos(2 * np.pi * F2_HZ * time + 0.4))


def tones(time, fundamental, low, high):
    phase = np.random.default_rng(5).uniform(0, 2 * np.pi, 4)
    return (
        fundamental * np.cos(2 * np.pi * F1_HZ * time + phase[0])
        + fundamental * np.cos(2 * np.pi * F2_HZ * time + phase[1])
        + low * np.cos(2 * np.pi * (2 * F1_HZ - F2_HZ) * time + phase[2])
        + high * np.cos(2 * np.pi * (2 * F2_HZ - F1_HZ) * time + phase[3])
    )


def cubic(time, level_dbm, intercept_dbm):
    """Matched output of y = x - k x^3, whose input intercept is at intercept_dbm available."""
    # y = x - k x^3 has its intercept where the tone amplitude A gives A^2 = 4 / (3 k)
    intercept = MATCHED_0DBM * 10 ** (intercept_dbm / 20)
    k = 4 / (3 * intercept**2)
    x = source(time, level_dbm) / 2
    return x - k * x**3


def compressed(level_dbm, intercept_dbm):
    """Tone gain in dB of the cubic with two equal tones, which ask 3 A^2 / A_ip^2 of each."""
    return 10 * np.log10(1 - 3 * 10 ** ((level_dbm - intercept_dbm) / 10)) * 2


def test_recovers_cubic_intercept():
    print("cubic with its intercept at 25 dBm, driven at 0 dBm")
    time = uniform_time()
    power, iip3 = two_tone(time, cubic(time, 0.0, 25.0), source(time))
    assert power["f1"] == pytest.approx(compressed(0.0, 25.0), abs=0.001)
    assert iip3 == pytest.approx(25.0 + compressed(0.0, 25.0) / 2, abs=0.001)
    assert power["in_f1"] == pytest.approx(0.0, abs=1e-6)
    assert power["in_f2"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("level", [-6.0, 7.0])
def test_reads_input_level(level):
    print(f"input level read from the source node at {level:+g} dBm")
    time = uniform_time()
    power, iip3 = two_tone(time, cubic(time, level, 25.0), source(time, level))
    assert power["in_f1"] == pytest.approx(level, abs=1e-6)
    assert power["in_f2"] == pytest.approx(level, abs=1e-6)
    assert power["f1"] == pytest.approx(level + compressed(level, 25.0), abs=0.001)
    assert iip3 == pytest.approx(25.0 + compressed(level, 25.0) / 2, abs=0.001)


@pytest.mark.parametrize("low, high", [(0.002, 0.001), (0.001, 0.002)])
def test_takes_worst_product(low, high):
    print(f"products of {low} and {high} V peak")
    time = uniform_time()
    power, iip3 = two_tone(time, tones(time, 0.2, low, high), source(time))
    assert iip3 == pytest.approx((dbm(0.2) - dbm(0.002)) / 2, abs=0.01)
    assert max(power["im3_low"], power["im3_high"]) == pytest.approx(dbm(0.002), abs=0.01)
    assert min(power["im3_low"], power["im3_high"]) == pytest.approx(dbm(0.001), abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_floor_is_largest_empty_bin(order):
    print("two spurs in empty bins, the larger one read as the floor")
    time = uniform_time()
    spurs = (2.06e9, 2.12e9)[:: 1 - 2 * order]
    signal = tones(time, 0.2, 0.002, 0.002)
    signal += 1e-5 * np.cos(2 * np.pi * spurs[0] * time) + 2e-6 * np.cos(2 * np.pi * spurs[1] * time)
    power, _ = two_tone(time, signal, source(time))
    assert power["floor"] == pytest.approx(dbm(1e-5), abs=0.01)


def test_refuses_product_in_floor():
    print("products no higher than the empty bins")
    time = uniform_time()
    signal = tones(time, 0.2, 2e-5, 2e-5) + 1e-5 * np.cos(2 * np.pi * 2.10e9 * time)
    with pytest.raises(ToneError, match="im3_low.*not 10 dB above the largest empty bin"):
        two_tone(time, signal, source(time))


def test_refuses_missing_product():
    print("a perfectly linear output has no product to read")
    time = uniform_time()
    with pytest.raises(ToneError, match="im3_low at .* not 10 dB above"):
        two_tone(time, tones(time, 0.2, 0.0, 0.0), source(time))


def test_refuses_silent_output():
    print("rf_out all zero")
    time = uniform_time()
    with pytest.raises(ToneError, match="f1 at -inf"):
        two_tone(time, np.zeros_like(time), source(time))


def test_refuses_silent_source():
    print("source node all zero")
    time = uniform_time()
    with pytest.raises(ToneError, match="source node does not carry"):
        two_tone(time, tones(time, 0.2, 0.002, 0.002), np.zeros_like(time))


def test_refuses_uneven_steps():
    print("adaptive steps in the window")
    time = uneven_time()
    with pytest.raises(ToneError, match="not uniform"):
        two_tone(time, tones(time, 0.2, 0.002, 0.002), source(time))


def test_refuses_one_short_step():
    print("one step of 9 ps among steps of 10 ps")
    time = uniform_time()
    time[6000:] -= 1e-12
    with pytest.raises(ToneError, match="1 of 9999 steps differ"):
        two_tone(time, tones(time, 0.2, 0.002, 0.002), source(time))


def test_refuses_step_that_splits_the_window():
    print("steps of 7 ps do not fill 100 ns")
    time = uniform_time(step=7e-12)
    with pytest.raises(ToneError, match="not a whole number"):
        two_tone(time, tones(time, 0.2, 0.002, 0.002), source(time))


def test_window_off_the_sample_grid():
    print("samples offset by 2.8 ps from the window edges")
    time = uniform_time(start=2.8e-12)
    time = np.concatenate(([0.0], time))
    power, iip3 = two_tone(time, tones(time, 0.2, 0.002, 0.001), source(time))
    assert iip3 == pytest.approx((dbm(0.2) - dbm(0.002)) / 2, abs=0.01)


def test_fails_when_window_not_covered():
    print("record ends at 110 ns")
    time = uniform_time(stop=110e-9)
    with pytest.raises(ValueError, match="window needs"):
        two_tone(time, tones(time, 0.2, 0.002, 0.002), source(time))


def test_fails_on_incoherent_tone():
    print("a tone that is not a whole number of cycles in the window")
    time = uniform_time()
    with pytest.raises(ValueError, match="not a whole number"):
        two_tone(time, tones(time, 0.2, 0.002, 0.002), source(time), f1=2.095e9)


def write_wrdata(path, time, output, drive=None):
    drive = source(time) if drive is None else drive
    inside = drive / 2
    header = " time v(rf_out) v(rf_in) v(src)"
    np.savetxt(path, np.column_stack((time, output, inside, drive)), fmt=" %.10e", header=header, comments="")


def run_command(folder, module="vernier_rf.iip3", *extra):
    return subprocess.run([sys.executable, "-m", module, str(folder), *extra], capture_output=True, text=True)


def printed(run):
    return {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}


def test_command_prints_both_states(tmp_path):
    print("command on an all-on and an all-off record")
    time = uniform_time()
    write_wrdata(tmp_path / "iip3_on.txt", time, tones(time, 0.2, 0.0002, 0.0001))
    write_wrdata(tmp_path / "iip3_off.txt", time, tones(time, 0.25, 0.001, 0.002))
    run = run_command(tmp_path)
    assert run.returncode == 0, run.stderr
    figures = printed(run)
    assert figures["iip3_on_dbm"] == pytest.approx((dbm(0.2) - dbm(0.0002)) / 2, abs=0.01)
    assert figures["iip3_off_dbm"] == pytest.approx((dbm(0.25) - dbm(0.002)) / 2, abs=0.01)
    assert figures["p_im3_high_off_dbm"] == pytest.approx(dbm(0.002), abs=0.01)
    assert figures["p_in_f1_on_dbm"] == pytest.approx(0.0, abs=0.001)
    assert "p_floor_on_dbm" in run.stdout.splitlines()[1]


def test_command_fails_on_missing_file(tmp_path):
    print("no iip3_off.txt")
    time = uniform_time()
    write_wrdata(tmp_path / "iip3_on.txt", time, tones(time, 0.2, 0.002, 0.001))
    run = run_command(tmp_path)
    assert run.returncode != 0 and "iip3_off.txt" in run.stderr


@pytest.mark.parametrize("fault", ["silent_output", "silent_source", "nan", "no_source_vector", "uneven"])
def test_command_fails_on_bad_record(tmp_path, fault):
    print(f"all-off record with fault {fault}")
    time = uniform_time()
    write_wrdata(tmp_path / "iip3_on.txt", time, tones(time, 0.2, 0.002, 0.001))
    off = tmp_path / "iip3_off.txt"
    if fault == "silent_output":
        write_wrdata(off, time, np.zeros_like(time))
    elif fault == "silent_source":
        write_wrdata(off, time, tones(time, 0.2, 0.002, 0.001), np.zeros_like(time))
    elif fault == "nan":
        output = tones(time, 0.2, 0.002, 0.001)
        output[5000] = np.nan
        write_wrdata(off, time, output)
    elif fault == "no_source_vector":
        np.savetxt(off, np.column_stack((time, tones(time, 0.2, 0.002, 0.001))), fmt=" %.10e")
    else:
        time = uneven_time()
        write_wrdata(off, time, tones(time, 0.2, 0.002, 0.001))
    run = run_command(tmp_path)
    assert run.returncode != 0
    assert "iip3_off.txt" in run.stderr and "error" in run.stderr
    assert "iip3_off_dbm" not in run.stdout


def write_cubic_run(folder, level_dbm, on_dbm, off_dbm):
    folder.mkdir()
    time = uniform_time()
    for state, intercept in (("on", on_dbm), ("off", off_dbm)):
        write_wrdata(folder / f"iip3_{state}.txt", time, cubic(time, level_dbm, intercept), source(time, level_dbm))


def test_slope_of_a_cubic(tmp_path):
    print("slope between 0 and +10 dBm on a cubic")
    write_cubic_run(tmp_path / "low", 0.0, 55.0, 45.0)
    write_cubic_run(tmp_path / "high", 10.0, 55.0, 45.0)
    run = run_command(tmp_path / "low", "vernier_rf.iip3_slope", str(tmp_path / "high"))
    assert run.returncode == 0, run.stderr
    figures = printed(run)
    for state, intercept in (("on", 55.0), ("off", 45.0)):
        assert figures[f"slope_im3_low_{state}"] == pytest.approx(3.0, abs=0.01)
        assert figures[f"slope_im3_high_{state}"] == pytest.approx(3.0, abs=0.01)
        assert figures[f"slope_f1_{state}"] == pytest.approx(1.0, abs=0.01)
        assert figures[f"p_in_high_{state}_dbm"] == pytest.approx(10.0, abs=0.001)
        assert figures[f"iip3_low_{state}_dbm"] == pytest.approx(intercept, abs=0.05)


def test_slope_fails_on_fixed_spur(tmp_path):
    print("products that do not grow with the drive")
    for name, level in (("low", 0.0), ("high", 10.0)):
        folder = tmp_path / name
        folder.mkdir()
        time = uniform_time()
        gain = 10 ** (level / 20)
        for state in ("on", "off"):
            write_wrdata(folder / f"iip3_{state}.txt", time, tones(time, 0.3 * gain, 0.001, 0.001), source(time, level))
    run = run_command(tmp_path / "low", "vernier_rf.iip3_slope", str(tmp_path / "high"))
    assert run.returncode != 0
    assert "slope_im3_low_on = 0.000 outside 2.5 to 3.5" in run.stderr


def test_slope_needs_a_drive_step(tmp_path):
    print("both runs at the same drive")
    write_cubic_run(tmp_path / "low", 0.0, 40.0, 30.0)
    write_cubic_run(tmp_path / "high", 0.0, 40.0, 30.0)
    run = run_command(tmp_path / "low", "vernier_rf.iip3_slope", str(tmp_path / "high"))
    assert run.returncode != 0 and "less than 5 dB" in run.stderr


def test_slope_helper_uses_the_drive_step():
    print("slope of a product that rises 27 dB over 9 dB of drive")
    low = ({"in_f1": 0.0, "in_f2": 0.0, "f1": -1.0, "f2": -1.0, "im3_low": -100.0, "im3_high": -90.0}, 0)
    high = ({"in_f1": 9.0, "in_f2": 9.0, "f1": 8.0, "f2": 8.0, "im3_low": -73.0, "im3_high": -72.0}, 0)
    figures = iip3_slope.slopes(low, high)
    assert figures["slope_im3_low"] == pytest.approx(3.0)
    assert figures["slope_im3_high"] == pytest.approx(2.0)
    assert figures["slope_f1"] == pytest.approx(1.0)
