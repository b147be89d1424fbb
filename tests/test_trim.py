# Trim search tests

import itertools
import subprocess
import sys

import shutil

import numpy as np
import pytest
from conftest import GRID_HZ, TRIM_GRID_HZ, lag_states, line_states, write_s2p, write_states

from vernier_rf.trim import largest_step, linear_map, search_table


def brute_force(lags, entries):
    order = np.lexsort((np.arange(len(lags)), lags))
    inner = order[1:-1]
    best = np.inf
    for picked in itertools.combinations(sorted(inner, key=lambda state: lags[state]), entries - 2):
        path = [order[0], *picked, order[-1]]
        best = min(best, largest_step(lags[path]))
    return best


@pytest.mark.parametrize("seed", range(6))
def test_matches_brute_force(seed):
    rng = np.random.default_rng(seed)
    lags = rng.uniform(1.0, 9.0, 12)
    lags[0], lags[-1] = 0.0, 10.0
    table, step = search_table(lags, entries=5)
    assert step == pytest.approx(brute_force(lags, 5), abs=1e-12)
    assert len(table) == 5 and table[0] == 0 and table[-1] == 11
    assert np.all(np.diff(lags[table]) >= 0)


def test_even_states_give_one_and_a_half_steps():
    # 255 gaps of 0.5 deg in 127 steps need one step of three gaps
    lags = 0.5 * np.arange(256)
    table, step = search_table(lags)
    assert step == pytest.approx(1.5)
    assert len(table) == 128 and len(set(table)) == 128
    assert table[0] == 0 and table[-1] == 255


def test_gap_sets_the_step():
    lags = 0.3 * np.arange(256)
    lags[100:] += 1.7
    rng = np.random.default_rng(7)
    shuffled = np.concatenate(([0], rng.permutation(np.arange(1, 255)), [255]))
    table, step = search_table(lags[shuffled])
    assert step == pytest.approx(2.0)
    assert np.all(np.diff(lags[shuffled][table]) > 0)


def test_state_zero_must_lag_least():
    lags = np.linspace(0, 50, 256)
    lags[3] = -0.1
    with pytest.raises(ValueError, match="state 3 lags less than state 0"):
        search_table(lags)
    lags = np.linspace(0, 50, 256)
    lags[200] = 51
    with pytest.raises(ValueError, match="state 200 lags more than state 255"):
        search_table(lags)


def test_linear_map():
    words = linear_map()
    assert (words[0], words[1], words[63], words[64], words[127]) == (0x00, 0x02, 0x7E, 0x81, 0xFF)


@pytest.mark.parametrize("lags, step", [([0, 1, 3], 2), ([0, 2, 3], 2), ([0, -3, -2], 3), ([5, 4, 4.5], 1)])
def test_largest_step_either_order(lags, step):
    assert largest_step(lags) == pytest.approx(step)


def run_trim(folder):
    return subprocess.run([sys.executable, "-m", "vernier_rf.trim", str(folder)], capture_output=True, text=True)


def printed(run):
    return {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}


def test_command_on_256_states(trim_dir):
    print("trim search on the lumped line at 2.1 GHz")
    run = run_trim(trim_dir)
    assert run.returncode == 0, run.stderr
    figures = printed(run)
    assert 0 < figures["step_max_deg"] <= figures["step_max_linear_deg"]
    assert figures["step_max_deg"] >= figures["range_2g1_deg"] / 127
    table = [int(line, 16) for line in (trim_dir / "trim_table.hex").read_text().split()]
    assert len(table) == 128 and table[0] == 0x00 and table[-1] == 0xFF
    assert table == sorted(table)


def test_command_fails_on_missing_state(trim_dir):
    print("state_000.s2p missing")
    (trim_dir / "state_000.s2p").unlink()
    run = run_trim(trim_dir)
    assert run.returncode != 0 and "state_000.s2p" in run.stderr


