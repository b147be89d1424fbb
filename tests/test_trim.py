# Trim search tests

import itertools
import subprocess
import sys

import numpy as np
import pytest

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


def test_command_on_256_states(state_dir):
    run = subprocess.run([sys.executable, "-m", "vernier_rf.trim", str(state_dir)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}
    assert 0 < printed["step_max_deg"] <= printed["step_max_linear_deg"]
    assert printed["step_max_deg"] >= printed["range_2g1_deg"] / 127
    table = [int(line, 16) for line in (state_dir / "trim_table.hex").read_text().split()]
    assert len(table) == 128 and table[0] == 0x00 and table[-1] == 0xFF
    assert table == sorted(table)


def test_command_fails_on_missing_state(state_dir):
    (state_dir / "state_000.s2p").unlink()
    run = subprocess.run([sys.executable, "-m", "vernier_rf.trim", str(state_dir)], capture_output=True, text=True)
    assert run.returncode != 0 and "state_000.s2p" in run.stderr