@pytest.mark.parametrize("unit", ["Hz", "kHz", "MHz", "GHz"])
def test_command_prints_known_range(tmp_path, unit):
    print(f"states lagging 150 to 215 deg at 2.1 GHz, written in {unit}")
    # Even steps of 65/255 deg, so both tables have a largest step of three gaps
    lags = 150 + 65 * np.arange(256) / 255
    write_states(tmp_path, TRIM_GRID_HZ, lag_states(lags[:, None], TRIM_GRID_HZ), unit=unit)
    run = run_trim(tmp_path)
    assert run.returncode == 0, run.stderr
    figures = printed(run)
    assert figures["range_2g1_deg"] == pytest.approx(65.0, abs=1e-3)
    assert figures["step_max_deg"] == pytest.approx(3 * 65 / 255, abs=1e-3)
    assert figures["step_max_linear_deg"] == pytest.approx(3 * 65 / 255, abs=1e-3)


def test_command_prints_range_of_uneven_states(tmp_path):
    print("range of unevenly spread states, 12.5 to 83 deg")
    rng = np.random.default_rng(3)
    lags = np.sort(rng.uniform(20.0, 80.0, 256))
    lags[0], lags[-1] = 12.5, 83.0
    write_states(tmp_path, TRIM_GRID_HZ, lag_states(lags[:, None], TRIM_GRID_HZ))
    run = run_trim(tmp_path)
    assert run.returncode == 0, run.stderr
    assert printed(run)["range_2g1_deg"] == pytest.approx(70.5, abs=1e-3)


def test_command_refuses_sweep_grid(state_dir):
    print("state files of the 13-point sweep given to the trim search")
    run = run_trim(state_dir)
    assert run.returncode != 0
    assert "13 frequencies, expected 1" in run.stderr
    assert "step_max_deg" not in run.stdout


def test_command_refuses_cut_state(trim_dir):
    print("one state from the sweep, cut after its 2.1 GHz row")
    path = trim_dir / "state_077.s2p"
    write_s2p(path, GRID_HZ[:7], line_states(GRID_HZ)[77][:7])
    run = run_trim(trim_dir)
    assert run.returncode != 0
    assert "state_077.s2p" in run.stderr and "7 frequencies, expected 1" in run.stderr


def test_command_refuses_other_frequency(trim_dir):
    print("one state at 2.4 GHz")
    write_s2p(trim_dir / "state_005.s2p", [2.4e9], line_states(np.array([2.4e9]))[5])
    run = run_trim(trim_dir)
    assert run.returncode != 0 and "state_005.s2p" in run.stderr and "grid has" in run.stderr


def test_command_refuses_copied_state(trim_dir):
    print("state 101 copied over state 102")
    shutil.copy(trim_dir / "state_101.s2p", trim_dir / "state_102.s2p")
    run = run_trim(trim_dir)
    assert run.returncode != 0
    assert "state_102.s2p" in run.stderr and "state_101.s2p" in run.stderr


@pytest.mark.parametrize("name", ["state_256.s2p", "state_12.s2p", "state_0012.s2p", "State_012.s2p", "state_012.s2p.orig", "extra.s2p"])
def test_command_refuses_stray_file(trim_dir, name):
    print(f"stray {name}")
    shutil.copy(trim_dir / "state_012.s2p", trim_dir / name)
    run = run_trim(trim_dir)
    assert run.returncode != 0 and name in run.stderr and "stray" in run.stderr


def test_command_refuses_dead_state(trim_dir):
    print("state 40 with no transmission")
    s = line_states(TRIM_GRID_HZ)[40].copy()
    s[:, 1, 0] = 0
    write_s2p(trim_dir / "state_040.s2p", TRIM_GRID_HZ, s)
    run = run_trim(trim_dir)
    assert run.returncode != 0 and "state_040.s2p" in run.stderr and "no transmission" in run.stderr
